# ==========================================================================
# em_cells.tcl   Spiral cells for the field solves of make em
# ==========================================================================
# Prints one line a cell: case file, the case file of its ports' short
# standard, name, turns, w, s, d, lead (- for the generator's), ground and
# set. The short depends on the turns (the leads' metal), w, s and the
# ground only, so cells share it. The reference set comes from
# characterise/em_reference.txt, the drawn spirals from the sizes file,
# each named by its role and geometry, so that a re-size that keeps a
# spiral keeps its solve.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout spiral.tcl]

proc short {cases turns width space ground} {
    file join $cases [format "em_short_n%d_w%g_s%g_%s.txt" [expr {$turns > 1 ? 2 : 1}] $width $space $ground]
}

proc fail {message} {
    puts stderr "em_cells: $message"
    exit 1
}

lassign [list [file join $root characterise em_reference.txt] build/sizes.tcl tests/cases] reference sizes cases
if {[llength $argv] >= 1} { set reference [lindex $argv 0] }
if {[llength $argv] >= 2} { set sizes [lindex $argv 1] }
if {[llength $argv] >= 3} { set cases [lindex $argv 2] }

# Reference set
if {[catch {open $reference r} channel]} {
    fail "cannot read $reference"
}
set version {}
set number 0
set lines {}
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {[lindex $line 0] eq "version"} {
        set version [lindex $line 1]
        continue
    }
    if {[llength $line] != 6} {
        fail "$reference line $number has [llength $line] fields, not name turns w d lead ground"
    }
    lassign $line name turns w d lead ground
    foreach {what value} [list turns $turns w $w d $d] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "$reference line $number: $what '$value' is not a positive number"
        }
    }
    if {$lead ne "-" && (![string is double -strict $lead] || $lead <= 0)} {
        fail "$reference line $number: lead '$lead' is neither a positive number nor -"
    }
    if {$ground ni {Metal1 Metal5}} {
        fail "$reference line $number: ground '$ground' is neither Metal1 nor Metal5"
    }
    lappend lines [list [file join $cases em_spiral_$name.txt] [short $cases $turns $w 2.1 $ground] \
        $name $turns $w 2.1 $d $lead $ground]
}
close $channel
if {$version eq ""} {
    fail "$reference names no version"
}
foreach line $lines {
    puts [concat $line $version]
}

# Drawn spirals: the load's on the arrays' substrate, the hub's on its plate
foreach {role ground} {l1 Metal1 l2 Metal1 hs Metal5 hp Metal5} {
    if {[catch {spiral::sizes spiral_$role $sizes} chosen]} {
        fail $chosen
    }
    dict with chosen {
        # Magic takes a cell name with a dot for a file, so p stands for it
        set name [string map {. p} [format "%s_n%d_w%g_s%g_d%g_l%g" $role $turns $width $space $diameter $lead]]
        puts [list [file join $cases em_spiral_$name.txt] [short $cases $turns $width $space $ground] \
            $name $turns $width $space $diameter $lead $ground drawn]
    }
}
