# evlas: checks of a routed block read back from its merged GDS (evlas/block.py).
# The GDS is read into an empty Magic session (no .mag search path), so what is checked is
# exactly what the GDS holds.

proc evlas_block_read {gds top} {
    gds readonly true
    gds read $gds
    load $top
    if {[cellname list window] ne $top} { error "cell $top is not in $gds" }
    select top cell
    if {[box values] eq {0 0 1 1}} { error "cell $top of $gds has no geometry" }
}

# Full DRC.  Prints EVLAS_DRC_COUNT <top> <n>, EVLAS_DRC_RULE lines and EVLAS_DRC_END <top>.
proc evlas_block_drc {gds top} {
    evlas_block_read $gds $top
    drc style drc(full)
    drc check
    drc catchup
    puts "EVLAS_DRC_COUNT $top [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "EVLAS_DRC_RULE $top [llength $boxes] [string map {"\n" " "} $why]"
    }
    puts "EVLAS_DRC_END $top"
}

# Hierarchical extraction for LVS into cwd: <top>_lvs.spice.
proc evlas_block_extract {gds top} {
    evlas_block_read $gds $top
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o ${top}_lvs.spice
    puts "EVLAS_SPICE $top lvs [file normalize ${top}_lvs.spice]"
}
