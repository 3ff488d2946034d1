v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_tapmux glitch bench: ideal clock vin -> XLINE -> taps (next element + mux input + cwire) -> XMUX;
XDRV (control-bit driver) clocked by the multiplexer's clksw, binary code b3..b0 from ideal sources
VB0..VB3 (the bench writes their PWL waveforms), cout on the output. Supply ammeters VQLINE, VQMUX, VQDRV.} -400 -700 0 0 0.3 0.3 {}
C {vsource.sym} -400 -300 0 0 {name=VDD
value="\{vdd\}"}
C {lab_pin.sym} -400 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -270 0 0 {name=l2 lab=GND}
C {vsource.sym} -280 -300 0 0 {name=VCTL
value="\{vctrl\}"}
C {lab_pin.sym} -280 -330 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {gnd.sym} -280 -270 0 0 {name=l4 lab=GND}
C {vsource.sym} -160 -300 0 0 {name=VQLINE
value="0"}
C {lab_pin.sym} -160 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 -270 0 0 {name=l6 sig_type=std_logic lab=vdd_line}
C {vsource.sym} -40 -300 0 0 {name=VQMUX
value="0"}
C {lab_pin.sym} -40 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -270 0 0 {name=l8 sig_type=std_logic lab=vdd_mux}
C {vsource.sym} -400 -100 0 0 {name=VIN
value="pulse(0 \{vdd\} \{t0\} \{tedge\} \{tedge\} \{thigh\} \{tper\})"}
C {lab_pin.sym} -400 -130 0 0 {name=l9 sig_type=std_logic lab=vin}
C {gnd.sym} -400 -70 0 0 {name=l10 lab=GND}
C {egret_line16.sym} 0 300 0 0 {name=XLINE}
C {lab_pin.sym} -90 140 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} -90 160 0 0 {name=l12 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 90 140 2 0 {name=l13 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 90 160 2 0 {name=l14 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 90 180 2 0 {name=l15 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 90 200 2 0 {name=l16 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 90 220 2 0 {name=l17 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 90 240 2 0 {name=l18 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 90 260 2 0 {name=l19 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 90 280 2 0 {name=l20 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 90 300 2 0 {name=l21 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 90 320 2 0 {name=l22 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 90 340 2 0 {name=l23 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 90 360 2 0 {name=l24 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 90 380 2 0 {name=l25 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 90 400 2 0 {name=l26 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 90 420 2 0 {name=l27 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 90 440 2 0 {name=l28 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 90 460 2 0 {name=l29 sig_type=std_logic lab=tap16}
C {lab_pin.sym} -50 100 0 0 {name=l30 sig_type=std_logic lab=vdd_line}
C {gnd.sym} 0 500 0 0 {name=l31 lab=GND}
C {capa.sym} 300 700 0 0 {name=CW0
m=1
value="\{cwire\}"}
C {lab_pin.sym} 300 670 0 0 {name=l32 sig_type=std_logic lab=tap0}
C {gnd.sym} 300 730 0 0 {name=l33 lab=GND}
C {capa.sym} 360 700 0 0 {name=CW1
m=1
value="\{cwire\}"}
C {lab_pin.sym} 360 670 0 0 {name=l34 sig_type=std_logic lab=tap1}
C {gnd.sym} 360 730 0 0 {name=l35 lab=GND}
C {capa.sym} 420 700 0 0 {name=CW2
m=1
value="\{cwire\}"}
C {lab_pin.sym} 420 670 0 0 {name=l36 sig_type=std_logic lab=tap2}
C {gnd.sym} 420 730 0 0 {name=l37 lab=GND}
C {capa.sym} 480 700 0 0 {name=CW3
m=1
value="\{cwire\}"}
C {lab_pin.sym} 480 670 0 0 {name=l38 sig_type=std_logic lab=tap3}
C {gnd.sym} 480 730 0 0 {name=l39 lab=GND}
C {capa.sym} 540 700 0 0 {name=CW4
m=1
value="\{cwire\}"}
C {lab_pin.sym} 540 670 0 0 {name=l40 sig_type=std_logic lab=tap4}
C {gnd.sym} 540 730 0 0 {name=l41 lab=GND}
C {capa.sym} 600 700 0 0 {name=CW5
m=1
value="\{cwire\}"}
C {lab_pin.sym} 600 670 0 0 {name=l42 sig_type=std_logic lab=tap5}
C {gnd.sym} 600 730 0 0 {name=l43 lab=GND}
C {capa.sym} 660 700 0 0 {name=CW6
m=1
value="\{cwire\}"}
C {lab_pin.sym} 660 670 0 0 {name=l44 sig_type=std_logic lab=tap6}
C {gnd.sym} 660 730 0 0 {name=l45 lab=GND}
C {capa.sym} 720 700 0 0 {name=CW7
m=1
value="\{cwire\}"}
C {lab_pin.sym} 720 670 0 0 {name=l46 sig_type=std_logic lab=tap7}
C {gnd.sym} 720 730 0 0 {name=l47 lab=GND}
C {capa.sym} 780 700 0 0 {name=CW8
m=1
value="\{cwire\}"}
C {lab_pin.sym} 780 670 0 0 {name=l48 sig_type=std_logic lab=tap8}
C {gnd.sym} 780 730 0 0 {name=l49 lab=GND}
C {capa.sym} 840 700 0 0 {name=CW9
m=1
value="\{cwire\}"}
C {lab_pin.sym} 840 670 0 0 {name=l50 sig_type=std_logic lab=tap9}
C {gnd.sym} 840 730 0 0 {name=l51 lab=GND}
C {capa.sym} 900 700 0 0 {name=CW10
m=1
value="\{cwire\}"}
C {lab_pin.sym} 900 670 0 0 {name=l52 sig_type=std_logic lab=tap10}
C {gnd.sym} 900 730 0 0 {name=l53 lab=GND}
C {capa.sym} 960 700 0 0 {name=CW11
m=1
value="\{cwire\}"}
C {lab_pin.sym} 960 670 0 0 {name=l54 sig_type=std_logic lab=tap11}
C {gnd.sym} 960 730 0 0 {name=l55 lab=GND}
C {capa.sym} 1020 700 0 0 {name=CW12
m=1
value="\{cwire\}"}
C {lab_pin.sym} 1020 670 0 0 {name=l56 sig_type=std_logic lab=tap12}
C {gnd.sym} 1020 730 0 0 {name=l57 lab=GND}
C {capa.sym} 1080 700 0 0 {name=CW13
m=1
value="\{cwire\}"}
C {lab_pin.sym} 1080 670 0 0 {name=l58 sig_type=std_logic lab=tap13}
C {gnd.sym} 1080 730 0 0 {name=l59 lab=GND}
C {capa.sym} 1140 700 0 0 {name=CW14
m=1
value="\{cwire\}"}
C {lab_pin.sym} 1140 670 0 0 {name=l60 sig_type=std_logic lab=tap14}
C {gnd.sym} 1140 730 0 0 {name=l61 lab=GND}
C {capa.sym} 1200 700 0 0 {name=CW15
m=1
value="\{cwire\}"}
C {lab_pin.sym} 1200 670 0 0 {name=l62 sig_type=std_logic lab=tap15}
C {gnd.sym} 1200 730 0 0 {name=l63 lab=GND}
C {capa.sym} 1260 700 0 0 {name=CW16
m=1
value="\{cwire\}"}
C {lab_pin.sym} 1260 670 0 0 {name=l64 sig_type=std_logic lab=tap16}
C {gnd.sym} 1260 730 0 0 {name=l65 lab=GND}
C {vsource.sym} 80 -300 0 0 {name=VQDRV
value="0"}
C {lab_pin.sym} 80 -330 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -270 0 0 {name=l67 sig_type=std_logic lab=vdd_drv}
C {vsource.sym} 200 -300 0 0 {name=VB0
value="0"}
C {lab_pin.sym} 200 -330 0 0 {name=l68 sig_type=std_logic lab=b0}
C {gnd.sym} 200 -270 0 0 {name=l69 lab=GND}
C {vsource.sym} 320 -300 0 0 {name=VB1
value="0"}
C {lab_pin.sym} 320 -330 0 0 {name=l70 sig_type=std_logic lab=b1}
C {gnd.sym} 320 -270 0 0 {name=l71 lab=GND}
C {vsource.sym} 440 -300 0 0 {name=VB2
value="0"}
C {lab_pin.sym} 440 -330 0 0 {name=l72 sig_type=std_logic lab=b2}
C {gnd.sym} 440 -270 0 0 {name=l73 lab=GND}
C {vsource.sym} 560 -300 0 0 {name=VB3
value="0"}
C {lab_pin.sym} 560 -330 0 0 {name=l74 sig_type=std_logic lab=b3}
C {gnd.sym} 560 -270 0 0 {name=l75 lab=GND}
C {egret_tapmux.sym} 800 300 0 0 {name=XMUX}
C {lab_pin.sym} 700 -180 0 0 {name=l76 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 700 -160 0 0 {name=l77 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 700 -140 0 0 {name=l78 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 700 -120 0 0 {name=l79 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 700 -100 0 0 {name=l80 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 700 -80 0 0 {name=l81 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 700 -60 0 0 {name=l82 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 700 -40 0 0 {name=l83 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 700 -20 0 0 {name=l84 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 700 0 0 0 {name=l85 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 700 20 0 0 {name=l86 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 700 40 0 0 {name=l87 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 700 60 0 0 {name=l88 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 700 80 0 0 {name=l89 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 700 100 0 0 {name=l90 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 700 120 0 0 {name=l91 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 700 140 0 0 {name=l92 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 700 160 0 0 {name=l93 sig_type=std_logic lab=s0}
C {lab_pin.sym} 700 180 0 0 {name=l94 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 200 0 0 {name=l95 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 220 0 0 {name=l96 sig_type=std_logic lab=s3}
C {lab_pin.sym} 700 240 0 0 {name=l97 sig_type=std_logic lab=s4}
C {lab_pin.sym} 700 260 0 0 {name=l98 sig_type=std_logic lab=s5}
C {lab_pin.sym} 700 280 0 0 {name=l99 sig_type=std_logic lab=s6}
C {lab_pin.sym} 700 300 0 0 {name=l100 sig_type=std_logic lab=s7}
C {lab_pin.sym} 700 320 0 0 {name=l101 sig_type=std_logic lab=s8}
C {lab_pin.sym} 700 340 0 0 {name=l102 sig_type=std_logic lab=s9}
C {lab_pin.sym} 700 360 0 0 {name=l103 sig_type=std_logic lab=s10}
C {lab_pin.sym} 700 380 0 0 {name=l104 sig_type=std_logic lab=s11}
C {lab_pin.sym} 700 400 0 0 {name=l105 sig_type=std_logic lab=s12}
C {lab_pin.sym} 700 420 0 0 {name=l106 sig_type=std_logic lab=s13}
C {lab_pin.sym} 700 440 0 0 {name=l107 sig_type=std_logic lab=s14}
C {lab_pin.sym} 700 460 0 0 {name=l108 sig_type=std_logic lab=s15}
C {lab_pin.sym} 700 480 0 0 {name=l109 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 500 0 0 {name=l110 sig_type=std_logic lab=t2}
C {lab_pin.sym} 700 520 0 0 {name=l111 sig_type=std_logic lab=t3}
C {lab_pin.sym} 700 540 0 0 {name=l112 sig_type=std_logic lab=t4}
C {lab_pin.sym} 700 560 0 0 {name=l113 sig_type=std_logic lab=t5}
C {lab_pin.sym} 700 580 0 0 {name=l114 sig_type=std_logic lab=t6}
C {lab_pin.sym} 700 600 0 0 {name=l115 sig_type=std_logic lab=t7}
C {lab_pin.sym} 700 620 0 0 {name=l116 sig_type=std_logic lab=t8}
C {lab_pin.sym} 700 640 0 0 {name=l117 sig_type=std_logic lab=t9}
C {lab_pin.sym} 700 660 0 0 {name=l118 sig_type=std_logic lab=t10}
C {lab_pin.sym} 700 680 0 0 {name=l119 sig_type=std_logic lab=t11}
C {lab_pin.sym} 700 700 0 0 {name=l120 sig_type=std_logic lab=t12}
C {lab_pin.sym} 700 720 0 0 {name=l121 sig_type=std_logic lab=t13}
C {lab_pin.sym} 700 740 0 0 {name=l122 sig_type=std_logic lab=t14}
C {lab_pin.sym} 700 760 0 0 {name=l123 sig_type=std_logic lab=t15}
C {lab_pin.sym} 700 780 0 0 {name=l124 sig_type=std_logic lab=t16}
C {lab_pin.sym} 900 -180 2 0 {name=l125 sig_type=std_logic lab=mux_out}
C {lab_pin.sym} 900 -160 2 0 {name=l126 sig_type=std_logic lab=clksw}
C {lab_pin.sym} 740 -220 0 0 {name=l127 sig_type=std_logic lab=vdd_mux}
C {gnd.sym} 800 820 0 0 {name=l128 lab=GND}
C {egret_tapdrv.sym} 1400 300 0 0 {name=XDRV}
C {lab_pin.sym} 1300 -10 0 0 {name=l129 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1300 10 0 0 {name=l130 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1300 30 0 0 {name=l131 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1300 50 0 0 {name=l132 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1300 70 0 0 {name=l133 sig_type=std_logic lab=clksw}
C {lab_pin.sym} 1500 -10 2 0 {name=l134 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1500 10 2 0 {name=l135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1500 30 2 0 {name=l136 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1500 50 2 0 {name=l137 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1500 70 2 0 {name=l138 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1500 90 2 0 {name=l139 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1500 110 2 0 {name=l140 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1500 130 2 0 {name=l141 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1500 150 2 0 {name=l142 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1500 170 2 0 {name=l143 sig_type=std_logic lab=s9}
C {lab_pin.sym} 1500 190 2 0 {name=l144 sig_type=std_logic lab=s10}
C {lab_pin.sym} 1500 210 2 0 {name=l145 sig_type=std_logic lab=s11}
C {lab_pin.sym} 1500 230 2 0 {name=l146 sig_type=std_logic lab=s12}
C {lab_pin.sym} 1500 250 2 0 {name=l147 sig_type=std_logic lab=s13}
C {lab_pin.sym} 1500 270 2 0 {name=l148 sig_type=std_logic lab=s14}
C {lab_pin.sym} 1500 290 2 0 {name=l149 sig_type=std_logic lab=s15}
C {lab_pin.sym} 1500 310 2 0 {name=l150 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1500 330 2 0 {name=l151 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1500 350 2 0 {name=l152 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1500 370 2 0 {name=l153 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1500 390 2 0 {name=l154 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1500 410 2 0 {name=l155 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1500 430 2 0 {name=l156 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1500 450 2 0 {name=l157 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1500 470 2 0 {name=l158 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1500 490 2 0 {name=l159 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1500 510 2 0 {name=l160 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1500 530 2 0 {name=l161 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1500 550 2 0 {name=l162 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1500 570 2 0 {name=l163 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1500 590 2 0 {name=l164 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1500 610 2 0 {name=l165 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1340 -50 0 0 {name=l166 sig_type=std_logic lab=vdd_drv}
C {gnd.sym} 1400 650 0 0 {name=l167 lab=GND}
C {capa.sym} 1100 700 0 0 {name=COUT
m=1
value="\{cout\}"}
C {lab_pin.sym} 1100 670 0 0 {name=l168 sig_type=std_logic lab=mux_out}
C {gnd.sym} 1100 730 0 0 {name=l169 lab=GND}
