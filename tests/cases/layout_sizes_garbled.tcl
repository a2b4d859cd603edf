# ==========================================================================
# layout_sizes_garbled.tcl   Test case: a sizes file with an open brace
# ==========================================================================

set sizes(c1_fingers) {48
