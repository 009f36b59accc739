* Jurtex data path

* Floorplan of the wire loads, an estimate until the lane is drawn
* Each stream is a row 50 um tall, the four rows stacked 200 um high. From left to right a
* row holds mux24to4 (150 um wide), the clock spine (30 um), pulsegen beside mux4 (40 um),
* and then the driver block, where each side's 15 legs and their predrivers sit in a
* 3 by 5 array next to its pad. clkbuf sits mid-height in the spine with wclkgen and
* codereg beside it, so a spine trunk spans 150 um between the outer rows.
* Minimum-width met2 and met3 with neighbours at minimum space load a wire with 0.18 and
* 0.23 fF/um by the kit's Magic extraction rules, so signal wires take 0.2 fF/um. The
* 4 um met3 pad bus takes 0.3 fF/um.
*   ckp trunk: 150 um spine and four 15 um branches, 210 um, 42 fF
*   ckr trunk: 150 um spine and four 20 um branches into mux24to4, 230 um, 46 fF
*   sel lines, each of six: 150 um spine and four 20 um branches, 230 um, 46 fF
*   wclk: 20 um to codereg and 110 um to the logic's edge, 130 um, 26 fF
*   rate3g: 110 um from the lane's edge to wclkgen, 22 fF
*   code bus trunk: codereg to the driver block, 100 um, 20 fF (branches in each stream)
*   pad bus: 100 um of 4 um met3 through a side's leg array, 30 fF

.subckt datapath
+ sym0 sym1 sym2 sym3 sym4 sym5 sym6 sym7 sym8 sym9 sym10 sym11
+ sym12 sym13 sym14 sym15 sym16 sym17 sym18 sym19 sym20 sym21 sym22 sym23
+ sym24 sym25 sym26 sym27 sym28 sym29 sym30 sym31 sym32 sym33 sym34 sym35
+ sym36 sym37 sym38 sym39 sym40 sym41 sym42 sym43 sym44 sym45 sym46 sym47
+ sym48 sym49 sym50 sym51 sym52 sym53 sym54 sym55 sym56 sym57 sym58 sym59
+ sym60 sym61 sym62 sym63 sym64 sym65 sym66 sym67 sym68 sym69 sym70 sym71
+ sym72 sym73 sym74 sym75 sym76 sym77 sym78 sym79 sym80 sym81 sym82 sym83
+ sym84 sym85 sym86 sym87 sym88 sym89 sym90 sym91 sym92 sym93 sym94 sym95
+ ck0_in ck90_in ck180_in ck270_in rate3g
+ pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3
+ wclk txp txn vdd vss

* clocks
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd vss clkbuf
xwclkgen ckr0 rate3g wclk sel0 sel1 sel2 sel3 sel4 sel5 vdd vss wclkgen

* impedance codes, both registered on one wclk edge
xcodereg wclk pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd vss codereg

* streams, one per DAC bit
xstream0
+ sym0 sym1 sym2 sym3 sym4 sym5 sym6 sym7 sym8 sym9 sym10 sym11
+ sym12 sym13 sym14 sym15 sym16 sym17 sym18 sym19 sym20 sym21 sym22 sym23
+ sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=1
xstream1
+ sym24 sym25 sym26 sym27 sym28 sym29 sym30 sym31 sym32 sym33 sym34 sym35
+ sym36 sym37 sym38 sym39 sym40 sym41 sym42 sym43 sym44 sym45 sym46 sym47
+ sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=2
xstream2
+ sym48 sym49 sym50 sym51 sym52 sym53 sym54 sym55 sym56 sym57 sym58 sym59
+ sym60 sym61 sym62 sym63 sym64 sym65 sym66 sym67 sym68 sym69 sym70 sym71
+ sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=4
xstream3
+ sym72 sym73 sym74 sym75 sym76 sym77 sym78 sym79 sym80 sym81 sym82 sym83
+ sym84 sym85 sym86 sym87 sym88 sym89 sym90 sym91 sym92 sym93 sym94 sym95
+ sel0 sel1 sel2 sel3 sel4 sel5 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=8

* wire loads, clock trunks
cwire_ckp0 ckp0 vss 42f
cwire_ckp90 ckp90 vss 42f
cwire_ckp180 ckp180 vss 42f
cwire_ckp270 ckp270 vss 42f
cwire_ckr0 ckr0 vss 46f
cwire_ckr90 ckr90 vss 46f
cwire_ckr180 ckr180 vss 46f
cwire_ckr270 ckr270 vss 46f

* wire loads, select lines and word clock
cwire_sel0 sel0 vss 46f
cwire_sel1 sel1 vss 46f
cwire_sel2 sel2 vss 46f
cwire_sel3 sel3 vss 46f
cwire_sel4 sel4 vss 46f
cwire_sel5 sel5 vss 46f
cwire_wclk wclk vss 26f
cwire_rate3g rate3g vss 22f

* wire loads, code bus trunk
cwire_pu0 pu0 vss 20f
cwire_pu1 pu1 vss 20f
cwire_pu2 pu2 vss 20f
cwire_pu3 pu3 vss 20f
cwire_pd0 pd0 vss 20f
cwire_pd1 pd1 vss 20f
cwire_pd2 pd2 vss 20f
cwire_pd3 pd3 vss 20f

* wire loads, pad bus
cwire_txp txp vss 30f
cwire_txn txn vss 30f

* pad loads
* Bond pad and ESD capacitance, a parasitic estimate rather than a designed capacitor.
cpadp txp vss 200f
cpadn txn vss 200f
.ends datapath
