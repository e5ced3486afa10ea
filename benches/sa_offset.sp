ishmarg sense slice input offset

.param vref_level = {0.85*vdd}
.param span = 30m
.param cycles = 61
.param period = 10n
.param sweep = {cycles*period}

.option method=gear reltol=1e-4

* supply, slice and Q load
vdd VDD 0 {vdd}
xslice RBL VREF PRE_N CLKS RDF Q VDD 0 ishmarg_sa_slice
cq Q 0 20f

* CLKS at 100 MHz, first falling edge at 6.1 ns
vclks clks_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n {period})
rclks clks_source CLKS 200

* PRE_N leads CLKS by 100 ps, because CLKS comes through one more buffer
vpre pre_source 0 pulse(0 {vdd} 0.9n 100p 100p 4.9n {period})
rpre pre_source PRE_N 200

* read flag set just after the first rising edge
vrdf rdf_source 0 pwl(0 0 1.2n 0 1.3n {vdd})
rrdf rdf_source RDF 200

* VREF held, RBL ramped up across it and back down by span/(cycles-1) a cycle
vref vref_source 0 {vref_level}
rref vref_source VREF 200
vrbl rbl_source 0 pwl(0 {vref_level-span} 6n {vref_level-span}
+ {6n+(cycles-1)*period} {vref_level+span} {6n+cycles*period} {vref_level+span}
+ {6n+(2*cycles-1)*period} {vref_level-span})
rrbl rbl_source RBL 200

.save v(q) v(vdd) v(xslice.inp) v(xslice.inn) v(xslice.se)
.tran 0.1n {1n+2*sweep}

.control
set num_threads=1
run
let supply = v(vdd)[0]
let level_high = 0.9*supply
let level_low = 0.1*supply
let threshold = 0.5*supply
let cycles = 61
let total = 2*cycles
let decision = vector(total)
let difference = vector(total)
let failures = 0
echo "sampling $&total decisions"

* Sample INP - INN as SE rises, and Q 4 ns after the falling edge
let k = 0
while k lt total
  let t_fall = 6.05e-9 + 10e-9*k
  let t_decide = t_fall + 4e-9
  let t_se = -1
  let q_level = -10
  meas tran t_se when v(xslice.se)=$&threshold rise=1 from=$&t_fall to=$&t_decide > /dev/null
  meas tran q_level find v(q) at=$&t_decide > /dev/null
  * a low Q sits a little below 0 V, so only the sentinel counts as no measure
  if t_se lt 0 or q_level lt -5
    echo "error: no sense enable or no Q in cycle $&k"
    let failures = failures + 1
  else
    meas tran inp_level find v(xslice.inp) at=$&t_se > /dev/null
    meas tran inn_level find v(xslice.inn) at=$&t_se > /dev/null
    let difference[k] = inp_level - inn_level
  end
  if q_level gt level_low and q_level lt level_high
    echo "error: Q unresolved at $&q_level V in cycle $&k"
    let failures = failures + 1
  end
  let decision[k] = q_level gt threshold
  let k = k + 1
end
if failures gt 0
  echo "error: $&failures failed cycles"
  quit 1
end

* Find the single flip of each sweep
let trip = vector(2)
let direction = 0
while direction lt 2
  let first = direction*cycles
  let expected_start = direction
  let flips = 0
  let flip_at = -1
  let k = first + 1
  while k lt first + cycles
    if decision[k] ne decision[k-1]
      let flips = flips + 1
      let flip_at = k
    end
    let k = k + 1
  end
  if decision[first] ne expected_start or decision[first+cycles-1] eq expected_start
    echo "error: no trip point in sweep $&direction (0 up, 1 down)"
    quit 1
  end
  if flips ne 1
    echo "error: $&flips flips in sweep $&direction (0 up, 1 down)"
    quit 1
  end
  let trip[direction] = 500*(difference[flip_at-1] + difference[flip_at])
  let direction = direction + 1
end

let trip_up_mv = trip[0]
let trip_down_mv = trip[1]
let offset_mv = 0.5*(trip_up_mv + trip_down_mv)
let hysteresis_mv = trip_up_mv - trip_down_mv
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
rusage cputime
.endc
.end
