v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINV_N
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MINV_P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 2 0 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=MPU_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 -230 2 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 570 -170 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 -200 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 570 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MCTL
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -370 2 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -400 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 -400 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=MBLEED
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 -430 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 -370 2 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 530 -400 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -400 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MSW
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 2 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 320 -170 2 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -200 0 0 {name=l23 sig_type=std_logic lab=inb}
C {lab_pin.sym} 320 -200 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MPD_N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 30 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l27 sig_type=std_logic lab=inb}
C {lab_pin.sym} 320 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MPD_P
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 -30 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 30 2 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 530 0 0 0 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 570 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {ipin.sym} -300 -400 0 0 {name=p0 lab=in}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -320 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vss}
T {egret_element: voltage-controlled delay element, a transmission-gate 2:1 mux with select = in,
I0 = VDD through the pull-up TG (MPU_N || MSW, MSW in series with the control pFET MCTL || MBLEED), I1 = GND through the pull-down TG (MPD_N || MPD_P).
Non-inverting. Vctrl 0 V = fastest, VDD = slowest. No static current in either output state: the control pFET is in series with the select pFET MSW.
Load: next element + 5 fF. Sizes in um, L = 0.13 unless noted; reasons (numbers from egret_taps/benches, tt 1.2 V 27 C unless noted):
MCTL 4.0: the control device; wider gives a smaller minimum delay (4.5 um: -1 ps) but its gate leakage (about 17 pA/um at Vctrl = 0) is the DLL hold droop. Planted fault: 0.15 um -> ratio about 2.
MSW 1.6: select pFET in series with MCTL. Its gate (on inb) and drain (on out) are the largest switched capacitance: 2.15 um (first cut) cost about 1.5 fJ per edge more at typical for 2 ps less delay.
MINV_N 0.9 / MINV_P 0.3: select inverter skewed low so that inb falls early on a rising input (minimum delay). MINV_P small: the crossbar current of the next element while
  its input crawls up the bleeder-limited tail at Vctrl = VDD made the energy per edge at ff 1.32 V 85 C fail (20.0 fJ vs 18.15 fJ) with the first-cut 0.45 um. Costs falling delay only (no row).
MBLEED 0.15 / L 0.20: bounds the maximum delay at Vctrl = VDD (ratio about 4.5-4.8) and keeps the output full swing at every corner; L 0.13 gave ratio 3.4 at ff 1.32 V 85 C (first-cut sizes), too little margin.
MPU_N 0.15: nMOS half of the pull-up TG, gate = in, passes VDD - Vtn; minimum: 0.3 um adds input capacitance for no gain (+0.6 ps, +0.2 fJ).
MPD_N 0.15 / MPD_P 0.15: pull-down TG at minimum width: the falling delay is set by MINV_P charging inb, and MPD_N still conducts while inb falls, fighting the rising edge.} -300 200 0 0 0.25 0.25 {}
