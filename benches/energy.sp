ishmarg read energy
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_macro.spice
.include $ROOT/benches/stim/energy.inc

* KLU for the whole macro. reltol 1e-3 halves the CPU time of a macro run
* against the project's 1e-4 and gave the same bitline levels within 2 mV.
* The shunts and trtol 3 are the solver aids of the patterns bench, which stopped
* on 2.5e-22 s steps without them.
* vntol 1e-4 as in the patterns bench, where it took 5% fewer Newton iterations and
* moved levels by under 0.02 mV.
.option klu reltol=1e-3 rshunt=1e12 trtol=3 vntol=1e-4

* supply, macro and Q loads
* The supply ramps from 0 V and the transient starts without an operating
* point, because the whole macro's operating point does not converge.
vdd VDD 0 PWL(0 0 2n {vdd})
xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 ishmarg_macro
cq0 Q0 0 20f
cq1 Q1 0 20f
cq2 Q2 0 20f
cq3 Q3 0 20f
cq4 Q4 0 20f
cq5 Q5 0 20f
cq6 Q6 0 20f
cq7 Q7 0 20f
cq8 Q8 0 20f
cq9 Q9 0 20f
cq10 Q10 0 20f
cq11 Q11 0 20f
cq12 Q12 0 20f
cq13 Q13 0 20f
cq14 Q14 0 20f
cq15 Q15 0 20f

.save i(vdd) v(vdd) v(clk) v(xdut.xsa15.inp) v(xdut.xsa15.inn) v(xdut.se)
* Keep the 0.2 ns print step. A 0.5 ns print step, or a largest step of 0.5 or 1 ns,
* stopped the copy of the patterns deck on a vanishing step in the supply ramp at one
* or more corners.
.tran 0.2n {tstop} uic

.control
run
let supply = vecmax(v(vdd))
let half = supply/2

* Integrate over six whole read cycles, the rising edges at 60 ns to 120 ns
* The two reads before them are left out, because they follow the writes.
let t_start = -1
let t_stop = -1
let charge = 1
meas tran t_start when v(clk)=$&half rise=1 td=59n
meas tran t_stop when v(clk)=$&half rise=1 td=119n
if (t_start < 59n) | (t_start > 61n) | (t_stop < 119n) | (t_stop > 121n)
  echo "energy: no rising edges at 60 ns and 120 ns to bound the read cycles"
  quit 1
end
meas tran charge integ i(vdd) from=$&t_start to=$&t_stop
if charge >= 0
  echo "energy: no supply charge was measured over the read cycles"
  quit 1
end

* Integrate over the two write cycles, FFFF to row 5 and 0000 to row 10
let t_write = -1
let write_charge = 1
meas tran t_write when v(clk)=$&half rise=1 td=19n
if (t_write < 19n) | (t_write > 21n)
  echo "energy: no rising edge at 20 ns to start the write cycles"
  quit 1
end
let t_write_end = t_write + 20n
meas tran write_charge integ i(vdd) from=$&t_write to=$&t_write_end
if write_charge >= 0
  echo "energy: no supply charge was measured over the write cycles"
  quit 1
end
let write_pj = -1e12*write_charge*supply/2

* Take the swings in the read of 0000 at 110 ns, which follows a read of FFFF
* They are taken on slice 15's sampled input nodes, because VREF itself moves with the
* isolation edges just after sampling.
let t_rise = -1
let t_se = -1
meas tran t_rise when v(clk)=$&half rise=1 td=109n
meas tran t_se when v(xdut.se)=$&half rise=1 td=109n
if (t_rise < 109n) | (t_rise > 111n) | (t_se < t_rise) | (t_se > 120n)
  echo "energy: SE of slice 15 did not rise before 120 ns in the read of 0000"
  quit 1
end
meas tran rbl_precharged find v(xdut.xsa15.inp) at=$&t_rise
meas tran rbl_sensed find v(xdut.xsa15.inp) at=$&t_se
meas tran vref_precharged find v(xdut.xsa15.inn) at=$&t_rise
meas tran vref_sensed find v(xdut.xsa15.inn) at=$&t_se

let read_pj = -1e12*charge*supply/6
let rbl_swing_mv = 1e3*(rbl_precharged - rbl_sensed)
let vref_swing_mv = 1e3*(vref_precharged - vref_sensed)
echo "read_pj = $&read_pj"
echo "write_pj = $&write_pj"
echo "rbl_swing_mv = $&rbl_swing_mv"
echo "vref_swing_mv = $&vref_swing_mv"
.endc
.end
