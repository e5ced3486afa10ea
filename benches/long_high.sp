ishmarg read with the longest CLK high time
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_column.spice

* vntol 1e-4 as in the patterns bench, where it took 5% fewer Newton iterations and
* moved levels by under 0.02 mV.
.option klu reltol=1e-3 vntol=1e-4

* longest high phase of a read that the datasheet states
.param high_time=12n

* edges: an idle cycle at 10 ns, then a read of row 0 and a read of row 1, each held high
.param rise1=20n
.param fall1={rise1+high_time}
.param rise2={fall1+5n}
.param fall2={rise2+high_time}
.param tstop={fall2+5n}
.csparam fall1 = {fall1}
.csparam fall2 = {fall2}
.csparam rise2 = {rise2}

* supply, control, decoder and one column with 16 slices on VREF
vdd VDD 0 PWL(0 0 2n {vdd})
xctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ RA0 RA1 RA2 RA3 WLE_RD WLE_WR PRE_N RDF WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD 0 ishmarg_ctrl
xdec RA0 RA1 RA2 RA3 WLE_RD WLE_WR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD 0 ishmarg_rowdec
xcol WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WD0 PRE_N CLK RDF Q VDD 0 ishmarg_column
cq Q 0 20f
cwd WD1 0 15f

* clock and inputs through 200 ohm, 0.1 ns edges
vclk clk_source 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 {rise1} 0 {rise1+0.1n} {vdd}
+ {fall1} {vdd} {fall1+0.1n} 0 {rise2} 0 {rise2+0.1n} {vdd} {fall2} {vdd} {fall2+0.1n} 0)
rclk clk_source CLK 200
vce ce_source 0 PWL(0 0 17.5n 0 17.6n {vdd})
rce ce_source CE 200
va0 a0_source 0 PWL(0 0 {rise2-2.5n} 0 {rise2-2.4n} {vdd})
ra0 a0_source A0 200
vrst rst_source 0 PWL(0 0 4n 0 4.1n {vdd})
rrst rst_source RST_N 200
vlow LOW 0 0
rwe LOW WE 200
ra1 LOW A1 200
ra2 LOW A2 200
ra3 LOW A3 200
rd0 LOW D0 200
rd1 LOW D1 200
rd2 LOW D2 200
rd3 LOW D3 200
rd4 LOW D4 200
rd5 LOW D5 200
rd6 LOW D6 200
rd7 LOW D7 200
rd8 LOW D8 200
rd9 LOW D9 200
rd10 LOW D10 200
rd11 LOW D11 200
rd12 LOW D12 200
rd13 LOW D13 200
rd14 LOW D14 200
rd15 LOW D15 200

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

.save v(vdd) v(q) v(xcol.xsa.inp) v(xcol.xsa.inn) v(xcol.se)
.tran 0.1n {tstop} uic

.control
run
let half = vecmax(v(vdd))/2
let errors = 0

* Read back 2 ns after each falling edge
let at1 = fall1 + 2e-9
let at2 = fall2 + 2e-9
meas tran q1 find v(q) at=$&at1
meas tran q0 find v(q) at=$&at2
if q1 lt half
  echo "long_high: row 0 read $&q1 V, not 1"
  let errors = errors + 1
end
if q0 gt half
  echo "long_high: row 1 read $&q0 V, not 0"
  let errors = errors + 1
end

* Difference left on the input nodes as SE rises
meas tran tse1 when v(xcol.se)=$&half rise=1 td=$&fall1
meas tran tse0 when v(xcol.se)=$&half rise=1 td=$&fall2
meas tran inp1 find v(xcol.xsa.inp) at=$&tse1
meas tran inn1 find v(xcol.xsa.inn) at=$&tse1
meas tran inp0 find v(xcol.xsa.inp) at=$&tse0
meas tran inn0 find v(xcol.xsa.inn) at=$&tse0
let dv1_mv = 1000*(inp1 - inn1)
let dv0_mv = 1000*(inn0 - inp0)
echo "dv1_mv = $&dv1_mv"
echo "dv0_mv = $&dv0_mv"
echo "errors = $&errors"
.endc
.end
