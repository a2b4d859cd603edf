# ==========================================================================
# draw.tcl   Drawing helpers shared by the load and hybrid generators
# ==========================================================================

namespace eval draw {
    namespace export snap paint_box name_box stair cmim

    # ----------------------------------------------------------------------
    # Drawing rules (um)
    # ----------------------------------------------------------------------

    variable rule
    array set rule {
        grid      0.005
        mim_m5    0.6
        mim_tm1   0.2
        via_spot  {0.6 0.6 0.6 0.6 1.3 2.0}
        via_step  0.3
    }
}

proc draw::snap {value} {
    variable rule
    return [format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]]
}

proc draw::paint_box {type x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $type
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc draw::name_box {name type place {order {}}} {
    lassign $place x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
    if {$order ne ""} {
        port make $order
    }
}

# --------------------------------------------------------------------------
# MIM capacitor
# --------------------------------------------------------------------------
# cap_cmim of w by l with its top plate on TopMetal1, drawn as the kit's
# generator draws it but to any length, because the generator stops at 30
# um. x y is the lower left of the MIM. Returns the Metal5 plate and the
# top plate.

proc draw::cmim {x y width length} {
    variable rule
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $length}]
    set bottom [paint_box m5 [expr {$x - $rule(mim_m5)}] [expr {$y - $rule(mim_m5)}] \
        [expr {$x2 + $rule(mim_m5)}] [expr {$y2 + $rule(mim_m5)}]]
    paint_box mimcap $x $y $x2 $y2
    set inset $rule(mim_tm1)
    set top [paint_box mimcc [expr {$x + $inset}] [expr {$y + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    paint_box m6 {*}$top
    dict create bottom $bottom top $top
}

# --------------------------------------------------------------------------
# Via stair
# --------------------------------------------------------------------------
# Magic keeps one contact per plane at a point, so a stack of vias is drawn
# as a stair: each via on its own spot along x, from the left end x y, and
# each metal over the two spots it joins. Returns the box of each metal.

proc draw::stair {x y top bottom} {
    variable rule
    set metals {m1 m2 m3 m4 m5 m6 m7}
    set vias   {via1 via2 via3 via4 via5 via6}
    set high [lsearch $metals $top]
    set low  [lsearch $metals $bottom]
    if {$high <= $low || $low < 0} {
        error "draw: a stair runs from a higher metal to a lower one, not from $top to $bottom"
    }
    set spots {}
    set along $x
    for {set level $high} {$level > $low} {incr level -1} {
        set size [lindex $rule(via_spot) [expr {$level - 1}]]
        set half [expr {$size / 2.0}]
        lappend spots [list [expr {$along}] [expr {$y - $half}] [expr {$along + $size}] [expr {$y + $half}]]
        set along [expr {$along + $size + $rule(via_step)}]
    }

    # Metals first, then the contacts
    set boxes {}
    for {set level $high} {$level >= $low} {incr level -1} {
        set upper [expr {$high - $level - 1}]
        set lower [expr {$high - $level}]
        set joined [lmap index [list $upper $lower] {
            expr {$index >= 0 && $index < [llength $spots] ? [lindex $spots $index] : [continue]}}]
        set x1 [tcl::mathfunc::min {*}[lmap box $joined {lindex $box 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap box $joined {lindex $box 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap box $joined {lindex $box 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap box $joined {lindex $box 3}]]
        dict set boxes [lindex $metals $level] [paint_box [lindex $metals $level] $x1 $y1 $x2 $y2]
    }
    foreach spot $spots level [lreverse [lrange $vias $low [expr {$high - 1}]]] {
        paint_box $level {*}$spot
    }
    return $boxes
}
