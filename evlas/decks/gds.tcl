# evlas: write the GDS of a cell and its hierarchy.
# With regen=1 the GDS is generated from the .mag geometry: the kit's GDS_FILE/START/END
# pointers (which make Magic copy the original bytes) are cleared in the whole hierarchy
# (evlas_hierarchy: common.tcl).
proc evlas_gds {cell out regen} {
    evlas_load $cell
    if {$regen} {
        foreach c [evlas_hierarchy $cell] {
            foreach prop {GDS_FILE GDS_START GDS_END} { cellname property $c $prop "" }
        }
    }
    gds write $out
    puts "EVLAS_GDS $cell [file size $out] [file normalize $out]"
}
