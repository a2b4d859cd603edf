# ==========================================================================
# wiring.test   Interconnect check of the RF wiring between device pins
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout spiral.tcl]

namespace eval wiring_test {
    variable python   [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable check    [file join $::root extract wiring_check.py]
    variable cases    [file join $::root tests reference wiring_cases.py]
    variable solver   [file join $::root characterise spiral_peec.py]
    variable folder   [scratch wiring]
    variable pi       3.14159265358979
    variable mu0      [expr {4e-7 * 3.14159265358979}]
    variable threads  {OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1}
    variable branches {--branch L1 coil_right A,B l1_h --branch L2 coil_left A,T l2_h}
}

# The check runs under KLayout's Python only. Where that is missing every
# test here is skipped, and the skip is said out loud, because a check that
# cannot run has not passed.
testConstraint klayout [expr {![catch {exec $wiring_test::python -c "import klayout.db, numpy"}]}]
if {![testConstraint klayout]} {
    puts "wiring.test: $wiring_test::python has no klayout module; every wiring check test is skipped, none passed"
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Runs a command: exit code and output
proc wiring_test::run {args} {
    variable threads
    set code [catch {exec env {*}$threads {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

# Runs the check on a layout with a sizes file and more arguments
proc wiring_test::check {gds sizes args} {
    variable python
    variable check
    run $python $check $gds --sizes $sizes {*}$args
}

# Writes the load case with settings and returns its GDS
proc wiring_test::draw {name args} {
    variable python
    variable cases
    variable folder
    set gds [file join $folder $name.gds]
    lassign [run $python $cases load $gds {*}$args] code output
    if {$code != 0} {
        error "the case $name was not written: $output"
    }
    return $gds
}

# Writes a sizes file with f0 and the inductance of each branch in H
proc wiring_test::sizes {name l1 l2} {
    variable folder
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel "# $name"
    puts $channel "set sizes(f0_hz)   60e9"
    puts $channel "set sizes(l1_h)    $l1"
    puts $channel "set sizes(l2_h)    $l2"
    close $channel
    return $path
}

# Branch lines of the check: {name {wiring_ph percent verdict} ...}
proc wiring_test::branches {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^branch (\S+) .* wiring (\S+) pH of \S+ \S+ pH (\S+) % (PASS|FAIL)$} $line -> name wiring percent verdict]} {
            dict set result $name [list $wiring $percent $verdict]
        }
    }
    if {[dict size $result] == 0} {
        error "no branch line in the check's output: $output"
    }
    return $result
}

# The solve's figures of one bar and two bars side by side, in H
proc wiring_test::bars {length width distance} {
    variable python
    variable cases
    lassign [run $python $cases bars $length $width $distance 1e6] code output
    if {$code != 0} {
        error "no bar figures: $output"
    }
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        dict set figures {*}$line
    }
    return $figures
}

# "within" when value is within tolerance of reference, else both figures
proc wiring_test::within {what value reference tolerance} {
    set error [expr {$value / double($reference) - 1}]
    if {abs($error) < $tolerance} {
        return within
    }
    format "%s %.5g against %.5g, %+.2f %% (limit %g %%)" $what $value $reference \
        [expr {100 * $error}] [expr {100 * $tolerance}]
}

# Exit code, line count and whether the one line matches pattern
proc wiring_test::refused {result pattern} {
    lassign $result code output
    list $code [llength [split [string trim $output] \n]] [regexp -- $pattern $output]
}

# --------------------------------------------------------------------------
# Hand calculations
# --------------------------------------------------------------------------
# Solved at 1 MHz, where the current is uniform, so the filament solve
# gives the partial inductance of the whole bar. TopMetal2 is 3 um thick.

# Self inductance of a bar of length l and section w x t (Grover,
# "Inductance Calculations"; Ruehli, "Inductance Calculations in a Complex
# Integrated Circuit Environment", 1972):
#   L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
# For l = 50 um and w + t = 10 + 3 um:
#   ln(100 / 13) = 2.040221, 0.2235 x 13 / 50 = 0.058110
#   L = 2e-7 x 50e-6 x (2.040221 + 0.5 + 0.058110) = 25.983 pH
test wiring-grover-bar {a 50 um bar of 10 um is within 2 % of Ruehli's bar} -constraints klayout -body {
    set l 50e-6
    set section 13e-6
    set ruehli [expr {$wiring_test::mu0 * $l / (2 * $wiring_test::pi) \
        * (log(2 * $l / $section) + 0.5 + 0.2235 * $section / $l)}]
    list [expr {abs($ruehli / 25.983e-12 - 1) < 1e-4}] \
        [wiring_test::within "L (H)" [dict get [wiring_test::bars 50 10 20] bar_self] $ruehli 0.02]
} -result {1 within}

# Mutual inductance of two parallel filaments of length l, d apart (Grover):
#   M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
# For bars of 2 x 3 um, l = 50 um, d = 20 um:
#   ln(2.5 + sqrt(7.25)) = ln(5.192582) = 1.647219, sqrt(1.16) = 1.077033
#   M = 2e-7 x 50e-6 x (1.647219 - 1.077033 + 0.4) = 9.7019 pH
# The sections are small against d, so their geometric mean distance is d
# within 0.1 %.
test wiring-grover-pair {two 50 um bars 20 um apart are within 2 % of Grover's mutual} -constraints klayout -body {
    set l 50e-6
    set d 20e-6
    set grover [expr {$wiring_test::mu0 * $l / (2 * $wiring_test::pi) \
        * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    list [expr {abs($grover / 9.7019e-12 - 1) < 1e-4}] \
        [wiring_test::within "M (H)" [dict get [wiring_test::bars 50 2 20] bar_mutual] $grover 0.02]
} -result {1 within}

# --------------------------------------------------------------------------
# Limit
# --------------------------------------------------------------------------
# The load case has a 20 um gap with the A pad in its middle, so L1's A
# wire is 10 um of 20 um TopMetal2 and its B wire 3 um. The branch's
# inductance is set from its measured wiring to put it 1 % of the limit
# over or under.

proc wiring_test::limit_case {factor} {
    variable branches
    set gds [draw limit]
    lassign [check $gds [sizes limit_free 1e-6 1e-6] {*}$branches] code output
    if {$code != 0} {
        error "the check failed on a branch of 1 uH: $output"
    }
    set wiring [lindex [dict get [branches $output] L1] 0]
    set l1 [expr {$wiring * 1e-12 / (0.005 * $factor)}]
    lassign [check $gds [sizes limit_$factor $l1 1e-6] {*}$branches] code output
    set figures [dict get [branches $output] L1]
    list $code [lindex $figures 2] [format %.3f [lindex $figures 1]] \
        [regexp -line {^verdict (.*)$} $output -> verdict] $verdict
}

test wiring-limit-over {wiring 1 % over 0.5 % of the branch fails} -constraints klayout -body {
    wiring_test::limit_case 1.01
} -result {1 FAIL 0.505 1 {FAIL L1}}

test wiring-limit-under {wiring 1 % under 0.5 % of the branch passes} -constraints klayout -body {
    wiring_test::limit_case 0.99
} -result {0 PASS 0.495 1 PASS}

# --------------------------------------------------------------------------
# Worst branch
# --------------------------------------------------------------------------
# Both branches of 480 pH share the A bar; a 6 um stub on one and a 2 um
# stub on the other put the first at 0.53 % and the second at 0.48 %.

proc wiring_test::worst_case {b_reach t_reach} {
    variable branches
    set gds [draw worst_${b_reach}_$t_reach b_reach=$b_reach t_reach=$t_reach]
    lassign [check $gds [sizes worst 480e-12 480e-12] {*}$branches] code output
    set figures [branches $output]
    regexp -line {^worst (\S+) (\S+) %} $output -> name percent
    regexp -line {^verdict (.*)$} $output -> verdict
    list $code $name [expr {$percent == max([lindex [dict get $figures L1] 1], [lindex [dict get $figures L2] 1])}] \
        [lmap branch {L1 L2} {lindex [dict get $figures $branch] 2}] $verdict
}

test wiring-worst-l2 {the longer stub on L2 names L2 the worst and fails it alone} -constraints klayout -body {
    wiring_test::worst_case 2 6
} -result {1 L2 1 {PASS FAIL} {FAIL L2}}

test wiring-worst-l1 {the longer stub on L1 names L1 the worst and fails it alone} -constraints klayout -body {
    wiring_test::worst_case 6 2
} -result {1 L1 1 {FAIL PASS} {FAIL L1}}

# --------------------------------------------------------------------------
# Paths and devices
# --------------------------------------------------------------------------

test wiring-wires {each wire runs from its spiral pin to the centroid of its device's cuts} -constraints klayout -body {
    set gds [wiring_test::draw wires a_x=4 t_device=mim t_reach=4]
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches] code output
    list $code [lmap line [lsearch -all -inline -regexp [split $output \n] {^wire }] {
        regexp {^wire (\S+) (\S+) (\S+) (\S+) length (\S+) um width (\S+) um} $line -> net pin device metal length width
        list $net $pin $device $metal $length $width
    }]
} -result {0 {{A coil_left.LA pad_a TopMetal2 14.000 20.000} {A coil_right.LA pad_a TopMetal2 6.000 20.000} {B coil_right.LB pad_b TopMetal2 3.000 20.000} {T coil_left.LB MIM(-6,11.05) TopMetal2 4.000 20.000}}}

# The B pad moved 15 um along the pin's edge, on a stub of 5 um: out of
# the pin to the pad's level, then across on the narrower metal
test wiring-l-path {a device pin beside the pin's width is reached out and across} -constraints klayout -body {
    set gds [wiring_test::draw beside b_side=15]
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches] code output
    list $code [regexp -line {^wire B coil_right\.LB pad_b TopMetal2/TopMetal2 length 3\.000\+15\.000 um width 20\.000/5\.000 um \S+ pH$} $output]
} -result {0 1}

# The T stub turns to TopMetal1 1 um before a MIM that only Vmim reaches
test wiring-topmetal1 {a stub that turns to TopMetal1 is measured on each metal up to the Vmim cuts} -constraints klayout -body {
    set gds [wiring_test::draw lower t_device=mim1 t_reach=6]
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches] code output
    list $code [regexp -line {^wire T coil_left\.LB MIM\(-4,11\.05\) TopMetal2/TopMetal1 length 5\.000\+1\.000 um width 20\.000/20\.000 um \S+ pH$} $output]
} -result {0 1}

