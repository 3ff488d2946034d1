v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=up dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dn dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=csa dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=csb dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcp dir=out}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=out}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {up} -75 -46 0 0 0.15 0.15 {}
T {dn} -75 -26 0 0 0.15 0.15 {}
T {csa} -75 -6 0 0 0.15 0.15 {}
T {csb} -75 14 0 0 0.15 0.15 {}
T {en} -75 34 0 0 0.15 0.15 {}
T {vcp} 75 -46 0 1 0.15 0.15 {}
T {vbp} 75 -26 0 1 0.15 0.15 {}
T {vdd} 3 -58 0 0 0.15 0.15 {}
T {vss} 3 46 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -80 0 0 0.2 0.2 {}
