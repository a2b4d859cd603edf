# ==========================================================================
# rtps_spiral_hs.tcl   Through-arm spiral of the lumped hybrid
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_hs spiral_hs
