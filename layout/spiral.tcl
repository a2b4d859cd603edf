# ==========================================================================
# spiral.tcl   Octagonal TopMetal2 spiral inductor for Magic
# ==========================================================================

source [file join [file dirname [info script]] sizes.tcl]

namespace eval spiral {

    # ----------------------------------------------------------------------
    # Drawing rules (um)
    # ----------------------------------------------------------------------

    variable rule
    array set rule {
        grid           0.005
        min_width      2.0
        min_space      2.1
        margin        30.0
        lead           2.0
        pin            1.0
        via            0.9
        via_space      1.06
        via_enclosure  0.5
        max_turns      2
    }

    # GDS layers that Magic cannot write
    variable layer
    array set layer {
        ind_pin   {27 2}
        ind_text  {27 25}
        text      {63 0}
    }
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc spiral::snap {value} {
    variable rule
    return [format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]]
}

proc spiral::snap_up {value} {
    variable rule
    return [format %.3f [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]]
}

proc spiral::snap_down {value} {
    variable rule
    return [format %.3f [expr {floor($value / $rule(grid) + 1e-6) * $rule(grid)}]]
}

# Half length of the flat side of an octagon whose flats lie half apart
proc spiral::flat {half} {
    return [snap [expr {$half * (sqrt(2.0) - 1.0)}]]
}

# Shortest decimal form, as a SPICE value wants it
proc spiral::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

proc spiral::mirror {points} {
    set mirrored {}
    foreach {x y} $points {
        lappend mirrored [snap [expr {-$x}]] $y
    }
    return $mirrored
}

# --------------------------------------------------------------------------
# Geometry
# --------------------------------------------------------------------------
# Returns the shapes in um as a dict, with the marker's lower edge on y = 0
# and the spiral centred on x = 0: polygons as flat point lists, boxes as
# x1 y1 x2 y2, and the leads with LA first. Nothing here needs Magic, so
# the tests and the schematic writer call it under tclsh. -lead is the
# length of each lead from the outer turn to the pin end, the margin and
# the foot when empty.

