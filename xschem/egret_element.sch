v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINV_N
l=0.13u
w=0.9u
ng=2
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
w=0.15u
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
C {lab_pin.sym} 570 -170 2 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 530 -200 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 570 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MCTL
l=0.13u
w=12.0u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -430 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -370 2 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -400 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 -400 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=MBLEED
l=0.22u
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
ng=2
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
l=0.35u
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
I0 = VDD through the pull-up TG (MPU_N || MSW, the whole TG in series with the control pFET MCTL || MBLEED), I1 = GND through the pull-down TG (MPD_N || MPD_P).
Non-inverting. Vctrl 0 V = fastest, VDD = slowest. No static current in either output state: the control pFET is in series with the pull-up TG.
Load: next element + 5 fF. Sizes in um, L = 0.13 unless noted, ng = fingers as the layout draws them (the models then take the folded S/D areas).
Sized on the EXTRACTED element (python -m egret_taps.layout.element: layout drawn at the sizes, kit LVS, egret_taps.pex, quick benches at the short PVT set; post-layout, tt 1.2 V 27 C unless noted).
With these sizes: t_rise_min 59.0 ps, energy per edge 13.0 / 10.4 / 17.7 fJ (tt / ss cold / ff hot; 2.4 % margin at ff), tuning ratio 4.6 / 5.2 / 4.2;
  the extracted 16-tap line locks to 2.0 ns at ff 1.32 V 85 C at Vctrl = 1.08 V (at L 0.18 its slowest total was 1.98 ns: no lock).
MCTL 12.0, ng 6: the control device and the cheapest delay: its gate sits on vctrl (static), so width costs no switched energy. 8 um: +1.9 ps. Its gate current droops
  the DLL hold capacitor (hand model 0.17 LSB over 1 ms at 12 um against 0.08 at 4 um, limit 0.5). Wider lowers the ratio at ff 85 C (node x shares charge into out). Planted fault: 0.15 um -> ratio 1.0.
MSW 1.6, ng 2: select pFET in series with MCTL; its gate (on inb) and drain (on out) are the largest switched capacitance. 1.7 um: -0.9 ps, +0.33 fJ at ff (margin 3.2 %); 1.5 um: +1.1 ps.
MINV_N 0.9, ng 2 / MINV_P 0.15: select inverter skewed low so that inb falls early on a rising input. MINV_P 0.3: +1.2 ps, +0.37 fJ at ff (the next element's inverter
  conducts while its input crawls up the bleeder-limited tail at Vctrl = VDD), but -22 ps falling delay (no row). MINV_N 1.0: -1.0 ps, +0.31 fJ at ff.
MBLEED 0.15 / L 0.22: bounds the maximum delay at Vctrl = VDD and keeps the output full swing; sets whether the line reaches 2.0 ns at ff 85 C.
  L 0.18: extracted line tops out at 1.98 ns at ff (no lock); L 0.25: lock at 1.06 V but 18.00 fJ at ff (0.8 % margin); L 0.35: 18.84 fJ (fails). Slower tails cost crowbar in the next select inverter.
MPU_N 0.15: nMOS half of the pull-up TG, gate = in, from x (behind MCTL like MSW: fed from VDD directly it lifted out to VDD - Vtn past 50 %
  without the control device and capped the slowest delay, 96 ps at ff, so the line could not reach 2.0 ns); minimum width: 0.3 um adds input capacitance, +0.25 ps, +0.17 fJ at ff.
MPD_N 0.15: pull-down TG nMOS at minimum width: it still conducts while inb falls, fighting the rising edge.
MPD_P 0.15 / L 0.35: pull-down TG pMOS; on a falling input it pulls out down against the still-on pull-up until inb rises. L 0.13: -23 ps falling delay, -0.3 ps rising, but +0.6 fJ at tt and ff.} -300 200 0 0 0.25 0.25 {}
