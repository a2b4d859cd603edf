# ==========================================================================
# load.test   Reflective load: closed form, lossy form and ngspice
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
set f0 60e9

# Printed closed form of the reference design (A New Millimeter Wave Phase
# Shifter for Phased Arrays, section 7.5.3), with C1 in series only
proc printed_form {freq l1 l2 c1 c2} {
    set w [expr {2 * 3.14159265358979 * $freq}]
    set w2 [expr {$w * $w}]
    set numerator [expr {$w2 * $l2 * $c1 * ($w2 * $l1 * $c2 - 1) + $w2 * $c2 * ($l1 - $l2) - 1}]
    list 0.0 [expr {$numerator / ($w * $c1 * ($w2 * $c2 * ($l1 + $l2) - 1))}]
}

# --------------------------------------------------------------------------
# Hand values
# --------------------------------------------------------------------------
# L1 = 150 pH, L2 = 100 pH, C1 = 60 fF, C2 = 40 fF, no shunts, 60 GHz:
# the netlist gives -j57.4 ohm and the printed form -j88.3 ohm.

test closed-hand {the closed form gives -j57.4 ohm on the plan's example} -body {
    lassign [incphase::load::closed_form 60e9 150e-12 100e-12 60e-15 0 0 40e-15] real imag
    format "%.1f %.1f" $real $imag
} -result {0.0 -57.4}

test printed-hand {the printed form gives -j88.3 ohm on the same example} -body {
    lassign [printed_form 60e9 150e-12 100e-12 60e-15 40e-15] real imag
    format "%.1f %.1f" $real $imag
} -result {0.0 -88.3}

test closed-resonance {a resonant inductive branch fails} -body {
    set w [expr {2 * 3.14159265358979 * 60e9}]
    set c2 [expr {1.0 / ($w * $w * 250e-12)}]
    incphase::load::closed_form 60e9 150e-12 100e-12 60e-15 0 0 $c2
} -returnCodes error -match glob -result {the inductive branch resonates*}

test series-rc {the series R and C of a table element give back its C and Q} -body {
    lassign [incphase::load::series_rc 30.0 2.0 60e9] c r
    set w [expr {2 * 3.14159265358979 * 60e9}]
    set y [incphase::cx::inv [list $r [expr {-1.0 / ($w * $c)}]]]
    format "%.4f %.4f" [expr {[lindex $y 1] / $w * 1e15}] [expr {[lindex $y 1] / [lindex $y 0]}]
} -result {30.0000 2.0000}

test series-rc-bad {a varactor element with no Q fails} -body {
    incphase::load::series_rc 30.0 0 60e9
} -returnCodes error -match glob -result {varactor element needs positive C and Q*}

# --------------------------------------------------------------------------
# Lossy load against the nodal solver
# --------------------------------------------------------------------------

proc state_values {c1 c2 l1 l2 voltage} {
    global table
    set imos [incphase::varactor::row $table tt imos {*}$c1 $voltage]
    set dsb [incphase::varactor::row $table tt dsb {*}$c2 $voltage]
    incphase::load::values $imos $dsb $l1 $l2 1e-12 15.0 0.055 60e9
}

test lossy-nodal {series-parallel reduction and the nodal solver agree} -body {
    set values [state_values {8 1 0.5} {8 1 0.25} 150e-12 100e-12 0.6]
    set gamma [incphase::cx::gamma [incphase::load::impedance $values 61e9] 50]
    set nodal [lindex [incphase::network::sparams [incphase::load::netlist $values] {1} 50 61e9] 0 0]
    expr {[incphase::cx::mag [incphase::cx::sub $gamma $nodal]] < 1e-9}
} -result 1

test lossless-closed {with no loss the reduction equals the closed form} -body {
    set values [dict create c1s {30e-15 0} c1a {5e-15 0} c1p {2e-15 0} c2 {40e-15 0} \
        l1 {150e-12 0} l2 {100e-12 0} cbyp {1e3 0}]
    set reduced [incphase::load::impedance $values 60e9]
    set closed [incphase::load::closed_form 60e9 150e-12 100e-12 30e-15 5e-15 2e-15 40e-15]
    expr {abs([lindex $reduced 1] - [lindex $closed 1]) < 1e-6 * abs([lindex $closed 1])}
} -result 1

