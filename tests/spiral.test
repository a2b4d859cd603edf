# ==========================================================================
# spiral.test   TopMetal2 spiral model, ngspice model and design
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval spiral_test {
    variable kit      [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable pycell   [file join $kit libs.tech klayout python sg13g2_pycell_lib ihp]
    variable extract  [file join $kit libs.tech magic ihp-sg13g2-extract.tech]
    variable library  [file join $::root models spiral.lib]
    variable template [file join $::cases spiral_ac.sp]
    variable fixture  [file join $::root tests fixtures kit_inductor_estimates.txt]
    variable pi       3.14159265358979
}

proc spiral_test::read_text {path} {
    if {![file readable $path]} {
        error "file '$path' is missing, so the check cannot run"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the fixture as dicts keyed by cell
proc spiral_test::estimates {} {
    variable fixture
    set result {}
    foreach line [split [read_text $fixture] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        lassign $line cell w s d turns l_ph r_ohm
        dict set result $cell [dict create w $w s $s d $d turns $turns l_ph $l_ph r_ohm $r_ohm]
    }
    return $result
}

# One section of the Magic extraction file, from its variants line to the next
proc spiral_test::variant {name} {
    variable extract
    set text [read_text $extract]
    if {![regexp "\nvariants [string map {( \\( ) \\)} $name]\n(.*?)\nvariants " $text -> section]} {
        error "no section 'variants $name' in $extract"
    }
    return $section
}

proc spiral_test::relative {value reference} {
    expr {abs($value / double($reference) - 1)}
}

# --------------------------------------------------------------------------
# Kit values
# --------------------------------------------------------------------------

test spiral-fixture-kit {the fixture holds the PCell's printed estimates and DMIN} -body {
    set code [spiral_test::read_text [file join $spiral_test::pycell inductors_code.py]]
    set found [regexp -all -inline {def[LR]\s*=\s*'([^']+)'} $code]
    set values [lmap {- value} $found {set value}]
    set minimum {}
    foreach cell {inductor2 inductor3} {
        set text [spiral_test::read_text [file join $spiral_test::pycell ${cell}_code.py]]
        regexp {DMIN\s*=\s*'([0-9.]+)u'} $text -> diameter
        lappend minimum $diameter
    }
    set rows [spiral_test::estimates]
    list $values $minimum \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell l_ph}] \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell r_ohm}] \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell d}]
} -result {{33.303pH 577.7m 221.5pH 1.386} {15.48 25.84} {33.303 221.5} {0.5777 1.386} {15.48 25.84}}

test spiral-sheet-kit {sheet and via resistances equal the kit's nominal extraction} -body {
    set section [spiral_test::variant {(),(lvs)}]
    regexp {resist \(allm7\)/metal7\s+(\S+)} $section -> top2
    regexp {resist \(allm6\)/metal6\s+(\S+)} $section -> top1
    regexp {contact via6\s+(\S+)} $section -> via
    list [expr {$top2 / 1000.0 == [incphase::spiral::kit sheet_top2]}] \
        [expr {$top1 / 1000.0 == [incphase::spiral::kit sheet_top1]}] \
        [expr {$via / 1000.0 == [incphase::spiral::kit via_top2]}]
} -result {1 1 1}

test spiral-coefficients-kit {the capacitance coefficients equal the kit's nominal TopMetal2 values} -body {
    set section [spiral_test::variant ()]
    regexp {defaultareacap\s+allm7 metal7\s+(\S+)} $section -> area
    regexp {defaultperimeter\s+allm7 metal7\s+(\S+)} $section -> fringe
    set values [incphase::spiral::coefficients]
    list [expr {$area == [dict get $values area_af_um2]}] [expr {$fringe == [dict get $values fringe_af_um]}] \
        [string match *ihp-sg13g2-extract.tech* [dict get $values source]]
} -result {1 1 1}

test spiral-minimum-diameter {the PCell's smallest two-turn d is inductor3's DMIN} -body {
    list [incphase::spiral::minimum_diameter 2 2.1 1] [incphase::spiral::minimum_diameter 2 2.1 2] \
        [incphase::spiral::minimum_diameter 12 2.1 1]
} -result {15.48 25.84 63.05}

# --------------------------------------------------------------------------
# Inductance
# --------------------------------------------------------------------------

test spiral-kit-inductor2 {L of the default inductor2 is within 10 % of the PCell's estimate} -body {
    set row [dict get [spiral_test::estimates] inductor2]
    dict with row {}
    set error [spiral_test::relative [expr {[incphase::spiral::inductance $w $s $d $turns] * 1e12}] $l_ph]
    expr {$error < 0.10}
} -result 1

