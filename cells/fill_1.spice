* evlas__fill_1: filler, 1 site(s): rails and wells only
*.EVLAS class=SPACER sites=1
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__fill_1 VGND VNB VPB VPWR
.ends
