* two small inverter chains with the tapers' ports, for the taper_line testbench
.subckt bilt_taper3 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
XN0 LINE IN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20
XP0 LINE IN VDD VDD sg13_lv_pmos w=60u l=0.13u ng=20
.ends
.subckt bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
XN0 n1 IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XP0 n1 IN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XN1 LINE n1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20
XP1 LINE n1 VDD VDD sg13_lv_pmos w=60u l=0.13u ng=20
.ends
