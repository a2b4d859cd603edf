# ==========================================================================
# varactor.test   Varactor table reader, look-ups and physical checks
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set committed [file join $root characterise varactor_table.csv]
set table [incphase::varactor::read_table $committed]
set pi 3.14159265358979

# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

test table-corners {the committed table has the three locked corners} -body {
    incphase::varactor::corners $table
} -result {ff ss tt}

test table-vdd {each corner sweeps from 0 V to its own vdd} -body {
    lmap corner {tt ss ff} {
        set points [incphase::varactor::sweep $table $corner dsb 8 1 0.5]
        list [lindex $points 0 0] [lindex $points end 0] [llength $points]
    }
} -result {{0.000 1.200 61} {0.000 1.080 55} {0.000 1.320 67}}

test table-garbled {a word in a number column fails with its line} -body {
    incphase::varactor::read_table [file join $cases table_garbled.csv]
} -returnCodes error -match glob -result {*table_garbled.csv:3: garbled q 'high'}

test table-short-imos {an IMOS row without its shunts fails} -body {
    incphase::varactor::read_table [file join $cases table_short_imos.csv]
} -returnCodes error -match glob -result {*:3: garbled ca_ff ''}

test table-header {a header in another column order fails} -body {
    incphase::varactor::read_table [file join $cases table_bad_header.csv]
} -returnCodes error -match glob -result {*:2: header is not *}

test table-twice {one row given twice in another spelling fails} -body {
    incphase::varactor::read_table [file join $cases table_twice.csv]
} -returnCodes error -match glob -result {*:4: row '*' given twice}

test table-nan {nan in a figure fails with the file, the line and the field} -body {
    incphase::varactor::read_table [file join $cases table_nan.csv]
} -returnCodes error -match glob -result {*table_nan.csv:4: c_ff 'nan' is not a finite decimal number}

test table-inf {inf in a figure fails with the file, the line and the field} -body {
    incphase::varactor::read_table [file join $cases table_inf.csv]
} -returnCodes error -match glob -result {*table_inf.csv:3: qp 'inf' is not a finite decimal number}

test table-no-ss-imos {a corner without the IMOS rows of the others fails} -body {
    incphase::varactor::read_table [file join $cases table_no_ss_imos.csv]
} -returnCodes error -match glob -result {varactor table '*table_no_ss_imos.csv' has no imos rows at corner ss}

