.SUBCKT bilt_cml_buffer IN_P IN_N LINE_P LINE_N LINE VBIAS VDD VSS VCC
*.PININFO IN_P:I IN_N:I LINE_P:O LINE_N:O LINE:B VBIAS:B VDD:B VSS:B VCC:B
xqt tc VBIAS te VSS npn13G2 Nx=1 le=0.9u
xqp cn IN_P tail VSS npn13G2 Nx=1 le=0.9u
xqn cp IN_N tail VSS npn13G2 Nx=1 le=0.9u
xqfp0 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp1 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp2 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp3 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp4 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp5 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp6 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfp7 VCC cp LINE_P VSS npn13G2 Nx=1 le=0.9u
xqfn0 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn1 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn2 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn3 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn4 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn5 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn6 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xqfn7 VCC cn LINE_N VSS npn13G2 Nx=1 le=0.9u
xrt te VSS VSS rppd w=2u l=3.98u
xrtc tail tc VSS rppd w=2u l=0.5u
xrlp VCC cp VSS rppd w=2u l=2.12u
xrln VCC cn VSS rppd w=2u l=2.12u
xrpp0 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp1 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp2 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp3 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp4 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp5 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp6 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpp7 LINE_P VSS VSS rppd w=0.5u l=3.19u
xrpn0 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn1 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn2 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn3 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn4 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn5 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn6 LINE_N VSS VSS rppd w=0.5u l=3.19u
xrpn7 LINE_N VSS VSS rppd w=0.5u l=3.19u
.ENDS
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
.SUBCKT bilt_cml_under_taper4 LINE_P LINE_N LINE VBIAS VDD VSS VCC IN_P_0 IN_N_0 IN_1
*.PININFO LINE_P:O LINE_N:O LINE:B VBIAS:B VDD:B VSS:B VCC:B IN_P_0:I IN_N_0:I IN_1:I
X0 IN_P_0 IN_N_0 LINE_P LINE_N LINE VBIAS VDD VSS VCC bilt_cml_buffer
X1 IN_1 LINE LINE_P LINE_N VDD VSS VCC VBIAS bilt_taper4
.ENDS
