* A cross-coupled latch (X, X_N) with an inverter on each node (Y = !X, Y_N = !X_N): the latch
* gate nets also drive the buffers' gates, away from the centre columns.
*.PININFO Y:O Y_N:O VGND:G VNB:G VPB:P VPWR:P
*.EVLAS mirror=X:X_N,Y:Y_N
.subckt t_latch_buffered Y Y_N VGND VNB VPB VPWR
MPL0 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPL1 X_N X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNL0 X X_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNL1 X_N X VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPO0 Y X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNO0 Y X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPO1 Y_N X_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNO1 Y_N X_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
