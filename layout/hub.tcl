# ==========================================================================
# hub.tcl   Placement of the hybrid's spirals around their hub
# ==========================================================================
# The through spirals point at the hub from above and below, the cross
# spirals from the sides. Each lead ends at the middle of its neighbour's
# lead, and the markers' corners keep a space for the ports' joins. Used
# by the sizer, which sets the leads, and by layout/rtps_hybrid.tcl, which
# places the spirals; nothing here needs Magic.

source [file join [file dirname [info script]] spiral.tcl]

namespace eval hub {}

# Half sizes of a one-turn spiral: gap and edge of its leads either side of
# its axis, the marker's reach and its flat either side of the axis, and
# the foot, where the lead ends, below the marker
proc hub::measure {width space diameter lead} {
    set shapes [spiral::geometry -turns 1 -width $width -space $space -diameter $diameter -lead $lead]
    set reach [expr {[dict get $shapes centre] - [lindex [dict get $shapes marker] 1]}]
    lassign [lindex [dict get $shapes leads] 1] gap foot edge
    dict create gap $gap edge $edge reach $reach flat [spiral::flat $reach] foot $foot
}

# How far each marker stands off the hub's centre lines, and the space
# between the corners of neighbouring markers. through and cross are
# dicts of width, space, diameter and lead. The space must be at least
# least (um).
proc hub::stands {through cross {least 0.0}} {
    foreach arm {through cross} {
        set geometry [set $arm]
        set half($arm) [measure [dict get $geometry width] [dict get $geometry space] \
            [dict get $geometry diameter] [dict get $geometry lead]]
        set middle($arm) [expr {([dict get $half($arm) gap] + [dict get $half($arm) edge]) / 2.0}]
    }
    set stand_through [spiral::snap [expr {$middle(cross) - [dict get $half(through) foot]}]]
    set stand_cross [spiral::snap [expr {$middle(through) - [dict get $half(cross) foot]}]]
    set gap [expr {($stand_through + $stand_cross - [dict get $half(through) flat] - [dict get $half(cross) flat]) / sqrt(2.0)}]
    if {$gap < $least - 1e-6} {
        error [format "hub: the markers of neighbouring spirals are %.3f um apart at their corners, under %g um" $gap $least]
    }
    dict create through $stand_through cross $stand_cross space $gap \
        half_through $half(through) half_cross $half(cross)
}

# Leads that put the markers space apart at their corners, each ending at
# the middle of its neighbour's lead, on a 0.01 um grid rounded up:
# 2 m = c_t + c_c + sqrt(2) space, lead = margin + m - (s/2 + w/2) of the
# neighbour. The reach does not depend on the lead.
proc hub::leads {through cross space} {
    set margin $spiral::rule(margin)
    foreach arm {through cross} {
        set geometry [set $arm]
        set half($arm) [measure [dict get $geometry width] [dict get $geometry space] [dict get $geometry diameter] \
            [expr {$margin + $spiral::rule(lead)}]]
        set middle($arm) [expr {([dict get $half($arm) gap] + [dict get $half($arm) edge]) / 2.0}]
    }
    set offset [expr {([dict get $half(through) flat] + [dict get $half(cross) flat] + sqrt(2.0) * $space) / 2.0}]
    dict create \
        through [expr {ceil(($margin + $offset - $middle(cross)) * 100 - 1e-6) / 100.0}] \
        cross [expr {ceil(($margin + $offset - $middle(through)) * 100 - 1e-6) / 100.0}]
}
