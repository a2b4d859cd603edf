# ==========================================================================
# limits.test   Reader of the locked specification tables
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

test limits-corners {the locked phase shifter table has tt, ss and ff} -body {
    set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
    incphase::limits::corner_names $limits
} -result {tt ss ff}

test limits-corner-values {ss is slow, hot and at 1.08 V with rmetal 1.318} -body {
    set corner [incphase::limits::corner $limits ss]
    list [dict get $corner vdd] [dict get $corner temp] [dict get $corner params rmetal]
} -result {1.08 125 1.318}

test limits-vga {the locked VGA table reads too} -body {
    set vga [incphase::limits::read_file [file join $root signoff vga.limits.toml]]
    expr {[llength [incphase::limits::corner_names $vga]] >= 3}
} -result 1

test limits-unknown-corner {an unknown corner fails and lists the known ones} -body {
    incphase::limits::corner $limits nokit
} -returnCodes error -result {no corner 'nokit' in the limits (have: tt, ss, ff)}

test limits-garbled {a value with a unit after it fails with its line} -body {
    incphase::limits::read_file [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml:5: garbled value '1.2 V'}

test limits-no-corner {a table without corners fails} -body {
    incphase::limits::read_file [file join $cases limits_no_corner.toml]
} -returnCodes error -match glob -result {*holds no \[\[corner\]\]}

test limits-unknown-table {an unknown table array fails} -body {
    incphase::limits::read_file [file join $cases limits_unknown_table.toml]
} -returnCodes error -match glob -result {*:7: unknown table array \[\[bench\]\]}

test limits-no-vdd {a corner without vdd fails and names the key} -body {
    set partial [incphase::limits::read_file [file join $cases limits_no_vdd.toml]]
    incphase::limits::corner $partial tt
} -returnCodes error -result {corner 'tt' has no key 'vdd'}

test limits-missing {a missing file fails} -body {
    incphase::limits::read_file [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*is missing or unreadable}

test limits-spec-row {a missing specification row fails} -body {
    incphase::limits::spec $limits no_such_row
} -returnCodes error -result {no row 'no_such_row' in the limits}

# --------------------------------------------------------------------------
# Kit
# --------------------------------------------------------------------------

test limits-nokit {a table of another kit fails naming the kit} -body {
    incphase::limits::read_file [file join $cases limits_nokit.toml]
} -returnCodes error -match glob -result {limits file '*limits_nokit.toml' is for kit 'nokit', not ihp-sg13g2}

test limits-no-kit {a table that names no kit fails} -body {
    incphase::limits::read_file [file join $cases limits_no_kit.toml]
} -returnCodes error -match glob -result {limits file '*limits_no_kit.toml' names no kit}

foreach {name command} {
    report       {report hybrid}
    size         {size}
    characterise {characterise -jobs 1}
} {
    test limits-nokit-$name "$name refuses a table of another kit in one line" -body {
        set folder [scratch limits_nokit_$name]
        incphase_run {*}$command -limits [file join $cases limits_nokit.toml] \
            {*}[expr {$name eq "report" ? {} : [list -out [file join $folder out]]}]
    } -match glob -result {1 {incphase: limits file '*limits_nokit.toml' is for kit 'nokit', not ihp-sg13g2}}
}

cleanupTests
