v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Predriver} 0 -260 0 0 0.6 0.6 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 40 -160 0 0 {name=p2 lab=pu0}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=pu1}
C {devices/ipin.sym} 40 -80 0 0 {name=p4 lab=pu2}
C {devices/ipin.sym} 40 -40 0 0 {name=p5 lab=pu3}
C {devices/ipin.sym} 40 0 0 0 {name=p6 lab=pd0}
C {devices/ipin.sym} 40 40 0 0 {name=p7 lab=pd1}
C {devices/ipin.sym} 40 80 0 0 {name=p8 lab=pd2}
C {devices/ipin.sym} 40 120 0 0 {name=p9 lab=pd3}
C {devices/opin.sym} 40 200 0 0 {name=p10 lab=gf}
C {devices/opin.sym} 40 240 0 0 {name=p11 lab=gpu0}
C {devices/opin.sym} 40 280 0 0 {name=p12 lab=gpu1}
C {devices/opin.sym} 40 320 0 0 {name=p13 lab=gpu2}
C {devices/opin.sym} 40 360 0 0 {name=p14 lab=gpu3}
C {devices/opin.sym} 40 400 0 0 {name=p15 lab=gpd0}
C {devices/opin.sym} 40 440 0 0 {name=p16 lab=gpd1}
C {devices/opin.sym} 40 480 0 0 {name=p17 lab=gpd2}
C {devices/opin.sym} 40 520 0 0 {name=p18 lab=gpd3}
C {devices/iopin.sym} 40 600 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} 40 640 0 0 {name=p20 lab=vss}
T {Input stage} 240 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=MPIN
L=0.15
W=1.65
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
C {devices/lab_pin.sym} 280 820 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 790 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 850 0 1 {name=l3 sig_type=std_logic lab=in_bar}
C {devices/lab_pin.sym} 320 820 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 1.65u: rise and fall delays equal} 390 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MNIN
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 280 960 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 930 0 1 {name=l6 sig_type=std_logic lab=in_bar}
C {devices/lab_pin.sym} 320 990 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 960 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 0.7u: input near 3 fF} 390 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1100 0 0 {name=Cw1
m=1
value=1f}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l9 sig_type=std_logic lab=in_bar}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l10 sig_type=std_logic lab=vss}
T {wire load} 330 1090 0 0 0.2 0.2 {}
T {Second inverter} 940 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 820 0 0 {name=MPBUF
L=0.15
W=14.5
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
C {devices/lab_pin.sym} 980 820 0 0 {name=l11 sig_type=std_logic lab=in_bar}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l13 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {W 14.5u: rise and fall delays equal} 1090 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MNBUF
L=0.15
W=7.2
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
C {devices/lab_pin.sym} 980 960 0 0 {name=l15 sig_type=std_logic lab=in_bar}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l16 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 960 0 1 {name=l18 sig_type=std_logic lab=vss}
T {W 7.2u: fanout about 5 into the final gates} 1090 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1100 0 0 {name=Cw2
m=1
value=3f}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l19 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire load} 1030 1090 0 0 0.2 0.2 {}
T {Fixed finger drive} 1640 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 820 0 0 {name=MPF
L=0.15
W=33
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
C {devices/lab_pin.sym} 1680 820 0 0 {name=l21 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1720 790 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l23 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W 33u: edge under 40 ps into both fixed switches} 1790 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MNF
L=0.15
W=11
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
C {devices/lab_pin.sym} 1680 960 0 0 {name=l25 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l26 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 11u: edge under 40 ps into both fixed switches} 1790 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1100 0 0 {name=Cw3
m=1
value=4f}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l29 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire load} 1730 1090 0 0 0.2 0.2 {}
T {Pull-up trim gate 0} 240 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1380 0 0 {name=MPU0A
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 280 1380 0 0 {name=l31 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l33 sig_type=std_logic lab=gpu0}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {W 2.0u: rise matched to gf} 390 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1380 0 0 {name=MPU0B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 760 1380 0 0 {name=l35 sig_type=std_logic lab=pu0}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l37 sig_type=std_logic lab=gpu0}
C {devices/lab_pin.sym} 800 1380 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {W 0.42u: holds the trim off} 870 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1520 0 0 {name=MNU0A
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 280 1520 0 0 {name=l39 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l40 sig_type=std_logic lab=gpu0}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l41 sig_type=std_logic lab=nand_stack0}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l42 sig_type=std_logic lab=vss}
T {W 1.0u: fall matched to gf} 390 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=MNU0B
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 280 1660 0 0 {name=l43 sig_type=std_logic lab=pu0}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l44 sig_type=std_logic lab=nand_stack0}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l46 sig_type=std_logic lab=vss}
T {W 2.0u: static, twice the data device} 390 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1620 0 0 {name=Cw4
m=1
value=2f}
C {devices/lab_pin.sym} 780 1590 0 1 {name=l47 sig_type=std_logic lab=gpu0}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire load} 810 1610 0 0 0.2 0.2 {}
T {Pull-up trim gate 1} 1140 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1380 0 0 {name=MPU1A
L=0.15
W=3.0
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
C {devices/lab_pin.sym} 1180 1380 0 0 {name=l49 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l51 sig_type=std_logic lab=gpu1}
C {devices/lab_pin.sym} 1220 1380 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 3.0u: rise matched to gf} 1290 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1380 0 0 {name=MPU1B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1660 1380 0 0 {name=l53 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1410 0 1 {name=l55 sig_type=std_logic lab=gpu1}
C {devices/lab_pin.sym} 1700 1380 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {W 0.42u: holds the trim off} 1770 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1520 0 0 {name=MNU1A
L=0.15
W=1.35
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
C {devices/lab_pin.sym} 1180 1520 0 0 {name=l57 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l58 sig_type=std_logic lab=gpu1}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l59 sig_type=std_logic lab=nand_stack1}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W 1.35u: fall matched to gf} 1290 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1660 0 0 {name=MNU1B
L=0.15
W=2.7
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
C {devices/lab_pin.sym} 1180 1660 0 0 {name=l61 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l62 sig_type=std_logic lab=nand_stack1}
C {devices/lab_pin.sym} 1220 1690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1660 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 2.7u: static, twice the data device} 1290 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1620 0 0 {name=Cw5
m=1
value=2f}
C {devices/lab_pin.sym} 1680 1590 0 1 {name=l65 sig_type=std_logic lab=gpu1}
C {devices/lab_pin.sym} 1680 1650 0 1 {name=l66 sig_type=std_logic lab=vss}
T {wire load} 1710 1610 0 0 0.2 0.2 {}
T {Pull-up trim gate 2} 2040 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1380 0 0 {name=MPU2A
L=0.15
W=5.0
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
C {devices/lab_pin.sym} 2080 1380 0 0 {name=l67 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1410 0 1 {name=l69 sig_type=std_logic lab=gpu2}
C {devices/lab_pin.sym} 2120 1380 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {W 5.0u: rise matched to gf} 2190 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 1380 0 0 {name=MPU2B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2560 1380 0 0 {name=l71 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 2600 1350 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 1410 0 1 {name=l73 sig_type=std_logic lab=gpu2}
C {devices/lab_pin.sym} 2600 1380 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {W 0.42u: holds the trim off} 2670 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1520 0 0 {name=MNU2A
L=0.15
W=2.1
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
C {devices/lab_pin.sym} 2080 1520 0 0 {name=l75 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 2120 1490 0 1 {name=l76 sig_type=std_logic lab=gpu2}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l77 sig_type=std_logic lab=nand_stack2}
C {devices/lab_pin.sym} 2120 1520 0 1 {name=l78 sig_type=std_logic lab=vss}
T {W 2.1u: fall matched to gf} 2190 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1660 0 0 {name=MNU2B
L=0.15
W=4.2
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
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l79 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l80 sig_type=std_logic lab=nand_stack2}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l82 sig_type=std_logic lab=vss}
T {W 4.2u: static, twice the data device} 2190 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 2580 1620 0 0 {name=Cw6
m=1
value=2f}
C {devices/lab_pin.sym} 2580 1590 0 1 {name=l83 sig_type=std_logic lab=gpu2}
C {devices/lab_pin.sym} 2580 1650 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire load} 2610 1610 0 0 0.2 0.2 {}
T {Pull-up trim gate 3} 2940 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1380 0 0 {name=MPU3A
L=0.15
W=8.7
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
C {devices/lab_pin.sym} 2980 1380 0 0 {name=l85 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 3020 1350 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1410 0 1 {name=l87 sig_type=std_logic lab=gpu3}
C {devices/lab_pin.sym} 3020 1380 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W 8.7u: rise matched to gf} 3090 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 1380 0 0 {name=MPU3B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3460 1380 0 0 {name=l89 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 3500 1350 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 1410 0 1 {name=l91 sig_type=std_logic lab=gpu3}
C {devices/lab_pin.sym} 3500 1380 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {W 0.42u: holds the trim off} 3570 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1520 0 0 {name=MNU3A
L=0.15
W=3.45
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
C {devices/lab_pin.sym} 2980 1520 0 0 {name=l93 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 3020 1490 0 1 {name=l94 sig_type=std_logic lab=gpu3}
C {devices/lab_pin.sym} 3020 1550 0 1 {name=l95 sig_type=std_logic lab=nand_stack3}
C {devices/lab_pin.sym} 3020 1520 0 1 {name=l96 sig_type=std_logic lab=vss}
T {W 3.45u: fall matched to gf} 3090 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1660 0 0 {name=MNU3B
L=0.15
W=6.9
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
C {devices/lab_pin.sym} 2980 1660 0 0 {name=l97 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 3020 1630 0 1 {name=l98 sig_type=std_logic lab=nand_stack3}
C {devices/lab_pin.sym} 3020 1690 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 1660 0 1 {name=l100 sig_type=std_logic lab=vss}
T {W 6.9u: static, twice the data device} 3090 1650 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 1620 0 0 {name=Cw7
m=1
value=2f}
C {devices/lab_pin.sym} 3480 1590 0 1 {name=l101 sig_type=std_logic lab=gpu3}
C {devices/lab_pin.sym} 3480 1650 0 1 {name=l102 sig_type=std_logic lab=vss}
T {wire load} 3510 1610 0 0 0.2 0.2 {}
T {Pull-down trim gate 0} 240 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1980 0 0 {name=MPD0B
L=0.15
W=7.2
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
C {devices/lab_pin.sym} 280 1980 0 0 {name=l103 sig_type=std_logic lab=pd_bar0}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l105 sig_type=std_logic lab=nor_stack0}
C {devices/lab_pin.sym} 320 1980 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {W 7.2u: static, four times the data device} 390 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2120 0 0 {name=MPD0A
L=0.15
W=1.75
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
C {devices/lab_pin.sym} 280 2120 0 0 {name=l107 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l108 sig_type=std_logic lab=nor_stack0}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l109 sig_type=std_logic lab=gpd0}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {W 1.75u: rise matched to gf} 390 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2260 0 0 {name=MND0A
L=0.15
W=0.75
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
C {devices/lab_pin.sym} 280 2260 0 0 {name=l111 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l112 sig_type=std_logic lab=gpd0}
C {devices/lab_pin.sym} 320 2290 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2260 0 1 {name=l114 sig_type=std_logic lab=vss}
T {W 0.75u: fall matched to gf} 390 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2260 0 0 {name=MND0B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 760 2260 0 0 {name=l115 sig_type=std_logic lab=pd_bar0}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l116 sig_type=std_logic lab=gpd0}
C {devices/lab_pin.sym} 800 2290 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2260 0 1 {name=l118 sig_type=std_logic lab=vss}
T {W 0.42u: holds the trim off} 870 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2420 0 0 {name=MPC0
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 280 2420 0 0 {name=l119 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 320 2390 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2450 0 1 {name=l121 sig_type=std_logic lab=pd_bar0}
C {devices/lab_pin.sym} 320 2420 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {W 0.84u: static code} 390 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2560 0 0 {name=MNC0
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 280 2560 0 0 {name=l123 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l124 sig_type=std_logic lab=pd_bar0}
C {devices/lab_pin.sym} 320 2590 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2560 0 1 {name=l126 sig_type=std_logic lab=vss}
T {W 0.42u: static code} 390 2550 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 2120 0 0 {name=Cw8
m=1
value=2f}
C {devices/lab_pin.sym} 780 2090 0 1 {name=l127 sig_type=std_logic lab=gpd0}
C {devices/lab_pin.sym} 780 2150 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire load} 810 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 2560 0 0 {name=Cw9
m=1
value=1f}
C {devices/lab_pin.sym} 780 2530 0 1 {name=l129 sig_type=std_logic lab=pd_bar0}
C {devices/lab_pin.sym} 780 2590 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire load} 810 2550 0 0 0.2 0.2 {}
T {Pull-down trim gate 1} 1140 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1980 0 0 {name=MPD1B
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 1180 1980 0 0 {name=l131 sig_type=std_logic lab=pd_bar1}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 2010 0 1 {name=l133 sig_type=std_logic lab=nor_stack1}
C {devices/lab_pin.sym} 1220 1980 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {W 8.0u: static, four times the data device} 1290 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2120 0 0 {name=MPD1A
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 1180 2120 0 0 {name=l135 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1220 2090 0 1 {name=l136 sig_type=std_logic lab=nor_stack1}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l137 sig_type=std_logic lab=gpd1}
C {devices/lab_pin.sym} 1220 2120 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {W 2.0u: rise matched to gf} 1290 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2260 0 0 {name=MND1A
L=0.15
W=0.85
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
C {devices/lab_pin.sym} 1180 2260 0 0 {name=l139 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l140 sig_type=std_logic lab=gpd1}
C {devices/lab_pin.sym} 1220 2290 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2260 0 1 {name=l142 sig_type=std_logic lab=vss}
T {W 0.85u: fall matched to gf} 1290 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2260 0 0 {name=MND1B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1660 2260 0 0 {name=l143 sig_type=std_logic lab=pd_bar1}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l144 sig_type=std_logic lab=gpd1}
C {devices/lab_pin.sym} 1700 2290 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 2260 0 1 {name=l146 sig_type=std_logic lab=vss}
T {W 0.42u: holds the trim off} 1770 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2420 0 0 {name=MPC1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1180 2420 0 0 {name=l147 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1220 2390 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 2450 0 1 {name=l149 sig_type=std_logic lab=pd_bar1}
C {devices/lab_pin.sym} 1220 2420 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {W 0.84u: static code} 1290 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MNC1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1180 2560 0 0 {name=l151 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l152 sig_type=std_logic lab=pd_bar1}
C {devices/lab_pin.sym} 1220 2590 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 2560 0 1 {name=l154 sig_type=std_logic lab=vss}
T {W 0.42u: static code} 1290 2550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 2120 0 0 {name=Cw10
m=1
value=2f}
C {devices/lab_pin.sym} 1680 2090 0 1 {name=l155 sig_type=std_logic lab=gpd1}
C {devices/lab_pin.sym} 1680 2150 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire load} 1710 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 2560 0 0 {name=Cw11
m=1
value=1f}
C {devices/lab_pin.sym} 1680 2530 0 1 {name=l157 sig_type=std_logic lab=pd_bar1}
C {devices/lab_pin.sym} 1680 2590 0 1 {name=l158 sig_type=std_logic lab=vss}
T {wire load} 1710 2550 0 0 0.2 0.2 {}
T {Pull-down trim gate 2} 2040 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1980 0 0 {name=MPD2B
L=0.15
W=10.6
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
C {devices/lab_pin.sym} 2080 1980 0 0 {name=l159 sig_type=std_logic lab=pd_bar2}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2010 0 1 {name=l161 sig_type=std_logic lab=nor_stack2}
C {devices/lab_pin.sym} 2120 1980 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {W 10.6u: static, four times the data device} 2190 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2120 0 0 {name=MPD2A
L=0.15
W=2.65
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
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l163 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 2120 2090 0 1 {name=l164 sig_type=std_logic lab=nor_stack2}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l165 sig_type=std_logic lab=gpd2}
C {devices/lab_pin.sym} 2120 2120 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {W 2.65u: rise matched to gf} 2190 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2260 0 0 {name=MND2A
L=0.15
W=1.1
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
C {devices/lab_pin.sym} 2080 2260 0 0 {name=l167 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l168 sig_type=std_logic lab=gpd2}
C {devices/lab_pin.sym} 2120 2290 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 2260 0 1 {name=l170 sig_type=std_logic lab=vss}
T {W 1.1u: fall matched to gf} 2190 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2260 0 0 {name=MND2B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2560 2260 0 0 {name=l171 sig_type=std_logic lab=pd_bar2}
C {devices/lab_pin.sym} 2600 2230 0 1 {name=l172 sig_type=std_logic lab=gpd2}
C {devices/lab_pin.sym} 2600 2290 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 2260 0 1 {name=l174 sig_type=std_logic lab=vss}
T {W 0.42u: holds the trim off} 2670 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2420 0 0 {name=MPC2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2080 2420 0 0 {name=l175 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2120 2390 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2450 0 1 {name=l177 sig_type=std_logic lab=pd_bar2}
C {devices/lab_pin.sym} 2120 2420 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {W 0.84u: static code} 2190 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2560 0 0 {name=MNC2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2080 2560 0 0 {name=l179 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 2120 2530 0 1 {name=l180 sig_type=std_logic lab=pd_bar2}
C {devices/lab_pin.sym} 2120 2590 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 2560 0 1 {name=l182 sig_type=std_logic lab=vss}
T {W 0.42u: static code} 2190 2550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2580 2120 0 0 {name=Cw12
m=1
value=2f}
C {devices/lab_pin.sym} 2580 2090 0 1 {name=l183 sig_type=std_logic lab=gpd2}
C {devices/lab_pin.sym} 2580 2150 0 1 {name=l184 sig_type=std_logic lab=vss}
T {wire load} 2610 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2580 2560 0 0 {name=Cw13
m=1
value=1f}
C {devices/lab_pin.sym} 2580 2530 0 1 {name=l185 sig_type=std_logic lab=pd_bar2}
C {devices/lab_pin.sym} 2580 2590 0 1 {name=l186 sig_type=std_logic lab=vss}
T {wire load} 2610 2550 0 0 0.2 0.2 {}
T {Pull-down trim gate 3} 2940 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1980 0 0 {name=MPD3B
L=0.15
W=16.0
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
C {devices/lab_pin.sym} 2980 1980 0 0 {name=l187 sig_type=std_logic lab=pd_bar3}
C {devices/lab_pin.sym} 3020 1950 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 2010 0 1 {name=l189 sig_type=std_logic lab=nor_stack3}
C {devices/lab_pin.sym} 3020 1980 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {W 16.0u: static, four times the data device} 3090 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2120 0 0 {name=MPD3A
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 2980 2120 0 0 {name=l191 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 3020 2090 0 1 {name=l192 sig_type=std_logic lab=nor_stack3}
C {devices/lab_pin.sym} 3020 2150 0 1 {name=l193 sig_type=std_logic lab=gpd3}
C {devices/lab_pin.sym} 3020 2120 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {W 4.0u: rise matched to gf} 3090 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2260 0 0 {name=MND3A
L=0.15
W=1.65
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
C {devices/lab_pin.sym} 2980 2260 0 0 {name=l195 sig_type=std_logic lab=in_buf}
C {devices/lab_pin.sym} 3020 2230 0 1 {name=l196 sig_type=std_logic lab=gpd3}
C {devices/lab_pin.sym} 3020 2290 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 2260 0 1 {name=l198 sig_type=std_logic lab=vss}
T {W 1.65u: fall matched to gf} 3090 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3480 2260 0 0 {name=MND3B
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3460 2260 0 0 {name=l199 sig_type=std_logic lab=pd_bar3}
C {devices/lab_pin.sym} 3500 2230 0 1 {name=l200 sig_type=std_logic lab=gpd3}
C {devices/lab_pin.sym} 3500 2290 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 2260 0 1 {name=l202 sig_type=std_logic lab=vss}
T {W 0.42u: holds the trim off} 3570 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2420 0 0 {name=MPC3
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2980 2420 0 0 {name=l203 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} 3020 2390 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 2450 0 1 {name=l205 sig_type=std_logic lab=pd_bar3}
C {devices/lab_pin.sym} 3020 2420 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {W 0.84u: static code} 3090 2410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2560 0 0 {name=MNC3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2980 2560 0 0 {name=l207 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} 3020 2530 0 1 {name=l208 sig_type=std_logic lab=pd_bar3}
C {devices/lab_pin.sym} 3020 2590 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 2560 0 1 {name=l210 sig_type=std_logic lab=vss}
T {W 0.42u: static code} 3090 2550 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 2120 0 0 {name=Cw14
m=1
value=2f}
C {devices/lab_pin.sym} 3480 2090 0 1 {name=l211 sig_type=std_logic lab=gpd3}
C {devices/lab_pin.sym} 3480 2150 0 1 {name=l212 sig_type=std_logic lab=vss}
T {wire load} 3510 2110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3480 2560 0 0 {name=Cw15
m=1
value=1f}
C {devices/lab_pin.sym} 3480 2530 0 1 {name=l213 sig_type=std_logic lab=pd_bar3}
C {devices/lab_pin.sym} 3480 2590 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wire load} 3510 2550 0 0 0.2 0.2 {}
