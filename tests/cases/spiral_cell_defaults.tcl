# ==========================================================================
# spiral_cell_defaults.tcl   Cell file that still gives default geometry
# ==========================================================================

source [file join [file dirname [info script]] .. .. layout spiral.tcl]

spiral::cell spiral_cell spiral_case {
    width     6.0
    space     2.1
    diameter 40.0
    turns     1
}
