# ==========================================================================
# spiral.tcl   TopMetal2 spiral inductor model and sizing
# ==========================================================================
# Lengths in um, frequencies in Hz, temperatures in degC. The geometry is
# that of the kit's inductor2 PCell (inductors_code.py): w, s, d (the
# inner flat-to-flat width of the innermost turn) and turns. Turn k has
# the inner width d + 2 k (w + s + 0.01), because the PCell adds one grid
# step per turn.

namespace eval incphase::spiral {
    variable pi  3.14159265358979
    variable mu0 [expr {4e-7 * 3.14159265358979}]

    # Kit values
    # Process specification SG13G2_os_process_spec.pdf rev. 1.2: RSTM2,
    # RSTM1 and TC1RSTM2 in section 2.13, RTV2 in 2.14, TTM2 and TTM1 in
    # 2.16. PCell: DMIN of inductor2_code.py line 24, Smin and Wmin (defS
    # and defW) of inductors_code.py lines 34 and 35; Wmin is also rule
    # TM2.a.
    variable kit {
        sheet_top2      0.011
        sheet_top1      0.018
        thick_top2      3.0
        thick_top1      2.0
        via_top2        1.1
        tc1_top2        3800e-6
        grid            0.01
        diameter_min    15.48
        space_min       2.1
        width_min       2.0
    }

    # Model range
    # Width up to the 30 um that needs no slit (rule Slt.c), spacing up to
    # twice the width, up to five turns, inner width up to 300 um. Over this
    # range the current-sheet expression reproduces the segment summation
    # of a thin sheet within 4 %.
    variable range {
        width_max       30.0
        space_ratio     2.0
        turns_max       5
        diameter_max    300.0
    }

    # Current-sheet coefficients of the octagon
    variable current_sheet {c1 1.07 c2 2.29 c3 0.0 c4 0.19}
}

proc incphase::spiral::kit {key} {
    variable kit
    dict get $kit $key
}

# --------------------------------------------------------------------------
# Geometry
# --------------------------------------------------------------------------

# The PCell's GridFix on its 0.005 um grid
proc incphase::spiral::grid_fix {value} {
    expr {floor($value * 200 + 0.001) / 200.0}
}

# Smallest d that the PCell draws as given: inductor_minD of
# utility_functions.py (the PCell raises a smaller d to it), and never
# below DMIN
proc incphase::spiral::minimum_diameter {w s turns} {
    set root [expr {1 + sqrt(2)}]
    if {$turns == 1} {
        set drawn [expr {2 * [grid_fix [expr {($s + 2 * $w) * $root / 2 + 0.02}]]}]
    } elseif {$turns == 2} {
        set cross [expr {[grid_fix [expr {$w / sqrt(2) + $s / 2}]] + [grid_fix [expr {$s * 0.4143}]]}]
        set drawn [grid_fix [expr {($cross + 0.02 + $w) * 2 * $root + 0.01}]]
    } else {
        set cross [expr {[grid_fix [expr {$w / sqrt(2) + $s / 2}]] + [grid_fix [expr {$s * 0.4143}]]}]
        set drawn [grid_fix [expr {($cross * 2 + 2 * $s + 4 * $w) * $root}]]
    }
    expr {max($drawn, [kit diameter_min])}
}

