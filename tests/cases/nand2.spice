* test case: 2-input NAND, series nfets
.subckt t_nand2 A B VGND VNB VPB VPWR Y
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.6 L=0.15
.ends
