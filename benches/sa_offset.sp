ishmarg sense slice input offset

.param vref_level = {0.85*vdd}
.param span = 30m
.param period = 10n
.csparam period = {period}
.csparam vref_level = {vref_level}
.csparam span = {span}

* Trapezoidal integration took 30% less CPU than gear here and gave the same trip points
* within 1 uV; both need reltol 1e-4, since 1e-3 moved them by 0.4 mV.
.option method=trap reltol=1e-4

* supply, slice and Q load
vdd VDD 0 {vdd}
xslice RBL VREF TAP TAPB SE PREG DONE Q VDD 0 ishmarg_sa_slice
cq Q 0 20f

* sense timer lines at 100 MHz, clock falling at 6 ns, 16 ns, ...
* TAP falls, TAPB and SE rise together on the falling edge. SE ends 1.5 ns later and TAP
* closes 0.3 ns after that. PREG falls 0.3 ns after SE and rises with the next rising edge.
vtap tap_source 0 pulse({vdd} 0 6.05n 100p 100p 1.7n {period})
rtap tap_source TAP 200
vtapb tapb_source 0 pulse(0 {vdd} 6.05n 100p 100p 1.7n {period})
rtapb tapb_source TAPB 200
vse se_source 0 pulse(0 {vdd} 6.05n 100p 100p 1.4n {period})
rse se_source SE 200
vpreg preg_source 0 pulse({vdd} 0 6.35n 100p 100p 4.55n {period})
rpreg preg_source PREG 200

* completion line, pulled up as the timer does, with its wire and 15 other slices
rdone VDD DONE 50k
cdone DONE 0 25f

* VREF held, RBL set before each cycle by the search below
vref vref_source 0 {vref_level}
rref vref_source VREF 200
vrbl rbl_source 0 dc {vref_level}
rrbl rbl_source RBL 200

.save v(q) v(vdd) v(se) v(done) v(xslice.inp) v(xslice.inn)
.tran 0.25n 260n

.control
let steps = 7
let cycles_max = 3*steps + 4

* Search both trip points in one run
* The upward trip (search 0) is tested only after a decision of 0 and the downward trip
* (search 1) only after a decision of 1, so each cycle serves the search that its
* predecessor's decision fits. Cycle 0 has equal inputs; a cycle at one end of the span
* sets the history when the fitting search has finished.
let low = 0*vector(2)
let high = 0*vector(2)
let low[0] = -span
let low[1] = -span
let high[0] = span
let high[1] = span
let low_dv = 0*vector(2) - 1
let high_dv = 0*vector(2) - 1
let finished = 0*vector(2)
let search = -1
let offset_level = 0
let edge_margin = 1
let equal_margin = -1
let cycle = 0

* Each cycle runs from its falling edge to 0.1 ns before the next rising edge,
* where Q is read and the next input is set
let t_stop = 10.9e-9
stop when time > $&t_stop
run
let supply = v(vdd)[0]
let half = 0.5*supply
let level_high = 0.9*supply
let level_low = 0.1*supply
while cycle lt cycles_max
  let t_fall = 6e-9 + period*cycle
  let t_decide = t_fall + 4.9e-9
  if cycle gt 0
    delete all
    stop when time > $&t_decide
    resume
  end
  let t_next = t_fall + 5e-9
  let t_se = -1
  let t_se_end = -1
  let se_again = -10
  let q_level = -10
  meas tran t_se when v(se)=$&half rise=1 from=$&t_fall to=$&t_decide > /dev/null
  meas tran t_se_end when v(se)=$&half fall=1 from=$&t_fall to=$&t_decide > /dev/null
  meas tran q_level find v(q) at=$&t_decide > /dev/null
  if t_se lt 0 or t_se_end lt t_se or q_level lt -5
    echo "error: no sense-enable pulse ended before the next edge, or no Q, in cycle $&cycle"
    quit 1
  end

  * Check that the slice held DONE low in reset and released it before SE fell
  let t_reset = t_fall - 0.1e-9
  let t_late = t_se_end - 10e-12
  let done_reset = 10
  let done_late = -10
  meas tran done_reset find v(done) at=$&t_reset > /dev/null
  meas tran done_late find v(done) at=$&t_late > /dev/null
  if done_reset gt half or done_late lt half
    echo "error: DONE at $&done_reset V in reset and $&done_late V at the end of SE in cycle $&cycle"
    quit 1
  end
  * Look for a second pulse from 20 ps after the first one ends, because the
  * interpolated maximum at the crossing itself can read a hair above half supply
  let t_after = t_se_end + 20e-12
  meas tran se_again max v(se) from=$&t_after to=$&t_decide > /dev/null
  if se_again gt half
    echo "error: SE rose again after its pulse in cycle $&cycle"
    quit 1
  end
  if q_level gt level_low and q_level lt level_high
    echo "error: Q unresolved at $&q_level V in cycle $&cycle"
    quit 1
  end
  meas tran inp_level find v(xslice.inp) at=$&t_se > /dev/null
  meas tran inn_level find v(xslice.inn) at=$&t_se > /dev/null
  let dv = inp_level - inn_level
  let decision = q_level gt half
  let to_edge = t_next - t_se_end
  echo "cycle $&cycle: search $&search, offset $&offset_level V, dv $&dv V, decision $&decision"
  if to_edge lt edge_margin
    let edge_margin = to_edge
  end

  * Book the decision to the search that the cycle served
  if search eq -1
    let equal_margin = to_edge
  end
  if search ge 0
    if decision
      let high[search] = offset_level
      let high_dv[search] = dv
    else
      let low[search] = offset_level
      let low_dv[search] = dv
    end
    if high[search] - low[search] lt 2.1*span/2^steps
      let finished[search] = 1
    end
  end
  if finished[0] and finished[1]
    break
  end

  * Choose the next cycle's input
  if finished[decision]
    let search = -2
    let offset_level = (1 - 2*decision)*span
  else
    let search = decision
    let offset_level = 0.5*(low[search] + high[search])
  end
  let rbl_level = vref_level + offset_level
  alter vrbl dc = $&rbl_level
  let cycle = cycle + 1
end
if not (finished[0] and finished[1])
  echo "error: the search found no two trip points in $&cycle cycles"
  quit 1
end
if low_dv[0] lt -0.5 or high_dv[0] lt -0.5 or low_dv[1] lt -0.5 or high_dv[1] lt -0.5
  echo "error: a trip point lies outside the span of $&span V"
  quit 1
end

let trip_up_mv = 500*(low_dv[0] + high_dv[0])
let trip_down_mv = 500*(low_dv[1] + high_dv[1])
let offset_mv = 0.5*(trip_up_mv + trip_down_mv)
let hysteresis_mv = trip_up_mv - trip_down_mv
let se_end_to_edge_ns = 1e9*edge_margin
let equal_se_end_to_edge_ns = 1e9*equal_margin
let cycles = cycle + 1
echo "cycles = $&cycles"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "se_end_to_edge_ns = $&se_end_to_edge_ns"
echo "equal_se_end_to_edge_ns = $&equal_se_end_to_edge_ns"
rusage cputime
.endc
.end
