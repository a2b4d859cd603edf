#!/usr/bin/env tclsh
# ==========================================================================
# load.tcl   Figures of the load bench from its ngspice log
# ==========================================================================
# Post script of the load bench: signoff runs it after each run of
# benches/load.sp with SIGNOFF_DIR and SIGNOFF_VDD set.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require incphase

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set figures [incphase::reflection::post $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)]
    puts [join [incphase::reflection::lines $figures] \n]
} message]} {
    puts stderr "load.tcl: $message"
    exit 1
}
