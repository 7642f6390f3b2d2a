* schematic of bilt_cml_buffer, written by bilt.views.cdl.subckt from bilt.slices.cml_buffer.circuit(DESIGN)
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
xrpp0 LINE_P VSS VSS rppd w=2u l=3.13u
xrpp1 LINE_P VSS VSS rppd w=2u l=3.13u
xrpn0 LINE_N VSS VSS rppd w=2u l=3.13u
xrpn1 LINE_N VSS VSS rppd w=2u l=3.13u
.ENDS
