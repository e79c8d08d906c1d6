* evlas__dcvs_maj3: static DCVS majority of three, dual-rail in and out:
* Y = AB + AC + BC, Y_N = NOT Y (the carry of a full adder).
* Y_N side: A in series with (B parallel C), parallel with B in series with C; the Y side is
* the same tree on the complements (majority is self-dual).  Two cross-coupled pfets.
* Inputs must be complementary pairs.  Sizing as dcvs_and2 (nfet 0.54 um, pfet 0.42 um).
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
.subckt evlas__dcvs_maj3 A A_N B B_N C C_N VGND VNB VPB VPWR Y Y_N
MP0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y_N A N0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN1 N0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN2 N0 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN3 Y_N B N1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN4 N1 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN5 Y A_N N2 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN6 N2 B_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN7 N2 C_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN8 Y B_N N3 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN9 N3 C_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
.ends
