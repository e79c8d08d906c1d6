* An inverter that carries its own well taps (evlas/taps.py): wells tied to the rails at
* both ends, so no VNB/VPB pin and every bulk on a rail.
*.PININFO A:I Y:O VGND:G VPWR:P
*.EVLAS taps=ends
.subckt t_inv_taps A VGND VPWR Y
MN0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.77 L=0.15
.ends
