# ==========================================================================
# spec.tcl   Phase shifter specification reader
# ==========================================================================

namespace eval incphase::spec {
    variable keys {
        f0_hz           positive
        band_hz         band
        match_band_hz   band
        step_hz         positive
        z0_ohm          positive
        phase_range_deg positive
        corners         corners
        mim_r_ohm       nonnegative
        wiring_ff       nonnegative
        hybrid_marker_space_um nonnegative
        cbyp_f          positive
        budget_phase_range_deg positive
        budget_il_worst_db   positive
        budget_il_spread_db  positive
        budget_match_db      number
        budget_settle_share  positive
        rppd_sheet_ohm       corner_table
        rppd_tc1             number
        rppd_tc2             number
    }
}

proc incphase::spec::check {path key kind value limits} {
    set where "specification '$path', key $key"
    switch -- $kind {
        number - positive - nonnegative {
            if {![string is double -strict $value]} {
                error "$where: '$value' is not a number"
            }
            if {$kind eq "positive" && $value <= 0} {
                error "$where: $value must be positive"
            }
            if {$kind eq "nonnegative" && $value < 0} {
                error "$where: $value must not be negative"
            }
        }
        band {
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value 1]]
                    || [lindex $value 0] <= 0 || [lindex $value 0] >= [lindex $value 1]} {
                error "$where: '$value' is not a rising pair of frequencies"
            }
        }
        corner_table {
            if {[llength $value] % 2 || [llength $value] == 0} {
                error "$where: '$value' is not a list of corner and value pairs"
            }
            foreach {name number} $value {
                if {$name ni {typ wcs bcs}} {
                    error "$where: unknown corner '$name' (typ, wcs or bcs)"
                }
                if {![string is double -strict $number] || $number <= 0} {
                    error "$where: '$number' for $name is not a positive number"
                }
            }
            foreach name {typ wcs bcs} {
                if {![dict exists $value $name]} {
                    error "$where: no value for $name"
                }
            }
        }
        corners {
            if {[llength $value] == 0} {
                error "$where: no corner given"
            }
            set known [incphase::limits::corner_names $limits]
            foreach corner $value {
                if {$corner ni $known} {
                    error "$where: unknown corner '$corner' (the limits have [join $known {, }])"
                }
            }
        }
    }
}

# Reads a specification file and checks every key against the limits
proc incphase::spec::read_file {path limits} {
    variable keys
    set values [incphase::limits::read_array $path spec specification]

    set spec [dict create]
    foreach {key kind} $keys {
        if {![dict exists $values $key]} {
            error "specification '$path' has no key $key"
        }
        check $path $key $kind [dict get $values $key] $limits
        dict set spec $key [dict get $values $key]
    }
    foreach key [dict keys $values] {
        if {![dict exists $keys $key]} {
            error "specification '$path' has an unknown key $key"
        }
    }
    lassign [dict get $spec band_hz] low high
    lassign [dict get $spec match_band_hz] match_low match_high
    if {$match_low < $low || $match_high > $high} {
        error "specification '$path', key match_band_hz: the match band lies outside the band"
    }
    set f0 [dict get $spec f0_hz]
    if {$f0 < $low || $f0 > $high} {
        error "specification '$path', key f0_hz: $f0 lies outside the band"
    }
    return $spec
}

# Frequency points of a band, both ends included, and a centre frequency
# added if no point equals it
proc incphase::spec::frequencies {band step {centre {}}} {
    lassign $band low high
    set count [expr {round(($high - $low) / $step)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {min($high, $low + $index * $step)}]
    }
    if {$centre ne ""} {
        set found 0
        foreach point $points {
            if {abs($point - $centre) < 1.0} {
                set found 1
            }
        }
        if {!$found} {
            lappend points [expr {double($centre)}]
        }
    }
    return $points
}

# --------------------------------------------------------------------------
# Passive corners
# --------------------------------------------------------------------------

# rppd resistance factor against typical at a corner's resistor corner
# and temperature, from the kit's sheet resistances and TC1 and TC2 at 27 degC
proc incphase::spec::rppd_factor {spec corner} {
    set sheets [dict get $spec rppd_sheet_ohm]
    set res [dict get $corner res]
    if {![dict exists $sheets $res]} {
        error "no rppd sheet resistance for resistor corner '$res' at corner [dict get $corner name]"
    }
    set rise [expr {[dict get $corner temp] - 27.0}]
    expr {[dict get $sheets $res] / double([dict get $sheets typ])
        * (1 + [dict get $spec rppd_tc1] * $rise + [dict get $spec rppd_tc2] * $rise * $rise)}
}

# cap_cmim factor of the kit's cap corner named by the locked corner
proc incphase::spec::cap_factor {corner} {
    set cap [dict get $corner cap]
    switch -- $cap {
        typ {return 1.0}
        wcs {return 1.1}
        bcs {return 0.9}
        default {error "unknown cap corner '$cap' at corner [dict get $corner name]"}
    }
}
