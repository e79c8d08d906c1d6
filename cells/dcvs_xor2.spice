* evlas__dcvs_xor2: static DCVS XOR2, dual-rail in and out: Y = A XOR B, Y_N = NOT Y.
* Shared nfet tree: B/B_N at the bottom (nodes N0: B_N, N1: B), A/A_N steer each node to
* Y_N (XOR = 1) or Y (XOR = 0).  Two cross-coupled pfets hold the high side.
* Inputs must be complementary pairs.  Sizing as dcvs_and2 (nfet 0.54 um, pfet 0.42 um), but
* the bottom (B/B_N) nfets 1.08 um, two fingers: after extraction at ss (1.60 V, 100 C) the
* rising output reached only 1.48 V 0.8 ns after the inputs with all nfets 0.54 um (the
* falling side fights the cross-coupled pfet, then the rising side charges its wiring);
* wider pfets made it worse (0.55 um: 1.45 V, estimated on the extraction).
*.PININFO A:I A_N:I B:I B_N:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
.subckt evlas__dcvs_xor2 A A_N B B_N VGND VNB VPB VPWR Y Y_N
MP0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y_N A N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN1 Y A_N N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN2 Y_N A_N N1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN3 Y A N1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN4 N0 B_N VGND VNB sky130_fd_pr__nfet_01v8 W=1.08 L=0.15
MN5 N1 B VGND VNB sky130_fd_pr__nfet_01v8 W=1.08 L=0.15
.ends
