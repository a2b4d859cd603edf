# ==========================================================================
# varactor_array.tcl   Folded sg13_lv_nmos varactor array for Magic
# ==========================================================================

source [file join [file dirname [info script]] sizes.tcl]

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
        endcap        0.18
        m1_on_cont    0.05
        via           0.20
        via_end       0.045
        via_strap     0.21
        ring          0.36
        ring_cont     0.10
        side_gap      0.33
        lone_gap      0.40
        end_gap       0.24
        pad_low       0.64
        pad           0.50
        top_via       0.62
        tooth         0.40
        column_gap    0.70
        metal_gap     0.24
        ds_strap      2.00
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

# Box of half sizes about a centre
proc varactor::centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc varactor::pin {name layer place order} {
    lassign $place x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $order
}

# --------------------------------------------------------------------------
# Folding
# --------------------------------------------------------------------------
# Diffusion length of a row of n fingers, and the finger count of each
# row when n fingers are folded into the fewest rows whose block is no
# longer than length_max. The first rows take the odd fingers.

proc varactor::row_length {fingers length} {
    variable rule
    set inner [expr {2 * $rule(cont_to_gate) + $rule(cont)}]
    set outer [expr {$rule(diff_on_cont) + $rule(cont) + $rule(cont_to_gate)}]
    expr {2 * $outer + $fingers * $length + ($fingers - 1) * $inner}
}

proc varactor::block_length {fingers length} {
    variable rule
    expr {[row_length $fingers $length] + 2 * ($rule(end_gap) + $rule(ring))}
}

proc varactor::fold {fingers length length_max} {
    for {set rows 1} {$rows <= $fingers} {incr rows} {
        set longest [expr {($fingers + $rows - 1) / $rows}]
        if {[block_length $longest $length] <= $length_max + 1e-9} {
            set counts {}
            for {set row 0} {$row < $rows} {incr row} {
                lappend counts [expr {$fingers / $rows + ($row < $fingers % $rows)}]
            }
            return $counts
        }
    }
    error [format "varactor: one finger of L %g um needs a block of %.2f um, longer than %g um" \
        $length [block_length 1 $length] $length_max]
}

# Stripes between a gate stack and a drain-source tooth or link, so that
# their pads keep their spacing at any finger pitch
proc varactor::column_step {length} {
    variable rule
    set pitch [expr {$length + 2 * $rule(cont_to_gate) + $rule(cont)}]
    expr {max(1, int(ceil($rule(column_gap) / $pitch - 1e-9)))}
}

# --------------------------------------------------------------------------
# One row
# --------------------------------------------------------------------------
# Diffusion from y = bottom with the fingers along x from the origin, and
# the drain and source stripes on metal1, with a Via1 cut to a strap on
# metal2 where strapped. Returns the stripe centres, the poly span of each
# finger and the strap.

proc varactor::row {fingers width length bottom strapped} {
    variable rule
    set inner [expr {2 * $rule(cont_to_gate) + $rule(cont)}]
    set outer [expr {$rule(diff_on_cont) + $rule(cont) + $rule(cont_to_gate)}]
    set pitch [expr {$length + $inner}]
    set right [row_length $fingers $length]
    set top   [expr {$bottom + $width}]

    # Channel diffusion
    rect ndiff 0 $bottom $right $top

    # Gate spans along x
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x1 [expr {$outer + $finger * $pitch}]
        lappend gates [list $x1 [expr {$x1 + $length}]]
    }

    # Drain and source stripes
    set stripe_low  [expr {$bottom + $rule(diff_on_cont)}]
    set stripe_high [expr {$top - $rule(diff_on_cont)}]
    set via_low     [expr {$stripe_low + $rule(via_end)}]
    set via_high    [expr {$stripe_high - $rule(via_end)}]
    set centres [list [expr {$rule(diff_on_cont) + $rule(cont) / 2}]]
    for {set column 1} {$column < $fingers} {incr column} {
        lappend centres [expr {$outer + $column * $pitch - $inner / 2}]
    }
    lappend centres [expr {$right - $rule(diff_on_cont) - $rule(cont) / 2}]
    set half_cont  [expr {$rule(cont) / 2}]
    set half_metal [expr {$half_cont + $rule(m1_on_cont)}]
    set half_via   [expr {$rule(via) / 2}]
    foreach centre $centres {
        rect ndc [expr {$centre - $half_cont}] $stripe_low [expr {$centre + $half_cont}] $stripe_high
        rect metal1 [expr {$centre - $half_metal}] $stripe_low [expr {$centre + $half_metal}] $stripe_high
        if {$strapped} {
            rect via1 [expr {$centre - $half_via}] $via_low [expr {$centre + $half_via}] $via_high
        }
    }

    dict create centres $centres right $right gates $gates bottom $bottom top $top \
        ds [list $via_low $via_high] stripes [list $stripe_low $stripe_high] half_stripe $half_metal
}

