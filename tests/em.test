# ==========================================================================
# em.test   Field-solve cases of the spirals and their acceptance
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval em_test {
    variable python  python3
    variable tool    [file join $::root characterise em_cases.py]
    variable network [file join $::root tests reference em_network.py]
    variable folder  [scratch em]
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc em_test::run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

proc em_test::tool {args} {
    variable python
    variable tool
    run $python $tool {*}$args
}

# A case of the pi network L (pH), R (ohm), Cab and Cshunt (fF)
proc em_test::case {name l r cab shunt args} {
    variable python
    variable network
    variable folder
    set path [file join $folder $name.txt]
    lassign [run $python $network case $path $l $r $cab $shunt {*}$args] code output
    if {$code != 0} {
        error "case $name was not written: $output"
    }
    return $path
}

proc em_test::netlist {name l r cab shunt} {
    variable python
    variable network
    variable folder
    set path [file join $folder $name.spice]
    lassign [run $python $network netlist $path $name $l $r $cab $shunt] code output
    if {$code != 0} {
        error "netlist $name was not written: $output"
    }
    return $path
}

# Acceptance of model network against case network: exit code and the
# worst lines as {key percent frequency verdict}
proc em_test::accept {case model} {
    set solved [case solved {*}$case]
    set netlist [netlist model {*}$model]
    lassign [tool accept $solved --netlist $netlist --subckt model] code output
    set worst {}
    foreach line [split $output \n] {
        if {[regexp {^worst (\S+) (\S+) % at (\S+) GHz limit \S+ % (PASS|FAIL)$} $line -> key percent freq verdict]} {
            lappend worst [list $key $percent $freq $verdict]
        } elseif {[regexp {^(capacitance|resonance) (\S+) % limit \S+ % (PASS|FAIL)$} $line -> key percent verdict]} {
            lappend worst [list $key $percent - $verdict]
        }
    }
    list $code $worst
}

proc em_test::verdict {result key} {
    foreach item [lindex $result 1] {
        if {[lindex $item 0] eq $key} {
            return [lindex $item 3]
        }
    }
    return none
}

# Exit code, line count and whether the one line matches pattern
proc em_test::refused {result pattern} {
    lassign $result code output
    list $code [llength [split [string trim $output] \n]] [regexp -- $pattern $output]
}

# --------------------------------------------------------------------------
# Figures against hand calculations
# --------------------------------------------------------------------------
# L = 100 pH and R = 3 ohm alone, from LA with LB grounded: 100 pH and
# Q = w L / R = 2 pi 60e9 x 100e-12 / 3 = 12.566 at 60 GHz. With 8 fF
# across them and 10 fF from each pin to ground, w^2 = 1.42122e23 at
# 60 GHz and R neglected:
#   across    the shunts in series add 5 fF, Leff = L / (1 - w^2 L 13 fF)
#             = 100 / (1 - 0.184758) = 122.66 pH
#   grounded  one shunt adds 10 fF, Leff = 100 / (1 - 0.255820) = 134.38 pH
# and the fit of -1/Y12 gives back 100 pH and 8 fF.

test em-hand-series {a series L and R give their L and Q from one pin} -body {
    lassign [em_test::tool figures [em_test::case series 100 3 0 0]] code output
    regexp -line {60 GHz across_l \S+ across_q \S+ grounded_l (\S+) grounded_q (\S+)$} $output -> gl gq
    list $code [format %.2f $gl] [format %.2f $gq]
} -result {0 100.00 12.57}

test em-hand-across {8 fF across and 10 fF at each pin give 122.7 pH across and 134.4 pH grounded} -body {
    lassign [em_test::tool figures [em_test::case across 100 0.001 8 10]] code output
    regexp -line {60 GHz across_l (\S+) across_q \S+ grounded_l (\S+) } $output -> al gl
    regexp -line {series L (\S+) pH C (\S+) fF} $output -> l c
    list $code [format %.1f $al] [format %.1f $gl] [format %.1f $l] [format %.2f $c]
} -result {0 122.7 134.4 100.0 8.00}

# A short standard of 10 pH (0.4 ohm) taken off a case of 100 pH leaves
# 90 pH. The shunts of 0.1 fF add w^2 L^2 C, 0.06 pH across (0.05 fF) and
# 0.12 pH grounded (0.1 fF), and leave the series element at 90 pH.
test em-hand-short {the short standard's loop is taken off the case} -body {
    set short [em_test::case short_loop 10 0.4 0 0.1 set=short]
    lassign [em_test::tool figures [em_test::case short_cell 100 3 0 0.1] --short $short] code output
    regexp -line {60 GHz across_l (\S+) across_q \S+ grounded_l (\S+) } $output -> al gl
    regexp -line {series L (\S+) pH} $output -> l
    list $code [format %.2f $al] [format %.2f $gl] [format %.1f $l]
} -result {0 90.07 90.14 90.0}

# The model side runs through ngspice, the case side is written by numpy:
# the same network must agree in every figure
test em-model-second-simulation {the network through ngspice equals its case} -body {
    em_test::accept {100 3 8 10} {100 3 8 10}
} -result {0 {{across_l -0.00 60 PASS} {across_q -0.00 60 PASS} {grounded_l -0.00 60 PASS} {grounded_q -0.00 60 PASS} {capacitance -0.00 - PASS}}}

# --------------------------------------------------------------------------
# Bounds
# --------------------------------------------------------------------------

# Small shunts, so that the effective L follows L itself
test em-l-over {a model L 3.1 % under the solve fails} -body {
    em_test::verdict [em_test::accept {100 3 0 0.5} {96.9 2.907 0 0.5}] across_l
} -result FAIL

test em-l-under {a model L 2.9 % under the solve passes} -body {
    em_test::verdict [em_test::accept {100 3 0 0.5} {97.1 2.913 0 0.5}] across_l
} -result PASS

test em-q-over {a model Q 16 % over the solve fails} -body {
    em_test::verdict [em_test::accept {100 3 5 10} [list 100 [expr {3 / 1.16}] 5 10]] across_q
} -result FAIL

test em-q-under {a model Q 14 % over the solve passes} -body {
    em_test::verdict [em_test::accept {100 3 5 10} [list 100 [expr {3 / 1.14}] 5 10]] across_q
} -result PASS

test em-c-over {a model C 11 % over the case's fails} -body {
    em_test::verdict [em_test::accept {100 3 8 10} [list 100 3 [expr {8 * 1.11}] 10]] capacitance
} -result FAIL

test em-c-under {a model C 9 % over the case's passes} -body {
    em_test::verdict [em_test::accept {100 3 8 10} [list 100 3 [expr {8 * 1.09}] 10]] capacitance
} -result PASS

# 300 pH with 12 fF resonates at 83.9 GHz, so the resonance is judged.
# The fit over the sweep takes up about 4 % of a change of Cab, so Cab
# 10 % high moves the resonance about 4.6 % and 11.5 % high about 5.1 %.
test em-resonance-under {a resonance under 5 % low passes} -body {
    em_test::verdict [em_test::accept {300 6 12 10} [list 300 6 [expr {12 * 1.10}] 10]] resonance
} -result PASS

test em-resonance-over {a resonance over 5 % low fails} -body {
    em_test::verdict [em_test::accept {300 6 12 10} [list 300 6 [expr {12 * 1.115}] 10]] resonance
} -result FAIL

test em-resonance-high {a resonance above 85 GHz is not judged} -body {
    em_test::verdict [em_test::accept {100 3 8 10} {100 3 8 10}] resonance
} -result none

# L 2 % high with C 5 % high errs most at 65 GHz; L 2 % low with the same C
# errs most at 55 GHz, where the two errors add least
test em-worst-high {the worst L error is found at the top of the band} -body {
    lassign [em_test::accept {150 3 8 10} {153 3 8.4 10}] code worst
    lindex [lsearch -inline -index 0 $worst across_l] 2
} -result 65

test em-worst-low {the worst L error is found at the bottom of the band} -body {
    lassign [em_test::accept {150 3 8 10} {147 3 8.4 10}] code worst
    lindex [lsearch -inline -index 0 $worst across_l] 2
} -result 55

# --------------------------------------------------------------------------
# Cases that cannot be read
# --------------------------------------------------------------------------

proc em_test::edited {name script} {
    variable folder
    set source [case $name 100 3 8 10]
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set channel [open $source w]
    puts $channel [join $lines \n]
    close $channel
    return $source
}

test em-case-missing {a missing case fails with one line} -body {
    em_test::refused [em_test::tool figures [file join $em_test::folder absent.txt]] {^em_cases: error: .*absent\.txt: cannot read}
} -result {2 1 1}

test em-case-empty {an empty case fails with one line} -body {
    em_test::refused [em_test::tool figures [em_test::edited empty {list}]] {^em_cases: error: .*: no '# set' line$}
} -result {2 1 1}

test em-case-garbled {a row that is not numbers fails with one line} -body {
    em_test::refused [em_test::tool figures [em_test::edited garbled {lreplace $lines end end "60 0.1 x"}]] \
        {^em_cases: error: .* line \d+: '60 0\.1 x' is not a row of numbers$}
} -result {2 1 1}

test em-case-frequency {a case without its 65 GHz row fails} -body {
    em_test::refused [em_test::tool figures [em_test::edited frequency {lsearch -all -inline -not -regexp $lines {^65 }}]] \
        {^em_cases: error: .*: no row at 65 GHz$}
} -result {2 1 1}

test em-case-reciprocal {a two-port with S12 apart from S21 fails} -body {
    set path [em_test::edited reciprocal {
        lmap line $lines {
            if {[string match "60 *" $line]} {
                set values [split $line]
                lset values 5 [expr {[lindex $values 5] + 0.01}]
                set line [join $values]
            }
            set line
        }
    }]
    em_test::refused [em_test::tool figures $path] {^em_cases: error: .*: at 60 GHz S12 and S21 differ by .*not reciprocal$}
} -result {2 1 1}

test em-case-passive {a two-port that gives out power fails} -body {
    set path [em_test::edited active {
        lmap line $lines {
            if {[string match "55 *" $line]} {
                set line "55 0.9 0 0.9 0 0.9 0 0.9 0"
            }
            set line
        }
    }]
    em_test::refused [em_test::tool figures $path] {^em_cases: error: .*: at 55 GHz the two-port gives out power .*not passive$}
} -result {2 1 1}

# --------------------------------------------------------------------------
# Gate
# --------------------------------------------------------------------------
# Two cells, each with a case; the drawn one also as a device rule netlist

proc em_test::cells {name lines} {
    variable folder
    set path [file join $folder $name.cells]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc em_test::rule {name geometry} {
    variable folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel ".subckt $name LA LB\nL1 LA LB 0 inductor2 $geometry\n.ends $name"
    close $channel
    return $path
}

proc em_test::gate_case {args} {
    variable short_ref
    variable short_drawn
    set reference [case gate_ref 100 3 8 10 w=4 d=20]
    set short_ref [case gate_short_ref 10 0.4 0 5 set=short w=4 d=20]
    set drawn [case gate_drawn 100 3 8 10 set=drawn ground=Metal5 w=14 d=47.68 lead=58.61]
    set short_drawn [case gate_short_drawn 10 0.4 0 5 set=short ground=Metal5 w=14 d=47.68 lead=58.61]
    set cells [cells gate [list \
        "$reference $short_ref ref01 1 4 2.1 20 32 Metal1 reference-1" \
        "$drawn $short_drawn hs 1 14 2.1 47.68 58.61 Metal5 drawn" {*}$args]]
    return $cells
}

test em-gate-pass {every cell with a case of its geometry passes} -body {
    set rule [em_test::rule drawn_ok "w=14u s=2.1u d=47.68u nr_r=1 lead=58.61u"]
    lindex [em_test::tool gate --cells [em_test::gate_case] --drawn $rule] 0
} -result 0

test em-gate-missing {a cell without its case fails} -body {
    set cells [em_test::gate_case "[file join $em_test::folder none.txt] $em_test::short_ref ref02 1 4 2.1 200 32 Metal1 reference-1"]
    lassign [em_test::tool gate --cells $cells] code output
    list $code [regexp -line {^em_cases: missing: ref02 has no case } $output]
} -result {1 1}

test em-gate-stale {a case of another diameter fails as stale} -body {
    set stale [em_test::case gate_stale 100 3 8 10 w=4 d=21]
    set cells [em_test::gate_case "$stale $em_test::short_ref ref03 1 4 2.1 20 32 Metal1 reference-1"]
    lassign [em_test::tool gate --cells $cells] code output
    list $code [regexp -line {^em_cases: stale: .*gate_stale\.txt solved .* d 21 } $output]
} -result {1 1}

test em-gate-garbled {a garbled case fails the gate} -body {
    set garbled [em_test::edited gate_garbled {lreplace $lines end end "70 1 2"}]
    set cells [em_test::gate_case "$garbled $em_test::short_ref ref04 1 10 2.1 80 32 Metal1 reference-1"]
    lassign [em_test::tool gate --cells $cells] code output
    list $code [regexp -line {^em_cases: garbled: } $output]
} -result {1 1}

test em-gate-short {a cell whose ports' short standard is missing fails} -body {
    set cells [em_test::gate_case "$em_test::short_ref [file join $em_test::folder no_short.txt] ref05 1 4 2.1 20 32 Metal1 reference-1"]
    lassign [em_test::tool gate --cells $cells] code output
    list $code [regexp -line {^em_cases: missing: short of ref05 has no case .*no_short\.txt$} $output]
} -result {1 1}

test em-gate-short-stale {a short standard of another width fails as stale} -body {
    set wide [em_test::case gate_short_wide 10 0.4 0 5 set=short w=6]
    set cells [em_test::gate_case "$em_test::short_ref $wide ref06 1 4 2.1 20 32 Metal1 reference-1"]
    lassign [em_test::tool gate --cells $cells] code output
    list $code [regexp -line {^em_cases: stale: .*gate_short_wide\.txt solved .* w 6 } $output]
} -result {1 1}

# make em keeps a case only where the gate would pass it
test em-kept-same {a case of the cell's geometry is kept} -body {
    set path [em_test::case kept_same 100 3 8 10 w=4 d=20]
    lindex [em_test::tool kept $path ref01 1 4 2.1 20 32 Metal1 reference-1] 0
} -result 0

test em-kept-stale {a case of another diameter is not kept} -body {
    set path [em_test::case kept_stale 100 3 8 10 w=4 d=21]
    lassign [em_test::tool kept $path ref01 1 4 2.1 20 32 Metal1 reference-1] code output
    list $code [regexp {^em_cases: stale: } $output]
} -result {1 1}

test em-kept-garbled {a case with a garbled row and a good header is not kept} -body {
    set path [em_test::edited kept_garbled {lreplace $lines end end "70 1 2"}]
    lassign [em_test::tool kept $path ref01 1 10 2.1 80 32 Metal1 reference-1] code output
    list $code [regexp {^em_cases: garbled: } $output]
} -result {1 1}

test em-gate-drawn {a drawn spiral measured 0.5 um wider than its case fails} -body {
    set rule [em_test::rule drawn_wide "w=14.5u s=2.1u d=47.68u nr_r=1 lead=58.61u"]
    lassign [em_test::tool gate --cells [em_test::gate_case] --drawn $rule] code output
    list $code [regexp -line {^em_cases: missing: the spiral of .*drawn_wide\.spice .* has no drawn case$} $output]
} -result {1 1}

# --------------------------------------------------------------------------
# The committed cases
# --------------------------------------------------------------------------
# Every cell of the reference set and every drawn spiral of the main job
# has its case, and each drawn spiral as the device rule measures it

test em-cases-committed {every reference and drawn spiral has a case of its geometry} -body {
    set cells [file join $em_test::folder committed.cells]
    exec tclsh [file join $::root characterise em_cells.tcl] \
        [file join $::root characterise em_reference.txt] [file join $::root build sizes.tcl] \
        [file join $::root tests cases] > $cells
    set drawn [glob [file join $::root build spiral rtps_spiral_*.spice]]
    lassign [em_test::tool gate --cells $cells --drawn {*}$drawn] code output
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 {em_cases: gate PASS, 0 problems}}

# --------------------------------------------------------------------------
# The spiral model against every committed case
# --------------------------------------------------------------------------
# Each cell is drawn by the generator, measured by the device rule and
# simulated on models/spiral.lib, as signoff simulates a drawn spiral, and
# compared with its case less the loop of its ports' short standard. A
# drawn spiral's test is named by its role, so that it keeps its name
# through a re-size.

proc em_test::model_netlist {name turns width space diameter lead} {
    global env
    variable folder
    set here [file join $folder model_$name]
    file mkdir $here
    set options "-turns $turns -width $width -space $space -diameter $diameter"
    if {$lead ne "-"} {
        append options " -lead $lead"
    }
    set script [file join $here draw.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $::root layout spiral.tcl]]"
    puts $channel "spiral::write $name [list $here] [list $options]"
    close $channel
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    lassign [run magic -dnull -noconsole -rcfile $rcfile $script] code output
    if {![file exists [file join $here $name.gds]]} {
        error "the generator did not draw $name: $output"
    }
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set netlist [file join $here rule.spice]
    lassign [run $python [file join $::root extract spiral_rule.py] [file join $here $name.gds] --cell $name --out $netlist] code output
    if {$code != 0} {
        error "the device rule did not measure $name: $output"
    }
    return $netlist
}

# The verdict, and the worst lines where it fails
proc em_test::against_model {line} {
    lassign $line path short name turns width space diameter lead
    set netlist [model_netlist $name $turns $width $space $diameter $lead]
    lassign [tool accept $path --netlist $netlist --subckt $name --include [file join $::root models spiral.lib] \
        --short $short] code output
    if {$code == 0} {
        return PASS
    }
    if {$code != 1} {
        error "the acceptance did not run on $name: $output"
    }
    join [lsearch -all -inline -regexp [split $output \n] {FAIL$}] "; "
}

set em_test::cells [split [string trim [exec tclsh [file join $root characterise em_cells.tcl] \
    [file join $root characterise em_reference.txt] [file join $root build sizes.tcl] [file join $root tests cases]]] \n]
foreach em_test::line $em_test::cells {
    lassign $em_test::line - - em_test::name
    if {[lindex $em_test::line end] eq "drawn"} {
        set em_test::name [lindex [split $em_test::name _] 0]
    }
    test em-accept-$em_test::name "the spiral model of $em_test::name is within the bounds of its field solve" -body {
        em_test::against_model $em_test::line
    } -result PASS
}

# --------------------------------------------------------------------------
# The fitted model against every committed case
# --------------------------------------------------------------------------
# characterise/em_fit.py's network of the fit (characterise/spiral_fit.txt),
# which is not yet taken into the device rule, against each case less its
# short standard, with the acceptance's bounds. Each cell is drawn by the
# generator and measured by the device rule (--features), as make em-fit
# does. A cell outside the fitted range is not judged, which fails its
# test.

proc em_test::fit_check {} {
    variable folder
    variable fit_lines
    if {[info exists fit_lines]} {
        return $fit_lines
    }
    set here [file join $folder fit]
    file mkdir $here
    set cells [file join $here cells.txt]
    set channel [open $cells w]
    puts $channel [join $em_test::cells \n]
    close $channel
    set features {}
    foreach line $em_test::cells {
        lassign [run env EM_FEATURES=[file join $here cells] [file join $::root characterise em_features.sh] {*}$line] \
            code output
        if {$code != 0} {
            error "the cell [lindex $line 2] was not measured: $output"
        }
        lappend features $output
    }
    set path [file join $here features.txt]
    set channel [open $path w]
    puts $channel [join $features \n]
    close $channel
    lassign [run python3 [file join $::root characterise em_fit.py] check --cells $cells --features $path \
        --table [file join $::root characterise spiral_table.csv] --fit [file join $::root characterise spiral_fit.txt]] \
        code output
    if {$code != 0} {
        error "em_fit.py check did not run: $output"
    }
    set fit_lines [split $output \n]
}

foreach em_test::line $em_test::cells {
    lassign $em_test::line - - em_test::cell
    set em_test::name $em_test::cell
    if {[lindex $em_test::line end] eq "drawn"} {
        set em_test::name [lindex [split $em_test::cell _] 0]
    }
    test em-fit-accept-$em_test::name "the fitted model of $em_test::name is within the bounds of its field solve" -body {
        set found [lsearch -inline -regexp [em_test::fit_check] "^[string map {. \\.} $em_test::cell] "]
        if {$found eq ""} {
            error "em_fit.py reported nothing on $em_test::cell"
        }
        expr {[string match "* PASS" $found] ? "PASS" : [regsub {^\S+\s+\S+\s+} $found {}]}
    } -result PASS
}

# The fit's network against a second simulation: the same elements
# written as an ngspice subcircuit and simulated by the acceptance's deck
test em-fit-second-simulation {the fit's network of one spiral equals its netlist in ngspice} -body {
    set netlist [em_test::model_netlist second 1 24 2.1 95.5 -]
    set here [file dirname $netlist]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    lassign [em_test::run $python [file join $::root extract spiral_rule.py] [file join $here second.gds] --cell second \
        --features] code line
    set features [file join $here features.txt]
    set channel [open $features w]
    puts $channel "cell second $line"
    close $channel
    set fitted [file join $here fitted.spice]
    set tool [file join $::root characterise em_fit.py]
    set table [file join $::root characterise spiral_table.csv]
    set fit [file join $::root characterise spiral_fit.txt]
    lassign [em_test::run python3 $tool netlist second --features $features --table $table --fit $fit --out $fitted] code output
    if {$code != 0} {
        error "no netlist of the fit: $output"
    }
    lassign [em_test::run python3 -c {
import sys
sys.path.insert(0, sys.argv[1])
import em_cases, em_fit
from spiral_rule import read_fit
feature = em_fit.read_features(sys.argv[2])["second"]
values = em_fit.elements(read_fit(sys.argv[5]), feature, em_fit.read_table(sys.argv[3]))
mine, mine_series = em_cases.figures(em_fit.network(values))
spice, spice_series = em_cases.figures(em_cases.model_rows(sys.argv[4], "second", None))
worst = max(abs(mine[f][k] / spice[f][k] - 1) for f in mine for k in mine[f])
print(f"{worst:.2e} {abs(mine_series['c_ff'] / spice_series['c_ff'] - 1):.2e}")
} [file join $::root characterise] $features $table $fitted $fit] code output
    lassign $output figures capacitance
    list $code [expr {$figures < 1e-4 ? "within" : $output}] [expr {$capacitance < 1e-4 ? "within" : $output}]
} -result {0 within within}

cleanupTests
