* evlas__buf_2: buffer, output stage twice the unit drive
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__buf_2 A VGND VNB VPB VPWR X
MN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 X_N A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
MN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 W=1.08 L=0.15
MP1 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 W=1.54 L=0.15
.ends
