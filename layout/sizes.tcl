# ==========================================================================
# sizes.tcl   Reader of the sizer's sizes file for the generators
# ==========================================================================

namespace eval sizes {}

# The keys asked for, read from path in a safe interpreter, as a dict. A
# missing file, a file that does not read as Tcl or a missing key is an
# error that names who asked, so a cell is never drawn at any other size.
proc sizes::read {who path keys} {
    if {![file exists $path]} {
        error "$who: sizes file '$path' is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set child [interp create -safe]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        error "$who: $path cannot be read: $message"
    }
    set found {}
    foreach key $keys {
        if {[$child eval [list info exists sizes($key)]]} {
            dict set found $key [$child eval [list set sizes($key)]]
        }
    }
    interp delete $child
    set missing [lmap key $keys {expr {[dict exists $found $key] ? [continue] : $key}}]
    if {[llength $missing]} {
        error "$who: $path lacks [join $missing {, }]"
    }
    return $found
}
