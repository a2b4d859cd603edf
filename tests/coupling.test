# ==========================================================================
# coupling.test   Mutual inductance check between placed spirals
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root lib incphase spiral.tcl]

namespace eval coupling_test {
    variable python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable check   [file join $::root extract coupling_check.py]
    variable cases   [file join $::cases coupling_cases.py]
    variable solver  [file join $::root characterise spiral_peec.py]
    variable folder  [scratch coupling]
    variable pi      3.14159265358979
    variable mu0     [expr {4e-7 * 3.14159265358979}]
    variable threads {OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1}
}

# The check runs under KLayout's Python only. Where that is missing every
# test here is skipped, and the skip is said out loud, because a check that
# cannot run has not passed.
testConstraint klayout 1
if {[catch {exec $coupling_test::python -c "import klayout.db, numpy"}]} {
    puts "coupling.test: $coupling_test::python has no klayout module; every coupling check test will fail"
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Runs a command: exit code and output
proc coupling_test::run {args} {
    variable threads
    set code [catch {exec env {*}$threads {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

proc coupling_test::check {gds args} {
    variable python
    variable check
    run $python $check $gds {*}$args
}

# Writes a placement case and returns its GDS
proc coupling_test::place {name args} {
    variable python
    variable cases
    variable folder
    set gds [file join $folder $name.gds]
    lassign [run $python $cases place $gds {*}$args] code output
    if {$code != 0} {
        error "the case $name was not written: $output"
    }
    return $gds
}

# Pair lines of the report: {"FIRST SECOND" {m_ph k_percent verdict} ...}
proc coupling_test::pairs {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^pair (\S+) (\S+) M (\S+) pH k (\S+) % (PASS|FAIL)$} $line -> first second henry factor verdict]} {
            dict set result "$first $second" [list $henry $factor $verdict]
        }
    }
    if {[dict size $result] == 0} {
        error "no pair line in the check's output: $output"
    }
    return $result
}

# Spiral lines of the report: {NAME {leads_um l_ph} ...}
proc coupling_test::spirals {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^spiral (\S+) .* leads (\S+) \+ (\S+) um L (\S+) pH$} $line -> name lead_a lead_b henry]} {
            dict set result $name [list [list $lead_a $lead_b] $henry]
        }
    }
    return $result
}

proc coupling_test::verdict {output} {
    if {![regexp -line {^verdict (.*)$} $output -> verdict]} {
        error "no verdict in the check's output: $output"
    }
    return $verdict
}

# Reference figures of the case script, in H
proc coupling_test::reference {args} {
    variable python
    variable cases
    lassign [run $python $cases {*}$args] code output
    if {$code != 0 || ![regexp {^m_h (\S+)$} [string trim $output] -> henry]} {
        error "no reference figure: $output"
    }
    return $henry
}

# The spiral solve's L in pH of the generator's shapes, leads lengthened by extend
proc coupling_test::solve {turns w s d extend} {
    variable python
    variable solver
    variable folder
    set path [file join $folder solve_$extend.txt]
    set channel [open $path w]
    puts $channel [incphase::spiral::shapes solve $turns $w $s $d $extend]
    close $channel
    lassign [run $python $solver $path] code row
    if {$code != 0 || [lindex $row 0] ne "row"} {
        error "no row from the spiral solve: $row"
    }
    expr {[lindex $row 4] * 1e12}
}

# "within" when value is within tolerance of reference, else both figures
proc coupling_test::within {what value reference tolerance} {
    set error [expr {$value / double($reference) - 1}]
    if {abs($error) < $tolerance} {
        return within
    }
    format "%s %.5g against %.5g, %+.3f %% (limit %g %%)" $what $value $reference \
        [expr {100 * $error}] [expr {100 * $tolerance}]
}

# Exit code, line count and whether the one line matches pattern
proc coupling_test::refused {result pattern} {
    lassign $result code output
    list $code [llength [split [string trim $output] \n]] [regexp -- $pattern $output]
}

