# ==========================================================================
# drawn_sizes_32.tcl   Test case: sizes_example.tcl with 32 fingers of 1/0.5 um
# ==========================================================================

set sizes(c1_fingers)                     32
set sizes(c1_l_um)                        0.5
set sizes(c2_fingers)                     32
set sizes(c2_l_um)                        0.5
