v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 -60 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vctrl dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 25 -60 0 0 0.2 0.2 {}
T {in} -55 -8 0 0 0.15 0.15 {}
T {out} 35 -8 0 0 0.15 0.15 {}
T {vctrl} -52 -36 0 0 0.15 0.15 {}
T {vdd} -8 -36 0 0 0.15 0.15 {}
T {vss} -8 25 0 0 0.15 0.15 {}