# Fails with a message where the model does not hold
proc incphase::spiral::check {w s d turns} {
    variable range
    foreach {name value} [list w $w s $s d $d turns $turns] {
        if {![string is double -strict $value]} {
            error "spiral $name '$value' is not a number"
        }
    }
    if {![string is integer -strict $turns] || $turns < 1 || $turns > [dict get $range turns_max]} {
        error "spiral turns $turns outside the model's range (1 to [dict get $range turns_max])"
    }
    if {$w < [kit width_min] - 1e-9 || $w > [dict get $range width_max] + 1e-9} {
        error "spiral width $w um outside the model's range ([kit width_min] to [dict get $range width_max] um)"
    }
    set widest [expr {[dict get $range space_ratio] * $w}]
    if {$s < [kit space_min] - 1e-9 || $s > $widest + 1e-9} {
        error "spiral spacing $s um outside the model's range ([kit space_min] um to twice the width, $widest um)"
    }
    set smallest [minimum_diameter $w $s $turns]
    if {$d < $smallest - 1e-6 || $d > [dict get $range diameter_max] + 1e-9} {
        error "spiral inner width d $d um outside the model's range ($smallest to [dict get $range diameter_max] um at w $w um, s $s um, $turns turns)"
    }
}

# Inner flat-to-flat width of each turn, innermost first
proc incphase::spiral::turn_diameters {w s d turns} {
    set pitch [expr {$w + $s + [kit grid]}]
    set result {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        lappend result [expr {$d + 2 * $turn * $pitch}]
    }
    return $result
}

# Trace of the PCell between its terminals, leaving out the feed lines
# from the spiral to the pins, which are the layout's wiring. TopMetal2:
# the centre line of every turn, less the terminal gap (w + s) and, at
# each crossover, the half that runs on TopMetal1. TopMetal1: each
# crossover, and the two underpasses below the outer turns. TopVia2: two
# arrays per crossover and one under each terminal, nr_vias by nr_vias
# vias each (inductors_code.py line 135).
proc incphase::spiral::drawn_trace {w s d turns} {
    variable pi
    set side [expr {tan($pi / 8)}]
    set top2 [expr {-($w + $s)}]
    foreach diameter [turn_diameters $w $s $d $turns] {
        set top2 [expr {$top2 + 8 * $side * ($diameter + $w)}]
    }
    set crossings [expr {$turns - 1}]
    set via_x [expr {$w / sqrt(2) + $s / 2 + 0.4143 * $s + 0.02}]
    set top2 [expr {$top2 - $crossings * 2 * $via_x}]
    set top1 [expr {$crossings * (2 * $via_x + $w + 0.4142 * ($w + $s) + 2 * ($w + $s))}]
    set arrays [expr {$turns > 1 ? 2 * $turns : 0}]
    set per_side [expr {max(1, int(floor(($w + 0.06) / 1.96)))}]
    dict create top2 $top2 top1 $top1 via_arrays $arrays vias_per_array [expr {$per_side * $per_side}]
}

# --------------------------------------------------------------------------
# Inductance
# --------------------------------------------------------------------------
# Current-sheet expression (Mohan, Hershenson, Boyd and Lee, "Simple
# Accurate Expressions for Planar Spiral Inductances", 1999):
#     L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)
# with d_avg = (d_out + d_in) / 2 and rho = (d_out - d_in) / (d_out + d_in).
# d_in and d_out are flat-to-flat widths of the octagon: d_in = d and
# d_out = d + 2 n w + 2 (n - 1) (s + 0.01).

proc incphase::spiral::inductance {w s d turns} {
    variable mu0
    variable current_sheet
    check $w $s $d $turns
    set inner $d
    set outer [expr {$d + 2 * $turns * $w + 2 * ($turns - 1) * ($s + [kit grid])}]
    set average [expr {($outer + $inner) / 2.0 * 1e-6}]
    set fill [expr {($outer - $inner) / double($outer + $inner)}]
    dict with current_sheet {
        expr {$mu0 * $turns * $turns * $average * $c1 / 2
            * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}
    }
}

