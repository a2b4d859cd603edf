# ==========================================================================
# spiral.test   Spiral table, interpolation, design and kit estimates
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval spiral_test {
    variable kit       [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable pycell    [file join $kit libs.tech klayout python sg13g2_pycell_lib ihp]
    variable fixture   [file join $::root tests fixtures kit_inductor_estimates.txt]
    variable committed [file join $::root characterise spiral_table.csv]
    variable small     [file join $::cases spiral_table_small.csv]
    variable pi        3.14159265358979
}

proc spiral_test::read_text {path} {
    if {![file readable $path]} {
        error "file '$path' is missing, so the check cannot run"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of the fixture as dicts keyed by cell
proc spiral_test::estimates {} {
    variable fixture
    set result {}
    foreach line [split [read_text $fixture] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        lassign $line cell w s d turns l_ph r_ohm
        dict set result $cell [dict create w $w s $s d $d turns $turns l_ph $l_ph r_ohm $r_ohm]
    }
    return $result
}

proc spiral_test::relative {value reference} {
    expr {abs($value / double($reference) - 1)}
}

# Filament solve of one geometry, leads lengthened by extend um:
# {L R lead}, lead being the drawn length of each lead
proc spiral_test::solve {turns w s d freq {extend 0.0}} {
    set folder [scratch spiral_solve]
    set path [file join $folder shapes.txt]
    set channel [open $path w]
    puts $channel [incphase::spiral::shapes case $turns $w $s $d $extend]
    close $channel
    set output [exec env OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 [incphase::spiral::python] \
        [file join $::root characterise spiral_peec.py] $path --freq $freq]
    lassign $output - - - - l r - lead
    list $l $r $lead
}

# L and R without leads: the solve with its drawn leads, less the lead
# terms per um taken from the solve with leads 10 um longer
proc spiral_test::without_leads {turns w s d freq} {
    lassign [solve $turns $w $s $d $freq] l r lead
    lassign [solve $turns $w $s $d $freq 10.0] longer_l longer_r
    list [expr {$l - ($longer_l - $l) / 10.0 * $lead}] [expr {$r - ($longer_r - $r) / 10.0 * $lead}]
}

# --------------------------------------------------------------------------
# Kit estimates
# --------------------------------------------------------------------------

test spiral-fixture-kit {the fixture holds the PCell's printed estimates and DMIN} -body {
    set code [spiral_test::read_text [file join $spiral_test::pycell inductors_code.py]]
    set found [regexp -all -inline {def[LR]\s*=\s*'([^']+)'} $code]
    set values [lmap {- value} $found {set value}]
    set minimum {}
    foreach cell {inductor2 inductor3} {
        set text [spiral_test::read_text [file join $spiral_test::pycell ${cell}_code.py]]
        regexp {DMIN\s*=\s*'([0-9.]+)u'} $text -> diameter
        lappend minimum $diameter
    }
    set rows [spiral_test::estimates]
    list $values $minimum \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell l_ph}] \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell r_ohm}] \
        [lmap cell {inductor2 inductor3} {dict get $rows $cell d}]
} -result {{33.303pH 577.7m 221.5pH 1.386} {15.48 25.84} {33.303 221.5} {0.5777 1.386} {15.48 25.84}}

# The PCell's estimates are of the winding alone, so the solve's leads are
# taken off by their own terms. The leads of the two-turn cell run under
# the outer turn to the inner one, as the generator draws them, and are
# counted up to the outer turn's outer edge.
foreach cell {inductor2 inductor3} {
    test spiral-kit-l-$cell "the solved L of the default $cell without leads is within 10 % of the PCell's estimate" -body {
        set row [dict get [spiral_test::estimates] $cell]
        dict with row {}
        lassign [spiral_test::without_leads $turns $w $s $d 1e9] l r
        expr {[spiral_test::relative [expr {$l * 1e12}] $l_ph] < 0.10}
    } -result 1
}

# The PCell also prints a resistance for each default geometry, with no
# method or frequency given. Compared here with the solve at 1 GHz, where
# the current is near uniform; listed as a miss in signoff/pending.
test spiral-kit-resistance {the solved R at 1 GHz of both default cells without leads is within 10 % of the PCell's estimate} -body {
    lmap cell {inductor2 inductor3} {
        set row [dict get [spiral_test::estimates] $cell]
        dict with row {}
        lassign [spiral_test::without_leads $turns $w $s $d 1e9] l r
        expr {[spiral_test::relative $r $r_ohm] < 0.10}
    }
} -result {1 1}

# --------------------------------------------------------------------------
# Table reader
# --------------------------------------------------------------------------

test spiral-table-missing {a missing table fails naming it} -body {
    incphase::spiral::read_table [file join $cases no_such_spiral_table.csv]
} -returnCodes error -match glob -result {spiral table '*no_such_spiral_table.csv' is missing}

test spiral-table-garbled {a garbled figure fails with the file, line and column} -body {
    incphase::spiral::read_table [file join $cases spiral_table_garbled.csv]
} -returnCodes error -match glob -result {*spiral_table_garbled.csv:7: garbled r_ohm '1.4x'}

