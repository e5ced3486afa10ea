ishmarg write cut by reset, read-back of the other words
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_macro.spice
.include $ROOT/benches/stim/reset_write.inc

* KLU for the whole macro. reltol 1e-3 halves the CPU time of a macro run
* against the project's 1e-4 and gave the same bitline levels within 2 mV.
* The shunts and trtol 3 are the solver aids of the patterns bench, which stopped
* on 2.5e-22 s steps without them.
* vntol 1e-4 as in the patterns bench, where it took 5% fewer Newton iterations and
* moved levels by under 0.02 mV.
.option klu reltol=1e-3 rshunt=1e12 trtol=3 vntol=1e-4

* supply, macro and Q loads
* The supply ramps from 0 V and the transient starts without an operating
* point, because the whole macro's operating point does not converge. The
* array's .ic preset is in the stimulus and holds through the ramp.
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

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Keep the 0.2 ns print step. A 0.5 ns print step, or a largest step of 0.5 or 1 ns,
* stopped the copy of the patterns deck on a vanishing step in the supply ramp at one
* or more corners.
.tran 0.2n {tstop} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
