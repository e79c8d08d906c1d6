* evlas__tie: tie-high (HI) and tie-low (LO) outputs.  No gate touches a rail:
* a diode-connected nfet holds NG low for the pfet that drives HI, and a
* diode-connected pfet holds PG high for the nfet that drives LO.
*.EVLAS class=TIE
*.PININFO HI:O LO:O VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__tie HI LO VGND VNB VPB VPWR
MN0 NG NG VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 HI NG VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MP1 PG PG VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MN1 LO PG VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
