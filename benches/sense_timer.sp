ishmarg sense timer

* Slice load on the four lines and on DONE
* The line loads are the gate estimates for the lean slice. The series pair
* stands for the slice's completion devices, gated by its StrongARM outputs.
.subckt slice_load TAP TAPB SE PREG DONE TOP BOTTOM VSS
ctap TAP VSS 1.5f
ctapb TAPB VSS 3.5f
cse SE VSS 6f
cpreg PREG VSS 3f
xtop DONE TOP MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xbottom MID BOTTOM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* One line of 96 um as three pi segments
* Metal2 at 0.2 um is 0.088 ohm/sq, so 14 ohm a segment, and 0.2 fF/um.
.subckt line_wire N0 N1 N2 N3 VSS
c0 N0 VSS 3.2f
r1 N0 N1 14
c1 N1 VSS 6.4f
r2 N1 N2 14
c2 N2 VSS 6.4f
r3 N2 N3 14
c3 N3 VSS 3.2f
.ends

* timer on its own supply
vtimer VDDT 0 {vdd}
xtimer CLK RDF PRE_N DONE_0 TAP_0 TAPB_0 SE_0 PREG_0 VDDT 0 ishmarg_sense_timer

* Cycles of 10 ns, rising edges at 10 ns steps
* 0 and 1 read, 2 read with no decision, 3 write, 4 idle, 5 read, 6 idle,
* then CLK stops low from 65 ns.
vclk clk_source 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0
+ 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+ 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+ 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+ 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+ 49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+ 59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0)
rclk clk_source CLK 200

* RDF from the control's latch, 0.5 ns after the rising edge
vrdf rdf_source 0 pwl(0 {vdd} 30.45n {vdd} 30.55n 0
+ 50.45n 0 50.55n {vdd} 60.45n {vdd} 60.55n 0)
rrdf rdf_source RDF 200

* PRE_N high through the high phase of each access, 0.1 ns after CLK
vpre pre_source 0 pwl(0 {vdd} 5.05n {vdd} 5.15n 0
+ 10.05n 0 10.15n {vdd} 15.05n {vdd} 15.15n 0
+ 20.05n 0 20.15n {vdd} 25.05n {vdd} 25.15n 0
+ 30.05n 0 30.15n {vdd} 35.05n {vdd} 35.15n 0
+ 50.05n 0 50.15n {vdd} 55.05n {vdd} 55.15n 0)
rpre pre_source PRE_N 200

* Lines across the 16 slices
xwire_tap TAP_0 TAP_1 TAP_2 TAP_3 0 line_wire
xwire_tapb TAPB_0 TAPB_1 TAPB_2 TAPB_3 0 line_wire
xwire_se SE_0 SE_1 SE_2 SE_3 0 line_wire
xwire_preg PREG_0 PREG_1 PREG_2 PREG_3 0 line_wire
xwire_done DONE_0 DONE_1 DONE_2 DONE_3 0 line_wire

* Slices at their nearest segment ends, 3, 5, 5 and 3 of them
* Even slices decide on their top device, odd slices on the bottom one.
xslice0 TAP_0 TAPB_0 SE_0 PREG_0 DONE_0 DECIDE VDDT 0 slice_load
xslice1 TAP_0 TAPB_0 SE_0 PREG_0 DONE_0 VDDT DECIDE 0 slice_load
xslice2 TAP_0 TAPB_0 SE_0 PREG_0 DONE_0 DECIDE VDDT 0 slice_load
xslice3 TAP_1 TAPB_1 SE_1 PREG_1 DONE_1 VDDT DECIDE 0 slice_load
xslice4 TAP_1 TAPB_1 SE_1 PREG_1 DONE_1 DECIDE VDDT 0 slice_load
xslice5 TAP_1 TAPB_1 SE_1 PREG_1 DONE_1 VDDT DECIDE 0 slice_load
xslice6 TAP_1 TAPB_1 SE_1 PREG_1 DONE_1 DECIDE VDDT 0 slice_load
xslice7 TAP_1 TAPB_1 SE_1 PREG_1 DONE_1 VDDT DECIDE 0 slice_load
xslice8 TAP_2 TAPB_2 SE_2 PREG_2 DONE_2 DECIDE VDDT 0 slice_load
xslice9 TAP_2 TAPB_2 SE_2 PREG_2 DONE_2 VDDT DECIDE 0 slice_load
xslice10 TAP_2 TAPB_2 SE_2 PREG_2 DONE_2 DECIDE VDDT 0 slice_load
xslice11 TAP_2 TAPB_2 SE_2 PREG_2 DONE_2 VDDT DECIDE 0 slice_load
xslice12 TAP_2 TAPB_2 SE_2 PREG_2 DONE_2 DECIDE VDDT 0 slice_load
xslice13 TAP_3 TAPB_3 SE_3 PREG_3 DONE_3 VDDT DECIDE 0 slice_load
xslice14 TAP_3 TAPB_3 SE_3 PREG_3 DONE_3 DECIDE VDDT 0 slice_load
xslice15 TAP_3 TAPB_3 SE_3 PREG_3 DONE_3 VDDT DECIDE_LAST 0 slice_load

