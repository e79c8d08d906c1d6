* test case: Y = !((A + B) C D); a greedy order starting badly needs breaks
.subckt t_oai211 A B C D VGND VNB VPB VPWR Y
MN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN2 n2 C n1 VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MN3 Y D n2 VNB sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
MP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15
.ends
