# evlas: write the LEF macro of a cell with Magic's plain `lef write` (not -hide): pins are
# the shapes connected to each port label, power pins the whole rails, everything else OBS.
# CLASS, SITE and SYMMETRY come from the cell's LEFclass, LEFsite and LEFsymmetry properties.
# Prints: EVLAS_LEF <cell> <file>.
proc evlas_lef {cell out} {
    evlas_load $cell
    foreach prop {LEFclass LEFsite LEFsymmetry FIXED_BBOX} {
        if {[cellname property $cell $prop] eq ""} {
            error "cell $cell has no $prop property"
        }
    }
    file delete -force $out
    lef write $out
    if {![file exists $out]} { error "lef write wrote no $out" }
    puts "EVLAS_LEF $cell [file normalize $out]"
}
