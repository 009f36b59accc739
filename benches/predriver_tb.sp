* Predriver bench

* Segment 3 of one stream, eight unit predrivers and legs a side, fed by the stream's own
* pulsegen and mux4 and loaded by the pads, the 14 dB channel and the receiver. Wire loads
* follow the floorplan of the stream.

.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/predriver.spice
.include build/xschem/sst_leg.spice
.include build/xschem/mux4.spice
.include build/xschem/pulsegen.spice
.include build/channel/channel14.spice
.option num_threads=1
.csparam supply={vdd}

* Codes run one after the other; 7 is the typical corner's
.param code=7

* set supplies
vpredriver vdd_predriver 0 {vdd}
vdriver vdd_driver 0 {vdd}
vmux vdd_mux 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm rx_cm 0 {vdd/2}

* set static code bits
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* drive the four bench phases, slot k starts at 1 ns + k * 500 ps
vck0 ck0_source 0 pulse(0 {vdd} 970p 60p 60p 940p 2n)
vck90 ck90_source 0 pulse(0 {vdd} 1470p 60p 60p 940p 2n)
vck180 ck180_source 0 pulse(0 {vdd} 1970p 60p 60p 940p 2n)
vck270 ck270_source 0 pulse(0 {vdd} 2470p 60p 60p 940p 2n)
rck0 ck0_source ck0_driver 50
rck90 ck90_source ck90_driver 50
rck180 ck180_source ck180_driver 50
rck270 ck270_source ck270_driver 50
xck0 ck0_driver 0 0 vdd_bench vdd_bench ck0 sky130_fd_sc_hd__buf_4
xck90 ck90_driver 0 0 vdd_bench vdd_bench ck90 sky130_fd_sc_hd__buf_4
xck180 ck180_driver 0 0 vdd_bench vdd_bench ck180 sky130_fd_sc_hd__buf_4
xck270 ck270_driver 0 0 vdd_bench vdd_bench ck270 sky130_fd_sc_hd__buf_4

