v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_element jitter bench: ideal pulse -> X1 -> X2 -> d2 -> four DUT slots; 5 fF (cload) on every element output.
Slot k: EBUFk copies d2 (a control input: it draws no current from d2) and ENOISEk adds VTRNk high-passed by CHPk/RHPk, so dut_ink = v(d2) + v(nhpk); XDUTk drives XLOADk.
The replica XREP (+ XREPLD) loads d2 as the DUT does in the chain bench (egret_element_tb_chain), where the source in series with the DUT input kicked d2, the delay's trigger node.
Four slots give four independent edges per input edge (each VTRNk its own source) for twice the devices of one.
Parameters vdd vctrl cload t0 tedge thalf tper rhp chp come from egret_taps/benches/element_jitter.py (one deck per corner and case).} -100 -620 0 0 0.3 0.3 {}
C {vsource.sym} -100 -400 0 0 {name=VDD
value=\{vdd\}}
C {lab_pin.sym} -100 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -100 -370 0 0 {name=l2 lab=GND}
C {vsource.sym} 20 -400 0 0 {name=VCTL
value=\{vctrl\}}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {gnd.sym} 20 -370 0 0 {name=l4 lab=GND}
C {vsource.sym} -100 -150 0 0 {name=VIN
value="pulse(0 \{vdd\} \{t0\} \{tedge\} \{tedge\} \{thalf\} \{tper\})"}
C {lab_pin.sym} -100 -180 0 0 {name=l5 sig_type=std_logic lab=vin}
C {gnd.sym} -100 -120 0 0 {name=l6 lab=GND}
C {egret_element.sym} 100 -150 0 0 {name=X1}
C {lab_pin.sym} 20 -150 0 0 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 -150 2 0 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 -210 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 -210 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 -90 0 0 {name=l11 lab=GND}
C {egret_element.sym} 350 -150 0 0 {name=X2}
C {lab_pin.sym} 270 -150 0 0 {name=l12 sig_type=std_logic lab=d1}
C {lab_pin.sym} 430 -150 2 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 310 -210 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 350 -210 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {gnd.sym} 350 -90 0 0 {name=l16 lab=GND}
C {capa.sym} 100 50 0 0 {name=CD1
m=1
value=\{cload\}}
C {lab_pin.sym} 100 20 0 0 {name=l17 sig_type=std_logic lab=d1}
C {gnd.sym} 100 80 0 0 {name=l18 lab=GND}
C {capa.sym} 350 50 0 0 {name=CD2
m=1
value=\{cload\}}
C {lab_pin.sym} 350 20 0 0 {name=l19 sig_type=std_logic lab=d2}
C {gnd.sym} 350 80 0 0 {name=l20 lab=GND}
C {egret_element.sym} 100 250 0 0 {name=XREP}
C {lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 250 2 0 {name=l22 sig_type=std_logic lab=rep_out}
C {lab_pin.sym} 60 190 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 190 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 310 0 0 {name=l25 lab=GND}
C {egret_element.sym} 350 250 0 0 {name=XREPLD}
C {lab_pin.sym} 270 250 0 0 {name=l26 sig_type=std_logic lab=rep_out}
C {lab_pin.sym} 430 250 2 0 {name=l27 sig_type=std_logic lab=rep_ld}
C {lab_pin.sym} 310 190 0 0 {name=l28 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 350 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {gnd.sym} 350 310 0 0 {name=l30 lab=GND}
C {capa.sym} 100 450 0 0 {name=CREP_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 100 420 0 0 {name=l31 sig_type=std_logic lab=rep_out}
C {gnd.sym} 100 480 0 0 {name=l32 lab=GND}
C {capa.sym} 350 450 0 0 {name=CREPLD_OUT
m=1
value=\{cload\}}
C {lab_pin.sym} 350 420 0 0 {name=l33 sig_type=std_logic lab=rep_ld}
C {gnd.sym} 350 480 0 0 {name=l34 lab=GND}
C {vsource.sym} 700 -300 0 0 {name=VTRN1
value=0}
C {lab_pin.sym} 700 -330 0 0 {name=l35 sig_type=std_logic lab=ntr1}
C {gnd.sym} 700 -270 0 0 {name=l36 lab=GND}
C {capa.sym} 800 -380 0 0 {name=CHP1
m=1
value=\{chp\}}
C {lab_pin.sym} 800 -410 0 0 {name=l37 sig_type=std_logic lab=ntr1}
C {lab_pin.sym} 800 -350 0 0 {name=l38 sig_type=std_logic lab=nhp1}
C {res.sym} 880 -300 0 0 {name=RHP1
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 880 -330 0 0 {name=l39 sig_type=std_logic lab=nhp1}
C {gnd.sym} 880 -270 0 0 {name=l40 lab=GND}
C {vcvs.sym} 1020 -300 0 0 {name=ENOISE1
value=1}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 sig_type=std_logic lab=nsum1}
C {gnd.sym} 1020 -270 0 0 {name=l42 lab=GND}
C {lab_pin.sym} 980 -320 0 0 {name=l43 sig_type=std_logic lab=nhp1}
C {gnd.sym} 980 -280 0 0 {name=l44 lab=GND}
C {vcvs.sym} 1160 -380 0 0 {name=EBUF1
value=1}
C {lab_pin.sym} 1160 -410 0 0 {name=l45 sig_type=std_logic lab=dut_in1}
C {lab_pin.sym} 1160 -350 0 0 {name=l46 sig_type=std_logic lab=nsum1}
C {lab_pin.sym} 1120 -400 0 0 {name=l47 sig_type=std_logic lab=d2}
C {gnd.sym} 1120 -360 0 0 {name=l48 lab=GND}
C {egret_element.sym} 1350 -300 0 0 {name=XDUT1}
C {lab_pin.sym} 1270 -300 0 0 {name=l49 sig_type=std_logic lab=dut_in1}
C {lab_pin.sym} 1430 -300 2 0 {name=l50 sig_type=std_logic lab=dut_out1}
C {lab_pin.sym} 1310 -360 0 0 {name=l51 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1350 -360 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {gnd.sym} 1350 -240 0 0 {name=l53 lab=GND}
C {egret_element.sym} 1600 -300 0 0 {name=XLOAD1}
C {lab_pin.sym} 1520 -300 0 0 {name=l54 sig_type=std_logic lab=dut_out1}
C {lab_pin.sym} 1680 -300 2 0 {name=l55 sig_type=std_logic lab=ld_out1}
C {lab_pin.sym} 1560 -360 0 0 {name=l56 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 -360 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {gnd.sym} 1600 -240 0 0 {name=l58 lab=GND}
C {capa.sym} 1350 -140 0 0 {name=CDUT_OUT1
m=1
value=\{cload\}}
C {lab_pin.sym} 1350 -170 0 0 {name=l59 sig_type=std_logic lab=dut_out1}
C {gnd.sym} 1350 -110 0 0 {name=l60 lab=GND}
C {capa.sym} 1600 -140 0 0 {name=CLD_OUT1
m=1
value=\{cload\}}
C {lab_pin.sym} 1600 -170 0 0 {name=l61 sig_type=std_logic lab=ld_out1}
C {gnd.sym} 1600 -110 0 0 {name=l62 lab=GND}
C {vsource.sym} 700 50 0 0 {name=VTRN2
value=0}
C {lab_pin.sym} 700 20 0 0 {name=l63 sig_type=std_logic lab=ntr2}
C {gnd.sym} 700 80 0 0 {name=l64 lab=GND}
C {capa.sym} 800 -30 0 0 {name=CHP2
m=1
value=\{chp\}}
C {lab_pin.sym} 800 -60 0 0 {name=l65 sig_type=std_logic lab=ntr2}
C {lab_pin.sym} 800 0 0 0 {name=l66 sig_type=std_logic lab=nhp2}
C {res.sym} 880 50 0 0 {name=RHP2
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 880 20 0 0 {name=l67 sig_type=std_logic lab=nhp2}
C {gnd.sym} 880 80 0 0 {name=l68 lab=GND}
C {vcvs.sym} 1020 50 0 0 {name=ENOISE2
value=1}
C {lab_pin.sym} 1020 20 0 0 {name=l69 sig_type=std_logic lab=nsum2}
C {gnd.sym} 1020 80 0 0 {name=l70 lab=GND}
C {lab_pin.sym} 980 30 0 0 {name=l71 sig_type=std_logic lab=nhp2}
C {gnd.sym} 980 70 0 0 {name=l72 lab=GND}
C {vcvs.sym} 1160 -30 0 0 {name=EBUF2
value=1}
C {lab_pin.sym} 1160 -60 0 0 {name=l73 sig_type=std_logic lab=dut_in2}
C {lab_pin.sym} 1160 0 0 0 {name=l74 sig_type=std_logic lab=nsum2}
C {lab_pin.sym} 1120 -50 0 0 {name=l75 sig_type=std_logic lab=d2}
C {gnd.sym} 1120 -10 0 0 {name=l76 lab=GND}
C {egret_element.sym} 1350 50 0 0 {name=XDUT2}
C {lab_pin.sym} 1270 50 0 0 {name=l77 sig_type=std_logic lab=dut_in2}
C {lab_pin.sym} 1430 50 2 0 {name=l78 sig_type=std_logic lab=dut_out2}
C {lab_pin.sym} 1310 -10 0 0 {name=l79 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1350 -10 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {gnd.sym} 1350 110 0 0 {name=l81 lab=GND}
C {egret_element.sym} 1600 50 0 0 {name=XLOAD2}
C {lab_pin.sym} 1520 50 0 0 {name=l82 sig_type=std_logic lab=dut_out2}
C {lab_pin.sym} 1680 50 2 0 {name=l83 sig_type=std_logic lab=ld_out2}
C {lab_pin.sym} 1560 -10 0 0 {name=l84 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 -10 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {gnd.sym} 1600 110 0 0 {name=l86 lab=GND}
C {capa.sym} 1350 210 0 0 {name=CDUT_OUT2
m=1
value=\{cload\}}
C {lab_pin.sym} 1350 180 0 0 {name=l87 sig_type=std_logic lab=dut_out2}
C {gnd.sym} 1350 240 0 0 {name=l88 lab=GND}
C {capa.sym} 1600 210 0 0 {name=CLD_OUT2
m=1
value=\{cload\}}
C {lab_pin.sym} 1600 180 0 0 {name=l89 sig_type=std_logic lab=ld_out2}
C {gnd.sym} 1600 240 0 0 {name=l90 lab=GND}
C {vsource.sym} 700 400 0 0 {name=VTRN3
value=0}
C {lab_pin.sym} 700 370 0 0 {name=l91 sig_type=std_logic lab=ntr3}
C {gnd.sym} 700 430 0 0 {name=l92 lab=GND}
C {capa.sym} 800 320 0 0 {name=CHP3
m=1
value=\{chp\}}
C {lab_pin.sym} 800 290 0 0 {name=l93 sig_type=std_logic lab=ntr3}
C {lab_pin.sym} 800 350 0 0 {name=l94 sig_type=std_logic lab=nhp3}
C {res.sym} 880 400 0 0 {name=RHP3
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 880 370 0 0 {name=l95 sig_type=std_logic lab=nhp3}
C {gnd.sym} 880 430 0 0 {name=l96 lab=GND}
C {vcvs.sym} 1020 400 0 0 {name=ENOISE3
value=1}
C {lab_pin.sym} 1020 370 0 0 {name=l97 sig_type=std_logic lab=nsum3}
C {gnd.sym} 1020 430 0 0 {name=l98 lab=GND}
C {lab_pin.sym} 980 380 0 0 {name=l99 sig_type=std_logic lab=nhp3}
C {gnd.sym} 980 420 0 0 {name=l100 lab=GND}
C {vcvs.sym} 1160 320 0 0 {name=EBUF3
value=1}
C {lab_pin.sym} 1160 290 0 0 {name=l101 sig_type=std_logic lab=dut_in3}
C {lab_pin.sym} 1160 350 0 0 {name=l102 sig_type=std_logic lab=nsum3}
C {lab_pin.sym} 1120 300 0 0 {name=l103 sig_type=std_logic lab=d2}
C {gnd.sym} 1120 340 0 0 {name=l104 lab=GND}
C {egret_element.sym} 1350 400 0 0 {name=XDUT3}
C {lab_pin.sym} 1270 400 0 0 {name=l105 sig_type=std_logic lab=dut_in3}
C {lab_pin.sym} 1430 400 2 0 {name=l106 sig_type=std_logic lab=dut_out3}
C {lab_pin.sym} 1310 340 0 0 {name=l107 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1350 340 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {gnd.sym} 1350 460 0 0 {name=l109 lab=GND}
C {egret_element.sym} 1600 400 0 0 {name=XLOAD3}
C {lab_pin.sym} 1520 400 0 0 {name=l110 sig_type=std_logic lab=dut_out3}
C {lab_pin.sym} 1680 400 2 0 {name=l111 sig_type=std_logic lab=ld_out3}
C {lab_pin.sym} 1560 340 0 0 {name=l112 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 340 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {gnd.sym} 1600 460 0 0 {name=l114 lab=GND}
C {capa.sym} 1350 560 0 0 {name=CDUT_OUT3
m=1
value=\{cload\}}
C {lab_pin.sym} 1350 530 0 0 {name=l115 sig_type=std_logic lab=dut_out3}
C {gnd.sym} 1350 590 0 0 {name=l116 lab=GND}
C {capa.sym} 1600 560 0 0 {name=CLD_OUT3
m=1
value=\{cload\}}
C {lab_pin.sym} 1600 530 0 0 {name=l117 sig_type=std_logic lab=ld_out3}
C {gnd.sym} 1600 590 0 0 {name=l118 lab=GND}
C {vsource.sym} 700 750 0 0 {name=VTRN4
value=0}
C {lab_pin.sym} 700 720 0 0 {name=l119 sig_type=std_logic lab=ntr4}
C {gnd.sym} 700 780 0 0 {name=l120 lab=GND}
C {capa.sym} 800 670 0 0 {name=CHP4
m=1
value=\{chp\}}
C {lab_pin.sym} 800 640 0 0 {name=l121 sig_type=std_logic lab=ntr4}
C {lab_pin.sym} 800 700 0 0 {name=l122 sig_type=std_logic lab=nhp4}
C {res.sym} 880 750 0 0 {name=RHP4
m=1
value="\{rhp\} noisy=0"}
C {lab_pin.sym} 880 720 0 0 {name=l123 sig_type=std_logic lab=nhp4}
C {gnd.sym} 880 780 0 0 {name=l124 lab=GND}
C {vcvs.sym} 1020 750 0 0 {name=ENOISE4
value=1}
C {lab_pin.sym} 1020 720 0 0 {name=l125 sig_type=std_logic lab=nsum4}
C {gnd.sym} 1020 780 0 0 {name=l126 lab=GND}
C {lab_pin.sym} 980 730 0 0 {name=l127 sig_type=std_logic lab=nhp4}
C {gnd.sym} 980 770 0 0 {name=l128 lab=GND}
C {vcvs.sym} 1160 670 0 0 {name=EBUF4
value=1}
C {lab_pin.sym} 1160 640 0 0 {name=l129 sig_type=std_logic lab=dut_in4}
C {lab_pin.sym} 1160 700 0 0 {name=l130 sig_type=std_logic lab=nsum4}
C {lab_pin.sym} 1120 650 0 0 {name=l131 sig_type=std_logic lab=d2}
C {gnd.sym} 1120 690 0 0 {name=l132 lab=GND}
C {egret_element.sym} 1350 750 0 0 {name=XDUT4}
C {lab_pin.sym} 1270 750 0 0 {name=l133 sig_type=std_logic lab=dut_in4}
C {lab_pin.sym} 1430 750 2 0 {name=l134 sig_type=std_logic lab=dut_out4}
C {lab_pin.sym} 1310 690 0 0 {name=l135 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1350 690 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {gnd.sym} 1350 810 0 0 {name=l137 lab=GND}
C {egret_element.sym} 1600 750 0 0 {name=XLOAD4}
C {lab_pin.sym} 1520 750 0 0 {name=l138 sig_type=std_logic lab=dut_out4}
C {lab_pin.sym} 1680 750 2 0 {name=l139 sig_type=std_logic lab=ld_out4}
C {lab_pin.sym} 1560 690 0 0 {name=l140 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 690 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {gnd.sym} 1600 810 0 0 {name=l142 lab=GND}
C {capa.sym} 1350 910 0 0 {name=CDUT_OUT4
m=1
value=\{cload\}}
C {lab_pin.sym} 1350 880 0 0 {name=l143 sig_type=std_logic lab=dut_out4}
C {gnd.sym} 1350 940 0 0 {name=l144 lab=GND}
C {capa.sym} 1600 910 0 0 {name=CLD_OUT4
m=1
value=\{cload\}}
C {lab_pin.sym} 1600 880 0 0 {name=l145 sig_type=std_logic lab=ld_out4}
C {gnd.sym} 1600 940 0 0 {name=l146 lab=GND}
