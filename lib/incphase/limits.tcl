# ==========================================================================
# limits.tcl   Reader for the locked specification tables
# ==========================================================================
#
# The locked limits files use a small part of TOML: comments, top-level
# keys, [[corner]] and [[spec]] arrays of tables, strings, numbers,
# booleans and one-line inline tables. Anything else is an error, so a
# changed lock never reads as a silently shorter table.

namespace eval incphase::limits {
    namespace export read_file corner corner_names spec

    # The one process kit that the tool and its kit paths know
    variable kit ihp-sg13g2
}

# --------------------------------------------------------------------------
# Values
# --------------------------------------------------------------------------

proc incphase::limits::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
        return $inner
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split $inner ,] {
            if {[string trim $pair] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $pair -> key item]} {
                error "$where: garbled inline table entry '[string trim $pair]'"
            }
            dict set table $key [value $item $where]
        }
        return $table
    }
    error "$where: garbled value '$text'"
}

# A plain finite decimal number. string is double also takes nan, inf,
# hexadecimal and blanks around the number, which no input of the tool
# may hold, and expr reads a whole number with a leading zero as octal.
proc incphase::limits::finite {text} {
    expr {[regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
        && [scan $text %g value] == 1 && abs($value) < Inf}
}

# --------------------------------------------------------------------------
# File
# --------------------------------------------------------------------------

proc incphase::limits::read_file {path} {
    if {![file readable $path]} {
        error "limits file '$path' is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set result [dict create top {} corner {} spec {}]
    set section top
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        regsub {\s+#.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name]} {
            if {$name ni {corner spec}} {
                error "$where: unknown table array \[\[$name\]\]"
            }
            if {$section ne "top"} {
                dict lappend result $section $current
            }
            set section $name
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: unparsed line '$line'"
        }
        if {$section eq "top"} {
            dict set result top $key [value $text $where]
        } else {
            if {[dict exists $current $key]} {
                error "$where: key '$key' given twice"
            }
            dict set current $key [value $text $where]
        }
    }
    if {$section ne "top"} {
        dict lappend result $section $current
    }
    if {[llength [dict get $result corner]] == 0} {
        error "limits file '$path' holds no \[\[corner\]\]"
    }

    # Kit
    variable kit
    if {![dict exists $result top kit]} {
        error "limits file '$path' names no kit"
    }
    if {[dict get $result top kit] ne $kit} {
        error "limits file '$path' is for kit '[dict get $result top kit]', not $kit"
    }
    return $result
}

# --------------------------------------------------------------------------
# Look-ups
# --------------------------------------------------------------------------

proc incphase::limits::corner_names {limits} {
    lmap entry [dict get $limits corner] {dict get $entry name}
}

proc incphase::limits::corner {limits name} {
    foreach entry [dict get $limits corner] {
        if {[dict get $entry name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $entry $key]} {
                    error "corner '$name' has no key '$key'"
                }
            }
            return $entry
        }
    }
    error "no corner '$name' in the limits (have: [join [corner_names $limits] {, }])"
}

proc incphase::limits::spec {limits name} {
    foreach entry [dict get $limits spec] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no row '$name' in the limits"
}

# --------------------------------------------------------------------------
# Tcl array files
# --------------------------------------------------------------------------
# The specification, the sizes and the characterisation grid are Tcl files
# that set one array. Each is read in a safe interpreter, so it can run no
# command beyond plain Tcl. what names the file in messages.

proc incphase::limits::read_array {path name what} {
    if {![file readable $path]} {
        error "$what '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "$what '$path': $message"
    }
    set values {}
    if {[$interp eval [list array exists $name]]} {
        set values [$interp eval [list array get $name]]
    }
    interp delete $interp
    return $values
}

# The locked rows of the phase shifter and the figure each is judged on
proc incphase::limits::rtps_rows {} {
    return {
        phase_range  phase_range_deg
        il_worst     il_worst_db
        il_spread    il_spread_db
        s11_band     s11_worst_db
        s22_band     s22_worst_db
        monotonic    reversals
        settling     settle_ns
    }
}
