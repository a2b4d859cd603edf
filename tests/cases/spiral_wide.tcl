# ==========================================================================
# spiral_wide.tcl   Test spiral with a wider trace than spiral_base
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_wide [file join $here .. .. build tests spiral] \
    {-turns 1 -width 8.0 -space 2.1 -diameter 40.0}
