v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_element leakage bench: a line of 16 elements XL[15:0] and a single element XONE, input held static at vin (0 or vdd).
Each has its own supply ammeter (VQLINE, VQONE) and control ammeter (VQCLINE, VQCONE); 5 fF on every output.
Parameters vdd vctrl vin cload and the corner .lib lines come from egret_taps/benches/element_leakage.py.} -100 -560 0 0 0.3 0.3 {}
C {vsource.sym} -100 -400 0 0 {name=VDD
value=\{vdd\}}
C {lab_pin.sym} -100 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 -370 0 0 {name=g2 lab=GND}
C {vsource.sym} 20 -400 0 0 {name=VCTL
value=\{vctrl\}}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {gnd.sym} 20 -370 0 0 {name=g4 lab=GND}
C {vsource.sym} 140 -400 0 0 {name=VQLINE
value=0}
C {lab_pin.sym} 140 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -370 0 0 {name=l6 sig_type=std_logic lab=vdd_line}
C {vsource.sym} 260 -400 0 0 {name=VQCLINE
value=0}
C {lab_pin.sym} 260 -430 0 0 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 -370 0 0 {name=l8 sig_type=std_logic lab=vctrl_line}
C {vsource.sym} 380 -400 0 0 {name=VQONE
value=0}
C {lab_pin.sym} 380 -430 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -370 0 0 {name=l10 sig_type=std_logic lab=vdd_one}
C {vsource.sym} 500 -400 0 0 {name=VQCONE
value=0}
C {lab_pin.sym} 500 -430 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 -370 0 0 {name=l12 sig_type=std_logic lab=vctrl_one}
C {vsource.sym} -100 -150 0 0 {name=VIN
value=\{vin\}}
C {lab_pin.sym} -100 -180 0 0 {name=l13 sig_type=std_logic lab=vin}
C {gnd.sym} -100 -120 0 0 {name=g14 lab=GND}
C {egret_element.sym} 150 -150 0 0 {name=XL[15:0]}
C {lab_pin.sym} 70 -150 0 0 {name=l15 sig_type=std_logic lab=n[14:0],vin}
C {lab_pin.sym} 230 -150 2 0 {name=l16 sig_type=std_logic lab=n[15:0]}
C {lab_pin.sym} 110 -210 0 0 {name=l17 sig_type=std_logic lab=vctrl_line}
C {lab_pin.sym} 150 -210 0 0 {name=l18 sig_type=std_logic lab=vdd_line}
C {gnd.sym} 150 -90 0 0 {name=g19 lab=GND}
C {capa.sym} 350 -100 0 0 {name=CL[15:0]
m=1
value=\{cload\}}
C {lab_pin.sym} 350 -130 0 0 {name=l20 sig_type=std_logic lab=n[15:0]}
C {gnd.sym} 350 -70 0 0 {name=g21 lab=GND}
C {egret_element.sym} 150 50 0 0 {name=XONE}
C {lab_pin.sym} 70 50 0 0 {name=l22 sig_type=std_logic lab=vin}
C {lab_pin.sym} 230 50 2 0 {name=l23 sig_type=std_logic lab=one_out}
C {lab_pin.sym} 110 -10 0 0 {name=l24 sig_type=std_logic lab=vctrl_one}
C {lab_pin.sym} 150 -10 0 0 {name=l25 sig_type=std_logic lab=vdd_one}
C {gnd.sym} 150 110 0 0 {name=g26 lab=GND}
C {capa.sym} 350 100 0 0 {name=CONE
m=1
value=\{cload\}}
C {lab_pin.sym} 350 70 0 0 {name=l27 sig_type=std_logic lab=one_out}
C {gnd.sym} 350 130 0 0 {name=g28 lab=GND}