# --------------------------------------------------------------------------
# Row group
# --------------------------------------------------------------------------
# One row, or two rows mirrored about one gate strap between them. Each
# finger is one poly line across the group with its contact in the strap,
# so the gate strap faces only the stripe ends and no substrate ring.
# Draws from y = bottom and returns the rows, the strap centre and the
# top of the group.

proc varactor::group {counts width length bottom strapped} {
    variable rule
    set lower [row [lindex $counts 0] $width $length [expr {$bottom + $rule(side_gap)}] $strapped]
    set contact [expr {[dict get $lower top] + $rule(cont_to_diff)}]
    set rows [list $lower]
    if {[llength $counts] == 2} {
        set upper [row [lindex $counts 1] $width $length [expr {$contact + $rule(cont) + $rule(cont_to_diff)}] $strapped]
        lappend rows $upper
        set top [expr {[dict get $upper top] + $rule(side_gap)}]
    } else {
        set top [expr {$contact + $rule(cont) + $rule(lone_gap)}]
    }

    # Poly lines with a head widened clear of the diffusion
    set head [expr {max($length, $rule(cont) + 2 * $rule(poly_on_cont))}]
    set half [expr {$head / 2 - $rule(poly_on_cont)}]
    set low  [expr {[dict get $lower bottom] - $rule(endcap)}]
    set head_low  [expr {$contact - $rule(poly_on_cont)}]
    set head_high [expr {$contact + $rule(cont) + $rule(poly_on_cont)}]
    set index 0
    foreach span [dict get $lower gates] {
        lassign $span x1 x2
        set middle [expr {($x1 + $x2) / 2.0}]
        set high $head_high
        if {[llength $rows] == 2 && $index < [llength [dict get $upper gates]]} {
            set high [expr {[dict get $upper top] + $rule(endcap)}]
        }
        rect poly $x1 $low $x2 $high
        if {$head > $length} {
            rect poly [expr {$middle - $head / 2}] $head_low [expr {$middle + $head / 2}] $head_high
        }
        rect pc [expr {$middle - $half}] $contact [expr {$middle + $half}] [expr {$contact + $rule(cont)}]
        incr index
    }

    # Gate strap
    set right [tcl::mathfunc::max {*}[lmap shape $rows {dict get $shape right}]]
    rect metal1 0 $contact $right [expr {$contact + $rule(cont)}]

    dict create rows $rows strap [expr {$contact + $rule(cont) / 2}] top $top
}

# --------------------------------------------------------------------------
# Gate stack
# --------------------------------------------------------------------------
# Metal1 gate strap up to TopMetal1 at one point: one cut of Via1 to Via4
# and one TopVia1 cut. The strap and the Metal2 pad are widened only as
# far as the cut needs, to keep clear of the stripe ends and of the
# drain-source straps on Metal2 on either side.

proc varactor::stack {x y} {
    variable rule
    set half_strap [expr {$rule(via_strap) / 2}]
    set half_via   [expr {$rule(via) / 2}]
    set half_top   [expr {$rule(top_via) / 2}]
    centred metal1 $x $y [expr {$half_via + $rule(via_end) + 0.005}] $half_strap
    centred metal2 $x $y [expr {$rule(pad_low) / 2}] [expr {$half_strap + 0.01}]
    foreach metal {metal3 metal4} {
        centred $metal $x $y [expr {$rule(pad) / 2}] [expr {$rule(pad) / 2}]
    }
    centred metal5 $x $y $half_top $half_top
    foreach via {via1 via2 via3 via4} {
        centred $via $x $y $half_via $half_via
    }
    centred via5 $x $y $half_top $half_top
}

# --------------------------------------------------------------------------
# Folded array
# --------------------------------------------------------------------------
# Draws into the cell being edited. The rows run along x in groups of
# two about a shared gate strap, and the groups share the substrate ring
# where they abut; the lower left corner of the lowest ring is the
# origin. Every gate strap carries gate stacks spread along it, and a
# TopMetal1 plate under a TopMetal2 pad joins them over the block. For
# IMOS the drain and source stripes are strapped on Metal2 and joined
# between the stacks by Metal3 teeth down to a Metal3 strap along the
# lower long side; for D=S=B every stripe runs on to the nearer ring.
# Returns a dict of the drawn boxes that a cell above can connect to.

