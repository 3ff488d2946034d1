v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {negative case for egret_taps.xschem.netlist: a symbol that does not exist and a transistor with open terminals; xschem exits 10} 0 -100 0 0 0.2 0.2 {}
C {no_such_symbol.sym} 0 0 0 0 {name=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
