# ==========================================================================
# characterise.test   Varactor decks, output parser and reference check
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set pi 3.14159265358979

# --------------------------------------------------------------------------
# Output parser
# --------------------------------------------------------------------------

test parser-good {a complete run gives every size and voltage} -body {
    set result [incphase::characterise::parse_log [file join $cases log_good.log] \
        dsb 1 {0.000 0.020}]
    list [dict size $result] [dict get $result {1 0.020}]
} -result {4 {1.3e-06 8.4e-06}}

test parser-garbled {a result line with a field too many fails} -body {
    incphase::characterise::parse_log [file join $cases log_garbled.log] dsb 0 {0.000 0.020}
} -returnCodes error -match glob -result {*log_garbled.log:3: garbled result line*}

test parser-number {a word in place of a number fails} -body {
    incphase::characterise::parse_log [file join $cases log_number.log] dsb 0 {0.000}
} -returnCodes error -match glob -result {*:2: garbled number 'nan-ish'*}

test parser-no-figure {a run that printed no figure fails} -body {
    incphase::characterise::parse_log [file join $cases log_no_figure.log] dsb 0 {0.000}
} -returnCodes error -match glob -result {*no figure for size 0 at 0.000 V}

test parser-error-line {an ngspice error fails even with figures} -body {
    incphase::characterise::parse_log [file join $cases log_error.log] dsb 0 {0.000}
} -returnCodes error -match glob -result {*:2: ngspice reported 'Error: unknown subckt*}

test parser-twice {a figure printed twice fails} -body {
    incphase::characterise::parse_log [file join $cases log_twice.log] dsb 0 {0.000}
} -returnCodes error -match glob -result {*printed twice}

test parser-index {a size index past the deck fails} -body {
    incphase::characterise::parse_log [file join $cases log_index.log] dsb 1 {0.000}
} -returnCodes error -match glob -result {*size index 2 outside 0..1}

test parser-imos-half {an IMOS run without its port 2 lines fails} -body {
    incphase::characterise::parse_log [file join $cases log_imos_half.log] imos 0 {0.000}
} -returnCodes error -match glob -result {*no figure for size 0 at 0.000 V}

test parser-missing {a missing log fails} -body {
    incphase::characterise::parse_log [file join $cases no_such.log] dsb 0 {0.000}
} -returnCodes error -match glob -result {*is missing}

# --------------------------------------------------------------------------
# Command exit status with ngspice replaced by a fixed log
# --------------------------------------------------------------------------

proc characterise_with_log {log} {
    global cases env
    set saved_path $env(PATH)
    set env(PATH) [file join $cases fake_ngspice]:$env(PATH)
    set env(FAKE_NGSPICE_LOG) $log
    set folder [scratch characterise_fake]
    set result [incphase_run characterise -jobs 2 -out [file join $folder table.csv]]
    set env(PATH) $saved_path
    unset env(FAKE_NGSPICE_LOG)
    return $result
}

test command-garbled {characterise exits 1 on a garbled line} -body {
    characterise_with_log [file join $cases log_garbled.log]
} -match glob -result {1 {incphase: *garbled result line*}}

test command-no-figure {characterise exits 1 when ngspice printed no figure} -body {
    characterise_with_log [file join $cases log_no_figure.log]
} -match glob -result {1 {incphase: *no figure for size 0 at 0.000 V}}

test command-usage {characterise exits 2 on an unknown option and names it} -body {
    incphase_run characterise -threads 3
} -match glob -result {2 {incphase: characterise: unknown option '-threads'
usage: incphase characterise *}}

# The PATH is an empty folder, so no ngspice can be found on it
test command-no-ngspice {characterise says so when ngspice is not on PATH} -body {
    set saved_path $env(PATH)
    set env(PATH) [scratch characterise_no_ngspice_path]
    set folder [scratch characterise_no_ngspice]
    incphase_run characterise -jobs 1 -out [file join $folder table.csv]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {incphase: ngspice was not found on PATH}}

# --------------------------------------------------------------------------
# Q sense
# --------------------------------------------------------------------------
# The reference RC of every deck goes through the same arithmetic as the
# varactors, so a swap of Re and Im of Y is caught once for all rows.

proc reference_admittance {} {
    global pi
    set reactance [expr {-1.0 / (2 * $pi * 60e9 * 20e-15)}]
    set magnitude [expr {100.0 ** 2 + $reactance ** 2}]
    list [expr {100.0 / $magnitude}] [expr {-$reactance / $magnitude}]
}

set grid [incphase::characterise::load_grid [file join $root characterise grid.tcl]]

# 100 ohm in series with 20 fF at 60 GHz: Q = 1/(w R C) = 1.3263, and the
# parallel-equivalent C = Im(Y)/w = 20 fF / (1 + 1/Q^2) = 12.751 fF.
test reference-hand {the reference RC gives the hand C and Q} -body {
    lassign [incphase::characterise::reference_figures 100 20e-15 60e9] c q
    format "%.3f %.4f" $c $q
} -result {12.751 1.3263}

test reference-pass {the straight admittance passes the reference check} -body {
    incphase::characterise::check_reference dsb [reference_admittance] $grid here
} -result {}

test reference-swapped {Re and Im of Y swapped fail the reference check} -body {
    lassign [reference_admittance] real imag
    incphase::characterise::check_reference dsb [list $imag $real] $grid here
} -returnCodes error -match glob -result {here: reference RC gives C = *}

test reference-imos-sign {an IMOS Y12 of the wrong sign fails the reference check} -body {
    lassign [reference_admittance] real imag
    incphase::characterise::check_reference imos [list 0 0 0 0 $real $imag 0 0] $grid here
} -returnCodes error -match glob -result {here: reference RC gives C = *}

test reference-swapped-run {a run whose log has Re and Im swapped fails} -body {
    set log [file join $root build characterise run tt_dsb ngspice.log]
    set folder [scratch swapped_log]
    set swapped [file join $folder ngspice.log]
    set in [open $log r]
    set out [open $swapped w]
    foreach line [split [read $in] \n] {
        if {[regexp {^ROW (\S+) (\S+) (\S+) (\S+)$} $line -> index voltage real imag]} {
            set line "ROW $index $voltage $imag $real"
        }
        puts $out $line
    }
    close $in
    close $out
    characterise_with_log $swapped
} -match glob -result {1 {incphase: tt dsb reference at 0.000 V: reference RC gives C = *}}

test figures-zero-conductance {a lossless element has no Q and fails} -body {
    incphase::characterise::element 0 1e-3 60e9 here
} -returnCodes error -result {here: zero conductance, Q is undefined}

# --------------------------------------------------------------------------
# Grid and sweep
# --------------------------------------------------------------------------

test voltages-tt {0 V to 1.2 V in 20 mV steps has 61 points} -body {
    set points [incphase::characterise::voltages 1.2 0.02]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {61 0.000 1.200}

test voltages-not-whole {a vdd that is no whole number of steps fails} -body {
    incphase::characterise::voltages 1.21 0.02
} -returnCodes error -result {vdd 1.21 is not a whole number of 0.02 V steps}

test voltages-negative {a vdd of zero fails} -body {
    incphase::characterise::voltages 0 0.02
} -returnCodes error -match glob -result {tuning range needs a positive vdd*}

test grid-missing-key {a grid without its step fails and names the key} -body {
    incphase::characterise::load_grid [file join $cases grid_no_step.tcl]
} -returnCodes error -match glob -result {*has no grid(step_v)}

test grid-span {the grid spans about 2 fF to 200 fF at 0 V and vdd} -body {
    set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
    set least Inf
    set greatest 0
    dict for {key figures} $table {
        set c [dict get $figures c_ff]
        if {[lindex $key 1] eq "dsb"} {
            set least [expr {min($least, $c)}]
            set greatest [expr {max($greatest, $c)}]
        }
    }
    list [expr {$least <= 2.0}] [expr {$greatest >= 200.0}]
} -result {1 1}

test diffusion-one {one finger has the end diffusion on both sides} -body {
    lmap value [incphase::characterise::finger_diffusion 1 1.0 0.34 0.38] {format %.3f $value}
} -result {0.340 0.340 2.680 2.680}

test diffusion-two {two fingers share one drain between two end sources} -body {
    lmap value [incphase::characterise::finger_diffusion 2 1.0 0.34 0.38] {format %.3f $value}
} -result {0.340 0.190 2.680 1.380}

test deck-unknown-connection {an unknown connection fails} -body {
    incphase::characterise::instance_lines dsbx {{1 1 0.5}} $grid
} -returnCodes error -match glob -result {unknown varactor connection 'dsbx'*}

test deck-one-finger-each {every instance is one RF finger} -body {
    set lines [split [incphase::characterise::instance_lines imos {{8 1 0.5}} $grid] \n]
    regexp -inline {ng=\S+ rfmode=\S+} [lindex $lines 2]
} -result {{ng=1 rfmode=1}}

cleanupTests
