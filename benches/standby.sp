ishmarg standby current
.include $ROOT/build/ctrl/ishmarg_ctrl.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_macro.spice
.include $ROOT/benches/stim/standby.inc

* KLU for the whole macro. reltol 1e-3 halves the CPU time of a macro run
* against the project's 1e-4 and gave the same bitline levels within 2 mV.
.option klu reltol=1e-3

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

.save i(vdd) v(vdd)
.tran 0.2n {tstop} uic

.control
run
* CLK stopped low from 60 ns and high from 100 ns; the last 20 ns of each
meas tran ilow avg i(vdd) from=80n to=100n
meas tran ihigh avg i(vdd) from=120n to=140n
let idd_na = -1e9*ilow
if ihigh < ilow
  let idd_na = -1e9*ihigh
end
echo "idd_na = $&idd_na"
.endc
.end