# The strip of a spiral's lead is the lead's own metal, so wire on its
# pin continues the lead. Its mutual with the lead is counted, and the
# added L of wire on both leads must be near what the spiral solve gives
# for leads as much longer. The wire's mutual with the turns is left out.
test wiring-lead-solve {wire on both leads adds the spiral solve's L for longer leads within 15 %} -constraints klayout -body {
    set geometry [spiral::geometry -turns 1 -width 20.0 -space 2.1 -diameter 80.0]
    set path [file join $wiring_test::folder lead_geometry.txt]
    set channel [open $path w]
    puts $channel "marker [dict get $geometry marker]"
    foreach polygon [dict get $geometry m7] {
        puts $channel "m7 $polygon"
    }
    foreach box [dict get $geometry leads] {
        puts $channel "lead $box"
    }
    close $channel
    set gds [file join $wiring_test::folder lead.gds]
    lassign [wiring_test::run $wiring_test::python $wiring_test::cases lead $gds $path 5] code output
    if {$code != 0} {
        error "the lead case was not written: $output"
    }
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] --branch L coil A,B l1_h] code output
    set wiring [lindex [dict get [wiring_test::branches $output] L] 0]

    set solved {}
    foreach extend {0 5} {
        set shapes [file join $wiring_test::folder lead_$extend.txt]
        set channel [open $shapes w]
        puts $channel [incphase::spiral::shapes lead 1 20.0 2.1 80.0 $extend]
        close $channel
        lassign [wiring_test::run $wiring_test::python $wiring_test::solver $shapes] solve_code row
        if {$solve_code != 0 || [lindex $row 0] ne "row"} {
            error "no row from the spiral solve: $row"
        }
        lappend solved [lindex $row 4]
    }
    set added [expr {([lindex $solved 1] - [lindex $solved 0]) * 1e12}]
    list $code [wiring_test::within "wiring (pH)" $wiring $added 0.15]
} -result {0 within}