test table-missing {a missing table fails} -body {
    incphase::varactor::read_table [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*is missing}

test table-round-trip {rows written and read back keep their figures} -body {
    set path [file join [scratch round_trip] table.csv]
    incphase::varactor::write_table $path {
        {tt imos 8 1 0.5 0.000 11.893 3.1 1.2045 2.5 4.4 9.0}
        {tt dsb 8 1 0.5 0.000 13.097 3.2}
    }
    set back [incphase::varactor::read_table $path]
    list [incphase::varactor::row $back tt imos 8 1 0.5 0] \
        [incphase::varactor::row $back tt dsb 8 1.0 0.50 0.0]
} -result {{c_ff 11.893 q 3.1 ca_ff 1.2045 qa 2.5 cp_ff 4.4 qp 9} {c_ff 13.097 q 3.2}}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

test command-no-corner {a table without the corner asked for exits 1} -body {
    incphase_run varactor -corner ss -conn dsb -fingers 8 -w 1 -l 0.5 -vt 0 \
        -table [file join $cases table_tt_only.csv]
} -result {1 {incphase: varactor table has no corner 'ss' (have: tt)}}

test command-no-size {a size outside the table exits 1 and gives the table's range} -body {
    incphase_run varactor -corner tt -conn dsb -fingers 4 -w 1 -l 0.5 -vt 0 \
        -table [file join $cases table_tt_only.csv]
} -result {1 {incphase: cannot interpolate dsb 4 x 1/0.5 um at corner tt: fingers 4 is outside the table (8 to 8)}}

test command-nan {a table with nan exits 1 naming the file, the line and the field} -body {
    incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1 -l 0.5 -vt 0.02 \
        -table [file join $cases table_nan.csv]
} -match glob -result {1 {incphase: *table_nan.csv:4: c_ff 'nan' is not a finite decimal number}}

test command-inf {a table with inf exits 1 naming the file, the line and the field} -body {
    incphase_run varactor -corner tt -conn imos -fingers 8 -w 1 -l 0.5 -vt 0 \
        -table [file join $cases table_inf.csv]
} -match glob -result {1 {incphase: *table_inf.csv:3: qp 'inf' is not a finite decimal number}}

test command-garbled-table {a garbled table exits 1} -body {
    incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1 -l 0.5 \
        -table [file join $cases table_garbled.csv]
} -match glob -result {1 {incphase: *garbled q 'high'}}

test command-row {one row prints its figures} -body {
    incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1 -l 0.5 -vt 0.02 \
        -table [file join $cases table_tt_only.csv]
} -result "0 {c_ff     13\nq        3.4}"

# The sizer's C1 of 32 fingers lies between the table's 8 and 64
test command-interpolated {a size between the table's rows gives the sizer's figures to five digits} -body {
    lassign [incphase_run varactor -corner tt -conn imos -fingers 32 -w 1 -l 1 -vt 0.61] code output
    set model [incphase::varactor::model [incphase::varactor::index $table] tt imos 32 1 1 0.61]
    set printed [dict create {*}[regexp -all -inline {\S+} $output]]
    list $code [lsort [dict keys $printed]] \
        [lmap name {c_ff q ca_ff qa cp_ff qp} {
            expr {[dict get $printed $name] eq [format %.5g [dict get $model $name]]}
        }]
} -result {0 {c_ff ca_ff cp_ff q qa qp} {1 1 1 1 1 1}}

test command-sweep-precision {the sweep of the sizer's C1 prints voltages to the mV and figures to five digits} -body {
    lassign [incphase_run varactor -corner tt -conn imos -fingers 32 -w 1 -l 1] code output
    set printed [dict create {*}[regexp -all -inline {\S+} $output]]
    list $code [dict keys $printed] [dict values [dict map {name text} $printed {
        expr {$text eq [format [expr {[string match *_vt $name] ? "%.3f" : "%.5g"}] $text]}
    }]]
} -result {0 {c_min_ff c_min_vt c_max_ff c_max_vt q_min q_min_vt ratio} {1 1 1 1 1 1 1}}

# --------------------------------------------------------------------------
# Least and greatest of a sweep
# --------------------------------------------------------------------------

proc extremes_of {path corner conn} {
    set sweep [incphase::varactor::sweep [incphase::varactor::read_table $path] \
        $corner $conn 8 1 0.5]
    set result [incphase::varactor::extremes $sweep]
    lmap key {c_min_ff c_min_vt c_max_ff c_max_vt q_min q_min_vt} {dict get $result $key}
}

test extremes-rising {least C and Q first, greatest C last} -body {
    extremes_of [file join $cases table_rising.csv] tt imos
} -result {10.0 0.000 30.0 0.040 1.5 0.000}

test extremes-falling {greatest C first, least C and Q last} -body {
    extremes_of [file join $cases table_falling.csv] tt imos
} -result {10.0 0.040 30.0 0.000 1.5 0.040}

test extremes-middle {least C in the middle, least Q last} -body {
    extremes_of [file join $cases table_tt_only.csv] tt dsb
} -result {13.0 0.020 14.2 0.040 2.9 0.040}

test extremes-empty {an empty sweep fails} -body {
    incphase::varactor::extremes {}
} -returnCodes error -result {an empty sweep has no extremes}

# --------------------------------------------------------------------------
# Interpolated model
# --------------------------------------------------------------------------

set index [incphase::varactor::index $table]

test model-grid-point {on a grid point the model gives the row} -body {
    set model [incphase::varactor::model $index tt imos 8 1 0.5 0.6]
    set row [incphase::varactor::row $table tt imos 8 1 0.5 0.6]
    lmap name {c_ff q ca_ff qa cp_ff qp} {
        expr {abs([dict get $model $name] / [dict get $row $name] - 1) < 1e-9}
    }
} -result {1 1 1 1 1 1}

test model-midway {midway in voltage B and G are the means of their neighbours} -body {
    set low [incphase::varactor::row $table tt dsb 8 1 0.5 0.60]
    set high [incphase::varactor::row $table tt dsb 8 1 0.5 0.62]
    set b [expr {([dict get $low c_ff] + [dict get $high c_ff]) / 2}]
    set g [expr {([dict get $low c_ff] / [dict get $low q] + [dict get $high c_ff] / [dict get $high q]) / 2}]
    set model [incphase::varactor::model $index tt dsb 8 1 0.5 0.61]
    list [expr {abs([dict get $model c_ff] / $b - 1) < 1e-9}] [expr {abs([dict get $model q] / ($b / $g) - 1) < 1e-9}]
} -result {1 1}

test model-width {between two widths C lies between their values} -body {
    set narrow [dict get [incphase::varactor::row $table tt dsb 8 1 0.5 1.2] c_ff]
    set wide [dict get [incphase::varactor::row $table tt dsb 8 2 0.5 1.2] c_ff]
    set model [dict get [incphase::varactor::model $index tt dsb 8 1.5 0.5 1.2] c_ff]
    expr {$model > $narrow && $model < $wide}
} -result 1

test model-voltage-outside {a tuning voltage past vdd fails} -body {
    incphase::varactor::model $index ss imos 8 1 0.5 1.1
} -returnCodes error -result {tuning voltage 1.1 is outside the table (0.000 to 1.080)}

test model-length-outside {an L below the table fails} -body {
    incphase::varactor::model $index tt dsb 8 1 0.1 0.5
} -returnCodes error -result {L 0.1 is outside the table (0.13 to 1)}

test model-fingers-outside {more fingers than the table fails} -body {
    incphase::varactor::model $index tt dsb 128 1 0.5 0.5
} -returnCodes error -result {fingers 128 is outside the table (1 to 64)}

test model-no-corner {a corner the table lacks fails} -body {
    incphase::varactor::model $index nokit dsb 8 1 0.5 0.5
} -returnCodes error -result {varactor table has no corner 'nokit'}

# --------------------------------------------------------------------------
# Physical checks on the committed table
# --------------------------------------------------------------------------
# Oxide capacitance from the kit's model card: toxo of the lv nmos times
# the tt factor of cornerMOSlv.lib, with epsroxo.

proc model_oxide {} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $models sg13g2_moslv_parm.lib] r]
    set card [read $channel]
    close $channel
    if {![regexp {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'} $card -> tox]
        || ![regexp {epsroxo\s*=\s*([0-9.eE+-]+)} $card -> eps]} {
        error "toxo or epsroxo of sg13_lv_nmos not found in the model card"
    }
    set channel [open [file join $models cornerMOSlv.lib] r]
    set corners [read $channel]
    close $channel
    if {![regexp {\.LIB mos_tt\n(.*?)\.ENDL mos_tt} $corners -> section]
        || ![regexp {sg13g2_lv_nmos_toxo\s*=\s*([0-9.]+)} $section -> factor]} {
        error "tt factor of sg13g2_lv_nmos_toxo not found in cornerMOSlv.lib"
    }
    list [expr {$tox * $factor}] $eps
}

test cox-strong-inversion {C of 8 x 1/0.5 um at 1.2 V is Cox W L nf within 15 %} -body {
    lassign [model_oxide] tox eps
    set cox [expr {8.854e-12 * $eps / $tox * 8 * 1e-6 * 0.5e-6 * 1e15}]
    set c [dict get [incphase::varactor::row $table tt dsb 8 1 0.5 1.2] c_ff]
    set ratio [expr {$c / $cox}]
    list [format %.1f $cox] [expr {$ratio > 0.85 && $ratio < 1.15}]
} -result {61.7 1}

test r1-sum {IMOS series plus gate shunt is the one-port total within 1 %} -body {
    set imos [incphase::varactor::row $table tt imos 8 1 0.5 0]
    set dsb [incphase::varactor::row $table tt dsb 8 1 0.5 0]
    set sum [expr {[dict get $imos c_ff] + [dict get $imos ca_ff]}]
    expr {abs($sum / [dict get $dsb c_ff] - 1) < 0.01}
} -result 1

test r1-series-less {the IMOS series C is less than the total at 0 V} -body {
    expr {[dict get $imos c_ff] < [dict get $dsb c_ff]}
} -result 1

test r1-every-row {the sum holds within 1 % in every tt row} -body {
    set worst 0
    dict for {key figures} $table {
        lassign $key corner conn fingers width length voltage
        if {$corner ne "tt" || $conn ne "imos"} {
            continue
        }
        set total [dict get [incphase::varactor::row $table tt dsb $fingers $width $length $voltage] c_ff]
        set sum [expr {[dict get $figures c_ff] + [dict get $figures ca_ff]}]
        set worst [expr {max($worst, abs($sum / $total - 1))}]
    }
    expr {$worst < 0.01}
} -result 1

# A channel fed from both ends has Q = 12 u (VGS - Vt) / (w L^2). With
# u = 250 cm2/Vs and 0.85 V of overdrive at 1.2 V this is 2.7 at L = 0.5 um
# and 0.68 at L = 1 um. A quasi-static table (Q near 15) is 5 to 20 times
# too high and fails.
proc channel_q {length} {
    global pi
    expr {12 * 250e-4 * 0.85 / (2 * $pi * 60e9 * ($length * 1e-6) ** 2)}
}

test q-channel-bound {Q in strong inversion is within a factor 2 of the channel formula} -body {
    lmap length {0.5 1} {
        set q [dict get [incphase::varactor::row $table tt dsb 8 1 $length 1.2] q]
        set ratio [expr {$q / [channel_q $length]}]
        expr {$ratio > 0.5 && $ratio < 2.0}
    }
} -result {1 1}

test q-channel-quasi-static {a Q of 15 at both lengths fails the same bound} -body {
    lmap length {0.5 1} {
        set ratio [expr {15.0 / [channel_q $length]}]
        expr {$ratio > 0.5 && $ratio < 2.0}
    }
} -result {0 0}

cleanupTests
