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
B 5 -102.5 -22.5 -97.5 -17.5 {name=tgt dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap16 dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=wrst dir=in}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=up dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=up_c_b dir=out}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {tgt} -75 -26 0 0 0.15 0.15 {}
T {tap16} -75 -6 0 0 0.15 0.15 {}
T {wrst} -75 14 0 0 0.15 0.15 {}
T {up} 75 -26 0 1 0.15 0.15 {}
T {dn} 75 -6 0 1 0.15 0.15 {}
T {up_c_b} 75 14 0 1 0.15 0.15 {}
T {vdd} 3 -38 0 0 0.15 0.15 {}
T {vss} 3 26 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -60 0 0 0.2 0.2 {}
