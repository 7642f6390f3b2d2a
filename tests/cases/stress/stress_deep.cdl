.SUBCKT stress_deep VCC B VSS
*.PININFO VCC:B B:I VSS:B
X1 VCC B VSS stress_stage
X2 VCC B VSS stress_block
.ENDS
.SUBCKT stress_block C B VSS
*.PININFO C:B B:I VSS:B
X3 C B VSS stress_stage
.ENDS
.SUBCKT stress_stage C B VSS
*.PININFO C:B B:I VSS:B
xq1 C B e VSS npn13G2 Nx=1 le=0.9u
Re e VSS 1k
.ENDS