proc spiral::geometry {args} {
    variable rule
    set options [dict merge {-turns 1 -width 6.0 -space 2.1 -diameter 40.0 -lead {}} $args]
    set turns    [dict get $options -turns]
    set width    [dict get $options -width]
    set space    [dict get $options -space]
    set diameter [dict get $options -diameter]
    set lead     [dict get $options -lead]
    if {$lead eq ""} {
        set lead [expr {$rule(margin) + $rule(lead)}]
    }
    if {![string is double -strict $lead] || $lead < $rule(margin) + $rule(lead) - 1e-9} {
        error "spiral: lead must be at least [expr {$rule(margin) + $rule(lead)}] um, not '$lead'"
    }

    # Checks
    if {![string is integer -strict $turns] || $turns < 1 || $turns > $rule(max_turns)} {
        error "spiral: turns must be 1 to $rule(max_turns), not '$turns'"
    }
    foreach {name value least} [list width $width $rule(min_width) space $space $rule(min_space) diameter $diameter $rule(grid)] {
        if {![string is double -strict $value] || $value < $least - 1e-9} {
            error "spiral: $name must be at least $least um, not '$value'"
        }
        if {abs([snap [expr {$value / 2.0}]] * 2.0 - $value) > 1e-6} {
            error "spiral: $name $value um is not an even number of [expr {$rule(grid) * 1000}] nm grid steps"
        }
    }
    set width    [expr {double($width)}]
    set space    [expr {double($space)}]
    set diameter [expr {double($diameter)}]
    set pitch    [expr {$width + $space}]

    # Turn k has inner and outer half sizes inner(k) and outer(k)
    set last [expr {$turns - 1}]
    for {set k 0} {$k < $turns} {incr k} {
        set inner($k) [snap [expr {$diameter / 2.0 + $k * $pitch}]]
        set outer($k) [snap [expr {$inner($k) + $width}]]
    }
    set centre [snap [expr {$rule(margin) + $outer($last)}]]

    # Bottom gap of the first turn and the leads below it
    set gap  [snap [expr {$space / 2.0}]]
    set edge [snap [expr {$gap + $width}]]
    if {$edge > [flat $outer(0)]} {
        set least [expr {2.0 * ($edge / (sqrt(2.0) - 1.0) - $width)}]
        error [format "spiral: diameter %g um is too small for leads of %g um at %g um spacing; it must be at least %.2f um" \
            $diameter $width $space $least]
    }

    # Crossover at the top between the first and the second turn
    # The TopMetal2 bridge climbs one pitch at 45 degrees. Each turn end
    # that it passes keeps a spacing to its diagonal, and the TopMetal1
    # bridge lands on the turn ends beyond with one or more via columns.
    set tops {}
    set cuts {}
    if {$turns == 2} {
        set low  [expr {$centre + $inner(0) + $width / 2.0}]
        set high [expr {$low + $pitch}]
        set lower [snap [expr {($width * sqrt(2.0) - 2.0 * $width - $space) / 2.0}]]
        set upper [snap [expr {$lower - $width * (sqrt(2.0) - 1.0)}]]
        set end   [snap_up [expr {$lower + $width + $space * sqrt(2.0)}]]
        set reach [expr {min($width, [flat $outer(0)] - $end)}]
        set column [expr {$rule(via) + 2 * $rule(via_enclosure)}]
        if {$reach < $column - 1e-9} {
            set least [expr {2.0 * (($end + $column) / (sqrt(2.0) - 1.0) - $width)}]
            error [format "spiral: diameter %g um leaves no room for the crossover vias of two turns of %g um; it must be at least %.2f um" \
                $diameter $width $least]
        }
        set columns [expr {int(($reach - 2 * $rule(via_enclosure) + $rule(via_space)) / ($rule(via) + $rule(via_space)) + 1e-9)}]
        set landing [snap_down [expr {$columns * $rule(via) + ($columns - 1) * $rule(via_space) + 2 * $rule(via_enclosure)}]]
        set half [expr {$width / 2.0}]
        set bridge [list \
            -$end [expr {$low - $half}] $lower [expr {$low - $half}] \
            [expr {$lower + $pitch}] [expr {$high - $half}] $end [expr {$high - $half}] \
            $end [expr {$high + $half}] [expr {$upper + $pitch}] [expr {$high + $half}] \
            $upper [expr {$low + $half}] -$end [expr {$low + $half}]]
        set under [list \
            [expr {$end + $landing}] [expr {$low - $half}] [expr {-$lower}] [expr {$low - $half}] \
            [expr {-$lower - $pitch}] [expr {$high - $half}] [expr {-$end - $landing}] [expr {$high - $half}] \
            [expr {-$end - $landing}] [expr {$high + $half}] [expr {-$upper - $pitch}] [expr {$high + $half}] \
            [expr {-$upper}] [expr {$low + $half}] [expr {$end + $landing}] [expr {$low + $half}]]
        set tops [list 0 $end 1 $end]
        lappend cuts [list $end [expr {$low - $half}] [expr {$end + $landing}] [expr {$low + $half}]]
        lappend cuts [list [expr {-$end - $landing}] [expr {$high - $half}] [expr {-$end}] [expr {$high + $half}]]
    }

    # Turns, drawn as right and left halves between their gaps
    set m7 {}
    for {set k 0} {$k < $turns} {incr k} {
        set bottom [expr {$k == 0 ? $gap : 0.0}]
        set top    [expr {[dict exists $tops $k] ? [dict get $tops $k] : 0.0}]
        set ti [flat $inner($k)]
        set to [flat $outer($k)]
        set half [list \
            $bottom [expr {$centre - $outer($k)}] $to [expr {$centre - $outer($k)}] \
            $outer($k) [expr {$centre - $to}] $outer($k) [expr {$centre + $to}] \
            $to [expr {$centre + $outer($k)}] $top [expr {$centre + $outer($k)}] \
            $top [expr {$centre + $inner($k)}] $ti [expr {$centre + $inner($k)}] \
            $inner($k) [expr {$centre + $ti}] $inner($k) [expr {$centre - $ti}] \
            $ti [expr {$centre - $inner($k)}] $bottom [expr {$centre - $inner($k)}]]
        lappend m7 $half [mirror $half]
    }

    # Leads from the first turn to the port shapes below the marker
    set foot [snap [expr {$rule(margin) - $lead}]]
    set m6 {}
    set via6 $cuts
    if {$turns == 1} {
        set head [expr {$centre - $outer(0)}]
    } else {
        set head [expr {$centre - $inner(0)}]
        lappend via6 [list $gap [expr {$centre - $outer(0)}] $edge $head]
        lappend via6 [list -$edge [expr {$centre - $outer(0)}] -$gap $head]
    }
    set leads [list [list -$edge $foot -$gap $head] [list $gap $foot $edge $head]]
    if {$turns == 2} {
        lappend m6 $under
        lappend m7 $bridge
    }

    # Marker, the outer turn grown by the margin
    set reach [snap [expr {$outer($last) + $rule(margin)}]]
    set corner [flat $reach]
    set marker [list \
        $corner [expr {$centre - $reach}] $reach [expr {$centre - $corner}] \
        $reach [expr {$centre + $corner}] $corner [expr {$centre + $reach}] \
        -$corner [expr {$centre + $reach}] -$reach [expr {$centre + $corner}] \
        -$reach [expr {$centre - $corner}] -$corner [expr {$centre - $reach}]]

    return [dict create \
        m7 [lmap polygon $m7 {lmap value $polygon {snap $value}}] \
        m6 [lmap polygon $m6 {lmap value $polygon {snap $value}}] \
        via6 [lmap box $via6 {lmap value $box {snap $value}}] \
        leads [lmap box $leads {lmap value $box {snap $value}}] \
        lead_layer [expr {$turns == 1 ? "m7" : "m6"}] \
        marker [lmap value $marker {snap $value}] \
        centre $centre]
}

