* evlas__htbl_y2: 7/3 counter output Y2 = [4] (paper Section IV, Eq. 4), the Boolean stage
* built by the rule of Fig. 2b: the on-set s in [4, 7] is an outer interval, one pfet gated
* by T4_N in the pull-up; the off-set s in [0, 3] is an outer interval, one nfet gated by
* T4_N in the pull-down.  The rule therefore gives an inverter of T4_N (the Y_N output of
* htbl_th4), not a wire from T4: like Y0 and Y1 it is low while the threshold gates
* precharge (T4_N high) and valid while CLK is high, and it buffers the latch node.
* Sizing: minimum devices (nfet 0.36 um, pfet 0.42 um), the same as every input of the
* htbl_y* gates, so one threshold output sees the same load per fan-out whichever gate.
*.PININFO T4_N:I VGND:G VNB:G VPB:P VPWR:P Y:O
.subckt evlas__htbl_y2 T4_N VGND VNB VPB VPWR Y
MP0 Y T4_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN0 Y T4_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