# --------------------------------------------------------------------------
# Hand calculations
# --------------------------------------------------------------------------
# Solved at 1 MHz, where the current is uniform across every filament of a
# piece, so the solve gives the mutual of the loops' centre lines.

# Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric
# mean (Abramowitz and Stegun 17.6):
#   K = pi / (2 AGM(1, sqrt(1 - k^2))), E = K (1 - sum 2^(n-1) c_n^2)
# with c_0 = k and c_(n+1) = (a_n - b_n) / 2
proc coupling_test::elliptic {k} {
    variable pi
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    set weight 0.5
    set sum [expr {$weight * $k * $k}]
    for {set step 0} {$step < 40 && abs($a - $b) > 1e-15} {incr step} {
        set c [expr {($a - $b) / 2.0}]
        lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
        set weight [expr {$weight * 2.0}]
        set sum [expr {$sum + $weight * $c * $c}]
    }
    set whole [expr {$pi / (2.0 * $a)}]
    list $whole [expr {$whole * (1.0 - $sum)}]
}

# Mutual inductance of two coaxial circular filaments of radii a and b,
# z apart (Maxwell; Grover, "Inductance Calculations", chapter 13):
#   M = mu0 sqrt(a b) ((2 / k - k) K(k) - 2 / k E(k)),  k^2 = 4 a b / ((a + b)^2 + z^2)
proc coupling_test::maxwell {a b z} {
    variable mu0
    set k [expr {sqrt(4.0 * $a * $b / (($a + $b) ** 2 + $z * $z))}]
    lassign [elliptic $k] whole second
    expr {$mu0 * sqrt($a * $b) * ((2.0 / $k - $k) * $whole - 2.0 / $k * $second)}
}

# K(1/sqrt(2)) = 1.8540746773 and E(1/sqrt(2)) = 1.3506438810
test coupling-elliptic {the AGM gives K and E at k = 1/sqrt(2) to 1e-9} -body {
    lassign [coupling_test::elliptic [expr {1.0 / sqrt(2.0)}]] whole second
    list [expr {abs($whole - 1.8540746773) < 1e-9}] [expr {abs($second - 1.3506438810) < 1e-9}]
} -result {1 1}

# Loops of 64 sides inscribed in the circles, 1 um wide: the polygon's area
# is 0.16 % short of the circle's, and the sections are small against the
# distances, so the polygons' mutual stays within 0.5 % of Maxwell's.
test coupling-maxwell-coplanar {concentric TopMetal2 loops of 50 and 100 um radius are within 3 % of Maxwell} -constraints klayout -body {
    set henry [coupling_test::reference loops 50 m7 100 m7 64 1.0 1e6]
    coupling_test::within "M (H)" $henry [coupling_test::maxwell 50e-6 100e-6 0.0] 0.03
} -result within

# Stacked loops of 100 um radius, TopMetal2 over TopMetal1: the solve's
# stack puts the middle of TopMetal2 at 12.73 um and of TopMetal1 at
# 7.43 um, 5.30 um apart
test coupling-maxwell-stacked {TopMetal2 over TopMetal1 loops of 100 um radius are within 3 % of Maxwell} -constraints klayout -body {
    set henry [coupling_test::reference loops 100 m7 100 m6 64 1.0 1e6]
    coupling_test::within "M (H)" $henry [coupling_test::maxwell 100e-6 100e-6 5.30e-6] 0.03
} -result within

# Mutual inductance of two parallel filaments of length l, d apart (Grover):
#   M = mu0 l / (2 pi) (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
# For l = 50 um and d = 20 um: M = 9.7019 pH. The check's pair routine is
# its own two-port solve, not the wiring check's series solve.
test coupling-grover-pair {two 50 um bars 20 um apart are within 2 % of Grover's mutual} -constraints klayout -body {
    set l 50e-6
    set d 20e-6
    set grover [expr {$coupling_test::mu0 * $l / (2 * $coupling_test::pi) \
        * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l)}]
    list [expr {abs($grover / 9.7019e-12 - 1) < 1e-4}] \
        [coupling_test::within "M (H)" [coupling_test::reference bars 50 2 20 1e6] $grover 0.02]
} -result {1 within}

