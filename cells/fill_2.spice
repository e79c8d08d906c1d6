* evlas__fill_2: filler, 2 site(s): rails and wells only
*.EVLAS class=SPACER sites=2
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.subckt evlas__fill_2 VGND VNB VPB VPWR
.ends
