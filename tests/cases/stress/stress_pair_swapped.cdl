.SUBCKT stress_pair VCC B1 E1 B2 E2 IN_P IN_N S2 VSS
*.PININFO VCC:B B1:I E1:O B2:I E2:I IN_P:I IN_N:I S2:I VSS:B
MN2 S2 IN_N S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
MN1 VSS IN_P VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xq2 VCC B2 E2 VSS npn13G2 Nx=1 le=0.9u
xq1 VCC B1 E1 VSS npn13G2 Nx=1 le=0.9u
.ENDS