# --------------------------------------------------------------------------
# Recognition cell
# --------------------------------------------------------------------------
# Magic's GDS style has no layer for the kit's inductor pins (27/2), their
# texts (27/25) or the device text (63/0), so these are written here as a
# small GDS cell, which Magic reads read-only and copies to its output.

proc spiral::record {type format args} {
    set data [binary format $format {*}$args]
    return [binary format SS [expr {4 + [string length $data]}] $type][set data]
}

proc spiral::string_record {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return [binary format SS [expr {4 + [string length $text]}] $type]$text
}

# GDS reals: sign, excess-64 exponent of 16, 56-bit fraction
proc spiral::real8 {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * (2.0 ** 56)))}]
    return [binary format W [expr {((64 + $exponent) << 56) | $fraction}]]
}

proc spiral::nm {value} {
    return [expr {round($value * 1000.0)}]
}

proc spiral::write_marks {path name boxes texts} {
    set dates [lrepeat 12 0]
    set stream [record 0x0002 S 600]
    append stream [record 0x0102 S12 $dates]
    append stream [string_record 0x0206 $name]
    append stream [binary format SS 20 0x0305][real8 1e-3][real8 1e-9]
    append stream [record 0x0502 S12 $dates]
    append stream [string_record 0x0606 $name]
    foreach {pair box} $boxes {
        lassign $pair number datatype
        lassign [lmap value $box {nm $value}] x1 y1 x2 y2
        append stream [record 0x0800 {}]
        append stream [record 0x0D02 S $number]
        append stream [record 0x0E02 S $datatype]
        append stream [record 0x1003 I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        append stream [record 0x1100 {}]
    }
    foreach {pair place text} $texts {
        lassign $pair number datatype
        append stream [record 0x0C00 {}]
        append stream [record 0x0D02 S $number]
        append stream [record 0x1602 S $datatype]
        append stream [record 0x1003 I2 [lmap value $place {nm $value}]]
        append stream [string_record 0x1906 $text]
        append stream [record 0x1100 {}]
    }
    append stream [record 0x0700 {}]
    append stream [record 0x0400 {}]
    set channel [open $path wb]
    puts -nonewline $channel $stream
    close $channel
}

# --------------------------------------------------------------------------
# Drawing in Magic
# --------------------------------------------------------------------------

proc spiral::coordinates {values} {
    return [lmap value $values {string cat $value um}]
}

proc spiral::paint_box {layer box} {
    box values {*}[coordinates $box]
    paint $layer
}

# Draws the spiral into the cell being edited and places its recognition
# cell, written to folder. Returns the geometry dict.
proc spiral::draw {name folder args} {
    variable rule
    variable layer
    set shapes [geometry {*}$args]

    # Marker, with the well block that the kit's inductors carry
    polygon inductor {*}[coordinates [dict get $shapes marker]]
    polygon pblock {*}[coordinates [dict get $shapes marker]]

    # Metal and vias
    foreach polygon [dict get $shapes m7] {
        polygon m7 {*}[coordinates $polygon]
    }
    foreach polygon [dict get $shapes m6] {
        polygon m6 {*}[coordinates $polygon]
    }
    set lead_layer [dict get $shapes lead_layer]
    foreach box [dict get $shapes leads] {
        paint_box $lead_layer $box
    }
    foreach box [dict get $shapes via6] {
        paint_box via6 $box
    }

    # Pins across the marker's edge, with their texts and the device text
    set boxes {}
    set texts {}
    foreach box [dict get $shapes leads] terminal {LA LB} {
        lassign $box x1 - x2 -
        lappend boxes $layer(ind_pin) [list $x1 -$rule(pin) $x2 $rule(pin)]
        lappend texts $layer(ind_text) [list [expr {($x1 + $x2) / 2.0}] 0.0] $terminal
    }
    lappend texts $layer(text) [list 0.0 [dict get $shapes centre]] inductor2
    set marks ${name}_marks
    set path [file join $folder $marks.gds]
    write_marks $path $marks $boxes $texts
    set top [cellname list self]
    gds readonly true
    gds read $path
    load $top -silent
    box values 0 0 0 0
    getcell $marks child 0 0 parent 0 0
    select clear

    return $shapes
}

# --------------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------------
# A spiral of the design takes its geometry from the sizes file that the
# sizer writes, build/sizes.tcl unless given. A missing file or key is an
# error, so a cell is never drawn at any other size.

proc spiral::sizes {key {path build/sizes.tcl}} {
    set names {width w_um space s_um diameter d_um turns turns lead lead_um}
    set found [sizes::read spiral $path [lmap {option suffix} $names {string cat ${key}_ $suffix}]]
    set chosen [list source $path]
    foreach {option suffix} $names {
        dict set chosen $option [dict get $found ${key}_$suffix]
    }
    return $chosen
}

# --------------------------------------------------------------------------
# Cell wrappers
# --------------------------------------------------------------------------
# Both exit Magic with status 1 on any error, because Magic otherwise
# reports a script error and exits 0.

# Draws cell name from the options of spiral::geometry, with ports LA and
# LB on the leads below the marker, runs edit in the cell and writes
# FOLDER/NAME.gds.
proc spiral::write {name folder options {edit {}}} {
    if {[catch {
        file mkdir $folder
        load $name -silent
        set shapes [draw $name $folder {*}$options]

        # Ports on the lead ends outside the marker
        foreach box [dict get $shapes leads] terminal {LA LB} order {1 2} {
            lassign $box x1 y1 x2
            box values {*}[coordinates [list $x1 $y1 $x2 0.0]]
            label $terminal c [dict get $shapes lead_layer]
            port make $order
        }

        uplevel #0 $edit
        select top cell
        gds write [file join $folder $name.gds]
    } message]} {
        puts stderr "spiral: $name: $message"
        exit 1
    }
    quit -noprompt
}

# Draws a cell of the design into build/gds, sized by spiral::sizes
proc spiral::cell {name key} {
    if {[catch {
        set chosen [sizes $key]
        puts "spiral: $name from [dict get $chosen source]: [dict remove $chosen source]"
    } message]} {
        puts stderr "spiral: $name: [regsub {^spiral: } $message {}]"
        exit 1
    }
    write $name [file join build gds] [list \
        -turns [dict get $chosen turns] -width [dict get $chosen width] \
        -space [dict get $chosen space] -diameter [dict get $chosen diameter] \
        -lead [dict get $chosen lead]]
}
