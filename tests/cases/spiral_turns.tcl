# ==========================================================================
# spiral_turns.tcl   Test spiral with two turns and a crossover
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_turns [file join $here .. .. build tests spiral] \
    {-turns 2 -width 6.0 -space 2.1 -diameter 60.0}
