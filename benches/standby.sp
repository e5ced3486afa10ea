ishmarg standby current
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_macro.spice
.include $ROOT/benches/stim/standby.inc

* KLU for the whole macro. reltol 1e-3 halves the CPU time of a macro run
* against the project's 1e-4 and gave the same bitline levels within 2 mV.
* The shunts and trtol 3 are the solver aids of the patterns bench, which stopped
* on 2.5e-22 s steps without them.
* reltol 5e-4: with 1e-3 the run at ff_hot stopped at 0.6 ns on a 2.5e-21 s step at
* node CLK. At tt both gave the same current within 0.03%.
* vntol 1e-4 of the other macro benches is left out, because with it the run at
* ss_cold stopped at 1.21 ns on a vanishing step in the supply ramp.
.option klu reltol=5e-4 rshunt=1e12 trtol=3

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

.save i(vdd) v(vdd) v(clk)
* A 2 ns largest step keeps the long quiet holds cheap. The clock edges and
* the read still get short steps from the error control.
.tran 0.2n {tstop} 0 2n uic

.control
run
let half = vecmax(v(vdd))/2

* Check the clock stops
* CLK falls at 55 ns and stays low to 660 ns, then stays high to the end.
let t_stop_low = -1
let t_stop_high = -1
meas tran t_stop_low when v(clk)=$&half fall=1 td=54n
meas tran t_stop_high when v(clk)=$&half rise=1 td=56n
if (t_stop_low < 54n) | (t_stop_low > 56n) | (t_stop_high < 659n) | (t_stop_high > 661n)
  echo "standby: CLK does not stop low at 55 ns and high at 660 ns"
  quit 1
end

* Average each state over the last 40 ns of its hold, in two halves
* The current decays with a time constant of about 200 ns after the clock
* stops (tt standby run with 600 ns holds). The halves must agree within 1%,
* which leaves the figure at most about 10% high.
let low_early = 1
let low_late = 1
let high_early = 1
let high_late = 1
meas tran low_early avg i(vdd) from=620n to=640n
meas tran low_late avg i(vdd) from=640n to=660n
meas tran high_early avg i(vdd) from=1220n to=1240n
meas tran high_late avg i(vdd) from=1240n to=1260n
if (low_early >= 0) | (low_late >= 0) | (high_early >= 0) | (high_late >= 0)
  echo "standby: a window found no supply current"
  quit 1
end
let idd_low_na = -1e9*(low_early + low_late)/2
let idd_high_na = -1e9*(high_early + high_late)/2
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
let low_drift_pct = 100*abs(low_late - low_early)/abs(low_late)
let high_drift_pct = 100*abs(high_late - high_early)/abs(high_late)
echo "low_drift_pct = $&low_drift_pct"
echo "high_drift_pct = $&high_drift_pct"
if (low_drift_pct > 1) | (high_drift_pct > 1)
  echo "standby: current still settling at the end of a hold"
  quit 1
end

* Print the larger state
let idd_na = idd_low_na
if idd_high_na > idd_low_na
  let idd_na = idd_high_na
end
echo "idd_na = $&idd_na"
.endc
.end
