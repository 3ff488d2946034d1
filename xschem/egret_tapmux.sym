v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -500 80 -500 {}
L 4 -80 500 80 500 {}
L 4 -80 -500 -80 500 {}
L 4 80 -500 80 500 {}
L 4 -100 -480 -80 -480 {}
T {tap0} -76 -486 0 0 0.12 0.12 {}
L 4 -100 -460 -80 -460 {}
T {tap1} -76 -466 0 0 0.12 0.12 {}
L 4 -100 -440 -80 -440 {}
T {tap2} -76 -446 0 0 0.12 0.12 {}
L 4 -100 -420 -80 -420 {}
T {tap3} -76 -426 0 0 0.12 0.12 {}
L 4 -100 -400 -80 -400 {}
T {tap4} -76 -406 0 0 0.12 0.12 {}
L 4 -100 -380 -80 -380 {}
T {tap5} -76 -386 0 0 0.12 0.12 {}
L 4 -100 -360 -80 -360 {}
T {tap6} -76 -366 0 0 0.12 0.12 {}
L 4 -100 -340 -80 -340 {}
T {tap7} -76 -346 0 0 0.12 0.12 {}
L 4 -100 -320 -80 -320 {}
T {tap8} -76 -326 0 0 0.12 0.12 {}
L 4 -100 -300 -80 -300 {}
T {tap9} -76 -306 0 0 0.12 0.12 {}
L 4 -100 -280 -80 -280 {}
T {tap10} -76 -286 0 0 0.12 0.12 {}
L 4 -100 -260 -80 -260 {}
T {tap11} -76 -266 0 0 0.12 0.12 {}
L 4 -100 -240 -80 -240 {}
T {tap12} -76 -246 0 0 0.12 0.12 {}
L 4 -100 -220 -80 -220 {}
T {tap13} -76 -226 0 0 0.12 0.12 {}
L 4 -100 -200 -80 -200 {}
T {tap14} -76 -206 0 0 0.12 0.12 {}
L 4 -100 -180 -80 -180 {}
T {tap15} -76 -186 0 0 0.12 0.12 {}
L 4 -100 -160 -80 -160 {}
T {tap16} -76 -166 0 0 0.12 0.12 {}
L 4 -100 -140 -80 -140 {}
T {s0} -76 -146 0 0 0.12 0.12 {}
L 4 -100 -120 -80 -120 {}
T {s1} -76 -126 0 0 0.12 0.12 {}
L 4 -100 -100 -80 -100 {}
T {s2} -76 -106 0 0 0.12 0.12 {}
L 4 -100 -80 -80 -80 {}
T {s3} -76 -86 0 0 0.12 0.12 {}
L 4 -100 -60 -80 -60 {}
T {s4} -76 -66 0 0 0.12 0.12 {}
L 4 -100 -40 -80 -40 {}
T {s5} -76 -46 0 0 0.12 0.12 {}
L 4 -100 -20 -80 -20 {}
T {s6} -76 -26 0 0 0.12 0.12 {}
L 4 -100 0 -80 0 {}
T {s7} -76 -6 0 0 0.12 0.12 {}
L 4 -100 20 -80 20 {}
T {s8} -76 14 0 0 0.12 0.12 {}
L 4 -100 40 -80 40 {}
T {s9} -76 34 0 0 0.12 0.12 {}
L 4 -100 60 -80 60 {}
T {s10} -76 54 0 0 0.12 0.12 {}
L 4 -100 80 -80 80 {}
T {s11} -76 74 0 0 0.12 0.12 {}
L 4 -100 100 -80 100 {}
T {s12} -76 94 0 0 0.12 0.12 {}
L 4 -100 120 -80 120 {}
T {s13} -76 114 0 0 0.12 0.12 {}
L 4 -100 140 -80 140 {}
T {s14} -76 134 0 0 0.12 0.12 {}
L 4 -100 160 -80 160 {}
T {s15} -76 154 0 0 0.12 0.12 {}
L 4 -100 180 -80 180 {}
T {t1} -76 174 0 0 0.12 0.12 {}
L 4 -100 200 -80 200 {}
T {t2} -76 194 0 0 0.12 0.12 {}
L 4 -100 220 -80 220 {}
T {t3} -76 214 0 0 0.12 0.12 {}
L 4 -100 240 -80 240 {}
T {t4} -76 234 0 0 0.12 0.12 {}
L 4 -100 260 -80 260 {}
T {t5} -76 254 0 0 0.12 0.12 {}
L 4 -100 280 -80 280 {}
T {t6} -76 274 0 0 0.12 0.12 {}
L 4 -100 300 -80 300 {}
T {t7} -76 294 0 0 0.12 0.12 {}
L 4 -100 320 -80 320 {}
T {t8} -76 314 0 0 0.12 0.12 {}
L 4 -100 340 -80 340 {}
T {t9} -76 334 0 0 0.12 0.12 {}
L 4 -100 360 -80 360 {}
T {t10} -76 354 0 0 0.12 0.12 {}
L 4 -100 380 -80 380 {}
T {t11} -76 374 0 0 0.12 0.12 {}
L 4 -100 400 -80 400 {}
T {t12} -76 394 0 0 0.12 0.12 {}
L 4 -100 420 -80 420 {}
T {t13} -76 414 0 0 0.12 0.12 {}
L 4 -100 440 -80 440 {}
T {t14} -76 434 0 0 0.12 0.12 {}
L 4 -100 460 -80 460 {}
T {t15} -76 454 0 0 0.12 0.12 {}
L 4 -100 480 -80 480 {}
T {t16} -76 474 0 0 0.12 0.12 {}
L 4 80 -480 100 -480 {}
T {out} 76 -486 0 1 0.12 0.12 {}
L 4 80 -460 100 -460 {}
T {clksw} 76 -466 0 1 0.12 0.12 {}
L 4 -60 -520 -60 -500 {}
T {vdd} -57 -498 0 0 0.12 0.12 {}
L 4 0 520 0 500 {}
T {vss} 3 488 0 0 0.12 0.12 {}
B 5 -102.5 -482.5 -97.5 -477.5 {name=tap0 dir=in}
B 5 -102.5 -462.5 -97.5 -457.5 {name=tap1 dir=in}
B 5 -102.5 -442.5 -97.5 -437.5 {name=tap2 dir=in}
B 5 -102.5 -422.5 -97.5 -417.5 {name=tap3 dir=in}
B 5 -102.5 -402.5 -97.5 -397.5 {name=tap4 dir=in}
B 5 -102.5 -382.5 -97.5 -377.5 {name=tap5 dir=in}
B 5 -102.5 -362.5 -97.5 -357.5 {name=tap6 dir=in}
B 5 -102.5 -342.5 -97.5 -337.5 {name=tap7 dir=in}
B 5 -102.5 -322.5 -97.5 -317.5 {name=tap8 dir=in}
B 5 -102.5 -302.5 -97.5 -297.5 {name=tap9 dir=in}
B 5 -102.5 -282.5 -97.5 -277.5 {name=tap10 dir=in}
B 5 -102.5 -262.5 -97.5 -257.5 {name=tap11 dir=in}
B 5 -102.5 -242.5 -97.5 -237.5 {name=tap12 dir=in}
B 5 -102.5 -222.5 -97.5 -217.5 {name=tap13 dir=in}
B 5 -102.5 -202.5 -97.5 -197.5 {name=tap14 dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=tap15 dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=tap16 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=s0 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=s1 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=s2 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=s3 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=s4 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=s5 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=s6 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=s7 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=s8 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=s9 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=s10 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=s11 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=s12 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=s13 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=s14 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=s15 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=t1 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=t2 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=t3 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=t4 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=t5 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=t6 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=t7 dir=in}
B 5 -102.5 317.5 -97.5 322.5 {name=t8 dir=in}
B 5 -102.5 337.5 -97.5 342.5 {name=t9 dir=in}
B 5 -102.5 357.5 -97.5 362.5 {name=t10 dir=in}
B 5 -102.5 377.5 -97.5 382.5 {name=t11 dir=in}
B 5 -102.5 397.5 -97.5 402.5 {name=t12 dir=in}
B 5 -102.5 417.5 -97.5 422.5 {name=t13 dir=in}
B 5 -102.5 437.5 -97.5 442.5 {name=t14 dir=in}
B 5 -102.5 457.5 -97.5 462.5 {name=t15 dir=in}
B 5 -102.5 477.5 -97.5 482.5 {name=t16 dir=in}
B 5 97.5 -482.5 102.5 -477.5 {name=out dir=out}
B 5 97.5 -462.5 102.5 -457.5 {name=clksw dir=out}
B 5 -62.5 -522.5 -57.5 -517.5 {name=vdd dir=inout}
B 5 -2.5 517.5 2.5 522.5 {name=vss dir=inout}
T {@symname} -76 -496 0 0 0.2 0.2 {}
T {@name} -80 -530 0 0 0.2 0.2 {}
