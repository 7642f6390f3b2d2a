.SUBCKT stress_fed VCC B E VSS
*.PININFO VCC:B B:I E:O VSS:B
xq1 VCC B E VSS npn13G2 Nx=1 le=0.9u
.ENDS
.SUBCKT stress_feed VCC B VSS
*.PININFO VCC:B B:O VSS:B
Bbase B VSS V = max(0, v(VCC) - 0.62)
X1 VCC VSS VSS stress_feed_stage
.ENDS
.SUBCKT stress_feed_stage C B VSS
*.PININFO C:B B:I VSS:B
xq1 C B VSS VSS npn13G2 Nx=1 le=0.9u
.ENDS
