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
    set pattern {turns (\d+), w (\S+) um, s (\S+) um, d (\S+) um; leads (\S+) \+ (\S+) um; }
    append pattern {wiring (\S+) \+ (\S+) ohm, (\S+) \+ (\S+) fF to ground; (\S+) fF between}
    if {![regexp $pattern $output -> turns width space diameter lead_a lead_b ohm_a ohm_b ground_a ground_b across]} {
        error "no spiral in the rule's output: $output"
    }
    dict create turns $turns w $width s $space d $diameter leads [list $lead_a $lead_b] \
        wiring_ohm [list $ohm_a $ohm_b] ground_fF [list $ground_a $ground_b] across_fF $across
}

proc spiral_rule_test::geometry {name} {
    lassign [rule [draw $name]] code output
    if {$code != 0} {
        error "the rule failed on $name: $output"
    }
    dict filter [measured $output] key turns w s d
}

# Draws tests/cases/spiral_cell.tcl in its own folder from the case's
# sizes, as the design's cells are drawn, and returns its GDS
proc spiral_rule_test::draw_cell {} {
    variable rcfile
    set folder [scratch spiral_rule_cell]
    file mkdir [file join $folder build]
    file copy [file join $::cases spiral_cell_sizes.tcl] [file join $folder build sizes.tcl]
    if {[catch {exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" </dev/null} \
            sh $folder $rcfile [file join $::cases spiral_cell.tcl] 2>@1} output]} {
        error "magic on spiral_cell failed: $output"
    }
    return [file join $folder build gds spiral_cell.gds]
}

# The filament solver's row for one geometry at tt, from the shapes that
# the generator draws
proc spiral_rule_test::solved {turns w s d} {
    variable python
    set shapes [incphase::spiral::shapes solved $turns $w $s $d]
    set row [exec $python [file join $::root characterise spiral_peec.py] - << $shapes 2>@1]
    set fields {row name corner freq l_h r_ohm q lead_um cox_f rsi_ohm csi_f area_um2 cab_f}
    if {[llength $row] != [llength $fields] || [lindex $row 0] ne "row"} {
        error "no row from the solver: $row"
    }
    set result [dict create]
    foreach field $fields value $row {
        dict set result $field $value
    }
    return $result
}

# The value of the element named element in the rule's netlist
proc spiral_rule_test::element {output element} {
    if {![regexp -line "^$element \\S+ \\S+ (\\S+)\$" $output -> value]} {
        error "no $element in the rule's netlist: $output"
    }
    return $value
}

# Rule against solver: the ratio less 1 of each pair, as a list of
# misses over tolerance
proc spiral_rule_test::against {pairs tolerance} {
    set misses {}
    foreach {name rule solver} $pairs {
        if {abs($rule / $solver - 1) > $tolerance} {
            lappend misses [format "%s rule %.5g, solver %.5g" $name $rule $solver]
        }
    }
    expr {[llength $misses] ? $misses : "agree"}
}

# The generator's lead: from the pin end to the outer edge of the outer turn
proc spiral_rule_test::drawn_lead {args} {
    set shapes [spiral::geometry {*}$args]
    set outer [tcl::mathfunc::min {*}[concat {*}[lmap polygon [dict get $shapes m7] {
        lmap {x y} $polygon {set y}
    }]]]
    lmap box [dict get $shapes leads] {expr {$outer - [lindex $box 1]}}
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

# The labels lie on the leads, so the ports are the inductor's own pins
test spiral-rule-netlist {the netlist names the schematic's device with its lead, the substrate branches and the coupling} -body {
    set gds [spiral_rule_test::draw spiral_base]
    lassign [spiral_rule_test::rule $gds] code output
    set lines [split $output \n]
    list $code \
        [expr {".subckt spiral_base LA LB" in $lines}] \
        [expr {"L1 LA LB 0 inductor2 w=6u s=2.1u d=40u nr_r=1 lead=32u" in $lines}] \
        [llength [lsearch -all -regexp $lines {^[RC]1l[ab] }]] \
        [llength [lsearch -all -regexp $lines {^C1ab LA LB [0-9.e-]+$}]] \
        [lmap end {a b} {
            llength [lsearch -all -regexp $lines \
                "^(C1ox$end L[string toupper $end] silicon1_l$end|R1si$end silicon1_l$end 0|C1si$end silicon1_l$end 0) \[0-9.e+-\]+\$"]
        }]
} -result {0 1 1 0 1 {3 3}}

test spiral-rule-lead {the lead measured on a drawn cell is the generator's within 0.1 um} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw_cell]] code output
    set measured [dict get [spiral_rule_test::measured $output] leads]
    set drawn [spiral_rule_test::drawn_lead -turns 1 -width 6.0 -space 2.1 -diameter 40.0]
    list $code [lmap a $measured b $drawn {expr {abs($a - $b) < 0.1 ? "agree" : "rule $a um, generator $b um"}}] \
        [regexp -line {^L1 LA LB 0 inductor2 .* lead=32u$} $output]
} -result {0 {agree agree} 1}

test spiral-rule-lead-turns {the TopMetal1 leads of two turns, placed a quarter turn round, are the generator's} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_rotated]] code output
    set measured [dict get [spiral_rule_test::measured $output] leads]
    set drawn [spiral_rule_test::drawn_lead -turns 2 -width 6.0 -space 2.1 -diameter 60.0]
    list $code [lmap a $measured b $drawn {expr {abs($a - $b) < 0.1 ? "agree" : "rule $a um, generator $b um"}}]
} -result {0 {agree agree}}

# --features measures only: the report line of each spiral, which
# characterise/em_fit.py reads, and no netlist
test spiral-rule-features {the rule's --features output is its report line alone} -body {
    set gds [spiral_rule_test::draw spiral_turns]
    lassign [spiral_rule_test::rule $gds] code report
    lassign [spiral_rule_test::rule $gds --features] features line
    list $code $features [llength [split [string trim $line] \n]] [expr {$line eq [lindex [split $report \n] 0]}] \
        [regexp {^spiral_rule: .*; at each pin Cox \S+ fF, Rsi \S+ ohm, Csi \S+ fF$} $line]
} -result {0 0 1 1 1}

# The spiral's own metal reaches ground only through its substrate
# branches, and the coupling stays at 2.163 fF
test spiral-rule-ground {the spiral's own metal has no wiring capacitance to ground and the coupling stays} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_base]] code output
    set values [spiral_rule_test::measured $output]
    list $code [dict get $values ground_fF] [dict get $values wiring_ohm] \
        [expr {abs([dict get $values across_fF] / 2.163 - 1) < 0.001}]
} -result {0 {0 0} {0 0} 1}

test spiral-rule-branch {the branch of the drawn cell is the filament solver's within 2 %} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw_cell]] code output
    set solver [spiral_rule_test::solved 1 6.0 2.1 40.0]
    set pairs {}
    foreach end {a b} {
        lappend pairs \
            Cox$end [spiral_rule_test::element $output C1ox$end] [dict get $solver cox_f] \
            Rsi$end [spiral_rule_test::element $output R1si$end] [dict get $solver rsi_ohm] \
            Csi$end [spiral_rule_test::element $output C1si$end] [dict get $solver csi_f]
    }
    list $code [spiral_rule_test::against $pairs 0.02]
} -result {0 agree}

test spiral-rule-across-one {the coupling of one turn is the filament solver's within 10 %} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_base]] code output
    set solver [spiral_rule_test::solved 1 6.0 2.1 40.0]
    list $code [spiral_rule_test::against [list Cab [spiral_rule_test::element $output C1ab] [dict get $solver cab_f]] 0.1]
} -result {0 agree}

# The solver takes the sidewalls and overlap of its pieces, which end on
# the centre line of each via array, and the rule takes the drawn metal,
# so two turns differ at the via arrays of the leads and the crossover
test spiral-rule-across-two {the coupling of two turns is the filament solver's within 10 %} -body {
    lassign [spiral_rule_test::rule [spiral_rule_test::draw spiral_turns]] code output
    set solver [spiral_rule_test::solved 2 6.0 2.1 60.0]
    list $code [spiral_rule_test::against [list Cab [spiral_rule_test::element $output C1ab] [dict get $solver cab_f]] 0.1]
} -result {0 agree}

# Two turns whose TopMetal1 leads continue as TopMetal2 wiring, 9 um from
# the pin end to the port labels
test spiral-rule-wiring {wiring beyond the pin end keeps its R and its own C to ground} -setup {
    set folder [scratch spiral_rule_wiring]
    set script [file join $folder spiral_wired.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root layout spiral.tcl]]
    puts $channel [list spiral::write spiral_wired $folder {-turns 2 -width 6.0 -space 2.1 -diameter 60.0} {
        foreach {x1 x2 port} {-7.05 -1.05 LA 1.05 7.05 LB} {
            box values ${x1}um -12um ${x2}um -1um
            paint m7
            box values ${x1}um -12um ${x2}um -10um
            label $port c m7
        }
    }]
    close $channel
    exec magic -dnull -noconsole -rcfile $spiral_rule_test::rcfile $script </dev/null 2>@1
    set tech [exec $spiral_rule_test::python -c {
import os, sys
sys.path.insert(0, sys.argv[1])
from spiral_rule import coefficients
tech = coefficients(os.environ.get("PDK_ROOT", "/opt/pdk"))
print(tech["sheet_tm2"], tech["area_tm2"], tech["fringe_tm2"])
} [file join $root extract]]
} -body {
    lassign $tech sheet area fringe
    lassign [spiral_rule_test::rule [file join $folder spiral_wired.gds]] code output
    set values [spiral_rule_test::measured $output]
    set ohm [expr {$sheet * 9.0 / 6.0}]
    set farads [expr {(9.0 * 6.0 * $area + 2 * 9.0 * $fringe) * 1e15}]
    list $code [dict get $values leads] \
        [lmap value [dict get $values wiring_ohm] {expr {abs($value / $ohm - 1) < 0.001}}] \
        [lmap value [dict get $values ground_fF] {expr {abs($value / $farads - 1) < 0.001}}] \
        [regexp -line {^L1 coil1_la coil1_lb 0 inductor2 w=6u s=2.1u d=60u nr_r=2 lead=32u$} $output] \
        [regexp -line {^R1la LA coil1_la \S+$} $output] [regexp -line {^C1lb coil1_lb 0 \S+$} $output]
} -result {0 {32 32} {1 1} {1 1} 1 1 1}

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
    spiral::sizes spiral_x $path
} -returnCodes error -result {spiral: */sizes.tcl lacks spiral_x_turns, spiral_x_lead_um} -match glob

test spiral-sizes-none {a sizes file without the spiral's keys is refused} -body {
    spiral::sizes spiral_x [file join $cases spiral_cell_sizes.tcl]
} -returnCodes error -match glob \
    -result {spiral: *spiral_cell_sizes.tcl lacks spiral_x_w_um, spiral_x_s_um, spiral_x_d_um, spiral_x_turns, spiral_x_lead_um}

test spiral-sizes-missing {a missing sizes file is refused} -body {
    spiral::sizes spiral_case [file join $cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {spiral: sizes file '*no_such_sizes.tcl' is missing}

# Runs the schematic writer from the project root
proc spiral_rule_test::schematic {args} {
    set here [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] extract/spiral_schematic.tcl {*}$args 2>@1} output options]
    cd $here
    if {$code} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list 0 $output
}

test spiral-schematic-sizes {the writer takes the spiral's geometry from the sizes file} -body {
    set out [file join [scratch spiral_schematic] spiral_cell.spice]
    spiral_rule_test::schematic [file join $cases spiral_cell.tcl] $out [file join $cases spiral_cell_sizes.tcl]
    set channel [open $out r]
    set lines [split [read $channel] \n]
    close $channel
    list [expr {".subckt spiral_cell LA LB" in $lines}] \
        [expr {"L1 LA LB 0 inductor2 w=6u s=2.1u d=40u nr_r=1" in $lines}]
} -result {1 1}

test spiral-schematic-no-sizes {the writer fails without a sizes file} -body {
    spiral_rule_test::schematic [file join $cases spiral_cell.tcl] \
        [file join [scratch spiral_schematic] spiral_cell.spice] [file join $cases no_such_sizes.tcl]
} -match glob -result {1 {spiral: sizes file '*no_such_sizes.tcl' is missing}}

test spiral-schematic-defaults {a cell file that still gives default geometry fails} -body {
    spiral_rule_test::schematic [file join $cases spiral_cell_defaults.tcl] \
        [file join [scratch spiral_schematic] spiral_cell.spice] [file join $cases spiral_cell_sizes.tcl]
} -match glob -result {1 {spiral_schematic: *spiral_cell_defaults.tcl cannot be read: wrong # args*}}

# The cells of the design give no geometry of their own, so every one of
# them fails on a sizes file that lacks its keys
test spiral-cells-no-defaults {every spiral cell of the design fails without its sizes} -body {
    set folder [scratch spiral_cells]
    lmap cell {rtps_spiral_l1 rtps_spiral_l2 rtps_spiral_hs rtps_spiral_hp} {
        lassign [spiral_rule_test::schematic [file join $root layout $cell.tcl] \
            [file join $folder $cell.spice] [file join $cases spiral_cell_sizes.tcl]] code output
        list $code [string match "spiral: *spiral_cell_sizes.tcl lacks spiral_[string range $cell 12 end]_w_um,*" $output]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test spiral-cell-magic-no-sizes {Magic exits 1 and writes no GDS when build/sizes.tcl is missing} -body {
    set folder [scratch spiral_no_sizes]
    set code [catch {exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" </dev/null} \
        sh $folder $spiral_rule_test::rcfile [file join $root layout rtps_spiral_hs.tcl] 2>@1} output]
    list $code [regexp -line {^spiral: rtps_spiral_hs: sizes file 'build/sizes.tcl' is missing$} $output] \
        [file exists [file join $folder build gds rtps_spiral_hs.gds]]
} -result {1 1 0}

cleanupTests
