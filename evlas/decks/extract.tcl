# evlas: extract a cell into cwd: <cell>_lvs.spice (devices only) and, with pex=1,
# <cell>_pex.spice (extresist R plus all C).
proc evlas_extract {cell pex} {
    evlas_load $cell
    select top cell               ;# extresist needs the box on the cell
    extract do local              ;# .ext files go to cwd, never next to the .mag (kit!)
    extract all
    ext2spice lvs
    ext2spice -o ${cell}_lvs.spice
    puts "EVLAS_SPICE $cell lvs [file normalize ${cell}_lvs.spice]"
    if {!$pex} { return }
    extresist tolerance 10
    extresist
    ext2spice lvs                 ;# known base, then one option per command
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_pex.spice
    ext2spice extresist off
    puts "EVLAS_SPICE $cell pex [file normalize ${cell}_pex.spice]"
}
