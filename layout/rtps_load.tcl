# ==========================================================================
# rtps_load.tcl   Reflective load of the phase shifter
# ==========================================================================

source [file join [file dirname [info script]] spiral.tcl]
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] load_plan.tcl]

namespace eval load {
    namespace import ::draw::*

    # ----------------------------------------------------------------------
    # Drawing rules (um)
    # ----------------------------------------------------------------------

    variable rule
    array set rule {
        tm2_width       2.0
        topvia2         0.9
        topvia2_space   1.06
        topvia2_inside  0.5
        mim_m5          0.6
        mim_pin         0.2
        t_columns       2
        pblock_space    0.25
        m5_space        0.21
        rppd_block      0.18
        p_strap         2.0
        p_reach         1.0
        port            1.0
        rppd_head       0.43
        rppd_pad        0.15
        rppd_gap        1.0
        vt_reach        1.0
        ring_overlap    0.3
        via_spot        {0.6 0.6 0.6 0.6 1.3 2.0}
        via_step        0.3
    }

    # GDS layers that Magic cannot write
    variable layer
    array set layer {
        extblock {111 0}
    }

    variable cells {rtps_spiral_l1 rtps_spiral_l2 rtps_c1 rtps_c2}
    set rule(tm2_space) $::load_plan::tm2_space
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

# Bounding box of a placed instance, from the box that getcell leaves
proc load::placed_box {} {
    lmap value [box values] {snap $value}
}

# The sizes that the load draws with
proc load::sizes {path} {
    sizes::read load $path {spiral_l1_w_um spiral_l1_s_um spiral_l2_w_um spiral_l2_s_um
        cbyp_w_um cbyp_l_um rfeed_w_um rfeed_l_um}
}

# Pin span of a spiral across its feet: gap, edge
proc load::pins {sizes key} {
    load_plan::pins [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_s_um]
}

# --------------------------------------------------------------------------
# Subcells
# --------------------------------------------------------------------------

# Box of a label in a cell, in the cell's own coordinates
proc load::label_box {cell name} {
    load $cell -silent
    box values 0 0 0 0
    if {[catch {findlabel $name}] || [llength [box values]] != 4} {
        error "load: cell $cell has no label $name"
    }
    set place [placed_box]
    load rtps_load -silent
    return $place
}

# Magic's orientation 90 turns a cell clockwise: x y becomes y -x
proc load::turn {place orientation dx dy} {
    lassign $place x1 y1 x2 y2
    if {$orientation eq "90"} {
        lassign [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] x1 y1 x2 y2
    }
    list [snap [expr {$x1 + $dx}]] [snap [expr {$y1 + $dy}]] [snap [expr {$x2 + $dx}]] [snap [expr {$y2 + $dy}]]
}

# Places cell turned so that its longer side runs along y, with the lower
# left corner of its bounding box on x y. Returns the orientation, the
# shift of the cell's origin and the placed bounding box.
proc load::place_block {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [placed_box] x1 y1 x2 y2
    delete
    set orientation [expr {($x2 - $x1) > ($y2 - $y1) ? "90" : "0"}]
    lassign [turn [list $x1 $y1 $x2 $y2] $orientation 0 0] x1 y1 x2 y2
    set dx [snap [expr {$x - $x1}]]
    set dy [snap [expr {$y - $y1}]]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${dx}um ${dy}um
    select clear
    list $orientation $dx $dy [turn [list $x1 $y1 $x2 $y2] 0 $dx $dy]
}

# Size of a cell's bounding box across x and along y once placed
proc load::block_size {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [placed_box] x1 y1 x2 y2
    delete
    set short [expr {min($x2 - $x1, $y2 - $y1)}]
    set long [expr {max($x2 - $x1, $y2 - $y1)}]
    list $short $long
}

# --------------------------------------------------------------------------
# Load
# --------------------------------------------------------------------------
# L2 sits left of the gap with its pins pointing right, L1 right of it
# with its pins pointing left. A, the pins' common node, faces across the
# gap on TopMetal2 over C1; T lies below A on L2's side over Cbyp, and B
# above A on L1's side over C2. Every RF join is a pad over the device it
# lands on, so the wire between pins is the gap alone.

proc load::draw {sizes} {
    variable rule
    variable layer
    set lead $spiral::rule(lead)

    # Subcells, as built, read unchanged
    gds readonly true
    foreach cell $load::cells {
        set path [file join build gds $cell.gds]
        if {![file exists $path]} {
            error "load: $path is missing; build the cell first"
        }
        gds read $path
    }
    load rtps_load -silent

    # Spiral pins across their feet
    lassign [pins $sizes spiral_l1] gap1 edge1
    lassign [pins $sizes spiral_l2] gap2 edge2

    # Gap: C1's block, its gate pad held off L1's B pin, and Cbyp's bottom
    # plate fit across it and the two feet
    lassign [block_size rtps_c1] c1_across c1_along
    lassign [block_size rtps_c2] c2_across c2_along
    set width  [dict get $sizes cbyp_w_um]
    set length [dict get $sizes cbyp_l_um]
    set gap [snap [expr {max($c1_across + $rule(tm2_space) - $lead,
        $spiral::rule(pin) + $rule(mim_pin) + $width + $rule(mim_m5) - 2 * $lead,
        $c2_across + 2 * $rule(pblock_space) - 2 * $lead)}]]
    set gap [expr {max($gap, $rule(tm2_width))}]
    set left  [expr {-$lead}]
    set right [expr {$gap + $lead}]

    # Spirals: L2's LA on A and LB on T, L1's LA on A and LB on B, with
    # L1's A pin centred on L2's
    lassign [load_plan::a_span [dict get $sizes spiral_l1_w_um] [dict get $sizes spiral_l1_s_um] \
        [dict get $sizes spiral_l2_w_um] [dict get $sizes spiral_l2_s_um]] shift a_low a_high
    box values 0 0 0 0
    getcell rtps_spiral_l2 90h child 0 0 parent ${left}um 0
    select clear
    box values 0 0 0 0
    getcell rtps_spiral_l1 90v child 0 0 parent ${right}um ${shift}um
    select clear
    set b_low  [expr {$shift + $gap1}]
    set b_high [expr {$shift + $edge1}]

    # A across the gap over C1, whose pad keeps clear of L1's B pin and of
    # T below
    set a_bar [paint_box m7 0 $a_low $gap $a_high]
    name_box A m7 $a_bar
    set c1_x [expr {$gap - $rule(tm2_space) - $c1_across}]
    set c1_y [expr {($a_low + $a_high - $c1_along) / 2.0}]
    set c1 [place_block rtps_c1 $c1_x $c1_y]
    lassign [lindex $c1 3] cx1 cy1 cx2 cy2
    if {$cy1 < -$gap2 + $rule(tm2_space) || $cx1 < $left} {
        error "load: C1's block ([format %.2f $c1_along] um) does not fit between T and B"
    }

    # C1's pad joined to L2's A pin over its whole height, so that no
    # TopMetal2 notch is left between them
    lassign [turn [label_box rtps_c1 G] [lindex $c1 0] [lindex $c1 1] [lindex $c1 2]] gx1 gy1 gx2 gy2
    paint_box m7 0 [expr {max($gy1, $gap2)}] [expr {$gx1 + $rule(tm2_width)}] [expr {min($gy2, $edge2)}]

    # B: C2's pad against L1's B pin, above C1's pad, and held off L2's A
    # pin where it reaches past the gap's first 2 um. Its substrate ring
    # keeps PWB.f's distance from the spirals' well block.
    # A block so narrow that its pad's middle would lie behind B's pin edge
    # (x = gap) ends where C1's does instead, so that the pad lies in front
    # of the pin and VSS's strip up the blocks' right side crosses both
    # rings; B's tab then reaches back to the pad's middle.
    set c2_x [expr {min($gap, $right - $rule(pblock_space) - $c2_across)}]
    if {$c2_x + $c2_across / 2.0 > $gap} {
        set c2_x [expr {$cx2 - $c2_across}]
    }
    set c2_y [expr {max($cy2, $b_low) + $rule(tm2_space)}]
    if {$c2_x < $rule(tm2_space)} {
        set c2_y [expr {max($c2_y, $edge2 + $rule(tm2_space))}]
    }
    set c2 [place_block rtps_c2 $c2_x $c2_y]
    lassign [lindex $c2 3] dx1 dy1 dx2 dy2
    if {$dx1 < $left + $rule(pblock_space) || $dy1 > $b_high - $rule(tm2_width)} {
        error "load: C2's block does not fit beside L1's B pin"
    }
    set b_tab [paint_box m7 [expr {min($gap - $rule(tm2_width), ($dx1 + $dx2) / 2.0)}] $dy1 $gap [expr {min($dy2, $b_high)}]]
    name_box B m7 $b_tab

    # P on C1's drain-source strap, just past the block's end, so that the
    # load holds no wire of P; the hybrid's wire to it is the top cell's
    lassign $c1 orientation dx dy
    lassign [turn [label_box rtps_c1 DS] $orientation $dx $dy] x1 y1 x2 y2
    set p_top [expr {$y2 + $rule(p_reach)}]
    set p_strap [paint_box m3 $x1 $y1 [expr {max($x2, $x1 + $rule(p_strap))}] $p_top]
    name_box P m3 [list [lindex $p_strap 0] [expr {$p_top - $rule(port)}] [lindex $p_strap 2] $p_top] 1

    # Cbyp under L2's T pin, its plate below C1's block
    set t_pin [list 0 [expr {-$edge2}] $gap [expr {-$gap2}]]
    # The kit's LVS cuts a MIM where it meets an inductor pin, and L2's pin
    # shapes reach 1 um out of its marker
    set mim_x [expr {$left + $spiral::rule(pin) + $rule(mim_pin)}]
    set mim_top [expr {-$gap2}]
    set cap [cmim $mim_x [expr {$mim_top - $length}] $width $length]

    # T from L2's pin into the top plate through TopVia2
    set t_pad [paint_box m7 {*}$t_pin]
    name_box T m7 $t_pad
    # TopVia2 only in the first columns by the pin, so that T leaves
    # TopMetal2 where it enters the gap
    lassign [dict get $cap top] tx1 ty1 tx2 ty2
    set inside $rule(topvia2_inside)
    set via_x1 [expr {max(0, $tx1) + $inside}]
    set via_x2 [expr {min($gap, $tx2, $via_x1 + $rule(t_columns) * ($rule(topvia2) + $rule(topvia2_space)) - $rule(topvia2_space)) }]
    paint_box via6 $via_x1 [expr {max([lindex $t_pin 1], $ty1) + $inside}] \
        $via_x2 [expr {[lindex $t_pin 3] - $inside}]

    # Tuning feed: T carried down on TopMetal2 past the capacitor to Rfeed
    lassign [dict get $cap bottom] bx1 by1 bx2 by2
    set feed_x $left
    set feed_y [expr {$by1 - $rule(m5_space) - [lindex $rule(via_spot) end]}]
    set feed [stair $feed_x $feed_y m7 m1]
    lassign [dict get $feed m7] fx1 fy1 fx2 fy2
    paint_box m7 $fx1 $fy1 $fx2 [lindex $t_pin 3]
    lassign [dict get $feed m1] fx1 fy1 fx2 fy2
    set feed_x [expr {($fx1 + $fx2) / 2.0}]

    # Rfeed below, R1 up to T, R2 down to VT
    set rfeed_w [dict get $sizes rfeed_w_um]
    set rfeed_l [dict get $sizes rfeed_l_um]
    set half [expr {$rfeed_l / 2.0 + $rule(rppd_head)}]
    set rfeed_y [snap [expr {$fy1 - $rule(rppd_gap) - $half}]]
    # The generator puts the lower left of the cell's bounding box on the
    # box, not its origin
    set corner_x [snap [expr {$feed_x - $rfeed_w / 2.0}]]
    set corner_y [snap [expr {$rfeed_y - $half}]]
    box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
    magic::gencell sg13g2::rppd rfeed w $rfeed_w l $rfeed_l bar 0 guard 0 vias 0
    select clear
    set r1_y [expr {$rfeed_y + $half - $rule(rppd_pad)}]
    set r2_y [expr {$rfeed_y - $half + $rule(rppd_pad)}]
    paint_box m1 [expr {$feed_x - 0.3}] $r1_y [expr {$feed_x + 0.3}] $fy2
    set vt_pad [paint_box m1 [expr {$feed_x - $rule(port)}] [expr {$r2_y - $rule(vt_reach) - $rule(port)}] \
        [expr {$feed_x + $rule(port)}] [expr {$r2_y - $rule(vt_reach)}]]
    paint_box m1 [expr {$feed_x - 0.3}] [lindex $vt_pad 3] [expr {$feed_x + 0.3}] $r2_y
    name_box VT m1 $vt_pad 2

    # rppd needs EXTBlock over its poly, which Magic does not write
    set block [list [expr {$feed_x - $rfeed_w / 2.0 - $rule(rppd_block)}] [expr {$rfeed_y - $half}] \
        [expr {$feed_x + $rfeed_w / 2.0 + $rule(rppd_block)}] [expr {$rfeed_y + $half}]]
    set marks rtps_load_marks
    set path [file join build gds $marks.gds]
    spiral::write_marks $path $marks [list $layer(extblock) [lmap value $block {snap $value}]] {}
    gds read $path
    load rtps_load -silent
    box values 0 0 0 0
    getcell $marks child 0 0 parent 0 0
    select clear

    # VSS: Cbyp's bottom plate down to metal1, then up the right side to
    # both blocks' substrate rings
    set spot [lindex $rule(via_spot) 0]
    set run [expr {4 * ($spot + $rule(via_step))}]
    set vss [stair [expr {min($bx2, $right) - $run}] [expr {$by1 - $rule(m5_space) - $spot}] m5 m1]
    lassign [dict get $vss m5] vx1 vy1 vx2 vy2
    paint_box m5 $vx1 $vy1 $vx2 $by1
    lassign [dict get $vss m1] vx1 vy1 vx2 vy2
    set vss_x [expr {($vx1 + $vx2) / 2.0}]
    set vss_y [expr {($vy1 + $vy2) / 2.0}]
    set tap [expr {$rule(ring_overlap)}]
    set strip_x [expr {min($cx2, $dx2) - $rule(ring_overlap) - 0.5}]
    paint_box m1 [expr {min($strip_x - 0.5, $vx1)}] $vy1 [expr {max($strip_x + 0.5, $vx2)}] $vy2
    paint_box m1 [expr {$strip_x - 0.5}] $vss_y [expr {$strip_x + 0.5}] [expr {$cy1 + $tap}]
    paint_box m1 [expr {$strip_x - 0.5}] [expr {$cy2 - $tap}] [expr {$strip_x + 0.5}] [expr {$dy1 + $tap}]
    set vss_pad [paint_box m1 [expr {$vss_x - $rule(port)}] [expr {$vy1 - 2 * $rule(port)}] \
        [expr {$vss_x + $rule(port)}] $vy1]
    name_box VSS m1 $vss_pad 3
}

# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------
# Exits Magic with status 1 on any error, because Magic otherwise reports
# a script error and exits 0.

if {[catch {
    set sizes [load::sizes build/sizes.tcl]
    file mkdir [file join build gds]
    load::draw $sizes
    load rtps_load -silent
    select top cell
    gds write [file join build gds rtps_load.gds]
} message]} {
    puts stderr "load: rtps_load: [regsub {^load: } $message {}]"
    exit 1
}
quit -noprompt
