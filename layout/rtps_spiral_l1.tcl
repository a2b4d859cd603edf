# ==========================================================================
# rtps_spiral_l1.tcl   Load spiral L1 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_l1 spiral_l1
