* test case: '+' continuation lines, comments, m= and nf=
.subckt t_cont A VGND VNB VPB VPWR
+ Y
* a comment between lines
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ W=1.0 L=0.15 nf=2
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 m=2  $ trailing comment
.ends