test wiring-report-net {port P is reported from its text to its stack without a limit} -constraints klayout -body {
    set gds [wiring_test::draw port port_p=1]
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches --report-net P] code output
    list $code [regexp -line {^wire P text stack\(9,-33\.05\) TopMetal2 length 19\.000 um width 4\.000 um \S+ pH not gated$} $output]
} -result {0 1}

test wiring-report-net-missing {a report net without its text is left out and says why} -constraints klayout -body {
    set gds [wiring_test::draw limit]
    lassign [wiring_test::check $gds [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches --report-net P] code output
    list $code [regexp -line {^wire P left out: no text P on TopMetal2 or TopMetal1 in the top cell load$} $output]
} -result {0 1}

# --------------------------------------------------------------------------
# A spiral cell placed twice
# --------------------------------------------------------------------------
# As in the hub, each branch is the placement on its two nets. The left
# placement's pads lie first um below its pins, the right one's second.

proc wiring_test::twice {first second} {
    variable python
    variable cases
    variable folder
    set gds [file join $folder twice_${first}_$second.gds]
    lassign [run $python $cases twice $gds $first $second] code output
    if {$code != 0} {
        error "the case twice was not written: $output"
    }
    return $gds
}

proc wiring_test::twice_branches {} {
    return {--branch one coil A1,B1 l1_h --branch two coil A2,B2 l2_h}
}

# Exit code, each branch's placement and wiring, and the worst branch
proc wiring_test::twice_case {first second} {
    set gds [twice $first $second]
    lassign [check $gds [sizes twice 1e-6 1e-6] {*}[twice_branches]] code output
    set placed {}
    foreach branch {one two} {
        regexp -line "^branch $branch (\\S+) nets" $output -> label
        lappend placed $label
    }
    set figures [branches $output]
    regexp -line {^worst (\S+) } $output -> worst
    list $code $placed [expr {[lindex [dict get $figures one] 0] > [lindex [dict get $figures two] 0]}] $worst
}

test wiring-twice-first {the longer stubs on the left placement make branch one the worst} -constraints klayout -body {
    wiring_test::twice_case 4 1
} -result {0 {coil(-60,51.05) coil(60,51.05)} 1 one}

test wiring-twice-second {the longer stubs on the right placement make branch two the worst} -constraints klayout -body {
    wiring_test::twice_case 1 4
} -result {0 {coil(-60,51.05) coil(60,51.05)} 0 two}

test wiring-twice-swap {swapping the stubs swaps the two branches' figures exactly} -constraints klayout -body {
    set sizes [wiring_test::sizes twice 1e-6 1e-6]
    lassign [wiring_test::check [wiring_test::twice 4 1] $sizes {*}[wiring_test::twice_branches]] - forward
    lassign [wiring_test::check [wiring_test::twice 1 4] $sizes {*}[wiring_test::twice_branches]] - backward
    set forward [wiring_test::branches $forward]
    set backward [wiring_test::branches $backward]
    list [expr {[lindex [dict get $forward one] 0] == [lindex [dict get $backward two] 0]}] \
        [expr {[lindex [dict get $forward two] 0] == [lindex [dict get $backward one] 0]}]
} -result {1 1}

# The right placement's 3 um stubs, with L2 set from their measured wiring
# to put the branch 1 % of the limit over or under
proc wiring_test::twice_limit {factor} {
    set gds [twice 1 3]
    lassign [check $gds [sizes twice_free 1e-6 1e-6] {*}[twice_branches]] code output
    if {$code != 0} {
        error "the check failed on branches of 1 uH: $output"
    }
    set l2 [expr {[lindex [dict get [branches $output] two] 0] * 1e-12 / (0.005 * $factor)}]
    lassign [check $gds [sizes twice_$factor 1e-6 $l2] {*}[twice_branches]] code output
    set figures [dict get [branches $output] two]
    list $code [lindex $figures 2] [format %.3f [lindex $figures 1]] [regexp -line {^verdict (.*)$} $output -> verdict] $verdict
}

test wiring-twice-limit-over {a placement's wiring 1 % over 0.5 % of its branch fails} -constraints klayout -body {
    wiring_test::twice_limit 1.01
} -result {1 FAIL 0.505 1 {FAIL two}}

test wiring-twice-limit-under {a placement's wiring 1 % under 0.5 % of its branch passes} -constraints klayout -body {
    wiring_test::twice_limit 0.99
} -result {0 PASS 0.495 1 PASS}

# The pads' cuts centred on the pins' edges, as the hub's capacitors lie
# under the leads' ends: no strip, so no wiring
test wiring-on-edge {a device pin on the spiral pin's edge gives no wiring} -constraints klayout -body {
    lassign [wiring_test::check [wiring_test::twice 0 0] [wiring_test::sizes twice 1e-6 1e-6] \
        {*}[wiring_test::twice_branches]] code output
    list $code [llength [regexp -all -inline -line {^wire \S+ \S+ pad\[\d\] none, the device pin lies on the pin's edge 0\.0000 pH$} $output]] \
        [dict get [wiring_test::branches $output] one] [dict get [wiring_test::branches $output] two]
} -result {0 4 {0.0000 0.0000 PASS} {0.0000 0.0000 PASS}}

test wiring-twice-crossed {a branch on one pin of each placement fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::twice 1 1] [wiring_test::sizes twice 1e-6 1e-6] \
        --branch one coil A1,B2 l1_h] {^wiring_check: error: branch one: 0 of the placed spirals of cell coil lie on nets A1 B2 with both pins, not one$}
} -result {2 1 1}

# --------------------------------------------------------------------------
# Inputs that stop the check
# --------------------------------------------------------------------------

test wiring-no-layout {a missing layout fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [file join $wiring_test::folder absent.gds] \
        [wiring_test::sizes free 1e-6 1e-6] {*}$wiring_test::branches] {^wiring_check: error: no layout at \S+absent\.gds$}
} -result {2 1 1}

test wiring-no-cell {a missing cell fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw limit] [wiring_test::sizes free 1e-6 1e-6] \
        --cell nocell {*}$wiring_test::branches] {^wiring_check: error: \S+limit\.gds has no cell nocell$}
} -result {2 1 1}

