v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_tapdrv: control bits of the tap multiplexer.
1. binary code b3..b0 -> thermometer D_i = (c <= i), i = 0..14 (D_15 = 1), own NAND/NOR/INV gates;
2. 15 flip-flops FF_i clocked by clk (= clksw of the multiplexer: the input's rising edge has left the
   line and run through a replica return chain; every tap and chain node is high): Q_i.
   The code must be stable around that edge (change it while the input is low).
3. S_i = Q_i delayed by one delay stage (t_dly);
   A_j = Q_(j-1) and not Q_(j-2)  (cell j is post-turn), NOR2(QB_(j-1), Q_(j-2)), Q_(-1) = 0, Q_15 = 1;
   T_j = NAND(A_j, A_j delayed by one delay stage): T rises (post-turn -> turn) one NOR + NAND after
   Q, falls (turn -> post-turn) NOR + t_dly + NAND after Q; S moves t_dly after Q, in between.
   Order at every code change: old post-turn cell back to turn, then S (pass <-> turn), then the new
   post-turn cell.} -200 -900 0 0 0.3 0.3 {}
C {egret_tm_inv.sym} 0 0 0 0 {name=XD1}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=b0}
C {lab_pin.sym} 60 0 2 0 {name=l2 sig_type=std_logic lab=Dn1}
C {lab_pin.sym} -20 -40 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 200 0 0 0 {name=XD2}
C {lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 0 2 0 {name=l6 sig_type=std_logic lab=Dn2}
C {lab_pin.sym} 180 -40 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 0 0 0 {name=XD3}
C {lab_pin.sym} 340 -10 0 0 {name=l9 sig_type=std_logic lab=Dn2}
C {lab_pin.sym} 340 10 0 0 {name=l10 sig_type=std_logic lab=Dn1}
C {lab_pin.sym} 460 -10 2 0 {name=l11 sig_type=std_logic lab=Dn3}
C {lab_pin.sym} 380 -50 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 50 0 0 {name=l13 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 600 0 0 0 {name=XD4}
C {lab_pin.sym} 540 0 0 0 {name=l14 sig_type=std_logic lab=Dn3}
C {lab_pin.sym} 660 0 2 0 {name=l15 sig_type=std_logic lab=Dn4}
C {lab_pin.sym} 580 -40 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=l17 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 800 0 0 0 {name=XD5}
C {lab_pin.sym} 740 -10 0 0 {name=l18 sig_type=std_logic lab=Dn2}
C {lab_pin.sym} 740 10 0 0 {name=l19 sig_type=std_logic lab=Dn1}
C {lab_pin.sym} 860 -10 2 0 {name=l20 sig_type=std_logic lab=Dn5}
C {lab_pin.sym} 780 -50 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 50 0 0 {name=l22 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1000 0 0 0 {name=XD6}
C {lab_pin.sym} 940 0 0 0 {name=l23 sig_type=std_logic lab=Dn5}
C {lab_pin.sym} 1060 0 2 0 {name=l24 sig_type=std_logic lab=Dn6}
C {lab_pin.sym} 980 -40 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1200 0 0 0 {name=XD7}
C {lab_pin.sym} 1140 0 0 0 {name=l27 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1260 0 2 0 {name=l28 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 1180 -40 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 40 0 0 {name=l30 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1400 0 0 0 {name=XD8}
C {lab_pin.sym} 1340 -10 0 0 {name=l31 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 1340 10 0 0 {name=l32 sig_type=std_logic lab=Dn4}
C {lab_pin.sym} 1460 -10 2 0 {name=l33 sig_type=std_logic lab=Dn8}
C {lab_pin.sym} 1380 -50 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 50 0 0 {name=l35 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 0 150 0 0 {name=XD9}
C {lab_pin.sym} -60 150 0 0 {name=l36 sig_type=std_logic lab=Dn8}
C {lab_pin.sym} 60 150 2 0 {name=l37 sig_type=std_logic lab=Dn9}
C {lab_pin.sym} -20 110 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 200 150 0 0 {name=XD10}
C {lab_pin.sym} 140 140 0 0 {name=l40 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 140 160 0 0 {name=l41 sig_type=std_logic lab=Dn2}
C {lab_pin.sym} 260 140 2 0 {name=l42 sig_type=std_logic lab=Dn10}
C {lab_pin.sym} 180 100 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 400 150 0 0 {name=XD11}
C {lab_pin.sym} 340 150 0 0 {name=l45 sig_type=std_logic lab=Dn10}
C {lab_pin.sym} 460 150 2 0 {name=l46 sig_type=std_logic lab=Dn11}
C {lab_pin.sym} 380 110 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 190 0 0 {name=l48 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 600 150 0 0 {name=XD12}
C {lab_pin.sym} 540 140 0 0 {name=l49 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 540 160 0 0 {name=l50 sig_type=std_logic lab=Dn6}
C {lab_pin.sym} 660 140 2 0 {name=l51 sig_type=std_logic lab=Dn12}
C {lab_pin.sym} 580 100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 200 0 0 {name=l53 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 800 150 0 0 {name=XD13}
C {lab_pin.sym} 740 150 0 0 {name=l54 sig_type=std_logic lab=Dn12}
C {lab_pin.sym} 860 150 2 0 {name=l55 sig_type=std_logic lab=Dn13}
C {lab_pin.sym} 780 110 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 190 0 0 {name=l57 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1000 150 0 0 {name=XD14}
C {lab_pin.sym} 940 140 0 0 {name=l58 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 940 160 0 0 {name=l59 sig_type=std_logic lab=Dn4}
C {lab_pin.sym} 1060 140 2 0 {name=l60 sig_type=std_logic lab=Dn14}
C {lab_pin.sym} 980 100 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 200 0 0 {name=l62 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1200 150 0 0 {name=XD15}
C {lab_pin.sym} 1140 150 0 0 {name=l63 sig_type=std_logic lab=Dn14}
C {lab_pin.sym} 1260 150 2 0 {name=l64 sig_type=std_logic lab=Dn15}
C {lab_pin.sym} 1180 110 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 190 0 0 {name=l66 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1400 150 0 0 {name=XD16}
C {lab_pin.sym} 1340 140 0 0 {name=l67 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 1340 160 0 0 {name=l68 sig_type=std_logic lab=Dn2}
C {lab_pin.sym} 1460 140 2 0 {name=l69 sig_type=std_logic lab=Dn16}
C {lab_pin.sym} 1380 100 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 200 0 0 {name=l71 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 0 300 0 0 {name=XD17}
C {lab_pin.sym} -60 300 0 0 {name=l72 sig_type=std_logic lab=Dn16}
C {lab_pin.sym} 60 300 2 0 {name=l73 sig_type=std_logic lab=Dn17}
C {lab_pin.sym} -20 260 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 340 0 0 {name=l75 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 200 300 0 0 {name=XD18}
C {lab_pin.sym} 140 290 0 0 {name=l76 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 140 310 0 0 {name=l77 sig_type=std_logic lab=Dn6}
C {lab_pin.sym} 260 290 2 0 {name=l78 sig_type=std_logic lab=Dn18}
C {lab_pin.sym} 180 250 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 350 0 0 {name=l80 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 400 300 0 0 {name=XD19}
C {lab_pin.sym} 340 300 0 0 {name=l81 sig_type=std_logic lab=Dn18}
C {lab_pin.sym} 460 300 2 0 {name=l82 sig_type=std_logic lab=Dn19}
C {lab_pin.sym} 380 260 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 340 0 0 {name=l84 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 600 300 0 0 {name=XD20}
C {lab_pin.sym} 540 300 0 0 {name=l85 sig_type=std_logic lab=b3}
C {lab_pin.sym} 660 300 2 0 {name=l86 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 580 260 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 340 0 0 {name=l88 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 300 0 0 {name=XD21}
C {lab_pin.sym} 740 290 0 0 {name=l89 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 740 310 0 0 {name=l90 sig_type=std_logic lab=Dn9}
C {lab_pin.sym} 860 290 2 0 {name=l91 sig_type=std_logic lab=Dn21}
C {lab_pin.sym} 780 250 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l93 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1000 300 0 0 {name=XD22}
C {lab_pin.sym} 940 300 0 0 {name=l94 sig_type=std_logic lab=Dn21}
C {lab_pin.sym} 1060 300 2 0 {name=l95 sig_type=std_logic lab=Dn22}
C {lab_pin.sym} 980 260 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 340 0 0 {name=l97 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 300 0 0 {name=XD23}
C {lab_pin.sym} 1140 290 0 0 {name=l98 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 1140 310 0 0 {name=l99 sig_type=std_logic lab=Dn11}
C {lab_pin.sym} 1260 290 2 0 {name=l100 sig_type=std_logic lab=Dn23}
C {lab_pin.sym} 1180 250 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 350 0 0 {name=l102 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1400 300 0 0 {name=XD24}
C {lab_pin.sym} 1340 300 0 0 {name=l103 sig_type=std_logic lab=Dn23}
C {lab_pin.sym} 1460 300 2 0 {name=l104 sig_type=std_logic lab=Dn24}
C {lab_pin.sym} 1380 260 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 340 0 0 {name=l106 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 450 0 0 {name=XD25}
C {lab_pin.sym} -60 440 0 0 {name=l107 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} -60 460 0 0 {name=l108 sig_type=std_logic lab=Dn13}
C {lab_pin.sym} 60 440 2 0 {name=l109 sig_type=std_logic lab=Dn25}
C {lab_pin.sym} -20 400 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 500 0 0 {name=l111 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 200 450 0 0 {name=XD26}
C {lab_pin.sym} 140 450 0 0 {name=l112 sig_type=std_logic lab=Dn25}
C {lab_pin.sym} 260 450 2 0 {name=l113 sig_type=std_logic lab=Dn26}
C {lab_pin.sym} 180 410 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 490 0 0 {name=l115 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 400 450 0 0 {name=XD27}
C {lab_pin.sym} 340 440 0 0 {name=l116 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 340 460 0 0 {name=l117 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 460 440 2 0 {name=l118 sig_type=std_logic lab=Dn27}
C {lab_pin.sym} 380 400 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 600 450 0 0 {name=XD28}
C {lab_pin.sym} 540 450 0 0 {name=l121 sig_type=std_logic lab=Dn27}
C {lab_pin.sym} 660 450 2 0 {name=l122 sig_type=std_logic lab=Dn28}
C {lab_pin.sym} 580 410 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 490 0 0 {name=l124 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 800 450 0 0 {name=XD29}
C {lab_pin.sym} 740 440 0 0 {name=l125 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 740 460 0 0 {name=l126 sig_type=std_logic lab=Dn15}
C {lab_pin.sym} 860 440 2 0 {name=l127 sig_type=std_logic lab=Dn29}
C {lab_pin.sym} 780 400 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 500 0 0 {name=l129 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1000 450 0 0 {name=XD30}
C {lab_pin.sym} 940 450 0 0 {name=l130 sig_type=std_logic lab=Dn29}
C {lab_pin.sym} 1060 450 2 0 {name=l131 sig_type=std_logic lab=Dn30}
C {lab_pin.sym} 980 410 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 490 0 0 {name=l133 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1200 450 0 0 {name=XD31}
C {lab_pin.sym} 1140 440 0 0 {name=l134 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 1140 460 0 0 {name=l135 sig_type=std_logic lab=Dn17}
C {lab_pin.sym} 1260 440 2 0 {name=l136 sig_type=std_logic lab=Dn31}
C {lab_pin.sym} 1180 400 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 500 0 0 {name=l138 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1400 450 0 0 {name=XD32}
C {lab_pin.sym} 1340 450 0 0 {name=l139 sig_type=std_logic lab=Dn31}
C {lab_pin.sym} 1460 450 2 0 {name=l140 sig_type=std_logic lab=Dn32}
C {lab_pin.sym} 1380 410 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 490 0 0 {name=l142 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 0 600 0 0 {name=XD33}
C {lab_pin.sym} -60 590 0 0 {name=l143 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} -60 610 0 0 {name=l144 sig_type=std_logic lab=Dn19}
C {lab_pin.sym} 60 590 2 0 {name=l145 sig_type=std_logic lab=Dn33}
C {lab_pin.sym} -20 550 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 650 0 0 {name=l147 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 200 600 0 0 {name=XD34}
C {lab_pin.sym} 140 600 0 0 {name=l148 sig_type=std_logic lab=Dn33}
C {lab_pin.sym} 260 600 2 0 {name=l149 sig_type=std_logic lab=Dn34}
C {lab_pin.sym} 180 560 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 640 0 0 {name=l151 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 400 600 0 0 {name=XD35}
C {lab_pin.sym} 340 590 0 0 {name=l152 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 340 610 0 0 {name=l153 sig_type=std_logic lab=Dn9}
C {lab_pin.sym} 460 590 2 0 {name=l154 sig_type=std_logic lab=Dn35}
C {lab_pin.sym} 380 550 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 650 0 0 {name=l156 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 600 600 0 0 {name=XD36}
C {lab_pin.sym} 540 600 0 0 {name=l157 sig_type=std_logic lab=Dn35}
C {lab_pin.sym} 660 600 2 0 {name=l158 sig_type=std_logic lab=Dn36}
C {lab_pin.sym} 580 560 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 640 0 0 {name=l160 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 800 600 0 0 {name=XD37}
C {lab_pin.sym} 740 590 0 0 {name=l161 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 740 610 0 0 {name=l162 sig_type=std_logic lab=Dn11}
C {lab_pin.sym} 860 590 2 0 {name=l163 sig_type=std_logic lab=Dn37}
C {lab_pin.sym} 780 550 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 650 0 0 {name=l165 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1000 600 0 0 {name=XD38}
C {lab_pin.sym} 940 600 0 0 {name=l166 sig_type=std_logic lab=Dn37}
C {lab_pin.sym} 1060 600 2 0 {name=l167 sig_type=std_logic lab=Dn38}
C {lab_pin.sym} 980 560 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 640 0 0 {name=l169 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1200 600 0 0 {name=XD39}
C {lab_pin.sym} 1140 590 0 0 {name=l170 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 1140 610 0 0 {name=l171 sig_type=std_logic lab=Dn13}
C {lab_pin.sym} 1260 590 2 0 {name=l172 sig_type=std_logic lab=Dn39}
C {lab_pin.sym} 1180 550 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 650 0 0 {name=l174 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1400 600 0 0 {name=XD40}
C {lab_pin.sym} 1340 600 0 0 {name=l175 sig_type=std_logic lab=Dn39}
C {lab_pin.sym} 1460 600 2 0 {name=l176 sig_type=std_logic lab=Dn40}
C {lab_pin.sym} 1380 560 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 640 0 0 {name=l178 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 0 750 0 0 {name=XD41}
C {lab_pin.sym} -60 740 0 0 {name=l179 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} -60 760 0 0 {name=l180 sig_type=std_logic lab=Dn7}
C {lab_pin.sym} 60 740 2 0 {name=l181 sig_type=std_logic lab=Dn41}
C {lab_pin.sym} -20 700 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 800 0 0 {name=l183 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 200 750 0 0 {name=XD42}
C {lab_pin.sym} 140 750 0 0 {name=l184 sig_type=std_logic lab=Dn41}
C {lab_pin.sym} 260 750 2 0 {name=l185 sig_type=std_logic lab=Dn42}
C {lab_pin.sym} 180 710 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 790 0 0 {name=l187 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 400 750 0 0 {name=XD43}
C {lab_pin.sym} 340 740 0 0 {name=l188 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 340 760 0 0 {name=l189 sig_type=std_logic lab=Dn15}
C {lab_pin.sym} 460 740 2 0 {name=l190 sig_type=std_logic lab=Dn43}
C {lab_pin.sym} 380 700 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l192 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 600 750 0 0 {name=XD44}
C {lab_pin.sym} 540 750 0 0 {name=l193 sig_type=std_logic lab=Dn43}
C {lab_pin.sym} 660 750 2 0 {name=l194 sig_type=std_logic lab=Dn44}
C {lab_pin.sym} 580 710 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 790 0 0 {name=l196 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 800 750 0 0 {name=XD45}
C {lab_pin.sym} 740 740 0 0 {name=l197 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 740 760 0 0 {name=l198 sig_type=std_logic lab=Dn17}
C {lab_pin.sym} 860 740 2 0 {name=l199 sig_type=std_logic lab=Dn45}
C {lab_pin.sym} 780 700 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 800 0 0 {name=l201 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1000 750 0 0 {name=XD46}
C {lab_pin.sym} 940 750 0 0 {name=l202 sig_type=std_logic lab=Dn45}
C {lab_pin.sym} 1060 750 2 0 {name=l203 sig_type=std_logic lab=Dn46}
C {lab_pin.sym} 980 710 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 790 0 0 {name=l205 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1200 750 0 0 {name=XD47}
C {lab_pin.sym} 1140 740 0 0 {name=l206 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 1140 760 0 0 {name=l207 sig_type=std_logic lab=Dn19}
C {lab_pin.sym} 1260 740 2 0 {name=l208 sig_type=std_logic lab=Dn47}
C {lab_pin.sym} 1180 700 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 800 0 0 {name=l210 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 1400 750 0 0 {name=XD48}
C {lab_pin.sym} 1340 750 0 0 {name=l211 sig_type=std_logic lab=Dn47}
C {lab_pin.sym} 1460 750 2 0 {name=l212 sig_type=std_logic lab=Dn48}
C {lab_pin.sym} 1380 710 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 790 0 0 {name=l214 sig_type=std_logic lab=vss}
C {egret_tm_inv4.sym} 0 1400 0 0 {name=XCKB}
C {lab_pin.sym} -60 1400 0 0 {name=l215 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 1400 2 0 {name=l216 sig_type=std_logic lab=ckbuf_b}
C {lab_pin.sym} -20 1360 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1440 0 0 {name=l218 sig_type=std_logic lab=vss}
C {egret_tm_inv4.sym} 200 1400 0 0 {name=XCKBUF}
C {lab_pin.sym} 140 1400 0 0 {name=l219 sig_type=std_logic lab=ckbuf_b}
C {lab_pin.sym} 260 1400 2 0 {name=l220 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 180 1360 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1440 0 0 {name=l222 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 0 1700 0 0 {name=XFF0}
C {lab_pin.sym} -70 1690 0 0 {name=l223 sig_type=std_logic lab=Dn22}
C {lab_pin.sym} -70 1710 0 0 {name=l224 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 70 1690 2 0 {name=l225 sig_type=std_logic lab=q0}
C {lab_pin.sym} 70 1710 2 0 {name=l226 sig_type=std_logic lab=qb0}
C {lab_pin.sym} -30 1650 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1750 0 0 {name=l228 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 1700 0 0 {name=XSD0}
C {lab_pin.sym} 190 1700 0 0 {name=l229 sig_type=std_logic lab=q0}
C {lab_pin.sym} 310 1700 2 0 {name=l230 sig_type=std_logic lab=s0}
C {lab_pin.sym} 230 1660 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 1740 0 0 {name=l232 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 500 1700 0 0 {name=XFF1}
C {lab_pin.sym} 430 1690 0 0 {name=l233 sig_type=std_logic lab=Dn24}
C {lab_pin.sym} 430 1710 0 0 {name=l234 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 570 1690 2 0 {name=l235 sig_type=std_logic lab=q1}
C {lab_pin.sym} 570 1710 2 0 {name=l236 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 470 1650 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1750 0 0 {name=l238 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 750 1700 0 0 {name=XSD1}
C {lab_pin.sym} 690 1700 0 0 {name=l239 sig_type=std_logic lab=q1}
C {lab_pin.sym} 810 1700 2 0 {name=l240 sig_type=std_logic lab=s1}
C {lab_pin.sym} 730 1660 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 1740 0 0 {name=l242 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1000 1700 0 0 {name=XFF2}
C {lab_pin.sym} 930 1690 0 0 {name=l243 sig_type=std_logic lab=Dn26}
C {lab_pin.sym} 930 1710 0 0 {name=l244 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1070 1690 2 0 {name=l245 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1070 1710 2 0 {name=l246 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 970 1650 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1750 0 0 {name=l248 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1250 1700 0 0 {name=XSD2}
C {lab_pin.sym} 1190 1700 0 0 {name=l249 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1310 1700 2 0 {name=l250 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1230 1660 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 1740 0 0 {name=l252 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1500 1700 0 0 {name=XFF3}
C {lab_pin.sym} 1430 1690 0 0 {name=l253 sig_type=std_logic lab=Dn28}
C {lab_pin.sym} 1430 1710 0 0 {name=l254 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1570 1690 2 0 {name=l255 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1570 1710 2 0 {name=l256 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 1470 1650 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1750 0 0 {name=l258 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1750 1700 0 0 {name=XSD3}
C {lab_pin.sym} 1690 1700 0 0 {name=l259 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1810 1700 2 0 {name=l260 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1730 1660 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 1740 0 0 {name=l262 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 2000 1700 0 0 {name=XFF4}
C {lab_pin.sym} 1930 1690 0 0 {name=l263 sig_type=std_logic lab=Dn30}
C {lab_pin.sym} 1930 1710 0 0 {name=l264 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 2070 1690 2 0 {name=l265 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2070 1710 2 0 {name=l266 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1970 1650 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1750 0 0 {name=l268 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2250 1700 0 0 {name=XSD4}
C {lab_pin.sym} 2190 1700 0 0 {name=l269 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2310 1700 2 0 {name=l270 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2230 1660 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 1740 0 0 {name=l272 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 0 1900 0 0 {name=XFF5}
C {lab_pin.sym} -70 1890 0 0 {name=l273 sig_type=std_logic lab=Dn32}
C {lab_pin.sym} -70 1910 0 0 {name=l274 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 70 1890 2 0 {name=l275 sig_type=std_logic lab=q5}
C {lab_pin.sym} 70 1910 2 0 {name=l276 sig_type=std_logic lab=qb5}
C {lab_pin.sym} -30 1850 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1950 0 0 {name=l278 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 1900 0 0 {name=XSD5}
C {lab_pin.sym} 190 1900 0 0 {name=l279 sig_type=std_logic lab=q5}
C {lab_pin.sym} 310 1900 2 0 {name=l280 sig_type=std_logic lab=s5}
C {lab_pin.sym} 230 1860 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 1940 0 0 {name=l282 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 500 1900 0 0 {name=XFF6}
C {lab_pin.sym} 430 1890 0 0 {name=l283 sig_type=std_logic lab=Dn34}
C {lab_pin.sym} 430 1910 0 0 {name=l284 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 570 1890 2 0 {name=l285 sig_type=std_logic lab=q6}
C {lab_pin.sym} 570 1910 2 0 {name=l286 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 470 1850 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1950 0 0 {name=l288 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 750 1900 0 0 {name=XSD6}
C {lab_pin.sym} 690 1900 0 0 {name=l289 sig_type=std_logic lab=q6}
C {lab_pin.sym} 810 1900 2 0 {name=l290 sig_type=std_logic lab=s6}
C {lab_pin.sym} 730 1860 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 1940 0 0 {name=l292 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1000 1900 0 0 {name=XFF7}
C {lab_pin.sym} 930 1890 0 0 {name=l293 sig_type=std_logic lab=Dn20}
C {lab_pin.sym} 930 1910 0 0 {name=l294 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1070 1890 2 0 {name=l295 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1070 1910 2 0 {name=l296 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 970 1850 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1950 0 0 {name=l298 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1250 1900 0 0 {name=XSD7}
C {lab_pin.sym} 1190 1900 0 0 {name=l299 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1310 1900 2 0 {name=l300 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1230 1860 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 1940 0 0 {name=l302 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1500 1900 0 0 {name=XFF8}
C {lab_pin.sym} 1430 1890 0 0 {name=l303 sig_type=std_logic lab=Dn36}
C {lab_pin.sym} 1430 1910 0 0 {name=l304 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1570 1890 2 0 {name=l305 sig_type=std_logic lab=q8}
C {lab_pin.sym} 1570 1910 2 0 {name=l306 sig_type=std_logic lab=qb8}
C {lab_pin.sym} 1470 1850 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1950 0 0 {name=l308 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1750 1900 0 0 {name=XSD8}
C {lab_pin.sym} 1690 1900 0 0 {name=l309 sig_type=std_logic lab=q8}
C {lab_pin.sym} 1810 1900 2 0 {name=l310 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1730 1860 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 1940 0 0 {name=l312 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 2000 1900 0 0 {name=XFF9}
C {lab_pin.sym} 1930 1890 0 0 {name=l313 sig_type=std_logic lab=Dn38}
C {lab_pin.sym} 1930 1910 0 0 {name=l314 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 2070 1890 2 0 {name=l315 sig_type=std_logic lab=q9}
C {lab_pin.sym} 2070 1910 2 0 {name=l316 sig_type=std_logic lab=qb9}
C {lab_pin.sym} 1970 1850 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1950 0 0 {name=l318 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2250 1900 0 0 {name=XSD9}
C {lab_pin.sym} 2190 1900 0 0 {name=l319 sig_type=std_logic lab=q9}
C {lab_pin.sym} 2310 1900 2 0 {name=l320 sig_type=std_logic lab=s9}
C {lab_pin.sym} 2230 1860 0 0 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 1940 0 0 {name=l322 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 0 2100 0 0 {name=XFF10}
C {lab_pin.sym} -70 2090 0 0 {name=l323 sig_type=std_logic lab=Dn40}
C {lab_pin.sym} -70 2110 0 0 {name=l324 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 70 2090 2 0 {name=l325 sig_type=std_logic lab=q10}
C {lab_pin.sym} 70 2110 2 0 {name=l326 sig_type=std_logic lab=qb10}
C {lab_pin.sym} -30 2050 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2150 0 0 {name=l328 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 2100 0 0 {name=XSD10}
C {lab_pin.sym} 190 2100 0 0 {name=l329 sig_type=std_logic lab=q10}
C {lab_pin.sym} 310 2100 2 0 {name=l330 sig_type=std_logic lab=s10}
C {lab_pin.sym} 230 2060 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 2140 0 0 {name=l332 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 500 2100 0 0 {name=XFF11}
C {lab_pin.sym} 430 2090 0 0 {name=l333 sig_type=std_logic lab=Dn42}
C {lab_pin.sym} 430 2110 0 0 {name=l334 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 570 2090 2 0 {name=l335 sig_type=std_logic lab=q11}
C {lab_pin.sym} 570 2110 2 0 {name=l336 sig_type=std_logic lab=qb11}
C {lab_pin.sym} 470 2050 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 2150 0 0 {name=l338 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 750 2100 0 0 {name=XSD11}
C {lab_pin.sym} 690 2100 0 0 {name=l339 sig_type=std_logic lab=q11}
C {lab_pin.sym} 810 2100 2 0 {name=l340 sig_type=std_logic lab=s11}
C {lab_pin.sym} 730 2060 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 2140 0 0 {name=l342 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1000 2100 0 0 {name=XFF12}
C {lab_pin.sym} 930 2090 0 0 {name=l343 sig_type=std_logic lab=Dn44}
C {lab_pin.sym} 930 2110 0 0 {name=l344 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1070 2090 2 0 {name=l345 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1070 2110 2 0 {name=l346 sig_type=std_logic lab=qb12}
C {lab_pin.sym} 970 2050 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2150 0 0 {name=l348 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1250 2100 0 0 {name=XSD12}
C {lab_pin.sym} 1190 2100 0 0 {name=l349 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1310 2100 2 0 {name=l350 sig_type=std_logic lab=s12}
C {lab_pin.sym} 1230 2060 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 2140 0 0 {name=l352 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 1500 2100 0 0 {name=XFF13}
C {lab_pin.sym} 1430 2090 0 0 {name=l353 sig_type=std_logic lab=Dn46}
C {lab_pin.sym} 1430 2110 0 0 {name=l354 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 1570 2090 2 0 {name=l355 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1570 2110 2 0 {name=l356 sig_type=std_logic lab=qb13}
C {lab_pin.sym} 1470 2050 0 0 {name=l357 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2150 0 0 {name=l358 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1750 2100 0 0 {name=XSD13}
C {lab_pin.sym} 1690 2100 0 0 {name=l359 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1810 2100 2 0 {name=l360 sig_type=std_logic lab=s13}
C {lab_pin.sym} 1730 2060 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1750 2140 0 0 {name=l362 sig_type=std_logic lab=vss}
C {egret_tm_dff.sym} 2000 2100 0 0 {name=XFF14}
C {lab_pin.sym} 1930 2090 0 0 {name=l363 sig_type=std_logic lab=Dn48}
C {lab_pin.sym} 1930 2110 0 0 {name=l364 sig_type=std_logic lab=ckbuf}
C {lab_pin.sym} 2070 2090 2 0 {name=l365 sig_type=std_logic lab=q14}
C {lab_pin.sym} 2070 2110 2 0 {name=l366 sig_type=std_logic lab=qb14}
C {lab_pin.sym} 1970 2050 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 2150 0 0 {name=l368 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2250 2100 0 0 {name=XSD14}
C {lab_pin.sym} 2190 2100 0 0 {name=l369 sig_type=std_logic lab=q14}
C {lab_pin.sym} 2310 2100 2 0 {name=l370 sig_type=std_logic lab=s14}
C {lab_pin.sym} 2230 2060 0 0 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 2140 0 0 {name=l372 sig_type=std_logic lab=vss}
C {egret_tm_inv.sym} 2600 1700 0 0 {name=XS15}
C {lab_pin.sym} 2540 1700 0 0 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 1700 2 0 {name=l374 sig_type=std_logic lab=s15}
C {lab_pin.sym} 2580 1660 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 1740 0 0 {name=l376 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 0 2600 0 0 {name=XA1}
C {lab_pin.sym} -60 2590 0 0 {name=l377 sig_type=std_logic lab=qb0}
C {lab_pin.sym} -60 2610 0 0 {name=l378 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 2590 2 0 {name=l379 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 2550 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2650 0 0 {name=l381 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 2600 0 0 {name=XAD1}
C {lab_pin.sym} 190 2600 0 0 {name=l382 sig_type=std_logic lab=a1}
C {lab_pin.sym} 310 2600 2 0 {name=l383 sig_type=std_logic lab=ad1}
C {lab_pin.sym} 230 2560 0 0 {name=l384 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 2640 0 0 {name=l385 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 750 2600 0 0 {name=XT1}
C {lab_pin.sym} 690 2590 0 0 {name=l386 sig_type=std_logic lab=a1}
C {lab_pin.sym} 690 2610 0 0 {name=l387 sig_type=std_logic lab=ad1}
C {lab_pin.sym} 810 2590 2 0 {name=l388 sig_type=std_logic lab=t1}
C {lab_pin.sym} 730 2550 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 2650 0 0 {name=l390 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1100 2600 0 0 {name=XA2}
C {lab_pin.sym} 1040 2590 0 0 {name=l391 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1040 2610 0 0 {name=l392 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1160 2590 2 0 {name=l393 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1080 2550 0 0 {name=l394 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2650 0 0 {name=l395 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1350 2600 0 0 {name=XAD2}
C {lab_pin.sym} 1290 2600 0 0 {name=l396 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1410 2600 2 0 {name=l397 sig_type=std_logic lab=ad2}
C {lab_pin.sym} 1330 2560 0 0 {name=l398 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 2640 0 0 {name=l399 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1850 2600 0 0 {name=XT2}
C {lab_pin.sym} 1790 2590 0 0 {name=l400 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1790 2610 0 0 {name=l401 sig_type=std_logic lab=ad2}
C {lab_pin.sym} 1910 2590 2 0 {name=l402 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1830 2550 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 2650 0 0 {name=l404 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 2200 2600 0 0 {name=XA3}
C {lab_pin.sym} 2140 2590 0 0 {name=l405 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 2140 2610 0 0 {name=l406 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2260 2590 2 0 {name=l407 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2180 2550 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 2650 0 0 {name=l409 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2450 2600 0 0 {name=XAD3}
C {lab_pin.sym} 2390 2600 0 0 {name=l410 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2510 2600 2 0 {name=l411 sig_type=std_logic lab=ad3}
C {lab_pin.sym} 2430 2560 0 0 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 2640 0 0 {name=l413 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 2950 2600 0 0 {name=XT3}
C {lab_pin.sym} 2890 2590 0 0 {name=l414 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2890 2610 0 0 {name=l415 sig_type=std_logic lab=ad3}
C {lab_pin.sym} 3010 2590 2 0 {name=l416 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2930 2550 0 0 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2950 2650 0 0 {name=l418 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 3300 2600 0 0 {name=XA4}
C {lab_pin.sym} 3240 2590 0 0 {name=l419 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 3240 2610 0 0 {name=l420 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3360 2590 2 0 {name=l421 sig_type=std_logic lab=a4}
C {lab_pin.sym} 3280 2550 0 0 {name=l422 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 2650 0 0 {name=l423 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 3550 2600 0 0 {name=XAD4}
C {lab_pin.sym} 3490 2600 0 0 {name=l424 sig_type=std_logic lab=a4}
C {lab_pin.sym} 3610 2600 2 0 {name=l425 sig_type=std_logic lab=ad4}
C {lab_pin.sym} 3530 2560 0 0 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 2640 0 0 {name=l427 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 4050 2600 0 0 {name=XT4}
C {lab_pin.sym} 3990 2590 0 0 {name=l428 sig_type=std_logic lab=a4}
C {lab_pin.sym} 3990 2610 0 0 {name=l429 sig_type=std_logic lab=ad4}
C {lab_pin.sym} 4110 2590 2 0 {name=l430 sig_type=std_logic lab=t4}
C {lab_pin.sym} 4030 2550 0 0 {name=l431 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4050 2650 0 0 {name=l432 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 0 2800 0 0 {name=XA5}
C {lab_pin.sym} -60 2790 0 0 {name=l433 sig_type=std_logic lab=qb4}
C {lab_pin.sym} -60 2810 0 0 {name=l434 sig_type=std_logic lab=q3}
C {lab_pin.sym} 60 2790 2 0 {name=l435 sig_type=std_logic lab=a5}
C {lab_pin.sym} -20 2750 0 0 {name=l436 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2850 0 0 {name=l437 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 2800 0 0 {name=XAD5}
C {lab_pin.sym} 190 2800 0 0 {name=l438 sig_type=std_logic lab=a5}
C {lab_pin.sym} 310 2800 2 0 {name=l439 sig_type=std_logic lab=ad5}
C {lab_pin.sym} 230 2760 0 0 {name=l440 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 2840 0 0 {name=l441 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 750 2800 0 0 {name=XT5}
C {lab_pin.sym} 690 2790 0 0 {name=l442 sig_type=std_logic lab=a5}
C {lab_pin.sym} 690 2810 0 0 {name=l443 sig_type=std_logic lab=ad5}
C {lab_pin.sym} 810 2790 2 0 {name=l444 sig_type=std_logic lab=t5}
C {lab_pin.sym} 730 2750 0 0 {name=l445 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 2850 0 0 {name=l446 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1100 2800 0 0 {name=XA6}
C {lab_pin.sym} 1040 2790 0 0 {name=l447 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 1040 2810 0 0 {name=l448 sig_type=std_logic lab=q4}
C {lab_pin.sym} 1160 2790 2 0 {name=l449 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1080 2750 0 0 {name=l450 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 2850 0 0 {name=l451 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1350 2800 0 0 {name=XAD6}
C {lab_pin.sym} 1290 2800 0 0 {name=l452 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1410 2800 2 0 {name=l453 sig_type=std_logic lab=ad6}
C {lab_pin.sym} 1330 2760 0 0 {name=l454 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 2840 0 0 {name=l455 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1850 2800 0 0 {name=XT6}
C {lab_pin.sym} 1790 2790 0 0 {name=l456 sig_type=std_logic lab=a6}
C {lab_pin.sym} 1790 2810 0 0 {name=l457 sig_type=std_logic lab=ad6}
C {lab_pin.sym} 1910 2790 2 0 {name=l458 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1830 2750 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 2850 0 0 {name=l460 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 2200 2800 0 0 {name=XA7}
C {lab_pin.sym} 2140 2790 0 0 {name=l461 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 2140 2810 0 0 {name=l462 sig_type=std_logic lab=q5}
C {lab_pin.sym} 2260 2790 2 0 {name=l463 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2180 2750 0 0 {name=l464 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 2850 0 0 {name=l465 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2450 2800 0 0 {name=XAD7}
C {lab_pin.sym} 2390 2800 0 0 {name=l466 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2510 2800 2 0 {name=l467 sig_type=std_logic lab=ad7}
C {lab_pin.sym} 2430 2760 0 0 {name=l468 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 2840 0 0 {name=l469 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 2950 2800 0 0 {name=XT7}
C {lab_pin.sym} 2890 2790 0 0 {name=l470 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2890 2810 0 0 {name=l471 sig_type=std_logic lab=ad7}
C {lab_pin.sym} 3010 2790 2 0 {name=l472 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2930 2750 0 0 {name=l473 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2950 2850 0 0 {name=l474 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 3300 2800 0 0 {name=XA8}
C {lab_pin.sym} 3240 2790 0 0 {name=l475 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 3240 2810 0 0 {name=l476 sig_type=std_logic lab=q6}
C {lab_pin.sym} 3360 2790 2 0 {name=l477 sig_type=std_logic lab=a8}
C {lab_pin.sym} 3280 2750 0 0 {name=l478 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 2850 0 0 {name=l479 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 3550 2800 0 0 {name=XAD8}
C {lab_pin.sym} 3490 2800 0 0 {name=l480 sig_type=std_logic lab=a8}
C {lab_pin.sym} 3610 2800 2 0 {name=l481 sig_type=std_logic lab=ad8}
C {lab_pin.sym} 3530 2760 0 0 {name=l482 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 2840 0 0 {name=l483 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 4050 2800 0 0 {name=XT8}
C {lab_pin.sym} 3990 2790 0 0 {name=l484 sig_type=std_logic lab=a8}
C {lab_pin.sym} 3990 2810 0 0 {name=l485 sig_type=std_logic lab=ad8}
C {lab_pin.sym} 4110 2790 2 0 {name=l486 sig_type=std_logic lab=t8}
C {lab_pin.sym} 4030 2750 0 0 {name=l487 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4050 2850 0 0 {name=l488 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 0 3000 0 0 {name=XA9}
C {lab_pin.sym} -60 2990 0 0 {name=l489 sig_type=std_logic lab=qb8}
C {lab_pin.sym} -60 3010 0 0 {name=l490 sig_type=std_logic lab=q7}
C {lab_pin.sym} 60 2990 2 0 {name=l491 sig_type=std_logic lab=a9}
C {lab_pin.sym} -20 2950 0 0 {name=l492 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3050 0 0 {name=l493 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 3000 0 0 {name=XAD9}
C {lab_pin.sym} 190 3000 0 0 {name=l494 sig_type=std_logic lab=a9}
C {lab_pin.sym} 310 3000 2 0 {name=l495 sig_type=std_logic lab=ad9}
C {lab_pin.sym} 230 2960 0 0 {name=l496 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 3040 0 0 {name=l497 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 750 3000 0 0 {name=XT9}
C {lab_pin.sym} 690 2990 0 0 {name=l498 sig_type=std_logic lab=a9}
C {lab_pin.sym} 690 3010 0 0 {name=l499 sig_type=std_logic lab=ad9}
C {lab_pin.sym} 810 2990 2 0 {name=l500 sig_type=std_logic lab=t9}
C {lab_pin.sym} 730 2950 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 3050 0 0 {name=l502 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1100 3000 0 0 {name=XA10}
C {lab_pin.sym} 1040 2990 0 0 {name=l503 sig_type=std_logic lab=qb9}
C {lab_pin.sym} 1040 3010 0 0 {name=l504 sig_type=std_logic lab=q8}
C {lab_pin.sym} 1160 2990 2 0 {name=l505 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1080 2950 0 0 {name=l506 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3050 0 0 {name=l507 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1350 3000 0 0 {name=XAD10}
C {lab_pin.sym} 1290 3000 0 0 {name=l508 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1410 3000 2 0 {name=l509 sig_type=std_logic lab=ad10}
C {lab_pin.sym} 1330 2960 0 0 {name=l510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 3040 0 0 {name=l511 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1850 3000 0 0 {name=XT10}
C {lab_pin.sym} 1790 2990 0 0 {name=l512 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1790 3010 0 0 {name=l513 sig_type=std_logic lab=ad10}
C {lab_pin.sym} 1910 2990 2 0 {name=l514 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1830 2950 0 0 {name=l515 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 3050 0 0 {name=l516 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 2200 3000 0 0 {name=XA11}
C {lab_pin.sym} 2140 2990 0 0 {name=l517 sig_type=std_logic lab=qb10}
C {lab_pin.sym} 2140 3010 0 0 {name=l518 sig_type=std_logic lab=q9}
C {lab_pin.sym} 2260 2990 2 0 {name=l519 sig_type=std_logic lab=a11}
C {lab_pin.sym} 2180 2950 0 0 {name=l520 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 3050 0 0 {name=l521 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2450 3000 0 0 {name=XAD11}
C {lab_pin.sym} 2390 3000 0 0 {name=l522 sig_type=std_logic lab=a11}
C {lab_pin.sym} 2510 3000 2 0 {name=l523 sig_type=std_logic lab=ad11}
C {lab_pin.sym} 2430 2960 0 0 {name=l524 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 3040 0 0 {name=l525 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 2950 3000 0 0 {name=XT11}
C {lab_pin.sym} 2890 2990 0 0 {name=l526 sig_type=std_logic lab=a11}
C {lab_pin.sym} 2890 3010 0 0 {name=l527 sig_type=std_logic lab=ad11}
C {lab_pin.sym} 3010 2990 2 0 {name=l528 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2930 2950 0 0 {name=l529 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2950 3050 0 0 {name=l530 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 3300 3000 0 0 {name=XA12}
C {lab_pin.sym} 3240 2990 0 0 {name=l531 sig_type=std_logic lab=qb11}
C {lab_pin.sym} 3240 3010 0 0 {name=l532 sig_type=std_logic lab=q10}
C {lab_pin.sym} 3360 2990 2 0 {name=l533 sig_type=std_logic lab=a12}
C {lab_pin.sym} 3280 2950 0 0 {name=l534 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 3050 0 0 {name=l535 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 3550 3000 0 0 {name=XAD12}
C {lab_pin.sym} 3490 3000 0 0 {name=l536 sig_type=std_logic lab=a12}
C {lab_pin.sym} 3610 3000 2 0 {name=l537 sig_type=std_logic lab=ad12}
C {lab_pin.sym} 3530 2960 0 0 {name=l538 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 3040 0 0 {name=l539 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 4050 3000 0 0 {name=XT12}
C {lab_pin.sym} 3990 2990 0 0 {name=l540 sig_type=std_logic lab=a12}
C {lab_pin.sym} 3990 3010 0 0 {name=l541 sig_type=std_logic lab=ad12}
C {lab_pin.sym} 4110 2990 2 0 {name=l542 sig_type=std_logic lab=t12}
C {lab_pin.sym} 4030 2950 0 0 {name=l543 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4050 3050 0 0 {name=l544 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 0 3200 0 0 {name=XA13}
C {lab_pin.sym} -60 3190 0 0 {name=l545 sig_type=std_logic lab=qb12}
C {lab_pin.sym} -60 3210 0 0 {name=l546 sig_type=std_logic lab=q11}
C {lab_pin.sym} 60 3190 2 0 {name=l547 sig_type=std_logic lab=a13}
C {lab_pin.sym} -20 3150 0 0 {name=l548 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3250 0 0 {name=l549 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 250 3200 0 0 {name=XAD13}
C {lab_pin.sym} 190 3200 0 0 {name=l550 sig_type=std_logic lab=a13}
C {lab_pin.sym} 310 3200 2 0 {name=l551 sig_type=std_logic lab=ad13}
C {lab_pin.sym} 230 3160 0 0 {name=l552 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 3240 0 0 {name=l553 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 750 3200 0 0 {name=XT13}
C {lab_pin.sym} 690 3190 0 0 {name=l554 sig_type=std_logic lab=a13}
C {lab_pin.sym} 690 3210 0 0 {name=l555 sig_type=std_logic lab=ad13}
C {lab_pin.sym} 810 3190 2 0 {name=l556 sig_type=std_logic lab=t13}
C {lab_pin.sym} 730 3150 0 0 {name=l557 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 3250 0 0 {name=l558 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 1100 3200 0 0 {name=XA14}
C {lab_pin.sym} 1040 3190 0 0 {name=l559 sig_type=std_logic lab=qb13}
C {lab_pin.sym} 1040 3210 0 0 {name=l560 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1160 3190 2 0 {name=l561 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1080 3150 0 0 {name=l562 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 3250 0 0 {name=l563 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 1350 3200 0 0 {name=XAD14}
C {lab_pin.sym} 1290 3200 0 0 {name=l564 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1410 3200 2 0 {name=l565 sig_type=std_logic lab=ad14}
C {lab_pin.sym} 1330 3160 0 0 {name=l566 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 3240 0 0 {name=l567 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 1850 3200 0 0 {name=XT14}
C {lab_pin.sym} 1790 3190 0 0 {name=l568 sig_type=std_logic lab=a14}
C {lab_pin.sym} 1790 3210 0 0 {name=l569 sig_type=std_logic lab=ad14}
C {lab_pin.sym} 1910 3190 2 0 {name=l570 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1830 3150 0 0 {name=l571 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 3250 0 0 {name=l572 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 2200 3200 0 0 {name=XA15}
C {lab_pin.sym} 2140 3190 0 0 {name=l573 sig_type=std_logic lab=qb14}
C {lab_pin.sym} 2140 3210 0 0 {name=l574 sig_type=std_logic lab=q13}
C {lab_pin.sym} 2260 3190 2 0 {name=l575 sig_type=std_logic lab=a15}
C {lab_pin.sym} 2180 3150 0 0 {name=l576 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 3250 0 0 {name=l577 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 2450 3200 0 0 {name=XAD15}
C {lab_pin.sym} 2390 3200 0 0 {name=l578 sig_type=std_logic lab=a15}
C {lab_pin.sym} 2510 3200 2 0 {name=l579 sig_type=std_logic lab=ad15}
C {lab_pin.sym} 2430 3160 0 0 {name=l580 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 3240 0 0 {name=l581 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 2950 3200 0 0 {name=XT15}
C {lab_pin.sym} 2890 3190 0 0 {name=l582 sig_type=std_logic lab=a15}
C {lab_pin.sym} 2890 3210 0 0 {name=l583 sig_type=std_logic lab=ad15}
C {lab_pin.sym} 3010 3190 2 0 {name=l584 sig_type=std_logic lab=t15}
C {lab_pin.sym} 2930 3150 0 0 {name=l585 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2950 3250 0 0 {name=l586 sig_type=std_logic lab=vss}
C {egret_tm_nor2.sym} 3300 3200 0 0 {name=XA16}
C {lab_pin.sym} 3240 3190 0 0 {name=l587 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 3210 0 0 {name=l588 sig_type=std_logic lab=q14}
C {lab_pin.sym} 3360 3190 2 0 {name=l589 sig_type=std_logic lab=a16}
C {lab_pin.sym} 3280 3150 0 0 {name=l590 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 3250 0 0 {name=l591 sig_type=std_logic lab=vss}
C {egret_tm_dly.sym} 3550 3200 0 0 {name=XAD16}
C {lab_pin.sym} 3490 3200 0 0 {name=l592 sig_type=std_logic lab=a16}
C {lab_pin.sym} 3610 3200 2 0 {name=l593 sig_type=std_logic lab=ad16}
C {lab_pin.sym} 3530 3160 0 0 {name=l594 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3550 3240 0 0 {name=l595 sig_type=std_logic lab=vss}
C {egret_tm_nand2.sym} 4050 3200 0 0 {name=XT16}
C {lab_pin.sym} 3990 3190 0 0 {name=l596 sig_type=std_logic lab=a16}
C {lab_pin.sym} 3990 3210 0 0 {name=l597 sig_type=std_logic lab=ad16}
C {lab_pin.sym} 4110 3190 2 0 {name=l598 sig_type=std_logic lab=t16}
C {lab_pin.sym} 4030 3150 0 0 {name=l599 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4050 3250 0 0 {name=l600 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=b0}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=b1}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=b2}
C {ipin.sym} -600 -510 0 0 {name=p3 lab=b3}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=clk}
C {opin.sym} -600 -450 0 0 {name=p5 lab=s0}
C {opin.sym} -600 -420 0 0 {name=p6 lab=s1}
C {opin.sym} -600 -390 0 0 {name=p7 lab=s2}
C {opin.sym} -600 -360 0 0 {name=p8 lab=s3}
C {opin.sym} -600 -330 0 0 {name=p9 lab=s4}
C {opin.sym} -600 -300 0 0 {name=p10 lab=s5}
C {opin.sym} -600 -270 0 0 {name=p11 lab=s6}
C {opin.sym} -600 -240 0 0 {name=p12 lab=s7}
C {opin.sym} -600 -210 0 0 {name=p13 lab=s8}
C {opin.sym} -600 -180 0 0 {name=p14 lab=s9}
C {opin.sym} -600 -150 0 0 {name=p15 lab=s10}
C {opin.sym} -600 -120 0 0 {name=p16 lab=s11}
C {opin.sym} -600 -90 0 0 {name=p17 lab=s12}
C {opin.sym} -600 -60 0 0 {name=p18 lab=s13}
C {opin.sym} -600 -30 0 0 {name=p19 lab=s14}
C {opin.sym} -600 0 0 0 {name=p20 lab=s15}
C {opin.sym} -600 30 0 0 {name=p21 lab=t1}
C {opin.sym} -600 60 0 0 {name=p22 lab=t2}
C {opin.sym} -600 90 0 0 {name=p23 lab=t3}
C {opin.sym} -600 120 0 0 {name=p24 lab=t4}
C {opin.sym} -600 150 0 0 {name=p25 lab=t5}
C {opin.sym} -600 180 0 0 {name=p26 lab=t6}
C {opin.sym} -600 210 0 0 {name=p27 lab=t7}
C {opin.sym} -600 240 0 0 {name=p28 lab=t8}
C {opin.sym} -600 270 0 0 {name=p29 lab=t9}
C {opin.sym} -600 300 0 0 {name=p30 lab=t10}
C {opin.sym} -600 330 0 0 {name=p31 lab=t11}
C {opin.sym} -600 360 0 0 {name=p32 lab=t12}
C {opin.sym} -600 390 0 0 {name=p33 lab=t13}
C {opin.sym} -600 420 0 0 {name=p34 lab=t14}
C {opin.sym} -600 450 0 0 {name=p35 lab=t15}
C {opin.sym} -600 480 0 0 {name=p36 lab=t16}
C {iopin.sym} -600 510 0 0 {name=p37 lab=vdd}
C {iopin.sym} -600 540 0 0 {name=p38 lab=vss}
