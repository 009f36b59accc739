v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 10 -50 20 {}
L 4 -50 20 -60 30 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ck dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.25 0.25 {}
T {@name} 60 -70 0 0 0.2 0.2 {}
T {d} -55 -27 0 0 0.15 0.15 {}
T {ck} -45 13 0 0 0.15 0.15 {}
T {q} 45 -27 0 0 0.15 0.15 {}
T {qb} 40 13 0 0 0.15 0.15 {}
T {vdd} 5 -48 0 0 0.15 0.15 {}
T {vss} 5 35 0 0 0.15 0.15 {}
