* Jurtex DAC-bit stream

* One stream carries bit k of every symbol. Its segment is 2^k unit legs on each side,
* instantiated as one predriver and one leg with m = seg, so the m-multiplied devices
* share one mismatch draw; the driver bench builds its legs one by one.
.subckt stream
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0 sel1 sel2 sel3
+ ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3
+ txp txn vdd vss seg=1

* serialise
xmux16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0 sel1 sel2 sel3 ckr0 ckr90 ckr180 ckr270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss mux16to4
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
.ends stream
