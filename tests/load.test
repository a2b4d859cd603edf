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

test lossy-nodal {the load impedance and the nodal S-parameter agree} -body {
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
# Description
# --------------------------------------------------------------------------
# A garbled description is set for one test and the committed one put
# back after it.

proc with_elements {elements body} {
    set saved $incphase::load::elements
    set incphase::load::elements $elements
    try {
        uplevel 1 $body
    } finally {
        set incphase::load::elements $saved
    }
}

proc elements_with {name field value} {
    set result {}
    foreach {element kind cell nodes role} $incphase::load::elements {
        set row [list $element $kind $cell $nodes $role]
        if {$element eq $name} {
            lset row [lsearch {name kind cell nodes role} $field] $value
        }
        lappend result {*}$row
    }
    return $result
}

test description-pins {the load cell's pins and the network's node numbers} -body {
    list [incphase::load::cell_pins] [incphase::load::numbers]
} -result {{P VT VSS} {VSS 0 P 1 A 2 B 3 T 4}}

test description-network {the lossy network holds every RF part on its nodes and no tuning feed} -body {
    set values [state_values {8 1 0.5} {8 1 0.25} 150e-12 100e-12 0.6]
    lmap element [incphase::load::netlist $values] {lrange $element 0 2}
} -result {{RC 1 2} {RC 2 0} {RC 1 0} {L 2 3} {L 2 4} {RC 3 0} {C 4 0}}

test description-ideal {the lossless network shorts Cbyp, so L2 ends on ground} -body {
    set state [dict create l1 150e-12 l2 100e-12 c1s 30e-15 c1a 5e-15 c1p 0 c2 40e-15]
    lmap part [incphase::load::ideal_network $state] {lrange $part 0 3}
} -result {{C1s C P A} {C1a C A VSS} {C1p C P VSS} {L1 L A B} {L2 L A VSS} {C2 C B VSS}}

test closed-inputs {the closed form takes its arguments from the lossless network} -body {
    set state [dict create c2 40e-15 c1p 2e-15 c1a 5e-15 c1s 30e-15 l2 100e-12 l1 150e-12]
    incphase::load::closed_inputs $state
} -result {150e-12 100e-12 30e-15 5e-15 2e-15 40e-15}

test closed-inputs-extra {an element that the closed form does not cover fails} -body {
    with_elements [concat $incphase::load::elements {C3 dsb rtps_c3 {G A B VSS} rf}] {
        incphase::load::closed_inputs [dict create l1 1e-10 l2 1e-10 c1s 3e-14 c1a 0 c1p 0 c2 4e-14 c3 1e-14]
    }
} -returnCodes error -result {the closed form has no term for C3 of the load's description}

test closed-inputs-missing {a state without a value of the network fails} -body {
    incphase::load::closed_inputs [dict create l1 1e-10 l2 1e-10 c1s 3e-14 c1a 0 c2 4e-14]
} -returnCodes error -result {load state has no value c1p}

test description-unknown-node {a pin on a node that is not in the node list fails} -body {
    with_elements [elements_with L2 nodes {LA A LB TT}] {
        incphase::load::description
    }
} -returnCodes error -result {load description, element L2: pin LB on unknown node 'TT'}

test description-wrong-pins {pins that are not the kind's fail} -body {
    with_elements [elements_with C1 nodes {G A D P SUB VSS}] {
        incphase::load::netlist {}
    }
} -returnCodes error -result {load description, element C1: pins 'G D SUB', not the imos pins 'G DS SUB'}

test description-unknown-kind {an unknown kind fails} -body {
    with_elements [elements_with Cbyp kind mim] {
        incphase::load::cell_pins
    }
} -returnCodes error -result {load description, element Cbyp: unknown kind 'mim'}

test description-garbled {a row with a field missing fails} -body {
    with_elements [lrange $incphase::load::elements 0 end-1] {
        incphase::load::description
    }
} -returnCodes error -result {load description: garbled element list}

test description-restored {the committed description is back after the garbled ones} -body {
    llength [incphase::load::description]
} -result 6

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
        incphase::load::closed_form 60e9 {*}[incphase::load::closed_inputs $state]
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