# --------------------------------------------------------------------------
# Segment summation
# --------------------------------------------------------------------------
# Greenhouse's method on the centre lines of the turns, each a closed
# octagon of eight straight segments, all carrying current in the same
# sense. Terminal gaps and crossovers are left out, as in the current-sheet
# expression. L = sum of partial self inductances + sum over all ordered
# pairs of mutual inductances.
#   Self (Grover, bar of length l and section w x t):
#     L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))
#   Parallel segments at distance D, segment 2 starting p past the start
#   of segment 1 along it (Grover):
#     M = mu0 / (4 pi) (g(p + l2) - g(p + l2 - l1) - g(p) + g(p - l1))
#     g(x) = x asinh(x / D) - sqrt(x^2 + D^2)
#   with D replaced by the geometric mean distance of two w-wide bars,
#     ln GMD = ln D - (w/D)^2 / 12 - (w/D)^4 / 60 - (w/D)^6 / 168,
#   and the sign of the product of the two directions.
#   Segments at 45 or 135 degrees are not covered by those expressions.
#   Their mutual inductance is the Neumann integral of the two centre
#   lines, mu0 / (4 pi) cos(angle) (integral over 1 of the integral over 2
#   of dl1 dl2 / r), the inner one in closed form and the outer one by
#   Gauss-Legendre on intervals graded towards both ends. Perpendicular
#   segments have none.
# The thickness defaults to the 3 um of TopMetal2. Note that the current
# sheet has no thickness: for a thin sheet (thickness 0) the two agree
# within 4 % over the model's range, but with 3 um the summation is up to
# 24 % lower, the most for narrow traces, where the metal is thicker than
# it is wide.

namespace eval incphase::spiral {
    variable gauss_nodes {
        -0.9602898564975363 0.1012285362903763
        -0.7966664774136267 0.2223810344533745
        -0.5255324099163290 0.3137066458778873
        -0.1834346424956498 0.3626837833783620
         0.1834346424956498 0.3626837833783620
         0.5255324099163290 0.3137066458778873
         0.7966664774136267 0.2223810344533745
         0.9602898564975363 0.1012285362903763
    }
    variable gauss_breaks {0.0 0.001 0.01 0.05 0.2 0.5 0.8 0.95 0.99 0.999 1.0}
}

proc incphase::spiral::segments {w s d turns} {
    variable pi
    set result {}
    foreach diameter [turn_diameters $w $s $d $turns] {
        set radius [expr {($diameter + $w) / 2.0 / cos($pi / 8)}]
        for {set corner 0} {$corner < 8} {incr corner} {
            set start [expr {$pi / 8 + $corner * $pi / 4}]
            set end [expr {$start + $pi / 4}]
            lappend result [list [expr {$radius * cos($start)}] [expr {$radius * sin($start)}] \
                [expr {$radius * cos($end)}] [expr {$radius * sin($end)}]]
        }
    }
    return $result
}

proc incphase::spiral::self_partial {length w t} {
    variable mu0
    variable pi
    expr {$mu0 * $length * 1e-6 / (2 * $pi)
        * (log(2 * $length / ($w + $t)) + 0.50049 + ($w + $t) / (3 * $length))}
}

proc incphase::spiral::grover_g {x distance} {
    set ratio [expr {$x / $distance}]
    expr {$x * log($ratio + sqrt($ratio * $ratio + 1)) - sqrt($x * $x + $distance * $distance)}
}

# Integral of dl / r along segment a-b from the point (px, py)
proc incphase::spiral::line_integral {px py ax ay bx by} {
    set length [expr {hypot($bx - $ax, $by - $ay)}]
    set ux [expr {($bx - $ax) / $length}]
    set uy [expr {($by - $ay) / $length}]
    set near [expr {hypot($ax - $px, $ay - $py) + ($ax - $px) * $ux + ($ay - $py) * $uy}]
    set far [expr {hypot($bx - $px, $by - $py) + ($bx - $px) * $ux + ($by - $py) * $uy}]
    expr {log($far / $near)}
}

