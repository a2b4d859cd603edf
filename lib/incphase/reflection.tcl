# ==========================================================================
# reflection.tcl   Reflection figures of the reflective load
# ==========================================================================

namespace eval incphase::reflection {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Tuning step of the load bench and of the sparam bench
    variable step_v 0.02

    # Pre-layout runs
    variable corners {tt ss ff}
    variable deck    benches/load.sp
}

# --------------------------------------------------------------------------
# States and figures
# --------------------------------------------------------------------------

proc incphase::reflection::voltages {vdd} {
    variable step_v
    incphase::characterise::voltages $vdd $step_v
}

# Figures of one sweep from the reflection coefficient {re im} of each
# state, in the order of the tuning voltages. The phase is unwrapped and
# its reversals counted as the sizer does for S21.
proc incphase::reflection::figures {gammas} {
    if {[llength $gammas] < 2} {
        error "a reflection sweep needs at least two states, not [llength $gammas]"
    }
    set phases {}
    set losses {}
    foreach gamma $gammas {
        set magnitude [incphase::cx::mag $gamma]
        if {!($magnitude > 0)} {
            error "a state with no reflection (Gamma = [join $gamma {, }]) has no return loss"
        }
        lappend phases [incphase::cx::deg $gamma]
        lappend losses [expr {-20 * log10($magnitude)}]
    }
    set worst [tcl::mathfunc::max {*}$losses]
    set best [tcl::mathfunc::min {*}$losses]
    dict create \
        phase_range_deg [incphase::rtps::phase_range $phases] \
        rl_worst_db     $worst \
        rl_best_db      $best \
        rl_spread_db    [expr {$worst - $best}] \
        phase_reversals [incphase::rtps::reversals $phases] \
        phase_deg       $phases \
        rl_db           $losses
}

# The figures as the bench prints them, one "name = number" a line
proc incphase::reflection::lines {figures} {
    set result {}
    foreach {name form} {
        phase_range_deg %.4f
        rl_worst_db     %.4f
        rl_best_db      %.4f
        rl_spread_db    %.4f
        phase_reversals %d
    } {
        lappend result [format "%s = $form" $name [dict get $figures $name]]
    }
    return $result
}

# --------------------------------------------------------------------------
# Log of the bench
# --------------------------------------------------------------------------
# Reads the GAMMA lines of one run of the load bench. Every GAMMA line must
# parse, every state must appear exactly once, and the log must hold no
# ngspice error. Returns the reflection coefficients in the order of
# voltages.

proc incphase::reflection::parse_log {path voltages} {
    set found [dict create]
    foreach entry [incphase::characterise::result_lines $path GAMMA 4] {
        lassign $entry number words
        lassign $words - voltage real imag
        set state ""
        foreach expected $voltages {
            if {abs($voltage - $expected) < 1e-6} {
                set state $expected
            }
        }
        if {$state eq ""} {
            error "$path:$number: tuning voltage $voltage V is not a state of the sweep"
        }
        if {[dict exists $found $state]} {
            error "$path:$number: state at $state V printed twice"
        }
        dict set found $state [list [expr {double($real)}] [expr {double($imag)}]]
    }
    if {[dict size $found] == 0} {
        error "$path: no GAMMA line, so the bench printed no figure"
    }
    lmap voltage $voltages {
        if {![dict exists $found $voltage]} {
            error "$path: no reflection at $voltage V"
        }
        dict get $found $voltage
    }
}

# Figures of the run whose log is folder/run.log, at a corner of the
# given vdd: the post script of the load bench
proc incphase::reflection::post {folder vdd} {
    figures [parse_log [file join $folder run.log] [voltages $vdd]]
}

# --------------------------------------------------------------------------
# Pre-layout runs
# --------------------------------------------------------------------------
# The bench on the pre-layout load, with the kit's models at each corner,
# beside the sizer's model of the same load. The copy of the pre-layout
# netlist written here also holds the two pre-layout spirals, so that it
# serves as a stand-in schematic of rtps_load.

proc incphase::reflection::stand_in {netlists path} {
    set load [file join $netlists rtps_load.spice]
    set spirals [file join $netlists prelayout_spirals.spice]
    foreach file [list $load $spirals] {
        if {![file readable $file]} {
            error "netlist '$file' is missing"
        }
    }
    set channel [open $load r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt rtps_load P VT VSS$} $text]} {
        error "netlist '$load' has no '.subckt rtps_load P VT VSS' line"
    }
    set channel [open $spirals r]
    set spiral_text [read $channel]
    close $channel
    set parts {}
    foreach name {rtps_spiral_l1 rtps_spiral_l2} {
        set part {}
        set inside 0
        foreach line [split $spiral_text \n] {
            if {[string match ".subckt $name *" $line]} {
                set inside 1
            }
            if {$inside} {
                lappend part $line
            }
            if {$inside && $line eq ".ends $name"} {
                break
            }
        }
        if {[lindex $part end] ne ".ends $name"} {
            error "netlist '$spirals' has no whole subcircuit $name"
        }
        lappend parts [join $part \n]
    }

    set lines [list \
        "* ==========================================================================" \
        "* [file tail $path]   Pre-layout stand-in of rtps_load with its tuning port VT" \
        "* ==========================================================================" \
        "* Written by incphase::reflection::stand_in from $load and $spirals." \
        "" [string trimright $text] "" [join $parts "\n\n"] ""]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# The bench with one corner's models, temperature, vdd and rmetal put in
