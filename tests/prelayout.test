# ==========================================================================
# prelayout.test   Pre-layout deck, its parser, figures and the full run
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set frequencies [incphase::prelayout::frequencies]
set voltages {0.000 0.020}
set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]

# A state of the figures proc: S21 of the given phase and loss at 60 GHz,
# and S11 and S22 of the given magnitudes at two frequencies
proc state {voltage phase loss s11 s22} {
    set magnitude [expr {10 ** (-$loss / 20.0)}]
    set angle [expr {$phase * 3.14159265358979 / 180}]
    set s21 [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    set points [dict create]
    foreach freq {59.5e9 60e9} first $s11 second $s22 {
        dict set points $freq [list [list $first 0.0] $s21 [list 0.0 $second]]
    }
    dict create voltage $voltage points $points
}

# --------------------------------------------------------------------------
# Sweep and picks
# --------------------------------------------------------------------------

test frequencies {58 to 62 GHz in 0.5 GHz steps, 60 GHz included} -body {
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies end] \
        [expr {[lsearch -exact -real $frequencies 60e9] >= 0}]
} -result {9 58000000000.0 62000000000.0 1}

test greatest-orders {the greatest of unequal values, in both orders} -body {
    list [incphase::prelayout::greatest {-12.5 -9.5}] [incphase::prelayout::greatest {-9.5 -12.5}]
} -result {-9.5 -9.5}

test least-orders {the least of unequal values, in both orders} -body {
    list [incphase::prelayout::least {3.5 7.25}] [incphase::prelayout::least {7.25 3.5}]
} -result {3.5 3.5}

test greatest-empty {no values have no greatest} -body {
    incphase::prelayout::greatest {}
} -returnCodes error -result {no value to take the greatest of}

test figures-orders {worst loss, spread and worst match come out the same in both state orders} -body {
    set low  [state 0.000 10.0 6.0 {0.10 0.20} {0.05 0.30}]
    set high [state 0.020  5.0 7.5 {0.25 0.10} {0.20 0.01}]
    lmap states [list [list $low $high] [list $high $low]] {
        set figures [incphase::prelayout::figures $states 60e9]
        lmap name {il_worst_db il_spread_db s11_worst_db s22_worst_db phase_range_deg} {
            format %.3f [dict get $figures $name]
        }
    }
} -result {{7.500 1.500 -12.041 -10.458 5.000} {7.500 1.500 -12.041 -10.458 5.000}}

test figures-no-centre {a state without 60 GHz fails} -body {
    set lone [dict create voltage 0.000 points [dict create 59.5e9 {{0.1 0} {0.5 0} {0.1 0}}]]
    incphase::prelayout::figures [list $lone $lone] 60e9
} -returnCodes error -match glob -result {no figure at f0 = 60e9 Hz*}

test met-sides {a figure is judged on each side of a min and a max bound} -body {
    list [incphase::prelayout::met 151 min 150] [incphase::prelayout::met 149 min 150] \
        [incphase::prelayout::met 11.9 max 12] [incphase::prelayout::met 12.1 max 12]
} -result {1 0 1 0}

test table-miss {a miss is printed plainly with its figure, beside the locked limit} -body {
    set figures [dict create phase_range_deg 120.0 il_worst_db 7.0 il_spread_db 2.0 \
        s11_worst_db -15.0 s22_worst_db -9.0 reversals 0 settle_ns 26.8]
    lassign [incphase::prelayout::table [dict create tt $figures] $limits] rows missed
    list [lindex $rows 1] [lindex $rows 5] [lindex $rows 7] $missed
} -result {{phase_range  min 150 deg    120.0 miss} {s22_band     max -10 dB     -9.00 miss} {settling     max 50 ns      26.8} {{phase_range at tt, 120.0 deg against min 150 deg} {s22_band at tt, -9.00 dB against max -10 dB}}}

test table-not-estimated {a row without its figure is a miss at every corner, never a pass} -body {
    set figures [dict create phase_range_deg 160.0 il_worst_db 7.0 il_spread_db 2.0 \
        s11_worst_db -15.0 s22_worst_db -15.0 reversals 0]
    lassign [incphase::prelayout::table [dict create tt $figures ss $figures] $limits] rows missed
    list [lindex $rows 7] $missed
} -result {{settling     max 50 ns      no figure miss  no figure miss} {{settling at tt, not estimated} {settling at ss, not estimated}}}

