* mux24to4 bench

* Both rates run side by side in one transient, each with its own bench phases, clkbuf,
* word clock, logic buffers and four streams of mux24to4, pulsegen, mux4 and the predrivers
* that load mux4. The legs and pads are left out, since nothing upstream of mux4 sees them.

.include corner.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/clkbuf.spice
.include build/xschem/wclkgen.spice
.include build/xschem/dff.spice
.include build/xschem/mux24to4.spice
.include build/xschem/pulsegen.spice
.include build/xschem/mux4.spice
.include build/xschem/predriver.spice
.option num_threads=1
* KLU factors this matrix in about half the time of the default solver
.option klu
.csparam supply={vdd}

* one stream as the lane builds it, with mux24to4 in place of mux16to4
.subckt stream24
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270 pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ vdd vss seg=1
xmux d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss mux24to4
xpulse ckp0 ckp90 ckp180 ckp270 p0 p1 p2 p3 vdd vss pulsegen
xmux4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 p0 p1 p2 p3 s sb vdd vss mux4
xpredp s pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfp gpup0 gpup1 gpup2 gpup3 gpdp0 gpdp1 gpdp2 gpdp3 vdd vss predriver m={seg}
xpredn sb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfn gpun0 gpun1 gpun2 gpun3 gpdn0 gpdn1 gpdn2 gpdn3 vdd vss predriver m={seg}

* wire loads of the lane's floorplan inside a stream
cwire_q0 q0 vss 8f
cwire_q1 q1 vss 8f
cwire_q2 q2 vss 8f
cwire_q3 q3 vss 8f
cwire_qb0 qb0 vss 8f
cwire_qb1 qb1 vss 8f
cwire_qb2 qb2 vss 8f
cwire_qb3 qb3 vss 8f
cwire_p0 p0 vss 2f
cwire_p1 p1 vss 2f
cwire_p2 p2 vss 2f
cwire_p3 p3 vss 2f
cwire_s s vss {12e-15 + 2e-15*seg}
cwire_sb sb vss {12e-15 + 2e-15*seg}
cwire_pu0 pu0 vss {4e-15 + 4e-15*seg}
cwire_pu1 pu1 vss {4e-15 + 4e-15*seg}
cwire_pu2 pu2 vss {4e-15 + 4e-15*seg}
cwire_pu3 pu3 vss {4e-15 + 4e-15*seg}
cwire_pd0 pd0 vss {4e-15 + 4e-15*seg}
cwire_pd1 pd1 vss {4e-15 + 4e-15*seg}
cwire_pd2 pd2 vss {4e-15 + 4e-15*seg}
cwire_pd3 pd3 vss {4e-15 + 4e-15*seg}
cwire_gfp gfp vss {2e-15*seg}
cwire_gpup0 gpup0 vss {2e-15*seg}
cwire_gpup1 gpup1 vss {2e-15*seg}
cwire_gpup2 gpup2 vss {2e-15*seg}
cwire_gpup3 gpup3 vss {2e-15*seg}
cwire_gpdp0 gpdp0 vss {2e-15*seg}
cwire_gpdp1 gpdp1 vss {2e-15*seg}
cwire_gpdp2 gpdp2 vss {2e-15*seg}
cwire_gpdp3 gpdp3 vss {2e-15*seg}
cwire_gfn gfn vss {2e-15*seg}
cwire_gpun0 gpun0 vss {2e-15*seg}
cwire_gpun1 gpun1 vss {2e-15*seg}
cwire_gpun2 gpun2 vss {2e-15*seg}
cwire_gpun3 gpun3 vss {2e-15*seg}
cwire_gpdn0 gpdn0 vss {2e-15*seg}
cwire_gpdn1 gpdn1 vss {2e-15*seg}
cwire_gpdn2 gpdn2 vss {2e-15*seg}
cwire_gpdn3 gpdn3 vss {2e-15*seg}
.ends stream24

* supplies
vlane vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* codes 7 and ties from logic buffers
xone vdd_bench 0 0 vdd_bench vdd_bench one sky130_fd_sc_hd__buf_2
xzero 0 0 0 vdd_bench vdd_bench zero sky130_fd_sc_hd__buf_2

* 2 Gb/s: bench phases of 500 MHz through 50 ohm
vck0_2g ck0_source_2g 0 pulse(0 {vdd} 1970.0p 60p 60p 940.0p 2000.0p)
vck90_2g ck90_source_2g 0 pulse(0 {vdd} 2470.0p 60p 60p 940.0p 2000.0p)
vck180_2g ck180_source_2g 0 pulse(0 {vdd} 2970.0p 60p 60p 940.0p 2000.0p)
vck270_2g ck270_source_2g 0 pulse(0 {vdd} 3470.0p 60p 60p 940.0p 2000.0p)
rck0_2g ck0_source_2g ck0_in_2g 50
rck90_2g ck90_source_2g ck90_in_2g 50
rck180_2g ck180_source_2g ck180_in_2g 50
rck270_2g ck270_source_2g ck270_in_2g 50
xclkbuf_2g ck0_in_2g ck90_in_2g ck180_in_2g ck270_in_2g
+ ckp0_2g ckp90_2g ckp180_2g ckp270_2g ckr0_2g ckr90_2g ckr180_2g ckr270_2g vdd 0 clkbuf

