* evlas__htbl_y1: 7/3 counter output Y1 = [2] AND NOT [4] OR [6] (paper Section IV, Eq. 4),
* built by the rule of Fig. 2b from the dual-rail outputs of htbl_th2/4/6 (Tk = Y of
* htbl_thk, Tk_N = its Y_N):
*   pull-up, on-set:   s in [2, 3]: pfets T2_N, T4 in series;  s in [6, 7] (outer): pfet T6_N
*   pull-down, off-set: s in [0, 1] (outer): nfet T2_N;        s in [4, 5]: nfets T4, T6_N in series
* The two networks are complementary only for codes the threshold gates can produce
* (T6 => T4 => T2), and only once they have resolved: while they precharge (all inputs high)
* the pull-up is off and the output is low; Y1 is valid while CLK is high.
* Sizing: minimum devices (nfet 0.36 um, pfet 0.42 um): the loads are one threshold-gate
* data input (two 0.36 um fingers) and a wire.
*.PININFO T2_N:I T4:I T6_N:I VGND:G VNB:G VPB:P VPWR:P Y:O
.subckt evlas__htbl_y1 T2_N T4 T6_N VGND VNB VPB VPWR Y
MP0 P0 T2_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 Y T4 P0 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP2 Y T6_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y T2_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN1 Y T4 N0 VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MN2 N0 T6_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
