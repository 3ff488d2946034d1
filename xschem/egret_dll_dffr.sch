v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_dll_dffr: rising-edge D flip-flop with asynchronous reset (r high: q = 0), transistor level} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=d}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=r}
C {opin.sym} -200 -180 0 0 {name=p3 lab=q}
C {opin.sym} -200 -140 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MICK_N
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l0 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MICK_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 2 0 {name=l4 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 -30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MICK2_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 2 0 {name=l8 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 500 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MICK2_P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 30 2 0 {name=l12 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 -30 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MT1_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 2 0 {name=l16 sig_type=std_logic lab=m1}
C {lab_pin.sym} 940 0 0 0 {name=l17 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 980 30 2 0 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} 980 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MT1_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l20 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1220 -30 2 0 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 1220 0 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MIRB_N
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 2 0 {name=l24 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 270 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MIRB_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 270 2 0 {name=l28 sig_type=std_logic lab=rb}
C {lab_pin.sym} 220 240 0 0 {name=l29 sig_type=std_logic lab=r}
C {lab_pin.sym} 260 210 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 240 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNM_NA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 210 2 0 {name=l32 sig_type=std_logic lab=m2}
C {lab_pin.sym} 460 240 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 270 2 0 {name=l34 sig_type=std_logic lab=NM_m}
C {lab_pin.sym} 500 240 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MNM_NB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 210 2 0 {name=l36 sig_type=std_logic lab=NM_m}
C {lab_pin.sym} 700 240 0 0 {name=l37 sig_type=std_logic lab=rb}
C {lab_pin.sym} 740 270 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MNM_PA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 2 0 {name=l40 sig_type=std_logic lab=m2}
C {lab_pin.sym} 940 240 0 0 {name=l41 sig_type=std_logic lab=m1}
C {lab_pin.sym} 980 210 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MNM_PB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l44 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1180 240 0 0 {name=l45 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1220 210 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 240 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MIFM_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=l48 sig_type=std_logic lab=m1f}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 510 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 2 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MIFM_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 510 2 0 {name=l52 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 220 480 0 0 {name=l53 sig_type=std_logic lab=m2}
C {lab_pin.sym} 260 450 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 480 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MT2_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 450 2 0 {name=l56 sig_type=std_logic lab=m1}
C {lab_pin.sym} 460 480 0 0 {name=l57 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 500 510 2 0 {name=l58 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 500 480 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MT2_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 2 0 {name=l60 sig_type=std_logic lab=m1}
C {lab_pin.sym} 700 480 0 0 {name=l61 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 450 2 0 {name=l62 sig_type=std_logic lab=m1f}
C {lab_pin.sym} 740 480 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MT3_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 2 0 {name=l64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 940 480 0 0 {name=l65 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 980 510 2 0 {name=l66 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 480 2 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MT3_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 510 2 0 {name=l68 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 480 0 0 {name=l69 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 450 2 0 {name=l70 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 480 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNS_NA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 2 0 {name=l72 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 720 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 750 2 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 2 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MNS_NB
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 690 2 0 {name=l76 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 720 0 0 {name=l77 sig_type=std_logic lab=r}
C {lab_pin.sym} 260 750 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 720 2 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 720 0 0 {name=MNS_PA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 750 2 0 {name=l80 sig_type=std_logic lab=NS_m}
C {lab_pin.sym} 460 720 0 0 {name=l81 sig_type=std_logic lab=s1}
C {lab_pin.sym} 500 690 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 720 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MNS_PB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 750 2 0 {name=l84 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 720 0 0 {name=l85 sig_type=std_logic lab=r}
C {lab_pin.sym} 740 690 2 0 {name=l86 sig_type=std_logic lab=NS_m}
C {lab_pin.sym} 740 720 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MIFS_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 690 2 0 {name=l88 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 940 720 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 750 2 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 2 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MIFS_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 750 2 0 {name=l92 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 1180 720 0 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 690 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 720 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MT4_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l96 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 960 0 0 {name=l97 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 990 2 0 {name=l98 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 20 960 2 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MT4_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 990 2 0 {name=l100 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 960 0 0 {name=l101 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 260 930 2 0 {name=l102 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 260 960 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=MIQB_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 930 2 0 {name=l104 sig_type=std_logic lab=qb}
C {lab_pin.sym} 460 960 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 990 2 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 960 2 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MIQB_P
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 990 2 0 {name=l108 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 960 0 0 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 930 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 960 2 0 {name=l111 sig_type=std_logic lab=vdd}