* drive retimed data, 64 bits of PRBS7 from bit 96 after the all-ones state
* Each q[i] changes two slots before its own slot, as the second retiming rank does.
vq0 q0_source 0 pwl(
+ 0 {1*vdd} 3970p {1*vdd} 4030p {0*vdd} 5970p {0*vdd} 6030p {1*vdd} 9970p {1*vdd} 10030p {0*vdd} 15970p {0*vdd}
+ 16030p {1*vdd} 19970p {1*vdd} 20030p {0*vdd} 21970p {0*vdd} 22030p {1*vdd} 23970p {1*vdd} 24030p {0*vdd} 27970p {0*vdd}
+ 28030p {1*vdd} 29970p {1*vdd} 30030p {0*vdd})
vqb0 qb0_source 0 pwl(
+ 0 {0*vdd} 3970p {0*vdd} 4030p {1*vdd} 5970p {1*vdd} 6030p {0*vdd} 9970p {0*vdd} 10030p {1*vdd} 15970p {1*vdd}
+ 16030p {0*vdd} 19970p {0*vdd} 20030p {1*vdd} 21970p {1*vdd} 22030p {0*vdd} 23970p {0*vdd} 24030p {1*vdd} 27970p {1*vdd}
+ 28030p {0*vdd} 29970p {0*vdd} 30030p {1*vdd})
vq1 q1_source 0 pwl(
+ 0 {0*vdd} 2470p {0*vdd} 2530p {1*vdd} 4470p {1*vdd} 4530p {0*vdd} 6470p {0*vdd} 6530p {1*vdd} 20470p {1*vdd}
+ 20530p {0*vdd})
vqb1 qb1_source 0 pwl(
+ 0 {1*vdd} 2470p {1*vdd} 2530p {0*vdd} 4470p {0*vdd} 4530p {1*vdd} 6470p {1*vdd} 6530p {0*vdd} 20470p {0*vdd}
+ 20530p {1*vdd})
vq2 q2_source 0 pwl(
+ 0 {0*vdd} 4970p {0*vdd} 5030p {1*vdd} 12970p {1*vdd} 13030p {0*vdd} 16970p {0*vdd} 17030p {1*vdd} 18970p {1*vdd}
+ 19030p {0*vdd} 24970p {0*vdd} 25030p {1*vdd} 26970p {1*vdd} 27030p {0*vdd} 28970p {0*vdd} 29030p {1*vdd})
vqb2 qb2_source 0 pwl(
+ 0 {1*vdd} 4970p {1*vdd} 5030p {0*vdd} 12970p {0*vdd} 13030p {1*vdd} 16970p {1*vdd} 17030p {0*vdd} 18970p {0*vdd}
+ 19030p {1*vdd} 24970p {1*vdd} 25030p {0*vdd} 26970p {0*vdd} 27030p {1*vdd} 28970p {1*vdd} 29030p {0*vdd})
vq3 q3_source 0 pwl(
+ 0 {0*vdd} 3470p {0*vdd} 3530p {1*vdd} 5470p {1*vdd} 5530p {0*vdd} 13470p {0*vdd} 13530p {1*vdd} 19470p {1*vdd}
+ 19530p {0*vdd} 25470p {0*vdd} 25530p {1*vdd} 27470p {1*vdd} 27530p {0*vdd} 31470p {0*vdd} 31530p {1*vdd})
vqb3 qb3_source 0 pwl(
+ 0 {1*vdd} 3470p {1*vdd} 3530p {0*vdd} 5470p {0*vdd} 5530p {1*vdd} 13470p {1*vdd} 13530p {0*vdd} 19470p {0*vdd}
+ 19530p {1*vdd} 25470p {1*vdd} 25530p {0*vdd} 27470p {0*vdd} 27530p {1*vdd} 31470p {1*vdd} 31530p {0*vdd})
rq0 q0_source q0_driver 50
rq1 q1_source q1_driver 50
rq2 q2_source q2_driver 50
rq3 q3_source q3_driver 50
rqb0 qb0_source qb0_driver 50
rqb1 qb1_source qb1_driver 50
rqb2 qb2_source qb2_driver 50
rqb3 qb3_source qb3_driver 50
xq0 q0_driver 0 0 vdd_bench vdd_bench q0 sky130_fd_sc_hd__buf_2
xq1 q1_driver 0 0 vdd_bench vdd_bench q1 sky130_fd_sc_hd__buf_2
xq2 q2_driver 0 0 vdd_bench vdd_bench q2 sky130_fd_sc_hd__buf_2
xq3 q3_driver 0 0 vdd_bench vdd_bench q3 sky130_fd_sc_hd__buf_2
xqb0 qb0_driver 0 0 vdd_bench vdd_bench qb0 sky130_fd_sc_hd__buf_2
xqb1 qb1_driver 0 0 vdd_bench vdd_bench qb1 sky130_fd_sc_hd__buf_2
xqb2 qb2_driver 0 0 vdd_bench vdd_bench qb2 sky130_fd_sc_hd__buf_2
xqb3 qb3_driver 0 0 vdd_bench vdd_bench qb3 sky130_fd_sc_hd__buf_2

* serialise with the stream's own pulse generator and mux4
xpulse ck0 ck90 ck180 ck270 p0 p1 p2 p3 vdd_mux 0 pulsegen
xmux4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 p0 p1 p2 p3 s sb vdd_mux 0 mux4

* add wire loads of the bench phases
cwire_ck0 ck0 0 20f
cwire_ck90 ck90 0 20f
cwire_ck180 ck180 0 20f
cwire_ck270 ck270 0 20f

* add wire loads of the stream for a segment of eight
cwire_q0 q0 0 8f
cwire_q1 q1 0 8f
cwire_q2 q2 0 8f
cwire_q3 q3 0 8f
cwire_qb0 qb0 0 8f
cwire_qb1 qb1 0 8f
cwire_qb2 qb2 0 8f
cwire_qb3 qb3 0 8f
cwire_p0 p0 0 2f
cwire_p1 p1 0 2f
cwire_p2 p2 0 2f
cwire_p3 p3 0 2f
cwire_s s 0 28f
cwire_sb sb 0 28f
cwire_code0 code0 0 36f
cwire_code1 code1 0 36f
cwire_code2 code2 0 36f
cwire_code3 code3 0 36f
cwire_p_gf p_gf 0 16f
cwire_p_gpu0 p_gpu0 0 16f
cwire_p_gpu1 p_gpu1 0 16f
cwire_p_gpu2 p_gpu2 0 16f
cwire_p_gpu3 p_gpu3 0 16f
cwire_p_gpd0 p_gpd0 0 16f
cwire_p_gpd1 p_gpd1 0 16f
cwire_p_gpd2 p_gpd2 0 16f
cwire_p_gpd3 p_gpd3 0 16f
cwire_n_gf n_gf 0 16f
cwire_n_gpu0 n_gpu0 0 16f
cwire_n_gpu1 n_gpu1 0 16f
cwire_n_gpu2 n_gpu2 0 16f
cwire_n_gpu3 n_gpu3 0 16f
cwire_n_gpd0 n_gpd0 0 16f
cwire_n_gpd1 n_gpd1 0 16f
cwire_n_gpd2 n_gpd2 0 16f
cwire_n_gpd3 n_gpd3 0 16f

