ishmarg read margin, worst-leakage column
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_column.spice
.include $ROOT/benches/stim/read_margin.inc

.option klu reltol=1e-3

* supply, control, decoder and one column with 16 slices on VREF
* The supply ramps from 0 V and the cells start from .ic, because the
* operating point of the latches and cells does not converge.
vdd VDD 0 PWL(0 0 2n {vdd})
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 ishmarg_rowdec
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WD0 PRE_N CLK RDF Q VDD 0 ishmarg_column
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

.save v(vdd) v(clk) v(xcol.vref) v(xcol.rbl) v(xcol.se) v(xcol.xsa.inp) v(xcol.xsa.inn)
+ v(xcol.tap) v(xcol.preg) v(q)
.tran 0.1n {tstop} uic

.control
run
let half = vecmax(v(vdd))/2
let failures = 0

* Sample the input nodes as SE rises in the last three reads, a 1 after a 0, a 1 after a 1 and a 0
meas tran tse1 when v(xcol.se)=$&half rise=3
meas tran tse11 when v(xcol.se)=$&half rise=4
meas tran tse0 when v(xcol.se)=$&half rise=5
if tse1 lt 44e-9 or tse1 gt 47e-9 or tse11 lt 54e-9 or tse11 gt 57e-9 or tse0 lt 64e-9 or tse0 gt 67e-9
  echo "error: SE rose at $&tse1 s, $&tse11 s and $&tse0 s, not after the falling edges at 45, 55 and 65 ns"
  let failures = failures + 1
end
meas tran inp1 find v(xcol.xsa.inp) at=$&tse1
meas tran inn1 find v(xcol.xsa.inn) at=$&tse1
meas tran inp11 find v(xcol.xsa.inp) at=$&tse11
meas tran inn11 find v(xcol.xsa.inn) at=$&tse11
meas tran inp0 find v(xcol.xsa.inp) at=$&tse0
meas tran inn0 find v(xcol.xsa.inn) at=$&tse0
let vref_se = (inn1 + inn0)/2

* Check the reads came out as stored
let tq1 = tse1 + 3e-9
let tq11 = tse11 + 3e-9
let tq0 = tse0 + 3e-9
meas tran q1 find v(q) at=$&tq1
meas tran q11 find v(q) at=$&tq11
meas tran q0 find v(q) at=$&tq0
* A wrong read is counted, not fatal, because the margin it goes with is the figure
let read_errors = 0
if q1 lt 0.9*2*half
  let read_errors = read_errors + 1
end
if q11 lt 0.9*2*half
  let read_errors = read_errors + 1
end
if q0 gt 0.1*2*half
  let read_errors = read_errors + 1
end

* Precharge start against isolation in the last read
meas tran ttap when v(xcol.tap)=$&half fall=1 td=64e-9
meas tran tpre when v(xcol.preg)=$&half fall=1 td=64e-9
if ttap gt 67e-9 or tpre gt 68e-9
  echo "error: TAP or PREG did not fall after the last falling edge"
  let failures = failures + 1
end
let tap_to_precharge_ns = 1e9*(tpre - ttap)

if failures gt 0
  quit 1
end

* Write the waveforms that the script checks for the sense window and overshoot
set wr_singlescale
set wr_vecnames
wrdata window.txt v(vdd) v(clk) v(xcol.se) v(xcol.rbl) v(xcol.vref) v(xcol.xsa.inp) v(xcol.xsa.inn) v(xcol.tap)
echo "tse1 = $&tse1"
echo "tse11 = $&tse11"
echo "tse0 = $&tse0"
echo "inp1 = $&inp1"
echo "inn1 = $&inn1"
echo "inp11 = $&inp11"
echo "inn11 = $&inn11"
echo "inp0 = $&inp0"
echo "inn0 = $&inn0"
echo "vref_se = $&vref_se"
echo "tap_to_precharge_ns = $&tap_to_precharge_ns"
echo "read_errors = $&read_errors"
.endc
.end
