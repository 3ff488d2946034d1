v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_dll: single-edge DLL of the 16-tap line (calibrate burst, then hold on cap_cmim)} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=ref}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=cal}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=start}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=tap16}
C {opin.sym} -200 -140 0 0 {name=p4 lab=lin}
C {opin.sym} -200 -100 0 0 {name=p5 lab=done}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p8 lab=vss}
C {egret_dll_seq.sym} 0 0 0 0 {name=XSEQ}
C {lab_pin.sym} -100 -90 0 0 {name=l0 sig_type=std_logic lab=ref}
C {lab_pin.sym} -100 -70 0 0 {name=l1 sig_type=std_logic lab=cal}
C {lab_pin.sym} -100 -50 0 0 {name=l2 sig_type=std_logic lab=start}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 -90 2 0 {name=l4 sig_type=std_logic lab=lin}
C {lab_pin.sym} 100 -70 2 0 {name=l5 sig_type=std_logic lab=tgt_pre}
C {lab_pin.sym} 100 -50 2 0 {name=l6 sig_type=std_logic lab=wrst}
C {lab_pin.sym} 100 -30 2 0 {name=l7 sig_type=std_logic lab=pls_b}
C {lab_pin.sym} 100 -10 2 0 {name=l8 sig_type=std_logic lab=run}
C {lab_pin.sym} 100 10 2 0 {name=l9 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 100 30 2 0 {name=l10 sig_type=std_logic lab=sw_onb}
C {lab_pin.sym} 100 50 2 0 {name=l11 sig_type=std_logic lab=keep}
C {lab_pin.sym} 100 70 2 0 {name=l12 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 100 90 2 0 {name=l13 sig_type=std_logic lab=done}
C {lab_pin.sym} 0 -130 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 130 2 0 {name=l15 sig_type=std_logic lab=vss}
C {egret_replica.sym} 240 0 0 0 {name=XREP}
C {lab_pin.sym} 140 -10 0 0 {name=l16 sig_type=std_logic lab=tgt_pre}
C {lab_pin.sym} 140 10 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 340 -10 2 0 {name=l18 sig_type=std_logic lab=tgt}
C {lab_pin.sym} 240 -50 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 50 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MRLN
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -30 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=tgt}
C {lab_pin.sym} 500 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MRLP
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 30 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l26 sig_type=std_logic lab=tgt}
C {lab_pin.sym} 740 -30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MRW_N
l=0.42u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l30 sig_type=std_logic lab=tgt}
C {lab_pin.sym} 980 30 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MRW_P
l=0.42u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=tgt}
C {lab_pin.sym} 1220 -30 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {egret_dll_pd.sym} 0 240 0 0 {name=XPD}
C {lab_pin.sym} -100 210 0 0 {name=l37 sig_type=std_logic lab=tgt}
C {lab_pin.sym} -100 230 0 0 {name=l38 sig_type=std_logic lab=tap16}
C {lab_pin.sym} -100 250 0 0 {name=l39 sig_type=std_logic lab=wrst}
C {lab_pin.sym} -100 270 0 0 {name=l40 sig_type=std_logic lab=pls_b}
C {lab_pin.sym} 100 210 2 0 {name=l41 sig_type=std_logic lab=up}
C {lab_pin.sym} 100 230 2 0 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 100 250 2 0 {name=l43 sig_type=std_logic lab=csa}
C {lab_pin.sym} 100 270 2 0 {name=l44 sig_type=std_logic lab=csb}
C {lab_pin.sym} 0 170 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 310 2 0 {name=l46 sig_type=std_logic lab=vss}
C {egret_dll_cp.sym} 240 240 0 0 {name=XCP}
C {lab_pin.sym} 140 200 0 0 {name=l47 sig_type=std_logic lab=up}
C {lab_pin.sym} 140 220 0 0 {name=l48 sig_type=std_logic lab=dn}
C {lab_pin.sym} 140 240 0 0 {name=l49 sig_type=std_logic lab=csa}
C {lab_pin.sym} 140 260 0 0 {name=l50 sig_type=std_logic lab=csb}
C {lab_pin.sym} 140 280 0 0 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} 340 200 2 0 {name=l52 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 340 220 2 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 160 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 320 2 0 {name=l55 sig_type=std_logic lab=vss}
C {egret_dll_hold.sym} 480 240 0 0 {name=XHOLD}
C {lab_pin.sym} 580 210 2 0 {name=l56 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 230 2 0 {name=l57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 210 0 0 {name=l58 sig_type=std_logic lab=sw_on}
C {lab_pin.sym} 380 230 0 0 {name=l59 sig_type=std_logic lab=sw_onb}
C {lab_pin.sym} 380 250 0 0 {name=l60 sig_type=std_logic lab=keep}
C {lab_pin.sym} 380 270 0 0 {name=l61 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 480 170 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 310 2 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 240 0 0 {name=XCHOLD
model=cap_cmim
w=71e-6
l=71e-6
m=8
spiceprefix=X
}
C {lab_pin.sym} 720 210 2 0 {name=l64 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 720 270 2 0 {name=l65 sig_type=std_logic lab=vss}