# before its .end, so that they replace its own defaults
proc incphase::reflection::write_deck {path corner includes} {
    variable root
    variable deck
    set template [file join $root $deck]
    if {![file readable $template]} {
        error "load bench '$template' is missing"
    }
    set channel [open $template r]
    set text [string trimright [read $channel]]
    close $channel
    if {![regexp {\n\.end$} $text]} {
        error "load bench '$template' does not end with .end"
    }
    set text [string range $text 0 end-4]
    set rmetal [expr {[dict exists $corner params rmetal] ? [dict get $corner params rmetal] : 1.0}]
    lappend lines \
        "* Corner [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".param vdd = [dict get $corner vdd]" \
        ".param rmetal = $rmetal"
    foreach file $includes {
        lappend lines ".include \"[file normalize $file]\""
    }
    set channel [open $path w]
    puts $channel $text
    puts $channel [join $lines \n]
    puts $channel "\n.end"
    close $channel
}

# The sizer's candidate of a sizes file
proc incphase::reflection::candidate {sizes} {
    dict create \
        c1 [list [dict get $sizes c1_fingers] [dict get $sizes c1_w_um] [dict get $sizes c1_l_um]] \
        c2 [list [dict get $sizes c2_fingers] [dict get $sizes c2_w_um] [dict get $sizes c2_l_um]] \
        l1 [dict get $sizes l1_h] \
        l2 [dict get $sizes l2_h]
}

# Runs the bench at each corner on the stand-in in outdir/loadbench and
# compares it with the sizer's model. Writes outdir/report/loadbench.txt
# and returns a dict of corner to {bench FIGURES model FIGURES}.
proc incphase::reflection::run {sizes limits outdir jobs {names {}}} {
    variable root
    variable corners
    if {$names eq ""} {
        set names $corners
    }
    set report [file join $outdir report loadbench.txt]
    file delete $report
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit is missing at '$spiceinit'"
    }
    set runs [file join $outdir loadbench]
    file delete -force $runs
    set load [stand_in [file join $outdir netlists] [file join $runs rtps_load.spice]]
    set model [file join $root models spiral.lib]

    # Decks
    set folders {}
    foreach name $names {
        set corner [incphase::limits::corner $limits $name]
        set folder [file join $runs $name]
        file mkdir $folder
        file copy -force $spiceinit $folder
        write_deck [file join $folder deck.sp] $corner [list $model $load]
        lappend folders $folder
    }

    # Runs
    set start [clock milliseconds]
    set status [incphase::characterise::run_jobs $folders $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Figures of the bench and of the sizer's model
    set spec [incphase::spec::read_file [file join $root [dict get $sizes spec]] $limits]
    set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
    set index [incphase::varactor::index $table]
    set results [dict create]
    foreach name $names folder $folders {
        set log [file join $folder ngspice.log]
        if {[dict get $status $folder] != 0} {
            error "ngspice failed in '$folder' (exit [dict get $status $folder]), see $log"
        }
        set vdd [dict get [incphase::limits::corner $limits $name] vdd]
        set bench [figures [parse_log $log [voltages $vdd]]]
        set sized [incphase::sizer::load_alone [candidate $sizes] $spec $limits $index $name]
        dict set results $name [dict create bench $bench model $sized]
    }

    # Table
    set text [list "Reflection of rtps_load at [format %g [expr {[dict get $sizes f0_hz] / 1e9}]] GHz, 0 V to vdd in 20 mV steps, z0 [dict get $sizes z0_ohm] ohm" ""]
    lappend text [format "%-6s %-22s %10s %10s %10s" corner figure bench model difference]
    dict for {name result} $results {
        foreach {figure form} {phase_range_deg %.2f rl_worst_db %.3f rl_best_db %.3f rl_spread_db %.3f phase_reversals %.0f} {
            set first [dict get $result bench $figure]
            set second [dict get $result model $figure]
            lappend text [format "%-6s %-22s %10s %10s %10s" $name $figure [format $form $first] \
                [format $form $second] [format $form [expr {$first - $second}]]]
        }
    }
    lappend text "" "bench: benches/load.sp on the pre-layout stand-in with the kit's models and models/spiral.lib" \
        "model: incphase::sizer::load_alone on the varactor and spiral tables" \
        [format "ngspice: %d corner %s in %.1f s, at most %d at once" [llength $folders] \
            [expr {[llength $folders] == 1 ? "run" : "runs"}] $seconds $jobs]
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel "# loadbench.txt   Load bench on the pre-layout load against the sizer's model"
    puts $channel "# Written by incphase loadbench from [file join [file tail $outdir] netlists] and the sizes for [dict get $sizes spec]."
    puts $channel ""
    puts $channel [join $text \n]
    close $channel
    puts [join $text \n]
    return $results
}
