# ==========================================================================
# spec_unknown_corner.tcl   The specification naming a corner the limits lack
# ==========================================================================

set spec(corners)  {tt nokit ff}
