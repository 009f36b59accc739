* Word clock generator bench

.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clkbuf.spice
.include build/xschem/dff.spice
.include build/xschem/wclkgen.spice
.include build/xschem/codereg.spice
.include build/xschem/pulsegen.spice
.include build/xschem/mux24to4.spice
.option num_threads=1
* KLU factors this matrix in about half the time of the default solver
.option klu
.option noinit

* Each transient sets the three stretches of the phase source, the rate pin, and the
* counter's state (A, B, C) and synchronised rate at time 0.
.param first_on=1 first_edge=0.5n first_count=12
.param fast_on=1 fast_edge=24.5n fast_count=24
.param last_on=1 last_edge=56.5n
.param rate_start=0 rate_up=18.3n rate_middle=1 rate_down=60.3n rate_end=0
.param start_a=0 start_b=0 start_c=1 start_rate=0

* Supply the lane and the bench
vlane vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* Feed the phases through 50 ohm with 60 ps edges, at 500 MHz, then 750 MHz, then 500 MHz
vck0_first ck0_first 0 pulse(0 {vdd*first_on} {first_edge} 60p 60p 940p 2n {first_count})
vck0_fast ck0_fast ck0_first pulse(0 {vdd*fast_on} {fast_edge} 60p 60p {2n/3-60p} {4n/3} {fast_count})
vck0_last ck0_source ck0_fast pulse(0 {vdd*last_on} {last_edge} 60p 60p 940p 2n 1000)
vck90_first ck90_first 0 pulse(0 {vdd*first_on} {first_edge+500p} 60p 60p 940p 2n {first_count})
vck90_fast ck90_fast ck90_first pulse(0 {vdd*fast_on} {fast_edge+1n/3} 60p 60p {2n/3-60p} {4n/3} {fast_count})
vck90_last ck90_source ck90_fast pulse(0 {vdd*last_on} {last_edge+500p} 60p 60p 940p 2n 1000)
vck180_first ck180_first 0 pulse(0 {vdd*first_on} {first_edge+1n} 60p 60p 940p 2n {first_count})
vck180_fast ck180_fast ck180_first pulse(0 {vdd*fast_on} {fast_edge+2n/3} 60p 60p {2n/3-60p} {4n/3} {fast_count})
vck180_last ck180_source ck180_fast pulse(0 {vdd*last_on} {last_edge+1n} 60p 60p 940p 2n 1000)
vck270_first ck270_first 0 pulse(0 {vdd*first_on} {first_edge+1.5n} 60p 60p 940p 2n {first_count})
vck270_fast ck270_fast ck270_first pulse(0 {vdd*fast_on} {fast_edge+1n} 60p 60p {2n/3-60p} {4n/3} {fast_count})
vck270_last ck270_source ck270_fast pulse(0 {vdd*last_on} {last_edge+1.5n} 60p 60p 940p 2n 1000)
rck0 ck0_source ck0_in 50
rck90 ck90_source ck90_in 50
rck180 ck180_source ck180_in 50
rck270 ck270_source ck270_in 50

* Drive the rate pin from a logic buffer standing for the host's pin
vrate rate_source 0 pwl(0 {vdd*rate_start} {rate_up} {vdd*rate_start} {rate_up+100p} {vdd*rate_middle}
+ {rate_down} {vdd*rate_middle} {rate_down+100p} {vdd*rate_end})
xrate rate_source 0 0 vdd_bench vdd_bench rate3g sky130_fd_sc_hd__buf_2

* Buffer the clocks into the word clock generator under test
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf
xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen

* Set the counter, synchroniser and select flops at time 0 on each slave node, which holds
* the inverse of q. Every select flop starts with its line low.
.ic v(xwclkgen.xflopa.slave)={vdd*(1-start_a)} v(xwclkgen.xflopa.slaveb)={vdd*start_a}
.ic v(xwclkgen.xflopb.slave)={vdd*(1-start_b)} v(xwclkgen.xflopb.slaveb)={vdd*start_b}
.ic v(xwclkgen.xflopc.slave)={vdd*(1-start_c)} v(xwclkgen.xflopc.slaveb)={vdd*start_c}
.ic v(xwclkgen.xsync1.slave)={vdd*(1-start_rate)} v(xwclkgen.xsync1.slaveb)={vdd*start_rate}
.ic v(xwclkgen.xsync2.slave)={vdd*(1-start_rate)} v(xwclkgen.xsync2.slaveb)={vdd*start_rate}
.ic v(xwclkgen.xsel0.slave)=0 v(xwclkgen.xsel0.slaveb)={vdd}
.ic v(xwclkgen.xsel1.slave)=0 v(xwclkgen.xsel1.slaveb)={vdd}
.ic v(xwclkgen.xsel2.slave)=0 v(xwclkgen.xsel2.slaveb)={vdd}
.ic v(xwclkgen.xsel3.slave)=0 v(xwclkgen.xsel3.slaveb)={vdd}
.ic v(xwclkgen.xsel4.slave)=0 v(xwclkgen.xsel4.slaveb)={vdd}
.ic v(xwclkgen.xsel5.slave)=0 v(xwclkgen.xsel5.slaveb)={vdd}

* Load wclk with the code register at code 7 and the logic's clock input
xone vdd_bench 0 0 vdd_bench vdd_bench one sky130_fd_sc_hd__buf_2
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2
xcodereg wclk one one one zero one one one zero
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg
cwclk_logic wclk 0 40f

* Load the select lines with four streams' serialisers, every symbol held low
xmux0 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270 q00 q01 q02 q03 qb00 qb01 qb02 qb03 vdd 0 mux24to4
xmux1 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270 q10 q11 q12 q13 qb10 qb11 qb12 qb13 vdd 0 mux24to4
xmux2 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270 q20 q21 q22 q23 qb20 qb21 qb22 qb23 vdd 0 mux24to4
xmux3 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270 q30 q31 q32 q33 qb30 qb31 qb32 qb33 vdd 0 mux24to4

* Load the pulse clocks with four streams' pulse generators
xpulse0 ckp0 ckp90 ckp180 ckp270 p00 p01 p02 p03 vdd 0 pulsegen
xpulse1 ckp0 ckp90 ckp180 ckp270 p10 p11 p12 p13 vdd 0 pulsegen
xpulse2 ckp0 ckp90 ckp180 ckp270 p20 p21 p22 p23 vdd 0 pulsegen
xpulse3 ckp0 ckp90 ckp180 ckp270 p30 p31 p32 p33 vdd 0 pulsegen

* Add the wire loads of the lane's floorplan
cwire_ckp0 ckp0 0 42f
cwire_ckp90 ckp90 0 42f
cwire_ckp180 ckp180 0 42f
cwire_ckp270 ckp270 0 42f
cwire_ckr0 ckr0 0 46f
cwire_ckr90 ckr90 0 46f
cwire_ckr180 ckr180 0 46f
cwire_ckr270 ckr270 0 46f
cwire_sel0 sel0 0 46f
cwire_sel1 sel1 0 46f
cwire_sel2 sel2 0 46f
cwire_sel3 sel3 0 46f
cwire_sel4 sel4 0 46f
cwire_sel5 sel5 0 46f
cwire_wclk wclk 0 26f
cwire_pu0 pu0 0 20f
cwire_pu1 pu1 0 20f
cwire_pu2 pu2 0 20f
cwire_pu3 pu3 0 20f
cwire_pd0 pd0 0 20f
cwire_pd1 pd1 0 20f
cwire_pd2 pd2 0 20f
cwire_pd3 pd3 0 20f

* Keep only what the checks read
.save v(vdd) v(ckr0) v(wclk) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
.save v(xwclkgen.state_a) v(xwclkgen.state_b) v(xwclkgen.state_c)

.control
set num_threads=1
set failures_total = 0

* Set the tolerances. The phases are exact, so wclk's period can only be wrong by whole ck0
* periods, and its duty moves with the difference of its rise and fall delays. Rank 1 samples
* a select window half a ck0 period after it opens, so each select edge must land within
* 450 ps of its ck0 edge, which leaves the AND-OR stage 217 ps before ck180 at 3 Gb/s.
let period_tolerance = 10p
let duty_tolerance = 0.01
let width_tolerance = 50p
let spacing_tolerance = 30p
let handover_tolerance = 60p
let delay_limit = 450p

