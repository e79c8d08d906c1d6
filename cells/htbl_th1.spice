* evlas__htbl_th1: clocked differential latch-based threshold gate, 7 unit-weight data
* inputs, threshold T = 1: Y = 1 when at least 1 of A0..A6 are 1 (Y_N its complement).
* Circuit style: paper Section II, Fig. 1 (latched comparator, data bank, threshold mapping
* bank, always-on half-weight device).  All htbl_th1..7 cells share this topology and differ
* only in the gates of the threshold bank MNT0..MNT5: T-1 of them tied to VPWR, the rest
* to VGND (retie one gate to shift T by one).
*
* Clock: precharge on CLK low (Y, Y_N, ND, NT pulled to VPWR by MPP0..3, foot MNF off),
* evaluate on CLK high.  Data must be stable before CLK rises (the margin test holds the
* data inputs' 50 % crossing to 150 ps before CLK's, at ss) and is ignored once the latch
* has resolved; Y/Y_N are both high during precharge and complementary, full swing,
* while CLK is high (a dual-rail pair for the htbl_y* gates).
* Data side: the data bank sinks ND, under MNL1 whose drain is Y_N, so more data current
* pulls Y_N down and Y up.  Threshold side: NT under MNL0 (drain Y) with T-1 unit devices
* plus the half-weight MNH: Y = 1 iff s > T - 1/2, i.e. s >= T; never a tie.
*
* Sizing (L = 0.15 um everywhere; the kit's special_nfet_01v8 below 0.42 um exists only
* for L = 0.15..0.18 and W = 0.36..0.42, so a longer-L half device is not available):
*  - unit weight = two 0.36 um fingers (m=2); half weight MNH = one 0.36 um finger.
*    All bank devices are the same 0.36 um special_nfet, so the 2:1 ratio holds at every
*    process corner.  (Tried and rejected in exploratory runs: a 0.54 um unit with a 0.36 um
*    half mixes two device models, so the ratio moves with the corner: wrong decisions at
*    tt, ff and sf; a single 0.36 um unit with a two-in-series half: the half is too weak,
*    wrong decisions at s = T-1 for T >= 6.)
*  - ND and NT are precharged (MPP2, MPP3): without it the previous evaluation's internal
*    state decided s = T wrongly (an ND/NT equaliser alone failed at sf).  They are 0.775 um
*    (the d7t pfet maximum): data inputs that switch shortly before CLK rises share charge
*    between ND and F, and a wider precharge restores ND in time (the s = T case at T = 7
*    needs it for a 150 ps setup time at ss).
*  - cross-coupled pfets MPL0/1 0.775 um: faster regeneration (the pfet row has room: the
*    cell width is set by its 34 nfet fingers, not its 6 pfets).
*  - latch nfets MNL0/1 two 0.54 um fingers each, foot MNF three 0.54 um fingers: the bank
*    current flows through them, and narrower devices compress the difference between
*    s = T-1 and s = T at T = 6, 7 (the foot's third finger raised the ss s = T margin of
*    htbl_th7 from +0.05 V to +0.09 V, see reports/margin.md).
*  - output precharge pfets MPP0/1 at the 0.42 um minimum (CLK load).
*  Matched pairs for layout: MNL0/MNL1, MPL0/MPL1, MPP0/MPP1, MPP2/MPP3, and the ND and
*  NT banks (same finger count per net, same diffusion sharing).
*.PININFO CLK:I A0:I A1:I A2:I A3:I A4:I A5:I A6:I VGND:G VNB:G VPB:P VPWR:P Y:O Y_N:O
.subckt evlas__htbl_th1 CLK A0 A1 A2 A3 A4 A5 A6 VGND VNB VPB VPWR Y Y_N
* precharge
MPP0 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPP1 Y_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPP2 NT CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
MPP3 ND CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
* latched comparator
MPL0 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
MPL1 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.775 L=0.15
MNL0 Y Y_N NT VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15 m=2
MNL1 Y_N Y ND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15 m=2
* data bank: unit weight each
MND0 ND A0 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND1 ND A1 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND2 ND A2 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND3 ND A3 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND4 ND A4 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND5 ND A5 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND6 ND A6 F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* threshold mapping bank: 0 unit(s) on (gate VPWR), 6 off (gate VGND)
MNT0 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT1 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT2 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT3 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT4 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT5 NT VGND F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* half weight, always on
MNH NT VPWR F VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* clocked foot
MNF F CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15 m=3
.ends
