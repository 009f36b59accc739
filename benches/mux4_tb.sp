* mux4 bench

* The whole serialiser chain of the lane drives and loads the multiplexers under test:
* mux24to4 and pulsegen at the same corner feed them, the predrivers and legs of segments 0
* and 3 load them, and clkbuf, wclkgen and codereg drive the chain.

.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clkbuf.spice
.include build/xschem/dff.spice
.include build/xschem/wclkgen.spice
.include build/xschem/codereg.spice
.include build/xschem/mux24to4.spice
.include build/xschem/pulsegen.spice
.include build/xschem/mux4.spice
.include build/xschem/predriver.spice
.include build/xschem/sst_leg.spice
.include spice/stream.spice
.option num_threads=1
* KLU factors this matrix in about half the time of the default solver
.option klu
.csparam supply={vdd}

* supplies
vlane vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm cm 0 {vdd/2}

* bench phases through 50 ohm
vck0 ck0_source 0 pulse(0 {vdd} 1970p 60p 60p 940p 2n)
vck90 ck90_source 0 pulse(0 {vdd} 2470p 60p 60p 940p 2n)
vck180 ck180_source 0 pulse(0 {vdd} 2970p 60p 60p 940p 2n)
vck270 ck270_source 0 pulse(0 {vdd} 3470p 60p 60p 940p 2n)
rck0 ck0_source ck0_in 50
rck90 ck90_source ck90_in 50
rck180 ck180_source ck180_in 50
rck270 ck270_source ck270_in 50

* clocks and codes, code 7 and rate3g low from logic buffers
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf
xwclkgen ckr0 zero wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen
xone vdd_bench 0 0 vdd_bench vdd_bench one sky130_fd_sc_hd__buf_2
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2
xcodereg wclk one one one zero one one one zero
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg
cwclk_logic wclk 0 40f

* start the counter in state 011 (A, B, C) at 2 Gb/s, with every select line low, so sel0
* opens on the ck0 edges at 1.97 ns and 9.97 ns; each flop is set on its slave node, which
* holds the inverse of q
.ic v(xwclkgen.xflopa.slave)={vdd} v(xwclkgen.xflopa.slaveb)=0
.ic v(xwclkgen.xflopb.slave)=0 v(xwclkgen.xflopb.slaveb)={vdd}
.ic v(xwclkgen.xflopc.slave)=0 v(xwclkgen.xflopc.slaveb)={vdd}
.ic v(xwclkgen.xsync1.slave)={vdd} v(xwclkgen.xsync1.slaveb)=0
.ic v(xwclkgen.xsync2.slave)={vdd} v(xwclkgen.xsync2.slaveb)=0
.ic v(xwclkgen.xsel0.slave)=0 v(xwclkgen.xsel0.slaveb)={vdd}
.ic v(xwclkgen.xsel1.slave)=0 v(xwclkgen.xsel1.slaveb)={vdd}
.ic v(xwclkgen.xsel2.slave)=0 v(xwclkgen.xsel2.slaveb)={vdd}
.ic v(xwclkgen.xsel3.slave)=0 v(xwclkgen.xsel3.slaveb)={vdd}
.ic v(xwclkgen.xsel4.slave)=0 v(xwclkgen.xsel4.slaveb)={vdd}
.ic v(xwclkgen.xsel5.slave)=0 v(xwclkgen.xsel5.slaveb)={vdd}

