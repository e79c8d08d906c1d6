* evlas__buf_4: buffer, output stage four times the unit drive
*.PININFO A:I X:O VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__buf_4 A VGND VNB VPB VPWR X
MN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP0 X_N A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.77 L=0.15
MN1 X X_N VGND VNB sky130_fd_pr__nfet_01v8 W=2.16 L=0.15
MP1 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 W=3.08 L=0.15
.ends
