* evlas__dcvs_and2: static DCVS AND2, dual-rail in and out: Y = A AND B, Y_N = NOT Y.
* Two cross-coupled pfets; nfet tree A.B pulls Y_N low, tree A_N + B_N pulls Y low.
* Inputs must be complementary pairs (A_N = NOT A, B_N = NOT B).
* Sizing: a static DCVS gate is ratioed while it switches: the nfet tree must pull the
* falling output below the trip point against the cross-coupled pfet that is still on.
* So the pfets are the 0.42 um minimum and the nfets 0.54 um, the widest single finger of
* the d7t nfet row: 0.36 um failed the exhaustive vector test at ss (1.60 V, 100 C) before
* layout, and 0.42 um after extraction (a 1 reached only 1.28 V at the sample).
*.PININFO A:I A_N:I B:I B_N:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
.subckt evlas__dcvs_and2 A A_N B B_N VGND VNB VPB VPWR Y Y_N
MP0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y_N A N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN1 N0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN2 Y A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN3 Y B_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
.ends
