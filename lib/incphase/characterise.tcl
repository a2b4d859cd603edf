# ==========================================================================
# characterise.tcl   Varactor decks, parallel ngspice runs, table rows
# ==========================================================================

namespace eval incphase::characterise {
    variable pi 3.14159265358979
}

# --------------------------------------------------------------------------
# Grid
# --------------------------------------------------------------------------

proc incphase::characterise::load_grid {path} {
    set grid [incphase::limits::read_array $path grid "grid file"]
    foreach key {fingers w_um l_um conns freq_hz step_v corners z1_um z2_um ref_r ref_c} {
        if {![dict exists $grid $key]} {
            error "grid file '$path' has no grid($key)"
        }
    }
    return $grid
}

proc incphase::characterise::sizes {grid} {
    set sizes {}
    foreach fingers [dict get $grid fingers] {
        foreach width [dict get $grid w_um] {
            foreach length [dict get $grid l_um] {
                lappend sizes [list $fingers $width $length]
            }
        }
    }
    return $sizes
}

proc incphase::characterise::voltages {vdd step} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "tuning range needs a positive vdd, got '$vdd'"
    }
    set count [expr {round($vdd / $step)}]
    if {abs($count * $step - $vdd) > 1e-9} {
        error "vdd $vdd is not a whole number of $step V steps"
    }
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [format %.3f [expr {$index * $step}]]
    }
    return $result
}

# --------------------------------------------------------------------------
# Diffusion share of one finger
# --------------------------------------------------------------------------
# The kit's area and perimeter expressions for an array of n fingers of
# width w, divided evenly over its fingers. Units are um and um2.

proc incphase::characterise::finger_diffusion {fingers width z1 z2} {
    set n $fingers
    if {$n % 2} {
        set half [expr {($n - 1) / 2.0}]
        set as [expr {$width * ($z1 + $half * $z2)}]
        set ad $as
        set ps [expr {2.0 * ($width * ($half + 1) + $z1 + $half * $z2)}]
        set pd $ps
    } else {
        set inner [expr {max($n - 2, 0) / 2.0}]
        set as [expr {$width * (2 * $z1 + $inner * $z2)}]
        set ad [expr {$width * $z2 / 2.0 * $n}]
        set ps [expr {2.0 * ($width * (2 + $inner) + 2 * $z1 + $inner * $z2)}]
        set pd [expr {($width + $z2) * $n}]
    }
    lmap value [list $as $ad $ps $pd] {expr {$value / $n}}
}

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

proc incphase::characterise::instance_lines {conn sizes grid} {
    set lines {}
    set index 0
    foreach size $sizes {
        incr index
        lassign $size fingers width length
        lassign [finger_diffusion $fingers $width [dict get $grid z1_um] [dict get $grid z2_um]] \
            as ad ps pd
        set device [format "sg13_lv_nmos w=%gu l=%gu ng=1 rfmode=1 as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
            $width $length $as $ad $ps $pd]
        switch -- $conn {
            dsb {
                lappend lines "Vm$index  g  g$index  dc 0  ac 0"
                lappend lines "X$index  0 g$index 0 0  $device"
            }
            imos {
                lappend lines "Vmg$index  g   g$index  dc 0  ac 0"
                lappend lines "Vmd$index  ds  d$index  dc 0  ac 0"
                lappend lines "X$index  d$index g$index d$index 0  $device"
            }
            default {
                error "unknown varactor connection '$conn' (dsb or imos)"
            }
        }
    }
    join $lines \n
}

