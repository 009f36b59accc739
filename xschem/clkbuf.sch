v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} 0 -260 0 0 0.6 0.6 {}
C {devices/ipin.sym} 40 -160 0 0 {name=p1 lab=ck0_in}
C {devices/ipin.sym} 40 -120 0 0 {name=p2 lab=ck90_in}
C {devices/ipin.sym} 40 -80 0 0 {name=p3 lab=ck180_in}
C {devices/ipin.sym} 40 -40 0 0 {name=p4 lab=ck270_in}
C {devices/opin.sym} 40 0 0 0 {name=p5 lab=ckp0}
C {devices/opin.sym} 40 40 0 0 {name=p6 lab=ckp90}
C {devices/opin.sym} 40 80 0 0 {name=p7 lab=ckp180}
C {devices/opin.sym} 40 120 0 0 {name=p8 lab=ckp270}
C {devices/opin.sym} 40 160 0 0 {name=p9 lab=ckr0}
C {devices/opin.sym} 40 200 0 0 {name=p10 lab=ckr90}
C {devices/opin.sym} 40 240 0 0 {name=p11 lab=ckr180}
C {devices/opin.sym} 40 280 0 0 {name=p12 lab=ckr270}
C {devices/iopin.sym} 40 320 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 40 360 0 0 {name=p14 lab=vss}
T {Buffer ck0 to the pulse generators} 0 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 750 0 0 {name=MPP0
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 750 0 0 {name=l1 sig_type=std_logic lab=ck0_in}
C {devices/lab_pin.sym} 120 780 0 1 {name=l2 sig_type=std_logic lab=pulse0_b}
C {devices/lab_pin.sym} 120 720 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 750 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 6u: keeps input load small} 190 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 750 0 0 {name=MNP0
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 750 0 0 {name=l5 sig_type=std_logic lab=ck0_in}
C {devices/lab_pin.sym} 580 720 0 1 {name=l6 sig_type=std_logic lab=pulse0_b}
C {devices/lab_pin.sym} 580 780 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 750 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS for equal edges} 650 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 750 0 0 {name=MPPD0
L=0.15
W=26
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l9 sig_type=std_logic lab=pulse0_b}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l10 sig_type=std_logic lab=ckp0}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 26u: 50 ps edge into four pulse generators} 1110 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 750 0 0 {name=MNPD0
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l13 sig_type=std_logic lab=pulse0_b}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l14 sig_type=std_logic lab=ckp0}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 10u: matches the PMOS edge} 1570 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 750 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 720 0 1 {name=l17 sig_type=std_logic lab=pulse0_b}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l18 sig_type=std_logic lab=vss}
T {wire load} 1980 740 0 0 0.2 0.2 {}
T {Buffer ck0 to the retiming flops} 0 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MPR0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l19 sig_type=std_logic lab=ck0_in}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l20 sig_type=std_logic lab=retime0_b}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {W 2u: keeps input load small} 190 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1100 0 0 {name=MNR0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l23 sig_type=std_logic lab=ck0_in}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l24 sig_type=std_logic lab=retime0_b}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W 1u: half the PMOS for equal edges} 650 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1100 0 0 {name=MPRD0
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l27 sig_type=std_logic lab=retime0_b}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l28 sig_type=std_logic lab=ckr0}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {W 10u: drives four flop clocks and wire} 1110 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1100 0 0 {name=MNRD0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l31 sig_type=std_logic lab=retime0_b}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l32 sig_type=std_logic lab=ckr0}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l34 sig_type=std_logic lab=vss}
T {W 4u: matches the PMOS edge} 1570 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 1100 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 1070 0 1 {name=l35 sig_type=std_logic lab=retime0_b}
C {devices/lab_pin.sym} 1940 1130 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire load} 1980 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1300 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l37 sig_type=std_logic lab=ck0_in}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l38 sig_type=std_logic lab=vss}
T {wire load} 140 1290 0 0 0.2 0.2 {}
T {Buffer ck90 to the pulse generators} 0 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1650 0 0 {name=MPP90
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 1650 0 0 {name=l39 sig_type=std_logic lab=ck90_in}
C {devices/lab_pin.sym} 120 1680 0 1 {name=l40 sig_type=std_logic lab=pulse90_b}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {W 6u: keeps input load small} 190 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1650 0 0 {name=MNP90
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l43 sig_type=std_logic lab=ck90_in}
C {devices/lab_pin.sym} 580 1620 0 1 {name=l44 sig_type=std_logic lab=pulse90_b}
C {devices/lab_pin.sym} 580 1680 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1650 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS for equal edges} 650 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1650 0 0 {name=MPPD90
L=0.15
W=26
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1650 0 0 {name=l47 sig_type=std_logic lab=pulse90_b}
C {devices/lab_pin.sym} 1040 1680 0 1 {name=l48 sig_type=std_logic lab=ckp90}
C {devices/lab_pin.sym} 1040 1620 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1650 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {W 26u: 50 ps edge into four pulse generators} 1110 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1650 0 0 {name=MNPD90
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l51 sig_type=std_logic lab=pulse90_b}
C {devices/lab_pin.sym} 1500 1620 0 1 {name=l52 sig_type=std_logic lab=ckp90}
C {devices/lab_pin.sym} 1500 1680 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l54 sig_type=std_logic lab=vss}
T {W 10u: matches the PMOS edge} 1570 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 1650 0 0 {name=Cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 1620 0 1 {name=l55 sig_type=std_logic lab=pulse90_b}
C {devices/lab_pin.sym} 1940 1680 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wire load} 1980 1640 0 0 0.2 0.2 {}
T {Buffer ck90 to the retiming flops} 0 1910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2000 0 0 {name=MPR90
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2000 0 0 {name=l57 sig_type=std_logic lab=ck90_in}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l58 sig_type=std_logic lab=retime90_b}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W 2u: keeps input load small} 190 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2000 0 0 {name=MNR90
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l61 sig_type=std_logic lab=ck90_in}
C {devices/lab_pin.sym} 580 1970 0 1 {name=l62 sig_type=std_logic lab=retime90_b}
C {devices/lab_pin.sym} 580 2030 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2000 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 1u: half the PMOS for equal edges} 650 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2000 0 0 {name=MPRD90
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2000 0 0 {name=l65 sig_type=std_logic lab=retime90_b}
C {devices/lab_pin.sym} 1040 2030 0 1 {name=l66 sig_type=std_logic lab=ckr90}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2000 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 10u: drives four flop clocks and wire} 1110 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2000 0 0 {name=MNRD90
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l69 sig_type=std_logic lab=retime90_b}
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l70 sig_type=std_logic lab=ckr90}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2000 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W 4u: matches the PMOS edge} 1570 1980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 2000 0 0 {name=Cw5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 1970 0 1 {name=l73 sig_type=std_logic lab=retime90_b}
C {devices/lab_pin.sym} 1940 2030 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire load} 1980 1990 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2200 0 0 {name=Cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 2170 0 1 {name=l75 sig_type=std_logic lab=ck90_in}
C {devices/lab_pin.sym} 100 2230 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire load} 140 2190 0 0 0.2 0.2 {}
T {Buffer ck180 to the pulse generators} 0 2460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2550 0 0 {name=MPP180
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2550 0 0 {name=l77 sig_type=std_logic lab=ck180_in}
C {devices/lab_pin.sym} 120 2580 0 1 {name=l78 sig_type=std_logic lab=pulse180_b}
C {devices/lab_pin.sym} 120 2520 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2550 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {W 6u: keeps input load small} 190 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2550 0 0 {name=MNP180
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2550 0 0 {name=l81 sig_type=std_logic lab=ck180_in}
C {devices/lab_pin.sym} 580 2520 0 1 {name=l82 sig_type=std_logic lab=pulse180_b}
C {devices/lab_pin.sym} 580 2580 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2550 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS for equal edges} 650 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2550 0 0 {name=MPPD180
L=0.15
W=26
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2550 0 0 {name=l85 sig_type=std_logic lab=pulse180_b}
C {devices/lab_pin.sym} 1040 2580 0 1 {name=l86 sig_type=std_logic lab=ckp180}
C {devices/lab_pin.sym} 1040 2520 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2550 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W 26u: 50 ps edge into four pulse generators} 1110 2530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2550 0 0 {name=MNPD180
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2550 0 0 {name=l89 sig_type=std_logic lab=pulse180_b}
C {devices/lab_pin.sym} 1500 2520 0 1 {name=l90 sig_type=std_logic lab=ckp180}
C {devices/lab_pin.sym} 1500 2580 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2550 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W 10u: matches the PMOS edge} 1570 2530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 2550 0 0 {name=Cw7
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 2520 0 1 {name=l93 sig_type=std_logic lab=pulse180_b}
C {devices/lab_pin.sym} 1940 2580 0 1 {name=l94 sig_type=std_logic lab=vss}
T {wire load} 1980 2540 0 0 0.2 0.2 {}
T {Buffer ck180 to the retiming flops} 0 2810 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2900 0 0 {name=MPR180
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l95 sig_type=std_logic lab=ck180_in}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l96 sig_type=std_logic lab=retime180_b}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {W 3u: keeps input load small} 190 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2900 0 0 {name=MNR180
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2900 0 0 {name=l99 sig_type=std_logic lab=ck180_in}
C {devices/lab_pin.sym} 580 2870 0 1 {name=l100 sig_type=std_logic lab=retime180_b}
C {devices/lab_pin.sym} 580 2930 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2900 0 1 {name=l102 sig_type=std_logic lab=vss}
T {W 1.5u: half the PMOS for equal edges} 650 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2900 0 0 {name=MPRD180
L=0.15
W=14
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 2900 0 0 {name=l103 sig_type=std_logic lab=retime180_b}
C {devices/lab_pin.sym} 1040 2930 0 1 {name=l104 sig_type=std_logic lab=ckr180}
C {devices/lab_pin.sym} 1040 2870 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2900 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {W 14u: drives twenty flop clocks and wire} 1110 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2900 0 0 {name=MNRD180
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 2900 0 0 {name=l107 sig_type=std_logic lab=retime180_b}
C {devices/lab_pin.sym} 1500 2870 0 1 {name=l108 sig_type=std_logic lab=ckr180}
C {devices/lab_pin.sym} 1500 2930 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W 6u: matches the PMOS edge} 1570 2880 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 2900 0 0 {name=Cw8
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 2870 0 1 {name=l111 sig_type=std_logic lab=retime180_b}
C {devices/lab_pin.sym} 1940 2930 0 1 {name=l112 sig_type=std_logic lab=vss}
T {wire load} 1980 2890 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 3100 0 0 {name=Cw9
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 3070 0 1 {name=l113 sig_type=std_logic lab=ck180_in}
C {devices/lab_pin.sym} 100 3130 0 1 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 140 3090 0 0 0.2 0.2 {}
T {Buffer ck270 to the pulse generators} 0 3360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3450 0 0 {name=MPP270
L=0.15
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 3450 0 0 {name=l115 sig_type=std_logic lab=ck270_in}
C {devices/lab_pin.sym} 120 3480 0 1 {name=l116 sig_type=std_logic lab=pulse270_b}
C {devices/lab_pin.sym} 120 3420 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3450 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {W 6u: keeps input load small} 190 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3450 0 0 {name=MNP270
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3450 0 0 {name=l119 sig_type=std_logic lab=ck270_in}
C {devices/lab_pin.sym} 580 3420 0 1 {name=l120 sig_type=std_logic lab=pulse270_b}
C {devices/lab_pin.sym} 580 3480 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 3450 0 1 {name=l122 sig_type=std_logic lab=vss}
T {W 2.5u: half the PMOS for equal edges} 650 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3450 0 0 {name=MPPD270
L=0.15
W=26
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 3450 0 0 {name=l123 sig_type=std_logic lab=pulse270_b}
C {devices/lab_pin.sym} 1040 3480 0 1 {name=l124 sig_type=std_logic lab=ckp270}
C {devices/lab_pin.sym} 1040 3420 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 3450 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {W 26u: 50 ps edge into four pulse generators} 1110 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3450 0 0 {name=MNPD270
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3450 0 0 {name=l127 sig_type=std_logic lab=pulse270_b}
C {devices/lab_pin.sym} 1500 3420 0 1 {name=l128 sig_type=std_logic lab=ckp270}
C {devices/lab_pin.sym} 1500 3480 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3450 0 1 {name=l130 sig_type=std_logic lab=vss}
T {W 10u: matches the PMOS edge} 1570 3430 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 3450 0 0 {name=Cw10
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 3420 0 1 {name=l131 sig_type=std_logic lab=pulse270_b}
C {devices/lab_pin.sym} 1940 3480 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire load} 1980 3440 0 0 0.2 0.2 {}
T {Buffer ck270 to the retiming flops} 0 3710 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3800 0 0 {name=MPR270
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 3800 0 0 {name=l133 sig_type=std_logic lab=ck270_in}
C {devices/lab_pin.sym} 120 3830 0 1 {name=l134 sig_type=std_logic lab=retime270_b}
C {devices/lab_pin.sym} 120 3770 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3800 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {W 2u: keeps input load small} 190 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3800 0 0 {name=MNR270
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3800 0 0 {name=l137 sig_type=std_logic lab=ck270_in}
C {devices/lab_pin.sym} 580 3770 0 1 {name=l138 sig_type=std_logic lab=retime270_b}
C {devices/lab_pin.sym} 580 3830 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 3800 0 1 {name=l140 sig_type=std_logic lab=vss}
T {W 1u: half the PMOS for equal edges} 650 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3800 0 0 {name=MPRD270
L=0.15
W=10
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 3800 0 0 {name=l141 sig_type=std_logic lab=retime270_b}
C {devices/lab_pin.sym} 1040 3830 0 1 {name=l142 sig_type=std_logic lab=ckr270}
C {devices/lab_pin.sym} 1040 3770 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 3800 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {W 10u: drives four flop clocks and wire} 1110 3780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3800 0 0 {name=MNRD270
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 3800 0 0 {name=l145 sig_type=std_logic lab=retime270_b}
C {devices/lab_pin.sym} 1500 3770 0 1 {name=l146 sig_type=std_logic lab=ckr270}
C {devices/lab_pin.sym} 1500 3830 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3800 0 1 {name=l148 sig_type=std_logic lab=vss}
T {W 4u: matches the PMOS edge} 1570 3780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 3800 0 0 {name=Cw11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 3770 0 1 {name=l149 sig_type=std_logic lab=retime270_b}
C {devices/lab_pin.sym} 1940 3830 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire load} 1980 3790 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 4000 0 0 {name=Cw12
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 3970 0 1 {name=l151 sig_type=std_logic lab=ck270_in}
C {devices/lab_pin.sym} 100 4030 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire load} 140 3990 0 0 0.2 0.2 {}
