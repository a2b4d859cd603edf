# ==========================================================================
# spiral_cell.tcl   Cell file read by the schematic writer test
# ==========================================================================

source [file join [file dirname [info script]] .. .. layout spiral.tcl]

spiral::cell spiral_cell spiral_case
