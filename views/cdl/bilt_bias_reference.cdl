.SUBCKT bilt_bias_reference VBIAS LINE LINE_P LINE_N VDD VSS VCC
*.PININFO VBIAS:O LINE:B LINE_P:B LINE_N:B VDD:B VSS:B VCC:B
xq1 b1 b1 VSS VSS npn13G2 Nx=1 le=0.9u
xq2 b3 b1 e2 VSS npn13G2 Nx=1 le=0.9u
xq3 c3 b3 VSS VSS npn13G2 Nx=1 le=0.9u
xrf_0 VCC rf_1 VSS rppd w=1u l=3.31u
xrf_1 rf_1 rf_2 VSS rppd w=1u l=3.31u
xrf_2 rf_2 VBIAS VSS rppd w=1u l=3.31u
xrc3a_0 VBIAS c3t VSS rppd w=2u l=4.08u
xrc3b_0 c3t c3 VSS rppd w=1u l=2.35u
xr1_0 c3t r1_1 VSS rppd w=0.5u l=3.89u
xr1_1 r1_1 r1_2 VSS rppd w=0.5u l=3.89u
xr1_2 r1_2 r1_3 VSS rppd w=0.5u l=3.89u
xr1_3 r1_3 r1_4 VSS rppd w=0.5u l=3.89u
xr1_4 r1_4 r1_5 VSS rppd w=0.5u l=3.89u
xr1_5 r1_5 b1 VSS rppd w=0.5u l=3.89u
xr2_0 VBIAS r2_1 VSS rppd w=0.5u l=3.36u
xr2_1 r2_1 r2_2 VSS rppd w=0.5u l=3.36u
xr2_2 r2_2 r2_3 VSS rppd w=0.5u l=3.36u
xr2_3 r2_3 r2_4 VSS rppd w=0.5u l=3.36u
xr2_4 r2_4 r2_5 VSS rppd w=0.5u l=3.36u
xr2_5 r2_5 b3 VSS rppd w=0.5u l=3.36u
xr4_0 b3 r4_1 VSS rppd w=0.5u l=3.68u
xr4_1 r4_1 r4_2 VSS rppd w=0.5u l=3.68u
xr4_2 r4_2 r4_3 VSS rppd w=0.5u l=3.68u
xr4_3 r4_3 r4_4 VSS rppd w=0.5u l=3.68u
xr4_4 r4_4 r4_5 VSS rppd w=0.5u l=3.68u
xr4_5 r4_5 r4_6 VSS rppd w=0.5u l=3.68u
xr4_6 r4_6 r4_7 VSS rppd w=0.5u l=3.68u
xr4_7 r4_7 r4_8 VSS rppd w=0.5u l=3.68u
xr4_8 r4_8 r4_9 VSS rppd w=0.5u l=3.68u
xr4_9 r4_9 r4_10 VSS rppd w=0.5u l=3.68u
xr4_10 r4_10 r4_11 VSS rppd w=0.5u l=3.68u
xr4_11 r4_11 VSS VSS rppd w=0.5u l=3.68u
xr3_0 e2 VSS VSS rppd w=0.5u l=1.43u
.ENDS
