# ==========================================================================
# hub.test   Placement of the hybrid's spirals around the hub
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval hub_test {
    # The hub of the run hub-2026-12-23: through w 14, d 47.68, cross
    # w 20, d 70.17, both one turn at s 2.1 um
    variable through [dict create width 14 space 2.1 diameter 47.68 lead 58.61]
    variable cross   [dict create width 20 space 2.1 diameter 70.17 lead 62.61]
}

# By hand: reach = d/2 + w + 30, flat = reach tan(22.5 deg) on the 5 nm
# grid: 67.84 and 28.1 um, 85.085 and 35.245 um. Each marker stands the
# middle of the other's lead, s/2 + w/2 (8.05 and 11.05 um), plus the lead
# less 30 um off the centre line: 11.05 + 28.61 = 39.66 and 8.05 + 32.61
# = 40.66 um. Space (39.66 + 40.66 - 28.1 - 35.245) / sqrt(2) = 12.003 um.
test hub-stands-hand {markers stand 39.66 and 40.66 um off the centre lines, 12.003 um apart} -body {
    set hub [hub::stands $hub_test::through $hub_test::cross]
    list [dict get $hub through] [dict get $hub cross] [format %.3f [dict get $hub space]]
} -result {39.660 40.660 12.003}

# A through lead of 44.60 um leaves (25.65 + 40.66 - 63.345) / sqrt(2) =
# 2.097 um, 44.61 um leaves 2.104 um, against TopMetal2's 2.1 um
test hub-stands-under {markers 2.097 um apart fail a least space of 2.1 um} -body {
    hub::stands [dict replace $hub_test::through lead 44.60] $hub_test::cross 2.1
} -returnCodes error -result {hub: the markers of neighbouring spirals are 2.097 um apart at their corners, under 2.1 um}

test hub-stands-over {markers 2.104 um apart meet a least space of 2.1 um} -body {
    format %.3f [dict get [hub::stands [dict replace $hub_test::through lead 44.61] $hub_test::cross 2.1] space]
} -result 2.104

test hub-leads-space {the leads for a space give at least that space, and less than 0.02 um more} -body {
    set result {}
    foreach space {2.1 10.2 20} {
        set leads [hub::leads $hub_test::through $hub_test::cross $space]
        set hub [hub::stands [dict replace $hub_test::through lead [dict get $leads through]] \
            [dict replace $hub_test::cross lead [dict get $leads cross]]]
        set over [expr {[dict get $hub space] - $space}]
        lappend result [expr {$over >= -1e-6 && $over < 0.02}]
    }
    set result
} -result {1 1 1}

test hub-sized {the sized hub keeps the specification's space between its markers} -body {
    set sizes [incphase::writers::read_sizes [file join $root build sizes.tcl]]
    set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
    set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
    foreach {arm key} {through hs cross hp} {
        set $arm [dict create width [dict get $sizes spiral_${key}_w_um] space [dict get $sizes spiral_${key}_s_um] \
            diameter [dict get $sizes spiral_${key}_d_um] lead [dict get $sizes spiral_${key}_lead_um]]
    }
    expr {[dict get [hub::stands $through $cross] space] >= [dict get $spec hybrid_marker_space_um] - 1e-6}
} -result 1

test hub-lead-short {a lead shorter than the margin and the foot is refused} -body {
    spiral::geometry -turns 1 -width 14 -space 2.1 -diameter 47.68 -lead 31.99
} -returnCodes error -result {spiral: lead must be at least 32.0 um, not '31.99'}

test hub-lead-foot {a lead of 50 um ends 20 um below the marker} -body {
    lindex [dict get [spiral::geometry -turns 1 -width 14 -space 2.1 -diameter 47.68 -lead 50] leads] 0 1
} -result -20.000

# --------------------------------------------------------------------------
# Design with the hub's lead
# --------------------------------------------------------------------------

test hub-design-lead {a spiral designed with 60 um leads has its L at that lead within 0.5 %, on a smaller d} -body {
    set spirals [incphase::spiral::read_table [file join $root characterise spiral_table.csv]]
    set long [incphase::spiral::design $spirals 90e-12 -turns 1 -lead 60]
    set short [incphase::spiral::design $spirals 90e-12 -turns 1]
    set figures [incphase::spiral::element $spirals tt 1 [dict get $long w] [dict get $long s] [dict get $long d] 60]
    list [expr {abs([dict get $figures l_h] / 90e-12 - 1) <= 0.005}] \
        [expr {[dict get $long d] < [dict get $short d] || [dict get $long w] != [dict get $short w]}]
} -result {1 1}