* word clock and select windows, rate3g from a logic buffer. The generator starts in
* state 011 with its rate settled and every window shut, so that sel0 opens on the first
* ck0 edge and on every eighth nanosecond after it, as the data below expect.
xwclkgen_2g ckr0_2g zero wclk_2g sel0_2g sel1_2g sel2_2g sel3_2g sel4_2g sel5_2g vdd 0 wclkgen
.ic v(xwclkgen_2g.xflopa.slave)={vdd} v(xwclkgen_2g.xflopb.slave)=0 v(xwclkgen_2g.xflopc.slave)=0
.ic v(xwclkgen_2g.xsync1.slave)={vdd} v(xwclkgen_2g.xsync2.slave)={vdd} v(xwclkgen_2g.xsel0.slave)=0 v(xwclkgen_2g.xsel1.slave)=0 v(xwclkgen_2g.xsel2.slave)=0 v(xwclkgen_2g.xsel3.slave)=0 v(xwclkgen_2g.xsel4.slave)=0 v(xwclkgen_2g.xsel5.slave)=0
cwclk_logic_2g wclk_2g 0 40f

* logic outputs: groups 0 and 1 on wclk's falling edge 4 ns before their word's sel0 window, the
* rest on its rising edge as the window opens. Each leaves its source 350 ps after the
* bench's ck0 edge, before wclk itself switches, so rank 1's hold is checked pessimistically.
vd0_2g d0_source_2g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd} 22300p {0*vdd} 22400p {1*vdd} 30300p {1*vdd} 30400p {0*vdd})
xd0_2g d0_source_2g 0 0 vdd_bench vdd_bench d0_2g sky130_fd_sc_hd__buf_2
vd1_2g d1_source_2g 0 pwl(0 {0*vdd} 14300p {0*vdd} 14400p {1*vdd})
xd1_2g d1_source_2g 0 0 vdd_bench vdd_bench d1_2g sky130_fd_sc_hd__buf_2
vd2_2g d2_source_2g 0 pwl(0 {0*vdd} 30300p {0*vdd} 30400p {1*vdd})
xd2_2g d2_source_2g 0 0 vdd_bench vdd_bench d2_2g sky130_fd_sc_hd__buf_2
vd3_2g d3_source_2g 0 pwl(0 {0*vdd} 30300p {0*vdd} 30400p {1*vdd})
xd3_2g d3_source_2g 0 0 vdd_bench vdd_bench d3_2g sky130_fd_sc_hd__buf_2
vd4_2g d4_source_2g 0 pwl(0 {0*vdd} 14300p {0*vdd} 14400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd} 30300p {0*vdd} 30400p {1*vdd})
xd4_2g d4_source_2g 0 0 vdd_bench vdd_bench d4_2g sky130_fd_sc_hd__buf_2
vd5_2g d5_source_2g 0 pwl(0 {0*vdd} 14300p {0*vdd} 14400p {1*vdd} 22300p {1*vdd} 22400p {0*vdd})
xd5_2g d5_source_2g 0 0 vdd_bench vdd_bench d5_2g sky130_fd_sc_hd__buf_2
vd6_2g d6_source_2g 0 pwl(0 {0*vdd} 22300p {0*vdd} 22400p {1*vdd} 30300p {1*vdd} 30400p {0*vdd})
xd6_2g d6_source_2g 0 0 vdd_bench vdd_bench d6_2g sky130_fd_sc_hd__buf_2
vd7_2g d7_source_2g 0 pwl(0 {0*vdd} 14300p {0*vdd} 14400p {1*vdd} 30300p {1*vdd} 30400p {0*vdd})
xd7_2g d7_source_2g 0 0 vdd_bench vdd_bench d7_2g sky130_fd_sc_hd__buf_2
vd8_2g d8_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd8_2g d8_source_2g 0 0 vdd_bench vdd_bench d8_2g sky130_fd_sc_hd__buf_2
vd9_2g d9_source_2g 0 pwl(0 {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd9_2g d9_source_2g 0 0 vdd_bench vdd_bench d9_2g sky130_fd_sc_hd__buf_2
vd10_2g d10_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd10_2g d10_source_2g 0 0 vdd_bench vdd_bench d10_2g sky130_fd_sc_hd__buf_2
vd11_2g d11_source_2g 0 pwl(0 {1*vdd})
xd11_2g d11_source_2g 0 0 vdd_bench vdd_bench d11_2g sky130_fd_sc_hd__buf_2
vd12_2g d12_source_2g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd})
xd12_2g d12_source_2g 0 0 vdd_bench vdd_bench d12_2g sky130_fd_sc_hd__buf_2
vd13_2g d13_source_2g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd13_2g d13_source_2g 0 0 vdd_bench vdd_bench d13_2g sky130_fd_sc_hd__buf_2
vd14_2g d14_source_2g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 34300p {1*vdd} 34400p {0*vdd})
xd14_2g d14_source_2g 0 0 vdd_bench vdd_bench d14_2g sky130_fd_sc_hd__buf_2
vd15_2g d15_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd15_2g d15_source_2g 0 0 vdd_bench vdd_bench d15_2g sky130_fd_sc_hd__buf_2
vd16_2g d16_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd16_2g d16_source_2g 0 0 vdd_bench vdd_bench d16_2g sky130_fd_sc_hd__buf_2
vd17_2g d17_source_2g 0 pwl(0 {1*vdd})
xd17_2g d17_source_2g 0 0 vdd_bench vdd_bench d17_2g sky130_fd_sc_hd__buf_2
vd18_2g d18_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd18_2g d18_source_2g 0 0 vdd_bench vdd_bench d18_2g sky130_fd_sc_hd__buf_2
vd19_2g d19_source_2g 0 pwl(0 {0*vdd} 26300p {0*vdd} 26400p {1*vdd} 34300p {1*vdd} 34400p {0*vdd})
xd19_2g d19_source_2g 0 0 vdd_bench vdd_bench d19_2g sky130_fd_sc_hd__buf_2
vd20_2g d20_source_2g 0 pwl(0 {1*vdd})
xd20_2g d20_source_2g 0 0 vdd_bench vdd_bench d20_2g sky130_fd_sc_hd__buf_2
vd21_2g d21_source_2g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
xd21_2g d21_source_2g 0 0 vdd_bench vdd_bench d21_2g sky130_fd_sc_hd__buf_2
vd22_2g d22_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 26300p {0*vdd} 26400p {1*vdd} 34300p {1*vdd} 34400p {0*vdd})
xd22_2g d22_source_2g 0 0 vdd_bench vdd_bench d22_2g sky130_fd_sc_hd__buf_2
vd23_2g d23_source_2g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd23_2g d23_source_2g 0 0 vdd_bench vdd_bench d23_2g sky130_fd_sc_hd__buf_2
* four streams on the same words, as in the lane
xs0_2g d0_2g d1_2g d2_2g d3_2g d4_2g d5_2g d6_2g d7_2g d8_2g d9_2g d10_2g d11_2g d12_2g d13_2g d14_2g d15_2g d16_2g d17_2g d18_2g d19_2g d20_2g d21_2g d22_2g d23_2g
+ sel0_2g sel1_2g sel2_2g sel3_2g sel4_2g sel5_2g
+ ckp0_2g ckp90_2g ckp180_2g ckp270_2g ckr0_2g ckr90_2g ckr180_2g ckr270_2g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=1
xs1_2g d0_2g d1_2g d2_2g d3_2g d4_2g d5_2g d6_2g d7_2g d8_2g d9_2g d10_2g d11_2g d12_2g d13_2g d14_2g d15_2g d16_2g d17_2g d18_2g d19_2g d20_2g d21_2g d22_2g d23_2g
+ sel0_2g sel1_2g sel2_2g sel3_2g sel4_2g sel5_2g
+ ckp0_2g ckp90_2g ckp180_2g ckp270_2g ckr0_2g ckr90_2g ckr180_2g ckr270_2g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=2
xs2_2g d0_2g d1_2g d2_2g d3_2g d4_2g d5_2g d6_2g d7_2g d8_2g d9_2g d10_2g d11_2g d12_2g d13_2g d14_2g d15_2g d16_2g d17_2g d18_2g d19_2g d20_2g d21_2g d22_2g d23_2g
+ sel0_2g sel1_2g sel2_2g sel3_2g sel4_2g sel5_2g
+ ckp0_2g ckp90_2g ckp180_2g ckp270_2g ckr0_2g ckr90_2g ckr180_2g ckr270_2g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=4
xs3_2g d0_2g d1_2g d2_2g d3_2g d4_2g d5_2g d6_2g d7_2g d8_2g d9_2g d10_2g d11_2g d12_2g d13_2g d14_2g d15_2g d16_2g d17_2g d18_2g d19_2g d20_2g d21_2g d22_2g d23_2g
+ sel0_2g sel1_2g sel2_2g sel3_2g sel4_2g sel5_2g
+ ckp0_2g ckp90_2g ckp180_2g ckp270_2g ckr0_2g ckr90_2g ckr180_2g ckr270_2g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=8

