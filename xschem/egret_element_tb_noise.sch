v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_element static noise bench: XDUT input held by VIN at the mid-transition bias vin (output at VDD/2), XLOAD + 5 fF on its output.
.noise gives the output density; ENOISE (VTRN high-passed by CHP/RHP) carries the trnoise source sized from it for the transient check.
Parameters vdd vctrl vin cload rhp chp and the corner .lib lines come from egret_taps/benches/element_jitter.py.} -100 -560 0 0 0.3 0.3 {}
C {vsource.sym} -100 -400 0 0 {name=VDD
value=\{vdd\}}
C {lab_pin.sym} -100 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 -370 0 0 {name=g2 lab=GND}
C {vsource.sym} 20 -400 0 0 {name=VCTL
value=\{vctrl\}}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {gnd.sym} 20 -370 0 0 {name=g4 lab=GND}
C {vsource.sym} 140 -400 0 0 {name=VQDD
value=0}
C {lab_pin.sym} 140 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -370 0 0 {name=l6 sig_type=std_logic lab=vdd_dut}
C {vsource.sym} 260 -400 0 0 {name=VQCTL
value=0}
C {lab_pin.sym} 260 -430 0 0 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 260 -370 0 0 {name=l8 sig_type=std_logic lab=vctrl_dut}
C {vsource.sym} -100 -150 0 0 {name=VIN
value="dc \{vin\} ac 1"}
C {lab_pin.sym} -100 -180 0 0 {name=l9 sig_type=std_logic lab=vin}
C {gnd.sym} -100 -120 0 0 {name=g10 lab=GND}
C {vcvs.sym} 100 -260 0 0 {name=ENOISE
value=1}
C {lab_pin.sym} 100 -290 0 0 {name=l11 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 100 -230 0 0 {name=l12 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 -280 0 0 {name=l13 sig_type=std_logic lab=nhp}
C {gnd.sym} 60 -240 0 0 {name=g14 lab=GND}
C {capa.sym} -50 -320 0 0 {name=CHP
m=1
value=\{chp\}}
C {lab_pin.sym} -50 -350 0 0 {name=l15 sig_type=std_logic lab=ntr}
C {lab_pin.sym} -50 -290 0 0 {name=l16 sig_type=std_logic lab=nhp}
C {res.sym} 20 -220 0 0 {name=RHP
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 20 -250 0 0 {name=l17 sig_type=std_logic lab=nhp}
C {gnd.sym} 20 -190 0 0 {name=g18 lab=GND}
C {vsource.sym} -120 -220 0 0 {name=VTRN
value=0}
C {lab_pin.sym} -120 -250 0 0 {name=l19 sig_type=std_logic lab=ntr}
C {gnd.sym} -120 -190 0 0 {name=g20 lab=GND}
C {egret_element.sym} 300 -150 0 0 {name=XDUT}
C {lab_pin.sym} 220 -150 0 0 {name=l21 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 380 -150 2 0 {name=l22 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 260 -210 0 0 {name=l23 sig_type=std_logic lab=vctrl_dut}
C {lab_pin.sym} 300 -210 0 0 {name=l24 sig_type=std_logic lab=vdd_dut}
C {gnd.sym} 300 -90 0 0 {name=g25 lab=GND}
C {egret_element.sym} 550 -150 0 0 {name=XLOAD}
C {lab_pin.sym} 470 -150 0 0 {name=l26 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 630 -150 2 0 {name=l27 sig_type=std_logic lab=ld_out}
C {lab_pin.sym} 510 -210 0 0 {name=l28 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 550 -210 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {gnd.sym} 550 -90 0 0 {name=g30 lab=GND}
C {capa.sym} 300 50 0 0 {name=CDUT_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 300 20 0 0 {name=l31 sig_type=std_logic lab=dut_out}
C {gnd.sym} 300 80 0 0 {name=g32 lab=GND}
C {capa.sym} 550 50 0 0 {name=CLD_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 550 20 0 0 {name=l33 sig_type=std_logic lab=ld_out}
C {gnd.sym} 550 80 0 0 {name=g34 lab=GND}
