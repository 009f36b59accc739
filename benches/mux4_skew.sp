* mux4 skew bench

* One stream of segment 3 around the multiplexer under test: bench phases through clkbuf
* into pulsegen, mux24to4 with wclkgen and codereg for the data, and the segment's
* predrivers and legs into the pads as the load. It runs at 2 Gb/s and then at 3 Gb/s.
* signoff supplies the models, the corner and mux4 itself.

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
.option num_threads=1
.option klu
.csparam supply={vdd}

* supplies, mux4 on its own for its current
vlane vdd 0 {vdd}
vmux vdd_mux 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm cm 0 {vdd/2}

* bench phases through 50 ohm, 500 MHz at 2 Gb/s and 750 MHz at 3 Gb/s
.param rate3g=0
.param period={rate3g ? 4n/3 : 2n}
vck0 ck0_source 0 pulse(0 {vdd} 1970p 60p 60p {period/2-60p} {period})
vck90 ck90_source 0 pulse(0 {vdd} {1970p+period/4} 60p 60p {period/2-60p} {period})
vck180 ck180_source 0 pulse(0 {vdd} {1970p+period/2} 60p 60p {period/2-60p} {period})
vck270 ck270_source 0 pulse(0 {vdd} {1970p+3*period/4} 60p 60p {period/2-60p} {period})
rck0 ck0_source ck0_in 50
rck90 ck90_source ck90_in 50
rck180 ck180_source ck180_in 50
rck270 ck270_source ck270_in 50

* rate pin from a logic buffer, set with the phases
vrate rate_source 0 {rate3g*vdd}
xrate rate_source 0 0 vdd_bench vdd_bench rate3g sky130_fd_sc_hd__buf_2

* clocks and codes, code 7 from logic buffers
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf
xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen
xone vdd_bench 0 0 vdd_bench vdd_bench one sky130_fd_sc_hd__buf_2
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2
xcodereg wclk one one one zero one one one zero
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg
cwclk_logic wclk 0 40f

* start the counter in state 011 (A, B, C), its rate already synchronised and every select
* line low, so sel0 opens on the ck0 edges at 1.97 ns and 9.97 ns at both rates; each flop is
* set on its slave node, which holds the inverse of q
.ic v(xwclkgen.xflopa.slave)={vdd} v(xwclkgen.xflopa.slaveb)=0
.ic v(xwclkgen.xflopb.slave)=0 v(xwclkgen.xflopb.slaveb)={vdd}
.ic v(xwclkgen.xflopc.slave)=0 v(xwclkgen.xflopc.slaveb)={vdd}
.ic v(xwclkgen.xsync1.slave)={vdd*(1-rate3g)} v(xwclkgen.xsync1.slaveb)={vdd*rate3g}
.ic v(xwclkgen.xsync2.slave)={vdd*(1-rate3g)} v(xwclkgen.xsync2.slaveb)={vdd*rate3g}
.ic v(xwclkgen.xsel0.slave)=0 v(xwclkgen.xsel0.slaveb)={vdd}
.ic v(xwclkgen.xsel1.slave)=0 v(xwclkgen.xsel1.slaveb)={vdd}
.ic v(xwclkgen.xsel2.slave)=0 v(xwclkgen.xsel2.slaveb)={vdd}
.ic v(xwclkgen.xsel3.slave)=0 v(xwclkgen.xsel3.slaveb)={vdd}
.ic v(xwclkgen.xsel4.slave)=0 v(xwclkgen.xsel4.slaveb)={vdd}
.ic v(xwclkgen.xsel5.slave)=0 v(xwclkgen.xsel5.slaveb)={vdd}

* the other three streams' pulse generators load the pulse clocks as in the lane
xpulse_load0 ckp0 ckp90 ckp180 ckp270 pl00 pl01 pl02 pl03 vdd 0 pulsegen
xpulse_load1 ckp0 ckp90 ckp180 ckp270 pl10 pl11 pl12 pl13 vdd 0 pulsegen
xpulse_load2 ckp0 ckp90 ckp180 ckp270 pl20 pl21 pl22 pl23 vdd 0 pulsegen

