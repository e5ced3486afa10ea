ishmarg read margin, worst-leakage column
.include $ROOT/build/ctrl/ishmarg_ctrl.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_column.spice
.include $ROOT/benches/stim/read_margin.inc

* supply, control, decoder and one column with 16 slices on VREF
vdd VDD 0 {vdd}
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N CLKS RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 ishmarg_rowdec
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WD0 PRE_N CLKS RDF Q VDD 0 ishmarg_column
cq Q 0 20f
cwd1 WD1 0 1f
cwd2 WD2 0 1f
cwd3 WD3 0 1f
cwd4 WD4 0 1f
cwd5 WD5 0 1f
cwd6 WD6 0 1f
cwd7 WD7 0 1f
cwd8 WD8 0 1f
cwd9 WD9 0 1f
cwd10 WD10 0 1f
cwd11 WD11 0 1f
cwd12 WD12 0 1f
cwd13 WD13 0 1f
cwd14 WD14 0 1f
cwd15 WD15 0 1f

* row 0 holds 1, the 15 others hold 0 and leak into RBL
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

.save v(vdd) v(clk) v(xcol.xsa.se) v(xcol.xsa.inp) v(xcol.xsa.inn) v(q)
.tran 0.2n {tstop}

.control
run
let half = vecmax(v(vdd))/2

* reads 1, 0, 1, 0; the last two at the third and fourth SE
meas tran tse1 when v(xcol.xsa.se)=$&half rise=3
meas tran tse0 when v(xcol.xsa.se)=$&half rise=4
meas tran inp1 find v(xcol.xsa.inp) at=$&tse1
meas tran inn1 find v(xcol.xsa.inn) at=$&tse1
meas tran inp0 find v(xcol.xsa.inp) at=$&tse0
meas tran inn0 find v(xcol.xsa.inn) at=$&tse0
let dv_mv = 1e3*(inp1 - inn1)
if (inn0 - inp0) < (inp1 - inn1)
  let dv_mv = 1e3*(inn0 - inp0)
end
echo "dv_mv = $&dv_mv"
.endc
.end
