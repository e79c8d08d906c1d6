* evlas__decap_3: decoupling capacitor, gate oxide of an nfet and a pfet
* between VPWR and VGND.  The gates are held by each other's drains
* (cross-coupled), never wired to a rail.
*.EVLAS class=SPACER
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__decap_3 VGND VNB VPB VPWR
MN0 NG PG VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP0 PG NG VPWR VPB sky130_fd_pr__pfet_01v8 W=0.77 L=0.15
.ends
