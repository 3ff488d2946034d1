v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_replica: the DLL's target path, a copy of the line's input end (two elements, one tap buffer)} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -300 0 0 {name=p0 lab=in}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 -220 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=vss}
C {egret_element.sym} 0 0 0 0 {name=XR0}
C {lab_pin.sym} -80 0 0 0 {name=l0 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 0 2 0 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -40 -60 0 0 {name=l2 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -60 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 2 0 {name=l4 sig_type=std_logic lab=vss}
C {egret_element.sym} 240 0 0 0 {name=XR1}
C {lab_pin.sym} 160 0 0 0 {name=l5 sig_type=std_logic lab=n0}
C {lab_pin.sym} 320 0 2 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 -60 0 0 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 240 -60 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 60 2 0 {name=l9 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 480 0 0 0 {name=XTB0}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=n0}
C {lab_pin.sym} 540 0 2 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 460 -40 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 40 2 0 {name=l13 sig_type=std_logic lab=vss}
