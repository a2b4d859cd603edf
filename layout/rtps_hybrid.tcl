# ==========================================================================
# rtps_hybrid.tcl   Lumped quadrature hybrid of the phase shifter
# ==========================================================================

source [file join [file dirname [info script]] hub.tcl]
source [file join [file dirname [info script]] draw.tcl]

namespace eval hybrid {
    namespace import ::draw::*

    # ----------------------------------------------------------------------
    # Drawing rules (um)
    # ----------------------------------------------------------------------

    variable rule
    array set rule {
        tm2_space      2.1
        mim_m5         0.6
        topvia2_inside 0.5
        m5_space       0.21
        ring           0.36
        ring_cont      0.10
        tap            3.0
        rppd_block     0.18
        rppd_head      0.43
        rppd_pad       0.15
        via_spot       {0.6 0.6 0.6 0.6 1.3 2.0}
        via_step       0.3
        port           1.0
    }

    # GDS layers that Magic cannot write
    variable layer
    array set layer {
        extblock {111 0}
    }

    # Spiral cells and where each points from: through arms above and below,
    # cross arms right and left. Orientation in Magic's sense (90 turns
    # clockwise, x y to y -x), and the nets on LA and LB.
    variable arms {
        north rtps_spiral_hs 0   IN      THROUGH
        east  rtps_spiral_hp 90  THROUGH COUPLED
        south rtps_spiral_hs 180 COUPLED OUT
        west  rtps_spiral_hp 270 OUT     IN
    }
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc hybrid::sizes {path} {
    set keys {hybrid_form hybrid_cport_w_um hybrid_cport_l_um hybrid_cthrough_w_um hybrid_cthrough_l_um
        hybrid_bleed_w_um hybrid_bleed_l_um}
    foreach key {hs hp} {
        foreach suffix {w_um s_um d_um turns lead_um} {
            lappend keys spiral_${key}_$suffix
        }
    }
    set found [sizes::read hybrid $path $keys]
    if {[dict get $found hybrid_form] ne "lp1"} {
        error "hybrid: the generator draws form lp1, not [dict get $found hybrid_form]"
    }
    return $found
}

# cap_cmim of w by l centred on x y, its top plate joined to TopMetal2
# over it through TopVia2. Returns the Metal5 plate.
proc hybrid::capacitor {x y width length} {
    variable rule
    set plates [cmim [expr {$x - $width / 2.0}] [expr {$y - $length / 2.0}] $width $length]
    set inside $rule(topvia2_inside)
    lassign [dict get $plates top] tx1 ty1 tx2 ty2
    paint_box via6 [expr {$tx1 + $inside}] [expr {$ty1 + $inside}] [expr {$tx2 - $inside}] [expr {$ty2 - $inside}]
    dict get $plates bottom
}

# --------------------------------------------------------------------------
# Hybrid
# --------------------------------------------------------------------------
# The four spirals point at the hub from its sides. Each lead runs on over
# the lead of its neighbour to the middle of it, and the square where two
# leads cross is the node, with its cap_cmim under it. The hub's centre is
# the origin, and the two slots between each spiral's leads cross there.

proc hybrid::draw {sizes} {
    variable rule
    variable layer
    variable arms

    gds readonly true
    foreach cell {rtps_spiral_hs rtps_spiral_hp} {
        set path [file join build gds $cell.gds]
        if {![file exists $path]} {
            error "hybrid: $path is missing; build the cell first"
        }
        gds read $path
    }
    load rtps_hybrid -silent

    # Spirals, each marker where its leads end at the middle of the
    # neighbour's leads
    foreach {arm key} {through hs cross hp} {
        if {[dict get $sizes spiral_${key}_turns] != 1} {
            error "hybrid: spiral $key has [dict get $sizes spiral_${key}_turns] turns; the hub joins one-turn spirals' TopMetal2 leads"
        }
        set $arm [dict create width [dict get $sizes spiral_${key}_w_um] space [dict get $sizes spiral_${key}_s_um] \
            diameter [dict get $sizes spiral_${key}_d_um] lead [dict get $sizes spiral_${key}_lead_um]]
    }
    set hub [hub::stands $through $cross $rule(tm2_space)]
    set stand_through [dict get $hub through]
    set stand_cross [dict get $hub cross]
    puts [format "hybrid: markers %.3f and %.3f um off the centre lines, %.2f um apart at their corners" \
        $stand_through $stand_cross [dict get $hub space]]
    set through [dict get $hub half_through]
    set cross [dict get $hub half_cross]
    set places [dict create \
        north [list 0 $stand_through] east [list $stand_cross 0] \
        south [list 0 [expr {-$stand_through}]] west [list [expr {-$stand_cross}] 0]]
    foreach {side cell orientation - -} $arms {
        lassign [dict get $places $side] x y
        box values 0 0 0 0
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
        select clear
    }

    # Nodes: the squares where the leads cross, each a pad with its port
    # label and its capacitor under it
    set gap_x [dict get $through gap]
    set edge_x [dict get $through edge]
    set gap_y [dict get $cross gap]
    set edge_y [dict get $cross edge]
    set nodes [dict create \
        IN      [list -1 1  1] \
        THROUGH [list  1 1  2] \
        COUPLED [list  1 -1 3] \
        OUT     [list -1 -1 4]]
    set plates {}
    set pads {}
    dict for {name place} $nodes {
        lassign $place sx sy order
        set xs [lsort -real [list [expr {$sx * $gap_x}] [expr {$sx * $edge_x}]]]
        set ys [lsort -real [list [expr {$sy * $gap_y}] [expr {$sy * $edge_y}]]]
        set pad [paint_box m7 [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
        name_box $name m7 $pad $order
        dict set pads $name $pad
        set key [expr {$name eq "THROUGH" ? "cthrough" : "cport"}]
        set centre_x [expr {$sx * ($gap_x + $edge_x) / 2.0}]
        set centre_y [expr {$sy * ($gap_y + $edge_y) / 2.0}]
        dict set plates $name [capacitor $centre_x $centre_y \
            [dict get $sizes hybrid_${key}_w_um] [dict get $sizes hybrid_${key}_l_um]]
    }

    # VSS: one Metal5 plate under the hub over the four capacitors' plates,
    # so that each capacitor returns to ground over a short, wide path.
    # Narrow strips between them put inductance in series with each
    # capacitor, common to the ports they joined (the field solve of the
    # first drawing, doc/runs/hub-2026-12-23).
    set xs [concat {*}[lmap {name plate} $plates {list [lindex $plate 0] [lindex $plate 2]}]]
    set ys [concat {*}[lmap {name plate} $plates {list [lindex $plate 1] [lindex $plate 3]}]]
    paint_box m5 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]

    # Substrate tap under the hub's centre, down from Metal5
    set tap $rule(tap)
    set vss [stair [expr {-$tap / 2.0}] 0 m5 m1]
    lassign [dict get $vss m1] vx1 vy1 vx2 vy2
    set ring_x1 [expr {$vx1 - $rule(ring)}]
    set ring_x2 [expr {$vx2 + $rule(ring)}]
    set ring_y1 [expr {$vy1 - $rule(ring)}]
    set ring_y2 [expr {$vy2 + $rule(ring)}]
    paint_box psd $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set inset $rule(ring_cont)
    paint_box psc [expr {$ring_x1 + $inset}] [expr {$ring_y1 + $inset}] [expr {$ring_x2 - $inset}] [expr {$ring_y2 - $inset}]
    paint_box m1 $ring_x1 $ring_y1 $ring_x2 $ring_y2
    name_box VSS m1 [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] 5

    bleed $sizes $plates [dict get $pads THROUGH] [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]
}

# --------------------------------------------------------------------------
# Bleed
# --------------------------------------------------------------------------
# rppd standing beside THROUGH's and COUPLED's capacitors under the east
# spiral's leads: its upper end joins THROUGH's pad on a stair down from
# TopMetal2, its lower end the tap on Metal1. Its poly lies under
# TopMetal2 of the east spiral only, never under a marker. The stair
# starts on the pad, not on the spiral's lead, and keeps its TopMetal1
# clear of the capacitor.

proc hybrid::bleed {sizes plates pad tap} {
    variable rule
    variable layer
    set width [dict get $sizes hybrid_bleed_w_um]
    set length [dict get $sizes hybrid_bleed_l_um]
    set half [expr {$length / 2.0 + $rule(rppd_head)}]

    # Beside the east plates
    lassign [dict get $plates THROUGH] px1 py1 px2 py2
    lassign $pad ax1 ay1 ax2 ay2
    set spot [lindex $rule(via_spot) end]
    set x [snap [expr {max($px2 + $rule(m5_space), $ax2) + 1.0 + $width / 2.0}]]
    box values [snap [expr {$x - $width / 2.0}]]um [snap [expr {-$half}]]um [snap [expr {$x - $width / 2.0}]]um [snap [expr {-$half}]]um
    magic::gencell sg13g2::rppd bleed w $width l $length bar 0 guard 0 vias 0
    select clear
    set upper [expr {$half - $rule(rppd_pad)}]
    set lower [expr {-$half + $rule(rppd_pad)}]

    # Upper end: the stair from the pad's upper right corner
    set stair_y [expr {$ay2 - $spot / 2.0 - $rule(topvia2_inside)}]
    if {$stair_y - $spot / 2.0 - $rule(mim_m5) < $py2 + $rule(m5_space)} {
        error "hybrid: THROUGH's pad leaves no room for the bleed's stair above its capacitor"
    }
    set stair [stair [expr {$ax2 - $spot - $rule(topvia2_inside)}] $stair_y m7 m1]
    lassign [dict get $stair m1] mx1 my1 mx2 my2
    paint_box m1 [expr {min($mx1, $x - 0.3)}] $my1 [expr {max($mx2, $x + 0.3)}] $my2
    paint_box m1 [expr {$x - 0.3}] [expr {min($upper, $my1)}] [expr {$x + 0.3}] [expr {max($upper, $my2)}]

    # Lower end: Metal1 across to the tap
    lassign $tap vx1 vy1 vx2 vy2
    paint_box m1 [expr {$x - 0.3}] [expr {$lower - 1.0}] [expr {$x + 0.3}] $lower
    paint_box m1 [expr {($vx1 + $vx2) / 2.0 - 0.5}] [expr {$lower - 1.0}] [expr {$x + 0.3}] [expr {$lower - 0.4}]
    paint_box m1 [expr {($vx1 + $vx2) / 2.0 - 0.5}] [expr {$lower - 1.0}] [expr {($vx1 + $vx2) / 2.0 + 0.5}] $vy1

    # rppd needs EXTBlock over its poly, which Magic does not write
    set block [list [expr {$x - $width / 2.0 - $rule(rppd_block)}] [expr {-$half}] \
        [expr {$x + $width / 2.0 + $rule(rppd_block)}] $half]
    set marks rtps_hybrid_marks
    set path [file join build gds $marks.gds]
    spiral::write_marks $path $marks [list $layer(extblock) [lmap value $block {snap $value}]] {}
    gds read $path
    load rtps_hybrid -silent
    box values 0 0 0 0
    getcell $marks child 0 0 parent 0 0
    select clear
}

# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------
# Exits Magic with status 1 on any error, because Magic otherwise reports
# a script error and exits 0.

if {[catch {
    set sizes [hybrid::sizes build/sizes.tcl]
    file mkdir [file join build gds]
    hybrid::draw $sizes
    load rtps_hybrid -silent
    select top cell
    gds write [file join build gds rtps_hybrid.gds]
} message]} {
    puts stderr "hybrid: rtps_hybrid: [regsub {^hybrid: } $message {}]"
    exit 1
}
quit -noprompt
