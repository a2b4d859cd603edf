# ==========================================================================
# command.test   Usage errors of the command line
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

# Exit code 2, the reason, and then the usage of that command alone
proc usage_error {command reason} {
    list 2 "incphase: $reason\nusage: incphase $command *"
}

proc usage_only {command} {
    list 2 "usage: incphase $command *"
}

# The * of a glob also takes newlines, so the lines are counted apart
proc one_usage {result} {
    lassign $result code output
    list $code [llength [split $output \n]]
}

# --------------------------------------------------------------------------
# Each command says what was wrong
# --------------------------------------------------------------------------

test usage-varactor-none {varactor without options names the missing ones} -body {
    incphase_run varactor
} -match glob -result [usage_error varactor {varactor: missing -corner, -conn, -fingers, -w, -l}]

test usage-varactor-conn {varactor with an unknown connection names it} -body {
    incphase_run varactor -corner tt -conn mos -fingers 8 -w 1 -l 0.5
} -match glob -result [usage_error varactor {varactor: -conn must be dsb or imos, not 'mos'}]

test usage-varactor-width {varactor with a garbled width names it} -body {
    incphase_run varactor -corner tt -conn dsb -fingers 8 -w 1u -l 0.5
} -match glob -result [usage_error varactor {varactor: -w must be a positive number, not '1u'}]

test usage-report-unknown {report of an unknown name names it} -body {
    incphase_run report foo
} -match glob -result [usage_error report {report: unknown report 'foo' (known: hybrid)}]

test usage-report-none {report without a name says so} -body {
    incphase_run report
} -match glob -result [usage_error report {report: no report given (known: hybrid)}]

test usage-prelayout-jobs {prelayout with no workers names the value} -body {
    incphase_run prelayout -jobs 0
} -match glob -result [usage_error prelayout {prelayout: -jobs must be a whole number of at least 1, not '0'}]

test usage-prelayout-no-value {prelayout with an option and no value names the option} -body {
    incphase_run prelayout -sizes
} -match glob -result [usage_error prelayout {prelayout: option -sizes has no value}]

test usage-characterise-bogus {characterise with an unknown option names it} -body {
    incphase_run characterise -bogus
} -match glob -result [usage_error characterise {characterise: unknown option '-bogus'}]

test usage-size-jobs {size with a garbled worker count names the value} -body {
    incphase_run size -jobs many
} -match glob -result [usage_error size {size: -jobs must be a whole number of at least 1, not 'many'}]

test usage-size-extra {size with a second specification names it} -body {
    incphase_run size spec/rtps60.tcl spec/other.tcl
} -match glob -result [usage_error size {size: unexpected argument 'spec/other.tcl'}]

test usage-size-twice {size with an option given twice names it} -body {
    incphase_run size -jobs 2 -jobs 3
} -match glob -result [usage_error size {size: option -jobs is given twice}]

# --------------------------------------------------------------------------
# Help and unknown commands
# --------------------------------------------------------------------------

test usage-size-help {size -h prints the usage of size and exits 2} -body {
    incphase_run size -h
} -match glob -result [usage_only size]

test usage-size-help-lines {size -h prints one line} -body {
    one_usage [incphase_run size -h]
} -result {2 1}

test usage-report-help {report -h prints the usage of report and exits 2} -body {
    incphase_run report -h
} -match glob -result [usage_only report]

test usage-one-command {a usage error prints the reason and one usage line} -body {
    one_usage [incphase_run prelayout -jobs 0]
} -result {2 2}

test usage-unknown-command {an unknown command is named and the usage of every command follows} -body {
    lassign [incphase_run frobnicate] code output
    set lines [split $output \n]
    set commands [lmap line [lrange $lines 1 end] {
        expr {[regexp {^(usage:| +) incphase (\S+)} $line -> - command] ? $command : [continue]}
    }]
    list $code [lindex $lines 0] [string match "usage: incphase *" [lindex $lines 1]] \
        [lmap command {characterise varactor report prelayout size} {expr {$command in $commands}}]
} -result {2 {incphase: unknown command 'frobnicate'} 1 {1 1 1 1 1}}

test usage-no-command {no command at all says so} -body {
    lindex [split [lindex [incphase_run] 1] \n] 0
} -result {incphase: no command given}

cleanupTests
