v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_t16buf: end-of-line buffer of the line's tap16 for the DLL (and the DLL's own copy on its target)} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=a}
C {opin.sym} -200 -260 0 0 {name=p1 lab=y}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIA_N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l0 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MIA_P
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 30 2 0 {name=l4 sig_type=std_logic lab=ab}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 -30 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MIB_N
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 2 0 {name=l8 sig_type=std_logic lab=y}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=ab}
C {lab_pin.sym} 500 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MIB_P
l=0.13u
w=3.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 30 2 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 0 0 0 {name=l13 sig_type=std_logic lab=ab}
C {lab_pin.sym} 740 -30 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l15 sig_type=std_logic lab=vdd}
