* evlas__htbl_th7: clocked differential latch-based threshold gate, 7 unit-weight data
* inputs, threshold T = 7: Y = 1 when at least 7 of A0..A6 are 1 (Y_N its complement).
* Circuit style: paper Section II, Fig. 1 (latched comparator, data bank, threshold mapping
* bank, always-on half-weight device).  All htbl_th1..7 cells share this topology and differ
* only in the gates of the threshold bank MNT0..MNT5: T-1 of them tied to VPWR (on), the rest
* to VGND (off).  Retie one gate to shift T by one.
*
* Clock: precharge on CLK low: Y, Y_N (MPP0, MPP1) and the bank nets NT, ND (MPM0, MPM1)
* pulled to VPWR, the tail switch MNF off, so no current flows.  Evaluate on CLK high: MNF
* pulls the banks' common source VS down, each bank discharges its net (NT, ND) at a rate set
* by its number of on units, and the latch (MNL0/1, MPL0/1) resolves the difference.  Data
* must be stable before CLK rises; Y/Y_N are both high during precharge and complementary,
* full swing, while CLK is high (a dual-rail pair for the htbl_y* gates).
* Data side: the data bank is between ND and VS, ND is the source of MNL1 (drain Y_N): more
* data current pulls Y_N down and Y up.  Threshold side: NT (source of MNL0, drain Y) with
* T-1 unit devices plus the half-weight MNH: Y = 1 iff s > T - 1/2, i.e. s >= T; never a tie.
*
* Why this topology (a StrongARM-style comparator) and not a clocked foot between each latch
* device and its bank: with the foot in series on each side the bank's half-unit step is
* divided by the foot's resistance (pre-layout margin at T = 7, ss: +0.03 V); with one tail
* shared by both banks and both bank nets precharged, the banks steer the tail current and
* integrate their difference on NT/ND before the latch fires (+0.2 V at T = 7, ss).  The
* precharge of NT/ND (MPM0/1) is what makes each decision independent of the last: without
* it NT/ND start from wherever the previous evaluation left them.
*
* Sizing (L = 0.15 um everywhere; the kit's special_nfet_01v8 below 0.42 um exists only for
* L = 0.15..0.18 and W = 0.36..0.42, so a longer-L half device is not available):
*  - unit weight = two 0.36 um fingers (m=2); half weight MNH = one 0.36 um finger.  All bank
*    devices are the same 0.36 um special_nfet, so the 2:1 ratio holds at every corner.
*  - an always-off dummy MNX on NT gives NT the same 14 fingers of junction as ND.
*  - latch nfets MNL0/1 0.54 um; tail MNF two 0.54 um fingers, one each side of the centre.
*  - pfets 0.42 um: precharge MPP0/1 of Y, Y_N and MPM0/1 of NT, ND, and the cross-coupled
*    MPL0/1 (0.42 um keeps their contacts clear of the wires that cross between the rows).
*  - off units have their gate on VGND, a static net, as the data inputs are while the gate
*    evaluates: a gate on VS (their own source, reachable in layout without leaving the bank)
*    would couple the tail's fall into NT alone, through the overlap capacitance of seven
*    fingers, and decide s = T wrongly before any layout.
* Wells: taps=ends draws a well tap at each end of the cell (evlas/taps.py), so the
* p-well under both banks and the n-well under the latch are tied to VGND and VPWR at the
* cell's own edges, symmetrically, wherever the row's tap cells stand: the bulk of every
* nfet is VGND and of every pfet VPWR, and the cell has no VNB/VPB pin.  Tied only by tap
* cells (up to 60 sites apart, one nearer than the other), the p-well sheet between them
* (Magic: 4.4 kOhm/sq) let the tail's edge bounce the two banks' bodies unequally: in
* htbl_th7 extracted alone, an offset of 1.2 units toward the threshold side, and s = 7
* decided as 6 with any CLK edge slower than 53 ps.
* Layout: *.EVLAS mirror= names the matched nets (two mirror-image halves, the latch in the
* centre columns, crossing in poly: evlas.place.latch_bands, evlas.crossing); rise= names the nets whose
* nfet contacts are reached from above the gate contacts (the bank nets and the latch drains),
* so that gate contacts keep clear of them.
*.PININFO CLK:I A0:I A1:I A2:I A3:I A4:I A5:I A6:I VGND:G VPWR:P Y:O Y_N:O
*.EVLAS mirror=Y:Y_N,NT:ND rise=NT,ND,Y,Y_N taps=ends
.subckt evlas__htbl_th7 CLK A0 A1 A2 A3 A4 A5 A6 VGND VPWR Y Y_N
* precharge
MPP0 Y CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPP1 Y_N CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPM0 NT CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPM1 ND CLK VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* latched comparator
MPL0 Y Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPL1 Y_N Y VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MNL0 Y Y_N NT VGND sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNL1 Y_N Y ND VGND sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
* clocked tail, shared by both banks
MNF VS CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.54 L=0.15 m=2
* data bank: unit weight each
MND0 ND A0 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND1 ND A1 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND2 ND A2 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND3 ND A3 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND4 ND A4 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND5 ND A5 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MND6 ND A6 VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* threshold mapping bank: 6 unit(s) on (gate VPWR), 0 off (gate VGND)
MNT0 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT1 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT2 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT3 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT4 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
MNT5 NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15 m=2
* half weight, always on
MNH NT VPWR VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
* dummy, always off: gives NT the same junction load as ND (14 fingers a side)
MNX NT VGND VS VGND sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
.ends
