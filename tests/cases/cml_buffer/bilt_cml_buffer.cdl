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
xrt te VSS VSS rppd w=1.5u l=2.92u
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
