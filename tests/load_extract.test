# ==========================================================================
# load_extract.test   Own extraction of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval load_extract_test {
    variable python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable script  [file join $::root extract load_extract.py]
    variable gds     [file join $::root build gds rtps_load.gds]
    variable netlist [file join $::root build load rtps_load.spice]
    variable spirals [file join $::root build spiral]
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Runs the extraction: exit code and output
proc load_extract_test::run {args} {
    variable python
    variable script
    set code [catch {exec $python $script {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            return [list [lindex $error 2] $output]
        }
        return [list -1 $output]
    }
    list 0 $output
}

# Calls one function of the script on arguments given as Python literals
proc load_extract_test::call {function args} {
    variable python
    set code "import sys; sys.path.insert(0, '[file join $::root extract]'); import load_extract as x; "
    append code "print(x.${function}([join $args {, }]))"
    exec $python -c $code 2>@1
}

proc load_extract_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Device lines of the varactor model in a netlist
proc load_extract_test::varactors {text} {
    lmap line [split $text \n] {
        expr {[regexp -nocase {^x} $line] && "sg13_lv_nmos" in $line ? $line : [continue]}
    }
}


# --------------------------------------------------------------------------
# The built netlist
# --------------------------------------------------------------------------

test load-extract-rfmode {every varactor device of the load's own netlist has the RF model and no fringe of its own} -body {
    set lines [load_extract_test::varactors [load_extract_test::read_file $load_extract_test::netlist]]
    set sizes [incphase::writers::read_sizes [file join $::root build sizes.tcl]]
    set wanted [expr {[dict get $sizes c1_fingers] + [dict get $sizes c2_fingers]}]
    set lacking [lmap line $lines {expr {"rfmode=1" in $line && "pre_layout=0" in $line ? [continue] : $line}}]
    list [expr {[llength $lines] == $wanted}] [llength $lacking]
} -result {1 0}

test load-extract-spirals {the load's own netlist holds L1 from A to B and L2 from A to T with their branches} -body {
    set text [load_extract_test::read_file $load_extract_test::netlist]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) (\S+) (\S+) (\S+) inductor2 } $line -> name first second ground]} {
            lappend found [list $first $second $ground]
        }
    }
    list [lsort $found] [regexp -all {\nC\S*ox\S* } $text]
} -result {{{A B VSS} {A T VSS}} 4}

test load-extract-ports {the load's own netlist has the schematic's ports in order} -body {
    regexp -line {^\.subckt rtps_load (.*)$} [load_extract_test::read_file $load_extract_test::netlist] -> ports
    set ports
} -result {P VT VSS}

# --------------------------------------------------------------------------
# Its parts
# --------------------------------------------------------------------------

test load-extract-rf-model-replaced {a device's own rfmode and pre_layout give way to the RF model's} -body {
    load_extract_test::call with_rf_model {'X1 P A P VSS sg13_lv_nmos w=0.5u l=1u rfmode=0 pre_layout=1'}
} -result {X1 P A P VSS sg13_lv_nmos w=0.5u l=1u rfmode=1 pre_layout=0}

test load-extract-lacking-found {the netlist check names the one device without the RF model, first or last} -body {
    set one {X1 P A P VSS sg13_lv_nmos w=0.5u l=1u rfmode=1 pre_layout=0}
    set two {X2 VSS B VSS VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0}
    list [load_extract_test::call varactor_lines '[join [list $one $two] {\n}]'] \
        [load_extract_test::call varactor_lines '[join [list $two $one] {\n}]']
} -result {{(['X1 P A P VSS sg13_lv_nmos w=0.5u l=1u rfmode=1 pre_layout=0', 'X2 VSS B VSS VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0'], ['X2 VSS B VSS VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0'])} {(['X2 VSS B VSS VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0', 'X1 P A P VSS sg13_lv_nmos w=0.5u l=1u rfmode=1 pre_layout=0'], ['X2 VSS B VSS VSS sg13_lv_nmos w=0.5u l=1u pre_layout=0'])}}

test load-extract-spiral-nets {a spiral's lines take the load's nets, VSS for its substrate, and own names inside} -body {
    set folder [scratch load_extract_spiral]
    set path [file join $folder rtps_spiral_l1.spice]
    set channel [open $path w]
    puts $channel ".subckt rtps_spiral_l1 LA LB\nL1 LA LB 0 inductor2 w=20u s=2.1u d=136.85u nr_r=1 lead=32u\nC1oxa LA silicon1_la 3.7e-14\nR1sia silicon1_la 0 7730\n.ends rtps_spiral_l1"
    close $channel
    load_extract_test::call spiral_lines '$path' 'rtps_spiral_l1' "{'LA': 'A', 'LB': 'B'}" 1 'VSS'
} -result {['L1_s1 A B VSS inductor2 w=20u s=2.1u d=136.85u nr_r=1 lead=32u', 'C1oxa_s1 A s1_silicon1_la 3.7e-14', 'R1sia_s1 s1_silicon1_la VSS 7730']}