# --------------------------------------------------------------------------
# Spirals as drawn
# --------------------------------------------------------------------------

# A two-turn spiral exercises the crossover, the TopMetal1 leads and the
# via arrays of the regenerated path
test coupling-own-l {each spiral's L is the spiral solve's for its measured geometry within 0.1 %} -constraints klayout -body {
    set gds [coupling_test::place own spiral=2,6,2.1,60 coil=0,0,0,0,A,B coil=0,160,90,0,C,D]
    lassign [coupling_test::check $gds] code output
    set solved [coupling_test::solve 2 6 2.1 60 0]
    list $code [lmap name {A/B C/D} {
        lassign [dict get [coupling_test::spirals $output] $name] leads henry
        list $leads [coupling_test::within "L (pH)" $henry $solved 0.001]
    }]
} -result {0 {{{32 32} within} {{32 32} within}}}

test coupling-lead {leads drawn 10 um longer are measured and solved at their length} -constraints klayout -body {
    set gds [coupling_test::place lead lead=10 coil=0,0,0,0,A,B coil=120,0,0,0,C,D]
    lassign [coupling_test::check $gds] code output
    lassign [dict get [coupling_test::spirals $output] A/B] leads henry
    list $code $leads [coupling_test::within "L (pH)" $henry [coupling_test::solve 1 6 2.1 40 10] 0.001]
} -result {0 {42 42} within}

