v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -30 -40 -30 0 {}
N -30 0 -30 40 {}
N 30 -40 30 0 {}
N 30 0 30 40 {}
N 0 -40 0 -15 {}
N 0 15 0 40 {}
N -200 0 -30 0 {}
N 300 -40 300 0 {}
N 300 0 300 40 {}
N 340 -10 340 0 {}
N 340 0 340 10 {}
N 30 0 120 0 {}
N 120 0 200 0 {}
N 200 0 300 0 {}
N 340 -280 340 -240 {}
N 340 -240 340 -200 {}
N 300 -250 300 -240 {}
N 300 -240 300 -230 {}
N 420 -240 420 0 {}
N 340 -240 420 -240 {}
N 150 -280 150 -240 {}
N 150 -240 150 -200 {}
N 210 -280 210 -240 {}
N 210 -240 210 -200 {}
N 180 -280 180 -255 {}
N 180 -225 180 -200 {}
N 210 -240 280 -240 {}
N 280 -240 300 -240 {}
N 120 -240 150 -240 {}
N 120 -240 120 0 {}
N 620 -40 620 0 {}
N 620 0 620 40 {}
N 680 -40 680 0 {}
N 680 0 680 40 {}
N 650 -40 650 -15 {}
N 650 15 650 40 {}
N 340 0 420 0 {}
N 420 0 500 0 {}
N 500 0 620 0 {}
N 1220 -40 1220 0 {}
N 1220 0 1220 40 {}
N 1260 -10 1260 0 {}
N 1260 0 1260 10 {}
N 680 0 760 0 {}
N 760 0 780 0 {}
N 780 0 820 0 {}
N 820 0 1220 0 {}
N 1260 0 1440 0 {}
N 960 200 960 240 {}
N 960 240 960 280 {}
N 1000 230 1000 240 {}
N 1000 240 1000 250 {}
N 820 0 820 240 {}
N 820 240 960 240 {}
N 1220 200 1220 240 {}
N 1220 240 1220 280 {}
N 1260 230 1260 240 {}
N 1260 240 1260 250 {}
N 1000 240 1080 240 {}
N 1080 240 1100 240 {}
N 1100 240 1220 240 {}
N 1260 240 1440 240 {}
N 1000 440 1000 480 {}
N 1000 480 1000 520 {}
N 960 470 960 480 {}
N 960 480 960 490 {}
N 1080 240 1080 480 {}
N 1000 480 1080 480 {}
N 810 440 810 480 {}
N 810 480 810 520 {}
N 870 440 870 480 {}
N 870 480 870 520 {}
N 840 440 840 465 {}
N 840 495 840 520 {}
N 870 480 940 480 {}
N 940 480 960 480 {}
N 780 480 810 480 {}
N 780 0 780 480 {}
N -20 560 -20 600 {}
N -20 600 -20 640 {}
N 20 590 20 600 {}
N 20 600 20 610 {}
N -200 600 -20 600 {}
N 220 560 220 600 {}
N 220 600 220 640 {}
N 260 590 260 600 {}
N 260 600 260 610 {}
N 20 600 120 600 {}
N 120 600 220 600 {}
N 260 600 380 600 {}
T {Master-slave flop, rising edge} -200 -420 0 0 0.6 0.6 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 600 0 0 {name=p2 lab=ck}
C {devices/opin.sym} 1440 0 0 0 {name=p3 lab=q}
C {devices/opin.sym} 1440 240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 800 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 840 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 1 0 {name=MNTM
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
C {sky130_fd_pr/pfet_01v8.sym} 0 60 3 0 {name=MPTM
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -15 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 15 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 0 80 0 0 {name=l4 lab=ckd}
T {W 1.5u each: pulls the master node (about 10 fF) through its inverter's threshold before ckb falls, so a falling d sets up in about 30 ps at slow} 40 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -40 0 0 {name=MPMB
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
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MNMB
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
C {devices/lab_pin.sym} 340 -70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 340 -40 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 340 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 40 0 1 {name=l8 lab=vss}
T {W 3u: drives the slave node through the slave gate} 350 -95 0 0 0.15 0.15 {}
T {W 1.5u: half the pfet} 350 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 0 0 0 {name=l9 lab=master}
C {sky130_fd_pr/pfet_01v8.sym} 320 -280 0 1 {name=MPMF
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 1 {name=MNMF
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
C {devices/lab_pin.sym} 300 -310 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l13 lab=vss}
T {W 0.42u: keeper, minimum} 170 -335 0 0 0.15 0.15 {}
T {W 0.42u: keeper, minimum} 170 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 1 0 {name=MNFM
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -180 3 0 {name=MPFM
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
C {devices/lab_pin.sym} 180 -255 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 -225 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l16 lab=ckd}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l17 lab=ckb}
T {W 0.42u each: keeper gate, minimum} 220 -340 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l18 lab=masterf}
C {sky130_fd_pr/nfet_01v8.sym} 650 -60 1 0 {name=MNTS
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
C {sky130_fd_pr/pfet_01v8.sym} 650 60 3 0 {name=MPTS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 650 -15 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 650 15 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 650 -80 0 0 {name=l21 lab=ckd}
C {devices/lab_pin.sym} 650 80 0 0 {name=l22 lab=ckb}
T {W 1.5u each: sets clock to q into the next rank} 690 -100 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l23 lab=masterb}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -40 0 0 {name=MPQ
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 40 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 1260 -70 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1260 -40 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l27 lab=vss}
T {W 2u: drives a rank or mux4 input and its wire} 1270 -95 0 0 0.15 0.15 {}
T {W 1u: half the pfet} 1270 80 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 760 0 0 0 {name=l28 lab=slave}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MPSB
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 280 0 0 {name=MNSB
L=0.15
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
C {devices/lab_pin.sym} 1000 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l32 lab=vss}
T {W 1u: keeper and qb driver input} 1010 145 0 0 0.15 0.15 {}
T {W 0.5u: half the pfet} 1010 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPQB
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=MNQB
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
C {devices/lab_pin.sym} 1260 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l36 lab=vss}
T {W 2u: matches the q driver} 1270 145 0 0 0.15 0.15 {}
T {W 1u: half the pfet} 1270 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l37 lab=slaveb}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 1 {name=MPSF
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
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 1 {name=MNSF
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
C {devices/lab_pin.sym} 960 410 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 960 440 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 960 550 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 960 520 0 0 {name=l41 lab=vss}
T {W 0.42u: keeper, minimum} 830 385 0 0 0.15 0.15 {}
T {W 0.42u: keeper, minimum} 830 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 1 0 {name=MNFS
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
C {sky130_fd_pr/pfet_01v8.sym} 840 540 3 0 {name=MPFS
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
C {devices/lab_pin.sym} 840 465 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 840 495 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 840 400 0 0 {name=l44 lab=ckb}
C {devices/lab_pin.sym} 840 560 0 0 {name=l45 lab=ckd}
T {W 0.42u each: keeper gate, minimum} 880 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 940 480 0 0 {name=l46 lab=slavef}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPCKB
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
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNCKB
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
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 640 0 1 {name=l50 lab=vss}
T {W 2u: ckb drives the wider master gate with its old edge, which keeps clock to q} 30 505 0 0 0.15 0.15 {}
T {W 1u: half the pfet} 30 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MPCKD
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
C {sky130_fd_pr/nfet_01v8.sym} 240 640 0 0 {name=MNCKD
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
C {devices/lab_pin.sym} 260 530 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 260 560 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 260 670 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 260 640 0 1 {name=l54 lab=vss}
T {W 2u: ckd follows ckb as closely as before, which sets the hold of a rising d} 270 505 0 0 0.15 0.15 {}
T {W 1u: half the pfet} 270 680 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 600 0 0 {name=l55 lab=ckb}
C {devices/lab_pin.sym} 380 600 0 1 {name=l56 lab=ckd}
C {devices/capa.sym} 520 590 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} 520 560 0 0 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 520 620 0 0 {name=l58 lab=vss}
T {wire load, ckb to four gates} 535 585 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 590 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 760 560 0 0 {name=l59 lab=ckd}
C {devices/lab_pin.sym} 760 620 0 0 {name=l60 lab=vss}
T {wire load, ckd to four gates} 775 585 0 0 0.2 0.2 {}