* Run the rate change: 500 MHz at 2 Gb/s, rate3g raised, phases to 750 MHz, phases back to
* 500 MHz, rate3g lowered. The phases speed up about three ck0 periods after rate3g rises,
* less than the host's six, which holds here only because the counter's start puts a word
* boundary between the two. The wclkgen sign-off bench runs the host's order in every state.
echo "wclkgen: rate change, 2 Gb/s to 3 Gb/s and back"
tran 5p 86n 0 20p
let half = vecmax(v(vdd)) / 2
let low_limit = vecmax(v(vdd)) / 10
let fails = 0

* Check every wclk half period over the whole run
let crossings = 0
let previous = -1
let shortest = 1
let longest = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  let edge = -1
  meas tran edge when v(wclk)=$&half cross=$n
  if edge > 0
    let crossings = crossings + 1
    if previous > 0
      let gap = edge - previous
      if gap < shortest
        let shortest = gap
      end
      if gap > longest
        let longest = gap
      end
    end
    let previous = edge
  end
end
let tail = 86n - previous
if crossings < 14 or shortest < 4n - 50p or longest > 6n + 50p or tail > 6n + 50p
  let fails = fails + 1
  echo "wclk half periods out of 4 to 6 ns, or wclk stopped"
end
let change_wclk_edges = crossings
let change_shortest_half_period_ps = shortest * 1e12
let change_longest_half_period_ps = longest * 1e12
print change_wclk_edges change_shortest_half_period_ps change_longest_half_period_ps

