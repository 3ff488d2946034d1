v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 50 -30 50 30 {}
L 4 -70 -10 -50 -10 {}
T {d} -46 -16 0 0 0.12 0.12 {}
L 4 -70 10 -50 10 {}
T {clk} -46 4 0 0 0.12 0.12 {}
L 4 50 -10 70 -10 {}
T {q} 46 -16 0 1 0.12 0.12 {}
L 4 50 10 70 10 {}
T {qb} 46 4 0 1 0.12 0.12 {}
L 4 -30 -50 -30 -30 {}
T {vdd} -27 -28 0 0 0.12 0.12 {}
L 4 0 50 0 30 {}
T {vss} 3 18 0 0 0.12 0.12 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=d dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=clk dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=q dir=out}
B 5 67.5 7.5 72.5 12.5 {name=qb dir=out}
B 5 -32.5 -52.5 -27.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -46 -26 0 0 0.2 0.2 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