* wire loads of the lane's floorplan
cwire_ckp0_2g ckp0_2g 0 42f
cwire_ckp90_2g ckp90_2g 0 42f
cwire_ckp180_2g ckp180_2g 0 42f
cwire_ckp270_2g ckp270_2g 0 42f
cwire_ckr0_2g ckr0_2g 0 46f
cwire_ckr90_2g ckr90_2g 0 46f
cwire_ckr180_2g ckr180_2g 0 46f
cwire_ckr270_2g ckr270_2g 0 46f
cwire_sel0_2g sel0_2g 0 46f
cwire_sel1_2g sel1_2g 0 46f
cwire_sel2_2g sel2_2g 0 46f
cwire_sel3_2g sel3_2g 0 46f
cwire_sel4_2g sel4_2g 0 46f
cwire_sel5_2g sel5_2g 0 46f
cwire_wclk_2g wclk_2g 0 26f

* 3 Gb/s: bench phases of 750 MHz through 50 ohm
vck0_3g ck0_source_3g 0 pulse(0 {vdd} 1970.0p 60p 60p 606.7p 1333.3p)
vck90_3g ck90_source_3g 0 pulse(0 {vdd} 2303.3p 60p 60p 606.7p 1333.3p)
vck180_3g ck180_source_3g 0 pulse(0 {vdd} 2636.7p 60p 60p 606.7p 1333.3p)
vck270_3g ck270_source_3g 0 pulse(0 {vdd} 2970.0p 60p 60p 606.7p 1333.3p)
rck0_3g ck0_source_3g ck0_in_3g 50
rck90_3g ck90_source_3g ck90_in_3g 50
rck180_3g ck180_source_3g ck180_in_3g 50
rck270_3g ck270_source_3g ck270_in_3g 50
xclkbuf_3g ck0_in_3g ck90_in_3g ck180_in_3g ck270_in_3g
+ ckp0_3g ckp90_3g ckp180_3g ckp270_3g ckr0_3g ckr90_3g ckr180_3g ckr270_3g vdd 0 clkbuf

