* test case: two inverters on unrelated nets; the nfet row has four odd vertices
* (A's and B's outputs), so no single chain: the true minimum has one break
.subckt t_two_inv A B VGND VNB VPB VPWR YA YB
MN0 YA A VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN1 YB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP0 YA A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP1 YB B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
.ends
