# ==========================================================================
# spiral_broken.tcl   Test spiral with a gap cut across the top of its turn
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

# The turn's top runs from y = 76 um to 82 um at this size
spiral::write spiral_broken [file join $here .. .. build tests spiral] \
    {-turns 1 -width 6.0 -space 2.1 -diameter 40.0} {
    box values -1um 74um 1um 84um
    erase m7
}
