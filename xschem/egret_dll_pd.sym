v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tgt dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tap16 dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=wrst dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pls_b dir=in}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=up dir=out}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=dn dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=csa dir=out}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=csb dir=out}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {tgt} -75 -36 0 0 0.15 0.15 {}
T {tap16} -75 -16 0 0 0.15 0.15 {}
T {wrst} -75 4 0 0 0.15 0.15 {}
T {pls_b} -75 24 0 0 0.15 0.15 {}
T {up} 75 -36 0 1 0.15 0.15 {}
T {dn} 75 -16 0 1 0.15 0.15 {}
T {csa} 75 4 0 1 0.15 0.15 {}
T {csb} 75 24 0 1 0.15 0.15 {}
T {vdd} 3 -48 0 0 0.15 0.15 {}
T {vss} 3 36 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -70 0 0 0.2 0.2 {}