test spiral-table-columns {a misnamed column fails} -body {
    incphase::spiral::read_table [file join $cases spiral_table_columns.csv]
} -returnCodes error -match glob -result {*spiral_table_columns.csv:4: the column line is not 'corner,temp_c,*'}

test spiral-table-header {the committed table names its generator and holds every corner of the limits} -body {
    set text [spiral_test::read_text $spiral_test::committed]
    set table [incphase::spiral::read_table $spiral_test::committed]
    list [string match "*Generated by 'incphase spirals'*" $text] [lsort [dict keys [dict get $table corners]]] \
        [dict get $table freq_hz]
} -result {1 {ff ss tt} 60000000000.0}

test spiral-no-python {the table build fails when no Python is found} -setup {
    set saved [array get ::env]
    set ::env(PYTHON_EXE) [file join $cases no_such_python]
    set ::env(PATH) [scratch spiral_empty_path]
    auto_reset
} -body {
    incphase::spiral::python
} -cleanup {
    array set ::env $saved
    auto_reset
} -returnCodes error -result {no Python with numpy: set PYTHON_EXE (KLayout's Python) or put python3 on PATH}

test spiral-solve-fails {a solve that fails stops the table build with its reason} -setup {
    set saved [array get ::env]
    set folder [scratch spiral_bad_python]
    set fake [file join $folder python]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho 'spiral_peec: error: made to fail' >&2\nexit 1"
    close $channel
    file attributes $fake -permissions 0755
    set ::env(PYTHON_EXE) $fake
    set grid $incphase::spiral::grid
    dict set incphase::spiral::grid widths {4}
    dict set incphase::spiral::grid largest {1 20 2 20}
} -body {
    incphase::spiral::build [incphase::limits::read_file [file join $root signoff rtps.limits.toml]] 60e9 \
        [file join $folder spiral_table.csv] 1
} -cleanup {
    array set ::env $saved
    set incphase::spiral::grid $grid
} -returnCodes error -match glob -result {spiral table: the solve in '*chunk000' failed: spiral_peec: error: made to fail, see *solve.log}

# --------------------------------------------------------------------------
# Element
# --------------------------------------------------------------------------

test spiral-element-row {at a table row the element is that row} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    set figures [incphase::spiral::element $table tt 1 4 2.1 40]
    list [format %.4g [expr {[dict get $figures l_h] * 1e12}]] [dict get $figures r_ohm] \
        [format %.4g [expr {[dict get $figures cox_f] * 1e15}]] [dict get $figures rsi_ohm] \
        [format %.4g [expr {[dict get $figures csi_f] * 1e15}]] [dict get $figures lead_um]
} -result {80 2.0 8 30000.0 1.6 32.0}

test spiral-element-middle {half way between rows every figure is the mean} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    set figures [incphase::spiral::element $table tt 1 8 2.1 50]
    list [format %.4g [expr {[dict get $figures l_h] * 1e12}]] [format %.4g [dict get $figures r_ohm]] \
        [format %.4g [expr {[dict get $figures q] }]]
} -result {90 1.6 21.21}

# 10 um more of each lead at d 40 of w 4: L + 4 pH, R + 0.2 ohm, Cox +
# 0.8 fF, and the metal area 800 + 2 x 4 x 10 = 880 um2, so Rsi 30000 x
# 800/880 and Csi 1.6 x 880/800
test spiral-element-lead {longer leads add their terms by hand} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    set figures [incphase::spiral::element $table tt 1 4 2.1 40 42.0]
    list [format %.4g [expr {[dict get $figures l_h] * 1e12}]] [format %.4g [dict get $figures r_ohm]] \
        [format %.4g [expr {[dict get $figures cox_f] * 1e15}]] [format %.5g [dict get $figures rsi_ohm]] \
        [format %.4g [expr {[dict get $figures csi_f] * 1e15}]]
} -result {84 2.2 8.8 27273 1.76}

test spiral-element-outside {a d beyond the table fails with its range} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    incphase::spiral::element $table tt 1 4 2.1 60.5
} -returnCodes error -result {spiral d 60.5 um of 1 turns, w 4 um is outside the spiral table (d from 40 to 60 um)}

test spiral-element-width {a width the table does not hold fails} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    incphase::spiral::element $table tt 1 5 2.1 50
} -returnCodes error -match glob -result {spiral geometry of 1 turns, w 5 um, s 2.1 um is not in the spiral table '*'}

test spiral-element-corner {a corner the table does not hold fails} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    incphase::spiral::element $table ss 1 4 2.1 50
} -returnCodes error -match glob -result {spiral table '*' has no corner ss}

