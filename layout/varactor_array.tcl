# ==========================================================================
# varactor_array.tcl   sg13_lv_nmos varactor finger array for Magic
# ==========================================================================

namespace eval varactor {

    # ----------------------------------------------------------------------
    # Drawing rules (um)
    # ----------------------------------------------------------------------

    variable rule
    array set rule {
        grid          0.005
        cont          0.16
        cont_to_gate  0.11
        diff_on_cont  0.07
        cont_to_diff  0.14
        poly_on_cont  0.07
        poly_to_diff  0.07
        m1_on_cont    0.05
        via           0.20
        m1_on_via     0.03
        via_end       0.045
        strap         0.30
        strap_gap     0.32
        ring          0.36
        ring_gap      0.40
        ring_cont     0.10
        min_length    0.13
        min_width     0.50
    }
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc varactor::snap {value} {
    variable rule
    return [format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]]
}

proc varactor::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc varactor::pin {name layer place order} {
    lassign $place x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $order
}

# --------------------------------------------------------------------------
# Finger array
# --------------------------------------------------------------------------
# Draws into the cell being edited, with the lower left corner of the
# channel diffusion at the origin. Returns a dict of the drawn boxes that
# a cell above can connect to.

proc varactor::array {args} {
    variable rule
    set options [dict merge {-fingers 1 -width 1.0 -length 0.5 -connection imos} $args]
    set fingers    [dict get $options -fingers]
    set width      [dict get $options -width]
    set length     [dict get $options -length]
    set connection [dict get $options -connection]

    # Checks
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "varactor: -fingers must be a positive integer, not '$fingers'"
    }
    if {![string is double -strict $width] || $width < $rule(min_width)} {
        error "varactor: -width must be at least $rule(min_width) um, not '$width'"
    }
    if {![string is double -strict $length] || $length < $rule(min_length)} {
        error "varactor: -length must be at least $rule(min_length) um, not '$length'"
    }
    if {$connection ni {imos dsb}} {
        error "varactor: -connection must be imos or dsb, not '$connection'"
    }

    # Whole numbers given for W or L would make the halving below integer
    # division, so both are taken as reals.
    set width  [expr {double($width)}]
    set length [expr {double($length)}]

    # Finger pitch
    set inner [expr {2 * $rule(cont_to_gate) + $rule(cont)}]
    set outer [expr {$rule(diff_on_cont) + $rule(cont) + $rule(cont_to_gate)}]
    set pitch [expr {$length + $inner}]
    set right [expr {2 * $outer + $fingers * $length + ($fingers - 1) * $inner}]

    # Channel diffusion
    rect ndiff 0 0 $right $width

    # Gates with a contact at both ends
    set reach [expr {$rule(cont_to_diff) + $rule(cont) + $rule(poly_on_cont)}]
    set head  [expr {max($length, $rule(cont) + 2 * $rule(poly_on_cont))}]
    set cont_low  [expr {-$rule(cont_to_diff) - $rule(cont)}]
    set cont_high [expr {$width + $rule(cont_to_diff)}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x1 [expr {$outer + $finger * $pitch}]
        set x2 [expr {$x1 + $length}]
        set middle [expr {($x1 + $x2) / 2.0}]
        rect poly $x1 -$reach $x2 [expr {$width + $reach}]
        if {$head > $length} {
            # Widen the head only clear of the diffusion, since poly
            # outside the channel must keep its distance from it.
            set near [expr {$width + $rule(poly_to_diff)}]
            rect poly [expr {$middle - $head / 2}] $near [expr {$middle + $head / 2}] [expr {$width + $reach}]
            rect poly [expr {$middle - $head / 2}] -$reach [expr {$middle + $head / 2}] -$rule(poly_to_diff)
        }
        set half [expr {$head / 2 - $rule(poly_on_cont)}]
        rect pc [expr {$middle - $half}] $cont_low [expr {$middle + $half}] [expr {$cont_low + $rule(cont)}]
        rect pc [expr {$middle - $half}] $cont_high [expr {$middle + $half}] [expr {$cont_high + $rule(cont)}]
    }

    # Drain and source stripes
    set stripe_low  $rule(diff_on_cont)
    set stripe_high [expr {$width - $rule(diff_on_cont)}]
    set via_low     [expr {$stripe_low + $rule(via_end)}]
    set via_high    [expr {$stripe_high - $rule(via_end)}]
    set centres [list [expr {$rule(diff_on_cont) + $rule(cont) / 2}]]
    for {set column 1} {$column < $fingers} {incr column} {
        lappend centres [expr {$outer + $column * $pitch - $inner / 2}]
    }
    lappend centres [expr {$right - $rule(diff_on_cont) - $rule(cont) / 2}]
    foreach centre $centres {
        set half_cont  [expr {$rule(cont) / 2}]
        set half_metal [expr {$half_cont + $rule(m1_on_cont)}]
        set half_via   [expr {$half_metal - $rule(m1_on_via)}]
        rect ndc [expr {$centre - $half_cont}] $stripe_low [expr {$centre + $half_cont}] $stripe_high
        rect metal1 [expr {$centre - $half_metal}] $stripe_low [expr {$centre + $half_metal}] $stripe_high
        rect via1 [expr {$centre - $half_via}] $via_low [expr {$centre + $half_via}] $via_high
    }

    # Gate ring on metal1
    set gate_low  [expr {$cont_low + $rule(cont) - $rule(strap)}]
    set gate_high [expr {$cont_high + $rule(strap)}]
    set gate_left  [expr {-$rule(strap_gap) - $rule(strap)}]
    set gate_right [expr {$right + $rule(strap_gap) + $rule(strap)}]
    set gate_top [rect metal1 $gate_left $cont_high $gate_right $gate_high]
    rect metal1 $gate_left $gate_low $gate_right [expr {$cont_low + $rule(cont)}]
    rect metal1 $gate_left $gate_low [expr {$gate_left + $rule(strap)}] $gate_high
    rect metal1 [expr {$gate_right - $rule(strap)}] $gate_low $gate_right $gate_high

    # Substrate ring
    set inner_left   [expr {$gate_left - $rule(ring_gap)}]
    set inner_right  [expr {$gate_right + $rule(ring_gap)}]
    set inner_bottom [expr {$gate_low - $rule(ring_gap)}]
    set inner_top    [expr {$gate_high + $rule(ring_gap)}]
    set outer_left   [expr {$inner_left - $rule(ring)}]
    set outer_right  [expr {$inner_right + $rule(ring)}]
    set outer_bottom [expr {$inner_bottom - $rule(ring)}]
    set outer_top    [expr {$inner_top + $rule(ring)}]
    set sides [list \
        [list $outer_left $outer_bottom $outer_right $inner_bottom] \
        [list $outer_left $inner_top $outer_right $outer_top] \
        [list $outer_left $inner_bottom $inner_left $inner_top] \
        [list $inner_right $inner_bottom $outer_right $inner_top]]
    set ring_boxes {}
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        rect psd $x1 $y1 $x2 $y2
    }
    set inset $rule(ring_cont)
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        lappend ring_boxes [rect metal1 $x1 $y1 $x2 $y2]
    }

    # Drain and source strap on metal2
    set strap [rect metal2 $outer_left $via_low $outer_right $via_high]

    # Strap to ring for D=S=B
    # Each ring via is a full cut wide, because Magic writes no cut to GDS
    # for a narrower via1 and the strap would float.
    if {$connection eq "dsb"} {
        foreach centre [list [expr {($outer_left + $inner_left) / 2}] [expr {($inner_right + $outer_right) / 2}]] {
            rect via1 [expr {$centre - $rule(via) / 2}] $via_low [expr {$centre + $rule(via) / 2}] $via_high
        }
    }

    return [dict create gate $gate_top drain_source $strap substrate [lindex $ring_boxes 1] \
        ring $ring_boxes outline [list $outer_left $outer_bottom $outer_right $outer_top]]
}

# --------------------------------------------------------------------------
# Cell wrapper
# --------------------------------------------------------------------------
# Runs body in a new cell and writes build/gds/CELL.gds. Any error exits
# Magic with status 1, because Magic otherwise reports a script error and
# exits 0.

proc varactor::cell {name body} {
    if {[catch {
        file mkdir [file join build gds]
        load $name -silent
        uplevel 1 $body
        select top cell
        gds write [file join build gds $name.gds]
    } message]} {
        puts stderr "varactor: $name: $message"
        exit 1
    }
    quit -noprompt
}
