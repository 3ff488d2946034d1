v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -180 70 -180 {}
L 4 -70 180 70 180 {}
L 4 -70 -180 -70 180 {}
L 4 70 -180 70 180 {}
L 4 -90 -160 -70 -160 {}
T {in} -66 -166 0 0 0.12 0.12 {}
L 4 -90 -140 -70 -140 {}
T {vctrl} -66 -146 0 0 0.12 0.12 {}
L 4 70 -160 90 -160 {}
T {tap0} 66 -166 0 1 0.12 0.12 {}
L 4 70 -140 90 -140 {}
T {tap1} 66 -146 0 1 0.12 0.12 {}
L 4 70 -120 90 -120 {}
T {tap2} 66 -126 0 1 0.12 0.12 {}
L 4 70 -100 90 -100 {}
T {tap3} 66 -106 0 1 0.12 0.12 {}
L 4 70 -80 90 -80 {}
T {tap4} 66 -86 0 1 0.12 0.12 {}
L 4 70 -60 90 -60 {}
T {tap5} 66 -66 0 1 0.12 0.12 {}
L 4 70 -40 90 -40 {}
T {tap6} 66 -46 0 1 0.12 0.12 {}
L 4 70 -20 90 -20 {}
T {tap7} 66 -26 0 1 0.12 0.12 {}
L 4 70 0 90 0 {}
T {tap8} 66 -6 0 1 0.12 0.12 {}
L 4 70 20 90 20 {}
T {tap9} 66 14 0 1 0.12 0.12 {}
L 4 70 40 90 40 {}
T {tap10} 66 34 0 1 0.12 0.12 {}
L 4 70 60 90 60 {}
T {tap11} 66 54 0 1 0.12 0.12 {}
L 4 70 80 90 80 {}
T {tap12} 66 74 0 1 0.12 0.12 {}
L 4 70 100 90 100 {}
T {tap13} 66 94 0 1 0.12 0.12 {}
L 4 70 120 90 120 {}
T {tap14} 66 114 0 1 0.12 0.12 {}
L 4 70 140 90 140 {}
T {tap15} 66 134 0 1 0.12 0.12 {}
L 4 70 160 90 160 {}
T {tap16} 66 154 0 1 0.12 0.12 {}
L 4 -50 -200 -50 -180 {}
T {vdd} -47 -178 0 0 0.12 0.12 {}
L 4 0 200 0 180 {}
T {vss} 3 168 0 0 0.12 0.12 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=in dir=in}
B 5 -92.5 -142.5 -87.5 -137.5 {name=vctrl dir=in}
B 5 87.5 -162.5 92.5 -157.5 {name=tap0 dir=out}
B 5 87.5 -142.5 92.5 -137.5 {name=tap1 dir=out}
B 5 87.5 -122.5 92.5 -117.5 {name=tap2 dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=tap3 dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=tap4 dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=tap5 dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=tap6 dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=tap7 dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=tap8 dir=out}
B 5 87.5 17.5 92.5 22.5 {name=tap9 dir=out}
B 5 87.5 37.5 92.5 42.5 {name=tap10 dir=out}
B 5 87.5 57.5 92.5 62.5 {name=tap11 dir=out}
B 5 87.5 77.5 92.5 82.5 {name=tap12 dir=out}
B 5 87.5 97.5 92.5 102.5 {name=tap13 dir=out}
B 5 87.5 117.5 92.5 122.5 {name=tap14 dir=out}
B 5 87.5 137.5 92.5 142.5 {name=tap15 dir=out}
B 5 87.5 157.5 92.5 162.5 {name=tap16 dir=out}
B 5 -52.5 -202.5 -47.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@symname} -66 -176 0 0 0.2 0.2 {}
T {@name} -70 -210 0 0 0.2 0.2 {}
