* ishmarg_row
.subckt ishmarg_row WWL RWL
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS

* cells, column 0 next to the decoder
xc0 WWL RWL WBL0 WBLB0 RBL0 VDD VSS ishmarg_bitcell
xc1 WWL RWL WBL1 WBLB1 RBL1 VDD VSS ishmarg_bitcell
xc2 WWL RWL WBL2 WBLB2 RBL2 VDD VSS ishmarg_bitcell
xc3 WWL RWL WBL3 WBLB3 RBL3 VDD VSS ishmarg_bitcell
xc4 WWL RWL WBL4 WBLB4 RBL4 VDD VSS ishmarg_bitcell
xc5 WWL RWL WBL5 WBLB5 RBL5 VDD VSS ishmarg_bitcell
xc6 WWL RWL WBL6 WBLB6 RBL6 VDD VSS ishmarg_bitcell
xc7 WWL RWL WBL7 WBLB7 RBL7 VDD VSS ishmarg_bitcell
xc8 WWL RWL WBL8 WBLB8 RBL8 VDD VSS ishmarg_bitcell
xc9 WWL RWL WBL9 WBLB9 RBL9 VDD VSS ishmarg_bitcell
xc10 WWL RWL WBL10 WBLB10 RBL10 VDD VSS ishmarg_bitcell
xc11 WWL RWL WBL11 WBLB11 RBL11 VDD VSS ishmarg_bitcell
xc12 WWL RWL WBL12 WBLB12 RBL12 VDD VSS ishmarg_bitcell
xc13 WWL RWL WBL13 WBLB13 RBL13 VDD VSS ishmarg_bitcell
xc14 WWL RWL WBL14 WBLB14 RBL14 VDD VSS ishmarg_bitcell
xc15 WWL RWL WBL15 WBLB15 RBL15 VDD VSS ishmarg_bitcell

* word-line wire, 16 pitches of 6.0 um at 0.2 fF/um
cwwl WWL VSS 19.2f
crwl RWL VSS 19.2f
.ends ishmarg_row