test spiral-kit-inductor3 {L of the default inductor3 (two turns) is within 10 % of the PCell's estimate} -body {
    set row [dict get [spiral_test::estimates] inductor3]
    dict with row {}
    set error [spiral_test::relative [expr {[incphase::spiral::inductance $w $s $d $turns] * 1e12}] $l_ph]
    expr {$error < 0.10}
} -result 1

# The PCell also prints a resistance for each default geometry, with no
# method or frequency given. The DC resistance of the drawn trace is about
# half of it for inductor2 and four times it for inductor3, where four
# TopVia2 cuts at 1.1 ohm each make up 4.4 ohm. Listed as a miss in
# signoff/pending.
test spiral-kit-resistance {DC R of both default inductors is within 10 % of the PCell's estimate} -body {
    lmap cell {inductor2 inductor3} {
        set row [dict get [spiral_test::estimates] $cell]
        dict with row {}
        set error [spiral_test::relative [incphase::spiral::dc_resistance $w $s $d $turns] $r_ohm]
        expr {$error < 0.10}
    }
} -result {1 1}

# Both calculations on the same thin sheet, because the current-sheet
# expression has no thickness. With the 3 um of TopMetal2 the summation
# is 8 % lower for the first spiral and 16 % for the second.
test spiral-greenhouse {L of two spirals is within 5 % of the segment summation of a thin sheet} -body {
    lmap geometry {{7 2.1 42.19 1} {2 2.1 25.84 2}} {
        set error [spiral_test::relative [incphase::spiral::inductance {*}$geometry] \
            [incphase::spiral::greenhouse {*}$geometry 0.0]]
        expr {$error < 0.05}
    }
} -result {1 1}

# The same two calculations with the 3 um of TopMetal2 in the summation.
# At the hybrid's 92 pH spiral the current-sheet L is 8 % above it, and no
# field solver is installed to decide between them. Listed as a miss in
# signoff/pending.
test spiral-greenhouse-thick {L of the 92 pH spiral is within 5 % of the summation with 3 um of metal} -body {
    set geometry {7 2.1 42.19 1}
    set error [spiral_test::relative [incphase::spiral::inductance {*}$geometry] \
        [incphase::spiral::greenhouse {*}$geometry]]
    expr {$error < 0.05}
} -result 1

# The kit's EM overview (EM_Simulation_Overview.pdf, pages 24 and 25) shows
# a two-turn TopMetal2 octagon of w 5 um and s 4 um, about 0.43 nH, with a
# peak Q of 16.5 to 19 near 42 GHz. The model leaves out substrate loss
# and current crowding and gives about 1.7 times that Q. Listed as a miss
# in signoff/pending.
test spiral-q-kit-em {Q of the kit's EM example at 40 GHz is within 25 % of 17.5} -body {
    set q [incphase::spiral::quality 5 4 54 2 40e9 27.0 1.0]
    expr {abs($q / 17.5 - 1) < 0.25}
} -result 1

# Grover's square loop takes the end term 0.2235 (w + t) / l for each side
# where the segment summation takes (w + t) / (3 l), hence 2 %.
test spiral-greenhouse-square {the segment functions give a square loop of 20 um within 2 % of Grover} -body {
    # Square loop of side a, bar w x t:
    # L = 2 mu0 a / pi (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
    set a 20.0
    set total 0.0
    set sides [list [list 0 0 $a 0] [list $a 0 $a $a] [list $a $a 0 $a] [list 0 $a 0 0]]
    foreach side $sides {
        set total [expr {$total + [incphase::spiral::self_partial $a 2.0 3.0]}]
    }
    foreach {first second} {0 2 1 3} {
        set total [expr {$total + 2 * [incphase::spiral::mutual [lindex $sides $first] [lindex $sides $second] 2.0]}]
    }
    set grover [expr {2 * 4e-7 * $a * 1e-6 * (log($a / 5.0) + 0.2235 * 5.0 / $a + 0.726)}]
    expr {[spiral_test::relative $total $grover] < 0.02}
} -result 1

test spiral-range {a geometry outside the model's range fails with its reason} -body {
    lmap geometry {{1.9 2.1 40 1} {4 2.0 40 1} {4 9 40 1} {2 2.1 15.4 1} {2 2.1 20 2} {2 2.1 320 1} {2 2.1 40 6} {2 2.1 40 1.5}} {
        catch {incphase::spiral::inductance {*}$geometry} message
        regexp {^spiral (width|spacing|inner width|turns) } $message -> reason
        set reason
    }
} -result {width spacing spacing {inner width} {inner width} {inner width} turns turns}

# --------------------------------------------------------------------------
# Resistance
# --------------------------------------------------------------------------

test spiral-skin-depth {the skin depth of TopMetal2 at 60 GHz is 0.373 um} -body {
    format %.3f [incphase::spiral::skin_depth 0.011 3.0 60e9]
} -result 0.373