* word clock and select windows, rate3g from a logic buffer. The generator starts in
* state 011 with its rate settled and every window shut, so that sel0 opens on the first
* ck0 edge and on every eighth nanosecond after it, as the data below expect.
xwclkgen_3g ckr0_3g one wclk_3g sel0_3g sel1_3g sel2_3g sel3_3g sel4_3g sel5_3g vdd 0 wclkgen
.ic v(xwclkgen_3g.xflopa.slave)={vdd} v(xwclkgen_3g.xflopb.slave)=0 v(xwclkgen_3g.xflopc.slave)=0
.ic v(xwclkgen_3g.xsync1.slave)=0 v(xwclkgen_3g.xsync2.slave)=0 v(xwclkgen_3g.xsel0.slave)=0 v(xwclkgen_3g.xsel1.slave)=0 v(xwclkgen_3g.xsel2.slave)=0 v(xwclkgen_3g.xsel3.slave)=0 v(xwclkgen_3g.xsel4.slave)=0 v(xwclkgen_3g.xsel5.slave)=0
cwclk_logic_3g wclk_3g 0 40f

* logic outputs: groups 0 and 1 on wclk's falling edge 4 ns before their word's sel0 window, the
* rest on its rising edge as the window opens. Each leaves its source 350 ps after the
* bench's ck0 edge, before wclk itself switches, so rank 1's hold is checked pessimistically.
vd0_3g d0_source_3g 0 pwl(0 {0*vdd})
xd0_3g d0_source_3g 0 0 vdd_bench vdd_bench d0_3g sky130_fd_sc_hd__buf_2
vd1_3g d1_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd})
xd1_3g d1_source_3g 0 0 vdd_bench vdd_bench d1_3g sky130_fd_sc_hd__buf_2
vd2_3g d2_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd})
xd2_3g d2_source_3g 0 0 vdd_bench vdd_bench d2_3g sky130_fd_sc_hd__buf_2
vd3_3g d3_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd})
xd3_3g d3_source_3g 0 0 vdd_bench vdd_bench d3_3g sky130_fd_sc_hd__buf_2
vd4_3g d4_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd})
xd4_3g d4_source_3g 0 0 vdd_bench vdd_bench d4_3g sky130_fd_sc_hd__buf_2
vd5_3g d5_source_3g 0 pwl(0 {1*vdd} 30300p {1*vdd} 30400p {0*vdd})
xd5_3g d5_source_3g 0 0 vdd_bench vdd_bench d5_3g sky130_fd_sc_hd__buf_2
vd6_3g d6_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd} 22300p {0*vdd} 22400p {1*vdd} 30300p {1*vdd} 30400p {0*vdd})
xd6_3g d6_source_3g 0 0 vdd_bench vdd_bench d6_3g sky130_fd_sc_hd__buf_2
vd7_3g d7_source_3g 0 pwl(0 {1*vdd} 14300p {1*vdd} 14400p {0*vdd} 22300p {0*vdd} 22400p {1*vdd})
xd7_3g d7_source_3g 0 0 vdd_bench vdd_bench d7_3g sky130_fd_sc_hd__buf_2
vd8_3g d8_source_3g 0 pwl(0 {1*vdd} 26300p {1*vdd} 26400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd8_3g d8_source_3g 0 0 vdd_bench vdd_bench d8_3g sky130_fd_sc_hd__buf_2
vd9_3g d9_source_3g 0 pwl(0 {1*vdd} 26300p {1*vdd} 26400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd9_3g d9_source_3g 0 0 vdd_bench vdd_bench d9_3g sky130_fd_sc_hd__buf_2
vd10_3g d10_source_3g 0 pwl(0 {0*vdd})
xd10_3g d10_source_3g 0 0 vdd_bench vdd_bench d10_3g sky130_fd_sc_hd__buf_2
vd11_3g d11_source_3g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd11_3g d11_source_3g 0 0 vdd_bench vdd_bench d11_3g sky130_fd_sc_hd__buf_2
vd12_3g d12_source_3g 0 pwl(0 {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd12_3g d12_source_3g 0 0 vdd_bench vdd_bench d12_3g sky130_fd_sc_hd__buf_2
vd13_3g d13_source_3g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd})
xd13_3g d13_source_3g 0 0 vdd_bench vdd_bench d13_3g sky130_fd_sc_hd__buf_2
vd14_3g d14_source_3g 0 pwl(0 {1*vdd} 18300p {1*vdd} 18400p {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd14_3g d14_source_3g 0 0 vdd_bench vdd_bench d14_3g sky130_fd_sc_hd__buf_2
vd15_3g d15_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd})
xd15_3g d15_source_3g 0 0 vdd_bench vdd_bench d15_3g sky130_fd_sc_hd__buf_2
vd16_3g d16_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd} 34300p {0*vdd} 34400p {1*vdd})
xd16_3g d16_source_3g 0 0 vdd_bench vdd_bench d16_3g sky130_fd_sc_hd__buf_2
vd17_3g d17_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
xd17_3g d17_source_3g 0 0 vdd_bench vdd_bench d17_3g sky130_fd_sc_hd__buf_2
vd18_3g d18_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
xd18_3g d18_source_3g 0 0 vdd_bench vdd_bench d18_3g sky130_fd_sc_hd__buf_2
vd19_3g d19_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd})
xd19_3g d19_source_3g 0 0 vdd_bench vdd_bench d19_3g sky130_fd_sc_hd__buf_2
vd20_3g d20_source_3g 0 pwl(0 {1*vdd})
xd20_3g d20_source_3g 0 0 vdd_bench vdd_bench d20_3g sky130_fd_sc_hd__buf_2
vd21_3g d21_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 34300p {1*vdd} 34400p {0*vdd})
xd21_3g d21_source_3g 0 0 vdd_bench vdd_bench d21_3g sky130_fd_sc_hd__buf_2
vd22_3g d22_source_3g 0 pwl(0 {0*vdd} 26300p {0*vdd} 26400p {1*vdd})
xd22_3g d22_source_3g 0 0 vdd_bench vdd_bench d22_3g sky130_fd_sc_hd__buf_2
vd23_3g d23_source_3g 0 pwl(0 {0*vdd} 18300p {0*vdd} 18400p {1*vdd} 26300p {1*vdd} 26400p {0*vdd})
xd23_3g d23_source_3g 0 0 vdd_bench vdd_bench d23_3g sky130_fd_sc_hd__buf_2
* four streams on the same words, as in the lane
xs0_3g d0_3g d1_3g d2_3g d3_3g d4_3g d5_3g d6_3g d7_3g d8_3g d9_3g d10_3g d11_3g d12_3g d13_3g d14_3g d15_3g d16_3g d17_3g d18_3g d19_3g d20_3g d21_3g d22_3g d23_3g
+ sel0_3g sel1_3g sel2_3g sel3_3g sel4_3g sel5_3g
+ ckp0_3g ckp90_3g ckp180_3g ckp270_3g ckr0_3g ckr90_3g ckr180_3g ckr270_3g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=1
xs1_3g d0_3g d1_3g d2_3g d3_3g d4_3g d5_3g d6_3g d7_3g d8_3g d9_3g d10_3g d11_3g d12_3g d13_3g d14_3g d15_3g d16_3g d17_3g d18_3g d19_3g d20_3g d21_3g d22_3g d23_3g
+ sel0_3g sel1_3g sel2_3g sel3_3g sel4_3g sel5_3g
+ ckp0_3g ckp90_3g ckp180_3g ckp270_3g ckr0_3g ckr90_3g ckr180_3g ckr270_3g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=2
xs2_3g d0_3g d1_3g d2_3g d3_3g d4_3g d5_3g d6_3g d7_3g d8_3g d9_3g d10_3g d11_3g d12_3g d13_3g d14_3g d15_3g d16_3g d17_3g d18_3g d19_3g d20_3g d21_3g d22_3g d23_3g
+ sel0_3g sel1_3g sel2_3g sel3_3g sel4_3g sel5_3g
+ ckp0_3g ckp90_3g ckp180_3g ckp270_3g ckr0_3g ckr90_3g ckr180_3g ckr270_3g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=4
xs3_3g d0_3g d1_3g d2_3g d3_3g d4_3g d5_3g d6_3g d7_3g d8_3g d9_3g d10_3g d11_3g d12_3g d13_3g d14_3g d15_3g d16_3g d17_3g d18_3g d19_3g d20_3g d21_3g d22_3g d23_3g
+ sel0_3g sel1_3g sel2_3g sel3_3g sel4_3g sel5_3g
+ ckp0_3g ckp90_3g ckp180_3g ckp270_3g ckr0_3g ckr90_3g ckr180_3g ckr270_3g
+ one one one zero one one one zero
+ vdd 0 stream24 seg=8

