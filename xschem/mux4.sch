v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4:1 NAND-and-cascode multiplexer} -900 -1000 0 0 0.6 0.6 {}
C {devices/ipin.sym} -800 -700 0 0 {name=p1 lab=q0}
C {devices/ipin.sym} -800 -660 0 0 {name=p2 lab=q1}
C {devices/ipin.sym} -800 -620 0 0 {name=p3 lab=q2}
C {devices/ipin.sym} -800 -580 0 0 {name=p4 lab=q3}
C {devices/ipin.sym} -800 -540 0 0 {name=p5 lab=qb0}
C {devices/ipin.sym} -800 -500 0 0 {name=p6 lab=qb1}
C {devices/ipin.sym} -800 -460 0 0 {name=p7 lab=qb2}
C {devices/ipin.sym} -800 -420 0 0 {name=p8 lab=qb3}
C {devices/ipin.sym} -800 -380 0 0 {name=p9 lab=p0}
C {devices/ipin.sym} -800 -340 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -800 -300 0 0 {name=p11 lab=p2}
C {devices/ipin.sym} -800 -260 0 0 {name=p12 lab=p3}
C {devices/opin.sym} -660 -180 0 0 {name=p13 lab=s}
C {devices/opin.sym} -660 -140 0 0 {name=p14 lab=sb}
C {devices/iopin.sym} -800 -80 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -800 -40 0 0 {name=p16 lab=vss}
T {true half: the units of q0..q3 sum their currents at xs} -20 -800 0 0 0.4 0.4 {}
T {complement half: the units of qb0..qb3 sum at xsb, a mirror image of the true half} -20 1420 0 0 0.4 0.4 {}
T {Unit i starts when p[i] rises and stops when its cascode gate c[i] is pulled low as p[i+1] rises,
so one edge hands over from unit i to unit i+1 and exactly one half draws current at every instant.} -20 -740 0 0 0.25 0.25 {}
T {reset path: c[i] drives unit i of both halves, whose timing is identical by construction} -20 110 0 0 0.3 0.3 {}
T {restoring stage: s and sb switch together on the sign of xs - xsb} 1900 -800 0 0 0.4 0.4 {}
T {Both summing nodes sit near VDD, so an NMOS pair with wide diode loads takes them, and its cross-coupled
pair is a fifth of the diode, which gives gain without hysteresis. Two crosswise current mirrors in
place of two mirror-load amplifiers drive ot and ob with one stage less at the same current, and
the bleeds keep the idle diode on so that both mirrors answer both edges alike. A kit resistor from
each inverter's output back to its input bounds the swing of ot and ob around the inverter's
threshold, so they settle within a bit and an edge after a long run of like bits is not late.
The latch of inverters makes yt and yb cross together, and the ratio of the output inverters
centres the s/sb skew between the slow and fast corners.} 1900 -740 0 0 0.25 0.25 {}
T {bias: a replica unit under a kit resistor sets vcas, so the unit current is about (VDD - Vgs)/R
and the swing I R of the loads follows the resistor corner; vbp and vtail are copied from it} -20 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 0 {name=MLT
L=0.5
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
C {devices/lab_pin.sym} 400 -600 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 440 -630 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 440 -570 0 1 {name=l3 lab=xs}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l4 lab=vdd}
T {W 2 L 0.5: load source, long L for a high output resistance} 400 -564 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 -600 0 0 {name=RLT
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l6 lab=xs}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l7 lab=vss}
T {W 0.69 L 6: 2.9 kohm load, 0.4 V swing, tau about 50 ps} 820 -564 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MCT0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l8 lab=c0}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l9 lab=xs}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l10 lab=dt0}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l11 lab=vss}
T {W 2: cascode at vcas, sets the unit current, keeps the stack charge off xs} -20 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MDT0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l12 lab=q0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l13 lab=dt0}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l14 lab=pt0}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l15 lab=vss}
T {W 2: data switch, as wide as the cascode for a small drop} -20 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MPT0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l16 lab=p0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=pt0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l19 lab=vss}
T {W 2: slot switch, starts the unit as p0 rises} -20 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -380 0 0 {name=MCT1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l20 lab=c1}
C {devices/lab_pin.sym} 440 -410 0 1 {name=l21 lab=xs}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l22 lab=dt1}
C {devices/lab_pin.sym} 440 -380 0 1 {name=l23 lab=vss}
T {W 2: cascode at vcas, sets the unit current, keeps the stack charge off xs} 400 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=MDT1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l24 lab=q1}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l25 lab=dt1}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l26 lab=pt1}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l27 lab=vss}
T {W 2: data switch, as wide as the cascode for a small drop} 400 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MPT1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l28 lab=p1}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l29 lab=pt1}
C {devices/lab_pin.sym} 440 -70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l31 lab=vss}
T {W 2: slot switch, starts the unit as p1 rises} 400 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -380 0 0 {name=MCT2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l32 lab=c2}
C {devices/lab_pin.sym} 860 -410 0 1 {name=l33 lab=xs}
C {devices/lab_pin.sym} 860 -350 0 1 {name=l34 lab=dt2}
C {devices/lab_pin.sym} 860 -380 0 1 {name=l35 lab=vss}
T {W 2: cascode at vcas, sets the unit current, keeps the stack charge off xs} 820 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -240 0 0 {name=MDT2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l36 lab=q2}
C {devices/lab_pin.sym} 860 -270 0 1 {name=l37 lab=dt2}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l38 lab=pt2}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l39 lab=vss}
T {W 2: data switch, as wide as the cascode for a small drop} 820 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MPT2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l40 lab=p2}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l41 lab=pt2}
C {devices/lab_pin.sym} 860 -70 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l43 lab=vss}
T {W 2: slot switch, starts the unit as p2 rises} 820 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -380 0 0 {name=MCT3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -380 0 0 {name=l44 lab=c3}
C {devices/lab_pin.sym} 1280 -410 0 1 {name=l45 lab=xs}
C {devices/lab_pin.sym} 1280 -350 0 1 {name=l46 lab=dt3}
C {devices/lab_pin.sym} 1280 -380 0 1 {name=l47 lab=vss}
T {W 2: cascode at vcas, sets the unit current, keeps the stack charge off xs} 1240 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -240 0 0 {name=MDT3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l48 lab=q3}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l49 lab=dt3}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l50 lab=pt3}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l51 lab=vss}
T {W 2: data switch, as wide as the cascode for a small drop} 1240 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=MPT3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l52 lab=p3}
C {devices/lab_pin.sym} 1280 -130 0 1 {name=l53 lab=pt3}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 1 {name=l55 lab=vss}
T {W 2: slot switch, starts the unit as p3 rises} 1240 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MRP0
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
C {devices/lab_pin.sym} -20 220 0 0 {name=l56 lab=p1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l57 lab=vcas}
C {devices/lab_pin.sym} 20 250 0 1 {name=l58 lab=c0}
C {devices/lab_pin.sym} 20 220 0 1 {name=l59 lab=vdd}
T {W 3: returns c0 to vcas as p1 falls; at -20 C its Vgs is barely above Vt} -20 256 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MRN0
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
C {devices/lab_pin.sym} -20 360 0 0 {name=l60 lab=p1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l61 lab=c0}
C {devices/lab_pin.sym} 20 390 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l63 lab=vss}
T {W 1: reset device, stops unit 0 as p1 rises} -20 396 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=MRP1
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
C {devices/lab_pin.sym} 400 220 0 0 {name=l64 lab=p2}
C {devices/lab_pin.sym} 440 190 0 1 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 440 250 0 1 {name=l66 lab=c1}
C {devices/lab_pin.sym} 440 220 0 1 {name=l67 lab=vdd}
T {W 3: returns c1 to vcas as p2 falls; at -20 C its Vgs is barely above Vt} 400 256 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 360 0 0 {name=MRN1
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
C {devices/lab_pin.sym} 400 360 0 0 {name=l68 lab=p2}
C {devices/lab_pin.sym} 440 330 0 1 {name=l69 lab=c1}
C {devices/lab_pin.sym} 440 390 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 440 360 0 1 {name=l71 lab=vss}
T {W 1: reset device, stops unit 1 as p2 rises} 400 396 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MRP2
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
C {devices/lab_pin.sym} 820 220 0 0 {name=l72 lab=p3}
C {devices/lab_pin.sym} 860 190 0 1 {name=l73 lab=vcas}
C {devices/lab_pin.sym} 860 250 0 1 {name=l74 lab=c2}
C {devices/lab_pin.sym} 860 220 0 1 {name=l75 lab=vdd}
T {W 3: returns c2 to vcas as p3 falls; at -20 C its Vgs is barely above Vt} 820 256 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=MRN2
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
C {devices/lab_pin.sym} 820 360 0 0 {name=l76 lab=p3}
C {devices/lab_pin.sym} 860 330 0 1 {name=l77 lab=c2}
C {devices/lab_pin.sym} 860 390 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 860 360 0 1 {name=l79 lab=vss}
T {W 1: reset device, stops unit 2 as p3 rises} 820 396 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MRP3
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
C {devices/lab_pin.sym} 1240 220 0 0 {name=l80 lab=p0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l81 lab=vcas}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l82 lab=c3}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l83 lab=vdd}
T {W 3: returns c3 to vcas as p0 falls; at -20 C its Vgs is barely above Vt} 1240 256 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 360 0 0 {name=MRN3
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
C {devices/lab_pin.sym} 1240 360 0 0 {name=l84 lab=p0}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l85 lab=c3}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l87 lab=vss}
T {W 1: reset device, stops unit 3 as p0 rises} 1240 396 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 2 1 {name=MPB0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 660 0 0 {name=l88 lab=p0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l89 lab=pb0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l91 lab=vss}
T {W 2: slot switch, as in the true half} -20 696 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 2 1 {name=MDB0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=qb0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=db0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l94 lab=pb0}
C {devices/lab_pin.sym} 20 800 0 1 {name=l95 lab=vss}
T {W 2: data switch, as in the true half} -20 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 2 1 {name=MCB0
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 940 0 0 {name=l96 lab=c0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=xsb}
C {devices/lab_pin.sym} 20 910 0 1 {name=l98 lab=db0}
C {devices/lab_pin.sym} 20 940 0 1 {name=l99 lab=vss}
T {W 2: cascode, as in the true half} -20 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 2 1 {name=MPB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 660 0 0 {name=l100 lab=p1}
C {devices/lab_pin.sym} 440 690 0 1 {name=l101 lab=pb1}
C {devices/lab_pin.sym} 440 630 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l103 lab=vss}
T {W 2: slot switch, as in the true half} 400 696 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 2 1 {name=MDB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 800 0 0 {name=l104 lab=qb1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l105 lab=db1}
C {devices/lab_pin.sym} 440 770 0 1 {name=l106 lab=pb1}
C {devices/lab_pin.sym} 440 800 0 1 {name=l107 lab=vss}
T {W 2: data switch, as in the true half} 400 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 940 2 1 {name=MCB1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 940 0 0 {name=l108 lab=c1}
C {devices/lab_pin.sym} 440 970 0 1 {name=l109 lab=xsb}
C {devices/lab_pin.sym} 440 910 0 1 {name=l110 lab=db1}
C {devices/lab_pin.sym} 440 940 0 1 {name=l111 lab=vss}
T {W 2: cascode, as in the true half} 400 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 2 1 {name=MPB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 660 0 0 {name=l112 lab=p2}
C {devices/lab_pin.sym} 860 690 0 1 {name=l113 lab=pb2}
C {devices/lab_pin.sym} 860 630 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 860 660 0 1 {name=l115 lab=vss}
T {W 2: slot switch, as in the true half} 820 696 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 2 1 {name=MDB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 800 0 0 {name=l116 lab=qb2}
C {devices/lab_pin.sym} 860 830 0 1 {name=l117 lab=db2}
C {devices/lab_pin.sym} 860 770 0 1 {name=l118 lab=pb2}
C {devices/lab_pin.sym} 860 800 0 1 {name=l119 lab=vss}
T {W 2: data switch, as in the true half} 820 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 940 2 1 {name=MCB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 940 0 0 {name=l120 lab=c2}
C {devices/lab_pin.sym} 860 970 0 1 {name=l121 lab=xsb}
C {devices/lab_pin.sym} 860 910 0 1 {name=l122 lab=db2}
C {devices/lab_pin.sym} 860 940 0 1 {name=l123 lab=vss}
T {W 2: cascode, as in the true half} 820 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 2 1 {name=MPB3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l124 lab=p3}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l125 lab=pb3}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l127 lab=vss}
T {W 2: slot switch, as in the true half} 1240 696 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 2 1 {name=MDB3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l128 lab=qb3}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l129 lab=db3}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l130 lab=pb3}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l131 lab=vss}
T {W 2: data switch, as in the true half} 1240 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 940 2 1 {name=MCB3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 940 0 0 {name=l132 lab=c3}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l133 lab=xsb}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l134 lab=db3}
C {devices/lab_pin.sym} 1280 940 0 1 {name=l135 lab=vss}
T {W 2: cascode, as in the true half} 1240 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1180 2 1 {name=MLB
L=0.5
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
C {devices/lab_pin.sym} 400 1180 0 0 {name=l136 lab=vbp}
C {devices/lab_pin.sym} 440 1210 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 440 1150 0 1 {name=l138 lab=xsb}
C {devices/lab_pin.sym} 440 1180 0 1 {name=l139 lab=vdd}
T {W 2 L 0.5: load source, as in the true half} 400 1216 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 840 1180 0 0 {name=RLB
W=0.69
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1150 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 840 1210 0 1 {name=l141 lab=xsb}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l142 lab=vss}
T {W 0.69 L 6: load, as in the true half} 820 1216 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MAI1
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
C {devices/lab_pin.sym} 1880 100 0 0 {name=l143 lab=xs}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l144 lab=da}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l145 lab=at}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l146 lab=vss}
T {W 1: input pair, narrow so its source sits low, for headroom at ss and -20 C} 1880 136 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 440 2 1 {name=MAI2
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
C {devices/lab_pin.sym} 1880 440 0 0 {name=l147 lab=xsb}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l148 lab=db}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l149 lab=at}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l150 lab=vss}
T {W 1: input pair} 1880 476 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 270 0 0 {name=MAT
L=0.5
W=18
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
C {devices/lab_pin.sym} 2280 270 0 0 {name=l151 lab=vtail}
C {devices/lab_pin.sym} 2320 240 0 1 {name=l152 lab=at}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l154 lab=vss}
T {W 18 L 0.5: tail, nine times the tail diode, long L to match it} 2280 306 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -100 0 0 {name=MAL1
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l155 lab=da}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l157 lab=da}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l158 lab=vdd}
T {W 4.5: diode load, wide so the idle side keeps a strong gm against the cross pair and settles within a bit} 2280 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 2 1 {name=MAL2
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 2280 640 0 0 {name=l159 lab=db}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l161 lab=db}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l162 lab=vdd}
T {W 4.5: diode load, as MAL1} 2280 676 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=MAX1
L=0.15
W=0.9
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
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l163 lab=db}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l165 lab=da}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l166 lab=vdd}
T {W 0.9: cross-coupled, a fifth of the diode, gain enough at the cold corner} 2680 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 640 2 1 {name=MAX2
L=0.15
W=0.9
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
C {devices/lab_pin.sym} 2680 640 0 0 {name=l167 lab=da}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 2720 610 0 1 {name=l169 lab=db}
C {devices/lab_pin.sym} 2720 640 0 1 {name=l170 lab=vdd}
T {W 0.9: cross-coupled, a fifth of the diode, gain enough at the cold corner} 2680 676 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MBLA
L=0.5
W=3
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
C {devices/lab_pin.sym} 2680 100 0 0 {name=l171 lab=vtail}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l172 lab=da}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l174 lab=vss}
T {W 3 L 0.5: bleed, keeps the idle diode on} 2680 136 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 2 1 {name=MBLB
L=0.5
W=3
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
C {devices/lab_pin.sym} 2680 440 0 0 {name=l175 lab=vtail}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l176 lab=db}
C {devices/lab_pin.sym} 2720 410 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l178 lab=vss}
T {W 3 L 0.5: bleed} 2680 476 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -380 0 0 {name=MMA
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
C {devices/lab_pin.sym} 3080 -380 0 0 {name=l179 lab=da}
C {devices/lab_pin.sym} 3120 -410 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 3120 -350 0 1 {name=l181 lab=nda}
C {devices/lab_pin.sym} 3120 -380 0 1 {name=l182 lab=vdd}
T {W 3: copies the current of da} 3080 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=MNDA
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
C {devices/lab_pin.sym} 3080 -240 0 0 {name=l183 lab=nda}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l184 lab=nda}
C {devices/lab_pin.sym} 3120 -210 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 3120 -240 0 1 {name=l186 lab=vss}
T {W 1.5: mirror diode} 3080 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -380 0 0 {name=MOTP
L=0.15
W=6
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
C {devices/lab_pin.sym} 3480 -380 0 0 {name=l187 lab=db}
C {devices/lab_pin.sym} 3520 -410 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 3520 -350 0 1 {name=l189 lab=ot}
C {devices/lab_pin.sym} 3520 -380 0 1 {name=l190 lab=vdd}
T {W 6: pushes ot with twice the db current} 3480 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -240 0 0 {name=MOTN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -240 0 0 {name=l191 lab=nda}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l192 lab=ot}
C {devices/lab_pin.sym} 3520 -210 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 3520 -240 0 1 {name=l194 lab=vss}
T {W 3: pulls ot with twice the da current} 3480 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 940 2 1 {name=MMB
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
C {devices/lab_pin.sym} 3080 940 0 0 {name=l195 lab=db}
C {devices/lab_pin.sym} 3120 970 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 3120 910 0 1 {name=l197 lab=ndb}
C {devices/lab_pin.sym} 3120 940 0 1 {name=l198 lab=vdd}
T {W 3: copies the current of db} 3080 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 2 1 {name=MNDB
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
C {devices/lab_pin.sym} 3080 800 0 0 {name=l199 lab=ndb}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l200 lab=ndb}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 3120 800 0 1 {name=l202 lab=vss}
T {W 1.5: mirror diode} 3080 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 940 2 1 {name=MOBP
L=0.15
W=6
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
C {devices/lab_pin.sym} 3480 940 0 0 {name=l203 lab=da}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 3520 910 0 1 {name=l205 lab=ob}
C {devices/lab_pin.sym} 3520 940 0 1 {name=l206 lab=vdd}
T {W 6: pushes ob} 3480 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 2 1 {name=MOBN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l207 lab=ndb}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l208 lab=ob}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l210 lab=vss}
T {W 3: pulls ob} 3480 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -380 0 0 {name=MIPT
L=0.15
W=6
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
C {devices/lab_pin.sym} 3880 -380 0 0 {name=l211 lab=ot}
C {devices/lab_pin.sym} 3920 -410 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 3920 -350 0 1 {name=l213 lab=yt}
C {devices/lab_pin.sym} 3920 -380 0 1 {name=l214 lab=vdd}
T {W 6: inverter, PMOS twice the NMOS} 3880 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -240 0 0 {name=MINT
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -240 0 0 {name=l215 lab=ot}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l216 lab=yt}
C {devices/lab_pin.sym} 3920 -210 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 3920 -240 0 1 {name=l218 lab=vss}
T {W 3: inverter into the output stage} 3880 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4100 -300 0 0 {name=RFT
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 -330 0 1 {name=l290 lab=ot}
C {devices/lab_pin.sym} 4100 -270 0 1 {name=l291 lab=yt}
C {devices/lab_pin.sym} 4080 -300 0 0 {name=l292 lab=vss}
T {W 0.35 L 5: feedback across the inverter, bounds the swing of ot so it settles within a bit} 4080 -264 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 940 2 1 {name=MIPB
L=0.15
W=6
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
C {devices/lab_pin.sym} 3880 940 0 0 {name=l219 lab=ob}
C {devices/lab_pin.sym} 3920 970 0 1 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 3920 910 0 1 {name=l221 lab=yb}
C {devices/lab_pin.sym} 3920 940 0 1 {name=l222 lab=vdd}
T {W 6: inverter, as yt} 3880 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 800 2 1 {name=MINB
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 800 0 0 {name=l223 lab=ob}
C {devices/lab_pin.sym} 3920 830 0 1 {name=l224 lab=yb}
C {devices/lab_pin.sym} 3920 770 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 3920 800 0 1 {name=l226 lab=vss}
T {W 3: inverter, as yt} 3880 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4100 880 0 0 {name=RFB
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4100 850 0 1 {name=l293 lab=ob}
C {devices/lab_pin.sym} 4100 910 0 1 {name=l294 lab=yb}
C {devices/lab_pin.sym} 4080 880 0 0 {name=l295 lab=vss}
T {W 0.35 L 5: feedback across the inverter, as RFT} 4080 916 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -100 0 0 {name=MKPT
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
C {devices/lab_pin.sym} 4280 -100 0 0 {name=l227 lab=yb}
C {devices/lab_pin.sym} 4320 -130 0 1 {name=l228 lab=vdd}
C {devices/lab_pin.sym} 4320 -70 0 1 {name=l229 lab=yt}
C {devices/lab_pin.sym} 4320 -100 0 1 {name=l230 lab=vdd}
T {W 2: latch at a third of the inverter, yt and yb cross together} 4280 -64 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=MKNT
L=0.15
W=1.4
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
C {devices/lab_pin.sym} 4280 100 0 0 {name=l231 lab=yb}
C {devices/lab_pin.sym} 4320 70 0 1 {name=l232 lab=yt}
C {devices/lab_pin.sym} 4320 130 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 4320 100 0 1 {name=l234 lab=vss}
T {W 1.4: latch} 4280 136 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 640 2 1 {name=MKPB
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
C {devices/lab_pin.sym} 4280 640 0 0 {name=l235 lab=yt}
C {devices/lab_pin.sym} 4320 670 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 4320 610 0 1 {name=l237 lab=yb}
C {devices/lab_pin.sym} 4320 640 0 1 {name=l238 lab=vdd}
T {W 2: latch} 4280 676 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 440 2 1 {name=MKNB
L=0.15
W=1.4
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
C {devices/lab_pin.sym} 4280 440 0 0 {name=l239 lab=yt}
C {devices/lab_pin.sym} 4320 470 0 1 {name=l240 lab=yb}
C {devices/lab_pin.sym} 4320 410 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 4320 440 0 1 {name=l242 lab=vss}
T {W 1.4: latch} 4280 476 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -380 0 0 {name=MSP
L=0.15
W=10.9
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
C {devices/lab_pin.sym} 4680 -380 0 0 {name=l243 lab=yt}
C {devices/lab_pin.sym} 4720 -410 0 1 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 4720 -350 0 1 {name=l245 lab=s}
C {devices/lab_pin.sym} 4720 -380 0 1 {name=l246 lab=vdd}
T {W 10.9: output, this ratio to MSN centres the skew over the corners} 4680 -344 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -240 0 0 {name=MSN
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 4680 -240 0 0 {name=l247 lab=yt}
C {devices/lab_pin.sym} 4720 -270 0 1 {name=l248 lab=s}
C {devices/lab_pin.sym} 4720 -210 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 4720 -240 0 1 {name=l250 lab=vss}
T {W 4.5: output into 8 predrivers and 28 fF of wire} 4680 -204 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 940 2 1 {name=MSBP
L=0.15
W=10.9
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
C {devices/lab_pin.sym} 4680 940 0 0 {name=l251 lab=yb}
C {devices/lab_pin.sym} 4720 970 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 4720 910 0 1 {name=l253 lab=sb}
C {devices/lab_pin.sym} 4720 940 0 1 {name=l254 lab=vdd}
T {W 10.9: output, as s} 4680 976 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 800 2 1 {name=MSBN
L=0.15
W=4.5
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
C {devices/lab_pin.sym} 4680 800 0 0 {name=l255 lab=yb}
C {devices/lab_pin.sym} 4720 830 0 1 {name=l256 lab=sb}
C {devices/lab_pin.sym} 4720 770 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 4720 800 0 1 {name=l258 lab=vss}
T {W 4.5: output, as s} 4680 836 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=RREF
W=0.35
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l260 lab=vcas}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l261 lab=vss}
T {W 0.35 L 8: reference resistor, about 9 kohm; more unit and bias current, so edges after long runs are less late at slow} -20 1796 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1720 0 0 {name=MREFC
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 400 1720 0 0 {name=l262 lab=vcas}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l263 lab=vcas}
C {devices/lab_pin.sym} 440 1750 0 1 {name=l264 lab=rd}
C {devices/lab_pin.sym} 440 1720 0 1 {name=l265 lab=vss}
T {W 0.6: cascode replica at 0.3 of a unit} 400 1756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1860 0 0 {name=MREFD
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 400 1860 0 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l267 lab=rd}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l268 lab=rp}
C {devices/lab_pin.sym} 440 1860 0 1 {name=l269 lab=vss}
T {W 0.6: data switch replica, on} 400 1896 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2000 0 0 {name=MREFP
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 400 2000 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l271 lab=rp}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l272 lab=vss}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l273 lab=vss}
T {W 0.6: slot switch replica, on} 400 2036 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1860 0 0 {name=MBN
L=1
W=0.5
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
C {devices/lab_pin.sym} 820 1860 0 0 {name=l274 lab=vcas}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l275 lab=vbp}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l276 lab=vss}
C {devices/lab_pin.sym} 860 1860 0 1 {name=l277 lab=vss}
T {W 0.5 L 1: copies the reference into the load bias, long L for a small current} 820 1896 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1720 0 0 {name=MBP
L=0.5
W=1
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
C {devices/lab_pin.sym} 820 1720 0 0 {name=l278 lab=vbp}
C {devices/lab_pin.sym} 860 1690 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 860 1750 0 1 {name=l280 lab=vbp}
C {devices/lab_pin.sym} 860 1720 0 1 {name=l281 lab=vdd}
T {W 1 L 0.5: diode of the load sources, same L} 820 1756 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1720 0 0 {name=MTP
L=0.5
W=1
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
C {devices/lab_pin.sym} 1240 1720 0 0 {name=l282 lab=vbp}
C {devices/lab_pin.sym} 1280 1690 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1280 1750 0 1 {name=l284 lab=vtail}
C {devices/lab_pin.sym} 1280 1720 0 1 {name=l285 lab=vdd}
T {W 1 L 0.5: copies the load bias into the tail diode} 1240 1756 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1860 0 0 {name=MTN
L=0.5
W=2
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
C {devices/lab_pin.sym} 1240 1860 0 0 {name=l286 lab=vtail}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l287 lab=vtail}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l288 lab=vss}
C {devices/lab_pin.sym} 1280 1860 0 1 {name=l289 lab=vss}
T {W 2 L 0.5: tail diode, low tail drop for the amplifiers} 1240 1896 0 0 0.15 0.15 {}
