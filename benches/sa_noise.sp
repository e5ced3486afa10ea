ishmarg sense slice input noise, static estimate
* Estimate only: a static copy of the slice, biased as evaluation starts, gets a .noise run
* over 1 kHz to 1/(2 T), because ngspice has no periodic noise analysis. The pass gates are off
* then, so the sampled kT/C of the input nodes is added to the pair's noise.

* VREF level at sense time, set by the read-margin script
.param cm_level=1.02

* Integration time of the pair before the latch regenerates, taken from SE at half supply
* to the outputs' common level at 70% of supply, where the latch PMOS turn on. A transient
* of the slice alone with 5 mV at its input gave 190 ps at tt and 230 ps at ss_cold. The
* shorter time is used because it gives the wider band.
.param integration_ps = 190
.csparam integration_ps = {integration_ps}
.csparam cm_level = {cm_level}

* supply, slice and Q load
vdd VDD 0 {vdd}
xslice RBL VREF TAP TAPB SE PREG DONE Q VDD 0 ishmarg_sa_slice
cq Q 0 20f

* timer lines just after the falling edge, precharge off
vpreg preg_source 0 {vdd}
rpreg preg_source PREG 200
rdone VDD DONE 100k

* inputs at the common level, the noise input on the RBL side
* The isolated input nodes are forced through 1 ohm, so the noise is referred to INP - INN.
vrbl rbl_source 0 dc {cm_level} ac 1
rrbl rbl_source RBL 200
rinp rbl_source xslice.inp 1
vref vref_source 0 {cm_level}
rref vref_source VREF 200
rinn vref_source xslice.inn 1

* pass gates off, tail on, outputs at their reset level
* The outputs are forced through 1 ohm against the slice's own devices, because the
* state wanted (tail on with the outputs still at reset) never lasts in the real sequence.
vtap tap_source 0 0
rtap tap_source TAP 1
vtapb tapb_source 0 {vdd}
rtapb tapb_source TAPB 1
vse se_source 0 {vdd}
rse se_source SE 1
voutp outp_source 0 {vdd}
routp outp_source xslice.outp 1
voutn outn_source 0 {vdd}
routn outn_source xslice.outn 1

* pair drains held at their reset level for DC only
* Left free, XP and XN settle near 0.3 V at tt and put the pair in triode, a state that
* evaluation never reaches. The inductors hold them at VDD and leave them free in AC.
lxp outp_source xslice.xp 1
lxn outn_source xslice.xn 1

* admittance probes on the input nodes, off during the noise run
iprobep 0 xslice.inp dc 0 ac 0
iproben 0 xslice.inn dc 0 ac 0

.control
set num_threads=1
let failures = 0

* Check the bias point
let supply = -1
op
let supply = v(vdd)
if not (supply gt 0)
  echo "error: no operating point"
  quit 1
end
let tail_ua = -1e6*(i(voutp) + i(voutn))
let temperature = @rrbl[temp]
print v(xslice.inp) v(xslice.inn) v(xslice.xp) v(xslice.xn) v(se) v(tap) v(tapb)
if abs(v(xslice.inp) - cm_level) gt 10m or abs(v(xslice.inn) - cm_level) gt 10m
  echo "error: input nodes not at the common level"
  let failures = failures + 1
end
if v(xslice.xp) lt supply - 10m or v(xslice.xn) lt supply - 10m or tail_ua lt 1
  echo "error: pair drains not at their reset level or no tail current"
  let failures = failures + 1
end
if v(se) lt supply - 10m or v(tap) gt 10m or v(tapb) lt supply - 10m
  echo "error: forced nets not held"
  let failures = failures + 1
end
if failures gt 0
  quit 1
end
set tail_ua = "$&tail_ua"
set temperature = "$&temperature"

* Set the band to end on 1/(2 T)
* The sweep starts just under 1 kHz, because a decade sweep of .noise stops on its last
* grid point below the stop frequency. The grid is set 1e-4 low so that rounding never
* pushes that point out.
let band_top = 1/(2e-12*integration_ps)
let steps = ceil(20*log10(band_top/1e3))
let band_bottom = (1 - 1e-4)*band_top/10^(steps/20)
set band_top = "$&band_top"
set band_bottom = "$&band_bottom"

