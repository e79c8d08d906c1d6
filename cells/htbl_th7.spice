* evlas__htbl_th7: clocked differential latch-based threshold gate, 7 unit-weight data
* inputs, threshold T = 7: Y = 1 when at least 7 of A0..A6 are 1 (Y_N its complement).
* Circuit style: paper Section II, Fig. 1 (latched comparator, data bank, threshold mapping
* bank, always-on half-weight device).  All htbl_th1..7 cells share this topology and differ
* only in the gates of the threshold bank MNT0..MNT5: T-1 of them tied to VPWR, the rest
* to VGND (retie one gate to shift T by one).
*
* Clock: precharge on CLK low (Y, Y_N pulled to VPWR by MPP0, MPP1; the clocked feet
* MNF0, MNF1 off, so no current flows), evaluate on CLK high.  Data must be stable
* before CLK rises and is ignored once the latch has resolved; Y/Y_N are both high during
* precharge and complementary, full swing, while CLK is high (a dual-rail pair for the
* htbl_y* gates).
* Data side: the data bank pulls ND to VGND; ND sits under foot MNF1 and latch nfet MNL1
* (drain Y_N), so more data current pulls Y_N down and Y up.  Threshold side: NT under
* MNF0 and MNL0 (drain Y) with T-1 unit devices plus the half-weight MNH:
* Y = 1 iff s > T - 1/2, i.e. s >= T; never a tie.
*
* Layout: each bank sits between its net (ND or NT) and VGND, and each side has its own
* clocked foot between the latch and the bank, so that along the nfet row the bank's
* contacts alternate between its one net and VGND (which the contacts reach straight down
* on li1); a shared foot under both banks would interleave two routed nets in one row.
*
* Sizing (L = 0.15 um everywhere; the kit's special_nfet_01v8 below 0.42 um exists only
* for L = 0.15..0.18 and W = 0.36..0.42, so a longer-L half device is not available):
*  - unit weight = two 0.36 um fingers (m=2); half weight MNH = one 0.36 um finger.
*    All bank devices are the same 0.36 um special_nfet, so the 2:1 ratio holds at every
*    process corner.
*  - latch nfets MNL0/1 and feet MNF0/1 one 0.54 um finger each.  Two fingers each
*    doubles the s = T margin at T = 7 (+0.14 V against +0.035 V at ss, pre-layout) but
*    the extra latch contacts could only be routed in a 45-site cell instead of 31.
*  - no precharge of the latch sources M0, M1: the latch nfets, on while Y and Y_N are
*    precharged, hold them near VPWR - Vt on both sides alike.
*  - pfets: precharge of Y, Y_N 0.42 um; the cross-coupled pair 0.775 um (they cost no
*    width: the nfet row sets the cell width).
*  Matched pairs for layout: MNL0/MNL1, MNF0/MNF1, MPL0/MPL1, MPP0/MPP1, and the ND and
*  NT banks (same finger count per net, same diffusion sharing).
*.PININFO CLK:I A0:I A1:I A2:I A3:I A4:I A5:I A6:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
*.EVLAS mirror=Y:Y_N,M0:M1,NT:ND
.subckt evlas__htbl_th7 CLK A0 A1 A2 A3 A4 A5 A6 VGND VNB VPB VPWR Y Y_N
* precharge
MPP0 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPP1 Y_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* latched comparator
MPL0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
MPL1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
MNL0 Y Y_N M0 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNL1 Y_N Y M1 VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
* clocked feet, one a side
MNF0 M0 CLK NT VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNF1 M1 CLK ND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
* data bank: unit weight each
MND0 ND A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND1 ND A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND2 ND A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND3 ND A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND4 ND A4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND5 ND A5 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND6 ND A6 VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* threshold mapping bank: 6 unit(s) on (gate VPWR), 0 off (gate VGND)
MNT0 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT1 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT2 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT3 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT4 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT5 NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* half weight, always on
MNH NT VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* dummy, always off: gives NT the same junction load as ND (14 fingers a side)
MNX NT VGND VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
