v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
T {a} -36 -6 0 0 0.12 0.12 {}
L 4 40 0 60 0 {}
T {y} 36 -6 0 1 0.12 0.12 {}
L 4 -20 -40 -20 -20 {}
T {vdd} -17 -18 0 0 0.12 0.12 {}
L 4 0 40 0 20 {}
T {vss} 3 8 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -36 -16 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
