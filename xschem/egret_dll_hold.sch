v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_dll_hold: hold transmission gate vcp-vctrl and the mid-rail keeper of vcp during hold} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=vcp}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=sw_on}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=sw_onb}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=keep}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=keepb}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW_N
l=0.13u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l0 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MSW_P
l=0.13u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 2 0 {name=l4 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=sw_onb}
C {lab_pin.sym} 260 -30 2 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 260 0 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MKP1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 30 2 0 {name=l8 sig_type=std_logic lab=k1}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=k1}
C {lab_pin.sym} 500 -30 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MKP2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 30 2 0 {name=l12 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 740 -30 2 0 {name=l14 sig_type=std_logic lab=k1}
C {lab_pin.sym} 740 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MKN2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 2 0 {name=l16 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 940 0 0 0 {name=l17 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 980 30 2 0 {name=l18 sig_type=std_logic lab=k2}
C {lab_pin.sym} 980 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MKN1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l20 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1220 30 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MKSW_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 2 0 {name=l24 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=keep}
C {lab_pin.sym} 20 270 2 0 {name=l26 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 240 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MKSW_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 270 2 0 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 240 0 0 {name=l29 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 260 210 2 0 {name=l30 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 260 240 2 0 {name=l31 sig_type=std_logic lab=vdd}