# Branch of Cox 10 fF, Rsi 20 kohm, Csi 3 fF at 60 GHz by hand:
# w Rsi Csi = 22.6195, Z = Rsi / (1 + 511.64) - j (Rsi 22.6195 / 512.64
# + 1 / (w Cox)) = 39.014 - j (882.47 + 265.26) ohm
test spiral-branch-hand {the substrate branch admittance equals the hand calculation} -body {
    set omega [expr {2 * $spiral_test::pi * 60e9}]
    lassign [incphase::spiral::branch_admittance [dict create cox_f 10e-15 rsi_ohm 20e3 csi_f 3e-15] $omega] g b
    set zr 39.014
    set zi -1147.73
    set n [expr {$zr * $zr + $zi * $zi}]
    list [expr {[spiral_test::relative $g [expr {$zr / $n}]] < 1e-4}] [expr {[spiral_test::relative $b [expr {-$zi / $n}]] < 1e-4}]
} -result {1 1}

# Without a branch the one-port Q is w L / R. Branches of a bare 10 fF
# each are 5 fF across the port, the same as a Cab of 5 fF, and give Q of
# (R + j w L) in parallel with 5 fF: R grows by 1/(1 - w^2 L C) squared
# and w L by 1/(1 - w^2 L C), so Q falls from 25.1 to 23.3
test spiral-port-q {Qport equals w L / R without a branch and the parallel-C form with one} -body {
    set omega [expr {2 * $spiral_test::pi * 60e9}]
    set plain [dict create l_h 100e-12 r_ohm 1.5 cox_f 1e-21 rsi_ohm 1e-9 csi_f 1e-21]
    set loaded [dict create l_h 100e-12 r_ohm 1.5 cox_f 10e-15 rsi_ohm 1e-9 csi_f 1e-21]
    set across [dict create l_h 100e-12 r_ohm 1.5 cox_f 1e-21 rsi_ohm 1e-9 csi_f 1e-21 cab_f 5e-15]
    set q [expr {$omega * 100e-12 / 1.5}]
    set z [incphase::cx::inv [incphase::cx::add [incphase::cx::inv [list 1.5 [expr {$omega * 100e-12}]]] [list 0.0 [expr {$omega * 5e-15}]]]]
    set hand [expr {[lindex $z 1] / [lindex $z 0]}]
    list [expr {[spiral_test::relative [incphase::spiral::port_q $plain $omega] $q] < 1e-6}] \
        [expr {[spiral_test::relative [incphase::spiral::port_q $loaded $omega] $hand] < 1e-6}] \
        [expr {[spiral_test::relative [incphase::spiral::port_q $across $omega] $hand] < 1e-6}] \
        [format %.1f $hand]
} -result {1 1 1 23.3}

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

# 100 pH: w 4 at d 50 (R 2.2 ohm) or w 8 at d 55 (R 1.7 ohm); w 8 has the
# greater Q with either series first
test spiral-design-greatest {the greater Q wins with the series in either order} -body {
    lmap name {spiral_table_small.csv spiral_table_swapped.csv} {
        set design [incphase::spiral::design [incphase::spiral::read_table [file join $cases $name]] 100e-12]
        list [dict get $design w] [dict get $design d]
    }
} -result {{8 55.00} {8 55.00}}

# -widths keeps the design to the widths given, which are whole numbers
# against the table's reals; before lsearch took -exact, a glob match of
# "8.0" against "8" found none
test spiral-design-widths {the design keeps to the widths it is given} -body {
    set table [incphase::spiral::read_table $spiral_test::small]
    lmap widths {{4} {8} {4 8}} {
        dict get [incphase::spiral::design $table 100e-12 -widths $widths] w
    }
} -result {4 8 8}

test spiral-design-too-large {an L beyond the table fails} -body {
    incphase::spiral::design [incphase::spiral::read_table $spiral_test::small] 130e-12
} -returnCodes error -result {no spiral of the spiral table gives 130 pH within 0.5 %}

test spiral-design-too-small {an L below the table fails} -body {
    incphase::spiral::design [incphase::spiral::read_table $spiral_test::small] 60e-12
} -returnCodes error -result {no spiral of the spiral table gives 60 pH within 0.5 %}

test spiral-design-committed {every L from 40 to 400 pH in 10 pH steps has a design within 0.5 % in the committed table} -body {
    set table [incphase::spiral::table $spiral_test::committed]
    set count 0
    for {set target 40} {$target <= 400} {incr target 10} {
        set design [incphase::spiral::design $table [expr {$target * 1e-12}]]
        if {abs([dict get $design L] / ($target * 1e-12) - 1) <= 0.005
                && abs([dict get $design d] * 100 - round([dict get $design d] * 100)) < 1e-6} {
            incr count
        }
    }
    return $count
} -result 37

# The table's d step against a solve half way between two of its rows
test spiral-interpolation {L and R half way between table rows are within 1 % of a solve there} -body {
    set table [incphase::spiral::table $spiral_test::committed]
    set figures [incphase::spiral::element $table tt 1 10 2.1 75]
    lassign [spiral_test::solve 1 10 2.1 75 60e9] l r
    list [expr {[spiral_test::relative [dict get $figures l_h] $l] < 0.01}] \
        [expr {[spiral_test::relative [dict get $figures r_ohm] $r] < 0.01}]
} -result {1 1}

cleanupTests
