# ==========================================================================
# spiral_schematic.tcl   Schematic writer for the spiral cells
# ==========================================================================

# The schematic takes its geometry where the cell file does, from the
# sizes file (build/sizes.tcl unless given), but never runs the drawing
# code, so a layout that draws the wrong spiral fails LVS.

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout spiral.tcl]

proc usage {} {
    puts stderr "usage: tclsh extract/spiral_schematic.tcl CELL_FILE OUT_FILE ?SIZES_FILE?"
    exit 2
}

# Reads the spiral::cell call of a cell file without drawing anything
proc cell_call {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set child [interp create]
    $child eval {
        rename source {}
        proc source {args} {}
        namespace eval spiral {}
        proc spiral::cell {name key} {
            set ::found [list $name $key]
        }
    }
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "spiral_schematic: $path cannot be read: $message"
    }
    if {![$child eval {info exists ::found}]} {
        interp delete $child
        error "spiral_schematic: $path calls no spiral::cell"
    }
    set found [$child eval {set ::found}]
    interp delete $child
    return $found
}

proc write_schematic {cell_file out {sizes build/sizes.tcl}} {
    lassign [cell_call $cell_file] name key
    set chosen [spiral::sizes $key $sizes]
    foreach option {width space diameter turns} {
        if {![dict exists $chosen $option]} {
            error "spiral_schematic: $cell_file gives no $option for $name"
        }
    }

    # Same checks as the drawing, so a bad size fails here too
    spiral::geometry -turns [dict get $chosen turns] -width [dict get $chosen width] \
        -space [dict get $chosen space] -diameter [dict get $chosen diameter] -lead [dict get $chosen lead]

    set rule [string repeat = 74]
    set lines [list \
        "* $rule" \
        "* [file tail $out]   Schematic of $name from [dict get $chosen source]" \
        "* $rule" \
        "* Written by extract/spiral_schematic.tcl from $cell_file" \
        "" \
        "* The third node of the kit's inductor2 is its substrate" \
        ".subckt $name LA LB" \
        [format "L1 LA LB 0 inductor2 w=%su s=%su d=%su nr_r=%d" \
            [spiral::number [dict get $chosen width]] [spiral::number [dict get $chosen space]] \
            [spiral::number [dict get $chosen diameter]] [dict get $chosen turns]] \
        ".ends $name" \
        ""]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    usage
}
if {[catch {write_schematic {*}$argv} message]} {
    puts stderr $message
    exit 1
}
