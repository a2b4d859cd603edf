# ==========================================================================
# rtps_spiral_hs.tcl   Through-arm spiral of the lumped hybrid
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_hs spiral_hs {
    width     5.0
    space     2.1
    diameter 30.24
    turns     1
}