* logic outputs, launched as the logic does: groups 0 and 1 4 ns before their word's sel0 window, groups 2 and 3 as it opens
vd0 d0_source 0 pwl(0 0 14300p {0*vdd} 14400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd})
vd1 d1_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd} 14300p {1*vdd} 14400p {0*vdd} 22300p {0*vdd} 22400p {1*vdd})
vd2 d2_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd})
vd3 d3_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd} 14300p {1*vdd} 14400p {0*vdd})
vd4 d4_source 0 pwl(0 0 14300p {0*vdd} 14400p {1*vdd})
vd5 d5_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd})
vd6 d6_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd})
vd7 d7_source 0 pwl(0 0 6300p {0*vdd} 6400p {1*vdd})
vd8 d8_source 0 pwl(0 0)
vd9 d9_source 0 pwl(0 0 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
vd10 d10_source 0 pwl(0 0 10300p {0*vdd} 10400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
vd11 d11_source 0 pwl(0 0 10300p {0*vdd} 10400p {1*vdd} 18300p {1*vdd} 18400p {0*vdd})
vd12 d12_source 0 pwl(0 0 10300p {0*vdd} 10400p {1*vdd} 18300p {1*vdd} 18400p {0*vdd})
vd13 d13_source 0 pwl(0 0 26300p {0*vdd} 26400p {1*vdd})
vd14 d14_source 0 pwl(0 0 10300p {0*vdd} 10400p {1*vdd} 18300p {1*vdd} 18400p {0*vdd})
vd15 d15_source 0 pwl(0 0 26300p {0*vdd} 26400p {1*vdd})
xd0 d0_source 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
xd1 d1_source 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
xd2 d2_source 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
xd3 d3_source 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2
xd4 d4_source 0 0 vdd_bench vdd_bench d4 sky130_fd_sc_hd__buf_2
xd5 d5_source 0 0 vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_2
xd6 d6_source 0 0 vdd_bench vdd_bench d6 sky130_fd_sc_hd__buf_2
xd7 d7_source 0 0 vdd_bench vdd_bench d7 sky130_fd_sc_hd__buf_2
xd8 d8_source 0 0 vdd_bench vdd_bench d8 sky130_fd_sc_hd__buf_2
xd9 d9_source 0 0 vdd_bench vdd_bench d9 sky130_fd_sc_hd__buf_2
xd10 d10_source 0 0 vdd_bench vdd_bench d10 sky130_fd_sc_hd__buf_2
xd11 d11_source 0 0 vdd_bench vdd_bench d11 sky130_fd_sc_hd__buf_2
xd12 d12_source 0 0 vdd_bench vdd_bench d12 sky130_fd_sc_hd__buf_2
xd13 d13_source 0 0 vdd_bench vdd_bench d13 sky130_fd_sc_hd__buf_2
xd14 d14_source 0 0 vdd_bench vdd_bench d14 sky130_fd_sc_hd__buf_2
xd15 d15_source 0 0 vdd_bench vdd_bench d15 sky130_fd_sc_hd__buf_2

* four streams on the same words, as in the lane
xstream0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=1
xstream1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=2
xstream2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=4
xstream3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=8

* wire loads of the lane's floorplan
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
cwire_txp txp 0 30f
cwire_txn txn 0 30f

* pads, and the channel's 50 ohm to common mode
cpadp txp 0 200f
cpadn txn 0 200f
rlinep txp cm 50
rlinen txn cm 50

.control
set num_threads=1
echo "mux4: transient, 48 bits of PRBS7 in four streams"
tran 5p 39n 0 20p

let half = supply / 2
let low_level = 0.2 * supply
let high_level = 0.8 * supply
let failures = 0

* serial bits; bit n fills the slot that opens 12.5 ns + n UI after the bench phases start
compose bits values 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
let first = 1
let last = 48

foreach n 0 3
  set prefix = xstream$n
  set case = stream$n
  echo "mux4: checking $prefix"

  * start every margin from a failing value
  let overlap_sum = 0
  let overlap_min = 1
  let rise_min = 1
  let rise_max = -1
  let fall_min = 1
  let fall_max = -1
  let rise_sum = 0
  let fall_sum = 0
  let rise_count = 0
  let fall_count = 0
  let skew_max = 1e-9
  let edge_max = 1e-9
  let ones_min = -1
  let zeros_max = 2 * supply
  let equal_count = 0
  let edge_missing = 0

  * find the latency on the first edge, the fall of s after the run of ones in slots 0 to 2
  let boundary = 12.3e-9 + 3 * 0.5e-9
  let tr = -1
  let first_fall = -1
  meas tran tr when v({$prefix}.p0)=$&half rise=1 td=$&boundary
  meas tran first_fall when v({$prefix}.s)=$&half fall=1 td=$&tr
  let latency = first_fall - tr
  if tr < boundary or first_fall < tr or latency > 1.2e-9
    echo "no first edge, or a latency over 1.2 ns"
    let failures = failures + 1
    let latency = 0.4e-9
  end

  * walk the slot boundaries; the rising edge of the new pulse hands over from one unit to the next
  let k = first
  while k < last
    let i = (k + 1) % 4
    let before = (k + 4) % 4
    let boundary = 12.3e-9 + k * 0.5e-9
    let tr = -1
    let tf = -1
    meas tran tr when v({$prefix}.p$&i)=$&half rise=1 td=$&boundary
    meas tran tf when v({$prefix}.p$&before)=$&half fall=1 td=$&boundary
    if tr < boundary or tf < boundary
      echo "missing pulse edge at slot $&k"
      let failures = failures + 1
      let tr = boundary + 0.2e-9
      let tf = tr
    end
    let overlap_sum = overlap_sum + tf - tr
    if tf - tr < overlap_min
      let overlap_min = tf - tr
    end
    let window_start = tr + latency - 0.25e-9
    let window_end = tr + latency + 0.25e-9
    let now = bits[k]
    let previous = bits[k - 1]

    * time a data edge
    if now ne previous
      let ts = -1
      let tsb = -1
      let s20 = -1
      let s80 = -1
      let sb20 = -1
      let sb80 = -1
      meas tran ts when v({$prefix}.s)=$&half cross=1 td=$&window_start
      meas tran tsb when v({$prefix}.sb)=$&half cross=1 td=$&window_start
      meas tran s20 when v({$prefix}.s)=$&low_level cross=1 td=$&window_start
      meas tran s80 when v({$prefix}.s)=$&high_level cross=1 td=$&window_start
      meas tran sb20 when v({$prefix}.sb)=$&low_level cross=1 td=$&window_start
      meas tran sb80 when v({$prefix}.sb)=$&high_level cross=1 td=$&window_start
      if ts < window_start or tsb < window_start or s20 < window_start or s80 < window_start or sb20 < window_start or sb80 < window_start or ts > window_end or tsb > window_end
        echo "missing output edge at slot $&k"
        let failures = failures + 1
        let edge_missing = 1
      else
        let edge = abs(s80 - s20)
        if edge > edge_max or rise_count + fall_count eq 0
          let edge_max = edge
        end
        let edge = abs(sb80 - sb20)
        if edge > edge_max
          let edge_max = edge
        end
        let skew = abs(ts - tsb)
        if skew > skew_max or rise_count + fall_count eq 0
          let skew_max = skew
        end

        * both output edges follow the rising edge of the new pulse
        let delay = ts - tr
        if now > 0.5
          let rise_sum = rise_sum + delay
          let rise_count = rise_count + 1
          let rise_min = rise_min + (delay - rise_min) * (delay lt rise_min)
          let rise_max = rise_max + (delay - rise_max) * (delay gt rise_max)
        else
          let fall_sum = fall_sum + delay
          let fall_count = fall_count + 1
          let fall_min = fall_min + (delay - fall_min) * (delay lt fall_min)
          let fall_max = fall_max + (delay - fall_max) * (delay gt fall_max)
        end
      end
    end
    let k = k + 1
  end
  if rise_count eq 0 or fall_count eq 0
    echo "no output edges timed"
    let failures = failures + 1
    let edge_missing = 1
  end
  if edge_missing > 0
    let skew_max = 1e-9
    let edge_max = 1e-9
  end
  let latency = (rise_sum + fall_sum) / (rise_count + fall_count + (rise_count + fall_count eq 0))

  * check each bit over its output window, a bit after a like bit from the previous crossing on
  let k = first
  while k < last
    let i = (k + 1) % 4
    let boundary = 12.3e-9 + k * 0.5e-9
    let tr = boundary + 0.2e-9
    meas tran tr when v({$prefix}.p$&i)=$&half rise=1 td=$&boundary
    let window_end = tr + latency + 0.4e-9
    let window_start = tr + latency + 0.15e-9
    let now = bits[k]
    let previous = bits[k - 1]
    if now eq previous
      let window_start = tr + latency - 0.25e-9
    end
    let s_low = 10
    let s_high = -10
    let sb_low = 10
    let sb_high = -10
    meas tran s_low min v({$prefix}.s) from=$&window_start to=$&window_end
    meas tran s_high max v({$prefix}.s) from=$&window_start to=$&window_end
    meas tran sb_low min v({$prefix}.sb) from=$&window_start to=$&window_end
    meas tran sb_high max v({$prefix}.sb) from=$&window_start to=$&window_end
    if s_low > 5 or s_high < -5 or sb_low > 5 or sb_high < -5
      echo "no level at slot $&k"
      let failures = failures + 1
    else
      if now > 0.5
        let high_found = s_low
        let low_found = sb_high
      else
        let high_found = sb_low
        let low_found = s_high
      end
      if high_found < high_level or low_found > low_level
        echo "wrong data or a glitch in slot $&k"
        let failures = failures + 1
      end
      if equal_count eq 0 or high_found < ones_min
        let ones_min = high_found
      end
      if equal_count eq 0 or low_found > zeros_max
        let zeros_max = low_found
      end
      let equal_count = equal_count + 1
    end
    let k = k + 1
  end
  if equal_count < last - first
    echo "levels missing"
    let failures = failures + 1
  end

  * report this stream
  let rise_$case = rise_sum / (rise_count + (rise_count eq 0))
  let fall_$case = fall_sum / (fall_count + (fall_count eq 0))
  let value = 1e12 * overlap_sum / (last - first)
  echo "pulse_overlap_ps_$case = $&value"
  let value = 1e12 * overlap_min
  echo "pulse_overlap_min_ps_$case = $&value"
  let value = 1e12 * rise_$case
  echo "s_rise_delay_ps_$case = $&value"
  let value = 1e12 * (rise_max - rise_min)
  echo "s_rise_delay_spread_ps_$case = $&value"
  let value = 1e12 * fall_$case
  echo "s_fall_delay_ps_$case = $&value"
  let value = 1e12 * (fall_max - fall_min)
  echo "s_fall_delay_spread_ps_$case = $&value"
  let value = 1e12 * skew_max
  echo "s_sb_skew_max_ps_$case = $&value"
  let value = 1e12 * edge_max
  echo "edge_20_80_max_ps_$case = $&value"
  echo "bit_high_min_v_$case = $&ones_min"
  echo "bit_low_max_v_$case = $&zeros_max"
end

* compare one leg's load with eight
let value = 1e12 * (rise_stream3 - rise_stream0)
echo "load_delay_difference_rise_ps = $&value"
let value = 1e12 * (fall_stream3 - fall_stream0)
echo "load_delay_difference_fall_ps = $&value"
echo "failures = $&failures"
.endc
.end
