* evlas__tap_2: well tap, two sites; ties the n-well to VPWR and the p-well to VGND.
* Tap spacing and the reason for two sites: README, "Tap cell and tap spacing".
*.EVLAS class=WELLTAP sites=2
*.PININFO VGND:G VPWR:P
.subckt evlas__tap_2 VGND VPWR
.ends
