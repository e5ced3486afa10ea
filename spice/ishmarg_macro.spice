* ishmarg_macro
.subckt ishmarg_macro CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* control
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD VSS ishmarg_ctrl

* decoder, array and replica column
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS ishmarg_rowdec
xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS ishmarg_array
xref RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VREF VDD VSS ishmarg_refcol

* write drivers
xwd0 WD0 WBL0 WBLB0 VDD VSS ishmarg_wdrv
xwd1 WD1 WBL1 WBLB1 VDD VSS ishmarg_wdrv
xwd2 WD2 WBL2 WBLB2 VDD VSS ishmarg_wdrv
xwd3 WD3 WBL3 WBLB3 VDD VSS ishmarg_wdrv
xwd4 WD4 WBL4 WBLB4 VDD VSS ishmarg_wdrv
xwd5 WD5 WBL5 WBLB5 VDD VSS ishmarg_wdrv
xwd6 WD6 WBL6 WBLB6 VDD VSS ishmarg_wdrv
xwd7 WD7 WBL7 WBLB7 VDD VSS ishmarg_wdrv
xwd8 WD8 WBL8 WBLB8 VDD VSS ishmarg_wdrv
xwd9 WD9 WBL9 WBLB9 VDD VSS ishmarg_wdrv
xwd10 WD10 WBL10 WBLB10 VDD VSS ishmarg_wdrv
xwd11 WD11 WBL11 WBLB11 VDD VSS ishmarg_wdrv
xwd12 WD12 WBL12 WBLB12 VDD VSS ishmarg_wdrv
xwd13 WD13 WBL13 WBLB13 VDD VSS ishmarg_wdrv
xwd14 WD14 WBL14 WBLB14 VDD VSS ishmarg_wdrv
xwd15 WD15 WBL15 WBLB15 VDD VSS ishmarg_wdrv

* sense timer and slices
xtimer CLK RDF PRE_N DONE TAP TAPB SE PREG VDD VSS ishmarg_sense_timer
xsa0 RBL0 VREF TAP TAPB SE PREG DONE Q0 VDD VSS ishmarg_sa_slice
xsa1 RBL1 VREF TAP TAPB SE PREG DONE Q1 VDD VSS ishmarg_sa_slice
xsa2 RBL2 VREF TAP TAPB SE PREG DONE Q2 VDD VSS ishmarg_sa_slice
xsa3 RBL3 VREF TAP TAPB SE PREG DONE Q3 VDD VSS ishmarg_sa_slice
xsa4 RBL4 VREF TAP TAPB SE PREG DONE Q4 VDD VSS ishmarg_sa_slice
xsa5 RBL5 VREF TAP TAPB SE PREG DONE Q5 VDD VSS ishmarg_sa_slice
xsa6 RBL6 VREF TAP TAPB SE PREG DONE Q6 VDD VSS ishmarg_sa_slice
xsa7 RBL7 VREF TAP TAPB SE PREG DONE Q7 VDD VSS ishmarg_sa_slice
xsa8 RBL8 VREF TAP TAPB SE PREG DONE Q8 VDD VSS ishmarg_sa_slice
xsa9 RBL9 VREF TAP TAPB SE PREG DONE Q9 VDD VSS ishmarg_sa_slice
xsa10 RBL10 VREF TAP TAPB SE PREG DONE Q10 VDD VSS ishmarg_sa_slice
xsa11 RBL11 VREF TAP TAPB SE PREG DONE Q11 VDD VSS ishmarg_sa_slice
xsa12 RBL12 VREF TAP TAPB SE PREG DONE Q12 VDD VSS ishmarg_sa_slice
xsa13 RBL13 VREF TAP TAPB SE PREG DONE Q13 VDD VSS ishmarg_sa_slice
xsa14 RBL14 VREF TAP TAPB SE PREG DONE Q14 VDD VSS ishmarg_sa_slice
xsa15 RBL15 VREF TAP TAPB SE PREG DONE Q15 VDD VSS ishmarg_sa_slice

* PRE_N and RDF from the control to the sense timer, RA and write data to the edge
* The timer's lines, DONE and VREF cross the slices, whose extracted layout carries
* their wire across the 16 columns.
cPRE_N PRE_N VSS 19.2f
cRDF RDF VSS 19.2f
.ends ishmarg_macro
