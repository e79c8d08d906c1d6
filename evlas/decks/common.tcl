# evlas: procedures shared by all Magic decks (sourced first by the Python driver).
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

# Run `script` and return what Magic printed on stderr meanwhile.  Magic prints every message
# (TxError) through Tcl's `puts ... stderr`, so a wrapper round `puts` sees them; it passes
# everything on unchanged.
proc evlas_stderr_of {script} {
    set ::evlas_stderr ""
    rename ::puts ::evlas_puts
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
            append ::evlas_stderr [lindex $args end]
            if {[lindex $args 0] ne "-nonewline"} { append ::evlas_stderr "\n" }
        }
        uplevel 1 [list ::evlas_puts {*}$args]
    }
    set failed [catch {uplevel 1 $script} msg opts]
    rename ::puts {}
    rename ::evlas_puts ::puts
    if {$failed} { return -options $opts $msg }
    return $::evlas_stderr
}

# Lines Magic 8.3 prints on stderr while it reads a good cell: the notice of a zero timestamp
# (evlas writes 0), and the mask-hint notice that Magic 8.3.629 prints for every MASKHINTS
# property, whole groups of four or not (the property keeps all its values; evlas/magfile.py
# checks the count of each before Magic runs).  Every other line is a read fault.
proc evlas_read_notices {} {
    return {
        {^"[^"]+" has a zero timestamp; it should be written out$}
        {^    to establish a correct timestamp\.$}
        {^Mask-hint property number of values is not divisible by four\.  Truncated\.$}
    }
}

proc evlas_read_faults {text} {
    set faults {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} { continue }
        set known 0
        foreach re [evlas_read_notices] {
            if {[regexp $re $line]} { set known 1; break }
        }
        if {!$known} { lappend faults [string trim $line] }
    }
    return $faults
}

# The first two lines of a .mag file must be "magic" and "tech sky130A": Magic reads a file of
# another technology as an empty cell.
proc evlas_check_head {cell file} {
    set fh [open $file r]
    set first [gets $fh]
    set second [gets $fh]
    close $fh
    if {$first ne "magic"} {
        error "cell $cell: $file is not a Magic file (first line \"$first\")"
    }
    if {$second ne "tech sky130A"} {
        error "cell $cell: $file has the tech line \"$second\", not \"tech sky130A\""
    }
}

# Cell names of the hierarchy under cell, cell first.
proc evlas_hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        foreach c [evlas_hierarchy $child] {
            if {[lsearch -exact $cells $c] < 0} { lappend cells $c }
        }
    }
    return $cells
}

# Load a cell and refuse what Magic could not read.  'load' silently creates an empty cell when
# the file is missing, unreadable or of another technology, skips what it cannot parse, reads
# subcells only when it needs them, and leaves a missing subcell an empty box: so the file must
# exist, its head must name sky130A, the whole hierarchy is read here (expand) while Magic's
# messages are watched, every subcell must have been found, and the cell must hold geometry.
proc evlas_load {cell} {
    set file [evlas_find $cell]
    if {$file eq ""} {
        error "cell $cell: no $cell.mag on the search path [path search]"
    }
    evlas_check_head $cell $file
    set printed [evlas_stderr_of [list evlas_read $cell]]
    if {[cellname list window] ne $cell} { error "cell $cell: load of $file failed" }
    set faults [evlas_read_faults $printed]
    if {[llength $faults]} {
        error "cell $cell: Magic could not read $file or its subcells: [join $faults { | }]"
    }
    if {[tech name] ne "sky130A"} {
        error "cell $cell: reading $file left the technology [tech name], not sky130A"
    }
    foreach c [evlas_hierarchy $cell] {
        set flags [cellname flags $c]
        if {[lsearch -exact $flags available] < 0 || [lsearch -exact $flags not-found] >= 0} {
            error "cell $cell ($file): subcell $c was not found or not read (flags: $flags)"
        }
    }
    select top cell
    if {[box values] eq {0 0 1 1}} {
        error "cell $cell: $file has no geometry (Magic read an empty cell)"
    }
}

proc evlas_read {cell} {
    load $cell
    select top cell
    expand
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
