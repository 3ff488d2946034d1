v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_element chain bench: ideal pulse -> X1 -> X2 -> XDUT -> XLOAD, 5 fF (cload) on every element output.
XDUT has its own supply and control ammeters (VQDD, VQCTL); ENOISE repeats VTRN (0 V here) high-passed by CHP/RHP in series with the DUT input: the jitter bench makes VTRN a trnoise source.
Parameters vdd vctrl cload t0 tedge thalf tper rhp chp and the corner .lib lines come from egret_taps/benches (one deck per corner).} -100 -560 0 0 0.3 0.3 {}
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
value="pulse(0 \{vdd\} \{t0\} \{tedge\} \{tedge\} \{thalf\} \{tper\})"}
C {lab_pin.sym} -100 -180 0 0 {name=l9 sig_type=std_logic lab=vin}
C {gnd.sym} -100 -120 0 0 {name=g10 lab=GND}
C {egret_element.sym} 100 -150 0 0 {name=X1}
C {lab_pin.sym} 20 -150 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 -150 2 0 {name=l12 sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 -210 0 0 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 -210 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 -90 0 0 {name=g15 lab=GND}
C {egret_element.sym} 350 -150 0 0 {name=X2}
C {lab_pin.sym} 270 -150 0 0 {name=l16 sig_type=std_logic lab=d1}
C {lab_pin.sym} 430 -150 2 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 310 -210 0 0 {name=l18 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 350 -210 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {gnd.sym} 350 -90 0 0 {name=g20 lab=GND}
C {vcvs.sym} 520 -260 0 0 {name=ENOISE
value=1}
C {lab_pin.sym} 520 -290 0 0 {name=l21 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 520 -230 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 480 -280 0 0 {name=l23 sig_type=std_logic lab=nhp}
C {gnd.sym} 480 -240 0 0 {name=g24 lab=GND}
C {capa.sym} 370 -320 0 0 {name=CHP
m=1
value=\{chp\}}
C {lab_pin.sym} 370 -350 0 0 {name=l25 sig_type=std_logic lab=ntr}
C {lab_pin.sym} 370 -290 0 0 {name=l26 sig_type=std_logic lab=nhp}
C {res.sym} 440 -220 0 0 {name=RHP
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 440 -250 0 0 {name=l27 sig_type=std_logic lab=nhp}
C {gnd.sym} 440 -190 0 0 {name=g28 lab=GND}
C {vsource.sym} 300 -220 0 0 {name=VTRN
value=0}
C {lab_pin.sym} 300 -250 0 0 {name=l29 sig_type=std_logic lab=ntr}
C {gnd.sym} 300 -190 0 0 {name=g30 lab=GND}
C {egret_element.sym} 700 -150 0 0 {name=XDUT}
C {lab_pin.sym} 620 -150 0 0 {name=l31 sig_type=std_logic lab=dut_in}
C {lab_pin.sym} 780 -150 2 0 {name=l32 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 660 -210 0 0 {name=l33 sig_type=std_logic lab=vctrl_dut}
C {lab_pin.sym} 700 -210 0 0 {name=l34 sig_type=std_logic lab=vdd_dut}
C {gnd.sym} 700 -90 0 0 {name=g35 lab=GND}
C {egret_element.sym} 950 -150 0 0 {name=XLOAD}
C {lab_pin.sym} 870 -150 0 0 {name=l36 sig_type=std_logic lab=dut_out}
C {lab_pin.sym} 1030 -150 2 0 {name=l37 sig_type=std_logic lab=ld_out}
C {lab_pin.sym} 910 -210 0 0 {name=l38 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 950 -210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {gnd.sym} 950 -90 0 0 {name=g40 lab=GND}
C {capa.sym} 100 50 0 0 {name=CD1
m=1
value=\{cload\}}
C {lab_pin.sym} 100 20 0 0 {name=l41 sig_type=std_logic lab=d1}
C {gnd.sym} 100 80 0 0 {name=g42 lab=GND}
C {capa.sym} 350 50 0 0 {name=CD2
m=1
value=\{cload\}}
C {lab_pin.sym} 350 20 0 0 {name=l43 sig_type=std_logic lab=d2}
C {gnd.sym} 350 80 0 0 {name=g44 lab=GND}
C {capa.sym} 600 50 0 0 {name=CDUT_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 600 20 0 0 {name=l45 sig_type=std_logic lab=dut_out}
C {gnd.sym} 600 80 0 0 {name=g46 lab=GND}
C {capa.sym} 850 50 0 0 {name=CLD_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 850 20 0 0 {name=l47 sig_type=std_logic lab=ld_out}
C {gnd.sym} 850 80 0 0 {name=g48 lab=GND}
