* evlas__htbl_y0: 7/3 counter output Y0 = [1]~[2] OR [3]~[4] OR [5]~[6] OR [7] (paper
* Section IV, Eq. 4; ~ = AND NOT), built by the rule of Fig. 2b from the dual-rail outputs of
* htbl_th1..7 (Tk = Y of htbl_thk, Tk_N = its Y_N):
*   pull-up, on-set:    s = 1: pfets T1_N, T2;  s = 3: T3_N, T4;  s = 5: T5_N, T6;  s = 7 (outer): T7_N
*   pull-down, off-set: s = 0 (outer): nfet T1_N;  s = 2: nfets T2, T3_N;  s = 4: T4, T5_N;  s = 6: T6, T7_N
* Complementary only for codes the threshold gates can produce (T7 => T6 => ... => T1) once
* resolved; while they precharge (all inputs high) the output is low.  Valid while CLK is high.
* Sizing: nfet 0.36 um (minimum); pfet 0.75 um, near the full 0.775 um pfet row.  At code s = 1
* one pfet pair charges Y and, through T4/T6, P1 and P2; with 0.42 um pfets Y reached only
* 1.41 V of 1.60 V 0.8 ns after the inputs at ss (100 C) after extraction (1.59 V before
* layout), 1.47 V with 0.5 um, 1.52 V with 0.64 um; 0.75 um gives 1.54 V.
*.PININFO T1_N:I T2:I T3_N:I T4:I T5_N:I T6:I T7_N:I VGND:G VNB:G VPB:P VPWR:P Y:O
.subckt evlas__htbl_y0 T1_N T2 T3_N T4 T5_N T6 T7_N VGND VNB VPB VPWR Y
MP0 P0 T1_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP1 Y T2 P0 VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP2 P1 T3_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP3 Y T4 P1 VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP4 P2 T5_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP5 Y T6 P2 VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MP6 Y T7_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.75 L=0.15
MN0 Y T1_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN1 Y T2 N0 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN2 N0 T3_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN3 Y T4 N1 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN4 N1 T5_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN5 Y T6 N2 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN6 N2 T7_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