# --------------------------------------------------------------------------
# Parser
# --------------------------------------------------------------------------

test parse-good {a good log gives every state and frequency} -body {
    set states [incphase::prelayout::parse_log [file join $cases prelayout_log_good.log] $voltages $frequencies]
    set figures [incphase::prelayout::figures $states 60e9]
    list [llength $states] [dict size [dict get [lindex $states 1] points]] \
        [lmap name {phase_range_deg reversals il_worst_db il_spread_db s11_worst_db s22_worst_db} {
            format %.2f [dict get $figures $name]
        }]
} -result {2 9 {5.00 0.00 6.50 0.50 -14.89 -15.39}}

test parse-garbled {a garbled number fails with its line} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_log_garbled.log] $voltages $frequencies
} -returnCodes error -match glob -result {*prelayout_log_garbled.log:28: garbled number '-0.5x2'*}

test parse-no-figure {a run that prints no figure fails} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_log_no_figure.log] $voltages $frequencies
} -returnCodes error -match glob -result {*prelayout_log_no_figure.log: no figure at 0.000 V and 58 GHz}

test parse-short {a log without one point fails naming it} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_log_short.log] $voltages $frequencies
} -returnCodes error -match glob -result {*prelayout_log_short.log: no figure at 0.020 V and 60 GHz}

test parse-error {an ngspice error line fails with the line} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_log_error.log] $voltages $frequencies
} -returnCodes error -match glob -result {*prelayout_log_error.log:5: ngspice reported 'Error: unknown subckt*}

test parse-missing {a missing log fails} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_no_such.log] $voltages $frequencies
} -returnCodes error -match glob -result {ngspice log '*' is missing}

test parse-other-state {a state outside the sweep fails} -body {
    incphase::prelayout::parse_log [file join $cases prelayout_log_good.log] {0.000} $frequencies
} -returnCodes error -match glob -result {*tuning voltage 0.020 V is not a state of the sweep}

test run-no-netlist {a run without the written netlists fails} -body {
    set sizes [incphase::writers::read_sizes [file join $cases sizes_example.tcl]]
    incphase::prelayout::run $sizes $limits [scratch prelayout_empty] 1
} -returnCodes error -match glob -result {netlist '*rtps.spice' is missing}

test command-bad-jobs {the command refuses a worker count of 0} -body {
    lindex [incphase_run prelayout -jobs 0] 0
} -result 2

# An older report stands in the output folder, and the PATH is an empty
# folder, so no ngspice can be found on it
test command-no-ngspice {without ngspice on PATH the command says so and leaves no older report} -setup {
    set folder [scratch prelayout_no_ngspice]
    file mkdir [file join $folder report]
    set channel [open [file join $folder report prelayout.txt] w]
    puts $channel "No misses."
    close $channel
    set saved_path $env(PATH)
    set env(PATH) [scratch prelayout_no_ngspice_path]
} -body {
    list {*}[incphase_run prelayout -sizes [file join $cases sizes_example.tcl] -out $folder -jobs 1] \
        [file exists [file join $folder netlists rtps.spice]] [file exists [file join $folder report prelayout.txt]]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {incphase: ngspice was not found on PATH} 1 0}

test command-bad-sizes {a garbled sizes file fails and leaves no older report} -setup {
    set folder [scratch prelayout_bad_sizes]
    file mkdir [file join $folder report]
    set channel [open [file join $folder report prelayout.txt] w]
    puts $channel "No misses."
    close $channel
} -body {
    list {*}[incphase_run prelayout -sizes [derived [file join $cases sizes_example.tcl] writers_sizes_garbled.tcl] -out $folder -jobs 1] \
        [file exists [file join $folder report prelayout.txt]]
} -match glob -result {1 {incphase: sizes file '*', key c1_w_um: garbled value '1.0u', not a number} 0}

# --------------------------------------------------------------------------
# Full run and the second simulation
# --------------------------------------------------------------------------
# The deck runs the kit's varactor devices; rtps::sweep runs the network
# model on the interpolated varactor table with the same hybrid, spirals
# and Cbyp. At tt they agreed within 0.9 deg of phase range, 0.2 dB of
# worst loss and 0.8 deg in any state. The bounds below are a few times
# that and far inside what a factor of 2 in a size or a swapped port does.

