.SUBCKT bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
MN0L n1 IN VSS VSS sg13_lv_nmos w=3.200u l=0.13u ng=4
MP0L n1 IN VDD VDD sg13_lv_pmos w=4.800u l=0.13u ng=4
MN0U n1 IN VSS VSS sg13_lv_nmos w=3.200u l=0.13u ng=4
MP0U n1 IN VDD VDD sg13_lv_pmos w=4.800u l=0.13u ng=4
MN1L n2 n1 VSS VSS sg13_lv_nmos w=10.780u l=0.13u ng=14
MP1L n2 n1 VDD VDD sg13_lv_pmos w=16.170u l=0.13u ng=14
MN1U n2 n1 VSS VSS sg13_lv_nmos w=10.780u l=0.13u ng=14
MP1U n2 n1 VDD VDD sg13_lv_pmos w=16.170u l=0.13u ng=14
MN2L n3 n2 VSS VSS sg13_lv_nmos w=36.340u l=0.13u ng=46
MP2L n3 n2 VDD VDD sg13_lv_pmos w=54.280u l=0.13u ng=46
MN2U n3 n2 VSS VSS sg13_lv_nmos w=36.340u l=0.13u ng=46
MP2U n3 n2 VDD VDD sg13_lv_pmos w=54.280u l=0.13u ng=46
MN3L LINE n3 VSS VSS sg13_lv_nmos w=121.635u l=0.13u ng=153
MP3L LINE n3 VDD VDD sg13_lv_pmos w=182.835u l=0.13u ng=153
MN3U LINE n3 VSS VSS sg13_lv_nmos w=121.635u l=0.13u ng=153
MP3U LINE n3 VDD VDD sg13_lv_pmos w=182.835u l=0.13u ng=153
.ENDS
