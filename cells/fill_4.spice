* evlas__fill_4: filler, 4 site(s): rails and wells only
*.EVLAS class=SPACER sites=4
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__fill_4 VGND VNB VPB VPWR
.ends
