.SUBCKT stress_edge VCC C VSS
*.PININFO VCC:B C:B VSS:B
xq1 C VSS VSS VSS npn13G2 Nx=1 le=0.9u
.ENDS
