v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
T {tap} -56 -36 0 0 0.12 0.12 {}
L 4 -80 -10 -60 -10 {}
T {s} -56 -16 0 0 0.12 0.12 {}
L 4 -80 10 -60 10 {}
T {t} -56 4 0 0 0.12 0.12 {}
L 4 -80 30 -60 30 {}
T {xin} -56 24 0 0 0.12 0.12 {}
L 4 60 -30 80 -30 {}
T {r} 56 -36 0 1 0.12 0.12 {}
L 4 60 -10 80 -10 {}
T {xout} 56 -16 0 1 0.12 0.12 {}
L 4 60 10 80 10 {}
T {g} 56 4 0 1 0.12 0.12 {}
L 4 -40 -70 -40 -50 {}
T {vdd} -37 -48 0 0 0.12 0.12 {}
L 4 0 70 0 50 {}
T {vss} 3 38 0 0 0.12 0.12 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=tap dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=s dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=t dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=xin dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=r dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=xout dir=out}
B 5 77.5 7.5 82.5 12.5 {name=g dir=out}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -56 -46 0 0 0.2 0.2 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
