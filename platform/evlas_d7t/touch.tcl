# Clear the dont_touch marks of dont_touch.tcl (global_connect skips dont_touch instances).
unset_dont_touch [get_cells *]
