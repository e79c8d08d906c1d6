* test case: Y = !(A1 A2 + B1); an Euler path exists in both rows with order A1 A2 B1
.subckt t_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
.ends