proc varactor::array {args} {
    variable rule
    set options [dict merge {-fingers 1 -width 1.0 -length 0.5 -connection imos -length_max Inf} $args]
    set fingers    [dict get $options -fingers]
    set width      [dict get $options -width]
    set length     [dict get $options -length]
    set connection [dict get $options -connection]
    set length_max [dict get $options -length_max]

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
    if {![string is double -strict $length_max] || $length_max <= 0} {
        error "varactor: -length_max must be a positive length, not '$length_max'"
    }

    # Whole numbers given for W or L would make the halving below integer
    # division, so both are taken as reals.
    set width  [expr {double($width)}]
    set length [expr {double($length)}]

    # Groups between rings
    set counts [fold $fingers $length $length_max]
    set groups {}
    set rings {}
    set y 0.0
    for {set row 0} {$row < [llength $counts]} {incr row 2} {
        lappend rings $y
        set drawn [group [lrange $counts $row $row+1] $width $length [expr {$y + $rule(ring)}] \
            [expr {$connection eq "imos"}]]
        lappend groups $drawn
        set y [dict get $drawn top]
    }
    lappend rings $y
    set top [expr {$y + $rule(ring)}]
    set longest 0.0
    foreach drawn $groups {
        foreach shape [dict get $drawn rows] {
            set longest [expr {max($longest, [dict get $shape right])}]
        }
    }

    # Substrate rings
    set left  [expr {-$rule(end_gap) - $rule(ring)}]
    set right [expr {$longest + $rule(end_gap) + $rule(ring)}]
    set sides [list \
        [list $left 0 [expr {$left + $rule(ring)}] $top] \
        [list [expr {$right - $rule(ring)}] 0 $right $top]]
    foreach ring $rings {
        lappend sides [list $left $ring $right [expr {$ring + $rule(ring)}]]
    }
    set inset $rule(ring_cont)
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Stack and drain-source columns on the stripes of the longest row
    set step [column_step $length]
    set stacks {}
    set teeth {}
    set column 0
    foreach drawn $groups {
        foreach shape [dict get $drawn rows] {
            if {[dict get $shape right] == $longest} {
                set centres [dict get $shape centres]
            }
        }
    }
    foreach centre $centres {
        switch -- [expr {$column % (2 * $step)}] \
            0       {lappend stacks $column $centre} \
            $step   {lappend teeth $column $centre}
        incr column
    }

    # Gate stacks on every strap
    foreach drawn $groups {
        set reach [tcl::mathfunc::max {*}[lmap shape [dict get $drawn rows] {llength [dict get $shape centres]}]]
        foreach {column centre} $stacks {
            if {$column < $reach} {
                stack $centre [dict get $drawn strap]
            }
        }
    }

    # Gate plate and pad over the block
    set plate [list $left 0 $right $top]
    rect metal6 {*}$plate
    set pad [rect metal7 {*}$plate]
    rect via6 {*}$plate

    set half_via [expr {$rule(via) / 2}]
    set result [dict create gate $pad outline $plate counts $counts \
        substrate [list $left [expr {$top - $rule(ring)}] $right $top]]
    if {$connection eq "imos"} {
        # Strap along the lower side, clear of the lowest gate stacks
        set strap_top [expr {[dict get [lindex $groups 0] strap] - $rule(pad) / 2 - $rule(metal_gap)}]
        set strap_bottom [expr {$strap_top - $rule(ds_strap)}]
        set strap [rect metal3 $left $strap_bottom $right $strap_top]
        set highest [lindex [dict get [lindex [dict get [lindex $groups end] rows] end] ds] 1]
        foreach {column centre} $teeth {
            centred metal3 $centre [expr {($strap_top + $highest) / 2}] [expr {$rule(tooth) / 2}] \
                [expr {($highest - $strap_top) / 2 + $rule(via_end)}]
        }
        foreach drawn $groups {
            foreach shape [dict get $drawn rows] {
                lassign [dict get $shape ds] low high
                set centres [dict get $shape centres]
                set reach [expr {$half_via + $rule(via_end)}]
                rect metal2 [expr {[lindex $centres 0] - $reach}] $low [expr {[lindex $centres end] + $reach}] $high
                foreach {column centre} $teeth {
                    if {$column < [llength $centres]} {
                        rect via2 [expr {$centre - $half_via}] $low [expr {$centre + $half_via}] $high
                    }
                }
            }
        }
        dict set result drain_source $strap
        dict set result outline [list $left $strap_bottom $right $top]
    } else {
        # Stripes on to the nearer ring, the lower row's down and the upper
        # row's up, so no drain-source metal runs beside the gate stacks
        foreach drawn $groups ring [lrange $rings 0 end-1] {
            set place 0
            foreach shape [dict get $drawn rows] {
                lassign [dict get $shape stripes] low high
                set half [dict get $shape half_stripe]
                if {$place == 0} {
                    set span [list [expr {$ring + $rule(ring)}] $low]
                } else {
                    set span [list $high [dict get $drawn top]]
                }
                foreach centre [dict get $shape centres] {
                    rect metal1 [expr {$centre - $half}] [lindex $span 0] [expr {$centre + $half}] [lindex $span 1]
                }
                incr place
            }
        }
    }
    return $result
}

# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------
# An array of the design takes its size from the sizes file that the
# sizer writes, build/sizes.tcl unless given. A missing file or key is an
# error, so a cell is never drawn at any other size.

proc varactor::sizes {key {path build/sizes.tcl}} {
    set names {-fingers fingers -width w_um -length l_um}
    set found [sizes::read varactor $path [lmap {option suffix} $names {string cat ${key}_ $suffix}]]
    set chosen {}
    foreach {option suffix} $names {
        dict set chosen $option [dict get $found ${key}_$suffix]
    }
    return $chosen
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
