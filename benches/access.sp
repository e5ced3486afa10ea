ishmarg clock-to-data read access
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/spice/ishmarg_macro.spice
.include $ROOT/benches/stim/access.inc

* KLU for the whole macro. reltol 1e-3 halves the CPU time of a macro run
* against the project's 1e-4 and gave the same bitline levels within 2 mV.
* The shunts and trtol 3 are the solver aids of the patterns bench, which stopped
* on 2.5e-22 s steps without them.
* Trapezoidal integration took a quarter less CPU than gear on the access bench at tt
* and moved its figures by under 1 ps; patterns read back with 0 errors under it at tt,
* ss_cold, ff_hot and sf_cold.
* vntol 1e-4 lets a node near 0 V converge within 0.1 mV in place of 1 uV, so Newton
* stops sooner. An eight-cycle copy of the patterns deck took 5% fewer iterations at tt
* and ss_cold, with the same Q, levels within 0.02 mV and edges within 0.5 ps.
.option klu reltol=1e-3 rshunt=1e12 trtol=3 method=trap vntol=1e-4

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

.save v(clk) v(q15) v(vdd) v(xdut.se) v(xdut.xsa15.outp) v(xdut.xsa15.outn)
* Keep the 0.2 ns print step. A 0.5 ns print step, or a largest step of 0.5 or 1 ns,
* stopped the copy of the patterns deck on a vanishing step in the supply ramp at one
* or more corners.
.tran 0.2n {tstop} uic

.control
run
let half = vecmax(v(vdd))/2
let outp = v(xdut.xsa15.outp)
let outn = v(xdut.xsa15.outn)
let first_out = (outp + outn - abs(outp - outn))/2
let failed = 0
let tcq = 0
let clk_se = 0
let regeneration = 0

* Read a 1 at the rising edge at 50 ns, after a read of 0
* Every event must land before the next rising edge at 60 ns, or the read failed.
let t_rise = -1
let t_fall = -1
let t_q = -1
let t_se = -1
let t_out = -1
meas tran t_rise when v(clk)=$&half rise=1 td=49n
meas tran t_fall when v(clk)=$&half fall=1 td=49n
meas tran t_q when v(q15)=$&half rise=1 td=49n
meas tran t_se when v(xdut.se)=$&half rise=1 td=49n
meas tran t_out when first_out=$&half fall=1 td=49n
if (t_rise < 49n) | (t_rise > 51n) | (t_fall < t_rise) | (t_fall > 60n)
  echo "access: no clock edges found for the read of 1 at 50 ns"
  let failed = failed + 1
end
if (t_q < t_rise) | (t_q > 60n)
  echo "access: Q15 did not rise before 60 ns in the read of 1 at 50 ns"
  let failed = failed + 1
end
if (t_se < t_fall) | (t_se > 60n)
  echo "access: SE of slice 15 did not rise between CLK falling and 60 ns in the read of 1"
  let failed = failed + 1
end
if (t_out < t_se) | (t_out > 60n)
  echo "access: no StrongARM output of slice 15 fell before 60 ns in the read of 1"
  let failed = failed + 1
end
let tcq = t_q - t_rise
let clk_se = t_se - t_fall
let regeneration = t_out - t_se
let clk_se_1_ns = 1e9*(t_se - t_fall)
let se_out_1_ns = 1e9*(t_out - t_se)
let out_q_1_ns = 1e9*(t_q - t_out)
let tcq_1_ns = 1e9*(t_q - t_rise)

* Read a 0 at the rising edge at 70 ns, after a read of 1
let t_rise = -1
let t_fall = -1
let t_q = -1
let t_se = -1
let t_out = -1
meas tran t_rise when v(clk)=$&half rise=1 td=69n
meas tran t_fall when v(clk)=$&half fall=1 td=69n
meas tran t_q when v(q15)=$&half fall=1 td=69n
meas tran t_se when v(xdut.se)=$&half rise=1 td=69n
meas tran t_out when first_out=$&half fall=1 td=69n
if (t_rise < 69n) | (t_rise > 71n) | (t_fall < t_rise) | (t_fall > 80n)
  echo "access: no clock edges found for the read of 0 at 70 ns"
  let failed = failed + 1
end
if (t_q < t_rise) | (t_q > 80n)
  echo "access: Q15 did not fall before 80 ns in the read of 0 at 70 ns"
  let failed = failed + 1
end
if (t_se < t_fall) | (t_se > 80n)
  echo "access: SE of slice 15 did not rise between CLK falling and 80 ns in the read of 0"
  let failed = failed + 1
end
if (t_out < t_se) | (t_out > 80n)
  echo "access: no StrongARM output of slice 15 fell before 80 ns in the read of 0"
  let failed = failed + 1
end
let clk_se_0_ns = 1e9*(t_se - t_fall)
let se_out_0_ns = 1e9*(t_out - t_se)
let out_q_0_ns = 1e9*(t_q - t_out)
let tcq_0_ns = 1e9*(t_q - t_rise)
if t_q - t_rise > tcq
  let tcq = t_q - t_rise
end
if t_se - t_fall > clk_se
  let clk_se = t_se - t_fall
end
if t_out - t_se > regeneration
  let regeneration = t_out - t_se
end

* Print the slower read
if failed > 0
  echo "access: $&failed measurements found no event in their cycle"
  quit 1
end
let tcq_ns = 1e9*tcq
let clk_se_ns = 1e9*clk_se
let regeneration_ns = 1e9*regeneration
echo "tcq_ns = $&tcq_ns"
echo "clk_se_ns = $&clk_se_ns"
echo "regeneration_ns = $&regeneration_ns"
echo "tcq_1_ns = $&tcq_1_ns"
echo "clk_se_1_ns = $&clk_se_1_ns"
echo "se_out_1_ns = $&se_out_1_ns"
echo "out_q_1_ns = $&out_q_1_ns"
echo "tcq_0_ns = $&tcq_0_ns"
echo "clk_se_0_ns = $&clk_se_0_ns"
echo "se_out_0_ns = $&se_out_0_ns"
echo "out_q_0_ns = $&out_q_0_ns"
.endc
.end
