.SUBCKT bilt_taper3 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
MN0L n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0L n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN0U n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0U n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN1L n2 n1 VSS VSS sg13_lv_nmos w=7.900u l=0.13u ng=10
MP1L n2 n1 VDD VDD sg13_lv_pmos w=11.850u l=0.13u ng=10
MN1U n2 n1 VSS VSS sg13_lv_nmos w=7.900u l=0.13u ng=10
MP1U n2 n1 VDD VDD sg13_lv_pmos w=11.850u l=0.13u ng=10
MN2L LINE n2 VSS VSS sg13_lv_nmos w=38.955u l=0.13u ng=49
MP2L LINE n2 VDD VDD sg13_lv_pmos w=58.555u l=0.13u ng=49
MN2U LINE n2 VSS VSS sg13_lv_nmos w=38.955u l=0.13u ng=49
MP2U LINE n2 VDD VDD sg13_lv_pmos w=58.555u l=0.13u ng=49
.ENDS
