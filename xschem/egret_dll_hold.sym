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
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vcp dir=inout}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vctrl dir=inout}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sw_on dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sw_onb dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=keep dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=keepb dir=in}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {vcp} 75 -36 0 1 0.15 0.15 {}
T {vctrl} 75 -16 0 1 0.15 0.15 {}
T {sw_on} -75 -36 0 0 0.15 0.15 {}
T {sw_onb} -75 -16 0 0 0.15 0.15 {}
T {keep} -75 4 0 0 0.15 0.15 {}
T {keepb} -75 24 0 0 0.15 0.15 {}
T {vdd} 3 -48 0 0 0.15 0.15 {}
T {vss} 3 36 0 0 0.15 0.15 {}
T {@symname} -60 -6 0 0 0.2 0.2 {}
T {@name} 40 -70 0 0 0.2 0.2 {}
