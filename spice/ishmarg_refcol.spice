* ishmarg_refcol
.subckt ishmarg_refrow RWL VREF VDD VSS

* 7 refcell0 in parallel set VREF at half the read-0 slope
xz1 RWL VREF VDD VSS ishmarg_refcell0
xz2 RWL VREF VDD VSS ishmarg_refcell0
xz3 RWL VREF VDD VSS ishmarg_refcell0
xz4 RWL VREF VDD VSS ishmarg_refcell0
xz5 RWL VREF VDD VSS ishmarg_refcell0
xz6 RWL VREF VDD VSS ishmarg_refcell0
xz7 RWL VREF VDD VSS ishmarg_refcell0

* refcell1 line
xo RWL VREF VDD VSS ishmarg_refcell1
.ends ishmarg_refrow

.subckt ishmarg_refcol
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VREF VDD VSS
xr0 RWL0 VREF VDD VSS ishmarg_refrow
xr1 RWL1 VREF VDD VSS ishmarg_refrow
xr2 RWL2 VREF VDD VSS ishmarg_refrow
xr3 RWL3 VREF VDD VSS ishmarg_refrow
xr4 RWL4 VREF VDD VSS ishmarg_refrow
xr5 RWL5 VREF VDD VSS ishmarg_refrow
xr6 RWL6 VREF VDD VSS ishmarg_refrow
xr7 RWL7 VREF VDD VSS ishmarg_refrow
xr8 RWL8 VREF VDD VSS ishmarg_refrow
xr9 RWL9 VREF VDD VSS ishmarg_refrow
xr10 RWL10 VREF VDD VSS ishmarg_refrow
xr11 RWL11 VREF VDD VSS ishmarg_refrow
xr12 RWL12 VREF VDD VSS ishmarg_refrow
xr13 RWL13 VREF VDD VSS ishmarg_refrow
xr14 RWL14 VREF VDD VSS ishmarg_refrow
xr15 RWL15 VREF VDD VSS ishmarg_refrow

* VREF is precharged by a share in each sense slice, so that it waits for
* the slices' input gates to isolate.

* eight replica bitlines, 16 pitches of 2.6 um each
cwire VREF VSS 66.6f
.ends ishmarg_refcol
