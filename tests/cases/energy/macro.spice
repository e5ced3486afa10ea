* ishmarg_macro
.subckt ishmarg_macro CLK RBL0 Q0 VDD VSS
xctrl CLK PRE_N RDF VDD VSS ishmarg_ctrl
xtimer CLK RDF PRE_N DONE TAP TAPB SE PREG VDD VSS ishmarg_sense_timer
xsa0 RBL0 VREF TAP TAPB SE PREG DONE
+ Q0 VDD VSS ishmarg_sa_slice
cVREF VREF VSS 19.2f
.ends ishmarg_macro
