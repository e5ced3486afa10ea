ishmarg sense window with equal inputs

* VREF level at sense time, set by the read-margin script
.param vref_level = {0.85*vdd}
.csparam vref_level = {vref_level}

.option method=trap reltol=1e-4

* supply, sense timer and 16 slices
* The measured slice sees RBL equal to VREF. The other 15 read their RBL at VDD, a 1
* that they resolve at once, so the measured slice alone holds DONE low.
vdd VDD 0 {vdd}
xtimer CLK RDF PRE_N DONE TAP TAPB SE PREG VDD 0 ishmarg_sense_timer
xsa RBL VREF TAP TAPB SE PREG DONE Q VDD 0 ishmarg_sa_slice
cq Q 0 20f
xsa1 RBLX VREF TAP TAPB SE PREG DONE QX1 VDD 0 ishmarg_sa_slice
xsa2 RBLX VREF TAP TAPB SE PREG DONE QX2 VDD 0 ishmarg_sa_slice
xsa3 RBLX VREF TAP TAPB SE PREG DONE QX3 VDD 0 ishmarg_sa_slice
xsa4 RBLX VREF TAP TAPB SE PREG DONE QX4 VDD 0 ishmarg_sa_slice
xsa5 RBLX VREF TAP TAPB SE PREG DONE QX5 VDD 0 ishmarg_sa_slice
xsa6 RBLX VREF TAP TAPB SE PREG DONE QX6 VDD 0 ishmarg_sa_slice
xsa7 RBLX VREF TAP TAPB SE PREG DONE QX7 VDD 0 ishmarg_sa_slice
xsa8 RBLX VREF TAP TAPB SE PREG DONE QX8 VDD 0 ishmarg_sa_slice
xsa9 RBLX VREF TAP TAPB SE PREG DONE QX9 VDD 0 ishmarg_sa_slice
xsa10 RBLX VREF TAP TAPB SE PREG DONE QX10 VDD 0 ishmarg_sa_slice
xsa11 RBLX VREF TAP TAPB SE PREG DONE QX11 VDD 0 ishmarg_sa_slice
xsa12 RBLX VREF TAP TAPB SE PREG DONE QX12 VDD 0 ishmarg_sa_slice
xsa13 RBLX VREF TAP TAPB SE PREG DONE QX13 VDD 0 ishmarg_sa_slice
xsa14 RBLX VREF TAP TAPB SE PREG DONE QX14 VDD 0 ishmarg_sa_slice
xsa15 RBLX VREF TAP TAPB SE PREG DONE QX15 VDD 0 ishmarg_sa_slice

* clock at 100 MHz through 200 ohm, rising at 0, 10 and 20 ns
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source CLK 200

* read flag set in the first high phase, precharge off in each high phase
vrdf rdf_source 0 pwl(0 0 0.6n 0 0.7n {vdd})
rrdf rdf_source RDF 200
vpre pre_source 0 pulse(0 {vdd} 0.1n 100p 100p 4.9n 10n)
rpre pre_source PRE_N 200

* bitlines and VREF held through 200 ohm, as the column holds them in a read
vrbl rbl_source 0 {vref_level}
rrbl rbl_source RBL 200
vref vref_source 0 {vref_level}
rref vref_source VREF 200
vrblx rblx_source 0 {vdd}
rrblx rblx_source RBLX 200

.save v(clk) v(se) v(q) v(vdd)
.tran 0.05n 30n

.control
run
let supply = v(vdd)[0]
let half = supply/2

* Window of the read that senses at the falling edge at 15 ns
let t_fall = -1
let t_edge = -1
let t_se = -1
let t_end = -1
meas tran t_fall when v(clk)=$&half fall=1 td=14n
meas tran t_edge when v(clk)=$&half rise=1 td=19n
meas tran t_se when v(se)=$&half rise=1 td=$&t_fall
meas tran t_end when v(se)=$&half fall=1 td=$&t_se
if t_fall lt 14e-9 or t_edge lt 19e-9 or t_se lt t_fall or t_se gt t_edge
  echo "error: no SE pulse in the low phase from 15 ns"
  quit 1
end

* A window still open at the next edge gives a negative figure
let equal_se_end_to_edge_ns = 1e9*(t_fall - t_edge)
if t_end gt t_se and t_end lt t_edge
  let equal_se_end_to_edge_ns = 1e9*(t_edge - t_end)
end
echo "equal_se_end_to_edge_ns = $&equal_se_end_to_edge_ns"
.endc
.end