proc incphase::spiral::mutual {first second w} {
    variable mu0
    variable pi
    variable gauss_nodes
    variable gauss_breaks
    lassign $first ax ay bx by
    lassign $second cx cy dx dy
    set length1 [expr {hypot($bx - $ax, $by - $ay)}]
    set length2 [expr {hypot($dx - $cx, $dy - $cy)}]
    set ux [expr {($bx - $ax) / $length1}]
    set uy [expr {($by - $ay) / $length1}]
    set vx [expr {($dx - $cx) / $length2}]
    set vy [expr {($dy - $cy) / $length2}]
    set cosine [expr {$ux * $vx + $uy * $vy}]
    set sine [expr {$ux * $vy - $uy * $vx}]
    if {abs($cosine) < 1e-9} {
        return 0.0
    }

    # Parallel
    if {abs($sine) < 1e-9} {
        set distance [expr {abs(($cx - $ax) * $uy - ($cy - $ay) * $ux)}]
        set ratio [expr {$w / $distance}]
        set distance [expr {$distance * exp(-pow($ratio, 2) / 12 - pow($ratio, 4) / 60 - pow($ratio, 6) / 168)}]
        set head [expr {($cx - $ax) * $ux + ($cy - $ay) * $uy}]
        set tail [expr {($dx - $ax) * $ux + ($dy - $ay) * $uy}]
        set begin [expr {min($head, $tail)}]
        set sum [expr {[grover_g [expr {$begin + $length2}] $distance]
            - [grover_g [expr {$begin + $length2 - $length1}] $distance]
            - [grover_g $begin $distance] + [grover_g [expr {$begin - $length1}] $distance]}]
        return [expr {($cosine > 0 ? 1 : -1) * $mu0 / (4 * $pi) * $sum * 1e-6}]
    }

    # Inclined
    set sum 0.0
    foreach low [lrange $gauss_breaks 0 end-1] high [lrange $gauss_breaks 1 end] {
        set half [expr {($high - $low) / 2}]
        set middle [expr {($high + $low) / 2}]
        foreach {node weight} $gauss_nodes {
            set along [expr {($middle + $half * $node) * $length1}]
            set integral [line_integral [expr {$ax + $along * $ux}] [expr {$ay + $along * $uy}] \
                $cx $cy $dx $dy]
            set sum [expr {$sum + $weight * $half * $length1 * $integral}]
        }
    }
    expr {$mu0 / (4 * $pi) * $cosine * $sum * 1e-6}
}

proc incphase::spiral::greenhouse {w s d turns {thickness {}}} {
    check $w $s $d $turns
    if {$thickness eq ""} {
        set thickness [kit thick_top2]
    }
    set parts [segments $w $s $d $turns]
    set total 0.0
    foreach part $parts {
        lassign $part ax ay bx by
        set total [expr {$total + [self_partial [expr {hypot($bx - $ax, $by - $ay)}] $w $thickness]}]
    }
    set count [llength $parts]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set total [expr {$total + 2 * [mutual [lindex $parts $first] [lindex $parts $second] $w]}]
        }
    }
    return $total
}

# --------------------------------------------------------------------------
# Resistance
# --------------------------------------------------------------------------
# The skin depth of each top metal follows from its resistivity, sheet
# resistance times thickness: delta = sqrt(rho / (pi f mu0)). For
# TopMetal2 at 60 GHz that is 0.373 um, a little more than the 0.334 um of
# pure aluminium, because the alloy's 33 nohm m is higher. The current is
# taken to flow in one skin depth around the whole cross-section,
# A = w t - (w - 2 delta) (t - 2 delta), because a spiral has no nearby
# return plane that would pull it to one face. Current crowding at the
# inner edges and substrate loss are left out, so R is a lower bound and
# Q an upper one. The TopVia2 arrays keep their DC value.
# At a corner the whole R is scaled by sqrt(rmetal (1 + TC1 (T - 27)))
# (design review R5), because with delta small against w and t, R follows
# the square root of the resistivity. TopMetal1 and the vias take the
# TopMetal2 factor.

proc incphase::spiral::skin_depth {sheet thickness freq} {
    variable pi
    variable mu0
    expr {sqrt($sheet * $thickness * 1e-6 / ($pi * $freq * $mu0)) * 1e6}
}

