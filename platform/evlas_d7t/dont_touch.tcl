# Keep every instance of the evlas structural netlist through the steps that may remove or
# swap cells (floorplan's repair_timing, resize's repair_design): the netlist is the design,
# and it uses every cell of the library.  Set in PRE_<step>, cleared in POST_<step> by
# touch.tcl, because global_connect (pdn.tcl, CTS) skips instances marked dont_touch.
set_dont_touch [get_cells *]
