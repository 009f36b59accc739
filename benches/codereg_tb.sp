* Code register bench

* The lane around the register under test: wclkgen makes wclk from clkbuf, logic flops
* launch the codes on wclk, and the predrivers of four streams load every code bit.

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

* clocks, rate3g low from a logic buffer
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd 0 clkbuf
xwclkgen ckr0 zero wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd 0 wclkgen
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2

* code bit launched by a logic flop on wclk
.subckt logic_bit wclk source out vdd vss
xflop wclk source vss vss vdd vdd out sky130_fd_sc_hd__dfxtp_1
.ends

* new code from the logic, pu 0111 to 1000 and pd 1000 to 0111
* The logic launches it on the wclk edge near 16.4 ns, so the register must keep the old code there and take the new one 8 ns later.
vnew0 new0 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vnew1 new1 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vnew2 new2 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vnew3 new3 0 pwl(0 0 10n 0 10.05n {vdd})
vnew4 new4 0 pwl(0 0 10n 0 10.05n {vdd})
vnew5 new5 0 pwl(0 0 10n 0 10.05n {vdd})
vnew6 new6 0 pwl(0 0 10n 0 10.05n {vdd})
vnew7 new7 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
xlogic0 wclk new0 pu_in0 vdd_bench 0 logic_bit
xlogic1 wclk new1 pu_in1 vdd_bench 0 logic_bit
xlogic2 wclk new2 pu_in2 vdd_bench 0 logic_bit
xlogic3 wclk new3 pu_in3 vdd_bench 0 logic_bit
xlogic4 wclk new4 pd_in0 vdd_bench 0 logic_bit
xlogic5 wclk new5 pd_in1 vdd_bench 0 logic_bit
xlogic6 wclk new6 pd_in2 vdd_bench 0 logic_bit
xlogic7 wclk new7 pd_in3 vdd_bench 0 logic_bit

* code register under test
xcodereg wclk pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd 0 codereg
cwclk_logic wclk 0 40f

* start the counter in state 001 (A, B, C) at 2 Gb/s, with every select line low, so sel0
* opens on the ck0 edges at 7.97 ns and 15.97 ns; each flop is set on its slave node, which
* holds the inverse of q
.ic v(xwclkgen.xflopa.slave)={vdd} v(xwclkgen.xflopa.slaveb)=0
.ic v(xwclkgen.xflopb.slave)={vdd} v(xwclkgen.xflopb.slaveb)=0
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
echo "codereg: transient"
tran 10p 27n 0 20p

let full = vecmax(v(vdd))
let half = full/2
let failures = 0

* find the launch edge and the capture edge of wclk
echo "codereg: measuring"
let launch = -1
let capture = -1
meas tran launch when v(wclk)=$&half rise=1 td=15n
meas tran capture when v(wclk)=$&half rise=1 td=23n
if launch < 0 or capture < 0
  let failures = failures + 1
  echo "missing wclk edge"
end

* check the old code is kept at the launch edge
let old_code = vector(8)
let new_code = vector(8)
compose old_code values 1 1 1 0 0 0 0 1
compose new_code values 0 0 0 1 1 1 1 0
let arrival = -1
meas tran arrival when v(pu_in0)=$&half fall=1 td=$&launch
if arrival < 0
  let failures = failures + 1
  echo "missing code input edge"
end
let code_input_after_wclk_ps = (arrival - launch) * 1e12
let before = capture - 100p
let after = capture + 2n
let index = 0
foreach bit pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
  let held = -1
  let final = -1
  meas tran held find v($bit) at=$&before
  meas tran final find v($bit) at=$&after
  if (held gt half) ne old_code[index] or (final gt half) ne new_code[index]
    let failures = failures + 1
    echo "wrong code on $bit"
  end
  let index = index + 1
end

* delay, edge and settling of each bit after the capture edge
let delays = vector(8)
let index = 0
foreach bit pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
  let cross = -1
  let settle = -1
  let e20 = -1
  let e80 = -1
  meas tran cross when v($bit)=$&half cross=1 td=$&capture
  if new_code[index] > 0
    meas tran settle when v($bit)=$&full*0.9 rise=1 td=$&capture
    meas tran e20 when v($bit)=$&full*0.2 rise=1 td=$&capture
    meas tran e80 when v($bit)=$&full*0.8 rise=1 td=$&capture
  else
    meas tran settle when v($bit)=$&full*0.1 fall=1 td=$&capture
    meas tran e80 when v($bit)=$&full*0.8 fall=1 td=$&capture
    meas tran e20 when v($bit)=$&full*0.2 fall=1 td=$&capture
  end
  if cross < 0 or settle < 0 or e20 < 0 or e80 < 0
    let failures = failures + 1
    echo "missing edge on $bit"
  end
  let delays[index] = cross - capture
  let {$bit}_delay_ps = (cross - capture) * 1e12
  let {$bit}_settle_ps = (settle - capture) * 1e12
  let {$bit}_edge_ps = abs(e80 - e20) * 1e12
  let index = index + 1
end
let code_spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12

* report
print code_input_after_wclk_ps
print pu0_delay_ps pu1_delay_ps pu2_delay_ps pu3_delay_ps pd0_delay_ps pd1_delay_ps pd2_delay_ps pd3_delay_ps
print pu0_edge_ps pu1_edge_ps pu2_edge_ps pu3_edge_ps pd0_edge_ps pd1_edge_ps pd2_edge_ps pd3_edge_ps
print pu0_settle_ps pu1_settle_ps pu2_settle_ps pu3_settle_ps pd0_settle_ps pd1_settle_ps pd2_settle_ps pd3_settle_ps
print code_spread_ps
echo "failures = $&failures"
.endc

.end