* StrongARM outputs, high in reset
* The deciding output follows SE at the far end 0.2 ns later, inverted and
* with about its edge rate, and rises again 0.2 ns after SE falls. The ideal
* delay line and buffers are bench aids.
* The far slice never decides in the read of cycle 2, so it alone holds DONE low
* against the pull-up until CLK rises.
varmed armed 0 pwl(0 1 20.95n 1 21.05n 0 30.95n 0 31.05n 1)
bsense se_copy 0 v=v(SE_3)
rline_in se_copy line_in 1k
tdecide line_in 0 line_out 0 z0=1k td=0.2n
rline_out line_out 0 1k
bdecide DECIDE 0 v=v(VDDT)*(1 - 0.5*(1 + tanh((2*v(line_out) - 0.5*v(VDDT))/(0.25*v(VDDT)))))
bdecide_last DECIDE_LAST 0 v=v(VDDT)*(1 - v(armed)*0.5*(1 + tanh((2*v(line_out) - 0.5*v(VDDT))/(0.25*v(VDDT)))))

.save v(CLK) v(PRE_N) v(SE_3) v(TAP_3) v(TAPB_3) v(PREG_3) v(DONE_3) v(VDDT) i(vtimer) v(xtimer.BITB)
.tran 10p 200n 0 50p

.control
run
let supply = v(VDDT)[0]
let half = supply/2
let n = length(time)

* Find the clock edges that bound the measured read (cycle 1)
let t_rise1 = -1
let t_fall1 = -1
let t_rise2 = -1
meas tran t_rise1 when v(CLK)=$&half rise=1 td=9n
meas tran t_fall1 when v(CLK)=$&half fall=1 td=14n
meas tran t_rise2 when v(CLK)=$&half rise=1 td=19n
if (t_rise1 < 9.9n) | (t_rise1 > 10.1n) | (t_fall1 < 14.9n) | (t_fall1 > 15.1n) | (t_rise2 < 19.9n) | (t_rise2 > 20.1n)
  echo "sense_timer: CLK edges of the measured read not found at 10, 15 and 20 ns"
  quit 1
end

* Time the opening edges from CLK falling at the pin
let t_se = -1
let t_tapb = -1
let t_tap = -1
let t_preg = -1
meas tran t_se when v(SE_3)=$&half rise=1 td=$&t_fall1
meas tran t_tapb when v(TAPB_3)=$&half rise=1 td=$&t_fall1
meas tran t_tap when v(TAP_3)=$&half fall=1 td=$&t_fall1
meas tran t_preg when v(PREG_3)=$&half fall=1 td=$&t_fall1
if (t_se < t_fall1) | (t_se > t_rise2) | (t_tapb < t_fall1) | (t_tapb > t_rise2)
  echo "sense_timer: SE or TAPB did not rise in the measured read"
  quit 1
end
if (t_tap < t_fall1) | (t_tap > t_rise2) | (t_preg < t_fall1) | (t_preg > t_rise2)
  echo "sense_timer: TAP or PREG did not fall in the measured read"
  quit 1
end

