# ==========================================================================
# spiral_no_marker.tcl   Test spiral whose marker is erased
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout spiral.tcl]

spiral::write spiral_no_marker [file join $here .. .. build tests spiral] \
    {-turns 1 -width 6.0 -space 2.1 -diameter 40.0} {
    box values -200um -200um 200um 200um
    erase inductor
}
