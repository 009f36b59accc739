v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pulse generator} 0 -260 0 0 0.6 0.6 {}
C {devices/ipin.sym} 40 -160 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} 40 -120 0 0 {name=p2 lab=ck90}
C {devices/ipin.sym} 40 -80 0 0 {name=p3 lab=ck180}
C {devices/ipin.sym} 40 -40 0 0 {name=p4 lab=ck270}
C {devices/opin.sym} 40 0 0 0 {name=p5 lab=p0}
C {devices/opin.sym} 40 40 0 0 {name=p6 lab=p1}
C {devices/opin.sym} 40 80 0 0 {name=p7 lab=p2}
C {devices/opin.sym} 40 120 0 0 {name=p8 lab=p3}
C {devices/iopin.sym} 40 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 200 0 0 {name=p10 lab=vss}
T {Each pulse p[i] = ck(90i) and not ck(90i+90) starts on the rising edge of its own phase and ends on the rising edge of the next phase, which also starts p[i+1].} 0 280 0 0 0.3 0.3 {}
T {Both ends of a hand-over follow one edge of one clock net, so the rise and fall delays of clkbuf do not enter the overlap.} 0 320 0 0 0.3 0.3 {}
T {The end path has one inverter more than the start path; that inverter, less the stack fall, is the overlap.} 0 360 0 0 0.3 0.3 {}
T {The start phase sits next to the NAND output, so the stack below it is already discharged when the pulse starts.} 0 400 0 0 0.3 0.3 {}
T {nfet_01v8 throughout: no bench needs low-Vt devices here.} 0 440 0 0 0.3 0.3 {}
T {Slot 0: start on ck0, end on ck90} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 720 0 0 {name=MPI0
L=0.15
W=5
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
C {devices/lab_pin.sym} 80 720 0 0 {name=l1 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 120 690 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 750 0 1 {name=l3 sig_type=std_logic lab=endb0}
C {devices/lab_pin.sym} 120 720 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 5u: twice MNI, endb returns high long before the next start} 190 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 720 0 0 {name=MNI0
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
C {devices/lab_pin.sym} 540 720 0 0 {name=l5 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 580 690 0 1 {name=l6 sig_type=std_logic lab=endb0}
C {devices/lab_pin.sym} 580 750 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 720 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 2.5u: its fall delay sets most of the overlap} 650 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 720 0 0 {name=MPNA0a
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
C {devices/lab_pin.sym} 1000 720 0 0 {name=l9 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1040 690 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 750 0 1 {name=l11 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 1040 720 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W 2u: small, its edge is never timed} 1110 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MPNA0b
L=0.15
W=7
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
C {devices/lab_pin.sym} 1460 720 0 0 {name=l13 sig_type=std_logic lab=endb0}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l15 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W 7u: fast nand rise ends the pulse} 1570 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 940 0 0 {name=MNNA0a
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 80 940 0 0 {name=l17 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 120 910 0 1 {name=l18 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 120 970 0 1 {name=l19 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 120 940 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 2.35u: stack fall starts the pulse; centres the drawn overlap near 21 ps} 190 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 940 0 0 {name=MNNA0b
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 540 940 0 0 {name=l21 sig_type=std_logic lab=endb0}
C {devices/lab_pin.sym} 580 910 0 1 {name=l22 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 580 970 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 940 0 1 {name=l24 sig_type=std_logic lab=vss}
T {W 2.35u: same as the stack device above it} 650 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 940 0 0 {name=MPD0
L=0.15
W=10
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
C {devices/lab_pin.sym} 1000 940 0 0 {name=l25 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 1040 910 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l27 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1040 940 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {W 10u: p rise into two mux4 units and a reset inverter} 1110 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 940 0 0 {name=MND0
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
C {devices/lab_pin.sym} 1460 940 0 0 {name=l29 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l30 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 940 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W 3u: matched to MPD, so mux4's load moves the overlap little} 1570 920 0 0 0.2 0.2 {}
T {Slot 1: start on ck90, end on ck180} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=MPI1
L=0.15
W=5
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
C {devices/lab_pin.sym} 80 1420 0 0 {name=l33 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 120 1390 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1450 0 1 {name=l35 sig_type=std_logic lab=endb1}
C {devices/lab_pin.sym} 120 1420 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 5u: twice MNI, endb returns high long before the next start} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1420 0 0 {name=MNI1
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
C {devices/lab_pin.sym} 540 1420 0 0 {name=l37 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 580 1390 0 1 {name=l38 sig_type=std_logic lab=endb1}
C {devices/lab_pin.sym} 580 1450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1420 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W 2.5u: its fall delay sets most of the overlap} 650 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1420 0 0 {name=MPNA1a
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
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l41 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 1040 1390 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1450 0 1 {name=l43 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1040 1420 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W 2u: small, its edge is never timed} 1110 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1420 0 0 {name=MPNA1b
L=0.15
W=7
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
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l45 sig_type=std_logic lab=endb1}
C {devices/lab_pin.sym} 1500 1390 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 1450 0 1 {name=l47 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1500 1420 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W 7u: fast nand rise ends the pulse} 1570 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=MNNA1a
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 80 1640 0 0 {name=l49 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 120 1610 0 1 {name=l50 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l51 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 120 1640 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W 2.35u: stack fall starts the pulse; centres the drawn overlap near 21 ps} 190 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1640 0 0 {name=MNNA1b
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 540 1640 0 0 {name=l53 sig_type=std_logic lab=endb1}
C {devices/lab_pin.sym} 580 1610 0 1 {name=l54 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 580 1670 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2.35u: same as the stack device above it} 650 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1640 0 0 {name=MPD1
L=0.15
W=10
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
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l57 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1040 1610 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l59 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1040 1640 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W 10u: p rise into two mux4 units and a reset inverter} 1110 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1640 0 0 {name=MND1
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
C {devices/lab_pin.sym} 1460 1640 0 0 {name=l61 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1500 1610 0 1 {name=l62 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 3u: matched to MPD, so mux4's load moves the overlap little} 1570 1620 0 0 0.2 0.2 {}
T {Slot 2: start on ck180, end on ck270} 0 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2120 0 0 {name=MPI2
L=0.15
W=5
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
C {devices/lab_pin.sym} 80 2120 0 0 {name=l65 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 120 2090 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2150 0 1 {name=l67 sig_type=std_logic lab=endb2}
C {devices/lab_pin.sym} 120 2120 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 5u: twice MNI, endb returns high long before the next start} 190 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2120 0 0 {name=MNI2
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
C {devices/lab_pin.sym} 540 2120 0 0 {name=l69 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 580 2090 0 1 {name=l70 sig_type=std_logic lab=endb2}
C {devices/lab_pin.sym} 580 2150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2120 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W 2.5u: its fall delay sets most of the overlap} 650 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2120 0 0 {name=MPNA2a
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
C {devices/lab_pin.sym} 1000 2120 0 0 {name=l73 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 1040 2090 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2150 0 1 {name=l75 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1040 2120 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {W 2u: small, its edge is never timed} 1110 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2120 0 0 {name=MPNA2b
L=0.15
W=7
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
C {devices/lab_pin.sym} 1460 2120 0 0 {name=l77 sig_type=std_logic lab=endb2}
C {devices/lab_pin.sym} 1500 2090 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2150 0 1 {name=l79 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1500 2120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {W 7u: fast nand rise ends the pulse} 1570 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2340 0 0 {name=MNNA2a
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 80 2340 0 0 {name=l81 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l82 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l83 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l84 sig_type=std_logic lab=vss}
T {W 2.35u: stack fall starts the pulse; centres the drawn overlap near 21 ps} 190 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2340 0 0 {name=MNNA2b
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 540 2340 0 0 {name=l85 sig_type=std_logic lab=endb2}
C {devices/lab_pin.sym} 580 2310 0 1 {name=l86 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 580 2370 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2340 0 1 {name=l88 sig_type=std_logic lab=vss}
T {W 2.35u: same as the stack device above it} 650 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2340 0 0 {name=MPD2
L=0.15
W=10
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
C {devices/lab_pin.sym} 1000 2340 0 0 {name=l89 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1040 2310 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=l91 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1040 2340 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {W 10u: p rise into two mux4 units and a reset inverter} 1110 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2340 0 0 {name=MND2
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
C {devices/lab_pin.sym} 1460 2340 0 0 {name=l93 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 1500 2310 0 1 {name=l94 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2340 0 1 {name=l96 sig_type=std_logic lab=vss}
T {W 3u: matched to MPD, so mux4's load moves the overlap little} 1570 2320 0 0 0.2 0.2 {}
T {Slot 3: start on ck270, end on ck0} 0 2700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2820 0 0 {name=MPI3
L=0.15
W=5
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
C {devices/lab_pin.sym} 80 2820 0 0 {name=l97 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 120 2790 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2850 0 1 {name=l99 sig_type=std_logic lab=endb3}
C {devices/lab_pin.sym} 120 2820 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {W 5u: twice MNI, endb returns high long before the next start} 190 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2820 0 0 {name=MNI3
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
C {devices/lab_pin.sym} 540 2820 0 0 {name=l101 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 580 2790 0 1 {name=l102 sig_type=std_logic lab=endb3}
C {devices/lab_pin.sym} 580 2850 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2820 0 1 {name=l104 sig_type=std_logic lab=vss}
T {W 2.5u: its fall delay sets most of the overlap} 650 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2820 0 0 {name=MPNA3a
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
C {devices/lab_pin.sym} 1000 2820 0 0 {name=l105 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 1040 2790 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 2850 0 1 {name=l107 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 1040 2820 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {W 2u: small, its edge is never timed} 1110 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2820 0 0 {name=MPNA3b
L=0.15
W=7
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
C {devices/lab_pin.sym} 1460 2820 0 0 {name=l109 sig_type=std_logic lab=endb3}
C {devices/lab_pin.sym} 1500 2790 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 2850 0 1 {name=l111 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 1500 2820 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {W 7u: fast nand rise ends the pulse} 1570 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3040 0 0 {name=MNNA3a
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 80 3040 0 0 {name=l113 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 120 3010 0 1 {name=l114 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 120 3070 0 1 {name=l115 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 120 3040 0 1 {name=l116 sig_type=std_logic lab=vss}
T {W 2.35u: stack fall starts the pulse; centres the drawn overlap near 21 ps} 190 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 3040 0 0 {name=MNNA3b
L=0.15
W=2.35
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
C {devices/lab_pin.sym} 540 3040 0 0 {name=l117 sig_type=std_logic lab=endb3}
C {devices/lab_pin.sym} 580 3010 0 1 {name=l118 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 580 3070 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 3040 0 1 {name=l120 sig_type=std_logic lab=vss}
T {W 2.35u: same as the stack device above it} 650 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 3040 0 0 {name=MPD3
L=0.15
W=10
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
C {devices/lab_pin.sym} 1000 3040 0 0 {name=l121 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 1040 3010 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 3070 0 1 {name=l123 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1040 3040 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {W 10u: p rise into two mux4 units and a reset inverter} 1110 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 3040 0 0 {name=MND3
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
C {devices/lab_pin.sym} 1460 3040 0 0 {name=l125 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 1500 3010 0 1 {name=l126 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1500 3070 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 3040 0 1 {name=l128 sig_type=std_logic lab=vss}
T {W 3u: matched to MPD, so mux4's load moves the overlap little} 1570 3020 0 0 0.2 0.2 {}