* Check settled windows at 2 Gb/s before the change, at 3 Gb/s, and at 2 Gb/s after it
compose window_start values 8.5n 36.5n 68.5n
compose window_period values 2n 1.33333333333n 2n
compose window_groups values 4 6 4
foreach w 0 1 2
  let start = window_start[$w]
  let period = window_period[$w]
  let groups = window_groups[$w]
  if $w = 1
    set window = fast
  else
    set window = slow$w
  end
  echo "wclkgen: settled window $window"

  * Find the select edges in order from sel0
  let rise0 = -1
  meas tran rise0 when v(sel0)=$&half rise=1 td=$&start
  let previous_rise = rise0
  let previous_fall = -1
  let worst_width = 0
  let worst_spacing = 0
  let worst_handover = 0
  let worst_delay = 0
  let least_delay = 1
  let worst_low = 0
  let last = groups
  foreach k 0 1 2 3 4 5 6
    if $k <= last
      if $k = last
        set line = 0
      else
        set line = $k
      end
      let rising = -1
      let falling = -1
      let from = previous_rise + period / 2
      if $k = 0
        let rising = rise0
      else
        meas tran rising when v(sel$line)=$&half rise=1 td=$&from
      end
      if rising > 0
        meas tran falling when v(sel$line)=$&half fall=1 td=$&rising
      end
      if rising < 0 or falling < 0 or previous_rise < 0
        let fails = fails + 1
        echo "missing edge of sel$line in window $window"
      else
        * Compare width, spacing and handover with the previous window
        let width_error = abs(falling - rising - period)
        if width_error > worst_width
          let worst_width = width_error
        end
        if $k > 0
          let spacing_error = abs(rising - previous_rise - period)
          if spacing_error > worst_spacing
            let worst_spacing = spacing_error
          end
          let handover = abs(rising - previous_fall)
          if handover > worst_handover
            let worst_handover = handover
          end
        end

        * Measure delays from the ck0 edges at the block pin
        let edge_up = -1
        let edge_down = -1
        let back_up = rising - period / 2
        let back_down = falling - period / 2
        meas tran edge_up when v(ckr0)=$&half rise=1 td=$&back_up
        meas tran edge_down when v(ckr0)=$&half rise=1 td=$&back_down
        if edge_up < 0 or edge_down < 0 or edge_up > rising or edge_down > falling
          let fails = fails + 1
          echo "missing ck0 edge before sel$line in window $window"
        else
          let delay_up = rising - edge_up
          let delay_down = falling - edge_down
          let worst_delay = max(worst_delay, max(delay_up, delay_down))
          let least_delay = min(least_delay, min(delay_up, delay_down))
        end

        * Hold every other select line low inside this window
        if $k < last
          let inside = rising + 100p
          let inside_end = falling - 100p
          foreach j 0 1 2 3 4 5
            if $j <> $k
              let high = 2
              meas tran high max v(sel$j) from=$&inside to=$&inside_end
              if high > worst_low
                let worst_low = high
              end
            end
          end
        end
        let previous_fall = falling
      end
      let previous_rise = rising
    end
  end
  if worst_width > width_tolerance or worst_spacing > spacing_tolerance
    let fails = fails + 1
    echo "select width or spacing off in window $window"
  end
  if worst_handover > handover_tolerance
    let fails = fails + 1
    echo "select handover overlap or gap in window $window"
  end
  if worst_delay > delay_limit or least_delay > 1n
    let fails = fails + 1
    echo "select edges late after ck0 in window $window"
  end
  if worst_low > low_limit
    let fails = fails + 1
    echo "a second select line high in window $window"
  end

  * Hold sel4 and sel5 low for a whole word at 2 Gb/s
  if groups = 4
    let word_end = start + 8n
    let high4 = 2
    let high5 = 2
    meas tran high4 max v(sel4) from=$&start to=$&word_end
    meas tran high5 max v(sel5) from=$&start to=$&word_end
    if high4 > low_limit or high5 > low_limit
      let fails = fails + 1
      echo "sel4 or sel5 not held low at 2 Gb/s in window $window"
    end
  end

  * Measure wclk's period, duty and delay from ck0
  let wclk_up = -1
  let wclk_down = -1
  let wclk_next = -1
  let wclk_from = rise0 - period / 2
  meas tran wclk_up when v(wclk)=$&half rise=1 td=$&wclk_from
  meas tran wclk_down when v(wclk)=$&half fall=1 td=$&wclk_up
  meas tran wclk_next when v(wclk)=$&half rise=1 td=$&wclk_down
  let wclk_period = wclk_next - wclk_up
  let wclk_duty = (wclk_down - wclk_up) / wclk_period
  if wclk_up < 0 or wclk_down < 0 or wclk_next < 0
    let fails = fails + 1
    echo "missing wclk edge in window $window"
  else
    if abs(wclk_period - 8n) > period_tolerance or abs(wclk_duty - 0.5) > duty_tolerance
      let fails = fails + 1
      echo "wclk period or duty off in window $window"
    end
  end
  let edge_up = -1
  let edge_down = -1
  let back_up = wclk_up - period / 2
  let back_down = wclk_down - period / 2
  meas tran edge_up when v(ckr0)=$&half rise=1 td=$&back_up
  meas tran edge_down when v(ckr0)=$&half rise=1 td=$&back_down
  if edge_up < 0 or edge_down < 0
    let fails = fails + 1
    echo "missing ck0 edge before wclk in window $window"
  end

  * Report the window
  let {$window}_wclk_period_ns = wclk_period * 1e9
  let {$window}_wclk_duty_pct = wclk_duty * 100
  let {$window}_wclk_rise_delay_ps = (wclk_up - edge_up) * 1e12
  let {$window}_wclk_fall_delay_ps = (wclk_down - edge_down) * 1e12
  let {$window}_select_width_error_ps = worst_width * 1e12
  let {$window}_select_spacing_error_ps = worst_spacing * 1e12
  let {$window}_select_handover_ps = worst_handover * 1e12
  let {$window}_select_delay_min_ps = least_delay * 1e12
  let {$window}_select_delay_max_ps = worst_delay * 1e12
  let {$window}_other_select_max_v = worst_low
  print {$window}_wclk_period_ns {$window}_wclk_duty_pct {$window}_wclk_rise_delay_ps {$window}_wclk_fall_delay_ps
  print {$window}_select_width_error_ps {$window}_select_spacing_error_ps {$window}_select_handover_ps
  print {$window}_select_delay_min_ps {$window}_select_delay_max_ps {$window}_other_select_max_v
