* SKY130 FET models, section ${section}: the FET-only subset of the kit's combined library
* (libs.tech/combined/sky130.lib.spice), written into the run folder by evlas/models.py from
* the kit's own files; it includes special_nfet_01v8 (standard-cell nfets narrower than 0.42 um).
.lib ${fet_lib} ${section}