* drive segment 3, eight legs a side
xpredriver_p s code0 code1 code2 code3 code0 code1 code2 code3 p_gf p_gpu0 p_gpu1 p_gpu2 p_gpu3
+ p_gpd0 p_gpd1 p_gpd2 p_gpd3 vdd_predriver 0 predriver m=8
xleg_p p_gf p_gpu0 p_gpu1 p_gpu2 p_gpu3 p_gpd0 p_gpd1 p_gpd2 p_gpd3 txp vdd_driver 0 sst_leg m=8
xpredriver_n sb code0 code1 code2 code3 code0 code1 code2 code3 n_gf n_gpu0 n_gpu1 n_gpu2 n_gpu3
+ n_gpd0 n_gpd1 n_gpd2 n_gpd3 vdd_predriver 0 predriver m=8
xleg_n n_gf n_gpu0 n_gpu1 n_gpu2 n_gpu3 n_gpd0 n_gpd1 n_gpd2 n_gpd3 txn vdd_driver 0 sst_leg m=8

* load the pads with the channel and the receiver
cpadp txp 0 200f
cpadn txn 0 200f
xchannel txp txn rxp rxn channel14
rrxp rxp rx_cm 50
rrxn rxn rx_cm 50
crxp rxp 0 200f
crxn rxn 0 200f

.control
set num_threads=1
echo "predriver_tb: segment 3 fed by pulsegen and mux4, 64 bits of PRBS7"
compose codes values 7 0 15
compose bits values 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
+ 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1
let first = 8
let last = 64
let slot0 = 1e-9
let ui = 0.5e-9
let failures = 0
let skew_worst = 0
let pad_skew_worst = 0
let edge_worst = 0
let energy_worst = 0

