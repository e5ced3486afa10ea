ishmarg input setup and hold, control, decoder and one column
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_column.spice
.include $ROOT/benches/stim/timing.inc

* vntol 1e-4 as in the patterns bench, where it took 5% fewer Newton iterations and
* moved levels by under 0.02 mV.
.option klu reltol=1e-3 vntol=1e-4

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

* rows 3 and 12 hold 1, the others 0
* Each row written or read sits opposite the row that a late address
* selects first (6 and 9, 3 and 12), and that row holds the other bit.
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd}
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

.save v(vdd) v(clk) v(q) v(wd0) v(xcol.se)
+ v(xcol.xc3.q) v(xcol.xc6.q) v(xcol.xc9.q) v(xcol.xc12.q)
.tran 0.1n {tstop} uic

.control
run
let half = vecmax(v(vdd))/2
let failures = 0
let errors = 0

* Read back rows 6, 3, 12 and 9 from the cycles at 30, 50, 60 and 70 ns
* Rows 6 and 3 were written in the cycle before, with D flipping 0.3 ns
* after the write's rising edge; rows 12 and 9 keep their preset.
let rise_ns = vector(4)
let rise_ns[0] = 30
let rise_ns[1] = 50
let rise_ns[2] = 60
let rise_ns[3] = 70
let row = vector(4)
let row[0] = 6
let row[1] = 3
let row[2] = 12
let row[3] = 9
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0

let slot = 0
while slot lt 4
  let edge = rise_ns[slot]*1e-9
  let count = slot + 1

  * Find the read's sense enable in its low phase
  let tse = -1
  meas tran tse when v(xcol.se)=$&half rise=$&count
  if tse lt edge + 5e-9 or tse gt edge + 8e-9
    echo "error: sense enable $&count at $&tse s is not in the low phase after $&edge s"
    let failures = failures + 1
  end

  * Sample Q just before the next rising edge
  let tq = edge + 9.5e-9
  let level = -10
  meas tran level find v(q) at=$&tq
  if level lt -5
    echo "error: no Q at $&tq s"
    let failures = failures + 1
  end
  if level lt 0.1*2*half
    let bit = 0
  else
    if level gt 0.9*2*half
      let bit = 1
    else
      let bit = -1
    end
  end
  let wanted = expected[slot]
  let address = row[slot]
  echo "read of row $&address at $&edge s: Q $&level V, expected $&wanted"
  if bit ne wanted
    let errors = errors + 1
  end
  let slot = slot + 1
end

* Report the stored bits at the end, to tell a lost write from a misread
meas tran row6 find v(xcol.xc6.q) at=79.5n
meas tran row3 find v(xcol.xc3.q) at=79.5n
meas tran row12 find v(xcol.xc12.q) at=79.5n
meas tran row9 find v(xcol.xc9.q) at=79.5n

if failures gt 0
  quit 1
end
echo "errors = $&errors"
.endc
.end
