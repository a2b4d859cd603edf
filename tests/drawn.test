# ==========================================================================
# drawn.test   Drawn varactor arrays, their ratios and the drawn-array check
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set table     [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
set committed [incphase::drawn::read_table [file join $root characterise drawn_arrays.csv]]
set small     [incphase::varactor::read_table [file join $cases drawn_varactor_table.csv]]

proc drawn_case {name} {
    global cases
    incphase::drawn::read_table [file join $cases $name]
}

# Met flags of the check rows, in the order corner, array, voltage
proc met_flags {rows} {
    lmap row $rows {lindex $row 6}
}

# --------------------------------------------------------------------------
# Committed drawn table against the sizer's look-up
# --------------------------------------------------------------------------

test drawn-committed {every committed drawn C at 0 V and vdd lies within 5 % of the sizer's look-up} -body {
    set rows [incphase::drawn::check $committed $table $committed]
    list [expr {[llength $rows] == 2 * [dict size [dict get $committed sizes]]}] [lsort -unique [met_flags $rows]] \
        [lsort -unique [lmap row $rows {lrange $row 0 1}]]
} -result {1 1 {{ff dsb} {ff imos} {ss dsb} {ss imos} {tt dsb} {tt imos}}}

# At the sizes of the committed table the drawn C of both arrays happens to
# lie within 5 % of the table's (design review R11: the fringe that
# pre_layout=0 drops is about what the wiring adds), but the IMOS shunts
# do not, so the sizer must take the ratios of every element
test drawn-committed-shunts {the table alone puts the drawn IMOS gate-side shunt far off} -body {
    set plain [incphase::varactor::index $table]
    set drawn [incphase::varactor::index [incphase::drawn::apply $table $committed]]
    set size [lindex [dict values [dict filter [dict get $committed sizes] key {tt imos *}]] 0]
    set result {}
    foreach voltage {0.0 1.2} {
        set ratio [expr {[dict get [incphase::varactor::model $drawn tt imos {*}$size $voltage] ca_ff]
            / [dict get [incphase::varactor::model $plain tt imos {*}$size $voltage] ca_ff]}]
        lappend result [expr {$ratio > 1.05}]
    }
    set result
} -result {1 1}

# --------------------------------------------------------------------------
# Check at its limit
# --------------------------------------------------------------------------

test drawn-check-small {a drawn table that matches its ratios passes} -body {
    met_flags [incphase::drawn::check [drawn_case drawn_small.csv] $small [drawn_case drawn_small.csv]]
} -result {1 1 1 1}

test drawn-check-inside {a drawn C 4.9 % under the sizer's passes} -body {
    set rows [incphase::drawn::check [drawn_case drawn_inside.csv] $small [drawn_case drawn_small.csv]]
    list [met_flags $rows] [format %.4f [lindex $rows 0 5]]
} -result {{1 1 1 1} 0.0490}

test drawn-check-past-under {a drawn C 5.1 % under the sizer's fails} -body {
    set rows [incphase::drawn::check [drawn_case drawn_past_under.csv] $small [drawn_case drawn_small.csv]]
    list [met_flags $rows] [format %.4f [lindex $rows 0 5]]
} -result {{0 1 1 1} 0.0510}

test drawn-check-past-over {a drawn C 5.1 % over the sizer's fails} -body {
    set rows [incphase::drawn::check [drawn_case drawn_past_over.csv] $small [drawn_case drawn_small.csv]]
    list [met_flags $rows] [format %.4f [lindex $rows 3 5]]
} -result {{1 1 1 0} -0.0510}

test drawn-check-cli-past {check-drawn exits 1 on a drawn C past 5 %} -body {
    set sizes [derived [file join $cases sizes_example.tcl] drawn_sizes_32.tcl]
    lassign [incphase_run check-drawn -built [file join $cases drawn_past_under.csv] \
        -drawn [file join $cases drawn_small.csv] -sizes $sizes -table [file join $cases drawn_varactor_table.csv]] \
        code output
    list $code [regexp -line {^tt +imos +0\.000 +45\.67 +48 +5\.10% +MISSED$} $output] \
        [string match "*incphase: 1 of 4 drawn C figures lie more than 5 % from the sizer's" $output]
} -result {1 1 1}

test drawn-check-cli-inside {check-drawn exits 0 on drawn C within 5 %} -body {
    set sizes [derived [file join $cases sizes_example.tcl] drawn_sizes_32.tcl]
    lindex [incphase_run check-drawn -built [file join $cases drawn_inside.csv] \
        -drawn [file join $cases drawn_small.csv] -sizes $sizes -table [file join $cases drawn_varactor_table.csv]] 0
} -result 0

test drawn-check-other-sizes {a drawn table measured at other sizes than the sizes file fails} -body {
    set sizes [incphase::writers::read_sizes [derived [file join $cases sizes_example.tcl] drawn_sizes_change.tcl]]
    incphase::drawn::check [drawn_case drawn_small.csv] $small [drawn_case drawn_small.csv] $sizes
} -returnCodes error -result {drawn rtps_c1 was measured at 32 x 1/0.5 um, the sizes give 8 x 1/0.5 um}

test drawn-check-no-array {a drawn table without the D=S=B array fails} -body {
    incphase::drawn::check [drawn_case drawn_no_dsb.csv] $small [drawn_case drawn_small.csv]
} -returnCodes error -result {drawn table has no dsb array at corner tt}

test drawn-check-no-vdd {a drawn table without its rows at vdd fails} -body {
    incphase::drawn::check [drawn_case drawn_no_vdd.csv] $small [drawn_case drawn_no_vdd.csv]
} -returnCodes error -result {drawn table has no imos row of L 0.5 um at 0.040 V, corner tt}

test drawn-check-no-corner {a drawn table without a corner of the varactor table fails} -body {
    incphase::drawn::check [drawn_case drawn_small.csv] $table [drawn_case drawn_small.csv]
} -returnCodes error -result {drawn table has no dsb rows of L 0.5 um at corner ff}

# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

test drawn-read-missing {a missing drawn table fails} -body {
    incphase::drawn::read_table [file join $cases drawn_none.csv]
} -returnCodes error -match glob -result {drawn table '*drawn_none.csv' is missing}

test drawn-read-garbled {a garbled ratio fails} -body {
    drawn_case drawn_garbled.csv
} -returnCodes error -match glob -result {*drawn_garbled.csv:3: garbled qa_ratio 'O.5'}

test drawn-read-header {a table without the ratio columns fails} -body {
    drawn_case drawn_bad_header.csv
} -returnCodes error -match glob -result {*drawn_bad_header.csv:2: header is not 'corner,conn,*,qp_ratio'}

test drawn-read-twice {a row given twice fails} -body {
    drawn_case drawn_twice.csv
} -returnCodes error -match glob -result {*drawn_twice.csv:4: row 'tt dsb 0.5 0.000' given twice}

test drawn-read-two-sizes {two sizes of one array at one corner fail} -body {
    drawn_case drawn_two_sizes.csv
} -returnCodes error -match glob -result {*drawn_two_sizes.csv:4: dsb at tt was measured at 32 x 1/0.5 um and at 16 x 1/0.5 um}

test drawn-read-dsb-shunt {a D=S=B row with a shunt figure fails} -body {
    drawn_case drawn_dsb_shunt.csv
} -returnCodes error -match glob -result {*drawn_dsb_shunt.csv:3: a dsb row has a ca_ff}

test drawn-read-zero-ratio {a ratio of zero fails} -body {
    drawn_case drawn_zero_ratio.csv
} -returnCodes error -match glob -result {*drawn_zero_ratio.csv:3: c_ratio '0' is not positive}

test drawn-read-empty {a table of comments only fails} -body {
    set path [file join [scratch drawn_empty] empty.csv]
    set channel [open $path w]
    puts $channel "# nothing"
    close $channel
    incphase::drawn::read_table $path
} -returnCodes error -match glob -result {drawn table '*empty.csv' has no header}

# --------------------------------------------------------------------------
# Ratios in the look-ups
# --------------------------------------------------------------------------

test drawn-apply-other-fingers {a ratio measured at 32 fingers scales the 8 and 64 finger rows of the same L} -body {
    set index [incphase::varactor::index [incphase::drawn::apply $small [drawn_case drawn_small.csv]]]
    set eight [incphase::varactor::model $index tt imos 8 1 0.5 0.0]
    set sixty [incphase::varactor::model $index tt dsb 64 1 0.5 0.04]
    list [lmap name {c_ff q ca_ff qa cp_ff qp} {format %.4g [dict get $eight $name]}] \
        [lmap name {c_ff q} {format %.4g [dict get $sixty $name]}]
} -result {{12 1 1.2 1.5 4.8 2.5} {268.8 1.5}}

test drawn-apply-between {the ratios carry through the interpolation between finger counts} -body {
    set index [incphase::varactor::index [incphase::drawn::apply $small [drawn_case drawn_small.csv]]]
    set figures [incphase::varactor::model $index tt imos 32 1 0.5 0.02]
    lmap name {c_ff q} {format %.4g [dict get $figures $name]}
} -result {57.6 1}

test drawn-apply-other-length {a row of another L keeps the table's figures} -body {
    set index [incphase::varactor::index [incphase::drawn::apply $small [drawn_case drawn_small.csv]]]
    set figures [incphase::varactor::model $index tt imos 8 1 0.25 0.0]
    lmap name {c_ff q} {format %g [dict get $figures $name]}
} -result {6 4}

test drawn-apply-no-voltage {a drawn table without a tuning voltage of the table fails} -body {
    incphase::drawn::apply $small [drawn_case drawn_no_vdd.csv]
} -returnCodes error -result {drawn table has no imos row of L 0.5 um at 0.040 V, corner tt}

test drawn-apply-no-corner {a drawn table without a corner of the table fails} -body {
    incphase::drawn::apply $table [drawn_case drawn_small.csv]
} -returnCodes error -result {drawn table has no dsb rows of L 0.5 um at corner ff}

test drawn-varactor-command {incphase varactor prints the figure with the drawn ratios} -body {
    set plain [incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1 -l 0.5 -vt 0 \
        -table [file join $cases drawn_varactor_table.csv]]
    set drawn [incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1 -l 0.5 -vt 0 \
        -table [file join $cases drawn_varactor_table.csv] -drawn [file join $cases drawn_small.csv]]
    list $plain $drawn
} -result {{0 {c_ff     20
q        3}} {0 {c_ff     24
q        1.5}}}

# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

test drawn-netlist-simulated {every device gets rfmode=1 and pre_layout=0 in place of its own} -body {
    set netlist [incphase::drawn::read_netlist [file join $cases drawn_netlist_rfmode.spice] rtps_c1 {G DS SUB}]
    list [lrange [dict get $netlist lines] 1 2] [dict get $netlist devices]
} -result {{{X0 DS G DS SUB sg13_lv_nmos w=1u l=0.5u rfmode=1 pre_layout=0} {X1 DS G DS SUB sg13_lv_nmos w=1u l=0.5u as=0 ps=0 rfmode=1 pre_layout=0}} {{1 0.5} {1 0.5}}}

test drawn-netlist-ports {an extracted array whose ports are out of order fails} -body {
    incphase::drawn::read_netlist [file join $cases drawn_netlist_ports.spice] rtps_c1 {G DS SUB}
} -returnCodes error -match glob -result {*drawn_netlist_ports.spice:2: '.subckt rtps_c1 DS G SUB' is not .subckt rtps_c1 G DS SUB}

test drawn-netlist-open {an extracted array without .ends fails} -body {
    incphase::drawn::read_netlist [file join $cases drawn_netlist_open.spice] rtps_c1 {G DS SUB}
} -returnCodes error -match glob -result {extracted netlist '*drawn_netlist_open.spice' has no .ends}

test drawn-netlist-other {an extracted array holding another device fails} -body {
    incphase::drawn::read_netlist [file join $cases drawn_netlist_other.spice] rtps_c1 {G DS SUB}
} -returnCodes error -match glob -result {*drawn_netlist_other.spice:4: 'X1 DS G DS SUB sg13_lv_pmos w=1u l=0.5u' is not an sg13_lv_nmos with four nodes}

test drawn-netlist-missing {a missing extracted netlist fails} -body {
    incphase::drawn::read_netlist [file join $cases drawn_none.spice] rtps_c1 {G DS SUB}
} -returnCodes error -match glob -result {extracted netlist '*drawn_none.spice' is missing}

test drawn-netlist-fingers {an extraction of another finger count than the sizes fails} -body {
    set path [file join $cases drawn_extracted rtps_c1.spice]
    set netlist [incphase::drawn::read_netlist $path rtps_c1 {G DS SUB}]
    incphase::drawn::check_devices $netlist {9 1 0.5} $path
} -returnCodes error -match glob -result {extracted netlist '*rtps_c1.spice' holds 8 devices, the sizes give 9 fingers}

test drawn-netlist-length {an extraction of another L than the sizes fails} -body {
    set path [file join $cases drawn_extracted rtps_c1.spice]
    set netlist [incphase::drawn::read_netlist $path rtps_c1 {G DS SUB}]
    incphase::drawn::check_devices $netlist {8 1 1} $path
} -returnCodes error -match glob -result {extracted netlist '*rtps_c1.spice' holds a device of 1/0.5 um, the sizes give 1/1 um}

# --------------------------------------------------------------------------
# Measurement through ngspice
# --------------------------------------------------------------------------
# 10 fF of wiring across each array must add exactly 10 fF to the D=S=B C
# and to the IMOS series C and leave the IMOS shunts, which checks the
# decks, the admittance arithmetic and the netlist path together.

proc drawn_measure {folder} {
    global root cases
    set sizes [derived [file join $cases sizes_example.tcl] drawn_sizes_change.tcl]
    set out [file join [scratch drawn_measure_$folder] drawn_arrays.csv]
    incphase::drawn::measure $root [dict create sizes $sizes \
        table [file join $root characterise varactor_table.csv] \
        limits [file join $root signoff rtps.limits.toml] extracted [file join $cases $folder] \
        out $out jobs 1 corners tt]
}

test drawn-measure-wiring {10 fF of wiring adds 10 fF to the D=S=B C and the IMOS series C only} -body {
    set bare [drawn_measure drawn_extracted]
    set wired [drawn_measure drawn_wired]
    set result {}
    foreach one $bare other $wired {
        lassign $one corner conn - - - voltage drawn
        if {$voltage ni {0.000 1.200}} {
            continue
        }
        set added [lmap a $drawn b [lindex $other 6] {expr {$b - $a}}]
        lappend result $conn $voltage [format %.2f [lindex $added 0]]
        if {$conn eq "imos"} {
            lappend result [format %.2f [lindex $added 2]] [format %.2f [lindex $added 4]]
        }
    }
    set result
} -result {imos 0.000 10.00 0.00 0.00 imos 1.200 10.00 0.00 0.00 dsb 0.000 10.00 dsb 1.200 10.00}

test drawn-measure-rows {a measurement holds every tuning voltage of each array once} -body {
    set rows [drawn_measure drawn_extracted]
    list [llength $rows] [lsort -unique [lmap row $rows {lrange $row 0 4}]]
} -result {122 {{tt dsb 8 1 0.5} {tt imos 8 1 0.5}}}

# --------------------------------------------------------------------------
# Several L of one connection
# --------------------------------------------------------------------------

test drawn-two-l-apply {each measured L scales its own rows: 8 x 1/0.25 um by 2, 8 x 1/0.5 um by 1.2} -body {
    set index [incphase::varactor::index [incphase::drawn::apply $small [drawn_case drawn_two_l.csv]]]
    lmap length {0.25 0.5} {format %.4g [dict get [incphase::varactor::model $index tt imos 8 1 $length 0.0] c_ff]}
} -result {12 12}

test drawn-two-l-sizes {a table with two L of one connection holds both sizes} -body {
    lsort [dict keys [dict get [drawn_case drawn_two_l.csv] sizes]]
} -result {{tt dsb 0.5} {tt imos 0.25} {tt imos 0.5}}

test drawn-kept-same-l {a new measurement of IMOS at L 0.5 um replaces that L and keeps 0.25 um and D=S=B} -body {
    set measured [list [list tt imos 16 1 0.5 0.0 {1 1 1 1 1 1} {1 1 1 1 1 1}]]
    lsort -unique [lmap record [incphase::drawn::kept [drawn_case drawn_two_l.csv] $measured] {lrange $record 1 4}]
} -result {{dsb 32 1 0.5} {imos 8 1 0.25}}

test drawn-kept-other-l {a new measurement at another L keeps every row} -body {
    set measured [list [list tt imos 16 1 0.13 0.0 {1 1 1 1 1 1} {1 1 1 1 1 1}]]
    llength [incphase::drawn::kept [drawn_case drawn_two_l.csv] $measured]
} -result 9

test drawn-check-sizes-pick {with sizes the check takes the measured size at the sizes' L only} -body {
    set sizes [dict create c1_fingers 8 c1_w_um 1 c1_l_um 0.25 c2_fingers 32 c2_w_um 1 c2_l_um 0.5]
    set rows [incphase::drawn::check [drawn_case drawn_two_l.csv] $small [drawn_case drawn_two_l.csv] $sizes]
    lmap row $rows {list {*}[lrange $row 0 2] [format %g [lindex $row 3]]}
} -result {{tt imos 0.000 12} {tt imos 0.040 16} {tt dsb 0.000 96} {tt dsb 0.040 134.4}}

cleanupTests
