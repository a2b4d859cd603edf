# ==========================================================================
# prelayout.tcl   Pre-layout S-parameter check of the phase shifter
# ==========================================================================

namespace eval incphase::prelayout {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Sweep
    variable band      {58e9 62e9}
    variable step_hz   0.5e9
    variable step_v    0.02
    variable corners   {tt ss ff}

}

# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

proc incphase::prelayout::frequencies {} {
    variable band
    variable step_hz
    lassign $band low high
    set count [expr {round(($high - $low) / $step_hz)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {$low + $index * $step_hz}]
    }
    return $points
}

proc incphase::prelayout::write_deck {template path sizes corner netlists voltages} {
    variable root
    if {![file readable $template]} {
        error "deck template '$template' is missing"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set name [dict get $corner name]
    set points [frequencies]
    set map [list \
        @PROCESS@  [dict get $corner process] \
        @CAP@      [dict get $corner cap] \
        @RES@      [dict get $corner res] \
        @TEMP@     [dict get $corner temp] \
        @RMETAL@   [expr {[dict exists $corner params rmetal] ? [dict get $corner params rmetal] : 1.0}] \
        @MODEL@    [file normalize [file join $root models spiral.lib]] \
        @Z0@       [dict get $sizes z0_ohm] \
        @SPIRALS@  [file normalize [file join $netlists prelayout_spirals.spice]] \
        @LOAD@     [file normalize [file join $netlists rtps_load.spice]] \
        @RTPS@     [file normalize [file join $netlists rtps.spice]] \
        @VOLTAGES@ $voltages \
        @POINTS@   [llength $points] \
        @START@    [lindex $points 0] \
        @STOP@     [lindex $points end]]
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text missing]} {
        error "deck template '$template' has an unknown field $missing"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# --------------------------------------------------------------------------
# Output parser
# --------------------------------------------------------------------------
# Reads the SP lines of one run. Every SP line must parse, every state
# and frequency must appear exactly once, and the log must hold no ngspice
# error. Returns one dict per state, in the order of voltages, holding the
# voltage and, for each frequency, {S11 S21 S22} as complex numbers.

proc incphase::prelayout::parse_log {path voltages frequencies} {
    set found [dict create]
    foreach entry [incphase::characterise::result_lines $path SP 9] {
        lassign $entry number words
        lassign $words - voltage freq s11r s11i s21r s21i s22r s22i
        set voltage [format %.3f $voltage]
        if {$voltage ni $voltages} {
            error "$path:$number: tuning voltage $voltage V is not a state of the sweep"
        }
        set point ""
        foreach expected $frequencies {
            if {abs($freq - $expected) <= 1e-6 * $expected} {
                set point $expected
            }
        }
        if {$point eq ""} {
            error "$path:$number: frequency $freq Hz is not a point of the sweep"
        }
        set key [list $voltage $point]
        if {[dict exists $found $key]} {
            error "$path:$number: result at $voltage V and $freq Hz printed twice"
        }
        dict set found $key [list [list $s11r $s11i] [list $s21r $s21i] [list $s22r $s22i]]
    }

    set states {}
    foreach voltage $voltages {
        set state [dict create voltage $voltage]
        foreach point $frequencies {
            set key [list $voltage $point]
            if {![dict exists $found $key]} {
                error "$path: no figure at $voltage V and [format %g [expr {$point / 1e9}]] GHz"
            }
            dict set state points $point [dict get $found $key]
        }
        lappend states $state
    }
    return $states
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

proc incphase::prelayout::greatest {values} {
    if {[llength $values] == 0} {
        error "no value to take the greatest of"
    }
    tcl::mathfunc::max {*}$values
}

proc incphase::prelayout::least {values} {
    if {[llength $values] == 0} {
        error "no value to take the least of"
    }
    tcl::mathfunc::min {*}$values
}

# Figures of one corner from the parsed states: S21 phase and loss at f0
# in every state, and the worst S11 and S22 over every state and frequency
proc incphase::prelayout::figures {states f0} {
    set phases {}
    set losses {}
    set s11 {}
    set s22 {}
    foreach state $states {
        set centre ""
        dict for {freq values} [dict get $state points] {
            lassign $values r11 r21 r22
            lappend s11 [incphase::cx::db $r11]
            lappend s22 [incphase::cx::db $r22]
            if {abs($freq - $f0) < 1.0} {
                set centre $r21
            }
        }
        if {$centre eq ""} {
            error "no figure at f0 = $f0 Hz in the state at [dict get $state voltage] V"
        }
        lappend phases [incphase::cx::deg $centre]
        lappend losses [expr {-[incphase::cx::db $centre]}]
    }
    set worst [greatest $losses]
    dict create \
        voltages        [lmap state $states {dict get $state voltage}] \
        phase_deg       $phases \
        loss_db         $losses \
        phase_range_deg [incphase::rtps::phase_range $phases] \
        reversals       [incphase::rtps::reversals $phases] \
        il_worst_db     $worst \
        il_spread_db    [expr {$worst - [least $losses]}] \
        s11_worst_db    [greatest $s11] \
        s22_worst_db    [greatest $s22]
}

# --------------------------------------------------------------------------
# Judgement and table
# --------------------------------------------------------------------------

# Bound of a locked row: {min|max value}
proc incphase::prelayout::bound {entry} {
    foreach sense {min max} {
        if {[dict exists $entry $sense]} {
            return [list $sense [dict get $entry $sense]]
        }
    }
    error "limit row '[dict get $entry name]' has neither min nor max"
}

proc incphase::prelayout::met {figure sense limit} {
    if {$sense eq "min"} {
        return [expr {$figure >= $limit}]
    }
    expr {$figure <= $limit}
}

proc incphase::prelayout::figure_text {figure name} {
    switch -- $name {
        phase_range_deg {format %.1f $figure}
        reversals       {format %d $figure}
        settle_ns       {format %.1f $figure}
        default         {format %.2f $figure}
    }
}

# Table lines and the misses, from the figures of each corner. A row
# without its figure cannot be judged, so it counts as a miss.
proc incphase::prelayout::table {results limits} {
    set names [dict keys $results]
    set line [format "%-12s %-14s" row limit]
    foreach name $names {
        append line [format " %-15s" $name]
    }
    set lines [list [string trimright $line]]
    set misses {}
    foreach {row figure} [incphase::limits::rtps_rows] {
        set entry [incphase::limits::spec $limits $row]
        lassign [bound $entry] sense limit
        set unit [dict get $entry unit]
        set line [format "%-12s %-14s" $row "$sense $limit $unit"]
        foreach name $names {
            set figures [dict get $results $name]
            if {![dict exists $figures $figure]} {
                lappend misses "$row at $name, not estimated"
                append line [format " %-15s" "no figure miss"]
                continue
            }
            set value [dict get $figures $figure]
            set text [figure_text $value $figure]
            if {![met $value $sense $limit]} {
                lappend misses "$row at $name, $text $unit against $sense $limit $unit"
                append text " miss"
            }
            append line [format " %-15s" $text]
        }
        lappend lines [string trimright $line]
    }
    list $lines $misses
}

# --------------------------------------------------------------------------
# Whole check
# --------------------------------------------------------------------------
# Runs one deck per corner on the netlists that writers::write_all put in
# outdir/netlists, prints the table and writes it to
# outdir/report/prelayout.txt. An older report is deleted first, so that
# a failed run leaves none. names picks the corners, tt, ss and ff unless
# given. Returns the figures of each corner.

proc incphase::prelayout::run {sizes limits outdir jobs {names {}}} {
    variable root
    variable corners
    variable step_v
    if {$names eq ""} {
        set names $corners
    }
    set report [file join $outdir report prelayout.txt]
    file delete $report
    set netlists [file join $outdir netlists]
    foreach file {rtps.spice rtps_load.spice prelayout_spirals.spice} {
        if {![file readable [file join $netlists $file]]} {
            error "netlist '[file join $netlists $file]' is missing"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit is missing at '$spiceinit'"
    }
    set f0 [dict get $sizes f0_hz]
    set frequencies [frequencies]
    if {[lsearch -exact -real $frequencies $f0] < 0} {
        error "f0 = $f0 Hz is not a point of the sweep ([join $frequencies {, }])"
    }

    # Decks
    set runs [file join $outdir prelayout]
    file delete -force $runs
    set folders {}
    set plan {}
    foreach name $names {
        set corner [incphase::limits::corner $limits $name]
        foreach key {cap res} {
            if {![dict exists $corner $key]} {
                error "corner '$name' has no key '$key'"
            }
        }
        set voltages [incphase::characterise::voltages [dict get $corner vdd] $step_v]
        set folder [file join $runs $name]
        file mkdir $folder
        file copy -force $spiceinit $folder
        write_deck [file join $root benches prelayout sparam.sp] [file join $folder deck.sp] \
            $sizes $corner $netlists $voltages
        lappend folders $folder
        lappend plan $name $folder $voltages
    }

    # Runs
    set start [clock milliseconds]
    set status [incphase::characterise::run_jobs $folders $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # Figures
    set results [dict create]
    foreach {name folder voltages} $plan {
        set log [file join $folder ngspice.log]
        if {[dict get $status $folder] != 0} {
            error "ngspice failed in '$folder' (exit [dict get $status $folder]), see $log"
        }
        set figures [figures [parse_log $log $voltages $frequencies] $f0]
        if {[dict exists $sizes settle_ns]} {
            dict set figures settle_ns [dict get $sizes settle_ns]
        }
        dict set results $name $figures
    }

    # Table
    lassign [table $results $limits] lines misses
    set title [format "Pre-layout S-parameters of rtps, kit devices and the spiral model, %g GHz, match band %g-%g GHz" \
        [expr {$f0 / 1e9}] [expr {[lindex $frequencies 0] / 1e9}] [expr {[lindex $frequencies end] / 1e9}]]
    set text [list $title "" {*}$lines ""]
    if {![dict exists $sizes settle_ns]} {
        lappend text "Settling is not estimated, because the sizes file has no settle_ns."
    } else {
        lappend text "Settling is the sizer's estimate from the sizes file, not simulated here."
    }
    if {[llength $misses] == 0} {
        lappend text "No misses."
    }
    foreach miss $misses {
        lappend text "Miss: $miss"
    }
    set count [llength $folders]
    lappend text [format "ngspice: %d corner %s in %.1f s, at most %d at once" $count \
        [expr {$count == 1 ? "run" : "runs"}] $seconds $jobs]

    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel "# prelayout.txt   Pre-layout check of the phase shifter"
    puts $channel "# Written by incphase prelayout from [file join [file tail [file dirname $netlists]] [file tail $netlists]] and the sizes for [dict get $sizes spec]."
    puts $channel ""
    puts $channel [join $text \n]
    close $channel
    puts [join $text \n]
    return $results
}