* logic outputs, launched as the logic does: groups 0 and 1 4 ns before their word's sel0
* window, groups 2 and up as it opens. Each is two PWL sources in series, one for each rate,
* and rate3g zeroes the one that is not running; at 2 Gb/s groups 4 and 5 stay low.
vd0_2g d0_2g 0 pwl(0 0 14300p 0 14400p {(1-rate3g)*vdd} 22300p {(1-rate3g)*vdd} 22400p 0)
vd0_3g d0_source d0_2g pwl(0 0 6300p 0 6400p {rate3g*vdd} 14300p {rate3g*vdd} 14400p 0)
vd1_2g d1_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd} 14300p {(1-rate3g)*vdd} 14400p 0 22300p 0 22400p {(1-rate3g)*vdd})
vd1_3g d1_source d1_2g pwl(0 0 14300p 0 14400p {rate3g*vdd})
vd2_2g d2_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd} 22300p {(1-rate3g)*vdd} 22400p 0)
vd2_3g d2_source d2_2g pwl(0 0 6300p 0 6400p {rate3g*vdd})
vd3_2g d3_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd} 14300p {(1-rate3g)*vdd} 14400p 0)
vd3_3g d3_source d3_2g pwl(0 0)
vd4_2g d4_2g 0 pwl(0 0 14300p 0 14400p {(1-rate3g)*vdd})
vd4_3g d4_source d4_2g pwl(0 0 6300p 0 6400p {rate3g*vdd} 22300p {rate3g*vdd} 22400p 0)
vd5_2g d5_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd} 22300p {(1-rate3g)*vdd} 22400p 0)
vd5_3g d5_source d5_2g pwl(0 0 6300p 0 6400p {rate3g*vdd} 14300p {rate3g*vdd} 14400p 0)
vd6_2g d6_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd} 22300p {(1-rate3g)*vdd} 22400p 0)
vd6_3g d6_source d6_2g pwl(0 0)
vd7_2g d7_2g 0 pwl(0 0 6300p 0 6400p {(1-rate3g)*vdd})
vd7_3g d7_source d7_2g pwl(0 0)
vd8_2g d8_2g 0 pwl(0 0)
vd8_3g d8_source d8_2g pwl(0 0 18300p 0 18400p {rate3g*vdd})
vd9_2g d9_2g 0 pwl(0 0 18300p 0 18400p {(1-rate3g)*vdd} 26300p {(1-rate3g)*vdd} 26400p 0)
vd9_3g d9_source d9_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd10_2g d10_2g 0 pwl(0 0 10300p 0 10400p {(1-rate3g)*vdd} 26300p {(1-rate3g)*vdd} 26400p 0)
vd10_3g d10_source d10_2g pwl(0 0 10300p 0 10400p {rate3g*vdd})
vd11_2g d11_2g 0 pwl(0 0 10300p 0 10400p {(1-rate3g)*vdd} 18300p {(1-rate3g)*vdd} 18400p 0)
vd11_3g d11_source d11_2g pwl(0 0 18300p 0 18400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd12_2g d12_2g 0 pwl(0 0 10300p 0 10400p {(1-rate3g)*vdd} 18300p {(1-rate3g)*vdd} 18400p 0)
vd12_3g d12_source d12_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 18300p {rate3g*vdd} 18400p 0)
vd13_2g d13_2g 0 pwl(0 0 26300p 0 26400p {(1-rate3g)*vdd})
vd13_3g d13_source d13_2g pwl(0 0 18300p 0 18400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd14_2g d14_2g 0 pwl(0 0 10300p 0 10400p {(1-rate3g)*vdd} 18300p {(1-rate3g)*vdd} 18400p 0)
vd14_3g d14_source d14_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 18300p {rate3g*vdd} 18400p 0)
vd15_2g d15_2g 0 pwl(0 0 26300p 0 26400p {(1-rate3g)*vdd})
vd15_3g d15_source d15_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 18300p {rate3g*vdd} 18400p 0)
vd16_2g d16_2g 0 pwl(0 0)
vd16_3g d16_source d16_2g pwl(0 0 18300p 0 18400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd17_2g d17_2g 0 pwl(0 0)
vd17_3g d17_source d17_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 18300p {rate3g*vdd} 18400p 0)
vd18_2g d18_2g 0 pwl(0 0)
vd18_3g d18_source d18_2g pwl(0 0)
vd19_2g d19_2g 0 pwl(0 0)
vd19_3g d19_source d19_2g pwl(0 0)
vd20_2g d20_2g 0 pwl(0 0)
vd20_3g d20_source d20_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd21_2g d21_2g 0 pwl(0 0)
vd21_3g d21_source d21_2g pwl(0 0 18300p 0 18400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd22_2g d22_2g 0 pwl(0 0)
vd22_3g d22_source d22_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
vd23_2g d23_2g 0 pwl(0 0)
vd23_3g d23_source d23_2g pwl(0 0 10300p 0 10400p {rate3g*vdd} 26300p {rate3g*vdd} 26400p 0)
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
xd16 d16_source 0 0 vdd_bench vdd_bench d16 sky130_fd_sc_hd__buf_2
xd17 d17_source 0 0 vdd_bench vdd_bench d17 sky130_fd_sc_hd__buf_2
xd18 d18_source 0 0 vdd_bench vdd_bench d18 sky130_fd_sc_hd__buf_2
xd19 d19_source 0 0 vdd_bench vdd_bench d19 sky130_fd_sc_hd__buf_2
xd20 d20_source 0 0 vdd_bench vdd_bench d20 sky130_fd_sc_hd__buf_2
xd21 d21_source 0 0 vdd_bench vdd_bench d21 sky130_fd_sc_hd__buf_2
xd22 d22_source 0 0 vdd_bench vdd_bench d22 sky130_fd_sc_hd__buf_2
xd23 d23_source 0 0 vdd_bench vdd_bench d23 sky130_fd_sc_hd__buf_2

* stream of segment 3, as in the stream netlist with seg = 8
xmux24 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 sel0 sel1 sel2 sel3 sel4 sel5
+ ckr0 ckr90 ckr180 ckr270 q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd 0 mux24to4
xpulse ckp0 ckp90 ckp180 ckp270 p0 p1 p2 p3 vdd 0 pulsegen
xmux4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 p0 p1 p2 p3 s sb vdd_mux 0 mux4
xpredp s pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfp gpup0 gpup1 gpup2 gpup3 gpdp0 gpdp1 gpdp2 gpdp3 vdd 0 predriver m=8
xlegp gfp gpup0 gpup1 gpup2 gpup3 gpdp0 gpdp1 gpdp2 gpdp3 txp vdd 0 sst_leg m=8
xpredn sb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfn gpun0 gpun1 gpun2 gpun3 gpdn0 gpdn1 gpdn2 gpdn3 vdd 0 predriver m=8
xlegn gfn gpun0 gpun1 gpun2 gpun3 gpdn0 gpdn1 gpdn2 gpdn3 txn vdd 0 sst_leg m=8

* wire loads of the stream with seg = 8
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
cwire_gfp gfp 0 16f
cwire_gpup0 gpup0 0 16f
cwire_gpup1 gpup1 0 16f
cwire_gpup2 gpup2 0 16f
cwire_gpup3 gpup3 0 16f
cwire_gpdp0 gpdp0 0 16f
cwire_gpdp1 gpdp1 0 16f
cwire_gpdp2 gpdp2 0 16f
cwire_gpdp3 gpdp3 0 16f
cwire_gfn gfn 0 16f
cwire_gpun0 gpun0 0 16f
cwire_gpun1 gpun1 0 16f
cwire_gpun2 gpun2 0 16f
cwire_gpun3 gpun3 0 16f
cwire_gpdn0 gpdn0 0 16f
cwire_gpdn1 gpdn1 0 16f
cwire_gpdn2 gpdn2 0 16f
cwire_gpdn3 gpdn3 0 16f
cwire_pu0 pu0 0 36f
cwire_pu1 pu1 0 36f
cwire_pu2 pu2 0 36f
cwire_pu3 pu3 0 36f
cwire_pd0 pd0 0 36f
cwire_pd1 pd1 0 36f
cwire_pd2 pd2 0 36f
cwire_pd3 pd3 0 36f

* wire loads of the lane's clock trunks and select lines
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
cwire_txp txp 0 30f
cwire_txn txn 0 30f

* pads, and the channel's 50 ohm to common mode
cpadp txp 0 200f
cpadn txn 0 200f
rlinep txp cm 50
rlinen txn cm 50

.control
set num_threads=1
set failures = 0

* each rate in turn: 48 bits of PRBS7 at 2 Gb/s, then runs of one to seven equal bits at 3 Gb/s
foreach rate 2 3
  set tag = "{$rate}g"
  if $rate eq 3
    alterparam rate3g=1
    reset
  end

  * serial bits; bit k fills the slot that p((k+1) mod 4) opens just after slot_zero + k UI
  if $rate eq 2
    echo "mux4_skew: transient at 2 Gb/s, 48 bits of PRBS7 in one stream of segment 3"
    tran 5p 39n 0 20p
    compose bits values 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0
    let slot_zero = 12.3e-9
  else
    echo "mux4_skew: transient at 3 Gb/s, runs of one to seven equal bits in one stream of segment 3"
    tran 5p 33n 0 20p
    compose bits values 0 1 0 1 1 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 1
    let slot_zero = 11.6e-9
  end
  let ui = 1e-9 / $rate
  let half = supply / 2
  let failures = $failures
  let first = 1
  let last = length(bits)

  * start every margin from a failing value
  let skew_max = 1e-9
  let skew_found = 0
  let delay_sum = 0
  let delay_min = 1
  let delay_max = -1
  let node_min = 1
  let node_max = -1
  let high_min = 0
  let low_max = supply
  let level_count = 0
  let edge_missing = 0

  * find the latency on the first data edge
  let k = first
  while k < last and bits[k] eq bits[k - 1]
    let k = k + 1
  end
  let i = (k + 1) % 4
  let boundary = slot_zero + k * ui
  let start = -1
  let first_edge = -1
  meas tran start when v(p$&i)=$&half rise=1 td=$&boundary
  meas tran first_edge when v(s)=$&half cross=1 td=$&start
  let latency = first_edge - start
  if start < boundary or first_edge < start or latency > 1.2e-9
    echo "no first edge, or a latency over 1.2 ns"
    let failures = failures + 1
    let latency = 0.4e-9
  end

  * time both outputs and the summing nodes on every data edge, each within half a UI of its latency
  let k = first
  while k < last
    let i = (k + 1) % 4
    let boundary = slot_zero + k * ui
    let start = -1
    meas tran start when v(p$&i)=$&half rise=1 td=$&boundary
    if start < boundary
      echo "missing pulse edge at slot $&k"
      let failures = failures + 1
      let start = boundary + 0.2e-9
    end
    let window_start = start + latency - ui / 2
    let window_end = start + latency + ui / 2
    let node_start = start - ui / 2
    let node_end = start + ui / 2
    let now = bits[k]
    let previous = bits[k - 1]
    if now ne previous
      let ts = -1
      let tsb = -1
      let tnode = -1
      meas tran ts when v(s)=$&half cross=1 td=$&window_start
      meas tran tsb when v(sb)=$&half cross=1 td=$&window_start
      meas tran tnode when v(xmux4.xs)=v(xmux4.xsb) cross=1 td=$&node_start
      if ts < window_start or tsb < window_start or ts > window_end or tsb > window_end or tnode < node_start or tnode > node_end
        echo "missing output or summing node crossing at slot $&k"
        let failures = failures + 1
        let edge_missing = 1
      else
        let skew = abs(ts - tsb)
        if skew_found eq 0 or skew > skew_max
          let skew_max = skew
        end

        * the s/sb crossing is the mean of the two, the summing nodes' where they meet
        let delay = (ts + tsb) / 2 - start
        let delay_sum = delay_sum + delay
        let delay_min = delay_min + (delay - delay_min) * (delay lt delay_min)
        let delay_max = delay_max + (delay - delay_max) * (delay gt delay_max)
        let delay = tnode - start
        let node_min = node_min + (delay - node_min) * (delay lt node_min)
        let node_max = node_max + (delay - node_max) * (delay gt node_max)
        let skew_found = skew_found + 1
      end
    end
    let k = k + 1
  end
  if skew_found eq 0
    echo "no data edge timed"
    let failures = failures + 1
    let edge_missing = 1
    let delay_sum = 0.3e-9
    let skew_found = 1
  end
  if edge_missing > 0
    let skew_max = 1e-9
  end

  * spreads over the data edges, failing when an edge is missing
  let spread = delay_max - delay_min
  let node_spread = node_max - node_min
  if edge_missing > 0 or spread < 0 or node_spread < 0
    let spread = 1e-9
    let node_spread = 1e-9
  end
  let latency = delay_sum / skew_found

  * check levels over each bit's output window, from 150 ps after its own crossing, or for a bit
  * after a like bit from the previous crossing, to 100 ps before the next; the margins are the
  * same at both rates, since the edges and the delay spread do not shrink with the slot
  let k = first
  while k < last
    let i = (k + 1) % 4
    let boundary = slot_zero + k * ui
    let start = boundary + 0.2e-9
    meas tran start when v(p$&i)=$&half rise=1 td=$&boundary
    let window_end = start + latency + ui - 0.1e-9
    let window_start = start + latency + 0.15e-9
    let now = bits[k]
    let previous = bits[k - 1]
    if now eq previous
      let window_start = start + latency - 0.5 * ui
    end
    let s_low = 10
    let s_high = -10
    let sb_low = 10
    let sb_high = -10
    meas tran s_low min v(s) from=$&window_start to=$&window_end
    meas tran s_high max v(s) from=$&window_start to=$&window_end
    meas tran sb_low min v(sb) from=$&window_start to=$&window_end
    meas tran sb_high max v(sb) from=$&window_start to=$&window_end
    if s_low > 5 or s_high < -5 or sb_low > 5 or sb_high < -5
      echo "no level at slot $&k"
      let failures = failures + 1
    else
      if now > 0.5
        let high = s_low
        let low = sb_high
      else
        let high = sb_low
        let low = s_high
      end
      if level_count eq 0 or high < high_min
        let high_min = high
      end
      if level_count eq 0 or low > low_max
        let low_max = low
      end
      let level_count = level_count + 1
      if high < 0.9 * supply or low > 0.1 * supply
        echo "wrong data or a glitch in slot $&k"
        let failures = failures + 1
      end
    end
    let k = k + 1
  end
  if level_count < last - first
    echo "levels missing"
    let failures = failures + 1
  end

  * current of mux4 alone over the measured bits
  let mux_current = -1
  let window_start = slot_zero + ui
  let window_end = slot_zero + (last + 1) * ui
  meas tran mux_current avg i(vmux) from=$&window_start to=$&window_end
  if mux_current > 0
    echo "mux4 current of the wrong sign"
    let failures = failures + 1
  end

  * report this rate
  let value = 1e12 * skew_max
  echo "skew_{$tag}_ps = $&value"
  set skew_$tag = "$&value"
  let value = 1e12 * spread
  echo "spread_{$tag}_ps = $&value"
  set spread_$tag = "$&value"
  let value = 1e12 * node_spread
  echo "node_spread_{$tag}_ps = $&value"
  let value = 1e12 * delay_min
  echo "delay_min_{$tag}_ps = $&value"
  let value = 1e12 * delay_max
  echo "delay_max_{$tag}_ps = $&value"
  let value = 1e12 * node_min
  echo "node_delay_min_{$tag}_ps = $&value"
  let value = 1e12 * node_max
  echo "node_delay_max_{$tag}_ps = $&value"
  echo "high_min_{$tag}_v = $&high_min"
  echo "low_max_{$tag}_v = $&low_max"
  let value = -1e3 * mux_current
  echo "current_{$tag}_ma = $&value"
  set failures = "$&failures"
end

* the locked rows: skew at 2 Gb/s, spread at 3 Gb/s
echo "skew_ps = $skew_2g"
echo "spread_ps = $spread_3g"
echo "failures = $failures"
.endc
.end
