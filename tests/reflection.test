# ==========================================================================
# reflection.test   Load bench figures, log, sizer model and rows
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
set index [incphase::varactor::index $table]

# Reflection coefficient of magnitude and phase in degrees
proc polar {magnitude degrees} {
    set angle [expr {$degrees * 3.14159265358979 / 180}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

proc rounded {figures} {
    lmap name {phase_range_deg rl_worst_db rl_best_db rl_spread_db phase_reversals} {
        format %.3f [dict get $figures $name]
    }
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
# Hand: |Gamma| 0.5, 0.4 and 0.6 at -80, 0 and 100 deg give a range of
# 180 deg, a worst return loss of 7.959 dB (0.4), a best of 4.437 dB (0.6)
# and a spread of 3.522 dB.

test figures-hand {range, worst and best return loss, spread and reversals by hand} -body {
    rounded [incphase::reflection::figures [list [polar 0.5 -80] [polar 0.4 0] [polar 0.6 100]]]
} -result {180.000 7.959 4.437 3.522 0.000}

test figures-worst-orders {the worst and best state are found first or last in the sweep} -body {
    set rising [incphase::reflection::figures [list [polar 0.3 0] [polar 0.5 10] [polar 0.6 20]]]
    set falling [incphase::reflection::figures [list [polar 0.6 0] [polar 0.5 10] [polar 0.3 20]]]
    list [rounded $rising] [rounded $falling]
} -result {{20.000 10.458 4.437 6.021 0.000} {20.000 10.458 4.437 6.021 0.000}}

test figures-wrap {a sweep across 180 deg is unwrapped as the sizer does} -body {
    rounded [incphase::reflection::figures [list [polar 0.5 150] [polar 0.5 175] [polar 0.5 -170] [polar 0.5 -150]]]
} -result {60.000 6.021 6.021 0.000 0.000}

test figures-reversal {a step just against the main sense counts, a flat step does not} -body {
    set back [incphase::reflection::figures [list [polar 0.5 0] [polar 0.5 40] [polar 0.5 39.999] [polar 0.5 80]]]
    set flat [incphase::reflection::figures [list [polar 0.5 0] [polar 0.5 40] [polar 0.5 40] [polar 0.5 80]]]
    set falling [incphase::reflection::figures [list [polar 0.5 80] [polar 0.5 40] [polar 0.5 40.001] [polar 0.5 0]]]
    list [dict get $back phase_reversals] [dict get $flat phase_reversals] [dict get $falling phase_reversals]
} -result {1 0 1}

test figures-one-state {a sweep of one state fails} -body {
    incphase::reflection::figures [list [polar 0.5 0]]
} -returnCodes error -result {a reflection sweep needs at least two states, not 1}

test figures-no-reflection {a state with no reflection fails} -body {
    incphase::reflection::figures [list [polar 0.5 0] {0.0 0.0}]
} -returnCodes error -match glob -result {a state with no reflection *}

test lines-form {the figures are printed as name = number} -body {
    incphase::reflection::lines [incphase::reflection::figures [list [polar 0.5 -80] [polar 0.4 0] [polar 0.6 100]]]
} -result {{phase_range_deg = 180.0000} {rl_worst_db = 7.9588} {rl_best_db = 4.4370} {rl_spread_db = 3.5218} {phase_reversals = 0}}

test voltages-step {the states run from 0 V to vdd in 20 mV steps} -body {
    set states [incphase::reflection::voltages 1.08]
    list [llength $states] [lindex $states 0] [lindex $states 1] [lindex $states end]
} -result {55 0.000 0.020 1.080}

# --------------------------------------------------------------------------
# Log of the bench
# --------------------------------------------------------------------------

set states {0.000 0.020 0.040}

test parse-good {a good log gives every state in order} -body {
    incphase::reflection::parse_log [file join $cases load_log_good.log] $states
} -result {{0.0767336 -0.554957} {0.0738613 -0.555552} {0.0705604 -0.556103}}

foreach {name file pattern} {
    garbled load_log_garbled.log {*:12: garbled number '0.07386x3' in 'GAMMA 0.02 0.07386x3 -0.555552'}
    nan     load_log_nan.log     {*:12: garbled number 'nan' in *}
    words   load_log_words.log   {*:12: garbled result line 'GAMMA 0.02 0.0738613'}
    short   load_log_short.log   {*load_log_short.log: no reflection at 0.040 V}
    twice   load_log_twice.log   {*:13: state at 0.020 V printed twice}
    other   load_log_other.log   {*:13: tuning voltage 0.03 V is not a state of the sweep}
    error   load_log_error.log   {*:13: ngspice reported 'Error: no such vector v(p)'}
    none    load_log_none.log    {*load_log_none.log: no GAMMA line, so the bench printed no figure}
    missing no_such.log          {ngspice log '*no_such.log' is missing}
} {
    test parse-$name "a log that is $name fails" -body {
        incphase::reflection::parse_log [file join $cases $file] $states
    } -returnCodes error -match glob -result $pattern
}

# --------------------------------------------------------------------------
# Post script
# --------------------------------------------------------------------------
# signoff runs benches/load.tcl in the project's root with SIGNOFF_DIR and
# SIGNOFF_VDD set; a failure must exit non-zero.

proc post {log vdd} {
    global root env
    set folder [scratch reflection_post]
    if {$log ne ""} {
        file copy [file join $::cases $log] [file join $folder run.log]
    }
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_DIR) $folder
    if {$vdd ne ""} {
        set env(SIGNOFF_VDD) $vdd
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches load.tcl] 2>@1} output options]
    array unset env SIGNOFF_*
    array set env $saved
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

test post-good {the post script prints every figure of a good log} -body {
    post load_log_good.log 0.04
} -result [list 0 [join [incphase::reflection::lines [incphase::reflection::figures \
    [incphase::reflection::parse_log [file join $cases load_log_good.log] $states]]] \n]]

test post-short {the post script fails on a log that stops before vdd} -body {
    post load_log_good.log 1.2
} -match glob -result {1 {load.tcl: *run.log: no reflection at 0.060 V}}

test post-no-vdd {the post script fails without SIGNOFF_VDD} -body {
    post load_log_good.log ""
} -result {1 {load.tcl: SIGNOFF_VDD is not set}}

test post-no-log {the post script fails without a log} -body {
    post "" 0.04
} -match glob -result {1 {load.tcl: ngspice log '*run.log' is missing}}

# --------------------------------------------------------------------------
# Sizer's model against ngspice
# --------------------------------------------------------------------------
# One state of the sizer's model of the load (tt, 0.60 V) against an
# ngspice .ac run of the same lossy elements: each varactor element as its
# series R and C, each spiral as L and R with Cab across and the substrate
# branch at each pin, Cbyp with the MIM resistance.

proc spice_node {number} {
    expr {$number == 0 ? "0" : "n$number"}
}

# Element lines of one two-terminal part in series with an optional R
proc series_lines {name from to kind value resistance} {
    if {$resistance == 0} {
        return [list "$kind$name $from $to $value"]
    }
    list "$kind$name $from m$name $value" "R$name m$name $to $resistance"
}

proc lossy_deck {path elements freq} {
    set lines [list "* [file tail $path]   Lossy load of one state" "I0 0 n1 dc 0 ac 1"]
    set count 0
    foreach element $elements {
        incr count
        lassign $element kind from to
        set a [spice_node $from]
        set b [spice_node $to]
        switch -- $kind {
            RC - C {
                lassign [lrange $element 3 end] capacitance resistance
                lappend lines {*}[series_lines $count $a $b C $capacitance $resistance]
            }
            L {
                lassign [lrange $element 3 end] inductance resistance
                lappend lines {*}[series_lines $count $a $b L $inductance $resistance]
            }
            SUB {
                lassign [lindex $element 3] cox rsi csi
                lappend lines "C$count $a s$count $cox" "Rs$count s$count $b $rsi" "Cs$count s$count $b $csi"
            }
            default {
                error "unknown element kind $kind"
            }
        }
    }
    lappend lines ".control" "ac lin 1 $freq $freq" "let zr = real(v(n1))" "let zi = imag(v(n1))" \
        {echo "Z 0 $&zr $&zi"} "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test model-ngspice {one state of the sizer's load model equals ngspice on the same elements} -body {
    set candidate [dict create c1 {48 0.5 1} c2 {16 0.5 1} l1 260e-12 l2 190e-12]
    set model [incphase::sizer::load_alone $candidate $spec $limits $index tt]
    set position [lsearch -exact [dict get $model voltages] 0.600]
    set gamma [lindex [dict get $model gammas] $position]

    set corner [incphase::limits::corner $limits tt]
    set values [incphase::load::values_with \
        [incphase::varactor::model $index tt imos 48 0.5 1 0.6] \
        [incphase::varactor::model $index tt dsb 16 0.5 1 0.6] \
        [incphase::rtps::spiral_element $spec $corner 260e-12] \
        [incphase::rtps::spiral_element $spec $corner 190e-12] \
        [expr {[dict get $spec cbyp_f] * [incphase::spec::cap_factor $corner]}] [dict get $spec mim_r_ohm] 60e9]
    set folder [scratch reflection_model_ngspice]
    lossy_deck [file join $folder deck.sp] [incphase::load::netlist $values] 60e9
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    set impedance [lindex [incphase::load::read_ideal_log [file join $folder ngspice.log] 1] 0]
    set simulated [incphase::cx::gamma $impedance 50]
    list $position [expr {[incphase::cx::mag [incphase::cx::sub $gamma $simulated]] < 1e-4}] \
        [expr {abs([incphase::cx::deg $gamma] - [incphase::cx::deg $simulated]) < 0.01}]
} -result {30 1 1}

test model-corners {the model gives every state of the bench at every corner} -body {
    set candidate [dict create c1 {48 0.5 1} c2 {16 0.5 1} l1 260e-12 l2 190e-12]
    lmap name {tt ss ff} {
        set model [incphase::sizer::load_alone $candidate $spec $limits $index $name]
        list [llength [dict get $model gammas]] [lindex [dict get $model voltages] end]
    }
} -result {{61 1.200} {55 1.080} {67 1.320}}

# --------------------------------------------------------------------------
# Report section
# --------------------------------------------------------------------------

proc load_result {order} {
    global spec limits
    set figures [dict create \
        tt {phase_range_deg 179.0 rl_worst_db 8.30 rl_best_db 5.00 rl_spread_db 3.30 phase_reversals 0} \
        ss {phase_range_deg 173.0 rl_worst_db 8.50 rl_best_db 5.40 rl_spread_db 3.10 phase_reversals 0}]
    set load [dict create]
    foreach name $order {
        dict set load $name [dict get $figures $name]
    }
    dict create spec $spec limits $limits load $load \
        search {load_bound 9.086614 pass_loss 1.206693} \
        chosen {results {{corner tt phase_range_deg 171.0} {corner ss phase_range_deg 159.5}}}
}

# The cells of the list-table row that starts with name
proc table_row {text name} {
    set lines [split $text \n]
    set position [lsearch -exact $lines "   * - $name"]
    if {$position < 0} {
        error "no row $name"
    }
    set cells [list $name]
    foreach line [lrange $lines $position+1 end] {
        if {![regexp {^     - (.*)$} $line -> cell]} {
            break
        }
        lappend cells $cell
    }
    return $cells
}

test section-least-orders {the least margin and its corner are found in both corner orders} -body {
    lmap order {{tt ss} {ss tt}} {
        set text [incphase::report::load_section [load_result $order]]
        list [table_row $text phase_range_deg] [table_row $text rl_worst_db] [table_row $text rl_spread_db]
    }
} -result [lrepeat 2 {{phase_range_deg {min 155} {phase-range budget} 18.000 ss} {rl_worst_db {max 9.0866} {load bound} 0.587 ss} {rl_spread_db {max 3.7} {spread budget} 0.400 tt}}]

test section-past {a figure just past its bound shows a negative margin} -body {
    set result [load_result {tt ss}]
    dict set result load ss rl_worst_db 9.0876
    lindex [table_row [incphase::report::load_section $result] rl_worst_db] 3
} -result -0.001

test section-hybrid-share {the section gives what the hybrid takes of the range} -body {
    string match {*takes 8.0 to 13.5 deg of the load's range*} [incphase::report::load_section [load_result {tt ss}]]
} -result 1

test floored-bound {the load bound is floored to four decimals, never rounded up} -body {
    list [incphase::report::floored 9.086614] [incphase::report::floored 9.08669] [incphase::report::floored 9.0866]
} -result {9.0866 9.0866 9.0866}

# --------------------------------------------------------------------------
# Rows of the sign-off configuration
# --------------------------------------------------------------------------
# The load's rows hold the bounds that the search holds the load to: the
# phase-range and spread budgets, the load bound floored, no reversal.

proc load_rows {} {
    global root
    set channel [open [file join $root signoff rtps.toml] r]
    set text [read $channel]
    close $channel
    set rows {}
    set blocks [split [string map [list {[[} \x01] $text] \x01]
    foreach block $blocks {
        if {![string match {spec]]*} $block]} {
            continue
        }
        set row [dict create]
        foreach line [split $block \n] {
            if {[regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*$} $line -> key value]} {
                dict set row $key $value
            }
        }
        if {[dict exists $row cell] && [dict get $row cell] eq "rtps_load"} {
            lappend rows $row
        }
    }
    return $rows
}

test rows-from-sizer {every load row holds the sizer's own bound on the load} -body {
    set choice [incphase::hybrid::choose $spec $limits]
    set hybrid [dict create form [dict get $choice chosen] scale [dict get $choice scale]]
    set bound [incphase::report::floored [lindex [incphase::sizer::load_bound $spec $limits $hybrid] 0]]
    set expected [dict create \
        load.phase_range_deg [list min [dict get $spec budget_phase_range_deg]] \
        load.rl_worst_db     [list max $bound] \
        load.rl_spread_db    [list max [dict get $spec budget_il_spread_db]] \
        load.phase_reversals [list max 0]]
    set result {}
    foreach row [load_rows] {
        set figure [dict get $row figure]
        lassign [dict get $expected $figure] sense limit
        lappend result [list $figure [expr {[dict exists $row $sense] && [dict get $row $sense] == $limit}]]
    }
    lsort $result
} -result {{load.phase_range_deg 1} {load.phase_reversals 1} {load.rl_spread_db 1} {load.rl_worst_db 1}}

# --------------------------------------------------------------------------
# Pre-layout run
# --------------------------------------------------------------------------
# The bench on the kit's devices and the sizer's model on the varactor
# table agreed at tt within 0.6 deg of range and 0.11 dB of return loss
# for the chosen design; the bounds are a few times that.

test stand-in-missing {a stand-in without the pre-layout netlist fails} -body {
    incphase::reflection::stand_in [scratch reflection_no_netlists] [file join [scratch reflection_stand_in] x.spice]
} -returnCodes error -match glob -result {netlist '*rtps_load.spice' is missing}

test command-bad-jobs {the command refuses a worker count of 0} -body {
    incphase_run loadbench -jobs 0
} -result {2 {incphase: loadbench: -jobs must be a whole number of at least 1, not '0'
usage: incphase loadbench ?-sizes FILE? ?-out DIR? ?-jobs N?}}

test command-bad-sizes {a garbled sizes file fails and leaves no older report} -setup {
    set folder [scratch reflection_bad_sizes]
    file mkdir [file join $folder report]
    set channel [open [file join $folder report loadbench.txt] w]
    puts $channel "older report"
    close $channel
} -body {
    list {*}[incphase_run loadbench -sizes [derived [file join $cases sizes_example.tcl] writers_sizes_garbled.tcl] \
        -out $folder -jobs 1] [file exists [file join $folder report loadbench.txt]]
} -match glob -result {1 {incphase: sizes file '*', key c1_w_um: garbled value '1.0u', not a number} 0}

set sizes [incphase::writers::read_sizes [file join $cases sizes_example.tcl]]
set out [scratch reflection_run]
incphase::writers::write_all $sizes $out
set results [incphase::reflection::run $sizes $limits $out 1 tt]

test stand-in-ports {the stand-in keeps the tuning port VT and holds both load spirals} -body {
    set channel [open [file join $out loadbench rtps_load.spice] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^\.subckt rtps_load P VT VSS$} $text] [regexp {VTUNE} $text] \
        [regexp -line {^\.subckt rtps_spiral_l1 } $text] [regexp -line {^\.subckt rtps_spiral_l2 } $text]
} -result {1 0 1 1}

test run-against-model {at tt the bench and the sizer's model agree on every figure} -body {
    set bench [dict get $results tt bench]
    set model [dict get $results tt model]
    list [llength [dict get $bench phase_deg]] \
        [expr {abs([dict get $bench phase_range_deg] - [dict get $model phase_range_deg]) < 2.0}] \
        [expr {abs([dict get $bench rl_worst_db] - [dict get $model rl_worst_db]) < 0.3}] \
        [expr {abs([dict get $bench rl_best_db] - [dict get $model rl_best_db]) < 0.3}] \
        [dict get $bench phase_reversals] [dict get $model phase_reversals]
} -result {61 1 1 1 0 0}

test run-report {the report names its command and both sides of every figure} -body {
    set channel [open [file join $out report loadbench.txt] r]
    set text [read $channel]
    close $channel
    list [string match "*Written by incphase loadbench*" $text] \
        [lmap figure {phase_range_deg rl_worst_db rl_best_db rl_spread_db phase_reversals} {
            regexp -line "^tt\\s+$figure\\s+\\S+\\s+\\S+\\s+\\S+$" $text
        }]
} -result {1 {1 1 1 1 1}}

cleanupTests
