# ==========================================================================
# spiral_diameter.tcl   Test spiral with a larger diameter than spiral_base
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_diameter [file join $here .. .. build tests spiral] \
    {-turns 1 -width 6.0 -space 2.1 -diameter 50.0}
