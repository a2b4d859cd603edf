# ==========================================================================
# rtps_spiral_l2.tcl   Two-turn test spiral of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_l2 spiral_l2 {
    width     6.0
    space     2.1
    diameter 60.0
    turns     2
}
