v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -330 80 -330 {}
L 4 -80 330 80 330 {}
L 4 -80 -330 -80 330 {}
L 4 80 -330 80 330 {}
L 4 -100 -310 -80 -310 {}
T {b0} -76 -316 0 0 0.12 0.12 {}
L 4 -100 -290 -80 -290 {}
T {b1} -76 -296 0 0 0.12 0.12 {}
L 4 -100 -270 -80 -270 {}
T {b2} -76 -276 0 0 0.12 0.12 {}
L 4 -100 -250 -80 -250 {}
T {b3} -76 -256 0 0 0.12 0.12 {}
L 4 -100 -230 -80 -230 {}
T {clk} -76 -236 0 0 0.12 0.12 {}
L 4 80 -310 100 -310 {}
T {s0} 76 -316 0 1 0.12 0.12 {}
L 4 80 -290 100 -290 {}
T {s1} 76 -296 0 1 0.12 0.12 {}
L 4 80 -270 100 -270 {}
T {s2} 76 -276 0 1 0.12 0.12 {}
L 4 80 -250 100 -250 {}
T {s3} 76 -256 0 1 0.12 0.12 {}
L 4 80 -230 100 -230 {}
T {s4} 76 -236 0 1 0.12 0.12 {}
L 4 80 -210 100 -210 {}
T {s5} 76 -216 0 1 0.12 0.12 {}
L 4 80 -190 100 -190 {}
T {s6} 76 -196 0 1 0.12 0.12 {}
L 4 80 -170 100 -170 {}
T {s7} 76 -176 0 1 0.12 0.12 {}
L 4 80 -150 100 -150 {}
T {s8} 76 -156 0 1 0.12 0.12 {}
L 4 80 -130 100 -130 {}
T {s9} 76 -136 0 1 0.12 0.12 {}
L 4 80 -110 100 -110 {}
T {s10} 76 -116 0 1 0.12 0.12 {}
L 4 80 -90 100 -90 {}
T {s11} 76 -96 0 1 0.12 0.12 {}
L 4 80 -70 100 -70 {}
T {s12} 76 -76 0 1 0.12 0.12 {}
L 4 80 -50 100 -50 {}
T {s13} 76 -56 0 1 0.12 0.12 {}
L 4 80 -30 100 -30 {}
T {s14} 76 -36 0 1 0.12 0.12 {}
L 4 80 -10 100 -10 {}
T {s15} 76 -16 0 1 0.12 0.12 {}
L 4 80 10 100 10 {}
T {t1} 76 4 0 1 0.12 0.12 {}
L 4 80 30 100 30 {}
T {t2} 76 24 0 1 0.12 0.12 {}
L 4 80 50 100 50 {}
T {t3} 76 44 0 1 0.12 0.12 {}
L 4 80 70 100 70 {}
T {t4} 76 64 0 1 0.12 0.12 {}
L 4 80 90 100 90 {}
T {t5} 76 84 0 1 0.12 0.12 {}
L 4 80 110 100 110 {}
T {t6} 76 104 0 1 0.12 0.12 {}
L 4 80 130 100 130 {}
T {t7} 76 124 0 1 0.12 0.12 {}
L 4 80 150 100 150 {}
T {t8} 76 144 0 1 0.12 0.12 {}
L 4 80 170 100 170 {}
T {t9} 76 164 0 1 0.12 0.12 {}
L 4 80 190 100 190 {}
T {t10} 76 184 0 1 0.12 0.12 {}
L 4 80 210 100 210 {}
T {t11} 76 204 0 1 0.12 0.12 {}
L 4 80 230 100 230 {}
T {t12} 76 224 0 1 0.12 0.12 {}
L 4 80 250 100 250 {}
T {t13} 76 244 0 1 0.12 0.12 {}
L 4 80 270 100 270 {}
T {t14} 76 264 0 1 0.12 0.12 {}
L 4 80 290 100 290 {}
T {t15} 76 284 0 1 0.12 0.12 {}
L 4 80 310 100 310 {}
T {t16} 76 304 0 1 0.12 0.12 {}
L 4 -60 -350 -60 -330 {}
T {vdd} -57 -328 0 0 0.12 0.12 {}
L 4 0 350 0 330 {}
T {vss} 3 318 0 0 0.12 0.12 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=b0 dir=in}
B 5 -102.5 -292.5 -97.5 -287.5 {name=b1 dir=in}
B 5 -102.5 -272.5 -97.5 -267.5 {name=b2 dir=in}
B 5 -102.5 -252.5 -97.5 -247.5 {name=b3 dir=in}
B 5 -102.5 -232.5 -97.5 -227.5 {name=clk dir=in}
B 5 97.5 -312.5 102.5 -307.5 {name=s0 dir=out}
B 5 97.5 -292.5 102.5 -287.5 {name=s1 dir=out}
B 5 97.5 -272.5 102.5 -267.5 {name=s2 dir=out}
B 5 97.5 -252.5 102.5 -247.5 {name=s3 dir=out}
B 5 97.5 -232.5 102.5 -227.5 {name=s4 dir=out}
B 5 97.5 -212.5 102.5 -207.5 {name=s5 dir=out}
B 5 97.5 -192.5 102.5 -187.5 {name=s6 dir=out}
B 5 97.5 -172.5 102.5 -167.5 {name=s7 dir=out}
B 5 97.5 -152.5 102.5 -147.5 {name=s8 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=s9 dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=s10 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=s11 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=s12 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=s13 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=s14 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=s15 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=t1 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=t2 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=t3 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=t4 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=t5 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=t6 dir=out}
B 5 97.5 127.5 102.5 132.5 {name=t7 dir=out}
B 5 97.5 147.5 102.5 152.5 {name=t8 dir=out}
B 5 97.5 167.5 102.5 172.5 {name=t9 dir=out}
B 5 97.5 187.5 102.5 192.5 {name=t10 dir=out}
B 5 97.5 207.5 102.5 212.5 {name=t11 dir=out}
B 5 97.5 227.5 102.5 232.5 {name=t12 dir=out}
B 5 97.5 247.5 102.5 252.5 {name=t13 dir=out}
B 5 97.5 267.5 102.5 272.5 {name=t14 dir=out}
B 5 97.5 287.5 102.5 292.5 {name=t15 dir=out}
B 5 97.5 307.5 102.5 312.5 {name=t16 dir=out}
B 5 -62.5 -352.5 -57.5 -347.5 {name=vdd dir=inout}
B 5 -2.5 347.5 2.5 352.5 {name=vss dir=inout}
T {@symname} -76 -326 0 0 0.2 0.2 {}
T {@name} -80 -360 0 0 0.2 0.2 {}