# The second spiral is turned half round and placed 90 um right of the
# first: the study of the same two gives the same k. Its gap is the
# centre distance less twice the marker's 56 um half width.
test coupling-study {the study helper gives the drawn placement's k} -constraints klayout -body {
    set gds [coupling_test::place study coil=0,0,0,0,A,B coil=90,0,180,0,C,D]
    lassign [coupling_test::check $gds] code output
    set drawn [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    lassign [coupling_test::run $coupling_test::python $coupling_test::check --study test \
        --sizes [file join $::cases coupling_sizes.tcl] --turns 180 --gaps=-22] study_code table
    set row [lindex [split [string trim $table] \n] end]
    list $code $study_code [lrange $row 0 4] [expr {abs([lindex $row 6] - $drawn) < 1e-4}]
} -result {0 0 {test test 180 -22 90.000} 1}

# Mirrored about its own axis with the same texts on the same feet, the
# second spiral is the same metal with LA and LB swapped, so M changes sign
test coupling-mirror {a mirrored spiral with its nets on the same feet gives -k} -constraints klayout -body {
    lassign [coupling_test::check [coupling_test::place plain coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    set plain [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    lassign [coupling_test::check [coupling_test::place mirrored coil=0,0,0,0,A,B coil=90,0,180,1,D,C]] code output
    set mirrored [lindex [dict get [coupling_test::pairs $output] "A/B D/C"] 1]
    list $code [expr {$plain < 0}] [expr {abs($plain + $mirrored) < 1e-4}]
} -result {0 1 1}

test coupling-turned {the whole placement turned a quarter gives the same k} -constraints klayout -body {
    lassign [coupling_test::check [coupling_test::place flat coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    set flat [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    lassign [coupling_test::check [coupling_test::place quarter turn=90 coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    set quarter [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    list $code [expr {abs($flat - $quarter) < 1e-4}]
} -result {0 1}

test coupling-nested {spirals placed one cell down give the same k} -constraints klayout -body {
    lassign [coupling_test::check [coupling_test::place top coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    set flat [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    lassign [coupling_test::check [coupling_test::place nested nest=1 coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    set nested [lindex [dict get [coupling_test::pairs $output] "A/B C/D"] 1]
    list $code [expr {abs($flat - $nested) < 1e-4}]
} -result {0 1}

# --------------------------------------------------------------------------
# Limit
# --------------------------------------------------------------------------
# The second spiral turned half round beside the first: k is -1.015 % at
# 89 um between the centres and -0.984 % at 90 um.

test coupling-limit-over {a pair at 1.015 % fails and is named} -constraints klayout -body {
    set out [file join $coupling_test::folder over.txt]
    lassign [coupling_test::check [coupling_test::place over coil=0,0,0,0,A,B coil=89,0,180,0,C,D] --out $out] code output
    lassign [dict get [coupling_test::pairs $output] "A/B C/D"] henry factor verdict
    list $code [format %.3f $factor] $verdict [coupling_test::verdict $output] [file exists $out]
} -result {1 -1.015 FAIL {FAIL A/B-C/D} 1}

test coupling-limit-under {the same pair 1 um further apart at 0.984 % passes} -constraints klayout -body {
    lassign [coupling_test::check [coupling_test::place under coil=0,0,0,0,A,B coil=90,0,180,0,C,D]] code output
    lassign [dict get [coupling_test::pairs $output] "A/B C/D"] henry factor verdict
    list $code [format %.3f $factor] $verdict [coupling_test::verdict $output]
} -result {0 -0.984 PASS PASS}

# --------------------------------------------------------------------------
# Worst pair
# --------------------------------------------------------------------------
# Three spirals in a row, the middle one turned half round, one gap of
# 100 um between centres and one of 120 um

proc coupling_test::worst_case {name first second} {
    set gds [place $name coil=0,0,0,0,A,B coil=$first,0,180,0,C,D coil=[expr {$first + $second}],0,0,0,E,F]
    lassign [check $gds] code output
    set figures [pairs $output]
    regexp -line {^worst (\S+ \S+) (\S+) %} $output -> pair percent
    set largest [tcl::mathfunc::max {*}[lmap {key value} $figures {expr {abs([lindex $value 1])}}]]
    list $code [dict size $figures] $pair [expr {abs($percent - $largest) < 1e-4}] [verdict $output]
}

test coupling-worst-first {the nearer pair on the left is named the worst} -constraints klayout -body {
    coupling_test::worst_case left 100 120
} -result {0 3 {A/B C/D} 1 PASS}

test coupling-worst-second {the nearer pair on the right is named the worst} -constraints klayout -body {
    coupling_test::worst_case right 120 100
} -result {0 3 {C/D E/F} 1 PASS}

test coupling-mutuals {the CSV holds one row a pair, M in H with the current entering at LA} -constraints klayout -body {
    set csv [file join $coupling_test::folder mutuals.csv]
    lassign [coupling_test::check [coupling_test::place csv coil=0,0,0,0,A,B coil=90,0,180,0,C,D] --mutuals $csv] code output
    set channel [open $csv r]
    set rows [lsearch -all -inline -not [split [string trim [read $channel]] \n] {#*}]
    close $channel
    lassign [dict get [coupling_test::pairs $output] "A/B C/D"] henry factor
    lassign [split [lindex $rows 1] ,] la_a lb_a la_b lb_b m_h k
    list $code [lindex $rows 0] [llength $rows] [list $la_a $lb_a $la_b $lb_b] \
        [expr {abs($m_h * 1e12 - $henry) < 1e-4}] [expr {abs($k * 100 - $factor) < 1e-4}]
} -result {0 la_a,lb_a,la_b,lb_b,m_h,k 2 {A B C D} 1 1}

# --------------------------------------------------------------------------
# Inputs that stop the check
# --------------------------------------------------------------------------

test coupling-no-layout {a missing layout fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [file join $coupling_test::folder absent.gds]] \
        {^coupling_check: error: no layout at \S+absent\.gds$}
} -result {2 1 1}

test coupling-garbled-layout {a layout that is not GDS fails with one line} -constraints klayout -body {
    set gds [file join $coupling_test::folder garbled.gds]
    set channel [open $gds w]
    puts $channel "pair: two spirals, not a stream"
    close $channel
    coupling_test::refused [coupling_test::check $gds] {^coupling_check: error: cannot read \S+garbled\.gds: }
} -result {2 1 1}

test coupling-no-cell {a missing cell fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place cell coil=0,0,0,0,A,B] --cell nocell] \
        {^coupling_check: error: \S+cell\.gds has no cell nocell$}
} -result {2 1 1}

test coupling-no-spiral {a cell without spirals fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place empty empty=1]] \
        {^coupling_check: error: pair in \S+empty\.gds holds no spiral cell \(a cell with the inductor marker IND 27/0\)$}
} -result {2 1 1}

test coupling-no-net {a pin whose wiring has no text fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place no_net coil=0,0,0,0,A,B coil=90,0,180,0,-,D]] \
        {^coupling_check: error: pin LA of coil at \(\S+, \S+\) um: its wiring carries no net text on TopMetal2 or TopMetal1 in the top cell pair; it needs exactly one$}
} -result {2 1 1}

test coupling-two-nets {a pin whose wiring has two texts fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place two_nets coil=0,0,0,0,A,B coil=90,0,180,0,C,D+X]] \
        {^coupling_check: error: pin LB of coil at \(\S+, \S+\) um: its wiring carries D and X net text on TopMetal2 or TopMetal1 in the top cell pair; it needs exactly one$}
} -result {2 1 1}

test coupling-shorted {a spiral with one net on both pins fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place shorted coil=0,0,0,0,A,B coil=90,0,180,0,C,C]] \
        {^coupling_check: error: both pins of coil are on net C$}
} -result {2 1 1}

test coupling-same-nets {two spirals on the same two nets fail with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place same coil=0,0,0,0,A,B coil=90,0,180,0,B,A]] \
        {^coupling_check: error: spirals coil at \(\S+, \S+\) um and coil at \(\S+, \S+\) um both join nets A and B; }
} -result {2 1 1}

test coupling-not-generator {a spiral with metal the generator does not draw fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place stray stray=1 coil=0,0,0,0,A,B coil=120,0,0,0,C,D]] \
        {^coupling_check: error: spiral coil at \(\S+, \S+\) um \(A/B\): its TopMetal2 inside the marker differs by 25 um2 from what the generator draws for turns 1 w 6 s 2\.1 d 40 um$}
} -result {2 1 1}

test coupling-overlap {two spirals whose metal overlaps fail with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place overlap coil=0,0,0,0,A,B coil=40,0,0,0,C,D]] \
        {^coupling_check: error: spirals A/B at \(\S+, \S+\) um and C/D at \(\S+, \S+\) um overlap$}
} -result {2 1 1}