set sizes [incphase::writers::read_sizes [file join $cases sizes_example.tcl]]
set out [scratch prelayout_run]
incphase::writers::write_all $sizes $out
set results [incphase::prelayout::run $sizes $limits $out 3]

test run-corners {every corner gives every figure} -body {
    lmap name {tt ss ff} {
        set figures [dict get $results $name]
        list [llength [dict get $figures phase_deg]] [dict exists $figures s22_worst_db]
    }
} -result {{61 1} {55 1} {67 1}}

test run-report {the report names its command and holds every row} -body {
    set channel [open [file join $out report prelayout.txt] r]
    set text [read $channel]
    close $channel
    list [string match "*Written by incphase prelayout*" $text] \
        [lmap row {phase_range il_worst il_spread s11_band s22_band monotonic settling} {
            regexp -line "^$row\\s" $text
        }]
} -result {1 {1 1 1 1 1 1 1}}

# The bleed hangs on the through port only, and XCN2 leaves out its
# capacitance. With that capacitance left on the port, S11 and S22 of the
# deck parted by 0.023 to 0.029 at some point; with it taken out, by at
# most 0.005, the bleed's loss.
test run-match-symmetric {S11 and S22 of the deck agree within 0.01 in every state and at every frequency} -body {
    lmap name {tt ss ff} {
        set corner [incphase::limits::corner $limits $name]
        set voltages [incphase::characterise::voltages [dict get $corner vdd] 0.02]
        set states [incphase::prelayout::parse_log [file join $out prelayout $name ngspice.log] $voltages $frequencies]
        set worst 0
        foreach state $states {
            dict for {freq values} [dict get $state points] {
                lassign $values s11 s21 s22
                set worst [expr {max($worst, [incphase::cx::mag [incphase::cx::sub $s11 $s22]])}]
            }
        }
        expr {$worst < 0.01}
    }
} -result {1 1 1}

test run-against-model {at tt the deck and the network model agree on range, loss and match} -body {
    set spec [incphase::spec::read_file [file join $root [dict get $sizes spec]] $limits]
    set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
    set design [dict create \
        c1     [list [dict get $sizes c1_fingers] [dict get $sizes c1_w_um] [dict get $sizes c1_l_um]] \
        c2     [list [dict get $sizes c2_fingers] [dict get $sizes c2_w_um] [dict get $sizes c2_l_um]] \
        l1_h   [dict get $sizes l1_h] \
        l2_h   [dict get $sizes l2_h] \
        cbyp_f [dict get $sizes cbyp_f] \
        hybrid [dict create form [dict get $sizes hybrid_form] scale [dict get $sizes hybrid_scale]]]
    set model [incphase::rtps::sweep $design $spec $limits $table tt]
    set deck [dict get $results tt]

    set phase 0
    set loss 0
    foreach first [dict get $deck phase_deg] second [dict get $model phase_deg] \
            lost [dict get $deck loss_db] other [dict get $model loss_db] {
        set phase [expr {max($phase, abs($first - $second))}]
        set loss [expr {max($loss, abs($lost - $other))}]
    }
    set checks [list \
        range  [expr {abs([dict get $deck phase_range_deg] - [dict get $model phase_range_deg]) < 3.0}] \
        worst  [expr {abs([dict get $deck il_worst_db] - [dict get $model il_worst_db]) < 0.5}] \
        spread [expr {abs([dict get $deck il_spread_db] - [dict get $model il_spread_db]) < 0.5}] \
        s11    [expr {abs([dict get $deck s11_worst_db] - [dict get $model s11_worst_db]) < 1.0}] \
        s22    [expr {abs([dict get $deck s22_worst_db] - [dict get $model s22_worst_db]) < 1.0}] \
        phase  [expr {$phase < 2.0}] \
        loss   [expr {$loss < 0.5}]]
    list [llength [dict get $deck phase_deg]] [llength [dict get $model phase_deg]] $checks
} -result {61 61 {range 1 worst 1 spread 1 s11 1 s22 1 phase 1 loss 1}}

cleanupTests