# --------------------------------------------------------------------------
# Form
# --------------------------------------------------------------------------

test hub-form-drawn {the form chosen is one the layout draws, although lp2 matches better} -body {
    set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
    set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
    set choice [incphase::hybrid::choose $spec $limits]
    set match [dict create]
    foreach entry [dict get $choice study] {
        dict set match [dict get $entry form] [dict get $entry match_db]
    }
    list [dict get $choice chosen] [expr {[dict get $match lp2] < [dict get $match lp1]}]
} -result {lp1 1}

test hub-form-none {no drawn form among the forms studied fails} -setup {
    set saved $incphase::hybrid::drawn_forms
    set incphase::hybrid::drawn_forms {lp3}
} -body {
    set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
    set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
    incphase::hybrid::choose $spec $limits
} -cleanup {
    set incphase::hybrid::drawn_forms $saved
} -returnCodes error -result {no hybrid form that the layout draws (lp3) is among lp1, lp2, hp1, hp2}

# --------------------------------------------------------------------------
# Schematic of the hybrid cell
# --------------------------------------------------------------------------

test hub-schematic {the hybrid cell has four spirals on VSS, four port capacitors, THROUGH's smaller, and the bleed} -body {
    set sizes [incphase::writers::read_sizes [file join $root build sizes.tcl]]
    set lines [incphase::writers::hybrid_cell_lines $sizes]
    set body [lrange $lines [lsearch $lines {.subckt *}] end]
    list [lindex $body 0] [llength [lsearch -all $body {L* * * VSS inductor2 *}]] \
        [llength [lsearch -all $body {XCN? * VSS cap_cmim *}]] \
        [expr {[string match "*w=[format %.3f [dict get $sizes hybrid_cthrough_w_um]]u*" [lsearch -inline $body {XCN2 *}]]
            && [dict get $sizes hybrid_cthrough_w_um] < [dict get $sizes hybrid_cport_w_um]}] \
        [lsearch -inline $body {XRBLEED *}]
} -result {{.subckt rtps_hybrid IN THROUGH COUPLED OUT VSS} 4 4 1 {XRBLEED THROUGH VSS VSS rppd w=0.500u l=39.110u}}

test hub-schematic-form {a hybrid cell of another form than lp1 is refused} -body {
    incphase::writers::hybrid_cell_lines [dict create hybrid_form lp2]
} -returnCodes error -result {the hybrid cell is drawn for form lp1, not lp2}

test hub-schematic-keys {sizes without the hub's capacitors are refused} -body {
    incphase::writers::hybrid_cell_lines [dict create hybrid_form lp1]
} -returnCodes error -result {the sizes lack hybrid_cport_w_um, which the hybrid cell is drawn with}

# --------------------------------------------------------------------------
# Mutuals of the drawn hub
# --------------------------------------------------------------------------

test hub-mutuals-read {the committed mutuals name each spiral by the nodes of its LA and LB nets} -body {
    set mutuals [incphase::hybrid::read_mutuals [file join $root characterise hybrid_mutuals.csv]]
    list [llength $mutuals] [lrange [lindex $mutuals end] 0 1] [expr {[lindex $mutuals end 2] > 0}]
} -result {6 {{4 1} {2 3}} 1}

test hub-mutuals-netlist {with mutuals the drawn form's four spirals become one coupled group, the cross pair's M with its sign} -setup {
    set saved $incphase::hybrid::mutuals
    set incphase::hybrid::mutuals [incphase::hybrid::read_mutuals [file join $root characterise hybrid_mutuals.csv]]
} -body {
    set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
    set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
    set elements [incphase::hybrid::corner_netlist lp1 62.7e9 $spec [incphase::limits::corner $limits tt]]
    set group [lsearch -inline -index 0 $elements LK]
    lassign $group - branches inductances resistances pairs
    # OUT to IN is node 4 to 1, drawn as the L from 1 to 4, so its M turns
    list [llength [lsearch -all -index 0 $elements L]] $branches \
        [expr {[lindex [lsearch -inline -index 0 -exact $pairs 3] 2] < 0}]
} -cleanup {
    set incphase::hybrid::mutuals $saved
} -result {0 {{1 2} {4 3} {1 4} {2 3}} 1}