test wiring-no-text {a net without its text fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw no_text text_b=0] [wiring_test::sizes free 1e-6 1e-6] \
        {*}$wiring_test::branches] {^wiring_check: error: no text B on TopMetal2 or TopMetal1 in the top cell load$}
} -result {2 1 1}

test wiring-no-pin {a net that touches no spiral pin fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw no_pin b_gap=1] [wiring_test::sizes free 1e-6 1e-6] \
        {*}$wiring_test::branches] {^wiring_check: error: net B touches no spiral pin$}
} -result {2 1 1}

test wiring-no-device {a net that lands on no device pin fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw no_device t_device=none] [wiring_test::sizes free 1e-6 1e-6] \
        {*}$wiring_test::branches] {^wiring_check: error: net T lands on 0 device pins; the check takes exactly one$}
} -result {2 1 1}

test wiring-garbled-sizes {a sizes file with a line that is no entry fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw limit] [file join $cases wiring_sizes_garbled.tcl] \
        {*}$wiring_test::branches] {^wiring_check: error: \S+wiring_sizes_garbled\.tcl line 7 is not a sizes entry: 'set sizes\(l2_h 1\.9e-10'$}
} -result {2 1 1}

test wiring-sizes-value {a branch inductance that is no number fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw limit] [wiring_test::sizes word 2.6e-10 1.9e-1O] \
        {*}$wiring_test::branches] {^wiring_check: error: sizes\(l2_h\) in \S+word\.tcl is not a number: '1\.9e-1O'$}
} -result {2 1 1}

