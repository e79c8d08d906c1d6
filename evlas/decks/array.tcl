# evlas: build cell <name> from rows of abutted cells and save <name>.mag in cwd.
# Row r occupies y in [r*H, (r+1)*H]; odd rows are mirrored about the horizontal axis
# so that neighbouring rows share a rail. Cells abut on their FIXED_BBOX.
proc evlas_array {name rows} {
    if {[evlas_find $name] ne ""} {
        error "array $name: $name.mag already exists at [evlas_find $name]"
    }
    foreach row $rows { foreach c $row { evlas_load $c } }
    set fb0 [evlas_fixed_bbox [lindex $rows 0 0]]
    set h [expr {[lindex $fb0 3] - [lindex $fb0 1]}]
    load $name
    set width 0
    set r 0
    foreach row $rows {
        set x 0
        set i 0
        foreach c $row {
            lassign [evlas_fixed_bbox $c] fx0 fy0 fx1 fy1
            if {$fy1 - $fy0 != $h} {
                error "array $name: $c is [expr {$fy1 - $fy0}] units high, row height is $h"
            }
            set y [expr {$r * $h}]
            if {$r % 2} {
                # mirrored: the child's FIXED_BBOX top edge lands on the row's bottom edge
                getcell $c child [evlas_um $fx0] [evlas_um $fy1] parent [evlas_um $x] [evlas_um $y] v
            } else {
                getcell $c child [evlas_um $fx0] [evlas_um $fy0] parent [evlas_um $x] [evlas_um $y]
            }
            identify r${r}_c${i}
            set x [expr {$x + $fx1 - $fx0}]
            incr i
        }
        if {$x > $width} { set width $x }
        incr r
    }
    property FIXED_BBOX "0 0 $width [expr {$r * $h}]"
    select top cell
    save $name
    evlas_fix_saved_bbox $name.mag "0 0 $width [expr {$r * $h}]"
    puts "EVLAS_ARRAY $name [file normalize $name.mag]"
}

# Magic 8.3.629 writes a cell without paint at lambda scale (no "magscale 1 2") but keeps
# FIXED_BBOX in internal units; on reading, the value is then doubled. Rewrite the saved
# value in file units when (and only when) that happened.
proc evlas_fix_saved_bbox {file bbox} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    if {[regexp -line {^magscale } $text]} { return }
    set line "string FIXED_BBOX $bbox"
    if {[string first $line $text] < 0} { return }
    set half {}
    foreach v $bbox {
        if {$v % 2} { error "$file: FIXED_BBOX $bbox is not on the lambda grid" }
        lappend half [expr {$v / 2}]
    }
    set fh [open $file w]
    puts -nonewline $fh [string map [list $line "string FIXED_BBOX $half"] $text]
    close $fh
}
