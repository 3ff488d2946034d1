v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_element driven by inverters: ideal pulse vin -> inverter MI1 -> d1 -> inverter MI2 (its pull-up
starved by MSTV on vctrl, bleeder MBLD) -> dut_in -> XDUT -> dut_out -> XLOAD (the next element),
cload (5 fF) on d1, dut_in, dut_out and ld_out: the DUT's load as in egret_element_tb_chain, its
driver not an element. Parameters vdd vctrl cload t0 tedge thalf tper and the corner .lib lines
come from egret_taps/benches/element_delay.py (inv_deck).} -400 -700 0 0 0.3 0.3 {}
C {vsource.sym} -400 -300 0 0 {name=VDD
value="\{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -270 0 0 {name=l2 lab=GND}
C {vsource.sym} -280 -300 0 0 {name=VCTL
value="\{vctrl\}"}
C {lab_pin.sym} -280 -330 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {gnd.sym} -280 -270 0 0 {name=l4 lab=GND}
C {vsource.sym} -400 -100 0 0 {name=VIN
value="pulse(0 \{vdd\} \{t0\} \{tedge\} \{tedge\} \{thalf\} \{tper\})"}
C {lab_pin.sym} -400 -130 0 0 {name=l5 sig_type=std_logic lab=vin}
C {gnd.sym} -400 -70 0 0 {name=l6 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=MI1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -120 2 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} -120 -150 0 0 {name=l8 sig_type=std_logic lab=vin}
C {lab_pin.sym} -80 -180 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -150 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MI1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -30 2 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} -120 0 0 0 {name=l12 sig_type=std_logic lab=vin}
C {gnd.sym} -80 30 0 0 {name=l13 lab=GND}
C {gnd.sym} -80 0 0 0 {name=l14 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MSTV
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 2 0 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 -300 0 0 {name=l16 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 -330 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -300 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -300 0 0 {name=MBLD
l=0.22u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 -270 2 0 {name=l19 sig_type=std_logic lab=s2}
C {gnd.sym} 330 -300 0 0 {name=l20 lab=GND}
C {lab_pin.sym} 370 -330 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -300 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MI2P
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -120 2 0 {name=l23 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 180 -150 0 0 {name=l24 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -180 2 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 -150 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI2N
l=0.14u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 2 0 {name=l27 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 180 0 0 0 {name=l28 sig_type=std_logic lab=d1}
C {gnd.sym} 220 30 0 0 {name=l29 lab=GND}
C {gnd.sym} 220 0 0 0 {name=l30 lab=GND}
C {egret_element.sym} 600 -100 0 0 {name=XDUT}
C {lab_pin.sym} 520 -100 0 0 {name=l31 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 680 -100 2 0 {name=l32 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 560 -160 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 -160 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {gnd.sym} 600 -40 0 0 {name=l35 lab=GND}
C {egret_element.sym} 900 -100 0 0 {name=XLOAD}
C {lab_pin.sym} 820 -100 0 0 {name=l36 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 980 -100 2 0 {name=l37 sig_type=std_logic lab=ld_out}
C {lab_pin.sym} 860 -160 0 0 {name=l38 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 -160 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {gnd.sym} 900 -40 0 0 {name=l40 lab=GND}
C {capa.sym} 100 200 0 0 {name=CD1
m=1
value="\{cload\}"}
C {lab_pin.sym} 100 170 0 0 {name=l41 sig_type=std_logic lab=d1}
C {gnd.sym} 100 230 0 0 {name=l42 lab=GND}
C {capa.sym} 250 200 0 0 {name=CDUT_IN
m=1
value="\{cload\}"}
C {lab_pin.sym} 250 170 0 0 {name=l43 sig_type=std_logic lab=dut_in}
C {gnd.sym} 250 230 0 0 {name=l44 lab=GND}
C {capa.sym} 400 200 0 0 {name=CDUT_OUT
m=1
value="\{cload\}"}
C {lab_pin.sym} 400 170 0 0 {name=l45 sig_type=std_logic lab=dut_out}
C {gnd.sym} 400 230 0 0 {name=l46 lab=GND}
C {capa.sym} 550 200 0 0 {name=CLD_OUT
m=1
value="\{cload\}"}
C {lab_pin.sym} 550 170 0 0 {name=l47 sig_type=std_logic lab=ld_out}
C {gnd.sym} 550 230 0 0 {name=l48 lab=GND}