# Conducting section in um^2, failing where the skin depth is not small
proc incphase::spiral::skin_area {w thickness depth} {
    if {$depth > $thickness / 4.0} {
        error "skin depth [format %.3g $depth] um is not small against the $thickness um metal, so the skin-effect resistance does not hold"
    }
    expr {$w * $thickness - ($w - 2 * $depth) * ($thickness - 2 * $depth)}
}

proc incphase::spiral::corner_factor {temp rmetal} {
    set factor [expr {$rmetal * (1 + [kit tc1_top2] * ($temp - 27.0))}]
    if {$factor <= 0} {
        error "spiral resistance factor $factor at $temp degC and rmetal $rmetal is not positive"
    }
    return $factor
}

proc incphase::spiral::dc_resistance {w s d turns {temp 27.0} {rmetal 1.0}} {
    check $w $s $d $turns
    set trace [drawn_trace $w $s $d $turns]
    set total [expr {[kit sheet_top2] * [dict get $trace top2] / $w
        + [kit sheet_top1] * [dict get $trace top1] / $w
        + [dict get $trace via_arrays] * [kit via_top2] / [dict get $trace vias_per_array]}]
    expr {$total * [corner_factor $temp $rmetal]}
}

proc incphase::spiral::resistance {w s d turns freq temp rmetal} {
    check $w $s $d $turns
    set trace [drawn_trace $w $s $d $turns]
    set total 0.0
    foreach metal {top2 top1} {
        set sheet [kit sheet_$metal]
        set thickness [kit thick_$metal]
        set area [skin_area $w $thickness [skin_depth $sheet $thickness $freq]]
        set total [expr {$total + $sheet * $thickness * [dict get $trace $metal] / $area}]
    }
    set total [expr {$total + [dict get $trace via_arrays] * [kit via_top2] / [dict get $trace vias_per_array]}]
    expr {$total * sqrt([corner_factor $temp $rmetal])}
}

proc incphase::spiral::quality {w s d turns freq temp rmetal} {
    variable pi
    expr {2 * $pi * $freq * [inductance $w $s $d $turns] / [resistance $w $s $d $turns $freq $temp $rmetal]}
}

# Resistor tc1 and tc2 for the ngspice model: least-squares fit of
# 1 + tc1 dT + tc2 dT^2 to sqrt(1 + TC1 dT) from low to high degC
proc incphase::spiral::temperature_fit {{low -40.0} {high 125.0}} {
    set tc1 [kit tc1_top2]
    lassign {0.0 0.0 0.0 0.0 0.0} x2 x3 x4 xy x2y
    for {set temp $low} {$temp <= $high + 1e-9} {set temp [expr {$temp + 1.0}]} {
        set x [expr {$temp - 27.0}]
        set y [expr {sqrt(1 + $tc1 * $x) - 1}]
        set x2 [expr {$x2 + $x * $x}]
        set x3 [expr {$x3 + $x * $x * $x}]
        set x4 [expr {$x4 + $x * $x * $x * $x}]
        set xy [expr {$xy + $x * $y}]
        set x2y [expr {$x2y + $x * $x * $y}]
    }
    set determinant [expr {$x2 * $x4 - $x3 * $x3}]
    list [expr {($xy * $x4 - $x2y * $x3) / $determinant}] [expr {($x2 * $x2y - $x3 * $xy) / $determinant}]
}

# --------------------------------------------------------------------------
# Capacitance to substrate
# --------------------------------------------------------------------------
# From the drawn TopMetal2 of the trace: area w l and perimeter 2 l.
# The fringe term takes no shielding by the neighbouring turn, so the
# figure is high for multi-turn spirals. The TopMetal1 underpass is left
# out.

