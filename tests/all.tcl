# ==========================================================================
# all.tcl   Runs every test file and the list of known misses
# ==========================================================================

package require tcltest 2.5

# The test files run in this interpreter's global namespace, so the runner
# keeps its own state in the namespace runner. Its output file is named by
# the process, so that two runs at once keep apart.
namespace eval runner {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname $here]
    variable output [file join $root build tests output.[pid].txt]
    variable misses {}
}

# Listed misses
# A test named in a tests:miss:NAME row of signoff/pending may fail without
# failing the run. Every other failure, and a test file that errors, fails it.
namespace eval runner {
    file mkdir [file dirname $output]
    file delete $output
    set channel [open [file join $root signoff pending] r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:miss:(\S+)\s} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $channel
}

# Run
tcltest::configure -testdir $runner::here -singleproc 1 -outfile $runner::output \
    -errfile $runner::output {*}$argv
set runner::trouble [tcltest::runAllTests]
tcltest::configure -outfile stdout

# Verdict
namespace eval runner {
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    puts -nonewline $text

    set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    set failed [lsort -unique [lmap {- name} $failed {set name}]]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $text -> total passed skipped count]} {
        puts "tests: no summary line from tcltest, so the run counts as failed"
        exit 1
    }
    set unlisted [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]
    set listed   [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
    set mended   [lmap name $misses {expr {$name in $failed ? [continue] : $name}}]

    puts "tests: [llength $listed] listed misses"
    puts "tests: $passed passed, [llength $unlisted] failed, $skipped skipped"
    foreach name $listed {
        puts "tests: listed miss $name"
    }
    # A run of some files only cannot tell a mended miss from one not run
    set whole [expr {[llength $::argv] == 0}]
    foreach name $mended {
        if {$whole} {
            puts "tests: $name is listed as a miss in signoff/pending but did not fail; drop its row"
        }
    }
    if {[llength $unlisted] > 0} {
        puts "tests: failed: [join $unlisted {, }]"
        exit 1
    }
    if {[string match "*Test files exiting with errors*" $text] || ($trouble && [llength $failed] == 0)} {
        puts "tests: a test file ended with an error"
        exit 1
    }
    if {$whole && [llength $mended] > 0} {
        exit 1
    }
    exit 0
}
