# ==========================================================================
# load_plan.tcl   Plan of the reflective load: where A lies and C1's room
# ==========================================================================
# Shared by the load (rtps_load.tcl), which places C1 on A, and by C1
# (rtps_c1.tcl), which is folded to fit there. Needs draw::snap.
#
# L2 sits left of the gap with its pins pointing right, L1 right of it
# with its pins pointing left, L1's A pin centred on L2's. A is where the
# two A pins overlap; T lies below A. C1's block is centred on A and must
# end a TopMetal2 space above L2's A pin's lower edge, so that it keeps
# clear of T: its length along A is at most a_low + a_high + 2 gap2 less
# two spaces.

namespace eval load_plan {
    # TopMetal2 spacing that the load keeps (TM2.b)
    variable tm2_space 2.1

    # Longest block of C1 along its rows in any case
    variable c1_longest 24.0
}

# Pin span of a spiral across its feet: gap, edge
proc load_plan::pins {width space} {
    set gap [draw::snap [expr {$space / 2.0}]]
    set edge [draw::snap [expr {$gap + $width}]]
    list $gap $edge
}

# {shift a_low a_high gap1 edge1 gap2 edge2} for L1 and L2 of w and s
proc load_plan::a_span {w1 s1 w2 s2} {
    lassign [pins $w1 $s1] gap1 edge1
    lassign [pins $w2 $s2] gap2 edge2
    set shift [draw::snap [expr {($gap2 + $edge2 + $gap1 + $edge1) / 2.0}]]
    set a_low  [expr {max($gap2, $shift - $edge1)}]
    set a_high [expr {min($edge2, $shift - $gap1)}]
    list $shift $a_low $a_high $gap1 $edge1 $gap2 $edge2
}

# Longest block along A that keeps clear of T
proc load_plan::c1_room {w1 s1 w2 s2} {
    variable tm2_space
    lassign [a_span $w1 $s1 $w2 $s2] - a_low a_high - - gap2
    expr {$a_low + $a_high + 2 * $gap2 - 2 * $tm2_space}
}

# Length to which C1 is folded along its rows: its room on A, at most
# c1_longest
proc load_plan::c1_fold {w1 s1 w2 s2} {
    variable c1_longest
    draw::snap [expr {min($c1_longest, [c1_room $w1 $s1 $w2 $s2])}]
}