* Time the closing edges from SE falling at the far end
let t_se_end = -1
let t_tap_close = -1
let t_tapb_close = -1
meas tran t_se_end when v(SE_3)=$&half fall=1 td=$&t_se
meas tran t_tap_close when v(TAP_3)=$&half rise=1 td=$&t_tap
meas tran t_tapb_close when v(TAPB_3)=$&half fall=1 td=$&t_tapb
if (t_se_end < t_se) | (t_se_end > t_rise2) | (t_tap_close < t_tap) | (t_tap_close > t_rise2)
  echo "sense_timer: SE or TAP did not close before the next rising edge in the measured read"
  quit 1
end
if (t_tapb_close < t_tapb) | (t_tapb_close > t_rise2)
  echo "sense_timer: TAPB did not close before the next rising edge in the measured read"
  quit 1
end

* Repeat the window's end for the read after the idle cycle (cycle 5)
let t_fall5 = -1
let t_rise6 = -1
let t_se5_end = -1
meas tran t_fall5 when v(CLK)=$&half fall=1 td=54n
meas tran t_rise6 when v(CLK)=$&half rise=1 td=59n
meas tran t_se5_end when v(SE_3)=$&half fall=1 td=$&t_fall5
if (t_fall5 < 54.9n) | (t_fall5 > 55.1n) | (t_rise6 < 59.9n) | (t_rise6 > 60.1n) | (t_se5_end < t_fall5) | (t_se5_end > t_rise6)
  echo "sense_timer: the read after the idle cycle did not end its window before 60 ns"
  quit 1
end

* Close the backstop read (cycle 2) on CLK rising at 30 ns
let t_rise3 = -1
let t_se2_end = -1
let t_tap2_close = -1
meas tran t_rise3 when v(CLK)=$&half rise=1 td=29n
meas tran t_se2_end when v(SE_3)=$&half fall=1 td=$&t_rise3
meas tran t_tap2_close when v(TAP_3)=$&half rise=1 td=$&t_rise3
if (t_rise3 < 29.9n) | (t_rise3 > 30.1n) | (t_se2_end < t_rise3) | (t_se2_end > 35n) | (t_tap2_close < t_rise3) | (t_tap2_close > 35n)
  echo "sense_timer: CLK rising at 30 ns did not end the read that never decided"
  quit 1
end

* Take DONE where the state bit sets in the measured read
let t_set = -1
let done_at_set = -1
meas tran t_set when v(xtimer.BITB)=$&half fall=1 td=$&t_se
if (t_set < t_se) | (t_set > t_se_end)
  echo "sense_timer: the state bit did not set inside the measured window"
  quit 1
end
meas tran done_at_set find v(DONE_3) at=$&t_set
if done_at_set < -0.5
  echo "sense_timer: DONE was not measured where the state bit set"
  quit 1
end

* Check that one undecided slice holds DONE low
let done_held = -1
meas tran done_held max v(DONE_3) from=26n to=29.9n
if done_held < -0.5
  echo "sense_timer: DONE was not measured in the read that never decided"
  quit 1
end

* Count SE pulses and TAP openings in each cycle
let above = v(SE_3) gt $&half
let rising = above[1,n-1] gt above[0,n-2]
let tap_low = v(TAP_3) lt $&half
let opening = tap_low[1,n-1] gt tap_low[0,n-2]
let t_step = time[1,n-1]
let cycle_pulses = vector(7)
let cycle_openings = vector(7)
let cycle = 0
while cycle < 7
  let window = (t_step ge cycle*10n) and (t_step lt (cycle + 1)*10n)
  let cycle_pulses[cycle] = mean(rising*window)*length(window)
  let cycle_openings[cycle] = mean(opening*window)*length(window)
  let cycle = cycle + 1
end
let se_pulses = cycle_pulses[1]
let se_pulses_after_idle = cycle_pulses[5]
let se_pulses_backstop = cycle_pulses[2]
let se_pulses_write = cycle_pulses[3]
let se_pulses_idle = cycle_pulses[4] + cycle_pulses[6]
let tap_openings_write_idle = cycle_openings[3] + cycle_openings[4] + cycle_openings[6]

