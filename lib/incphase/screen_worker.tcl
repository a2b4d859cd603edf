# ==========================================================================
# screen_worker.tcl   One slice of the sizer's screen in its own process
# ==========================================================================

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require incphase

if {[llength $argv] != 7} {
    puts stderr "usage: screen_worker.tcl SPEC LIMITS TABLE HYBRID BOUND FIRST LAST"
    exit 2
}
lassign $argv spec_path limits_path table_path hybrid bound first last
set limits [incphase::limits::read_file $limits_path]
set spec [incphase::spec::read_file $spec_path $limits]
set table [incphase::varactor::read_table $table_path]
incphase::sizer::prepare $spec $limits $table $hybrid $bound
puts [incphase::sizer::screen_slice $first $last]
