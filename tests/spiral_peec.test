# ==========================================================================
# spiral_peec.test   Filament solve of drawn TopMetal2 spirals
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout spiral.tcl]

namespace eval peec_test {
    variable python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable solver  [file join $::root characterise spiral_peec.py]
    variable bars    [file join $::root tests reference peec_bars.py]
    variable fixture [file join $::root tests fixtures kit_em_inductor.txt]
    variable folder  [scratch peec]
    variable limits  [incphase::limits::read_file [file join $::root signoff rtps.limits.toml]]
    variable pi      3.14159265358979
    variable mu0     [expr {4e-7 * 3.14159265358979}]
    variable threads {OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 NUMEXPR_NUM_THREADS=1}
    variable freqs   {15e9 40e9 42e9 50e9 60e9 70e9}
    variable solves  [dict create]

    # Geometries, as options of spiral::geometry
    variable l1      {-turns 1 -width 9.0 -space 2.1 -diameter 50.95}
    variable wide    {-turns 1 -width 16.0 -space 2.1 -diameter 80.0}
    variable double  {-turns 2 -width 6.0 -space 2.1 -diameter 60.0}
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Runs the solver: exit code and output
proc peec_test::run {args} {
    variable python
    variable solver
    variable threads
    set code [catch {exec env {*}$threads $python $solver {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

# The generator's shapes in the solver's line format
proc peec_test::shapes {name options} {
    set drawn [::spiral::geometry {*}$options]
    set values [dict merge {-turns 1 -width 6.0 -space 2.1 -diameter 40.0} $options]
    set lines [list [join [list spiral $name {*}[dict values $values]]]]
    foreach metal {m7 m6} {
        foreach polygon [dict get $drawn $metal] {
            lappend lines "$metal $polygon"
        }
    }
    foreach box [dict get $drawn via6] {
        lappend lines "via6 $box"
    }
    foreach box [dict get $drawn leads] {
        lappend lines "lead [dict get $drawn lead_layer] $box"
    }
    lappend lines end
    join $lines \n
}

# One solve of a geometry, kept for the other tests that ask for the same.
# Returns a dict keyed by {corner freq_ghz} of rows with l, r, q, cox,
# rsi and csi in SI units.
proc peec_test::solve {options args} {
    variable solves
    variable folder
    variable freqs
    variable limits
    set settings [dict merge [list -across 3 -through 6 -freqs $freqs -corners tt] $args]
    set key [list $options $settings]
    if {[dict exists $solves $key]} {
        return [dict get $solves $key]
    }

    set path [file join $folder shapes[dict size $solves].txt]
    set channel [open $path w]
    puts $channel [shapes peec $options]
    close $channel
    set corners [lmap name [dict get $settings -corners] {
        set corner [incphase::limits::corner $limits $name]
        string cat $name : [dict get $corner temp] : [dict get $corner params rmetal]
    }]
    lassign [run $path --across [dict get $settings -across] --through [dict get $settings -through] \
        --freq [join [dict get $settings -freqs] ,] --corners [join $corners ,]] code output
    if {$code != 0} {
        error "the solver failed on $options: $output"
    }

    set rows [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] ne "row"} {
            continue
        }
        lassign $line - - corner freq l r q - cox rsi csi - cab
        dict set rows [list $corner [expr {round($freq / 1e9)}]] \
            [dict create freq $freq l $l r $r q $q cox $cox rsi $rsi csi $csi cab $cab]
    }
    dict set solves $key $rows
    return $rows
}

proc peec_test::row {rows corner freq_ghz} {
    if {![dict exists $rows [list $corner $freq_ghz]]} {
        error "the solve has no row at $corner and $freq_ghz GHz"
    }
    dict get $rows [list $corner $freq_ghz]
}

# L and Q of the one-port between the pins. The substrate branch at each
# pin (Cox in series with Rsi parallel Csi) goes to ground, so between the
# pins the two branches are in series, across the spiral, and so is the
# spiral's own capacitance between the pins, Cab.
proc peec_test::one_port {row} {
    variable pi
    set omega [expr {2 * $pi * [dict get $row freq]}]
    set spiral [list [dict get $row r] [expr {$omega * [dict get $row l]}]]
    set oxide [incphase::cx::inv [list 0.0 [expr {$omega * [dict get $row cox]}]]]
    set silicon [incphase::cx::inv [list [expr {1.0 / [dict get $row rsi]}] [expr {$omega * [dict get $row csi]}]]]
    set branches [incphase::cx::scale [incphase::cx::add $oxide $silicon] 2.0]
    set across [list 0.0 [expr {-1.0 / ($omega * [dict get $row cab])}]]
    lassign [incphase::cx::par [incphase::cx::par $spiral $branches] $across] real imaginary
    dict create l [expr {$imaginary / $omega}] q [expr {$imaginary / $real}]
}

# "within" when value is within tolerance of reference, else both figures
proc peec_test::within {what value reference tolerance} {
    set error [expr {$value / double($reference) - 1}]
    if {abs($error) < $tolerance} {
        return within
    }
    format "%s %.4g against %.4g, %+.1f %% (limit %g %%)" $what $value $reference \
        [expr {100 * $error}] [expr {100 * $tolerance}]
}

# Solver figures of the straight bars, in H
proc peec_test::bars {} {
    variable python
    variable bars
    variable threads
    variable bar_figures
    if {![info exists bar_figures]} {
        set output [exec env {*}$threads $python $bars --length 100 --width 9 --distance 30 --side 100 \
            --across 6 --through 12]
        set bar_figures [dict create]
        foreach line [split [string trim $output] \n] {
            dict set bar_figures {*}$line
        }
    }
    return $bar_figures
}

proc peec_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the kit fixture: geometry, and {name freq_ghz} -> {least greatest}
proc peec_test::kit {} {
    variable fixture
    set result [dict create]
    foreach line [split [read_text $fixture] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[lindex $line 0] eq "geometry"} {
            lassign $line - turns w s d
            dict set result geometry [list -turns $turns -width $w -space $s -diameter $d]
        } else {
            lassign $line name freq least greatest
            dict set result [list $name $freq] [list $least $greatest]
        }
    }
    return $result
}

# A Palace case: generator options and {freq_ghz} -> {l_ph r_ohm q}
proc peec_test::palace {name} {
    set path [file join $::cases palace_$name.txt]
    if {![file exists $path]} {
        error "case file missing: $path"
    }
    set result [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^#\s*Generator options:\s*(.*\S)} $line -> options]} {
            dict set result options $options
        } elseif {[regexp {^\s*[0-9]} $line]} {
            lassign $line freq l r q
            dict set result [expr {round($freq)}] [list $l $r $q]
        }
    }
    if {![dict exists $result options] || ![dict exists $result 60]} {
        error "case file $path has no generator options or no row at 60 GHz"
    }
    return $result
}

# --------------------------------------------------------------------------
# Straight bars and square loop
# --------------------------------------------------------------------------
# TopMetal2 bars of 9 x 3 um, split into 24 x 12 filaments and solved at
# 1 MHz, where the current is uniform, so the filament solve gives the
# partial inductance of the whole bar.

# Self inductance of a bar of length l and section w x t (Grover,
# "Inductance Calculations"; Ruehli, "Inductance Calculations in a Complex
# Integrated Circuit Environment", 1972):
#   L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
test peec-grover-bar {a 100 um bar is within 2 % of Grover's bar} -body {
    set l 100e-6
    set section 12e-6
    set grover [expr {$peec_test::mu0 * $l / (2 * $peec_test::pi) \
        * (log(2 * $l / $section) + 0.5 + 0.2235 * $section / $l)}]
    peec_test::within "L (H)" [dict get [peec_test::bars] bar_self] $grover 0.02
} -result within

# Mutual of two parallel bars of length l, centres d apart (Grover):
#   M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
# with d for the geometric mean distance of the two sections. At 30 um the
# centre distance is used, which puts Grover's M about 0.6 % low.
test peec-grover-pair {two bars 30 um apart are within 2 % of Grover's mutual} -body {
    set l 100e-6
    set d 30e-6
    set grover [expr {$peec_test::mu0 * $l / (2 * $peec_test::pi) \
        * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    peec_test::within "M (H)" [dict get [peec_test::bars] bar_mutual] $grover 0.02
} -result within

# Square loop of side a on the centre line, section w x t (Grover):
#   L = 2 mu0 a / pi (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
# The loop is four bars of length a on the sides' centre lines, in series
# in one solve. Their ends overlap at the corners, where the crossing
# filaments are perpendicular and so have no mutual, as in Grover's sum.
test peec-grover-square {a square loop of 100 um is within 2 % of Grover's loop} -body {
    set a 100e-6
    set section 12e-6
    set grover [expr {2 * $peec_test::mu0 * $a / $peec_test::pi \
        * (log($a / $section) + 0.2235 * $section / $a + 0.726)}]
    peec_test::within "L (H)" [dict get [peec_test::bars] square_loop] $grover 0.02
} -result within

# --------------------------------------------------------------------------
# Convergence
# --------------------------------------------------------------------------
# Filaments doubled across (3 to 6) and through (6 to 12) at 60 GHz

foreach {name geometry} [list l1 $peec_test::l1 wide $peec_test::wide double $peec_test::double] {
    test peec-converge-$name "doubling the filaments of $geometry moves L under 1 % and R under 2 %" -body {
        set coarse [peec_test::row [peec_test::solve $geometry] tt 60]
        set fine [peec_test::row [peec_test::solve $geometry -across 6 -through 12 -freqs 60e9] tt 60]
        list [peec_test::within L [dict get $fine l] [dict get $coarse l] 0.01] \
            [peec_test::within R [dict get $fine r] [dict get $coarse r] 0.02]
    } -result {within within}
}

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# TopMetal2 is skin-limited at 60 GHz, so R follows the square root of the
# resistivity: R = R_tt sqrt(rmetal (1 + 3800e-6 (T - 27)))

foreach corner {ss ff} {
    test peec-corner-$corner "R of L1 at $corner follows the square-root law within 5 %" -body {
        set rows [peec_test::solve $peec_test::l1 -freqs 60e9 -corners {tt ss ff}]
        set values [incphase::limits::corner $peec_test::limits $corner]
        set factor [expr {[dict get $values params rmetal] * (1 + 3800e-6 * ([dict get $values temp] - 27))}]
        set hand [expr {[dict get [peec_test::row $rows tt 60] r] * sqrt($factor)}]
        peec_test::within "R (ohm)" [dict get [peec_test::row $rows $corner 60] r] $hand 0.05
    } -result within
}

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

test peec-error-missing {a missing shapes file fails with status 1} -body {
    peec_test::run [file join $peec_test::folder absent.txt]
} -match glob -result {1 {spiral_peec: error: *No such file*absent.txt*}}

test peec-error-garbled {a garbled number fails with its line} -body {
    peec_test::run [file join $cases peec_garbled.txt]
} -match glob -result {1 {spiral_peec: error: line 3: garbled number in 'm7 1.050 30.0x0 *'}}

test peec-error-broken {a spiral with a half removed fails as broken} -body {
    peec_test::run [file join $cases peec_broken.txt]
} -result {1 {spiral_peec: error: spiral l1 is broken: the path from LA ends at LA, not at LB}}

test peec-error-no-spiral {a file with no spiral fails} -body {
    peec_test::run [file join $cases peec_no_spiral.txt]
} -result {1 {spiral_peec: error: no spiral in the shapes}}

# --------------------------------------------------------------------------
# Kit EM example
# --------------------------------------------------------------------------
# The kit's plots are of the differential one-port between LA and LB, so
# the solver's figures are taken from the same one-port with its substrate
# branches. Each is held to the middle of the kit's solves.

foreach {name figure label freq tolerance} {
    kit-em-l-low l_nh L 15 0.10
    kit-em-l     l_nh L 40 0.10
    kit-em-q     q    Q 42 0.25
} {
    test peec-$name "one-port $label of the kit's EM example at $freq GHz is within [expr {round($tolerance * 100)}] %" -body {
        set kit [peec_test::kit]
        lassign [dict get $kit [list $figure $freq]] least greatest
        set port [peec_test::one_port [peec_test::row [peec_test::solve [dict get $kit geometry]] tt $freq]]
        set value [expr {$figure eq "q" ? [dict get $port q] : [dict get $port l] * 1e9}]
        peec_test::within [string map {l_nh "L (nH)"} $figure] $value [expr {($least + $greatest) / 2.0}] $tolerance
    } -result within
}

# --------------------------------------------------------------------------
# Field-solver cases
# --------------------------------------------------------------------------
# Palace solves of drawn cells at 60 GHz, against the one-port with the
# substrate branches. A case file that is missing fails.

foreach name {ref_spiral_l1 ref_spiral_hs ref_spiral_kit_em} {
    foreach {figure label tolerance} {l L 0.05 q Q 0.15} {
        test peec-palace-[string map {ref_spiral_ {} _ -} $name]-$figure \
            "one-port $label of palace_$name at 60 GHz is within [expr {round($tolerance * 100)}] %" -body {
            set case [peec_test::palace $name]
            lassign [dict get $case 60] l_ph - q
            set port [peec_test::one_port [peec_test::row [peec_test::solve [dict get $case options]] tt 60]]
            if {$figure eq "l"} {
                peec_test::within "L (pH)" [expr {[dict get $port l] * 1e12}] $l_ph $tolerance
            } else {
                peec_test::within Q [dict get $port q] $q $tolerance
            }
        } -result within
    }
}

cleanupTests
