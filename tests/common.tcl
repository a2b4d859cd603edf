# ==========================================================================
# common.tcl   Shared set-up of the test files
# ==========================================================================

package require tcltest 2.5
namespace import -force tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require incphase

# Runs bin/incphase and returns its exit code and its output
proc incphase_run {args} {
    global root
    set command [list [info nameofexecutable] [file join $root bin incphase] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            return [list [lindex $error 2] $output]
        }
        return [list -1 $output]
    }
    list 0 $output
}

proc scratch {name} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A case that holds only its change to a base file is read as the base
# followed by the change. Returns the joined file, which keeps the case's
# name so that messages name the case.
proc derived {base name} {
    global root cases
    set text ""
    foreach path [list $base [file join $cases $name]] {
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    set path [file join $root build tests cases $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