* Take the transfer from the RBL source to the input nodes
ac dec 20 $band_bottom $band_top
let sampling_gain = abs(v(xslice.inp) - v(xslice.inn))
set ac_plot = "$curplot"

* Run the noise analysis over the integration band
* Results pass between plots as shell variables, because a vector lives in one plot only.
set density_min = -1
set source_total = -1
set node_total = -1
echo "noise estimate: static slice, $band_bottom Hz to $band_top Hz"
noise v(xslice.xp, xslice.xn) vrbl dec 20 $band_bottom $band_top
set source_total = "$&inoise_total"
setplot previous
let density_min = min(vecmin(onoise_spectrum), vecmin(inoise_spectrum))
let grid_error = 1
let grid_error = vecmax(abs(real({$ac_plot}.frequency)/frequency - 1))
let top_error = abs(frequency[length(frequency) - 1]/$band_top - 1)
if not (grid_error lt 1e-3 and top_error lt 1e-3)
  echo "error: noise and transfer runs do not share frequency points up to 1/(2 T)"
  quit 1
end
let node_density = inoise_spectrum*{$ac_plot}.sampling_gain
let node_square = integ(node_density^2)
let node_total = sqrt(node_square[length(node_square) - 1])
set density_min = "$&density_min"
set node_total = "$&node_total"

* Measure each input node's capacitance for the kT/C check
* Short the drain inductors first, because the pair's drains sit at VDD while the input is
* sampled and the gate-drain capacitance must not be multiplied by the pair's gain.
set cinp = -1
set cinn = -1
alter lxp = 1p
alter lxn = 1p
alter rinp = 1e12
alter rinn = 1e12
alter @vrbl[acmag] = 0
alter @iprobep[acmag] = 1
ac lin 1 10meg 10meg
let cinp = imag(1/v(xslice.inp))/(2*pi*10e6)
set cinp = "$&cinp"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 1
ac lin 1 10meg 10meg
let cinn = imag(1/v(xslice.inn))/(2*pi*10e6)
set cinn = "$&cinn"

* Check and report the estimate
* Every figure starts at -1 in the constant plot, so a value that is missing or not a
* number leaves it there and fails the checks below.
setplot const
let density_min = -1
let amplifier_noise_mv = -1
let source_noise_mv = -1
let cinp_ff = -1
let cinn_ff = -1
let density_min = $density_min
let amplifier_noise_mv = 1e3*$node_total
let source_noise_mv = 1e3*$source_total
let cinp_ff = 1e15*$cinp
let cinn_ff = 1e15*$cinn
let band_top_ghz = 1e-9*$band_top
if not (density_min gt 0)
  echo "error: noise analysis failed or gave no positive density"
  quit 1
end
if not (amplifier_noise_mv gt 0 and amplifier_noise_mv lt 1000 and source_noise_mv gt 0 and source_noise_mv lt 1000)
  echo "error: total input noise is not a positive finite figure"
  quit 1
end
if not (cinp_ff gt 1 and cinn_ff gt 1)
  echo "error: no input node capacitance"
  quit 1
end
let kt = boltz*($temperature + 273.15)
let ktc_mv = 1e3*sqrt(kt/($cinp) + kt/($cinn))
let noise_mv = sqrt(amplifier_noise_mv^2 + ktc_mv^2)
echo "noise estimate from a static .noise analysis, not a periodic one"
echo "tail_ua = $tail_ua"
echo "band_top_ghz = $&band_top_ghz"
echo "cinp_ff = $&cinp_ff"
echo "cinn_ff = $&cinn_ff"
echo "ktc_mv = $&ktc_mv"
echo "amplifier_noise_mv = $&amplifier_noise_mv"
echo "source_noise_mv = $&source_noise_mv"
echo "noise_mv = $&noise_mv"
rusage time
quit 0
.endc
.end
