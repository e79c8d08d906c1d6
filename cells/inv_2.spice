* evlas__inv_2: inverter, twice the unit drive (two fingers)
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__inv_2 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=1.08 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.54 L=0.15
.ends
