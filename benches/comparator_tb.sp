Comparator offset and decision delay
.option num_threads=1
.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/comparator.spice
.param reference_level={vdd/2}
.csparam supply={vdd}
.csparam reference_level={reference_level}

* Supplies
vcomparator vdd_comparator 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Sense input behind the replica's impedance: leg and board, zq pad, a copy of the mux gate
vsense sense_level 0 pwl(0 {reference_level} 1 {reference_level})
rleg sense_level zq 25
cpad zq 0 200f
xmuxn zq vdd_logic inp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145
xmuxp inp 0 zq vdd_logic sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
cwire inp 0 10f

* Reference from a board divider
rtop vdd_logic inn 10k
rbottom inn 0 {10k*reference_level/(vdd - reference_level)}
creference inn 0 10p

* Strobe from the logic through a kit buffer, rising at 2, 40 and 80 ns
vclock clock_level 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0
+ 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0)
xbclock clock_level 0 0 vdd_logic vdd_logic clock sky130_fd_sc_hd__buf_2

* Comparator loaded by the logic's flop and its wire
xcomparator inp inn clock out outb vdd_comparator 0 comparator
xlatch clock out 0 0 vdd_logic vdd_logic q sky130_fd_sc_hd__dfxtp_1
xoutb outb 0 0 vdd_logic vdd_logic outb_load sky130_fd_sc_hd__inv_1
cwireout out 0 20f
cwireoutb outb 0 5f

.control
set num_threads=1
echo "comparator_tb: offset by bisection after either decision, decision delay at 2 mV"
let failures = 0
let half = supply/2
let trip = vector(2)

* Bisect the trip point after a decision of each sign
foreach prior 0 1
  let prior_level = 50e-3*(2*$prior - 1)
  let low = -20e-3
  let high = 20e-3
  let step = -2
  while step < 16
    * Try both ends of the range first, then halve it
    let middle = (low + high)/2
    if step = -2
      let middle = low
    end
    if step = -1
      let middle = high
    end
    let before = reference_level + prior_level
    let trial = reference_level + middle
    alter @vsense[pwl] = [ 0 $&before 8n $&before 8.1n $&trial ]
    tran 10p 44.9n
    let first = v(out)[length(v(out)) - 1]
    let prior_decision = -1
    meas tran prior_decision find v(out) at=6.9n
    set keep_first = "$&first"
    set keep_prior = "$&prior_decision"
    destroy all
    if abs($keep_prior - $prior*supply) > 0.1*supply
      echo "prior decision wrong or not at a rail: $keep_prior V"
      let failures = failures + 1
    end
    if step < 0 and $keep_first > 0.1*supply and $keep_first < 0.9*supply
      echo "output not at a rail: $keep_first V"
      let failures = failures + 1
    end
    if step = -2 and $keep_first > supply/2
      echo "comparator says inp > inn at -20 mV"
      let failures = failures + 1
    end
    if step = -1 and $keep_first < supply/2
      echo "comparator says inp < inn at +20 mV"
      let failures = failures + 1
    end
    if step ge 0
      if $keep_first > supply/2
        let high = middle
      else
        let low = middle
      end
    end
    let step = step + 1
  end
  let trip[$prior] = (low + high)/2
end
let offset_mv = 1e3*(trip[0] + trip[1])/2
let hysteresis_mv = 1e3*abs(trip[1] - trip[0])
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
if abs(offset_mv) > 2 or hysteresis_mv > 0.5
  echo "systematic offset above 2 mV or hysteresis above 0.5 mV"
  let failures = failures + 1
end

* Decision delay 2 mV either side of the trip point, reference 0.85 to 0.95 V
let delay_max_ns = -1
let trip_point = (trip[0] + trip[1])/2
foreach level 0.85 0.9 0.95
  let below = $level + trip_point - 2e-3
  let above = $level + trip_point + 2e-3
  alterparam reference_level = $level
  reset
  alter @vsense[pwl] = [ 0 $&below 8n $&below 8.1n $&above 48n $&above 48.1n $&below ]
  tran 10p 88n
  let first = -1
  let clock_rise = -1
  let out_rise = -1
  let clock_fall = -1
  let out_fall = -1
  meas tran first find v(out) at=39.9n
  meas tran clock_rise when v(clock)=$&half rise=2
  meas tran out_rise when v(out)=$&half rise=1 td=39n
  meas tran clock_fall when v(clock)=$&half rise=3
  meas tran out_fall when v(out)=$&half fall=1 td=79n
  let delay_rise = (out_rise - clock_rise)*1e9
  let delay_fall = (out_fall - clock_fall)*1e9
  if first < 0 or first > 0.1*supply or out_rise < 0 or clock_rise < 0 or out_fall < 0 or clock_fall < 0
    echo "no decision 2 mV either side of the trip point at $level V"
    let failures = failures + 1
    let delay_rise = 1e3
    let delay_fall = 1e3
  end
  echo "delay_rise_{$level}_ns = $&delay_rise"
  echo "delay_fall_{$level}_ns = $&delay_fall"
  if delay_rise > delay_max_ns
    let delay_max_ns = delay_rise
  end
  if delay_fall > delay_max_ns
    let delay_max_ns = delay_fall
  end
  destroy all
end
echo "delay_max_ns = $&delay_max_ns"
if delay_max_ns > 5 or delay_max_ns < 0
  echo "decision slower than 5 ns"
  let failures = failures + 1
end

echo "failures = $&failures"
.endc
.end
