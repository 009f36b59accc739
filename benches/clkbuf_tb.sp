* Clock buffer bench

* The lane's clock side around the buffer under test: wclkgen and codereg on ckr0, and four
* streams whose pulsegen, mux24to4, mux4, predrivers and legs load every clock.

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

* supplies, the clock buffer and word clock generator on their own for their energy
vlane vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
vword vdd_word 0 {vdd}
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
+ ckr0 ckr90 ckr180 ckr270 vdd_clock 0 clkbuf
xwclkgen ckr0 zero wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd_word 0 wclkgen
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
echo "clkbuf: transient"
tran 5p 16n 0 10p

let half = vecmax(v(vdd))/2
let low = vecmax(v(vdd))*0.2
let high = vecmax(v(vdd))*0.8
let failures = 0

* delays and edges of both outputs of each phase
echo "clkbuf: measuring"
let ckp_rise_delay_ps = vector(4)
let ckp_fall_delay_ps = vector(4)
let ckp_rise_ps = vector(4)
let ckp_fall_ps = vector(4)
let ckr_rise_delay_ps = vector(4)
let ckr_fall_delay_ps = vector(4)
let ckr_rise_ps = vector(4)
let ckr_fall_ps = vector(4)
foreach path ckp ckr
  foreach phase 0 90 180 270
    let n = $phase / 90
    let start = 7.8e-9 + 0.5e-9 * n
    let stop = 8.8e-9 + 0.5e-9 * n
    let in_up = -1
    let in_down = -1
    let up = -1
    let down = -1
    let r20 = -1
    let r80 = -1
    let f80 = -1
    let f20 = -1
    meas tran in_up when v(ck{$phase}_in)=$&half rise=1 td=$&start
    meas tran in_down when v(ck{$phase}_in)=$&half fall=1 td=$&stop
    meas tran up when v({$path}{$phase})=$&half rise=1 td=$&start
    meas tran down when v({$path}{$phase})=$&half fall=1 td=$&stop
    meas tran r20 when v({$path}{$phase})=$&low rise=1 td=$&start
    meas tran r80 when v({$path}{$phase})=$&high rise=1 td=$&start
    meas tran f80 when v({$path}{$phase})=$&high fall=1 td=$&stop
    meas tran f20 when v({$path}{$phase})=$&low fall=1 td=$&stop
    if in_up < 0 or in_down < 0 or up < 0 or down < 0 or r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0
      let failures = failures + 1
      echo "missing edge on {$path}{$phase}"
    end
    let {$path}_rise_delay_ps[n] = (up - in_up) * 1e12
    let {$path}_fall_delay_ps[n] = (down - in_down) * 1e12
    let {$path}_rise_ps[n] = (r80 - r20) * 1e12
    let {$path}_fall_ps[n] = (f20 - f80) * 1e12
    let {$path}{$phase}_rise_delay_ps = (up - in_up) * 1e12
    let {$path}{$phase}_fall_delay_ps = (down - in_down) * 1e12
    let {$path}{$phase}_rise_ps = (r80 - r20) * 1e12
    let {$path}{$phase}_fall_ps = (f20 - f80) * 1e12
  end
end

* report pulse clocks
echo "clkbuf: pulse clocks"
let ckp_delay_mismatch_ps = max(vecmax(ckp_rise_delay_ps) - vecmin(ckp_rise_delay_ps), vecmax(ckp_fall_delay_ps) - vecmin(ckp_fall_delay_ps))
let ckp_rise_fall_skew_ps = mean(ckp_rise_delay_ps) - mean(ckp_fall_delay_ps)
let ckp_edge_max_ps = max(vecmax(ckp_rise_ps), vecmax(ckp_fall_ps))
print ckp0_rise_delay_ps ckp90_rise_delay_ps ckp180_rise_delay_ps ckp270_rise_delay_ps
print ckp0_fall_delay_ps ckp90_fall_delay_ps ckp180_fall_delay_ps ckp270_fall_delay_ps
print ckp0_rise_ps ckp90_rise_ps ckp180_rise_ps ckp270_rise_ps
print ckp0_fall_ps ckp90_fall_ps ckp180_fall_ps ckp270_fall_ps
print ckp_delay_mismatch_ps ckp_rise_fall_skew_ps ckp_edge_max_ps

* report retiming clocks
echo "clkbuf: retiming clocks"
let ckr_edge_max_ps = max(vecmax(ckr_rise_ps), vecmax(ckr_fall_ps))
print ckr0_rise_delay_ps ckr90_rise_delay_ps ckr180_rise_delay_ps ckr270_rise_delay_ps
print ckr0_fall_delay_ps ckr90_fall_delay_ps ckr180_fall_delay_ps ckr270_fall_delay_ps
print ckr0_rise_ps ckr90_rise_ps ckr180_rise_ps ckr270_rise_ps
print ckr0_fall_ps ckr90_fall_ps ckr180_fall_ps ckr270_fall_ps
print ckr_edge_max_ps

* input capacitance from the charge of one rising edge
let charge = 1
meas tran charge integ i(vck0) from=7.9n to=8.4n
if charge >= 0
  let failures = failures + 1
  echo "no input charge on ck0"
end
let input_cap_ff = abs(charge) / vecmax(v(vdd)) * 1e15
print input_cap_ff

* energy per 2 ns period over one 8 ns word period
let e_buffer = 1
let e_word = 1
meas tran e_buffer integ i(vclock) from=8n to=16n
meas tran e_word integ i(vword) from=8n to=16n
if e_buffer >= 0 or e_word >= 0
  let failures = failures + 1
  echo "no supply charge"
end
let clkbuf_energy_fj = -e_buffer * vecmax(v(vdd)) / 4 * 1e15
let wclkgen_energy_fj = -e_word * vecmax(v(vdd)) / 4 * 1e15
print clkbuf_energy_fj wclkgen_energy_fj
echo "failures = $&failures"
.endc

.end
