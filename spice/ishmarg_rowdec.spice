* ishmarg_rowdec
.subckt ishmarg_rowdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* predecoders
xlow RA0 RA1 PL0 PL1 PL2 PL3 VDD VSS ishmarg_predec
xhigh RA2 RA3 PH0 PH1 PH2 PH3 VDD VSS ishmarg_predec

* row drivers
xrow0 PL0 PH0 WLE_RD WLE_WR RWL0 WWL0 VDD VSS ishmarg_rowdrv
xrow1 PL1 PH0 WLE_RD WLE_WR RWL1 WWL1 VDD VSS ishmarg_rowdrv
xrow2 PL2 PH0 WLE_RD WLE_WR RWL2 WWL2 VDD VSS ishmarg_rowdrv
xrow3 PL3 PH0 WLE_RD WLE_WR RWL3 WWL3 VDD VSS ishmarg_rowdrv
xrow4 PL0 PH1 WLE_RD WLE_WR RWL4 WWL4 VDD VSS ishmarg_rowdrv
xrow5 PL1 PH1 WLE_RD WLE_WR RWL5 WWL5 VDD VSS ishmarg_rowdrv
xrow6 PL2 PH1 WLE_RD WLE_WR RWL6 WWL6 VDD VSS ishmarg_rowdrv
xrow7 PL3 PH1 WLE_RD WLE_WR RWL7 WWL7 VDD VSS ishmarg_rowdrv
xrow8 PL0 PH2 WLE_RD WLE_WR RWL8 WWL8 VDD VSS ishmarg_rowdrv
xrow9 PL1 PH2 WLE_RD WLE_WR RWL9 WWL9 VDD VSS ishmarg_rowdrv
xrow10 PL2 PH2 WLE_RD WLE_WR RWL10 WWL10 VDD VSS ishmarg_rowdrv
xrow11 PL3 PH2 WLE_RD WLE_WR RWL11 WWL11 VDD VSS ishmarg_rowdrv
xrow12 PL0 PH3 WLE_RD WLE_WR RWL12 WWL12 VDD VSS ishmarg_rowdrv
xrow13 PL1 PH3 WLE_RD WLE_WR RWL13 WWL13 VDD VSS ishmarg_rowdrv
xrow14 PL2 PH3 WLE_RD WLE_WR RWL14 WWL14 VDD VSS ishmarg_rowdrv
xrow15 PL3 PH3 WLE_RD WLE_WR RWL15 WWL15 VDD VSS ishmarg_rowdrv

* predecode and enable lines, array height of 16 x 2.6 um
cPL0 PL0 VSS 8.32f
cPL1 PL1 VSS 8.32f
cPL2 PL2 VSS 8.32f
cPL3 PL3 VSS 8.32f
cPH0 PH0 VSS 8.32f
cPH1 PH1 VSS 8.32f
cPH2 PH2 VSS 8.32f
cPH3 PH3 VSS 8.32f
cWLE_RD WLE_RD VSS 8.32f
cWLE_WR WLE_WR VSS 8.32f
.ends ishmarg_rowdec