foreach {name message} {
    unknown_net {*mutuals_unknown_net.csv:3: net 'A' is not a port of the hybrid (IN, THROUGH, COUPLED, OUT)}
    garbled     {*mutuals_garbled.csv:3: garbled row 'IN,THROUGH,OUT,IN,,0.001'}
    empty       {mutuals file '*mutuals_empty.csv' holds no pair}
    missing     {mutuals file '*mutuals_missing.csv' is missing}
} {
    test hub-mutuals-$name "a mutuals file with a fault of kind $name is refused" -body {
        incphase::hybrid::read_mutuals [file join $cases mutuals_$name.csv]
    } -returnCodes error -match glob -result $message
}

# --------------------------------------------------------------------------
# Field solve of the drawn hub
# --------------------------------------------------------------------------
# The sizer's network model of the drawn hybrid at tt, with its mutuals,
# against Palace on the drawn cell (tests/cases/palace_rtps_hybrid.txt),
# within the margins that the budgets keep for layout: 0.5 dB of loss for
# |S21| and |S31|, 1 dB of match for S11 to S44 and S41, 5 deg of range
# for the split between THROUGH and COUPLED.

proc hub_test::palace {} {
    set channel [open [file join $::cases palace_rtps_hybrid.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 10 || ![string is double -strict [lindex $line 0]]} {
            error "palace case: garbled line '$line'"
        }
        lassign $line freq row
        for {set column 1} {$column <= 4} {incr column} {
            dict set result $freq $row $column [lrange $line [expr {2 * $column}] [expr {2 * $column + 1}]]
        }
    }
    return $result
}

proc hub_test::model {freq} {
    set limits [incphase::limits::read_file [file join $::root signoff rtps.limits.toml]]
    set spec [incphase::spec::read_file [file join $::root spec rtps60.tcl] $limits]
    set sizes [incphase::writers::read_sizes [file join $::root build sizes.tcl]]
    set saved $incphase::hybrid::mutuals
    set incphase::hybrid::mutuals [incphase::hybrid::read_mutuals [file join $::root characterise hybrid_mutuals.csv]]
    set elements [incphase::hybrid::corner_netlist lp1 [expr {[dict get $sizes hybrid_scale] * 60e9}] $spec \
        [incphase::limits::corner $limits tt]]
    set incphase::hybrid::mutuals $saved
    incphase::network::sparams $elements {1 2 3 4} 50 [expr {$freq * 1e9}]
}

proc hub_test::angle {value} {
    expr {atan2([lindex $value 1], [lindex $value 0]) * 180 / 3.14159265358979}
}

# Largest difference over 58, 60 and 62 GHz of the figure named
proc hub_test::against_palace {figure} {
    set palace [palace]
    set worst 0.0
    foreach freq {58 60 62} {
        set model [model $freq]
        switch -- $figure {
            transmission {
                foreach {row column} {2 1 3 1} {
                    set difference [expr {[incphase::cx::db [lindex $model $row-1 $column-1]]
                        - [lindex [dict get $palace $freq $row $column] 0]}]
                    set worst [expr {max($worst, abs($difference))}]
                }
            }
            match {
                foreach {row column} {1 1 2 2 3 3 4 4 4 1} {
                    set difference [expr {[incphase::cx::db [lindex $model $row-1 $column-1]]
                        - [lindex [dict get $palace $freq $row $column] 0]}]
                    set worst [expr {max($worst, abs($difference))}]
                }
            }
            split {
                set split [expr {[angle [lindex $model 1 0]] - [angle [lindex $model 2 0]]}]
                set reference [expr {[lindex [dict get $palace $freq 2 1] 1] - [lindex [dict get $palace $freq 3 1] 1]}]
                set difference [expr {fmod($split - $reference + 540.0, 360.0) - 180.0}]
                set worst [expr {max($worst, abs($difference))}]
            }
        }
    }
    return $worst
}

test hub-palace-transmission {|S21| and |S31| of the model lie within 0.5 dB of the field solve} -body {
    set worst [hub_test::against_palace transmission]
    expr {$worst <= 0.5 ? "within" : [format "%.2f dB apart" $worst]}
} -result within

test hub-palace-match {S11 to S44 and S41 of the model lie within 1 dB of the field solve} -body {
    set worst [hub_test::against_palace match]
    expr {$worst <= 1.0 ? "within" : [format "%.2f dB apart" $worst]}
} -result within

test hub-palace-split {the phase between THROUGH and COUPLED of the model lies within 5 deg of the field solve} -body {
    set worst [hub_test::against_palace split]
    expr {$worst <= 5.0 ? "within" : [format "%.2f deg apart" $worst]}
} -result within

cleanupTests
