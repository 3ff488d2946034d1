v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {egret_line16: in -> dummy D0 (its output n0, so E1 sees an element-driven edge like every other
element) -> E1 .. E16 (n_k = output of E_k) -> dummy D17 (loads n16 as every n_k is loaded by its
next element). All 18 elements share vctrl. Each n_k drives a tap buffer XTBk whose output is tap_k:
every element sees the next element and one buffer input, whatever the tile routes from its tap.
Line delay = t(tap16) - t(tap0) = 16 elements (DLL: 2.0 ns).} -200 -600 0 0 0.3 0.3 {}
C {egret_element.sym} 0 0 0 0 {name=XD0}
C {lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 0 2 0 {name=l2 sig_type=std_logic lab=n0}
C {lab_pin.sym} -40 -60 0 0 {name=l3 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {egret_element.sym} 200 0 0 0 {name=XE1}
C {lab_pin.sym} 120 0 0 0 {name=l6 sig_type=std_logic lab=n0}
C {lab_pin.sym} 280 0 2 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 160 -60 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {egret_element.sym} 400 0 0 0 {name=XE2}
C {lab_pin.sym} 320 0 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 -60 0 0 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 60 0 0 {name=l15 sig_type=std_logic lab=vss}
C {egret_element.sym} 600 0 0 0 {name=XE3}
C {lab_pin.sym} 520 0 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 680 0 2 0 {name=l17 sig_type=std_logic lab=n3}
C {lab_pin.sym} 560 -60 0 0 {name=l18 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 -60 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=l20 sig_type=std_logic lab=vss}
C {egret_element.sym} 800 0 0 0 {name=XE4}
C {lab_pin.sym} 720 0 0 0 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 880 0 2 0 {name=l22 sig_type=std_logic lab=n4}
C {lab_pin.sym} 760 -60 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {egret_element.sym} 1000 0 0 0 {name=XE5}
C {lab_pin.sym} 920 0 0 0 {name=l26 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 0 2 0 {name=l27 sig_type=std_logic lab=n5}
C {lab_pin.sym} 960 -60 0 0 {name=l28 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1000 -60 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 60 0 0 {name=l30 sig_type=std_logic lab=vss}
C {egret_element.sym} 0 250 0 0 {name=XE6}
C {lab_pin.sym} -80 250 0 0 {name=l31 sig_type=std_logic lab=n5}
C {lab_pin.sym} 80 250 2 0 {name=l32 sig_type=std_logic lab=n6}
C {lab_pin.sym} -40 190 0 0 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 310 0 0 {name=l35 sig_type=std_logic lab=vss}
C {egret_element.sym} 200 250 0 0 {name=XE7}
C {lab_pin.sym} 120 250 0 0 {name=l36 sig_type=std_logic lab=n6}
C {lab_pin.sym} 280 250 2 0 {name=l37 sig_type=std_logic lab=n7}
C {lab_pin.sym} 160 190 0 0 {name=l38 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 190 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 310 0 0 {name=l40 sig_type=std_logic lab=vss}
C {egret_element.sym} 400 250 0 0 {name=XE8}
C {lab_pin.sym} 320 250 0 0 {name=l41 sig_type=std_logic lab=n7}
C {lab_pin.sym} 480 250 2 0 {name=l42 sig_type=std_logic lab=n8}
C {lab_pin.sym} 360 190 0 0 {name=l43 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 190 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 310 0 0 {name=l45 sig_type=std_logic lab=vss}
C {egret_element.sym} 600 250 0 0 {name=XE9}
C {lab_pin.sym} 520 250 0 0 {name=l46 sig_type=std_logic lab=n8}
C {lab_pin.sym} 680 250 2 0 {name=l47 sig_type=std_logic lab=n9}
C {lab_pin.sym} 560 190 0 0 {name=l48 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 190 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 310 0 0 {name=l50 sig_type=std_logic lab=vss}
C {egret_element.sym} 800 250 0 0 {name=XE10}
C {lab_pin.sym} 720 250 0 0 {name=l51 sig_type=std_logic lab=n9}
C {lab_pin.sym} 880 250 2 0 {name=l52 sig_type=std_logic lab=n10}
C {lab_pin.sym} 760 190 0 0 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 190 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 310 0 0 {name=l55 sig_type=std_logic lab=vss}
C {egret_element.sym} 1000 250 0 0 {name=XE11}
C {lab_pin.sym} 920 250 0 0 {name=l56 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1080 250 2 0 {name=l57 sig_type=std_logic lab=n11}
C {lab_pin.sym} 960 190 0 0 {name=l58 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1000 190 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 310 0 0 {name=l60 sig_type=std_logic lab=vss}
C {egret_element.sym} 0 500 0 0 {name=XE12}
C {lab_pin.sym} -80 500 0 0 {name=l61 sig_type=std_logic lab=n11}
C {lab_pin.sym} 80 500 2 0 {name=l62 sig_type=std_logic lab=n12}
C {lab_pin.sym} -40 440 0 0 {name=l63 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 440 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 560 0 0 {name=l65 sig_type=std_logic lab=vss}
C {egret_element.sym} 200 500 0 0 {name=XE13}
C {lab_pin.sym} 120 500 0 0 {name=l66 sig_type=std_logic lab=n12}
C {lab_pin.sym} 280 500 2 0 {name=l67 sig_type=std_logic lab=n13}
C {lab_pin.sym} 160 440 0 0 {name=l68 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 200 440 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 560 0 0 {name=l70 sig_type=std_logic lab=vss}
C {egret_element.sym} 400 500 0 0 {name=XE14}
C {lab_pin.sym} 320 500 0 0 {name=l71 sig_type=std_logic lab=n13}
C {lab_pin.sym} 480 500 2 0 {name=l72 sig_type=std_logic lab=n14}
C {lab_pin.sym} 360 440 0 0 {name=l73 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 440 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l75 sig_type=std_logic lab=vss}
C {egret_element.sym} 600 500 0 0 {name=XE15}
C {lab_pin.sym} 520 500 0 0 {name=l76 sig_type=std_logic lab=n14}
C {lab_pin.sym} 680 500 2 0 {name=l77 sig_type=std_logic lab=n15}
C {lab_pin.sym} 560 440 0 0 {name=l78 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 600 440 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 560 0 0 {name=l80 sig_type=std_logic lab=vss}
C {egret_element.sym} 800 500 0 0 {name=XE16}
C {lab_pin.sym} 720 500 0 0 {name=l81 sig_type=std_logic lab=n15}
C {lab_pin.sym} 880 500 2 0 {name=l82 sig_type=std_logic lab=n16}
C {lab_pin.sym} 760 440 0 0 {name=l83 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 440 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l85 sig_type=std_logic lab=vss}
C {egret_element.sym} 1000 500 0 0 {name=XD17}
C {lab_pin.sym} 920 500 0 0 {name=l86 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1080 500 2 0 {name=l87 sig_type=std_logic lab=d17_out}
C {lab_pin.sym} 960 440 0 0 {name=l88 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1000 440 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 560 0 0 {name=l90 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 0 1000 0 0 {name=XTB0}
C {lab_pin.sym} -60 1000 0 0 {name=l91 sig_type=std_logic lab=n0}
C {lab_pin.sym} 60 1000 2 0 {name=l92 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 960 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1040 0 0 {name=l94 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 200 1000 0 0 {name=XTB1}
C {lab_pin.sym} 140 1000 0 0 {name=l95 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 1000 2 0 {name=l96 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 180 960 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1040 0 0 {name=l98 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 400 1000 0 0 {name=XTB2}
C {lab_pin.sym} 340 1000 0 0 {name=l99 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 1000 2 0 {name=l100 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 380 960 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l102 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 600 1000 0 0 {name=XTB3}
C {lab_pin.sym} 540 1000 0 0 {name=l103 sig_type=std_logic lab=n3}
C {lab_pin.sym} 660 1000 2 0 {name=l104 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 580 960 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1040 0 0 {name=l106 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 800 1000 0 0 {name=XTB4}
C {lab_pin.sym} 740 1000 0 0 {name=l107 sig_type=std_logic lab=n4}
C {lab_pin.sym} 860 1000 2 0 {name=l108 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 780 960 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 1000 1000 0 0 {name=XTB5}
C {lab_pin.sym} 940 1000 0 0 {name=l111 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1060 1000 2 0 {name=l112 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 980 960 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1040 0 0 {name=l114 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 0 1200 0 0 {name=XTB6}
C {lab_pin.sym} -60 1200 0 0 {name=l115 sig_type=std_logic lab=n6}
C {lab_pin.sym} 60 1200 2 0 {name=l116 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 1160 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1240 0 0 {name=l118 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 200 1200 0 0 {name=XTB7}
C {lab_pin.sym} 140 1200 0 0 {name=l119 sig_type=std_logic lab=n7}
C {lab_pin.sym} 260 1200 2 0 {name=l120 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 180 1160 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1240 0 0 {name=l122 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 400 1200 0 0 {name=XTB8}
C {lab_pin.sym} 340 1200 0 0 {name=l123 sig_type=std_logic lab=n8}
C {lab_pin.sym} 460 1200 2 0 {name=l124 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 380 1160 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1240 0 0 {name=l126 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 600 1200 0 0 {name=XTB9}
C {lab_pin.sym} 540 1200 0 0 {name=l127 sig_type=std_logic lab=n9}
C {lab_pin.sym} 660 1200 2 0 {name=l128 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 580 1160 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1240 0 0 {name=l130 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 800 1200 0 0 {name=XTB10}
C {lab_pin.sym} 740 1200 0 0 {name=l131 sig_type=std_logic lab=n10}
C {lab_pin.sym} 860 1200 2 0 {name=l132 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 780 1160 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1240 0 0 {name=l134 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 1000 1200 0 0 {name=XTB11}
C {lab_pin.sym} 940 1200 0 0 {name=l135 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1060 1200 2 0 {name=l136 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 980 1160 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1240 0 0 {name=l138 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 0 1400 0 0 {name=XTB12}
C {lab_pin.sym} -60 1400 0 0 {name=l139 sig_type=std_logic lab=n12}
C {lab_pin.sym} 60 1400 2 0 {name=l140 sig_type=std_logic lab=tap12}
C {lab_pin.sym} -20 1360 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1440 0 0 {name=l142 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 200 1400 0 0 {name=XTB13}
C {lab_pin.sym} 140 1400 0 0 {name=l143 sig_type=std_logic lab=n13}
C {lab_pin.sym} 260 1400 2 0 {name=l144 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 180 1360 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1440 0 0 {name=l146 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 400 1400 0 0 {name=XTB14}
C {lab_pin.sym} 340 1400 0 0 {name=l147 sig_type=std_logic lab=n14}
C {lab_pin.sym} 460 1400 2 0 {name=l148 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 380 1360 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1440 0 0 {name=l150 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 600 1400 0 0 {name=XTB15}
C {lab_pin.sym} 540 1400 0 0 {name=l151 sig_type=std_logic lab=n15}
C {lab_pin.sym} 660 1400 2 0 {name=l152 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 580 1360 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1440 0 0 {name=l154 sig_type=std_logic lab=vss}
C {egret_tapbuf.sym} 800 1400 0 0 {name=XTB16}
C {lab_pin.sym} 740 1400 0 0 {name=l155 sig_type=std_logic lab=n16}
C {lab_pin.sym} 860 1400 2 0 {name=l156 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 780 1360 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1440 0 0 {name=l158 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -600 0 0 {name=p0 lab=in}
C {ipin.sym} -600 -570 0 0 {name=p1 lab=vctrl}
C {opin.sym} -600 -540 0 0 {name=p2 lab=tap0}
C {opin.sym} -600 -510 0 0 {name=p3 lab=tap1}
C {opin.sym} -600 -480 0 0 {name=p4 lab=tap2}
C {opin.sym} -600 -450 0 0 {name=p5 lab=tap3}
C {opin.sym} -600 -420 0 0 {name=p6 lab=tap4}
C {opin.sym} -600 -390 0 0 {name=p7 lab=tap5}
C {opin.sym} -600 -360 0 0 {name=p8 lab=tap6}
C {opin.sym} -600 -330 0 0 {name=p9 lab=tap7}
C {opin.sym} -600 -300 0 0 {name=p10 lab=tap8}
C {opin.sym} -600 -270 0 0 {name=p11 lab=tap9}
C {opin.sym} -600 -240 0 0 {name=p12 lab=tap10}
C {opin.sym} -600 -210 0 0 {name=p13 lab=tap11}
C {opin.sym} -600 -180 0 0 {name=p14 lab=tap12}
C {opin.sym} -600 -150 0 0 {name=p15 lab=tap13}
C {opin.sym} -600 -120 0 0 {name=p16 lab=tap14}
C {opin.sym} -600 -90 0 0 {name=p17 lab=tap15}
C {opin.sym} -600 -60 0 0 {name=p18 lab=tap16}
C {iopin.sym} -600 -30 0 0 {name=p19 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p20 lab=vss}
