v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ref dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cal dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=start dir=in}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=done dir=out}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=b0 dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b1 dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b2 dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b3 dir=in}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ref} -75 -66 0 0 0.15 0.15 {}
T {cal} -75 -46 0 0 0.15 0.15 {}
T {start} -75 -26 0 0 0.15 0.15 {}
T {done} 75 -66 0 1 0.15 0.15 {}
T {b0} -75 -6 0 0 0.15 0.15 {}
T {b1} -75 14 0 0 0.15 0.15 {}
T {b2} -75 34 0 0 0.15 0.15 {}
T {b3} -75 54 0 0 0.15 0.15 {}
T {out} 75 -46 0 1 0.15 0.15 {}
T {vdd} 3 -78 0 0 0.15 0.15 {}
T {vss} 3 66 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -100 0 0 0.2 0.2 {}
