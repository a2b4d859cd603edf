# ==========================================================================
# rtps_spiral_l2.tcl   Load spiral L2 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_l2 spiral_l2