* wire loads of the lane's floorplan
cwire_ckp0_3g ckp0_3g 0 42f
cwire_ckp90_3g ckp90_3g 0 42f
cwire_ckp180_3g ckp180_3g 0 42f
cwire_ckp270_3g ckp270_3g 0 42f
cwire_ckr0_3g ckr0_3g 0 46f
cwire_ckr90_3g ckr90_3g 0 46f
cwire_ckr180_3g ckr180_3g 0 46f
cwire_ckr270_3g ckr270_3g 0 46f
cwire_sel0_3g sel0_3g 0 46f
cwire_sel1_3g sel1_3g 0 46f
cwire_sel2_3g sel2_3g 0 46f
cwire_sel3_3g sel3_3g 0 46f
cwire_sel4_3g sel4_3g 0 46f
cwire_sel5_3g sel5_3g 0 46f
cwire_wclk_3g wclk_3g 0 26f

* keep only the waveforms that the checks read
.save v(sel0_2g) v(ckr0_2g) v(ckr90_2g) v(ckr180_2g) v(ckr270_2g) v(xs0_2g.xmux.r0)
.save v(xs0_2g.xmux.m0) v(xs0_2g.q0) v(xs0_2g.qb0) v(xs0_2g.xmux.r1) v(xs0_2g.xmux.m1) v(xs0_2g.q1)
.save v(xs0_2g.qb1) v(xs0_2g.xmux.r2) v(xs0_2g.xmux.m2) v(xs0_2g.q2) v(xs0_2g.qb2) v(xs0_2g.xmux.r3)
.save v(xs0_2g.xmux.m3) v(xs0_2g.q3) v(xs0_2g.qb3) v(xs0_2g.xmux.ck0_buffered) v(xs0_2g.xmux.ck90_buffered) v(xs0_2g.xmux.ck180_buffered)
.save v(xs0_2g.xmux.ck270_buffered) v(xs1_2g.xmux.r0) v(xs1_2g.xmux.m0) v(xs1_2g.q0) v(xs1_2g.qb0) v(xs1_2g.xmux.r1)
.save v(xs1_2g.xmux.m1) v(xs1_2g.q1) v(xs1_2g.qb1) v(xs1_2g.xmux.r2) v(xs1_2g.xmux.m2) v(xs1_2g.q2)
.save v(xs1_2g.qb2) v(xs1_2g.xmux.r3) v(xs1_2g.xmux.m3) v(xs1_2g.q3) v(xs1_2g.qb3) v(xs1_2g.xmux.ck0_buffered)
.save v(xs1_2g.xmux.ck90_buffered) v(xs1_2g.xmux.ck180_buffered) v(xs1_2g.xmux.ck270_buffered) v(xs2_2g.xmux.r0) v(xs2_2g.xmux.m0) v(xs2_2g.q0)
.save v(xs2_2g.qb0) v(xs2_2g.xmux.r1) v(xs2_2g.xmux.m1) v(xs2_2g.q1) v(xs2_2g.qb1) v(xs2_2g.xmux.r2)
.save v(xs2_2g.xmux.m2) v(xs2_2g.q2) v(xs2_2g.qb2) v(xs2_2g.xmux.r3) v(xs2_2g.xmux.m3) v(xs2_2g.q3)
.save v(xs2_2g.qb3) v(xs2_2g.xmux.ck0_buffered) v(xs2_2g.xmux.ck90_buffered) v(xs2_2g.xmux.ck180_buffered) v(xs2_2g.xmux.ck270_buffered) v(xs3_2g.xmux.r0)
.save v(xs3_2g.xmux.m0) v(xs3_2g.q0) v(xs3_2g.qb0) v(xs3_2g.xmux.r1) v(xs3_2g.xmux.m1) v(xs3_2g.q1)
.save v(xs3_2g.qb1) v(xs3_2g.xmux.r2) v(xs3_2g.xmux.m2) v(xs3_2g.q2) v(xs3_2g.qb2) v(xs3_2g.xmux.r3)
.save v(xs3_2g.xmux.m3) v(xs3_2g.q3) v(xs3_2g.qb3) v(xs3_2g.xmux.ck0_buffered) v(xs3_2g.xmux.ck90_buffered) v(xs3_2g.xmux.ck180_buffered)
.save v(xs3_2g.xmux.ck270_buffered) v(sel0_3g) v(ckr0_3g) v(ckr90_3g) v(ckr180_3g) v(ckr270_3g)
.save v(xs0_3g.xmux.r0) v(xs0_3g.xmux.m0) v(xs0_3g.q0) v(xs0_3g.qb0) v(xs0_3g.xmux.r1) v(xs0_3g.xmux.m1)
.save v(xs0_3g.q1) v(xs0_3g.qb1) v(xs0_3g.xmux.r2) v(xs0_3g.xmux.m2) v(xs0_3g.q2) v(xs0_3g.qb2)
.save v(xs0_3g.xmux.r3) v(xs0_3g.xmux.m3) v(xs0_3g.q3) v(xs0_3g.qb3) v(xs0_3g.xmux.ck0_buffered) v(xs0_3g.xmux.ck90_buffered)
.save v(xs0_3g.xmux.ck180_buffered) v(xs0_3g.xmux.ck270_buffered) v(xs1_3g.xmux.r0) v(xs1_3g.xmux.m0) v(xs1_3g.q0) v(xs1_3g.qb0)
.save v(xs1_3g.xmux.r1) v(xs1_3g.xmux.m1) v(xs1_3g.q1) v(xs1_3g.qb1) v(xs1_3g.xmux.r2) v(xs1_3g.xmux.m2)
.save v(xs1_3g.q2) v(xs1_3g.qb2) v(xs1_3g.xmux.r3) v(xs1_3g.xmux.m3) v(xs1_3g.q3) v(xs1_3g.qb3)
.save v(xs1_3g.xmux.ck0_buffered) v(xs1_3g.xmux.ck90_buffered) v(xs1_3g.xmux.ck180_buffered) v(xs1_3g.xmux.ck270_buffered) v(xs2_3g.xmux.r0) v(xs2_3g.xmux.m0)
.save v(xs2_3g.q0) v(xs2_3g.qb0) v(xs2_3g.xmux.r1) v(xs2_3g.xmux.m1) v(xs2_3g.q1) v(xs2_3g.qb1)
.save v(xs2_3g.xmux.r2) v(xs2_3g.xmux.m2) v(xs2_3g.q2) v(xs2_3g.qb2) v(xs2_3g.xmux.r3) v(xs2_3g.xmux.m3)
.save v(xs2_3g.q3) v(xs2_3g.qb3) v(xs2_3g.xmux.ck0_buffered) v(xs2_3g.xmux.ck90_buffered) v(xs2_3g.xmux.ck180_buffered) v(xs2_3g.xmux.ck270_buffered)
.save v(xs3_3g.xmux.r0) v(xs3_3g.xmux.m0) v(xs3_3g.q0) v(xs3_3g.qb0) v(xs3_3g.xmux.r1) v(xs3_3g.xmux.m1)
.save v(xs3_3g.q1) v(xs3_3g.qb1) v(xs3_3g.xmux.r2) v(xs3_3g.xmux.m2) v(xs3_3g.q2) v(xs3_3g.qb2)
.save v(xs3_3g.xmux.r3) v(xs3_3g.xmux.m3) v(xs3_3g.q3) v(xs3_3g.qb3) v(xs3_3g.xmux.ck0_buffered) v(xs3_3g.xmux.ck90_buffered)
.save v(xs3_3g.xmux.ck180_buffered) v(xs3_3g.xmux.ck270_buffered)

