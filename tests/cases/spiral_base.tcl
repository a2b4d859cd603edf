# ==========================================================================
# spiral_base.tcl   Test spiral of one turn for the device rule
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_base [file join $here .. .. build tests spiral] \
    {-turns 1 -width 6.0 -space 2.1 -diameter 40.0}
