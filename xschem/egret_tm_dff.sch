v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DFF, positive edge: local clock inverters (ckb, ck); master latch transparent while clk = 0 (TG1 d->m1, inverter m1->m2, weak feedback m2->m3->TG2->m1); slave transparent while clk = 1 (TG3 m2->s1, inverter s1->q, weak feedback q->qb->TG4->s1). q = d sampled at the rising clk edge.} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCK1P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MCK1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 2 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 180 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCK2P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 2 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MCK2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 2 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 180 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MTG1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 120 2 0 {name=l17 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 150 0 0 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 180 2 0 {name=l19 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 150 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MTG1P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 2 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -30 2 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 620 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MI1P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 2 0 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 -30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 120 2 0 {name=l29 sig_type=std_logic lab=m2}
C {lab_pin.sym} 880 150 0 0 {name=l30 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 180 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 150 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI2P
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l33 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 -30 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MI2N
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 120 2 0 {name=l37 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1180 150 0 0 {name=l38 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 180 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MTG2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 120 2 0 {name=l41 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1480 150 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 180 2 0 {name=l43 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 150 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MTG2P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 2 0 {name=l45 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1520 -30 2 0 {name=l47 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1520 0 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MTG3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 120 2 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 150 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 180 2 0 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1820 150 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MTG3P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 2 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 -30 2 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1820 0 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MI3P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 2 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 0 0 0 {name=l58 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 -30 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MI3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 120 2 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 150 0 0 {name=l62 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 180 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 150 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MI4P
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 30 2 0 {name=l65 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 0 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 -30 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MI4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 120 2 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 150 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 180 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 150 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MTG4N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 120 2 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2680 150 0 0 {name=l74 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2720 180 2 0 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2720 150 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MTG4P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 30 2 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2680 0 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2720 -30 2 0 {name=l79 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2720 0 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=d}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -540 0 0 {name=p2 lab=q}
C {opin.sym} -600 -510 0 0 {name=p3 lab=qb}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=vss}
