# evlas: full Magic DRC of one cell (and its hierarchy).
# Prints: EVLAS_DRC_COUNT <cell> <error tiles>, one EVLAS_DRC_RULE <cell> <boxes> <why>
# per rule, and EVLAS_DRC_END <cell>.
proc evlas_drc {cell} {
    evlas_load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "EVLAS_DRC_COUNT $cell [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "EVLAS_DRC_RULE $cell [llength $boxes] [string map {"\n" " "} $why]"
    }
    puts "EVLAS_DRC_END $cell"
}
