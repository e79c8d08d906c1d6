* evlas__dcvs_xor3: static DCVS XOR3, dual-rail in and out: Y = A XOR B XOR C, Y_N = NOT Y.
* Shared three-level nfet tree: C level (N0: C_N, N1: C), B level (P: B XOR C = 1,
* Q: B XOR C = 0), A level steering P/Q to Y_N (XOR3 = 1) or Y (XOR3 = 0).
* Two cross-coupled pfets hold the high side.  Inputs must be complementary pairs.
* Sizing as dcvs_and2 but nfets 0.54 um (pfet 0.42 um): the three-high stack is the weakest
* pull-down of the DCVS cells, and 0.42 um nfets failed the vector test at ss (1.60 V, 100 C).
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
.subckt evlas__dcvs_xor3 A A_N B B_N C C_N VGND VNB VPB VPWR Y Y_N
MP0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y_N A_N P VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN1 Y A P VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN2 Y_N A Q VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN3 Y A_N Q VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN4 P B N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN5 P B_N N1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN6 Q B N1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN7 Q B_N N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN8 N0 C_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN9 N1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
.ends
