# evlas_d7t well taps: evlas__tap_2 at most 60 sites (27.6 um) apart, left edge to left edge,
# in every row (README, "Tap cell and tap spacing"; LU.2/LU.3).  OpenROAD's tapcell places a
# checkerboard: one tap every 2 x -distance in a row, alternate rows offset by -distance (the
# top and bottom rows get both sets).  -distance 13.8 thus gives 27.6 um in every row.  The
# tap is also the end cap at both ends of every row, so no row starts or ends more than
# 27.6 um from a tap.  `python3 -m evlas.block tapcheck <def>` measures the result.
tapcell \
  -distance 13.8 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