test load-extract-island-greater {a node that only capacitors reach joins the net it couples to most, in either order} -body {
    set first {['C1 T R9 0.03f', 'C2 VT R9 0.02f', 'C3 R9 VSS 0.01f', 'X1 T VT VSS rppd l=5u w=0.5u']}
    set second {['C1 T R9 0.02f', 'C2 VT R9 0.03f', 'C3 R9 VSS 0.01f', 'X1 T VT VSS rppd l=5u w=0.5u']}
    list [load_extract_test::call capacitor_islands $first {['VT', 'VSS']} 'VSS'] \
        [load_extract_test::call capacitor_islands $second {['VT', 'VSS']} 'VSS']
} -result {{(['C2 VT T 0.02f', 'C3 T VSS 0.01f', 'X1 T VT VSS rppd l=5u w=0.5u'], ['node R9, reached only by capacitors (0.06 fF), joined to T'])} {(['C1 T VT 0.02f', 'C3 VT VSS 0.01f', 'X1 T VT VSS rppd l=5u w=0.5u'], ['node R9, reached only by capacitors (0.06 fF), joined to VT'])}}

# The kit's rppd model holds its body's capacitance to the substrate, so
# a body that couples most to ground goes there, keeping its coupling to T
test load-extract-island-ground {a node that couples most to ground joins ground, its other couplings going to ground} -body {
    load_extract_test::call capacitor_islands {['C1 T R9 0.03f', 'C3 R9 VSS 0.75f', 'X1 T VT VSS rppd l=5u w=0.5u']} {['VT', 'VSS']} 'VSS'
} -result {(['C1 T VSS 0.03f', 'X1 T VT VSS rppd l=5u w=0.5u'], ['node R9, reached only by capacitors (0.78 fF), joined to VSS'])}

test load-extract-garbled-capacitor {a capacitor without a value is refused} -body {
    catch {load_extract_test::call capacitor_islands {['C1 R9 VSS ten', 'X1 T VT VSS rppd l=5u w=0.5u']} {['VT', 'VSS']} 'VSS'} message
    regexp -line {ExtractError: .*$} $message found
    set found
} -result {ExtractError: Magic's capacitor line 'C1 R9 VSS ten' has no value}

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

test load-extract-no-layout {a missing layout fails with its name} -body {
    load_extract_test::run [file join $::root build tests no_such.gds] --cell rtps_load --ports "P VT VSS" \
        --spirals $load_extract_test::spirals --out [file join [scratch load_extract_none] out.spice]
} -match glob -result {1 {load_extract: error: layout */no_such.gds is missing}}

test load-extract-no-spiral-netlist {a spiral cell without its device rule's netlist fails} -body {
    set folder [scratch load_extract_nospiral]
    load_extract_test::run $load_extract_test::gds --cell rtps_load --ports "P VT VSS" \
        --spirals $folder --out [file join $folder out.spice]
} -match glob -result {1 {load_extract: error: spiral netlist */rtps_spiral_l1.spice of rtps_spiral_l1 is missing*}}

test load-extract-no-spiral {a cell that holds no spiral is refused} -body {
    set folder [scratch load_extract_plain]
    load_extract_test::run [file join $::root build gds rtps_c1.gds] --cell rtps_c1 --ports "G DS SUB" \
        --spirals $load_extract_test::spirals --out [file join $folder out.spice]
} -match glob -result {1 {load_extract: error: rtps_c1 holds no spiral*}}

test load-extract-wrong-port {a port that the layout does not label fails} -body {
    set folder [scratch load_extract_port]
    load_extract_test::run $load_extract_test::gds --cell rtps_load --ports "P VTUNE VSS" \
        --spirals $load_extract_test::spirals --out [file join $folder out.spice]
} -match glob -result {1 {load_extract: error: Magic's netlist of rtps_load has no net VTUNE*}}

test load-extract-no-cell {a cell that the layout lacks fails} -body {
    set folder [scratch load_extract_cell]
    load_extract_test::run $load_extract_test::gds --cell rtps_nothing --ports "P VT VSS" \
        --spirals $load_extract_test::spirals --out [file join $folder out.spice]
} -match glob -result {1 {load_extract: error: layout * has no cell rtps_nothing}}

test load-extract-no-varactors {a cell drawn without varactors that Magic finds one in is refused} -body {
    catch {load_extract_test::call assemble 'rtps_hybrid' {['IN', 'VSS']} {['X1 IN G VSS VSS sg13_lv_nmos w=1u l=1u']} {[]} 'h.gds' False} message
    regexp -line {ExtractError: .*$} $message found
    set found
} -result {ExtractError: Magic's netlist of rtps_hybrid holds 1 sg13_lv_nmos devices where none are drawn}

test load-extract-varactors-none {a cell drawn with varactors that Magic finds none in is refused} -body {
    catch {load_extract_test::call assemble 'rtps_load' {['P', 'VSS']} {['C1 P VSS 1f']} {[]} 'l.gds' True} message
    regexp -line {ExtractError: .*$} $message found
    set found
} -result {ExtractError: Magic's netlist of rtps_load holds no sg13_lv_nmos device}

test load-extract-hybrid {the hybrid's own netlist holds its four spirals, on the four ports in a ring, and no varactor} -body {
    set text [load_extract_test::read_file [file join $::root build hybrid rtps_hybrid.spice]]
    set spirals [lmap line [split $text \n] {
        expr {[regexp {^L\S+ (\S+) (\S+) VSS inductor2 } $line -> first second] ? [list $first $second] : [continue]}}]
    list [lsort $spirals] [llength [load_extract_test::varactors $text]]
} -result {{{COUPLED OUT} {IN THROUGH} {OUT IN} {THROUGH COUPLED}} 0}

cleanupTests