proc incphase::spiral::coefficients {} {
    dict create \
        area_af_um2     3.233 \
        fringe_af_um    31.175 \
        source          "ihp-sg13g2 libs.tech/magic/ihp-sg13g2-extract.tech, nominal variant (), defaultareacap and defaultperimeter of allm7 metal7"
}

proc incphase::spiral::capacitance {w s d turns} {
    check $w $s $d $turns
    set length [dict get [drawn_trace $w $s $d $turns] top2]
    set values [coefficients]
    expr {([dict get $values area_af_um2] * $w * $length
        + [dict get $values fringe_af_um] * 2 * $length) * 1e-18}
}

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

# Candidate with the greatest Q; the first of equals
proc incphase::spiral::best {candidates} {
    set result {}
    foreach candidate $candidates {
        if {$result eq "" || [dict get $candidate Q] > [dict get $result Q]} {
            set result $candidate
        }
    }
    return $result
}

# d on the 0.01 um grid whose L is nearest the target, or {} if none
# lies within the tolerance
proc incphase::spiral::solve_diameter {target w s turns tolerance} {
    variable range
    set smallest [expr {ceil([minimum_diameter $w $s $turns] * 100 - 1e-6) / 100.0}]
    set largest [dict get $range diameter_max]
    if {[inductance $w $s $smallest $turns] > $target * (1 + $tolerance)
            || [inductance $w $s $largest $turns] < $target * (1 - $tolerance)} {
        return {}
    }

    # Bisection
    set low $smallest
    set high $largest
    while {$high - $low > 0.001} {
        set middle [expr {($low + $high) / 2}]
        if {[inductance $w $s $middle $turns] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }

    # Nearest grid point
    set found {}
    set nearest {}
    foreach diameter [list [expr {floor($low * 100) / 100.0}] [expr {ceil($high * 100) / 100.0}]] {
        set diameter [expr {min(max($diameter, $smallest), $largest)}]
        set error [expr {abs([inductance $w $s $diameter $turns] / $target - 1)}]
        if {$error <= $tolerance && ($nearest eq "" || $error < $nearest)} {
            set found $diameter
            set nearest $error
        }
    }
    return $found
}

proc incphase::spiral::design {target freq args} {
    variable pi
    variable range
    set options [dict create \
        -turns      {1 2 3} \
        -widths     {2 3 4 5 6 7 8 9 10 11 12} \
        -space      [kit space_min] \
        -tolerance  0.005]
    if {[llength $args] % 2} {
        error "spiral design option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown spiral design option '$name' ([join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "spiral design needs a positive L, not '$target'"
    }
    set space [dict get $options -space]

    set candidates {}
    set reach {}
    foreach turns [dict get $options -turns] {
        foreach w [dict get $options -widths] {
            set smallest [minimum_diameter $w $space $turns]
            check $w $space $smallest $turns
            lappend reach [inductance $w $space $smallest $turns] \
                [inductance $w $space [dict get $range diameter_max] $turns]
            set d [solve_diameter $target $w $space $turns [dict get $options -tolerance]]
            if {$d eq ""} {
                continue
            }
            set resistance [resistance $w $space $d $turns $freq 27.0 1.0]
            set inductance [inductance $w $space $d $turns]
            lappend candidates [dict create w $w s $space d $d turns $turns \
                L $inductance R $resistance \
                Q [expr {2 * $pi * $freq * $inductance / $resistance}] \
                C [capacitance $w $space $d $turns]]
        }
    }
    if {[llength $candidates] == 0} {
        error [format "no spiral of the grid reaches L = %.4g pH; the grid spans %.4g to %.4g pH (turns %s, w %s um, s %s um, d up to %s um)" \
            [expr {$target * 1e12}] [expr {[tcl::mathfunc::min {*}$reach] * 1e12}] \
            [expr {[tcl::mathfunc::max {*}$reach] * 1e12}] [dict get $options -turns] \
            [dict get $options -widths] $space [dict get $range diameter_max]]
    }
    best $candidates
}