# instances replaces the per-finger instances of the sizes, for a deck
# that measures other devices with the same sources and ammeters
proc incphase::characterise::write_deck {template path conn corner sizes grid {instances {}}} {
    if {![file readable $template]} {
        error "deck template '$template' is missing"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    set indexes {}
    for {set index 0} {$index <= [llength $sizes]} {incr index} {
        lappend indexes $index
    }
    set map [list \
        @REF_R@     [dict get $grid ref_r] \
        @REF_C@     [dict get $grid ref_c] \
        @PROCESS@   [dict get $corner process] \
        @TEMP@      [dict get $corner temp] \
        @FREQ@      [dict get $grid freq_hz] \
        @VOLTAGES@  [voltages [dict get $corner vdd] [dict get $grid step_v]] \
        @INDEXES@   $indexes \
        @INSTANCES@ [expr {$instances eq "" ? [instance_lines $conn $sizes $grid] : $instances}]]
    set text [string map $map $text]
    if {[regexp {@[A-Z]+@} $text missing]} {
        error "deck template '$template' has an unknown field $missing"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# --------------------------------------------------------------------------
# Parallel runs
# --------------------------------------------------------------------------
# Each job is a folder holding deck.sp; ngspice runs there with one thread
# and writes ngspice.log. Returns a dict of folder to exit status.

proc incphase::characterise::run_jobs {folders jobs} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice was not found on PATH"
    }
    run_each $folders $jobs [list apply {{folder} {
        list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            sh -c {cd "$1" && exec ngspice -b deck.sp > ngspice.log 2>&1} sh $folder
    }}]
}

# Runs the command that maker gives for each folder, at most jobs at once.
# Returns a dict of folder to exit status.
proc incphase::characterise::run_each {folders jobs maker} {
    variable pending $folders
    variable running 0
    variable status [dict create]
    variable limit [expr {max(1, $jobs)}]
    variable make $maker
    start_more
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $status
}

proc incphase::characterise::start_more {} {
    variable pending
    variable running
    variable limit
    variable make
    while {$running < $limit && [llength $pending] > 0} {
        set folder [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set channel [open |[{*}$make $folder] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::finished $channel $folder]
        incr running
    }
}

proc incphase::characterise::finished {channel folder} {
    variable running
    variable status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    dict set status $folder $code
    incr running -1
    start_more
}

# --------------------------------------------------------------------------
# Output parser
# --------------------------------------------------------------------------

# A line by which ngspice reports that a run went wrong; every parser of
# ngspice logs in the project fails on it
proc incphase::characterise::error_line {line} {
    expr {[regexp {^\s*(Error|ERROR)\y} $line] || [string match -nocase "*fatal*" $line]
        || [string match -nocase "*aborted*" $line]}
}

# The result lines of one ngspice log that begin with tag, each with
# count words of which all but the tag are finite numbers, as
# {line-number words}. The log must be readable and hold no ngspice error.
proc incphase::characterise::result_lines {path tag count} {
    if {![file readable $path]} {
        error "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {[error_line $line]} {
            error "$path:$number: ngspice reported '[string trim $line]'"
        }
        if {![regexp "^$tag\\y" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path:$number: garbled result line '$line'"
        }
        foreach value [lrange $words 1 end] {
            if {![incphase::limits::finite $value]} {
                error "$path:$number: garbled number '$value' in '$line'"
            }
        }
        lappend result [list $number $words]
    }
    return $result
}

# Reads the ROW lines of one run. Every ROW line must parse, every size
# and voltage must appear exactly once, and the log must hold no ngspice
# error. Index 0 is the reference RC. Returns a dict of "index voltage" to
# the admittance list.

proc incphase::characterise::parse_log {path conn count voltages} {
    if {![file readable $path]} {
        error "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    switch -- $conn {
        dsb  {set kinds {ROW}}
        imos {set kinds {ROW1 ROW2}}
        default {error "unknown varactor connection '$conn' (dsb or imos)"}
    }
    set fields [expr {$conn eq "dsb" ? 2 : 4}]
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[error_line $line]} {
            error "$path:$number: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^(ROW[12]?)\s} $line -> kind]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$kind ni $kinds || [llength $words] != 3 + $fields} {
            error "$path:$number: garbled result line '$line'"
        }
        lassign $words - index voltage
        set values [lrange $words 3 end]
        foreach value [concat $index $voltage $values] {
            if {![string is double -strict $value]} {
                error "$path:$number: garbled number '$value' in '$line'"
            }
        }
        if {$index < 0 || $index > $count || $index != int($index)} {
            error "$path:$number: size index $index outside 0..$count"
        }
        set voltage [format %.3f $voltage]
        set key [list $kind [expr {int($index)}] $voltage]
        if {[dict exists $found $key]} {
            error "$path:$number: result for size $index at $voltage V printed twice"
        }
        dict set found $key $values
    }

    set result [dict create]
    for {set index 0} {$index <= $count} {incr index} {
        foreach voltage $voltages {
            set values {}
            foreach kind $kinds {
                set key [list $kind $index $voltage]
                if {![dict exists $found $key]} {
                    error "$path: no figure for size $index at $voltage V"
                }
                lappend values {*}[dict get $found $key]
            }
            dict set result [list $index $voltage] $values
        }
    }
    return $result
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
# C is Im(Y)/w and Q is Im(Y)/Re(Y) of the admittance, for the one-port
# and for each element of the IMOS pi: series from -Y12, gate-side shunt
# from Y11 + Y12, drain-source shunt from Y22 + Y12.

proc incphase::characterise::element {real imag freq where} {
    variable pi
    if {$real == 0} {
        error "$where: zero conductance, Q is undefined"
    }
    list [expr {$imag / (2 * $pi * $freq) * 1e15}] [expr {$imag / $real}]
}

proc incphase::characterise::figures {conn values fingers freq where} {
    set scaled [lmap value $values {expr {$value * $fingers}}]
    if {$conn eq "dsb"} {
        lassign $scaled yr yi
        return [element $yr $yi $freq $where]
    }
    lassign $scaled y11r y11i y21r y21i y12r y12i y22r y22i
    concat \
        [element [expr {-$y12r}] [expr {-$y12i}] $freq "$where series"] \
        [element [expr {$y11r + $y12r}] [expr {$y11i + $y12i}] $freq "$where gate shunt"] \
        [element [expr {$y22r + $y12r}] [expr {$y22i + $y12i}] $freq "$where drain-source shunt"]
}

# --------------------------------------------------------------------------
# Reference check
# --------------------------------------------------------------------------
# The reference RC goes through the same arithmetic as the varactors. Its
# C and Q must agree with the hand values within 0.5 %, which fails on a
# swapped real and imaginary part, a wrong sign or a wrong frequency.

proc incphase::characterise::reference_figures {resistance capacitance freq} {
    variable pi
    set reactance [expr {-1.0 / (2 * $pi * $freq * $capacitance)}]
    set magnitude [expr {$resistance ** 2 + $reactance ** 2}]
    set real [expr {$resistance / $magnitude}]
    set imag [expr {-$reactance / $magnitude}]
    element $real $imag $freq reference
}

proc incphase::characterise::check_reference {conn values grid where} {
    set freq [dict get $grid freq_hz]
    lassign [reference_figures [dict get $grid ref_r] [dict get $grid ref_c] $freq] \
        expected_c expected_q
    if {$conn eq "dsb"} {
        lassign $values real imag
    } else {
        lassign $values - - - - y12r y12i
        set real [expr {-$y12r}]
        set imag [expr {-$y12i}]
    }
    lassign [element $real $imag $freq $where] c q
    foreach {name got expected} [list C $c $expected_c Q $q $expected_q] {
        if {abs($got / $expected - 1) > 0.005} {
            error [format "%s: reference RC gives %s = %.4g against %.4g by hand" \
                $where $name $got $expected]
        }
    }
}

# --------------------------------------------------------------------------
# Whole table
# --------------------------------------------------------------------------

proc incphase::characterise::run {root limits_path out jobs} {
    set grid [load_grid [file join $root characterise grid.tcl]]
    set limits [incphase::limits::read_file $limits_path]
    set sizes [sizes $grid]
    set runs [file join [file dirname $out] run]
    file delete -force $runs
    file mkdir $runs

    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit is missing at '$spiceinit'"
    }
    set folders {}
    set plan {}
    foreach name [dict get $grid corners] {
        set corner [incphase::limits::corner $limits $name]
        foreach conn [dict get $grid conns] {
            set folder [file join $runs ${name}_$conn]
            file mkdir $folder
            file copy -force $spiceinit $folder
            write_deck [file join $root characterise varactor_$conn.sp] \
                [file join $folder deck.sp] $conn $corner $sizes $grid
            lappend folders $folder
            lappend plan [list $folder $name $conn $corner]
        }
    }

    set start [clock milliseconds]
    set status [run_jobs $folders $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set rows {}
    foreach item $plan {
        lassign $item folder name conn corner
        set log [file join $folder ngspice.log]
        if {[dict get $status $folder] != 0} {
            error "ngspice failed in '$folder' (exit [dict get $status $folder]), see $log"
        }
        set voltages [voltages [dict get $corner vdd] [dict get $grid step_v]]
        set results [parse_log $log $conn [llength $sizes] $voltages]
        foreach voltage $voltages {
            check_reference $conn [dict get $results [list 0 $voltage]] $grid \
                "$name $conn reference at $voltage V"
        }
        set index 0
        foreach size $sizes {
            incr index
            lassign $size fingers width length
            foreach voltage $voltages {
                set values [dict get $results [list $index $voltage]]
                set where "$name $conn $fingers x $width/$length um at $voltage V"
                set numbers [figures $conn $values $fingers [dict get $grid freq_hz] $where]
                lappend rows [concat [list $name $conn $fingers $width $length $voltage] $numbers]
            }
        }
    }
    incphase::varactor::write_table $out $rows
    return [list rows [llength $rows] runs [llength $folders] seconds $seconds]
}
