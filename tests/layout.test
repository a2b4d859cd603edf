# ==========================================================================
# layout.test   Folded varactor array generator
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

proc magic_run {script} {
    global env
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1} output]
    list $code $output
}

test layout-whole-numbers {W and L given as whole numbers draw with no problem} -body {
    set gds [file join $root build gds layout_whole_numbers.gds]
    file delete $gds
    lassign [magic_run [file join $cases layout_whole_numbers.tcl]] code output
    set size [expr {[file exists $gds] ? [file size $gds] : 0}]
    file delete $gds
    list $code [regexp -nocase {problem} $output] [expr {$size > 0}]
} -result {0 0 1}

# --------------------------------------------------------------------------
# Folding
# --------------------------------------------------------------------------
# The folding and the sizes reader need no Magic, so they run under tclsh.

namespace eval varactor {}
source [file join $root layout varactor_array.tcl]

test layout-fold-c1 {48 fingers of L 1 um fold into three rows within 24 um} -body {
    list [varactor::fold 48 1.0 24] [format %.2f [varactor::block_length 16 1.0]]
} -result {{16 16 16} 23.58}

test layout-fold-uneven {17 fingers within 20 um take two rows, the first with the odd finger} -body {
    varactor::fold 17 1.0 20
} -result {9 8}

test layout-fold-limit {a block exactly at the limit keeps one row, 5 nm under it takes two} -body {
    list [varactor::fold 16 1.0 23.58] [varactor::fold 16 1.0 23.575]
} -result {16 {8 8}}

test layout-fold-too-long {a finger longer than the limit fails} -body {
    varactor::fold 1 1.0 2.0
} -returnCodes error -result {varactor: one finger of L 1 um needs a block of 2.88 um, longer than 2 um}

test layout-column-step {gate stacks and drain-source columns keep 0.7 um apart at every L} -body {
    lmap length {1.0 0.5 0.25 0.13} {varactor::column_step $length}
} -result {1 1 2 2}

test layout-sizes {the array sizes come from the sizes file} -body {
    varactor::sizes c1 [file join $cases sizes_example.tcl]
} -result {-fingers 32 -width 1 -length 1}

test layout-sizes-missing {a missing sizes file fails} -body {
    varactor::sizes c1 [file join $cases sizes_none.tcl]
} -returnCodes error -match glob -result {varactor: sizes file '*sizes_none.tcl' is missing}

test layout-sizes-no-key {a sizes file without the array's keys fails} -body {
    varactor::sizes c3 [file join $cases sizes_example.tcl]
} -returnCodes error -match glob -result {varactor: *sizes_example.tcl lacks c3_fingers, c3_w_um, c3_l_um}

test layout-sizes-garbled {a sizes file that is not Tcl fails} -body {
    varactor::sizes c1 [file join $cases layout_sizes_garbled.tcl]
} -returnCodes error -match glob -result {varactor: *layout_sizes_garbled.tcl cannot be read: *}

# --------------------------------------------------------------------------
# Load plan
# --------------------------------------------------------------------------
# C1's room on A by hand (layout/load_plan.tcl): L1 of w1 and L2 of w2 at
# s 2.1 um have gaps of 1.05 um and edges of 1.05 + w um; L1's A pin is
# centred on L2's at shift = (1.05 + 1.05 + w2 + 1.05 + 1.05 + w1) / 2,
# A spans max(1.05, shift - 1.05 - w1) to min(1.05 + w2, shift - 1.05),
# and the room is the span's ends plus 2 x 1.05 less two spaces of 2.1 um.
# w1 16, w2 24: shift 22.1, A 5.05 to 21.05, room 24.0 um; w1 16, w2 20:
# shift 20.1, A 3.05 to 19.05, room 20.0 um; w1 24, w2 16: shift 22.1,
# A 1.05 to 17.05, room 16.0 um.

namespace eval draw {}
source [file join $root layout draw.tcl]
source [file join $root layout load_plan.tcl]

test layout-plan-room {C1's room on A equals the hand calculation with either spiral the wider} -body {
    lmap {w1 w2} {16 24 16 20 24 16} {
        format %.2f [load_plan::c1_room $w1 2.1 $w2 2.1]
    }
} -result {24.00 20.00 16.00}

test layout-plan-fold {C1 is folded to its room, and to 24 um where the room is larger} -body {
    lmap {w1 w2} {16 20 24 24} {
        format %.2f [load_plan::c1_fold $w1 2.1 $w2 2.1]
    }
} -result {20.00 24.00}

# --------------------------------------------------------------------------
# Footprints
# --------------------------------------------------------------------------
# The load places each array in a narrow gap between two spiral pins: C1
# within 24 um by 10 um, C2 within 20 um by about 8 um. The case draws the
# last sizes of the run drawn-2026-12-23.

proc footprint {cell} {
    global cases
    lassign [magic_run [file join $cases layout_footprint.tcl]] code output
    if {$code || ![regexp "OUTLINE $cell (\\S+) (\\S+) (\\S+) (\\S+)" $output -> x1 y1 x2 y2]} {
        error "no outline of $cell in: $output"
    }
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

test layout-footprint-c1 {C1 fits 24 um along and 10 um across} -body {
    lassign [footprint c1] along across
    list [expr {$along <= 24}] [expr {$across <= 10}]
} -result {1 1}

test layout-footprint-c2 {C2 fits 20 um along and 8 um across} -body {
    lassign [footprint c2] along across
    list [expr {$along <= 20}] [expr {$across <= 8}]
} -result {1 1}

cleanupTests
