* SKY130 FET models, corner ${section}: the FET-only subset of libs.tech/combined (built in the
* run folder from the shared recipe with PDK_ROOT substituted), plus the kit's
* special_nfet_01v8 (standard-cell nfets narrower than 0.42 um), which that subset lacks.
.lib ${fet_lib} ${section}
.include ${pdk}/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__${section}.pm3.spice
.include ${pdk}/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
