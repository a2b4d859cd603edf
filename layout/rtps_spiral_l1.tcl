# ==========================================================================
# rtps_spiral_l1.tcl   One-turn test spiral of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_l1 spiral_l1 {
    width     6.0
    space     2.1
    diameter 40.0
    turns     1
}
