.SUBCKT stress_empty VCC B VSS
*.PININFO VCC:B B:I VSS:B
X1 VCC B VSS stress_load
.ENDS
.SUBCKT stress_load A B VSS
*.PININFO A:B B:B VSS:B
xr1 A B VSS rppd w=0.5u l=2u
.ENDS
