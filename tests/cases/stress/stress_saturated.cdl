.SUBCKT stress_saturated VCC C B VSS
*.PININFO VCC:B C:B B:I VSS:B
xq1 C B VSS VSS npn13G2 Nx=1 le=0.9u
.ENDS
