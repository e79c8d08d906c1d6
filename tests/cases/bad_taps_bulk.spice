*.EVLAS taps=ends
.subckt t_bad A VGND VPWR Y
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.77 L=0.15
.ends
