* stress_hand, written as an extracted netlist with 10 ohm in the collector lead
.subckt stress_hand VCC B E VSS
Xq1 VCC__t1 B__t1 E VSS npn13g2 nx=1
Rw0 VCC VCC__t1 10
Rw1 B B__t1 5
Cw0 B VSS 1e-15
.ends stress_hand
