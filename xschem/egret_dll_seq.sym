v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=ref dir=in}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=cal dir=in}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=start dir=in}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbp dir=in}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=lin dir=out}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=tgt_pre dir=out}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=wrst dir=out}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=pls_b dir=out}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=run dir=out}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=sw_on dir=out}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=sw_onb dir=out}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=keep dir=out}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=keepb dir=out}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=done dir=out}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {ref} -75 -96 0 0 0.15 0.15 {}
T {cal} -75 -76 0 0 0.15 0.15 {}
T {start} -75 -56 0 0 0.15 0.15 {}
T {vbp} -75 -36 0 0 0.15 0.15 {}
T {lin} 75 -96 0 1 0.15 0.15 {}
T {tgt_pre} 75 -76 0 1 0.15 0.15 {}
T {wrst} 75 -56 0 1 0.15 0.15 {}
T {pls_b} 75 -36 0 1 0.15 0.15 {}
T {run} 75 -16 0 1 0.15 0.15 {}
T {sw_on} 75 4 0 1 0.15 0.15 {}
T {sw_onb} 75 24 0 1 0.15 0.15 {}
T {keep} 75 44 0 1 0.15 0.15 {}
T {keepb} 75 64 0 1 0.15 0.15 {}
T {done} 75 84 0 1 0.15 0.15 {}
T {vdd} 3 -108 0 0 0.15 0.15 {}
T {vss} 3 96 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -130 0 0 0.2 0.2 {}
