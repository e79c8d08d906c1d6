* SKY130 models, corner ${section}: the kit's full combined library (slow to load; used when the
* FET-only recipe is not found).  Its corner sections include special_nfet_01v8.
.lib ${pdk}/sky130A/libs.tech/combined/sky130.lib.spice ${section}
