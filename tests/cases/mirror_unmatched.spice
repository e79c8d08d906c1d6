* A differential pair whose right side has no partner for MN2: the mirror ordering must refuse it.
*.EVLAS mirror=Y:Y_N
.subckt mirror_unmatched A A_N Y Y_N VGND VNB VPB VPWR
MP0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 Y_N A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
.ends
