v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_tapmux: thermometer-coded glitch-free tap multiplexer, 17 cells C0..C16 (cell i on tap i).
Code c (0..15): cells i < c pass (s=0,t=1), cell c turn (s=1,t=1), cell c+1 post-turn (s=1,t=0),
cells > c+1 turn. out = r0 = tap_c through the return chain (2 NANDs per cell) and a 2-inverter buffer.
Every tap sees one NAND input (cell 16 has s tied high: it is the post-turn cell of code 15).
clksw = tap16 through a replica of the longest return path (XREP1..32, 16 cells x 2 NANDs) and an
inverter: it rises when the input's rising edge has reached the end of the line AND run through a whole
return chain, so every cell's chain node is settled high. It clocks the control-bit driver (egret_tapdrv).} -200 -700 0 0 0.3 0.3 {}
C {egret_tm_cell.sym} 0 0 0 0 {name=XC0}
C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=s0}
C {lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=x1}
C {lab_pin.sym} 80 -30 2 0 {name=l5 sig_type=std_logic lab=r0}
C {lab_pin.sym} 80 -10 2 0 {name=l6 sig_type=std_logic lab=x0}
C {lab_pin.sym} 80 10 2 0 {name=l7 sig_type=std_logic lab=g0}
C {lab_pin.sym} -40 -70 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 300 0 0 0 {name=XC1}
C {lab_pin.sym} 220 -30 0 0 {name=l10 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 220 -10 0 0 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 10 0 0 {name=l12 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 30 0 0 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 -30 2 0 {name=l14 sig_type=std_logic lab=r1}
C {lab_pin.sym} 380 -10 2 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 10 2 0 {name=l16 sig_type=std_logic lab=g1}
C {lab_pin.sym} 260 -70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 600 0 0 0 {name=XC2}
C {lab_pin.sym} 520 -30 0 0 {name=l19 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 520 -10 0 0 {name=l20 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 10 0 0 {name=l21 sig_type=std_logic lab=t2}
C {lab_pin.sym} 520 30 0 0 {name=l22 sig_type=std_logic lab=x3}
C {lab_pin.sym} 680 -30 2 0 {name=l23 sig_type=std_logic lab=r2}
C {lab_pin.sym} 680 -10 2 0 {name=l24 sig_type=std_logic lab=x2}
C {lab_pin.sym} 680 10 2 0 {name=l25 sig_type=std_logic lab=g2}
C {lab_pin.sym} 560 -70 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 70 0 0 {name=l27 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 900 0 0 0 {name=XC3}
C {lab_pin.sym} 820 -30 0 0 {name=l28 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 820 -10 0 0 {name=l29 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 10 0 0 {name=l30 sig_type=std_logic lab=t3}
C {lab_pin.sym} 820 30 0 0 {name=l31 sig_type=std_logic lab=x4}
C {lab_pin.sym} 980 -30 2 0 {name=l32 sig_type=std_logic lab=r3}
C {lab_pin.sym} 980 -10 2 0 {name=l33 sig_type=std_logic lab=x3}
C {lab_pin.sym} 980 10 2 0 {name=l34 sig_type=std_logic lab=g3}
C {lab_pin.sym} 860 -70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 70 0 0 {name=l36 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 1200 0 0 0 {name=XC4}
C {lab_pin.sym} 1120 -30 0 0 {name=l37 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1120 -10 0 0 {name=l38 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1120 10 0 0 {name=l39 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1120 30 0 0 {name=l40 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1280 -30 2 0 {name=l41 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1280 -10 2 0 {name=l42 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1280 10 2 0 {name=l43 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1160 -70 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 70 0 0 {name=l45 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 1500 0 0 0 {name=XC5}
C {lab_pin.sym} 1420 -30 0 0 {name=l46 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1420 -10 0 0 {name=l47 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1420 10 0 0 {name=l48 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1420 30 0 0 {name=l49 sig_type=std_logic lab=x6}
C {lab_pin.sym} 1580 -30 2 0 {name=l50 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1580 -10 2 0 {name=l51 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1580 10 2 0 {name=l52 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1460 -70 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 0 300 0 0 {name=XC6}
C {lab_pin.sym} -80 270 0 0 {name=l55 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -80 290 0 0 {name=l56 sig_type=std_logic lab=s6}
C {lab_pin.sym} -80 310 0 0 {name=l57 sig_type=std_logic lab=t6}
C {lab_pin.sym} -80 330 0 0 {name=l58 sig_type=std_logic lab=x7}
C {lab_pin.sym} 80 270 2 0 {name=l59 sig_type=std_logic lab=r6}
C {lab_pin.sym} 80 290 2 0 {name=l60 sig_type=std_logic lab=x6}
C {lab_pin.sym} 80 310 2 0 {name=l61 sig_type=std_logic lab=g6}
C {lab_pin.sym} -40 230 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 370 0 0 {name=l63 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 300 300 0 0 {name=XC7}
C {lab_pin.sym} 220 270 0 0 {name=l64 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 220 290 0 0 {name=l65 sig_type=std_logic lab=s7}
C {lab_pin.sym} 220 310 0 0 {name=l66 sig_type=std_logic lab=t7}
C {lab_pin.sym} 220 330 0 0 {name=l67 sig_type=std_logic lab=x8}
C {lab_pin.sym} 380 270 2 0 {name=l68 sig_type=std_logic lab=r7}
C {lab_pin.sym} 380 290 2 0 {name=l69 sig_type=std_logic lab=x7}
C {lab_pin.sym} 380 310 2 0 {name=l70 sig_type=std_logic lab=g7}
C {lab_pin.sym} 260 230 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 370 0 0 {name=l72 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 600 300 0 0 {name=XC8}
C {lab_pin.sym} 520 270 0 0 {name=l73 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 520 290 0 0 {name=l74 sig_type=std_logic lab=s8}
C {lab_pin.sym} 520 310 0 0 {name=l75 sig_type=std_logic lab=t8}
C {lab_pin.sym} 520 330 0 0 {name=l76 sig_type=std_logic lab=x9}
C {lab_pin.sym} 680 270 2 0 {name=l77 sig_type=std_logic lab=r8}
C {lab_pin.sym} 680 290 2 0 {name=l78 sig_type=std_logic lab=x8}
C {lab_pin.sym} 680 310 2 0 {name=l79 sig_type=std_logic lab=g8}
C {lab_pin.sym} 560 230 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 370 0 0 {name=l81 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 900 300 0 0 {name=XC9}
C {lab_pin.sym} 820 270 0 0 {name=l82 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 820 290 0 0 {name=l83 sig_type=std_logic lab=s9}
C {lab_pin.sym} 820 310 0 0 {name=l84 sig_type=std_logic lab=t9}
C {lab_pin.sym} 820 330 0 0 {name=l85 sig_type=std_logic lab=x10}
C {lab_pin.sym} 980 270 2 0 {name=l86 sig_type=std_logic lab=r9}
C {lab_pin.sym} 980 290 2 0 {name=l87 sig_type=std_logic lab=x9}
C {lab_pin.sym} 980 310 2 0 {name=l88 sig_type=std_logic lab=g9}
C {lab_pin.sym} 860 230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 370 0 0 {name=l90 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 1200 300 0 0 {name=XC10}
C {lab_pin.sym} 1120 270 0 0 {name=l91 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1120 290 0 0 {name=l92 sig_type=std_logic lab=s10}
C {lab_pin.sym} 1120 310 0 0 {name=l93 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1120 330 0 0 {name=l94 sig_type=std_logic lab=x11}
C {lab_pin.sym} 1280 270 2 0 {name=l95 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1280 290 2 0 {name=l96 sig_type=std_logic lab=x10}
C {lab_pin.sym} 1280 310 2 0 {name=l97 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1160 230 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 370 0 0 {name=l99 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 1500 300 0 0 {name=XC11}
C {lab_pin.sym} 1420 270 0 0 {name=l100 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1420 290 0 0 {name=l101 sig_type=std_logic lab=s11}
C {lab_pin.sym} 1420 310 0 0 {name=l102 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1420 330 0 0 {name=l103 sig_type=std_logic lab=x12}
C {lab_pin.sym} 1580 270 2 0 {name=l104 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1580 290 2 0 {name=l105 sig_type=std_logic lab=x11}
C {lab_pin.sym} 1580 310 2 0 {name=l106 sig_type=std_logic lab=g11}
C {lab_pin.sym} 1460 230 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 370 0 0 {name=l108 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 0 600 0 0 {name=XC12}
C {lab_pin.sym} -80 570 0 0 {name=l109 sig_type=std_logic lab=tap12}
C {lab_pin.sym} -80 590 0 0 {name=l110 sig_type=std_logic lab=s12}
C {lab_pin.sym} -80 610 0 0 {name=l111 sig_type=std_logic lab=t12}
C {lab_pin.sym} -80 630 0 0 {name=l112 sig_type=std_logic lab=x13}
C {lab_pin.sym} 80 570 2 0 {name=l113 sig_type=std_logic lab=r12}
C {lab_pin.sym} 80 590 2 0 {name=l114 sig_type=std_logic lab=x12}
C {lab_pin.sym} 80 610 2 0 {name=l115 sig_type=std_logic lab=g12}
C {lab_pin.sym} -40 530 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 670 0 0 {name=l117 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 300 600 0 0 {name=XC13}
C {lab_pin.sym} 220 570 0 0 {name=l118 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 220 590 0 0 {name=l119 sig_type=std_logic lab=s13}
C {lab_pin.sym} 220 610 0 0 {name=l120 sig_type=std_logic lab=t13}
C {lab_pin.sym} 220 630 0 0 {name=l121 sig_type=std_logic lab=x14}
C {lab_pin.sym} 380 570 2 0 {name=l122 sig_type=std_logic lab=r13}
C {lab_pin.sym} 380 590 2 0 {name=l123 sig_type=std_logic lab=x13}
C {lab_pin.sym} 380 610 2 0 {name=l124 sig_type=std_logic lab=g13}
C {lab_pin.sym} 260 530 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 670 0 0 {name=l126 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 600 600 0 0 {name=XC14}
C {lab_pin.sym} 520 570 0 0 {name=l127 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 520 590 0 0 {name=l128 sig_type=std_logic lab=s14}
C {lab_pin.sym} 520 610 0 0 {name=l129 sig_type=std_logic lab=t14}
C {lab_pin.sym} 520 630 0 0 {name=l130 sig_type=std_logic lab=x15}
C {lab_pin.sym} 680 570 2 0 {name=l131 sig_type=std_logic lab=r14}
C {lab_pin.sym} 680 590 2 0 {name=l132 sig_type=std_logic lab=x14}
C {lab_pin.sym} 680 610 2 0 {name=l133 sig_type=std_logic lab=g14}
C {lab_pin.sym} 560 530 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 670 0 0 {name=l135 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 900 600 0 0 {name=XC15}
C {lab_pin.sym} 820 570 0 0 {name=l136 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 820 590 0 0 {name=l137 sig_type=std_logic lab=s15}
C {lab_pin.sym} 820 610 0 0 {name=l138 sig_type=std_logic lab=t15}
C {lab_pin.sym} 820 630 0 0 {name=l139 sig_type=std_logic lab=x16}
C {lab_pin.sym} 980 570 2 0 {name=l140 sig_type=std_logic lab=r15}
C {lab_pin.sym} 980 590 2 0 {name=l141 sig_type=std_logic lab=x15}
C {lab_pin.sym} 980 610 2 0 {name=l142 sig_type=std_logic lab=g15}
C {lab_pin.sym} 860 530 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 670 0 0 {name=l144 sig_type=std_logic lab=vss}
C {egret_tm_cell.sym} 1200 600 0 0 {name=XC16}
C {lab_pin.sym} 1120 570 0 0 {name=l145 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1120 590 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 610 0 0 {name=l147 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1120 630 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 570 2 0 {name=l149 sig_type=std_logic lab=r16}
C {lab_pin.sym} 1280 590 2 0 {name=l150 sig_type=std_logic lab=x16}
C {lab_pin.sym} 1280 610 2 0 {name=l151 sig_type=std_logic lab=g16}
C {lab_pin.sym} 1160 530 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 670 0 0 {name=l153 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 0 1000 0 0 {name=XOB1}
C {lab_pin.sym} -60 1000 0 0 {name=l154 sig_type=std_logic lab=r0}
C {lab_pin.sym} 60 1000 2 0 {name=l155 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 960 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1040 0 0 {name=l157 sig_type=std_logic lab=vss}
C {egret_tm_inv4.sym} 200 1000 0 0 {name=XOB2}
C {lab_pin.sym} 140 1000 0 0 {name=l158 sig_type=std_logic lab=outb}
C {lab_pin.sym} 260 1000 2 0 {name=l159 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 960 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1040 0 0 {name=l161 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 1300 0 0 {name=XREP1}
C {lab_pin.sym} -60 1290 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1310 0 0 {name=l163 sig_type=std_logic lab=g16}
C {lab_pin.sym} 60 1290 2 0 {name=l164 sig_type=std_logic lab=rep1}
C {lab_pin.sym} -20 1250 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1350 0 0 {name=l166 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 200 1300 0 0 {name=XREP2}
C {lab_pin.sym} 140 1290 0 0 {name=l167 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 140 1310 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1290 2 0 {name=l169 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 180 1250 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1350 0 0 {name=l171 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 1300 0 0 {name=XREP3}
C {lab_pin.sym} 340 1290 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1310 0 0 {name=l173 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 460 1290 2 0 {name=l174 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 380 1250 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1350 0 0 {name=l176 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 600 1300 0 0 {name=XREP4}
C {lab_pin.sym} 540 1290 0 0 {name=l177 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 540 1310 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1290 2 0 {name=l179 sig_type=std_logic lab=rep4}
C {lab_pin.sym} 580 1250 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1350 0 0 {name=l181 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 1300 0 0 {name=XREP5}
C {lab_pin.sym} 740 1290 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1310 0 0 {name=l183 sig_type=std_logic lab=rep4}
C {lab_pin.sym} 860 1290 2 0 {name=l184 sig_type=std_logic lab=rep5}
C {lab_pin.sym} 780 1250 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1350 0 0 {name=l186 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1000 1300 0 0 {name=XREP6}
C {lab_pin.sym} 940 1290 0 0 {name=l187 sig_type=std_logic lab=rep5}
C {lab_pin.sym} 940 1310 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1290 2 0 {name=l189 sig_type=std_logic lab=rep6}
C {lab_pin.sym} 980 1250 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1350 0 0 {name=l191 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 1300 0 0 {name=XREP7}
C {lab_pin.sym} 1140 1290 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1310 0 0 {name=l193 sig_type=std_logic lab=rep6}
C {lab_pin.sym} 1260 1290 2 0 {name=l194 sig_type=std_logic lab=rep7}
C {lab_pin.sym} 1180 1250 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1350 0 0 {name=l196 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1400 1300 0 0 {name=XREP8}
C {lab_pin.sym} 1340 1290 0 0 {name=l197 sig_type=std_logic lab=rep7}
C {lab_pin.sym} 1340 1310 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1290 2 0 {name=l199 sig_type=std_logic lab=rep8}
C {lab_pin.sym} 1380 1250 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1350 0 0 {name=l201 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 1500 0 0 {name=XREP9}
C {lab_pin.sym} -60 1490 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1510 0 0 {name=l203 sig_type=std_logic lab=rep8}
C {lab_pin.sym} 60 1490 2 0 {name=l204 sig_type=std_logic lab=rep9}
C {lab_pin.sym} -20 1450 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1550 0 0 {name=l206 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 200 1500 0 0 {name=XREP10}
C {lab_pin.sym} 140 1490 0 0 {name=l207 sig_type=std_logic lab=rep9}
C {lab_pin.sym} 140 1510 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1490 2 0 {name=l209 sig_type=std_logic lab=rep10}
C {lab_pin.sym} 180 1450 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1550 0 0 {name=l211 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 1500 0 0 {name=XREP11}
C {lab_pin.sym} 340 1490 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1510 0 0 {name=l213 sig_type=std_logic lab=rep10}
C {lab_pin.sym} 460 1490 2 0 {name=l214 sig_type=std_logic lab=rep11}
C {lab_pin.sym} 380 1450 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1550 0 0 {name=l216 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 600 1500 0 0 {name=XREP12}
C {lab_pin.sym} 540 1490 0 0 {name=l217 sig_type=std_logic lab=rep11}
C {lab_pin.sym} 540 1510 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1490 2 0 {name=l219 sig_type=std_logic lab=rep12}
C {lab_pin.sym} 580 1450 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1550 0 0 {name=l221 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 1500 0 0 {name=XREP13}
C {lab_pin.sym} 740 1490 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1510 0 0 {name=l223 sig_type=std_logic lab=rep12}
C {lab_pin.sym} 860 1490 2 0 {name=l224 sig_type=std_logic lab=rep13}
C {lab_pin.sym} 780 1450 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1550 0 0 {name=l226 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1000 1500 0 0 {name=XREP14}
C {lab_pin.sym} 940 1490 0 0 {name=l227 sig_type=std_logic lab=rep13}
C {lab_pin.sym} 940 1510 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1490 2 0 {name=l229 sig_type=std_logic lab=rep14}
C {lab_pin.sym} 980 1450 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1550 0 0 {name=l231 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 1500 0 0 {name=XREP15}
C {lab_pin.sym} 1140 1490 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1510 0 0 {name=l233 sig_type=std_logic lab=rep14}
C {lab_pin.sym} 1260 1490 2 0 {name=l234 sig_type=std_logic lab=rep15}
C {lab_pin.sym} 1180 1450 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1550 0 0 {name=l236 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1400 1500 0 0 {name=XREP16}
C {lab_pin.sym} 1340 1490 0 0 {name=l237 sig_type=std_logic lab=rep15}
C {lab_pin.sym} 1340 1510 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1490 2 0 {name=l239 sig_type=std_logic lab=rep16}
C {lab_pin.sym} 1380 1450 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1550 0 0 {name=l241 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 1700 0 0 {name=XREP17}
C {lab_pin.sym} -60 1690 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1710 0 0 {name=l243 sig_type=std_logic lab=rep16}
C {lab_pin.sym} 60 1690 2 0 {name=l244 sig_type=std_logic lab=rep17}
C {lab_pin.sym} -20 1650 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1750 0 0 {name=l246 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 200 1700 0 0 {name=XREP18}
C {lab_pin.sym} 140 1690 0 0 {name=l247 sig_type=std_logic lab=rep17}
C {lab_pin.sym} 140 1710 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1690 2 0 {name=l249 sig_type=std_logic lab=rep18}
C {lab_pin.sym} 180 1650 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1750 0 0 {name=l251 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 1700 0 0 {name=XREP19}
C {lab_pin.sym} 340 1690 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1710 0 0 {name=l253 sig_type=std_logic lab=rep18}
C {lab_pin.sym} 460 1690 2 0 {name=l254 sig_type=std_logic lab=rep19}
C {lab_pin.sym} 380 1650 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1750 0 0 {name=l256 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 600 1700 0 0 {name=XREP20}
C {lab_pin.sym} 540 1690 0 0 {name=l257 sig_type=std_logic lab=rep19}
C {lab_pin.sym} 540 1710 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1690 2 0 {name=l259 sig_type=std_logic lab=rep20}
C {lab_pin.sym} 580 1650 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1750 0 0 {name=l261 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 1700 0 0 {name=XREP21}
C {lab_pin.sym} 740 1690 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1710 0 0 {name=l263 sig_type=std_logic lab=rep20}
C {lab_pin.sym} 860 1690 2 0 {name=l264 sig_type=std_logic lab=rep21}
C {lab_pin.sym} 780 1650 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1750 0 0 {name=l266 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1000 1700 0 0 {name=XREP22}
C {lab_pin.sym} 940 1690 0 0 {name=l267 sig_type=std_logic lab=rep21}
C {lab_pin.sym} 940 1710 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1690 2 0 {name=l269 sig_type=std_logic lab=rep22}
C {lab_pin.sym} 980 1650 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1750 0 0 {name=l271 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 1700 0 0 {name=XREP23}
C {lab_pin.sym} 1140 1690 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1710 0 0 {name=l273 sig_type=std_logic lab=rep22}
C {lab_pin.sym} 1260 1690 2 0 {name=l274 sig_type=std_logic lab=rep23}
C {lab_pin.sym} 1180 1650 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1750 0 0 {name=l276 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1400 1700 0 0 {name=XREP24}
C {lab_pin.sym} 1340 1690 0 0 {name=l277 sig_type=std_logic lab=rep23}
C {lab_pin.sym} 1340 1710 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1690 2 0 {name=l279 sig_type=std_logic lab=rep24}
C {lab_pin.sym} 1380 1650 0 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1750 0 0 {name=l281 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 1900 0 0 {name=XREP25}
C {lab_pin.sym} -60 1890 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 1910 0 0 {name=l283 sig_type=std_logic lab=rep24}
C {lab_pin.sym} 60 1890 2 0 {name=l284 sig_type=std_logic lab=rep25}
C {lab_pin.sym} -20 1850 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1950 0 0 {name=l286 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 200 1900 0 0 {name=XREP26}
C {lab_pin.sym} 140 1890 0 0 {name=l287 sig_type=std_logic lab=rep25}
C {lab_pin.sym} 140 1910 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1890 2 0 {name=l289 sig_type=std_logic lab=rep26}
C {lab_pin.sym} 180 1850 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1950 0 0 {name=l291 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 1900 0 0 {name=XREP27}
C {lab_pin.sym} 340 1890 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1910 0 0 {name=l293 sig_type=std_logic lab=rep26}
C {lab_pin.sym} 460 1890 2 0 {name=l294 sig_type=std_logic lab=rep27}
C {lab_pin.sym} 380 1850 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1950 0 0 {name=l296 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 600 1900 0 0 {name=XREP28}
C {lab_pin.sym} 540 1890 0 0 {name=l297 sig_type=std_logic lab=rep27}
C {lab_pin.sym} 540 1910 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1890 2 0 {name=l299 sig_type=std_logic lab=rep28}
C {lab_pin.sym} 580 1850 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1950 0 0 {name=l301 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 1900 0 0 {name=XREP29}
C {lab_pin.sym} 740 1890 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1910 0 0 {name=l303 sig_type=std_logic lab=rep28}
C {lab_pin.sym} 860 1890 2 0 {name=l304 sig_type=std_logic lab=rep29}
C {lab_pin.sym} 780 1850 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1950 0 0 {name=l306 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1000 1900 0 0 {name=XREP30}
C {lab_pin.sym} 940 1890 0 0 {name=l307 sig_type=std_logic lab=rep29}
C {lab_pin.sym} 940 1910 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1890 2 0 {name=l309 sig_type=std_logic lab=rep30}
C {lab_pin.sym} 980 1850 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1950 0 0 {name=l311 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 1900 0 0 {name=XREP31}
C {lab_pin.sym} 1140 1890 0 0 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1910 0 0 {name=l313 sig_type=std_logic lab=rep30}
C {lab_pin.sym} 1260 1890 2 0 {name=l314 sig_type=std_logic lab=rep31}
C {lab_pin.sym} 1180 1850 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1950 0 0 {name=l316 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1400 1900 0 0 {name=XREP32}
C {lab_pin.sym} 1340 1890 0 0 {name=l317 sig_type=std_logic lab=rep31}
C {lab_pin.sym} 1340 1910 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1890 2 0 {name=l319 sig_type=std_logic lab=rep32}
C {lab_pin.sym} 1380 1850 0 0 {name=l320 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1950 0 0 {name=l321 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 400 1000 0 0 {name=XCK}
C {lab_pin.sym} 340 1000 0 0 {name=l322 sig_type=std_logic lab=rep32}
C {lab_pin.sym} 460 1000 2 0 {name=l323 sig_type=std_logic lab=clksw}
C {lab_pin.sym} 380 960 0 0 {name=l324 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l325 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=tap0}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=tap1}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=tap2}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=tap3}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=tap4}
C {ipin.sym} -600 -450 0 0 {name=p5 lab=tap5}
C {ipin.sym} -600 -420 0 0 {name=p6 lab=tap6}
C {ipin.sym} -600 -390 0 0 {name=p7 lab=tap7}
C {ipin.sym} -600 -360 0 0 {name=p8 lab=tap8}
C {ipin.sym} -600 -330 0 0 {name=p9 lab=tap9}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=tap10}
C {ipin.sym} -600 -270 0 0 {name=p11 lab=tap11}
C {ipin.sym} -600 -240 0 0 {name=p12 lab=tap12}
C {ipin.sym} -600 -210 0 0 {name=p13 lab=tap13}
C {ipin.sym} -600 -180 0 0 {name=p14 lab=tap14}
C {ipin.sym} -600 -150 0 0 {name=p15 lab=tap15}
C {ipin.sym} -600 -120 0 0 {name=p16 lab=tap16}
C {ipin.sym} -600 -90 0 0 {name=p17 lab=s0}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=s1}
C {ipin.sym} -600 -30 0 0 {name=p19 lab=s2}
C {ipin.sym} -600 0 0 0 {name=p20 lab=s3}
C {ipin.sym} -600 30 0 0 {name=p21 lab=s4}
C {ipin.sym} -600 60 0 0 {name=p22 lab=s5}
C {ipin.sym} -600 90 0 0 {name=p23 lab=s6}
C {ipin.sym} -600 120 0 0 {name=p24 lab=s7}
C {ipin.sym} -600 150 0 0 {name=p25 lab=s8}
C {ipin.sym} -600 180 0 0 {name=p26 lab=s9}
C {ipin.sym} -600 210 0 0 {name=p27 lab=s10}
C {ipin.sym} -600 240 0 0 {name=p28 lab=s11}
C {ipin.sym} -600 270 0 0 {name=p29 lab=s12}
C {ipin.sym} -600 300 0 0 {name=p30 lab=s13}
C {ipin.sym} -600 330 0 0 {name=p31 lab=s14}
C {ipin.sym} -600 360 0 0 {name=p32 lab=s15}
C {ipin.sym} -600 390 0 0 {name=p33 lab=t1}
C {ipin.sym} -600 420 0 0 {name=p34 lab=t2}
C {ipin.sym} -600 450 0 0 {name=p35 lab=t3}
C {ipin.sym} -600 480 0 0 {name=p36 lab=t4}
C {ipin.sym} -600 510 0 0 {name=p37 lab=t5}
C {ipin.sym} -600 540 0 0 {name=p38 lab=t6}
C {ipin.sym} -600 570 0 0 {name=p39 lab=t7}
C {ipin.sym} -600 600 0 0 {name=p40 lab=t8}
C {ipin.sym} -600 630 0 0 {name=p41 lab=t9}
C {ipin.sym} -600 660 0 0 {name=p42 lab=t10}
C {ipin.sym} -600 690 0 0 {name=p43 lab=t11}
C {ipin.sym} -600 720 0 0 {name=p44 lab=t12}
C {ipin.sym} -600 750 0 0 {name=p45 lab=t13}
C {ipin.sym} -600 780 0 0 {name=p46 lab=t14}
C {ipin.sym} -600 810 0 0 {name=p47 lab=t15}
C {ipin.sym} -600 840 0 0 {name=p48 lab=t16}
C {opin.sym} -600 870 0 0 {name=p49 lab=out}
C {opin.sym} -600 900 0 0 {name=p50 lab=clksw}
C {iopin.sym} -600 930 0 0 {name=p51 lab=vdd}
C {iopin.sym} -600 960 0 0 {name=p52 lab=vss}
