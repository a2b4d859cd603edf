# ==========================================================================
# spiral_rule.test   Spiral generator, device rule and schematic writer
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root layout spiral.tcl]

namespace eval spiral_rule_test {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable folder [file join $::root build tests spiral]
    variable rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

testConstraint spiralModel [llength [info commands incphase::spiral::capacitance]]

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Draws tests/cases/NAME.tcl in Magic and returns its GDS
proc spiral_rule_test::draw {name} {
    variable folder
    variable rcfile
    set gds [file join $folder $name.gds]
    file delete $gds
    set script [file join $::cases $name.tcl]
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output]} {
        error "magic on $name failed: $output"
    }
    if {![file exists $gds]} {
        error "magic wrote no $gds: $output"
    }
    return $gds
}

# Runs the device rule: exit code and output
proc spiral_rule_test::rule {gds args} {
    variable python
    set code [catch {exec $python [file join $::root extract spiral_rule.py] $gds {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

# The values that the rule reports for the first spiral
proc spiral_rule_test::measured {output} {
    if {![regexp {turns (\d+), w (\S+) um, s (\S+) um, d (\S+) um;.*spiral to substrate (\S+) fF} \
            $output -> turns width space diameter farads]} {
        error "no spiral in the rule's output: $output"
    }
    dict create turns $turns w $width s $space d $diameter own_fF $farads
}

proc spiral_rule_test::geometry {name} {
    lassign [rule [draw $name]] code output
    if {$code != 0} {
        error "the rule failed on $name: $output"
    }
    dict remove [measured $output] own_fF
}

# --------------------------------------------------------------------------
# Device rule
# --------------------------------------------------------------------------

test spiral-rule-base {the rule measures turns, w, s and d as drawn} -body {
    spiral_rule_test::geometry spiral_base
} -result {turns 1 w 6 s 2.1 d 40}

test spiral-rule-width {a wider trace is reported} -body {
    spiral_rule_test::geometry spiral_wide
} -result {turns 1 w 8 s 2.1 d 40}

test spiral-rule-turns {a second turn is reported with its spacing} -body {
    spiral_rule_test::geometry spiral_turns
} -result {turns 2 w 6 s 2.1 d 60}

test spiral-rule-diameter {a larger inner diameter is reported} -body {
    spiral_rule_test::geometry spiral_diameter
} -result {turns 1 w 6 s 2.1 d 50}

test spiral-rule-rotated {a spiral placed a quarter turn round measures the same} -body {
    spiral_rule_test::geometry spiral_rotated
} -result {turns 2 w 6 s 2.1 d 60}

test spiral-rule-no-marker {a layout without the marker fails with a message} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_no_marker]] code output
    list $code [regexp {error: no spiral marker \(IND 27/0\)} $output]
} -result {1 1}

test spiral-rule-broken {a gap cut in the trace fails with a message} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_broken]] code output
    list $code [regexp {error: spiral at \(0, 56\) um is broken: no path} $output]
} -result {1 1}

test spiral-rule-missing-file {a layout that is not there fails} -body {
    lassign [spiral_rule_test::rule [file join $spiral_rule_test::folder absent.gds]] code output
    list $code [regexp {error: no layout at} $output]
} -result {1 1}

test spiral-rule-netlist {the netlist names the schematic's device and the wiring} -body {
    set gds [spiral_rule_test::draw spiral_base]
    lassign [spiral_rule_test::rule $gds] code output
    set lines [split $output \n]
    list $code \
        [expr {".subckt spiral_base LA LB" in $lines}] \
        [expr {"L1 coil1_la coil1_lb 0 inductor2 w=6u s=2.1u d=40u nr_r=1" in $lines}] \
        [llength [lsearch -all -regexp $lines {^R1l[ab] L[AB] coil1_l[ab] [0-9.e-]+$}]] \
        [llength [lsearch -all -regexp $lines {^C1l[ab] coil1_l[ab] 0 [0-9.e-]+$}]]
} -result {0 1 1 2 2}

test spiral-rule-capacitance {the rule's spiral capacitance agrees with the model within 1 %} -constraints spiralModel -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_base]] code output
    set drawn [dict get [spiral_rule_test::measured $output] own_fF]
    set model [expr {[incphase::spiral::capacitance 6.0 2.1 40.0 1] * 1e15}]
    set error [expr {abs($drawn / $model - 1)}]
    expr {$error < 0.01 ? "agree" : "rule $drawn fF, model $model fF"}
} -result agree

# --------------------------------------------------------------------------
# Generator and schematic writer
# --------------------------------------------------------------------------

test spiral-geometry-small {a diameter too small for the crossover vias is refused} -body {
    spiral::geometry -turns 2 -width 6.0 -space 2.1 -diameter 25.0
} -returnCodes error -match glob -result {spiral: diameter 25 um leaves no room for the crossover vias*}

test spiral-geometry-turns {more turns than drawn are refused} -body {
    spiral::geometry -turns 3 -width 6.0 -space 2.1 -diameter 60.0
} -returnCodes error -result {spiral: turns must be 1 to 2, not '3'}

test spiral-sizes-partial {a sizes file with some of a spiral's keys is refused} -setup {
    set path [file join [scratch spiral_sizes] sizes.tcl]
    set channel [open $path w]
    puts $channel "set sizes(spiral_x_w_um) 6\nset sizes(spiral_x_s_um) 2.1\nset sizes(spiral_x_d_um) 40"
    close $channel
} -body {
    spiral::sizes spiral_x {width 6.0 space 2.1 diameter 40.0 turns 1} $path
} -returnCodes error -result {spiral: */sizes.tcl lacks spiral_x_turns} -match glob

test spiral-schematic-defaults {the writer takes the cell file's defaults} -setup {
    set out [file join [scratch spiral_schematic] spiral_cell.spice]
    set here [pwd]
    cd $root
} -body {
    exec [info nameofexecutable] extract/spiral_schematic.tcl [file join $cases spiral_cell.tcl] $out
    set channel [open $out r]
    set lines [split [read $channel] \n]
    close $channel
    list [expr {".subckt spiral_cell LA LB" in $lines}] \
        [expr {"L1 LA LB 0 inductor2 w=6u s=2.1u d=40u nr_r=1" in $lines}]
} -cleanup {
    cd $here
} -result {1 1}

cleanupTests
