v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {SST unit leg} 0 -260 0 0 0.6 0.6 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=gf}
C {devices/ipin.sym} 40 -160 0 0 {name=p2 lab=gpu0}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=gpu1}
C {devices/ipin.sym} 40 -80 0 0 {name=p4 lab=gpu2}
C {devices/ipin.sym} 40 -40 0 0 {name=p5 lab=gpu3}
C {devices/ipin.sym} 40 0 0 0 {name=p6 lab=gpd0}
C {devices/ipin.sym} 40 40 0 0 {name=p7 lab=gpd1}
C {devices/ipin.sym} 40 80 0 0 {name=p8 lab=gpd2}
C {devices/ipin.sym} 40 120 0 0 {name=p9 lab=gpd3}
C {devices/iopin.sym} 40 200 0 0 {name=p10 lab=pad}
C {devices/iopin.sym} 40 240 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 40 280 0 0 {name=p12 lab=vss}
T {Pull-up fingers} 0 340 0 0 0.4 0.4 {}
T {Pull-down fingers} 0 740 0 0 0.4 0.4 {}
T {Fixed finger} 240 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 460 0 0 {name=RUF
W=9.1
L=23.46
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 430 0 1 {name=l1 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 300 490 0 1 {name=l2 sig_type=std_logic lab=up_fixed}
C {devices/lab_pin.sym} 280 460 0 0 {name=l3 sig_type=std_logic lab=vss}
T {W 9.1 L 23.46: 956 ohm finger less its switch} 390 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPUF
L=0.15
W=52
nf=6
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
C {devices/lab_pin.sym} 280 600 0 0 {name=l4 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 320 570 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l6 sig_type=std_logic lab=up_fixed}
C {devices/lab_pin.sym} 320 600 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {W 52u: 26 x 2u, switch under 9 % of the finger} 390 590 0 0 0.2 0.2 {}
T {Fixed finger} 240 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 860 0 0 {name=RDF
W=9.1
L=23.86
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 830 0 1 {name=l8 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 300 890 0 1 {name=l9 sig_type=std_logic lab=down_fixed}
C {devices/lab_pin.sym} 280 860 0 0 {name=l10 sig_type=std_logic lab=vss}
T {W 9.1 L 23.86: 956 ohm finger less its switch} 390 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNDF
L=0.15
W=15.6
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
C {devices/lab_pin.sym} 280 1000 0 0 {name=l11 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 320 970 0 1 {name=l12 sig_type=std_logic lab=down_fixed}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l14 sig_type=std_logic lab=vss}
T {W 15.6u: 26 x 0.6u, switch under 9 % of the finger} 390 990 0 0 0.2 0.2 {}
T {Trim finger of 1 unit} 1040 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 460 0 0 {name=RU0
W=0.35
L=21.96
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l15 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l16 sig_type=std_logic lab=up_trim0}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l17 sig_type=std_logic lab=vss}
T {W 0.35 L 21.96: 24862 ohm finger less its switch} 1190 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MPU0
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
C {devices/lab_pin.sym} 1080 600 0 0 {name=l18 sig_type=std_logic lab=gpu0}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l20 sig_type=std_logic lab=up_trim0}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {W 2u: 1 x 2u, switch under 9 % of the finger} 1190 590 0 0 0.2 0.2 {}
T {Trim finger of 1 unit} 1040 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 860 0 0 {name=RD0
W=0.35
L=22.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l22 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1100 890 0 1 {name=l23 sig_type=std_logic lab=down_trim0}
C {devices/lab_pin.sym} 1080 860 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W 0.35 L 22.7: 24862 ohm finger less its switch} 1190 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MND0
L=0.15
W=0.8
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
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l25 sig_type=std_logic lab=gpd0}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l26 sig_type=std_logic lab=down_trim0}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W 0.8u: one unit, widened as narrow devices are weaker} 1190 990 0 0 0.2 0.2 {}
T {Trim finger of 2 units} 1840 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 460 0 0 {name=RU1
W=0.69
L=23.18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 430 0 1 {name=l29 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l30 sig_type=std_logic lab=up_trim1}
C {devices/lab_pin.sym} 1880 460 0 0 {name=l31 sig_type=std_logic lab=vss}
T {W 0.69 L 23.18: 12431 ohm finger less its switch} 1990 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MPU1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l32 sig_type=std_logic lab=gpu1}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l34 sig_type=std_logic lab=up_trim1}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {W 4u: 2 x 2u, switch under 9 % of the finger} 1990 590 0 0 0.2 0.2 {}
T {Trim finger of 2 units} 1840 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1900 860 0 0 {name=RD1
W=0.69
L=23.53
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l36 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 1900 890 0 1 {name=l37 sig_type=std_logic lab=down_trim1}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l38 sig_type=std_logic lab=vss}
T {W 0.69 L 23.53: 12431 ohm finger less its switch} 1990 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1000 0 0 {name=MND1
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l39 sig_type=std_logic lab=gpd1}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l40 sig_type=std_logic lab=down_trim1}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l42 sig_type=std_logic lab=vss}
T {W 1.2u: 2 x 0.6u, switch under 9 % of the finger} 1990 990 0 0 0.2 0.2 {}
T {Trim finger of 4 units} 2640 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 460 0 0 {name=RU2
W=1.41
L=23.71
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 430 0 1 {name=l43 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 2700 490 0 1 {name=l44 sig_type=std_logic lab=up_trim2}
C {devices/lab_pin.sym} 2680 460 0 0 {name=l45 sig_type=std_logic lab=vss}
T {W 1.41 L 23.71: 6216 ohm finger less its switch} 2790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=MPU2
L=0.15
W=8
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
C {devices/lab_pin.sym} 2680 600 0 0 {name=l46 sig_type=std_logic lab=gpu2}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l48 sig_type=std_logic lab=up_trim2}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {W 8u: 4 x 2u, switch under 9 % of the finger} 2790 590 0 0 0.2 0.2 {}
T {Trim finger of 4 units} 2640 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 860 0 0 {name=RD2
W=1.41
L=24.06
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 830 0 1 {name=l50 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 2700 890 0 1 {name=l51 sig_type=std_logic lab=down_trim2}
C {devices/lab_pin.sym} 2680 860 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W 1.41 L 24.06: 6216 ohm finger less its switch} 2790 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1000 0 0 {name=MND2
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l53 sig_type=std_logic lab=gpd2}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l54 sig_type=std_logic lab=down_trim2}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2.4u: 4 x 0.6u, switch under 9 % of the finger} 2790 990 0 0 0.2 0.2 {}
T {Trim finger of 8 units} 3440 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3500 460 0 0 {name=RU3
W=2.85
L=23.93
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 430 0 1 {name=l57 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3500 490 0 1 {name=l58 sig_type=std_logic lab=up_trim3}
C {devices/lab_pin.sym} 3480 460 0 0 {name=l59 sig_type=std_logic lab=vss}
T {W 2.85 L 23.93: 3108 ohm finger less its switch} 3590 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=MPU3
L=0.15
W=16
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
C {devices/lab_pin.sym} 3480 600 0 0 {name=l60 sig_type=std_logic lab=gpu3}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l62 sig_type=std_logic lab=up_trim3}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {W 16u: 8 x 2u, switch under 9 % of the finger} 3590 590 0 0 0.2 0.2 {}
T {Trim finger of 8 units} 3440 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3500 860 0 0 {name=RD3
W=2.85
L=24.33
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3500 830 0 1 {name=l64 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 3500 890 0 1 {name=l65 sig_type=std_logic lab=down_trim3}
C {devices/lab_pin.sym} 3480 860 0 0 {name=l66 sig_type=std_logic lab=vss}
T {W 2.85 L 24.33: 3108 ohm finger less its switch} 3590 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1000 0 0 {name=MND3
L=0.15
W=4.8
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
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l67 sig_type=std_logic lab=gpd3}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l68 sig_type=std_logic lab=down_trim3}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 1000 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W 4.8u: 8 x 0.6u, switch under 9 % of the finger} 3590 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=Cw1
m=1
value=3f}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l71 sig_type=std_logic lab=pad}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire load} 330 1190 0 0 0.2 0.2 {}
