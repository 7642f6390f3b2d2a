.SUBCKT stress_slow VCC B E VSS
*.PININFO VCC:B B:I E:O VSS:B
xq1 VCC B E VSS npn13G2 Nx=1 le=0.9u
.ENDS
