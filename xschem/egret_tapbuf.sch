v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap buffer of the line: two inverters, y = a. The elements see only the first inverter's input
(the tap's route to the multiplexer hangs on the second): every element drives the same load.} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MAP
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MAN
l=0.3u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 2 0 {name=l5 sig_type=std_logic lab=ab}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 180 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MBP
l=0.2u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 30 2 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 320 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MBN
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=ab}
C {lab_pin.sym} 320 180 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 2 0 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=a}
C {opin.sym} -600 -570 0 0 {name=p1 lab=y}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=vss}
