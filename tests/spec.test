# ==========================================================================
# spec.test   Specification reader and passive corners
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]

test spec-read {the phase shifter specification reads} -body {
    list [dict get $spec f0_hz] [dict get $spec match_band_hz] [dict get $spec corners]
} -result {60e9 {58e9 62e9} {tt ss ff}}

# The specification with the one change of a case
proc report_with {name} {
    global root
    incphase_run report hybrid -spec [derived [file join $root spec rtps60.tcl] $name]
}

test spec-missing-key {a missing key exits 1 and names the key} -body {
    report_with spec_no_z0.tcl
} -match glob -result {1 {incphase: specification '*spec_no_z0.tcl' has no key z0_ohm}}

test spec-garbled {a garbled value exits 1 and names the key} -body {
    report_with spec_garbled.tcl
} -match glob -result {1 {incphase: specification '*', key z0_ohm: '50 ohm' is not a number}}

test spec-unknown-corner {an unknown corner exits 1 and names the key} -body {
    report_with spec_unknown_corner.tcl
} -match glob -result {1 {incphase: specification '*', key corners: unknown corner 'nokit' *}}

test spec-unknown-key {an unknown key exits 1} -body {
    report_with spec_unknown_key.tcl
} -match glob -result {1 {incphase: specification '*' has an unknown key spiral_qq}}

test spec-match-outside {a match band past the band exits 1} -body {
    report_with spec_match_outside.tcl
} -match glob -result {1 {incphase: specification '*', key match_band_hz: the match band lies outside the band}}

test spec-band-falling {a band given high to low exits 1} -body {
    report_with spec_band_falling.tcl
} -match glob -result {1 {incphase: specification '*', key band_hz: '64e9 57e9' is not a rising pair*}}

test spec-missing-file {a missing specification exits 1} -body {
    incphase_run report hybrid -spec [file join $cases no_such.tcl]
} -match glob -result {1 {incphase: specification '*no_such.tcl' is missing}}

test spec-frequencies {the match band in 0.5 GHz steps has 9 points, both ends in} -body {
    set points [incphase::spec::frequencies {58e9 62e9} 0.5e9]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {9 58000000000.0 62000000000.0}

# --------------------------------------------------------------------------
# Passive corners
# --------------------------------------------------------------------------

# cap_cmim factors against the kit's corner file
proc kit_cap_factor {cap} {
    global env
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerCAP.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp ".LIB cap_$cap\n(.*?).ENDL cap_$cap" $text -> section]
            || ![regexp {cap_cpara\s*=\s*([0-9.]+)} $section -> factor]} {
        error "cap_cpara of cap_$cap not found in $path"
    }
    return $factor
}

test cap-factors-kit {the cap factors equal cap_cpara of the kit's corners} -body {
    lmap name {tt ss ff} {
        set corner [incphase::limits::corner $limits $name]
        expr {[incphase::spec::cap_factor $corner] == [kit_cap_factor [dict get $corner cap]]}
    }
} -result {1 1 1}

test mim-r-kit {the MIM series resistance equals the kit's cap_cmim model} -body {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models capacitors_mod.lib]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp {\.subckt cap_cmim .*?\nR1 PLUS 1 r=([0-9.]+)m} $text -> milliohm
    expr {[dict get $spec mim_r_ohm] == $milliohm / 1000.0}
} -result 1

test cap-factor-unknown {an unknown cap corner fails} -body {
    incphase::spec::cap_factor {name tt cap max}
} -returnCodes error -result {unknown cap corner 'max' at corner tt}

cleanupTests
