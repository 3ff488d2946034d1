v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
T {a} -36 -16 0 0 0.12 0.12 {}
L 4 -60 10 -40 10 {}
T {b} -36 4 0 0 0.12 0.12 {}
L 4 40 -10 60 -10 {}
T {y} 36 -16 0 1 0.12 0.12 {}
L 4 -20 -50 -20 -30 {}
T {vdd} -17 -28 0 0 0.12 0.12 {}
L 4 0 50 0 30 {}
T {vss} 3 18 0 0 0.12 0.12 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=b dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=y dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -36 -26 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
