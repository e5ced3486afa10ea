ishmarg read energy by part
.include $ROOT/build/ctrl/ishmarg_ctrl_routed.spice
.include $ROOT/spice/ishmarg_row.spice
.include $ROOT/spice/ishmarg_array.spice
.include $ROOT/spice/ishmarg_refcol.spice
.include $ROOT/spice/ishmarg_rowdec.spice
.include $ROOT/benches/stim/energy.inc

* The solver settings are those of the single-supply deck, so that the two runs agree.
.option klu reltol=1e-3 rshunt=1e12 trtol=3 vntol=1e-4

* one copy of the supply source a part
* The macro with a supply a part is written from the assembled netlists by ishmarg.energy.
vcontrol VDD_CONTROL 0 PWL(0 0 2n {vdd})
vdecoder VDD_DECODER 0 PWL(0 0 2n {vdd})
varray VDD_ARRAY 0 PWL(0 0 2n {vdd})
vwrite VDD_WRITE 0 PWL(0 0 2n {vdd})
vtimer VDD_TIMER 0 PWL(0 0 2n {vdd})
vprecharge VDD_PRECHARGE 0 PWL(0 0 2n {vdd})
vstrongarm VDD_STRONGARM 0 PWL(0 0 2n {vdd})
voutput VDD_OUTPUT 0 PWL(0 0 2n {vdd})
vslice VDD_SLICE 0 PWL(0 0 2n {vdd})
xdut CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RST_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD_CONTROL VDD_DECODER VDD_ARRAY VDD_WRITE VDD_TIMER VDD_PRECHARGE VDD_STRONGARM VDD_OUTPUT VDD_SLICE 0 ishmarg_macro_parts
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

.save v(clk) v(vdd_control) i(vcontrol) i(vdecoder) i(varray) i(vwrite) i(vtimer) i(vprecharge) i(vstrongarm) i(voutput) i(vslice)
.tran 0.2n {tstop} uic

.control
run
let supply = vecmax(v(vdd_control))
let half = supply/2

* Integrate each supply over the same six read cycles as the single-supply deck
let t_start = -1
let t_stop = -1
meas tran t_start when v(clk)=$&half rise=1 td=59n
meas tran t_stop when v(clk)=$&half rise=1 td=119n
if (t_start < 59n) | (t_start > 61n) | (t_stop < 119n) | (t_stop > 121n)
  echo "energy: no rising edges at 60 ns and 120 ns to bound the read cycles"
  quit 1
end
let control_charge = 1
meas tran control_charge integ i(vcontrol) from=$&t_start to=$&t_stop
let control_pj = -1e12*control_charge*supply/6
let decoder_charge = 1
meas tran decoder_charge integ i(vdecoder) from=$&t_start to=$&t_stop
let decoder_pj = -1e12*decoder_charge*supply/6
let array_charge = 1
meas tran array_charge integ i(varray) from=$&t_start to=$&t_stop
let array_pj = -1e12*array_charge*supply/6
let write_drivers_charge = 1
meas tran write_drivers_charge integ i(vwrite) from=$&t_start to=$&t_stop
let write_drivers_pj = -1e12*write_drivers_charge*supply/6
let timer_charge = 1
meas tran timer_charge integ i(vtimer) from=$&t_start to=$&t_stop
let timer_pj = -1e12*timer_charge*supply/6
let precharge_charge = 1
meas tran precharge_charge integ i(vprecharge) from=$&t_start to=$&t_stop
let precharge_pj = -1e12*precharge_charge*supply/6
let strongarm_charge = 1
meas tran strongarm_charge integ i(vstrongarm) from=$&t_start to=$&t_stop
let strongarm_pj = -1e12*strongarm_charge*supply/6
let output_charge = 1
meas tran output_charge integ i(voutput) from=$&t_start to=$&t_stop
let output_pj = -1e12*output_charge*supply/6
let slice_other_charge = 1
meas tran slice_other_charge integ i(vslice) from=$&t_start to=$&t_stop
let slice_other_pj = -1e12*slice_other_charge*supply/6

* Every part draws charge from its supply, so a part that returns none was not measured
if control_charge >= 0 | timer_charge >= 0 | strongarm_charge >= 0 | precharge_charge >= 0 | output_charge >= 0
  echo "energy: a part drew no charge over the read cycles"
  quit 1
end
echo "control_pj = $&control_pj"
echo "decoder_pj = $&decoder_pj"
echo "array_pj = $&array_pj"
echo "write_drivers_pj = $&write_drivers_pj"
echo "timer_pj = $&timer_pj"
echo "precharge_pj = $&precharge_pj"
echo "strongarm_pj = $&strongarm_pj"
echo "output_pj = $&output_pj"
echo "slice_other_pj = $&slice_other_pj"
.endc
.end
