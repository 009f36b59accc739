* Jurtex lane

.subckt lane
+ sym0 sym1 sym2 sym3 sym4 sym5 sym6 sym7 sym8 sym9 sym10 sym11 sym12 sym13 sym14 sym15
+ sym16 sym17 sym18 sym19 sym20 sym21 sym22 sym23 sym24 sym25 sym26 sym27 sym28 sym29 sym30 sym31
+ sym32 sym33 sym34 sym35 sym36 sym37 sym38 sym39 sym40 sym41 sym42 sym43 sym44 sym45 sym46 sym47
+ sym48 sym49 sym50 sym51 sym52 sym53 sym54 sym55 sym56 sym57 sym58 sym59 sym60 sym61 sym62 sym63
+ ck0_in ck90_in ck180_in ck270_in rst_n
+ pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3
+ wclk txp txn vdd vss

* clocks
xclkbuf ck0_in ck90_in ck180_in ck270_in ckp0 ckp90 ckp180 ckp270
+ ckr0 ckr90 ckr180 ckr270 vdd vss clkbuf
xwclkgen ckr0 rst_n wclk sel0 sel1 sel2 sel3 vdd vss wclkgen

* impedance codes, both registered on one wclk edge
xcodereg wclk pu_in0 pu_in1 pu_in2 pu_in3 pd_in0 pd_in1 pd_in2 pd_in3
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 vdd vss codereg

* streams, one per DAC bit
xstream0 sym0 sym1 sym2 sym3 sym4 sym5 sym6 sym7 sym8 sym9 sym10 sym11 sym12 sym13 sym14 sym15
+ sel0 sel1 sel2 sel3 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=1
xstream1 sym16 sym17 sym18 sym19 sym20 sym21 sym22 sym23 sym24 sym25 sym26 sym27 sym28 sym29 sym30 sym31
+ sel0 sel1 sel2 sel3 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=2
xstream2 sym32 sym33 sym34 sym35 sym36 sym37 sym38 sym39 sym40 sym41 sym42 sym43 sym44 sym45 sym46 sym47
+ sel0 sel1 sel2 sel3 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=4
xstream3 sym48 sym49 sym50 sym51 sym52 sym53 sym54 sym55 sym56 sym57 sym58 sym59 sym60 sym61 sym62 sym63
+ sel0 sel1 sel2 sel3 ckp0 ckp90 ckp180 ckp270 ckr0 ckr90 ckr180 ckr270
+ pu0 pu1 pu2 pu3 pd0 pd1 pd2 pd3 txp txn vdd vss stream seg=8

* pad loads
* Bond pad and ESD capacitance, a parasitic estimate rather than a designed capacitor.
cpadp txp vss 200f
cpadn txn vss 200f
.ends lane
