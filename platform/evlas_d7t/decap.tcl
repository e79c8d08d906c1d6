# evlas_d7t decoupling: evlas__decap_3 in the gaps left after placement and the clock tree,
# before routing (the decap has li1/met1 of its own, so it cannot be a post-route filler).
# insert_decap places them where the IR drop is worst, so the grid is analysed first.
# EVLAS_DECAP_PF is the target capacitance; one decap_3 is about 1.7 fF of gate oxide
# (nfet 0.54 x 0.15 um plus pfet 0.77 x 0.15 um at about 8.8 fF/um^2).
set target [expr {[info exists ::env(EVLAS_DECAP_PF)] ? $::env(EVLAS_DECAP_PF) : 0.05}]
set_pdnsim_net_voltage -net VPWR -voltage 1.8
set_pdnsim_net_voltage -net VGND -voltage 0
analyze_power_grid -net VPWR
insert_decap -target_cap $target -cells {evlas__decap_3 0.0017}
check_placement