.control
set num_threads=1
echo "mux24to4: transient, four words at each rate in four streams"
tran 5p 37.5n 0 20p

let half = supply / 2
let low_level = 0.2 * supply
let high_level = 0.8 * supply
let target = 50e-12
let failures = 0

* pin values of four words at each rate, index 24 word + 4 group + bit
compose pins_2g values 1 0 0 0 0 0 0 0 1 0 1 1 0 0 0 1 1 1 1 0 1 0 1 1 0 1 0 0 1 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 1 1 0 0 1 1 0 0 0 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 1 0 0 1 1 1 1 0 0 0 1 1 1 1 1 1 0 1 1 1 1 0 1 0 0 1
compose pins_3g values 0 1 1 1 1 1 1 1 1 1 0 1 0 1 1 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 1 1 0 0 0 0 0 1 1 1 1 1 1 1 0 1 0 0 0 0 0 1 1 1 0 0 0 0 1 0 1 1 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 0 1 1 0 1 1 1 0 0 1 1 0 1 0

* rank 2 samples bit j this many slots after rank 1's ck180 edge
compose offsets values 4 1 2 3

let rate_index = 0
foreach rate 2g 3g
  if rate_index eq 0
    let period = 2e-9
    let groups = 4
  else
    let period = 4e-9 / 3
    let groups = 6
  end
  let slot = period / 4
  let pins = pins_{$rate}
  echo "mux24to4: checking $rate"

  * find the sel0 window of each word, which must open near 10 + 8 w ns
  compose opens values 0 0 0
  let w = 0
  let search = 9e-9
  while w < 3
    let open = -1
    meas tran open when v(sel0_{$rate})=$&half rise=1 td=$&search
    let nominal = 10e-9 + 8e-9 * w
    if open < 0 or abs(open - nominal) > 1e-9
      let failures = failures + 1
      echo "sel0 window of word $&w missing or off its ck0 edge at $rate"
      let open = nominal
    end
    let opens[w] = open
    let search = open + 4e-9
    let w = w + 1
  end

  * margins start from failing values and take the worst measured one
  let rank1_setup = -1
  let rank1_hold = -1
  let rank2_setup = -1
  let rank2_hold = -1
  let clock_to_q = 1
  let rank1_setup_count = 0
  let rank1_hold_count = 0
  let rank2_setup_count = 0
  let rank2_hold_count = 0
  let q_count = 0

  foreach stream xs0 xs1 xs2 xs3
    let w = 0
    while w < 3
      let g = 0
      while g < groups
        let start = opens[w] + (g - 0.25) * period
        let edge = -1
        meas tran edge when v({$stream}_{$rate}.xmux.ck180_buffered)=$&half rise=1 td=$&start
        if edge < 0
          let failures = failures + 1
          echo "missing ck180 edge for word $&w group $&g in $stream at $rate"
          let edge = opens[w] + (g + 0.5) * period
        end
        let j = 0
        while j < 4
          let index = 24 * w + 4 * g + j
          if g eq 0
            let previous = index - 24 + 4 * (groups - 1)
          else
            let previous = index - 4
          end
          let moves = 0
          if previous ge 0
            if pins[index] ne pins[previous]
              let moves = 1
            end
          end

          * time rank 1's input against ck180 at its flops; a bit that differs from the last group's must move
          let from = edge - 0.9 * period
          let last_change = -1
          meas tran last_change when v({$stream}_{$rate}.xmux.r$&j)=$&half cross=last from=$&from to=$&edge
          if last_change > 0
            let margin = edge - last_change
            if rank1_setup_count eq 0 or margin < rank1_setup
              let rank1_setup = margin
            end
            let rank1_setup_count = rank1_setup_count + 1
          end
          if moves eq 1 and last_change < 0
            let failures = failures + 1
            echo "rank 1 input of bit $&j did not move for word $&w group $&g in $stream at $rate"
          end

          * time rank 1's hold to the input's next move
          let to = edge + 0.9 * period
          let first_change = -1
          meas tran first_change when v({$stream}_{$rate}.xmux.r$&j)=$&half cross=1 from=$&edge to=$&to
          if first_change > 0
            let margin = first_change - edge
            if rank1_hold_count eq 0 or margin < rank1_hold
              let rank1_hold = margin
            end
            let rank1_hold_count = rank1_hold_count + 1
          end

          * find rank 2's edge at its flops and at the block's clock pin, less than half a slot before it
          let offset = offsets[j]
          let start = edge + (offset - 0.5) * slot
          let capture = -1
          let capture_pin = -1
          if j eq 0
            meas tran capture when v({$stream}_{$rate}.xmux.ck180_buffered)=$&half rise=1 td=$&start
            meas tran capture_pin when v(ckr180_{$rate})=$&half rise=1 td=$&start
          end
          if j eq 1
            meas tran capture when v({$stream}_{$rate}.xmux.ck270_buffered)=$&half rise=1 td=$&start
            meas tran capture_pin when v(ckr270_{$rate})=$&half rise=1 td=$&start
          end
          if j eq 2
            meas tran capture when v({$stream}_{$rate}.xmux.ck0_buffered)=$&half rise=1 td=$&start
            meas tran capture_pin when v(ckr0_{$rate})=$&half rise=1 td=$&start
          end
          if j eq 3
            meas tran capture when v({$stream}_{$rate}.xmux.ck90_buffered)=$&half rise=1 td=$&start
            meas tran capture_pin when v(ckr90_{$rate})=$&half rise=1 td=$&start
          end
          if capture < 0 or capture_pin < 0 or capture_pin > capture
            let failures = failures + 1
            echo "missing rank 2 edge of bit $&j for word $&w group $&g in $stream at $rate"
            let capture = edge + offset * slot
            let capture_pin = capture
          end

          * time rank 2's input, which moves only after rank 1's edge
          let from = edge + 1e-12
          let last_change = -1
          meas tran last_change when v({$stream}_{$rate}.xmux.m$&j)=$&half cross=last from=$&from to=$&capture
          if last_change > 0
            let margin = capture - last_change
            if rank2_setup_count eq 0 or margin < rank2_setup
              let rank2_setup = margin
            end
            let rank2_setup_count = rank2_setup_count + 1
          end
          if moves eq 1 and last_change < 0
            let failures = failures + 1
            echo "rank 2 input of bit $&j did not move for word $&w group $&g in $stream at $rate"
          end

          * time rank 2's hold to the input's next move
          let to = capture + period - 1e-12
          let first_change = -1
          meas tran first_change when v({$stream}_{$rate}.xmux.m$&j)=$&half cross=1 from=$&capture to=$&to
          if first_change > 0
            let margin = first_change - capture
            if rank2_hold_count eq 0 or margin < rank2_hold
              let rank2_hold = margin
            end
            let rank2_hold_count = rank2_hold_count + 1
          end

          * time clock to q from the block's clock pin
          let q_end = capture_pin + 2 * slot
          let q_change = -1
          meas tran q_change when v({$stream}_{$rate}.q$&j)=$&half cross=1 from=$&capture_pin to=$&q_end
          if q_change > 0
            let delay = q_change - capture_pin
            if q_count eq 0 or delay > clock_to_q
              let clock_to_q = delay
            end
            let q_count = q_count + 1
          end

          * check q and qb as the bit's mux4 slot opens, two slots after the clock pin's edge
          let check = capture_pin + 2 * slot
          let expected = pins[index]
          let vq = -1
          let vqb = -1
          meas tran vq find v({$stream}_{$rate}.q$&j) at=$&check
          meas tran vqb find v({$stream}_{$rate}.qb$&j) at=$&check
          if (expected > 0.5 and (vq < high_level or vqb > low_level)) or (expected < 0.5 and (vq > low_level or vqb < high_level))
            let failures = failures + 1
            echo "wrong q$&j in $stream for word $&w group $&g at $rate"
          end
          let j = j + 1
        end
        let g = g + 1
      end
      let w = w + 1
    end
  end

  * fail on margins never measured or under the 50 ps design target
  if rank1_setup_count eq 0 or rank1_setup < target
    let failures = failures + 1
    echo "rank 1 setup margin missing or under 50 ps at $rate"
  end
  if rank1_hold_count eq 0 or rank1_hold < target
    let failures = failures + 1
    echo "rank 1 hold margin missing or under 50 ps at $rate"
  end
  if rank2_setup_count eq 0 or rank2_setup < target
    let failures = failures + 1
    echo "rank 2 setup margin missing or under 50 ps at $rate"
  end
  if rank2_hold_count eq 0 or rank2_hold < target
    let failures = failures + 1
    echo "rank 2 hold margin missing or under 50 ps at $rate"
  end

  * q must settle 150 ps before its slot, which opens two slots after its capture
  if q_count eq 0 or clock_to_q > 2 * slot - 150e-12
    let failures = failures + 1
    echo "clock to q missing or too late for its slot at $rate"
  end

  * report
  let value = 1e12 * rank1_setup
  echo "rank1_setup_margin_ps_$rate = $&value"
  let value = 1e12 * rank1_hold
  echo "rank1_hold_margin_ps_$rate = $&value"
  let value = 1e12 * rank2_setup
  echo "rank2_setup_margin_ps_$rate = $&value"
  let value = 1e12 * rank2_hold
  echo "rank2_hold_margin_ps_$rate = $&value"
  let value = 1e12 * clock_to_q
  echo "clock_to_q_max_ps_$rate = $&value"
  let rate_index = rate_index + 1
end
echo "failures = $&failures"
.endc
.end