test wiring-no-sizes {a missing sizes file fails with one line} -constraints klayout -body {
    wiring_test::refused [wiring_test::check [wiring_test::draw limit] [file join $wiring_test::folder absent.tcl] \
        {*}$wiring_test::branches] {^wiring_check: error: cannot read the sizes file \S+absent\.tcl: No such file or directory$}
} -result {2 1 1}

test wiring-stale-report {a check that stops leaves no report behind} -constraints klayout -body {
    set out [file join $wiring_test::folder stale.txt]
    set channel [open $out w]
    puts $channel "verdict PASS"
    close $channel
    lassign [wiring_test::check [file join $wiring_test::folder absent.gds] [wiring_test::sizes free 1e-6 1e-6] \
        {*}$wiring_test::branches --out $out] code output
    list $code [file exists $out]
} -result {2 0}

# --------------------------------------------------------------------------
# The drawn load
# --------------------------------------------------------------------------

test wiring-rtps-load {the drawn load's wiring is within 0.5 % of each branch} -body {
    set report [file join $::root build report wiring_rtps_load.txt]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list [regexp -line {^verdict PASS$} $text] [regexp -all -line {^branch L[12] .* PASS$} $text]
} -result {1 2}

# The hub: each lead ends on the centroid of its capacitor's cuts, and each
# spiral cell is placed twice
test wiring-rtps-hybrid {the drawn hybrid's wiring is within 0.5 % of each arm} -body {
    set report [file join $::root build report wiring_rtps_hybrid.txt]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    list [regexp -line {^verdict PASS$} $text] [regexp -all -line {^branch (north|east|south|west) rtps_spiral_h[sp]\(\S+\) .* PASS$} $text]
} -result {1 4}

cleanupTests
