v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap-multiplexer cell i (pass / turn / post-turn, after the NAND-based glitch-free DCDL):
g = NAND(tap, s)   (turn: g = not tap; pass, s = 0: g = 1)
r = NAND(g, xin)   (return chain, true polarity: r_i = tap_i OR r_(i+1) in turn, r_(i+1) in pass)
xout = NAND(r, t)  (post-turn, t = 0: xout = 1 blocks everything beyond this cell)} -200 -500 0 0 0.3 0.3 {}
C {egret_tm_nand2.sym} 0 0 0 0 {name=XG}
C {lab_pin.sym} -60 -10 0 0 {name=l1 sig_type=std_logic lab=tap}
C {lab_pin.sym} -60 10 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} 60 -10 2 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} -20 -50 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 50 0 0 {name=l5 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 250 0 0 0 {name=XR}
C {lab_pin.sym} 190 -10 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 190 10 0 0 {name=l7 sig_type=std_logic lab=xin}
C {lab_pin.sym} 310 -10 2 0 {name=l8 sig_type=std_logic lab=r}
C {lab_pin.sym} 230 -50 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 500 0 0 0 {name=XX}
C {lab_pin.sym} 440 -10 0 0 {name=l11 sig_type=std_logic lab=r}
C {lab_pin.sym} 440 10 0 0 {name=l12 sig_type=std_logic lab=t}
C {lab_pin.sym} 560 -10 2 0 {name=l13 sig_type=std_logic lab=xout}
C {lab_pin.sym} 480 -50 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 50 0 0 {name=l15 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=tap}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=s}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=t}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=xin}
C {opin.sym} -600 -480 0 0 {name=p4 lab=r}
C {opin.sym} -600 -450 0 0 {name=p5 lab=xout}
C {opin.sym} -600 -420 0 0 {name=p6 lab=g}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=vss}
