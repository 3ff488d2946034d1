v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ref dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=cal dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=start dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbp dir=in}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=lin dir=out}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tgt_pre dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=wrst dir=out}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=run dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=sw_on dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=sw_onb dir=out}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=keep dir=out}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=keepb dir=out}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=done dir=out}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {ref} -75 -86 0 0 0.15 0.15 {}
T {cal} -75 -66 0 0 0.15 0.15 {}
T {start} -75 -46 0 0 0.15 0.15 {}
T {vbp} -75 -26 0 0 0.15 0.15 {}
T {lin} 75 -86 0 1 0.15 0.15 {}
T {tgt_pre} 75 -66 0 1 0.15 0.15 {}
T {wrst} 75 -46 0 1 0.15 0.15 {}
T {run} 75 -26 0 1 0.15 0.15 {}
T {sw_on} 75 -6 0 1 0.15 0.15 {}
T {sw_onb} 75 14 0 1 0.15 0.15 {}
T {keep} 75 34 0 1 0.15 0.15 {}
T {keepb} 75 54 0 1 0.15 0.15 {}
T {done} 75 74 0 1 0.15 0.15 {}
T {vdd} 3 -98 0 0 0.15 0.15 {}
T {vss} 3 86 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -120 0 0 0.2 0.2 {}