* Check PREG against PRE_N in the write and idle cycles
let preg_errors = 0
let preg_write_high = -1
let preg_write_low = -1
let preg_idle = -1
let preg_idle_after_read = -1
meas tran preg_write_high find v(PREG_3) at=34n
meas tran preg_write_low find v(PREG_3) at=39n
meas tran preg_idle max v(PREG_3) from=40n to=50n
meas tran preg_idle_after_read max v(PREG_3) from=60n to=70n
if (preg_write_high < 0) | (preg_write_low < 0) | (preg_idle < 0) | (preg_idle_after_read < 0)
  echo "sense_timer: PREG was not measured in the write and idle cycles"
  quit 1
end
let t_pre = -1
let t_preg_off = -1
meas tran t_pre when v(PRE_N)=$&half rise=1 td=29n
meas tran t_preg_off when v(PREG_3)=$&half rise=1 td=29n
if (t_pre < 29.9n) | (t_pre > 31n) | (t_preg_off < t_pre) | (t_preg_off > 32n)
  echo "sense_timer: PREG did not follow PRE_N up at the start of the write"
  quit 1
end
if preg_write_high < 0.9*supply
  let preg_errors = preg_errors + 1
end
if preg_write_low > 0.1*supply
  let preg_errors = preg_errors + 1
end
if preg_idle > 0.1*supply
  let preg_errors = preg_errors + 1
end
if preg_idle_after_read > 0.1*supply
  let preg_errors = preg_errors + 1
end

* Integrate the timer's own supply over the measured read cycle
let charge = 1
meas tran charge integ i(vtimer) from=$&t_rise1 to=$&t_rise2
if charge >= 0
  echo "sense_timer: no supply charge was measured over the read cycle"
  quit 1
end

* Average the standby current with CLK stopped low after the idle cycle
let standby = 1
meas tran standby avg i(vtimer) from=150n to=200n
if standby > 0
  echo "sense_timer: no standby current was measured"
  quit 1
end

* Report
let clk_to_se_ns = (t_se - t_fall1)*1e9
let clk_to_tapb_ns = (t_tapb - t_fall1)*1e9
let clk_to_tap_ns = (t_tap - t_fall1)*1e9
let preg_after_se_ns = (t_preg - t_se)*1e9
let tap_close_after_se_ns = (t_tap_close - t_se_end)*1e9
let tapb_close_after_se_ns = (t_tapb_close - t_se_end)*1e9
let tap_close_after_backstop_ns = (t_tap2_close - t_se2_end)*1e9
let pre_to_preg_ns = (t_preg_off - t_pre)*1e9
let se_width_ns = (t_se_end - t_se)*1e9
let se_end_to_edge_ns = (t_rise2 - t_se_end)*1e9
let se_end_to_edge_after_idle_ns = (t_rise6 - t_se5_end)*1e9
let timer_energy_pj = -charge*supply*1e12
let standby_na = -standby*1e9
let done_held_mv = done_held*1e3
let done_at_set_mv = done_at_set*1e3
echo "clk_to_se_ns = $&clk_to_se_ns"
echo "clk_to_tapb_ns = $&clk_to_tapb_ns"
echo "clk_to_tap_ns = $&clk_to_tap_ns"
echo "preg_after_se_ns = $&preg_after_se_ns"
echo "pre_to_preg_ns = $&pre_to_preg_ns"
echo "se_width_ns = $&se_width_ns"
echo "se_end_to_edge_ns = $&se_end_to_edge_ns"
echo "se_end_to_edge_after_idle_ns = $&se_end_to_edge_after_idle_ns"
echo "tap_close_after_se_ns = $&tap_close_after_se_ns"
echo "tapb_close_after_se_ns = $&tapb_close_after_se_ns"
echo "tap_close_after_backstop_ns = $&tap_close_after_backstop_ns"
echo "done_held_mv = $&done_held_mv"
echo "done_at_set_mv = $&done_at_set_mv"
echo "se_pulses = $&se_pulses"
echo "se_pulses_after_idle = $&se_pulses_after_idle"
echo "se_pulses_backstop = $&se_pulses_backstop"
echo "se_pulses_write = $&se_pulses_write"
echo "se_pulses_idle = $&se_pulses_idle"
echo "tap_openings_write_idle = $&tap_openings_write_idle"
echo "preg_errors = $&preg_errors"
echo "timer_energy_pj = $&timer_energy_pj"
echo "standby_na = $&standby_na"
.endc
.end
