# ==========================================================================
# spiral_rotated.tcl   Two-turn test spiral placed a quarter turn round
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_rotated [file join $here .. .. build tests spiral] \
    {-turns 2 -width 6.0 -space 2.1 -diameter 60.0} {
    box values -200um -200um 200um 200um
    select area
    rotate 90
}
