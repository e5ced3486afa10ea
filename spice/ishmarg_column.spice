* ishmarg_column
.subckt ishmarg_column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WD PRE_N CLK RDF Q VDD VSS

* data column, row 0 next to the control
xc0 WWL0 RWL0 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc1 WWL1 RWL1 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc2 WWL2 RWL2 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc3 WWL3 RWL3 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc4 WWL4 RWL4 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc5 WWL5 RWL5 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc6 WWL6 RWL6 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc7 WWL7 RWL7 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc8 WWL8 RWL8 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc9 WWL9 RWL9 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc10 WWL10 RWL10 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc11 WWL11 RWL11 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc12 WWL12 RWL12 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc13 WWL13 RWL13 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc14 WWL14 RWL14 WBL WBLB RBL VDD VSS ishmarg_bitcell
xc15 WWL15 RWL15 WBL WBLB RBL VDD VSS ishmarg_bitcell
xwd WD WBL WBLB VDD VSS ishmarg_wdrv
xsa RBL VREF TAP TAPB SE PREG DONE Q VDD VSS ishmarg_sa_slice
xref RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VREF VDD VSS ishmarg_refcol

* bitline wire and RBL to WBL coupling
crbl RBL VSS 8.32f
cwbl WBL VSS 8.32f
cwblb WBLB VSS 8.32f
ccpl RBL WBL 4.16f

* sense timer
xtimer CLK RDF PRE_N DONE TAP TAPB SE PREG VDD VSS ishmarg_sense_timer

* the other 15 slices on VREF and the timer's lines, their RBLs idle at VDD
xsa1 RBLX VREF TAP TAPB SE PREG DONE QX1 VDD VSS ishmarg_sa_slice
xsa2 RBLX VREF TAP TAPB SE PREG DONE QX2 VDD VSS ishmarg_sa_slice
xsa3 RBLX VREF TAP TAPB SE PREG DONE QX3 VDD VSS ishmarg_sa_slice
xsa4 RBLX VREF TAP TAPB SE PREG DONE QX4 VDD VSS ishmarg_sa_slice
xsa5 RBLX VREF TAP TAPB SE PREG DONE QX5 VDD VSS ishmarg_sa_slice
xsa6 RBLX VREF TAP TAPB SE PREG DONE QX6 VDD VSS ishmarg_sa_slice
xsa7 RBLX VREF TAP TAPB SE PREG DONE QX7 VDD VSS ishmarg_sa_slice
xsa8 RBLX VREF TAP TAPB SE PREG DONE QX8 VDD VSS ishmarg_sa_slice
xsa9 RBLX VREF TAP TAPB SE PREG DONE QX9 VDD VSS ishmarg_sa_slice
xsa10 RBLX VREF TAP TAPB SE PREG DONE QX10 VDD VSS ishmarg_sa_slice
xsa11 RBLX VREF TAP TAPB SE PREG DONE QX11 VDD VSS ishmarg_sa_slice
xsa12 RBLX VREF TAP TAPB SE PREG DONE QX12 VDD VSS ishmarg_sa_slice
xsa13 RBLX VREF TAP TAPB SE PREG DONE QX13 VDD VSS ishmarg_sa_slice
xsa14 RBLX VREF TAP TAPB SE PREG DONE QX14 VDD VSS ishmarg_sa_slice
xsa15 RBLX VREF TAP TAPB SE PREG DONE QX15 VDD VSS ishmarg_sa_slice
crblx RBLX VSS 187f
cqx1 QX1 VSS 20f
cqx2 QX2 VSS 20f
cqx3 QX3 VSS 20f
cqx4 QX4 VSS 20f
cqx5 QX5 VSS 20f
cqx6 QX6 VSS 20f
cqx7 QX7 VSS 20f
cqx8 QX8 VSS 20f
cqx9 QX9 VSS 20f
cqx10 QX10 VSS 20f
cqx11 QX11 VSS 20f
cqx12 QX12 VSS 20f
cqx13 QX13 VSS 20f
cqx14 QX14 VSS 20f
cqx15 QX15 VSS 20f

* the other 15 cells of each word line: their gates and 96 um of wire
crwl0 RWL0 VSS 44f
cwwl0 WWL0 VSS 39f
crwl1 RWL1 VSS 44f
cwwl1 WWL1 VSS 39f
crwl2 RWL2 VSS 44f
cwwl2 WWL2 VSS 39f
crwl3 RWL3 VSS 44f
cwwl3 WWL3 VSS 39f
crwl4 RWL4 VSS 44f
cwwl4 WWL4 VSS 39f
crwl5 RWL5 VSS 44f
cwwl5 WWL5 VSS 39f
crwl6 RWL6 VSS 44f
cwwl6 WWL6 VSS 39f
crwl7 RWL7 VSS 44f
cwwl7 WWL7 VSS 39f
crwl8 RWL8 VSS 44f
cwwl8 WWL8 VSS 39f
crwl9 RWL9 VSS 44f
cwwl9 WWL9 VSS 39f
crwl10 RWL10 VSS 44f
cwwl10 WWL10 VSS 39f
crwl11 RWL11 VSS 44f
cwwl11 WWL11 VSS 39f
crwl12 RWL12 VSS 44f
cwwl12 WWL12 VSS 39f
crwl13 RWL13 VSS 44f
cwwl13 WWL13 VSS 39f
crwl14 RWL14 VSS 44f
cwwl14 WWL14 VSS 39f
crwl15 RWL15 VSS 44f
cwwl15 WWL15 VSS 39f

* PRE_N and RDF from the control to the sense timer
* The timer's lines, DONE and VREF cross the slices, whose extracted layout carries
* their wire across the 16 columns.
cPRE_N PRE_N VSS 19.2f
cRDF RDF VSS 19.2f
.ends ishmarg_column
