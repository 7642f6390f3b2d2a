.SUBCKT bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
MN0L n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0L n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN0U n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0U n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN1L n2 n1 VSS VSS sg13_lv_nmos w=5.285u l=0.13u ng=7
MP1L n2 n1 VDD VDD sg13_lv_pmos w=7.945u l=0.13u ng=7
MN1U n2 n1 VSS VSS sg13_lv_nmos w=5.285u l=0.13u ng=7
MP1U n2 n1 VDD VDD sg13_lv_pmos w=7.945u l=0.13u ng=7
MN2L n3 n2 VSS VSS sg13_lv_nmos w=17.600u l=0.13u ng=22
MP2L n3 n2 VDD VDD sg13_lv_pmos w=26.290u l=0.13u ng=22
MN2U n3 n2 VSS VSS sg13_lv_nmos w=17.600u l=0.13u ng=22
MP2U n3 n2 VDD VDD sg13_lv_pmos w=26.290u l=0.13u ng=22
MN3L LINE n3 VSS VSS sg13_lv_nmos w=58.035u l=0.13u ng=73
MP3L LINE n3 VDD VDD sg13_lv_pmos w=87.235u l=0.13u ng=73
MN3U LINE n3 VSS VSS sg13_lv_nmos w=58.035u l=0.13u ng=73
MP3U LINE n3 VDD VDD sg13_lv_pmos w=87.235u l=0.13u ng=73
.ENDS
.SUBCKT bilt_taper4_stack IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
X0 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS bilt_taper4
X1 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS bilt_taper4
.ENDS
