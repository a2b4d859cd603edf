# ==========================================================================
# rtps_spiral_hp.tcl   Cross-arm spiral of the lumped hybrid
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_hp spiral_hp {
    width     7.0
    space     2.1
    diameter 42.70
    turns     1
}
