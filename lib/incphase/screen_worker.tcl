# ==========================================================================
# screen_worker.tcl   One slice of the sizer's screen in its own process
# ==========================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require incphase

if {[llength $argv] != 9} {
    puts stderr "usage: screen_worker.tcl SPEC LIMITS TABLE DRAWN SPIRALS HYBRID BOUND FIRST LAST"
    exit 2
}

# The sizer passes on what the worker prints, so an error is its one-line
# reason and no stack trace
if {[catch {
    lassign $argv spec_path limits_path table_path drawn_path spirals_path hybrid bound first last
    set incphase::rtps::table_path $spirals_path
    set limits [incphase::limits::read_file $limits_path]
    set spec [incphase::spec::read_file $spec_path $limits]
    set table [incphase::varactor::read_table $table_path]
    if {$drawn_path ne ""} {
        set table [incphase::drawn::apply $table [incphase::drawn::read_table $drawn_path]]
    }
    incphase::sizer::prepare $spec $limits $table $hybrid $bound
    puts [incphase::sizer::screen_slice $first $last]
} message]} {
    puts stderr $message
    exit 1
}
