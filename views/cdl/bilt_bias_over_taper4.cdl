.SUBCKT bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS
*.PININFO IN:I LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:B
MN0L n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0L n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN0U n1 IN VSS VSS sg13_lv_nmos w=1.600u l=0.13u ng=2
MP0U n1 IN VDD VDD sg13_lv_pmos w=2.400u l=0.13u ng=2
MN1L n2 n1 VSS VSS sg13_lv_nmos w=5.285u l=0.13u ng=7
MP1L n2 n1 VDD VDD sg13_lv_pmos w=7.945u l=0.13u ng=7
MN1U n2 n1 VSS VSS sg13_lv_nmos w=5.285u l=0.13u ng=7
MP1U n2 n1 VDD VDD sg13_lv_pmos w=7.945u l=0.13u ng=7
MN2L n3 n2 VSS VSS sg13_lv_nmos w=17.600u l=0.13u ng=22
MP2L n3 n2 VDD VDD sg13_lv_pmos w=26.290u l=0.13u ng=22
MN2U n3 n2 VSS VSS sg13_lv_nmos w=17.600u l=0.13u ng=22
MP2U n3 n2 VDD VDD sg13_lv_pmos w=26.290u l=0.13u ng=22
MN3L LINE n3 VSS VSS sg13_lv_nmos w=58.035u l=0.13u ng=73
MP3L LINE n3 VDD VDD sg13_lv_pmos w=87.235u l=0.13u ng=73
MN3U LINE n3 VSS VSS sg13_lv_nmos w=58.035u l=0.13u ng=73
MP3U LINE n3 VDD VDD sg13_lv_pmos w=87.235u l=0.13u ng=73
.ENDS
.SUBCKT bilt_bias_reference VBIAS LINE LINE_P LINE_N VDD VSS VCC
*.PININFO VBIAS:O LINE:B LINE_P:B LINE_N:B VDD:B VSS:B VCC:B
xq1 b1 b1 VSS VSS npn13G2 Nx=1 le=0.9u
xq2 m2 b1 e2 VSS npn13G2 Nx=1 le=0.9u
xq3 c3 b3 VSS VSS npn13G2 Nx=1 le=0.9u
xrso_0 vint VBIAS VSS rppd w=2u l=1.74u
xrf_0 VCC rf_1 VSS rppd w=1u l=3.23u
xrf_1 rf_1 vint VSS rppd w=1u l=3.23u
xrc3a_0 vint c3t VSS rppd w=2u l=4.1u
xrc3b_0 c3t c3 VSS rppd w=2u l=1.27u
xr1_0 c3t r1_1 VSS rppd w=0.5u l=3.22u
xr1_1 r1_1 b1 VSS rppd w=0.5u l=3.22u
xr2a_0 vint r2a_1 VSS rppd w=0.5u l=3.93u
xr2a_1 r2a_1 r2a_2 VSS rppd w=0.5u l=3.93u
xr2a_2 r2a_2 r2a_3 VSS rppd w=0.5u l=3.93u
xr2a_3 r2a_3 m2 VSS rppd w=0.5u l=3.93u
xr2b_0 m2 r2b_1 VSS rppd w=0.5u l=3.06u
xr2b_1 r2b_1 b3 VSS rppd w=0.5u l=3.06u
xrbl_0 c3 rbl_1 VSS rppd w=0.5u l=3.04u
xrbl_1 rbl_1 rbl_2 VSS rppd w=0.5u l=3.04u
xrbl_2 rbl_2 rbl_3 VSS rppd w=0.5u l=3.04u
xrbl_3 rbl_3 rbl_4 VSS rppd w=0.5u l=3.04u
xrbl_4 rbl_4 rbl_5 VSS rppd w=0.5u l=3.04u
xrbl_5 rbl_5 rbl_6 VSS rppd w=0.5u l=3.04u
xrbl_6 rbl_6 VSS VSS rppd w=0.5u l=3.04u
xr4_0 b3 r4_1 VSS rppd w=0.5u l=3.56u
xr4_1 r4_1 r4_2 VSS rppd w=0.5u l=3.56u
xr4_2 r4_2 r4_3 VSS rppd w=0.5u l=3.56u
xr4_3 r4_3 r4_4 VSS rppd w=0.5u l=3.56u
xr4_4 r4_4 r4_5 VSS rppd w=0.5u l=3.56u
xr4_5 r4_5 r4_6 VSS rppd w=0.5u l=3.56u
xr4_6 r4_6 r4_7 VSS rppd w=0.5u l=3.56u
xr4_7 r4_7 r4_8 VSS rppd w=0.5u l=3.56u
xr4_8 r4_8 r4_9 VSS rppd w=0.5u l=3.56u
xr4_9 r4_9 r4_10 VSS rppd w=0.5u l=3.56u
xr4_10 r4_10 r4_11 VSS rppd w=0.5u l=3.56u
xr4_11 r4_11 r4_12 VSS rppd w=0.5u l=3.56u
xr4_12 r4_12 r4_13 VSS rppd w=0.5u l=3.56u
xr4_13 r4_13 VSS VSS rppd w=0.5u l=3.56u
xr3_0 e2 VSS VSS rppd w=0.5u l=2.14u
.ENDS
.SUBCKT bilt_bias_over_taper4 LINE LINE_P LINE_N VDD VSS VCC VBIAS IN_0
*.PININFO LINE:O LINE_P:B LINE_N:B VDD:B VSS:B VCC:B VBIAS:O IN_0:I
X0 IN_0 LINE LINE_P LINE_N VDD VSS VCC VBIAS bilt_taper4
X1 VBIAS LINE LINE_P LINE_N VDD VSS VCC bilt_bias_reference
.ENDS
