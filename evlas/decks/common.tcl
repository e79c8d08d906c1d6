# evlas: helpers shared by all Magic decks (sourced first by the Python driver).
# Result lines start with EVLAS_ so the driver can pick them out of Magic's chatter.

# Put a folder of .mag files right after "." on the search path (before the kit).
# "." must stay first: Magic opens output files such as <cell>.ext by bare name through
# this path, so a folder in front of "." (e.g. the kit) would receive them.
proc evlas_addpath {dir} {
    set rest [lsearch -all -inline -exact -not [path search] .]
    path search [concat [list . $dir] $rest]
}

# Path of <cell>.mag on the search path, or "" if there is none.
proc evlas_find {cell} {
    foreach dir [path search] {
        set f [file join $dir $cell.mag]
        if {[file exists $f]} { return [file normalize $f] }
    }
    return ""
}

# 'load' silently creates an empty cell when the file is missing: refuse that.
proc evlas_load {cell} {
    if {[evlas_find $cell] eq ""} {
        error "cell $cell: no $cell.mag on the search path [path search]"
    }
    load $cell
    if {[cellname list window] ne $cell} { error "cell $cell: load failed" }
}

# FIXED_BBOX of a cell as four integers (internal units, 5 nm).
proc evlas_fixed_bbox {cell} {
    set fb [cellname property $cell FIXED_BBOX]
    if {[llength $fb] != 4} { error "cell $cell has no FIXED_BBOX property" }
    return $fb
}

# Internal units (5 nm) to a "um"-suffixed value: bare numbers in 'box'/'getcell' are lambda.
proc evlas_um {iu} {
    return [format "%.3fum" [expr {$iu * 0.005}]]
}

# Run one step; report failure as a single EVLAS_ERROR line instead of aborting the session.
proc evlas_try {tag script} {
    if {[catch {uplevel #0 $script} msg]} {
        puts "EVLAS_ERROR $tag [string map {"\n" " | "} $msg]"
    }
    puts "EVLAS_STEP_DONE $tag"
}
