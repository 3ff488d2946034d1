v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vctrl dir=in}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {in} -75 -16 0 0 0.15 0.15 {}
T {vctrl} -75 4 0 0 0.15 0.15 {}
T {out} 75 -16 0 1 0.15 0.15 {}
T {vdd} 3 -28 0 0 0.15 0.15 {}
T {vss} 3 16 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -50 0 0 0.2 0.2 {}
