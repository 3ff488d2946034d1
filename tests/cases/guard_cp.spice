* A small charge-pump-like cell for the guard-ring check tests (written for this project):
* the same cell name as the DLL's pump, a few MOS and one rppd, so egret_taps.layout.dll.cp
* draws it with its ring.
.subckt egret_dll_cp up dn vcp vdd vss
MPSW nu up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MPSRC vcp vbp nu vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
MBP vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
MNSRC vcp vbn nd vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
MNSW nd dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MBN vbn vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
MBN2 vbp vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XRB vdd vbn vss rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends
