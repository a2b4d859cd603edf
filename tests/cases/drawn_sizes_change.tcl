# ==========================================================================
# drawn_sizes_change.tcl   Test case: sizes_example.tcl with 8 fingers of 1/0.5 um
# ==========================================================================

set sizes(c1_fingers)                     8
set sizes(c1_l_um)                        0.5
set sizes(c2_fingers)                     8
set sizes(c2_l_um)                        0.5
