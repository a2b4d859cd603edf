# ==========================================================================
# runner.test   The test runner's verdict on misses and file errors
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# Runs a copy of all.tcl on one test file with the given pending rows
proc run_suite {file rows} {
    global root cases
    set folder [scratch runner_[file rootname $file]]
    file mkdir [file join $folder tests] [file join $folder signoff]
    file copy [file join $root tests all.tcl] [file join $folder tests]
    file copy [file join $cases runner $file] [file join $folder tests one.test]
    set channel [open [file join $folder signoff pending] w]
    puts $channel [join $rows \n]
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $folder tests all.tcl]} output]
    list $code {*}[lrange [regexp -all -inline -line {^tests: [^\n]*} $output] 0 1]
}

test runner-listed {a failing test listed as a miss passes the run} -body {
    run_suite known_miss.tcl {{tests:miss:known  fails by design}}
} -result {0 {tests: 1 listed misses} {tests: 1 passed, 0 failed, 0 skipped}}

test runner-unlisted {a failing test not listed fails the run} -body {
    run_suite known_miss.tcl {{tests:miss:other  another case}}
} -result {1 {tests: 0 listed misses} {tests: 1 passed, 1 failed, 0 skipped}}

test runner-mended {a listed miss that passes fails the run} -body {
    run_suite known_miss.tcl {{tests:miss:known  fails by design} {tests:miss:passes  stale row}}
} -match glob -result {1 *}

test runner-file-error {a test file that errors fails the run} -body {
    run_suite file_error.tcl {}
} -match glob -result {1 *}

test runner-miss-and-error {a file error fails the run beside a listed miss} -body {
    run_suite miss_and_error.tcl {{tests:miss:known  fails by design}}
} -match glob -result {1 *}

cleanupTests
