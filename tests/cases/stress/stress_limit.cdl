.SUBCKT stress_limit VCC C B E D VSS
*.PININFO VCC:B C:B B:B E:B D:B VSS:B
xq1 C B E VSS npn13G2 Nx=1 le=0.9u
MN1 D VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS
