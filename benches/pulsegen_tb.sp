* Pulse generator bench

* The lane's clock side around the generators under test: clkbuf drives four streams'
* pulsegen from the bench phases, and each pulsegen drives its own stream's mux4.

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

* four streams, the logic holding every symbol low
xstream0 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=1
xstream1 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=2
xstream2 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd 0 stream seg=4
xstream3 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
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
echo "pulsegen: transient"
tran 1p 10n 0 5p

* thresholds
let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))*0.2
let high = vecmax(v(vdd))*0.8
let failures = 0

* measure stream 0's pulses in the period from 6 ns
echo "pulsegen: measuring"
foreach i 0 1 2 3 4
  let start = 5.75e-9 + 0.5e-9 * $i
  let k = $i % 4
  let up = -1
  meas tran up when v(xstream0.p$&k)=$&half rise=1 td=$&start
  let rise{$i} = up
  if up < 0
    let failures = failures + 1
    echo "missing rise of p$&k"
  end
end

foreach i 0 1 2 3
  let start = rise{$i}
  let down = -1
  meas tran down when v(xstream0.p$i)=$&half fall=1 td=$&start
  let early = start - 100p
  let t20 = -1
  let t80 = -1
  meas tran t20 when v(xstream0.p$i)=$&low rise=1 td=$&early
  meas tran t80 when v(xstream0.p$i)=$&high rise=1 td=$&early
  let f80 = -1
  let f20 = -1
  meas tran f80 when v(xstream0.p$i)=$&high fall=1 td=$&start
  meas tran f20 when v(xstream0.p$i)=$&low fall=1 td=$&start
  if down < 0 or t20 < 0 or t80 < 0 or f80 < 0 or f20 < 0
    let failures = failures + 1
    echo "missing edge of p$i"
  end
  let j = $i + 1
  let p{$i}_width_ps = (down - rise{$i}) * 1e12
  let p{$i}_overlap_ps = (down - rise$&j) * 1e12
  let p{$i}_rise_ps = (t80 - t20) * 1e12
  let p{$i}_fall_ps = (f20 - f80) * 1e12
  let p{$i}_start_ps = (rise{$i} - 6e-9 - 0.5e-9 * $i) * 1e12
  if down < 0 or down le rise$&j
    let failures = failures + 1
    echo "gap after p$i"
  end
end

* report
print p0_width_ps p1_width_ps p2_width_ps p3_width_ps
print p0_overlap_ps p1_overlap_ps p2_overlap_ps p3_overlap_ps
print p0_rise_ps p1_rise_ps p2_rise_ps p3_rise_ps
print p0_fall_ps p1_fall_ps p2_fall_ps p3_fall_ps
print p0_start_ps p1_start_ps p2_start_ps p3_start_ps
echo "failures = $&failures"
.endc

.end
