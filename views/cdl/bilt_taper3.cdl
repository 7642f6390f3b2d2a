.SUBCKT bilt_taper3 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
MN0L n1 IN VSS VSS sg13_lv_nmos w=3.200u l=0.13u ng=4
MP0L n1 IN VDD VDD sg13_lv_pmos w=4.800u l=0.13u ng=4
MN0U n1 IN VSS VSS sg13_lv_nmos w=3.200u l=0.13u ng=4
MP0U n1 IN VDD VDD sg13_lv_pmos w=4.800u l=0.13u ng=4
MN1L n2 n1 VSS VSS sg13_lv_nmos w=16.170u l=0.13u ng=21
MP1L n2 n1 VDD VDD sg13_lv_pmos w=24.255u l=0.13u ng=21
MN1U n2 n1 VSS VSS sg13_lv_nmos w=16.170u l=0.13u ng=21
MP1U n2 n1 VDD VDD sg13_lv_pmos w=24.255u l=0.13u ng=21
MN2L LINE n2 VSS VSS sg13_lv_nmos w=81.600u l=0.13u ng=102
MP2L LINE n2 VDD VDD sg13_lv_pmos w=121.890u l=0.13u ng=102
MN2U LINE n2 VSS VSS sg13_lv_nmos w=81.600u l=0.13u ng=102
MP2U LINE n2 VDD VDD sg13_lv_pmos w=121.890u l=0.13u ng=102
.ENDS