end
let total = $failures_total + fails
set failures_total = "$&total"

* Start from each illegal state at each rate, one transient each; a run is named by ten
* times the rate pin plus the state (A, B, C read as 4A + 2B + C)
foreach run 2 5 12 15
  let rate_value = floor($run / 10)
  let state_value = $run - 10 * rate_value
  let bit_a = floor(state_value / 4)
  let bit_b = floor(state_value / 2) - 2 * bit_a
  let bit_c = state_value - 4 * bit_a - 2 * bit_b
  let slow_value = 1 - rate_value
  alterparam start_a = $&bit_a
  alterparam start_b = $&bit_b
  alterparam start_c = $&bit_c
  alterparam start_rate = $&rate_value
  alterparam rate_start = $&rate_value
  alterparam rate_middle = $&rate_value
  alterparam rate_end = $&rate_value
  alterparam first_on = $&slow_value
  alterparam first_edge = 1.5n
  alterparam fast_on = $&rate_value
  alterparam fast_edge = 1.5n
  alterparam last_on = 0
  reset
  let stop = 13.5n - rate_value * 3.5n
  echo "wclkgen: start from state $run at rate3g = $&rate_value"
  tran 5p $&stop 0 20p
  let half = vecmax(v(vdd)) / 2
  let fails = 0
  let rate_value = floor($run / 10)
  let state_value = $run - 10 * rate_value
  let period = 2n - rate_value * 2n / 3

  * List the next state of each of the eight states, and the legal ones, at 2 and 3 Gb/s
  compose next_slow values 4 4 3 1 6 4 3 3
  compose next_fast values 4 0 7 1 6 0 7 3
  compose legal_slow values 0 1 0 1 1 0 1 0
  compose legal_fast values 1 1 0 1 1 0 1 1

  * Read the state before the first ck0 edge and at mid-cycle after each of the next six
  let first = -1
  meas tran first when v(ckr0)=$&half rise=1 td=1n
  if first < 0
    let fails = fails + 1
    echo "missing ck0 edge"
  end
  let state = -1
  let expected = state_value
  foreach m 0 1 2 3 4 5 6
    if $m = 0
      let at = first - 300p
    else
      let at = first + ($m - 1) * period + period / 2 + 150p
    end
    let level_a = -10
    let level_b = -10
    let level_c = -10
    meas tran level_a find v(xwclkgen.state_a) at=$&at
    meas tran level_b find v(xwclkgen.state_b) at=$&at
    meas tran level_c find v(xwclkgen.state_c) at=$&at
    if level_a < -1 or level_b < -1 or level_c < -1
      let fails = fails + 1
      echo "state not read at $&at"
    end
    let state = 4 * (level_a gt half) + 2 * (level_b gt half) + (level_c gt half)
    let state_{$run}_{$m} = state
    if $m > 0
      if rate_value = 1
        let expected = next_fast[$&previous_state]
        let legal = legal_fast[$&state]
      else
        let expected = next_slow[$&previous_state]
        let legal = legal_slow[$&state]
      end
      if legal = 0
        let fails = fails + 1
        echo "illegal state $&state after $m cycles"
      end
    end
    if state <> expected
      let fails = fails + 1
      echo "state $&state after $m cycles, expected $&expected"
    end
    let previous_state = state

    * Count the select lines high from the second cycle on
    if $m >= 2
      let count = 0
      foreach j 0 1 2 3 4 5
        let level = -10
        meas tran level find v(sel$j) at=$&at
        if level < -1
          let fails = fails + 1
        end
        let count = count + (level gt half)
      end
      if count <> 1
        let fails = fails + 1
        echo "$&count select lines high after $m cycles"
      end
    end
  end
  print state_{$run}_0 state_{$run}_1 state_{$run}_2 state_{$run}_3 state_{$run}_4 state_{$run}_5 state_{$run}_6
  let total = $failures_total + fails
  set failures_total = "$&total"
end

echo "failures = $failures_total"
.endc

.end
