v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=r dir=in}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -75 -26 0 0 0.15 0.15 {}
T {ck} -75 -6 0 0 0.15 0.15 {}
T {r} -75 14 0 0 0.15 0.15 {}
T {q} 75 -26 0 1 0.15 0.15 {}
T {qb} 75 -6 0 1 0.15 0.15 {}
T {vdd} 3 -38 0 0 0.15 0.15 {}
T {vss} 3 26 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -60 0 0 0.2 0.2 {}