foreach code_index 0 1 2
  let code = codes[$code_index]
  echo "predriver_tb: code $&code"

  * apply the code to both sides
  let divisor = 1
  foreach bit_index 0 1 2 3
    let level = supply*(floor(code/divisor) - 2*floor(code/(2*divisor)))
    alter vcode$bit_index dc = $&level
    let divisor = 2*divisor
  end

  * Cap the step at 5 ps, since the channel's lossless line otherwise stalls the step control at an edge.
  tran 1p 34n 0 5p
  let half = supply/2

  * find the first transition
  let k = first
  while bits[k] eq bits[k - 1]
    let k = k + 1
  end
  let slot = slot0 + k*ui
  let early = slot - 0.1e-9
  let ts = -1
  let tp = -1
  if bits[k] > 0.5
    meas tran ts when v(s)=$&half rise=1 td=$&early
    meas tran tp when v(txp)=$&half rise=1 td=$&ts
  else
    meas tran ts when v(s)=$&half fall=1 td=$&early
    meas tran tp when v(txp)=$&half fall=1 td=$&ts
  end
  if ts < 0 or tp < 0
    echo "failure: no first transition at bit $&k"
    let failures = failures + 1
  end
  let offset_s = ts - slot
  let offset_pad = tp - slot

  * sample the settled pad levels at the end of every bit
  let high_p = 0
  let low_p = 0
  let high_n = 0
  let low_n = 0
  let ones = 0
  let bit_errors = 0
  let k = first
  while k < last
    let sample = slot0 + k*ui + offset_pad + 0.42e-9
    let vp = -1
    let vn = -1
    meas tran vp find v(txp) at=$&sample
    meas tran vn find v(txn) at=$&sample
    if vp < 0 or vn < 0
      echo "failure: no pad level at bit $&k"
      let failures = failures + 1
    end
    if bits[k] > 0.5
      let high_p = high_p + vp
      let low_n = low_n + vn
      let ones = ones + 1
      if vp - vn < 0.1
        let bit_errors = bit_errors + 1
      end
    else
      let low_p = low_p + vp
      let high_n = high_n + vn
      if vn - vp < 0.1
        let bit_errors = bit_errors + 1
      end
    end
    let k = k + 1
  end
  let zeros = last - first - ones
  let high_p = high_p/ones
  let low_p = low_p/zeros
  let high_n = high_n/zeros
  let low_n = low_n/ones
  let middle_p = (high_p + low_p)/2
  let middle_n = (high_n + low_n)/2
  let swing_p = high_p - low_p
  let swing_n = high_n - low_n
  if bit_errors > 0
    echo "failure: $&bit_errors bits wrong at the pads"
    let failures = failures + bit_errors
  end

  * time every transition from s and sb to its own pad
  let rise_count = 0
  let fall_count = 0
  let delay_rise_sum = 0
  let delay_fall_sum = 0
  let skew_rise_sum = 0
  let skew_fall_sum = 0
  let skew_max = 0
  let pad_skew_max = 0
  let s_sb_skew_max = 0
  let edge_rise_max = 0
  let edge_fall_max = 0
  let k = first
  while k < last
    let found = 0
    if bits[k] ne bits[k - 1]
      let expected = slot0 + k*ui + offset_s - 0.25e-9
      let ts = -1
      let tsb = -1
      let tp = -1
      let tn = -1
      let p20 = -1
      let p80 = -1
      let n20 = -1
      let n80 = -1
      let level20_p = low_p + 0.2*swing_p
      let level80_p = low_p + 0.8*swing_p
      let level20_n = low_n + 0.2*swing_n
      let level80_n = low_n + 0.8*swing_n

      * txp rises with s while txn falls with sb
      if bits[k] > 0.5
        meas tran ts when v(s)=$&half rise=1 td=$&expected
        meas tran tsb when v(sb)=$&half fall=1 td=$&expected
        meas tran tp when v(txp)=$&middle_p rise=1 td=$&ts
        meas tran tn when v(txn)=$&middle_n fall=1 td=$&tsb
        let before_p = tp - 0.25e-9
        let before_n = tn - 0.25e-9
        meas tran p20 when v(txp)=$&level20_p rise=1 td=$&before_p
        meas tran p80 when v(txp)=$&level80_p rise=1 td=$&before_p
        meas tran n80 when v(txn)=$&level80_n fall=1 td=$&before_n
        meas tran n20 when v(txn)=$&level20_n fall=1 td=$&before_n
      else
        meas tran ts when v(s)=$&half fall=1 td=$&expected
        meas tran tsb when v(sb)=$&half rise=1 td=$&expected
        meas tran tp when v(txp)=$&middle_p fall=1 td=$&ts
        meas tran tn when v(txn)=$&middle_n rise=1 td=$&tsb
        let before_p = tp - 0.25e-9
        let before_n = tn - 0.25e-9
        meas tran p80 when v(txp)=$&level80_p fall=1 td=$&before_p
        meas tran p20 when v(txp)=$&level20_p fall=1 td=$&before_p
        meas tran n20 when v(txn)=$&level20_n rise=1 td=$&before_n
        meas tran n80 when v(txn)=$&level80_n rise=1 td=$&before_n
      end
      let found = 1
      if ts < 0 or tsb < 0 or tp < 0 or tn < 0 or p20 < 0 or p80 < 0 or n20 < 0 or n80 < 0
        echo "failure: missing crossing at bit $&k"
        let failures = failures + 1
        let found = 0
      end

      * check that each crossing belongs to this bit
      let delay_p = tp - ts
      let delay_n = tn - tsb
      if found > 0 and (ts - expected > ui or tsb - expected > ui or delay_p < 0 or delay_p > ui or delay_n < 0 or delay_n > ui)
        echo "failure: crossing outside its bit at bit $&k"
        let failures = failures + 1
        let found = 0
      end
    end

    * compare the two sides of a transition that was found
    if found > 0
      let skew = delay_p - delay_n
      let skew_max = skew_max + (abs(skew) - skew_max)*(abs(skew) gt skew_max)
      let pad_skew = abs(tp - tn)
      let pad_skew_max = pad_skew_max + (pad_skew - pad_skew_max)*(pad_skew gt pad_skew_max)
      let s_sb_skew = abs(ts - tsb)
      let s_sb_skew_max = s_sb_skew_max + (s_sb_skew - s_sb_skew_max)*(s_sb_skew gt s_sb_skew_max)
      if abs(skew) > 8e-12
        echo "failure: txp against txn skew above 8 ps at bit $&k"
        let failures = failures + 1
      end

      * take the slower of the two pad edges
      let edge = abs(p80 - p20)
      let edge = edge + (abs(n80 - n20) - edge)*(abs(n80 - n20) gt edge)
      if edge > 120e-12
        echo "failure: pad edge above 120 ps at bit $&k"
        let failures = failures + 1
      end
      if bits[k] > 0.5
        let rise_count = rise_count + 1
        let delay_rise_sum = delay_rise_sum + delay_p
        let skew_rise_sum = skew_rise_sum + skew
        let edge_rise_max = edge_rise_max + (edge - edge_rise_max)*(edge gt edge_rise_max)
      else
        let fall_count = fall_count + 1
        let delay_fall_sum = delay_fall_sum + delay_p
        let skew_fall_sum = skew_fall_sum + skew
        let edge_fall_max = edge_fall_max + (edge - edge_fall_max)*(edge gt edge_fall_max)
      end
    end
    let k = k + 1
  end
  if rise_count < 5 or fall_count < 5
    echo "failure: too few transitions measured"
    let failures = failures + 1
  end

  * integrate the supply charge over the measured bits
  let from = slot0 + first*ui + offset_s
  let to = slot0 + last*ui + offset_s
  let charge_predriver = 1
  let charge_driver = 1
  meas tran charge_predriver integ i(vpredriver) from=$&from to=$&to
  meas tran charge_driver integ i(vdriver) from=$&from to=$&to
  if charge_predriver > 0 or charge_driver > 0
    echo "failure: no supply charge"
    let failures = failures + 1
  end

  * report this code
  let transitions = rise_count + fall_count
  let value = 1e12*delay_rise_sum/rise_count
  echo "delay_rise_ps_code$&code = $&value"
  let value = 1e12*delay_fall_sum/fall_count
  echo "delay_fall_ps_code$&code = $&value"
  let value = 1e12*skew_rise_sum/rise_count
  echo "skew_rise_ps_code$&code = $&value"
  let value = 1e12*skew_fall_sum/fall_count
  echo "skew_fall_ps_code$&code = $&value"
  let value = 1e12*skew_max
  echo "skew_max_ps_code$&code = $&value"
  let value = 1e12*pad_skew_max
  echo "pad_skew_max_ps_code$&code = $&value"
  let value = 1e12*s_sb_skew_max
  echo "s_sb_skew_max_ps_code$&code = $&value"
  let value = 1e12*edge_rise_max
  echo "pad_edge_rise_ps_code$&code = $&value"
  let value = 1e12*edge_fall_max
  echo "pad_edge_fall_ps_code$&code = $&value"
  echo "pad_swing_v_code$&code = $&swing_p"
  let value = middle_p - middle_n
  echo "pad_middle_difference_v_code$&code = $&value"
  let energy = -1e12*supply*charge_predriver/transitions
  echo "energy_predriver_pj_per_transition_code$&code = $&energy"
  let value = -1e12*supply*charge_driver/(last - first)
  echo "energy_driver_pj_per_bit_code$&code = $&value"
  echo "bit_errors_code$&code = $&bit_errors"

  * keep the worst over codes
  let skew_worst = skew_worst + (skew_max - skew_worst)*(skew_max gt skew_worst)
  let pad_skew_worst = pad_skew_worst + (pad_skew_max - pad_skew_worst)*(pad_skew_max gt pad_skew_worst)
  let edge_worst = edge_worst + (edge_rise_max - edge_worst)*(edge_rise_max gt edge_worst)
  let edge_worst = edge_worst + (edge_fall_max - edge_worst)*(edge_fall_max gt edge_worst)
  let energy_worst = energy_worst + (energy - energy_worst)*(energy gt energy_worst)
  destroy all
end

* report the worst over codes
let value = 1e12*skew_worst
echo "skew_ps = $&value"
let value = 1e12*pad_skew_worst
echo "pad_skew_ps = $&value"
let value = 1e12*edge_worst
echo "pad_edge_ps = $&value"
echo "energy_predriver_pj_per_transition = $&energy_worst"
echo "failures = $&failures"
.endc
.end
