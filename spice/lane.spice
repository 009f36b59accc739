* Jurtex lane

.subckt lane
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
+ rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pd0 rep_pd1 rep_pd2 rep_pd3 rep_pu_en rep_pd_en
+ rep_pu_plus rep_pu_minus rep_pd_plus rep_pd_minus cmp_clk cmp_out zq vref
+ wclk txp txn vdd vss

* data path
xdatapath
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
+ wclk txp txn vdd vss datapath

* impedance replica and its comparator
xreplica rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pd0 rep_pd1 rep_pd2 rep_pd3 rep_pu_en rep_pd_en
+ rep_pu_plus rep_pu_minus rep_pd_plus rep_pd_minus zq sense vdd vss replica
xcomparator sense vref cmp_clk cmp_out cmp_outb vdd vss comparator

* zq pad load
* Bond pad and ESD capacitance, a parasitic estimate rather than a designed capacitor.
cpadzq zq vss 200f
.ends lane
