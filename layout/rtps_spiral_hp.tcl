# ==========================================================================
# rtps_spiral_hp.tcl   Cross-arm spiral of the lumped hybrid
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]

spiral::cell rtps_spiral_hp spiral_hp
