* Negative case for tests/test_sim.py: evlas__htbl_y1 with the T4 and T6_N inputs swapped
* inside the cell (a wiring error); the exhaustive vector test must report mismatches.
*.PININFO T2_N:I T4:I T6_N:I VGND:G VNB:G VPB:P VPWR:P Y:O
.subckt evlas__htbl_y1 T2_N T4 T6_N VGND VNB VPB VPWR Y
MP0 P0 T2_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y T6_N P0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP2 Y T4 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y T2_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN1 Y T6_N N0 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN2 N0 T4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