test spiral-dc-inductor2 {DC R of the default inductor2 equals the hand calculation} -body {
    # One turn: centre line 8 tan(22.5 deg) (d + w) less the gap w + s,
    # 11 mohm/sq over w
    set length [expr {8 * tan($spiral_test::pi / 8) * (15.48 + 2) - 4.1}]
    set hand [expr {0.011 * $length / 2}]
    format "%.4f %.4f" $hand [incphase::spiral::dc_resistance 2 2.1 15.48 1]
} -result {0.2960 0.2960}

test spiral-r-hot {R at 60 GHz, 125 degC and rmetal 1.318 is within 10 % of the hand calculation} -body {
    # One turn of w 7 um and d 42.19 um. The resistivity at the corner,
    # 11 mohm/sq x 3 um x 1.318 x (1 + 3800e-6 x 98), sets the skin depth
    # sqrt(rho / (pi f mu0)) and the current runs in one skin depth
    # around the 7 x 3 um section.
    set w 7.0
    set length [expr {(8 * tan($spiral_test::pi / 8) * (42.19 + $w) - ($w + 2.1)) * 1e-6}]
    set rho [expr {0.011 * 3e-6 * 1.318 * (1 + 3800e-6 * 98)}]
    set depth [expr {sqrt($rho / ($spiral_test::pi * 60e9 * 4e-7 * $spiral_test::pi))}]
    set area [expr {$w * 1e-6 * 3e-6 - ($w * 1e-6 - 2 * $depth) * (3e-6 - 2 * $depth)}]
    set hand [expr {$rho * $length / $area}]
    set model [incphase::spiral::resistance $w 2.1 42.19 1 60e9 125 1.318]
    expr {[spiral_test::relative $model $hand] < 0.10}
} -result 1

test spiral-r-corner {R at 60 GHz at ss is sqrt(1.318 (1 + 3800e-6 x 98)) times R at tt} -body {
    set typical [incphase::spiral::resistance 7 2.1 42.19 1 60e9 27 1.0]
    set slow [incphase::spiral::resistance 7 2.1 42.19 1 60e9 125 1.318]
    format %.3f [expr {$slow / $typical}]
} -result 1.345

test spiral-temperature-fit {tc1 and tc2 of models/spiral.lib are the fit, within 0.1 % of the square root} -body {
    lassign [incphase::spiral::temperature_fit] tc1 tc2
    set text [spiral_test::read_text $spiral_test::library]
    regexp {tc1=(\S+) tc2=(\S+)} $text -> written1 written2
    set worst 0.0
    for {set temp -40} {$temp <= 125} {incr temp} {
        set rise [expr {$temp - 27.0}]
        set error [spiral_test::relative [expr {1 + $written1 * $rise + $written2 * $rise * $rise}] \
            [expr {sqrt(1 + 3800e-6 * $rise)}]]
        set worst [expr {max($worst, $error)}]
    }
    list [expr {[spiral_test::relative $written1 $tc1] < 1e-3}] \
        [expr {[spiral_test::relative $written2 $tc2] < 1e-3}] [expr {$worst < 1e-3}]
} -result {1 1 1}

test spiral-skin-low-frequency {R fails where the skin depth is not small against the metal} -body {
    incphase::spiral::resistance 7 2.1 42.19 1 1e9 27 1.0
} -returnCodes error -match glob -result {skin depth * is not small against the 3.0 um metal*}

# --------------------------------------------------------------------------
# Capacitance
# --------------------------------------------------------------------------

test spiral-capacitance {C to substrate equals the hand calculation from the coefficients} -body {
    # One turn: area w l and perimeter 2 l of the TopMetal2 centre line l
    set length [expr {8 * tan($spiral_test::pi / 8) * (42.19 + 7) - 9.1}]
    set hand [expr {(3.233 * 7 * $length + 31.175 * 2 * $length) * 1e-18}]
    expr {[spiral_test::relative [incphase::spiral::capacitance 7 2.1 42.19 1] $hand] < 1e-9}
} -result 1

# --------------------------------------------------------------------------
# ngspice model
# --------------------------------------------------------------------------

# Runs the deck of tests/cases/spiral_ac.sp in its own folder and returns
# the exit code and the log
proc spiral_test::run {name values {rmetal yes}} {
    variable template
    variable library
    set folder [scratch $name]
    set text [read_text $template]
    if {!$rmetal} {
        regsub -line {^\.param rmetal.*$} $text {} text
    }
    set text [string map [list @LIBRARY@ $library] $text]
    dict for {key value} $values {
        set text [string map [list @[string toupper $key]@ $value] $text]
    }
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $text
    close $channel
    set code [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder}]
    list $code [read_text [file join $folder ngspice.log]]
}

