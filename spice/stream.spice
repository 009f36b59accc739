* Jurtex DAC-bit stream

* One stream carries bit k of every symbol. Its segment is 2^k unit legs on each side,
* instantiated as one predriver and one leg with m = seg, so the m-multiplied devices
* share one mismatch draw; the driver bench builds its legs one by one.
.subckt stream
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ sel0 sel1 sel2 sel3 sel4 sel5
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd vss seg=1

* Wire loads follow the lane's floorplan at 0.2 fF/um: q and qb cross the 40 um clock
* spine, p runs 10 um, s and sb run 60 um to the driver block and 10 um past each of the
* side's seg predrivers, a code bit runs 20 um from the trunk and 10 um past each of the
* 2 seg predrivers, and each unit predriver sits 10 um from its leg.

* serialise
xmux24 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ sel0 sel1 sel2 sel3 sel4 sel5 ckr0 ckr90 ckr180 ckr270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss mux24to4
xpulse ckp0 ckp90 ckp180 ckp270 p0 p1 p2 p3 vdd vss pulsegen
xmux4 q0 q1 q2 q3 qb0 qb1 qb2 qb3 p0 p1 p2 p3 s sb vdd vss mux4

* true side
xpredp s pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfp gpup0 gpup1 gpup2 gpup3 gpdp0 gpdp1 gpdp2 gpdp3 vdd vss predriver m={seg}
xlegp gfp gpup0 gpup1 gpup2 gpup3 gpdp0 gpdp1 gpdp2 gpdp3 txp vdd vss sst_leg m={seg}

* complement side
xpredn sb pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ gfn gpun0 gpun1 gpun2 gpun3 gpdn0 gpdn1 gpdn2 gpdn3 vdd vss predriver m={seg}
xlegn gfn gpun0 gpun1 gpun2 gpun3 gpdn0 gpdn1 gpdn2 gpdn3 txn vdd vss sst_leg m={seg}


* wire loads, serialiser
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

* wire loads, code bus branches
cwire_pu0 pu0 vss {4e-15 + 4e-15*seg}
cwire_pu1 pu1 vss {4e-15 + 4e-15*seg}
cwire_pu2 pu2 vss {4e-15 + 4e-15*seg}
cwire_pu3 pu3 vss {4e-15 + 4e-15*seg}
cwire_pd0 pd0 vss {4e-15 + 4e-15*seg}
cwire_pd1 pd1 vss {4e-15 + 4e-15*seg}
cwire_pd2 pd2 vss {4e-15 + 4e-15*seg}
cwire_pd3 pd3 vss {4e-15 + 4e-15*seg}

* wire loads, gate drives to the legs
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
.ends stream