test coupling-bad-limit {a limit that is not positive fails with one line} -constraints klayout -body {
    coupling_test::refused [coupling_test::check [coupling_test::place limit coil=0,0,0,0,A,B] --limit-percent 0] \
        {^coupling_check: error: the limit must be a positive percentage, not 0\.0$}
} -result {2 1 1}

test coupling-stale-report {a check that stops leaves no report or CSV behind} -constraints klayout -body {
    set out [file join $coupling_test::folder stale.txt]
    set csv [file join $coupling_test::folder stale.csv]
    foreach path [list $out $csv] {
        set channel [open $path w]
        puts $channel "verdict PASS"
        close $channel
    }
    lassign [coupling_test::check [file join $coupling_test::folder absent.gds] --out $out --mutuals $csv] code output
    list $code [file exists $out] [file exists $csv]
} -result {2 0 0}

# --------------------------------------------------------------------------
# Hub
# --------------------------------------------------------------------------
# In the hybrid's hub a lead of each neighbour crosses the other's on the
# node they share; any other overlap is refused.

foreach {name result about} {
    shared  allowed {leads of two spirals crossing on a net both join are allowed}
    other   refused {a lead crossing another spiral's lead on a net the two do not share is refused}
    turn    refused {a lead on a shared net crossing the other spiral's turn is refused}
} {
    test coupling-crossing-$name $about -constraints klayout -body {
        lindex [coupling_test::run $coupling_test::python [file join $::cases coupling_crossing.py] $name] 1
    } -result $result
}

test coupling-hub {the drawn hub's six pairs are each within 1 %} -constraints klayout -body {
    set channel [open [file join $::root build report coupling_rtps_hybrid.txt] r]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline -line {^pair .* PASS$} $text]] [regexp -line {^verdict PASS$} $text]
} -result {6 1}

cleanupTests