# --------------------------------------------------------------------------
# Closed form against ngspice .ac
# --------------------------------------------------------------------------
# Three designs, one with L1 < L2, in every state of the tt sweep with the
# table's C1 shunts. The printed form, with C1 in series only, is run
# against ngspice on the same elements without shunts and must disagree,
# because its w^2 C2 terms have the opposite sign of the netlist's.

set designs {
    {{8 1 0.5}   {8 1 0.25}  150e-12 100e-12}
    {{8 2 0.25}  {8 1 0.5}    80e-12 120e-12}
    {{64 0.5 0.13} {8 2 0.13} 60e-12  60e-12}
}

proc ideal_states {shunts} {
    global table designs
    set states {}
    foreach design $designs {
        lassign $design c1 c2 l1 l2
        foreach point [incphase::varactor::sweep $table tt imos {*}$c1] {
            lassign $point voltage imos
            set dsb [incphase::varactor::row $table tt dsb {*}$c2 $voltage]
            set state [dict create l1 $l1 l2 $l2 \
                c1s [expr {[dict get $imos c_ff] * 1e-15}] \
                c1a [expr {$shunts ? [dict get $imos ca_ff] * 1e-15 : 0}] \
                c1p [expr {$shunts ? [dict get $imos cp_ff] * 1e-15 : 0}] \
                c2 [expr {[dict get $dsb c_ff] * 1e-15}]]
            lappend states $state
        }
    }
    return $states
}

proc run_ideal {name states} {
    global f0
    set folder [scratch $name]
    incphase::load::ideal_deck [file join $folder deck.sp] $f0 $states
    exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    incphase::load::read_ideal_log [file join $folder ngspice.log] [llength $states]
}

# Largest difference of reflection phase, in degrees
proc phase_error {states impedances formula} {
    global f0
    set worst 0
    foreach state $states simulated $impedances {
        dict with state {}
        set computed [{*}$formula $state]
        set difference [expr {[incphase::cx::deg [incphase::cx::gamma $computed 50]]
            - [incphase::cx::deg [incphase::cx::gamma $simulated 50]]}]
        set difference [expr {abs(fmod($difference + 540.0, 360.0) - 180.0)}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

test closed-ngspice {the closed form is within 1 deg of ngspice in every state} -body {
    set states [ideal_states 1]
    set impedances [run_ideal closed_ngspice $states]
    set error [phase_error $states $impedances {apply {{state} {
        dict with state {}
        incphase::load::closed_form 60e9 $l1 $l2 $c1s $c1a $c1p $c2
    }}}]
    list [llength $states] [expr {$error < 1.0}]
} -result {183 1}

test printed-ngspice {the printed form disagrees with ngspice by more than 1 deg} -body {
    set states [ideal_states 0]
    set impedances [run_ideal printed_ngspice $states]
    set closed [phase_error $states $impedances {apply {{state} {
        dict with state {}
        incphase::load::closed_form 60e9 $l1 $l2 $c1s 0 0 $c2
    }}}]
    set printed [phase_error $states $impedances {apply {{state} {
        dict with state {}
        printed_form 60e9 $l1 $l2 $c1s $c2
    }}}]
    list [expr {$closed < 1.0}] [expr {$printed > 1.0}]
} -result {1 1}

test ideal-log-garbled {a garbled impedance line fails} -body {
    set folder [scratch ideal_garbled]
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "Z 0 12.5 -3.0e1x"
    close $channel
    incphase::load::read_ideal_log [file join $folder ngspice.log] 1
} -returnCodes error -match glob -result {*garbled result line*}

test ideal-log-short {a log without every state fails} -body {
    set folder [scratch ideal_short]
    set channel [open [file join $folder ngspice.log] w]
    puts $channel "Z 0 12.5 -30.0"
    close $channel
    incphase::load::read_ideal_log [file join $folder ngspice.log] 2
} -returnCodes error -match glob -result {*no impedance for state 1}

test benchmark-runs {the load benchmark runs and prints its three timings} -body {
    set output [exec [info nameofexecutable] [file join $root tests benchmark.tcl]]
    regexp -all -line {^  (closed form|network solver|ngspice .ac run) } $output
} -result 3

cleanupTests
