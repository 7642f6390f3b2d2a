* stress_deep, written flat as the extraction names the devices and nets of its instances
.subckt stress_deep VCC B VSS
X1_xq1 VCC B x1_e VSS npn13g2 nx=1
X2_X3_xq1 VCC B x2_x3_e VSS npn13g2 nx=1
R0 x1_e VSS 1k
R1 x2_x3_e VSS 1k
.ends stress_deep