# L and R from the printed impedance at the frequency
proc spiral_test::element {log freq} {
    variable pi
    if {![regexp -line {^real\(z\) = (\S+)$} $log -> real] || ![regexp -line {^imag\(z\) = (\S+)$} $log -> imag]} {
        error "ngspice printed no impedance:\n$log"
    }
    list [expr {$imag / (2 * $pi * $freq)}] $real
}

proc spiral_test::against_tcl {name w s d turns temp rmetal} {
    lassign [run $name [dict create w $w s $s d $d turns $turns freq 60e9 temp $temp rmetal $rmetal]] code log
    if {$code} {
        error "ngspice failed:\n$log"
    }
    lassign [element $log 60e9] inductance resistance
    list [expr {[relative $inductance [incphase::spiral::inductance $w $s $d $turns]] < 0.01}] \
        [expr {[relative $resistance [incphase::spiral::resistance $w $s $d $turns 60e9 $temp $rmetal]] < 0.01}]
}

test spiral-ngspice-one-turn {ngspice .ac of one turn gives the Tcl L and R within 1 %} -body {
    spiral_test::against_tcl spiral_one_turn 7 2.1 42.19 1 27 1
} -result {1 1}

test spiral-ngspice-two-turns {ngspice .ac of two turns gives the Tcl L and R within 1 %} -body {
    spiral_test::against_tcl spiral_two_turns 6 2.1 60 2 27 1
} -result {1 1}

test spiral-ngspice-hot {ngspice at 125 degC and rmetal 1.318 gives the Tcl R within 1 %} -body {
    spiral_test::against_tcl spiral_hot 7 2.1 42.19 1 125 1.318
} -result {1 1}

test spiral-ngspice-outside {a geometry outside the range makes ngspice fail} -body {
    lmap geometry {{1.5 2.1 42.19 1} {2 2.1 14 1} {7 2.1 42.19 6}} {
        lassign $geometry w s d turns
        lassign [spiral_test::run spiral_outside [dict create w $w s $s d $d turns $turns \
            freq 60e9 temp 27 rmetal 1]] code log
        list $code [string match "*unknown parameter (inf)*" $log]
    }
} -result {{1 1} {1 1} {1 1}}

test spiral-ngspice-no-rmetal {a deck without rmetal makes ngspice fail} -body {
    lassign [spiral_test::run spiral_no_rmetal [dict create w 7 s 2.1 d 42.19 turns 1 \
        freq 60e9 temp 27] no] code log
    list $code [string match {*Undefined parameter \[rmetal\]*} $log]
} -result {1 1}

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

foreach target {65 92 130 200} {
    test spiral-design-$target "design at $target pH is within 0.5 % and reports Q" -body {
        set design [incphase::spiral::design [expr {$target * 1e-12}] 60e9]
        dict with design {}
        list [lsort [dict keys $design]] [expr {[spiral_test::relative $L [expr {$target * 1e-12}]] <= 0.005}] \
            [expr {abs($d * 100 - round($d * 100)) < 1e-6}] \
            [expr {$d >= [incphase::spiral::minimum_diameter $w $s $turns]}] \
            [expr {$Q > 0 && [spiral_test::relative $Q [expr {2 * $spiral_test::pi * 60e9 * $L / $R}]] < 1e-12}]
    } -result {{C L Q R d s turns w} 1 1 1 1}
}

test spiral-design-too-large {an L beyond the grid fails} -body {
    incphase::spiral::design 20e-9 60e9
} -returnCodes error -match glob -result {no spiral of the grid reaches L = 2e+04 pH*}

test spiral-design-too-small {an L below the smallest spiral fails} -body {
    incphase::spiral::design 30e-12 60e9
} -returnCodes error -match glob -result {no spiral of the grid reaches L = 30 pH*}

test spiral-design-option {an unknown design option fails} -body {
    incphase::spiral::design 92e-12 60e9 -width 4
} -returnCodes error -match glob -result {unknown spiral design option '-width'*}

test spiral-best-order {the greater Q wins in either order} -body {
    set low [dict create w 4 Q 20.0]
    set high [dict create w 9 Q 21.5]
    list [dict get [incphase::spiral::best [list $low $high]] w] \
        [dict get [incphase::spiral::best [list $high $low]] w]
} -result {9 9}

test spiral-design-table {every L from 40 to 400 pH in 10 pH steps has a design within 0.5 %} -body {
    set count 0
    for {set target 40} {$target <= 400} {incr target 10} {
        set design [incphase::spiral::design [expr {$target * 1e-12}] 60e9]
        if {abs([dict get $design L] / ($target * 1e-12) - 1) <= 0.005} {
            incr count
        }
    }
    return $count
} -result 37

cleanupTests
