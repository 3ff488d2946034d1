v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_dll_cp: fine + coarse charge pump, source-side switches, rppd-referenced bias enabled by en} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=up}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=dn}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=csa}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=csb}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=en}
C {opin.sym} -200 -100 0 0 {name=p5 lab=vcp}
C {opin.sym} -200 -60 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIEN_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l0 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MIEN_P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 2 0 {name=l4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 -30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MIU1F_N
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 2 0 {name=l8 sig_type=std_logic lab=up_drvf}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 500 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MIU1F_P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 30 2 0 {name=l12 sig_type=std_logic lab=up_drvf}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=up}
C {lab_pin.sym} 740 -30 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MID1F_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 2 0 {name=l16 sig_type=std_logic lab=dn_1f}
C {lab_pin.sym} 940 0 0 0 {name=l17 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 30 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MID1F_P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l20 sig_type=std_logic lab=dn_1f}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 -30 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MID2F_N
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 2 0 {name=l24 sig_type=std_logic lab=dn_drvf}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=dn_1f}
C {lab_pin.sym} 20 270 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MID2F_P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 270 2 0 {name=l28 sig_type=std_logic lab=dn_drvf}
C {lab_pin.sym} 220 240 0 0 {name=l29 sig_type=std_logic lab=dn_1f}
C {lab_pin.sym} 260 210 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 240 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNCP_NA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 210 2 0 {name=l32 sig_type=std_logic lab=up_c_b}
C {lab_pin.sym} 460 240 0 0 {name=l33 sig_type=std_logic lab=csa}
C {lab_pin.sym} 500 270 2 0 {name=l34 sig_type=std_logic lab=NCP_m}
C {lab_pin.sym} 500 240 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MNCP_NB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 210 2 0 {name=l36 sig_type=std_logic lab=NCP_m}
C {lab_pin.sym} 700 240 0 0 {name=l37 sig_type=std_logic lab=csb}
C {lab_pin.sym} 740 270 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 240 2 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MNCP_PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 270 2 0 {name=l40 sig_type=std_logic lab=up_c_b}
C {lab_pin.sym} 940 240 0 0 {name=l41 sig_type=std_logic lab=csa}
C {lab_pin.sym} 980 210 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 240 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MNCP_PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l44 sig_type=std_logic lab=up_c_b}
C {lab_pin.sym} 1180 240 0 0 {name=l45 sig_type=std_logic lab=csb}
C {lab_pin.sym} 1220 210 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 240 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MIU1C_N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=l48 sig_type=std_logic lab=up_1c}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=up_c_b}
C {lab_pin.sym} 20 510 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 2 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MIU1C_P
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 510 2 0 {name=l52 sig_type=std_logic lab=up_1c}
C {lab_pin.sym} 220 480 0 0 {name=l53 sig_type=std_logic lab=up_c_b}
C {lab_pin.sym} 260 450 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 480 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MIU2C_N
l=0.13u
w=24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 450 2 0 {name=l56 sig_type=std_logic lab=swc}
C {lab_pin.sym} 460 480 0 0 {name=l57 sig_type=std_logic lab=up_1c}
C {lab_pin.sym} 500 510 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=MIU2C_P
l=0.13u
w=48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 510 2 0 {name=l60 sig_type=std_logic lab=swc}
C {lab_pin.sym} 700 480 0 0 {name=l61 sig_type=std_logic lab=up_1c}
C {lab_pin.sym} 740 450 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 480 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNG1_NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 450 2 0 {name=l64 sig_type=std_logic lab=fm}
C {lab_pin.sym} 940 480 0 0 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 510 2 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 2 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNG1_NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 450 2 0 {name=l68 sig_type=std_logic lab=fm}
C {lab_pin.sym} 1180 480 0 0 {name=l69 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 1220 510 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 2 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MNG1_PA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 2 0 {name=l72 sig_type=std_logic lab=NG1_m}
C {lab_pin.sym} -20 720 0 0 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 690 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 720 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MNG1_PB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 750 2 0 {name=l76 sig_type=std_logic lab=fm}
C {lab_pin.sym} 220 720 0 0 {name=l77 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 260 690 2 0 {name=l78 sig_type=std_logic lab=NG1_m}
C {lab_pin.sym} 260 720 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MNG2_NA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 690 2 0 {name=l80 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 460 720 0 0 {name=l81 sig_type=std_logic lab=dn}
C {lab_pin.sym} 500 750 2 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 720 2 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNG2_NB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 690 2 0 {name=l84 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 700 720 0 0 {name=l85 sig_type=std_logic lab=fm}
C {lab_pin.sym} 740 750 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 720 2 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MNG2_PA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 2 0 {name=l88 sig_type=std_logic lab=NG2_m}
C {lab_pin.sym} 940 720 0 0 {name=l89 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 690 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 720 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MNG2_PB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 750 2 0 {name=l92 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 1180 720 0 0 {name=l93 sig_type=std_logic lab=fm}
C {lab_pin.sym} 1220 690 2 0 {name=l94 sig_type=std_logic lab=NG2_m}
C {lab_pin.sym} 1220 720 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNMD_NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 2 0 {name=l96 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} -20 960 0 0 {name=l97 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 990 2 0 {name=l98 sig_type=std_logic lab=NMD_m}
C {lab_pin.sym} 20 960 2 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=MNMD_NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 930 2 0 {name=l100 sig_type=std_logic lab=NMD_m}
C {lab_pin.sym} 220 960 0 0 {name=l101 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 260 990 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 960 2 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MNMD_PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 990 2 0 {name=l104 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} 460 960 0 0 {name=l105 sig_type=std_logic lab=up}
C {lab_pin.sym} 500 930 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 960 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MNMD_PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 990 2 0 {name=l108 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} 700 960 0 0 {name=l109 sig_type=std_logic lab=fmb}
C {lab_pin.sym} 740 930 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 960 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MIMD_N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 930 2 0 {name=l112 sig_type=std_logic lab=med_on}
C {lab_pin.sym} 940 960 0 0 {name=l113 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} 980 990 2 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 960 2 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MIMD_P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 990 2 0 {name=l116 sig_type=std_logic lab=med_on}
C {lab_pin.sym} 1180 960 0 0 {name=l117 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} 1220 930 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 960 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MTMD_N
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l120 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 1200 0 0 {name=l121 sig_type=std_logic lab=med_on}
C {lab_pin.sym} 20 1230 2 0 {name=l122 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 1200 2 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MTMD_P
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 1230 2 0 {name=l124 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 1200 0 0 {name=l125 sig_type=std_logic lab=up_drvm}
C {lab_pin.sym} 260 1170 2 0 {name=l126 sig_type=std_logic lab=cms}
C {lab_pin.sym} 260 1200 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MPPC
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1230 2 0 {name=l128 sig_type=std_logic lab=cms}
C {lab_pin.sym} 460 1200 0 0 {name=l129 sig_type=std_logic lab=med_on}
C {lab_pin.sym} 500 1170 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1200 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MCMS
l=2u
w=10u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1170 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1200 0 0 {name=l133 sig_type=std_logic lab=cms}
C {lab_pin.sym} 740 1230 2 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1200 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPEN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1230 2 0 {name=l136 sig_type=std_logic lab=ra}
C {lab_pin.sym} 940 1200 0 0 {name=l137 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 1170 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1200 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=XRB
w=2e-6
l=8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 2 0 {name=l140 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1200 1230 2 0 {name=l141 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MBN
l=1u
w=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 2 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 1440 0 0 {name=l143 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1470 2 0 {name=l144 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 20 1440 2 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=MBNSW
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 1410 2 0 {name=l146 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 220 1440 0 0 {name=l147 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 1470 2 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1440 2 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=MBNOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1410 2 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1440 0 0 {name=l151 sig_type=std_logic lab=enb}
C {lab_pin.sym} 500 1470 2 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1440 2 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=MBN2
l=1u
w=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1410 2 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 1440 0 0 {name=l155 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 1470 2 0 {name=l156 sig_type=std_logic lab=sbn2}
C {lab_pin.sym} 740 1440 2 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MBN2SW
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1410 2 0 {name=l158 sig_type=std_logic lab=sbn2}
C {lab_pin.sym} 940 1440 0 0 {name=l159 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 1470 2 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1440 2 0 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=MBP
l=0.5u
w=16u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 2 0 {name=l162 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 1440 0 0 {name=l163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1410 2 0 {name=l164 sig_type=std_logic lab=sbp}
C {lab_pin.sym} 1220 1440 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MBPSW
l=0.13u
w=4u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1710 2 0 {name=l166 sig_type=std_logic lab=sbp}
C {lab_pin.sym} -20 1680 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1650 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1680 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1680 0 0 {name=MBPOFF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 1710 2 0 {name=l170 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 1680 0 0 {name=l171 sig_type=std_logic lab=en}
C {lab_pin.sym} 260 1650 2 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1680 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1680 0 0 {name=MCBN
l=5u
w=50u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1650 2 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1680 0 0 {name=l175 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1710 2 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1680 2 0 {name=l177 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1680 0 0 {name=MCBP
l=5u
w=50u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1710 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1680 0 0 {name=l179 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 1650 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1680 2 0 {name=l181 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MPSWF
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1710 2 0 {name=l182 sig_type=std_logic lab=nuf}
C {lab_pin.sym} 940 1680 0 0 {name=l183 sig_type=std_logic lab=up_drvf}
C {lab_pin.sym} 980 1650 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1680 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1680 0 0 {name=MPSRCF
l=0.5u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1710 2 0 {name=l186 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1180 1680 0 0 {name=l187 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1650 2 0 {name=l188 sig_type=std_logic lab=nuf}
C {lab_pin.sym} 1220 1680 2 0 {name=l189 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPSWC
l=0.13u
w=4u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1950 2 0 {name=l190 sig_type=std_logic lab=nuc}
C {lab_pin.sym} -20 1920 0 0 {name=l191 sig_type=std_logic lab=swc}
C {lab_pin.sym} 20 1890 2 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1920 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1920 0 0 {name=MPSRCC
l=0.5u
w=16u
ng=1
m=60
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 1950 2 0 {name=l194 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 1920 0 0 {name=l195 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 1890 2 0 {name=l196 sig_type=std_logic lab=nuc}
C {lab_pin.sym} 260 1920 2 0 {name=l197 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1920 0 0 {name=MNSRCF
l=1u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1890 2 0 {name=l198 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 460 1920 0 0 {name=l199 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1950 2 0 {name=l200 sig_type=std_logic lab=ndf}
C {lab_pin.sym} 500 1920 2 0 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MNSWF
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1890 2 0 {name=l202 sig_type=std_logic lab=ndf}
C {lab_pin.sym} 700 1920 0 0 {name=l203 sig_type=std_logic lab=dn_drvf}
C {lab_pin.sym} 740 1950 2 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1920 2 0 {name=l205 sig_type=std_logic lab=vss}
