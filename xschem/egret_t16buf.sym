v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 20 80 20 {}
L 4 -80 -20 -80 20 {}
L 4 80 -20 80 20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=in}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=y dir=out}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -75 -6 0 0 0.15 0.15 {}
T {y} 75 -6 0 1 0.15 0.15 {}
T {vdd} 3 -18 0 0 0.15 0.15 {}
T {vss} 3 6 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -40 0 0 0.2 0.2 {}
