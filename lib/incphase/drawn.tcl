# ==========================================================================
# drawn.tcl   Drawn varactor arrays against the varactor table
# ==========================================================================

namespace eval incphase::drawn {
    variable columns {corner conn fingers w_um l_um vt c_ff q ca_ff qa cp_ff qp
        c_ratio q_ratio ca_ratio qa_ratio cp_ratio qp_ratio}

    # Table figure and the ratio that scales it
    variable scaled {c_ff c_ratio q q_ratio ca_ff ca_ratio qa qa_ratio cp_ff cp_ratio qp qp_ratio}

    # Array cell of each connection, its key in the sizes file and its ports
    variable arrays {
        imos {cell rtps_c1 key c1 ports {G DS SUB}}
        dsb  {cell rtps_c2 key c2 ports {G B}}
    }

    # Greatest deviation of the sizer's C from the drawn C at 0 V and vdd
    variable tolerance 0.05
}

# --------------------------------------------------------------------------
# Extracted netlist
# --------------------------------------------------------------------------
# Reads the array's subcircuit as signoff extract writes it. Every
# sg13_lv_nmos is given rfmode=1 and pre_layout=0, as signoff gives the
# devices whose gate the schematic marks rfmode=1 when it simulates the
# cell; the wiring capacitors stay as they are. Returns a dict of the
# subcircuit's lines and the W and L in um of each device.

proc incphase::drawn::length_um {text where} {
    if {![regexp {^([0-9.eE+-]+)(u|n)?$} $text -> number unit] || ![incphase::limits::finite $number]} {
        error "$where: garbled length '$text'"
    }
    expr {$unit eq "u" ? $number : ($unit eq "n" ? $number * 1e-3 : $number * 1e6)}
}

proc incphase::drawn::read_netlist {path cell ports} {
    if {![file readable $path]} {
        error "extracted netlist '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set devices {}
    set state outside
    set number 0
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        switch -- $state {
            outside {
                if {$first ne ".subckt"} {
                    error "$where: '$line' stands outside the subcircuit"
                }
                if {[lindex $words 1] ne $cell || [lrange $words 2 end] ne $ports} {
                    error "$where: '$line' is not .subckt $cell $ports"
                }
                lappend lines [join $words]
                set state inside
            }
            inside {
                if {$first eq ".ends"} {
                    lappend lines [join $words]
                    set state after
                    continue
                }
                switch -- [string index $first 0] {
                    x {
                        if {[llength $words] < 6 || [lindex $words 5] ne "sg13_lv_nmos"} {
                            error "$where: '$line' is not an sg13_lv_nmos with four nodes"
                        }
                        set kept [lrange $words 0 5]
                        set values [dict create]
                        foreach word [lrange $words 6 end] {
                            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                                error "$where: garbled parameter '$word'"
                            }
                            set key [string tolower $key]
                            if {$key in {rfmode pre_layout}} {
                                continue
                            }
                            dict set values $key $value
                            lappend kept $word
                        }
                        foreach key {w l} {
                            if {![dict exists $values $key]} {
                                error "$where: '$line' has no $key"
                            }
                        }
                        lappend devices [list [length_um [dict get $values w] $where] [length_um [dict get $values l] $where]]
                        lappend lines [join [concat $kept rfmode=1 pre_layout=0]]
                    }
                    c - r {
                        if {[llength $words] != 4} {
                            error "$where: garbled element '$line'"
                        }
                        lappend lines [join $words]
                    }
                    default {
                        error "$where: unexpected element '$line'"
                    }
                }
            }
            after {
                error "$where: '$line' follows .ends"
            }
        }
    }
    if {$state eq "outside"} {
        error "extracted netlist '$path' has no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "extracted netlist '$path' has no .ends"
    }
    dict create lines $lines devices $devices
}

# The extraction must hold exactly the fingers that the sizes give, or it
# is of another layout
proc incphase::drawn::check_devices {netlist size path} {
    lassign $size fingers width length
    set devices [dict get $netlist devices]
    if {[llength $devices] != $fingers} {
        error "extracted netlist '$path' holds [llength $devices] devices, the sizes give $fingers fingers"
    }
    foreach device $devices {
        lassign $device w l
        if {abs($w - $width) > 1e-6 * $width || abs($l - $length) > 1e-6 * $length} {
            error "extracted netlist '$path' holds a device of $w/$l um, the sizes give $width/$length um"
        }
    }
}

# --------------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------------
# Runs the varactor table's decks on the extracted arrays, one ngspice run
# for each corner and connection, and returns the rows of the drawn table:
# the drawn figures and their ratios to the table's figures of the same
# size. options: sizes, table, limits, extracted (folder), out, jobs and
# optionally corners (default: the grid's).

proc incphase::drawn::arrays {sizes} {
    variable arrays
    set result {}
    dict for {conn array} $arrays {
        set key [dict get $array key]
        lappend result $conn [dict merge $array [dict create size [list \
            [dict get $sizes ${key}_fingers] [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_l_um]]]]
    }
    return $result
}

proc incphase::drawn::instance_text {conn array} {
    set lines [list ".include array.spice"]
    if {$conn eq "dsb"} {
        lappend lines "Vm1  g  g1  dc 0  ac 0" "X1  g1 0 [dict get $array cell]"
    } else {
        lappend lines "Vmg1  g   g1  dc 0  ac 0" "Vmd1  ds  d1  dc 0  ac 0" "X1  g1 d1 0 [dict get $array cell]"
    }
    join $lines \n
}

proc incphase::drawn::measure {root options} {
    set grid [incphase::characterise::load_grid [file join $root characterise grid.tcl]]
    set limits [incphase::limits::read_file [dict get $options limits]]
    set sizes [incphase::writers::read_sizes [dict get $options sizes]]
    set table [incphase::varactor::read_table [dict get $options table]]
    set index [incphase::varactor::index $table]
    set corners [expr {[dict exists $options corners] ? [dict get $options corners] : [dict get $grid corners]}]
    set freq [dict get $grid freq_hz]
    set out [dict get $options out]

    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "the kit's .spiceinit is missing at '$spiceinit'"
    }
    set runs [file join [file dirname $out] drawn_run]
    file delete -force $runs
    file mkdir $runs

    # Decks
    set plan {}
    set folders {}
    dict for {conn array} [arrays $sizes] {
        set path [file join [dict get $options extracted] [dict get $array cell].spice]
        set netlist [read_netlist $path [dict get $array cell] [dict get $array ports]]
        check_devices $netlist [dict get $array size] $path
        foreach name $corners {
            set corner [incphase::limits::corner $limits $name]
            set folder [file join $runs ${name}_$conn]
            file mkdir $folder
            file copy -force $spiceinit $folder
            set channel [open [file join $folder array.spice] w]
            puts $channel "* [dict get $array cell] from $path, as signoff simulates it"
            puts $channel [join [dict get $netlist lines] \n]
            close $channel
            incphase::characterise::write_deck [file join $root characterise varactor_$conn.sp] \
                [file join $folder deck.sp] $conn $corner [list [dict get $array size]] $grid \
                [instance_text $conn $array]
            lappend folders $folder
            lappend plan [list $folder $name $conn $corner [dict get $array size]]
        }
    }

    # Runs
    set status [incphase::characterise::run_jobs $folders [dict get $options jobs]]
    set rows {}
    foreach item $plan {
        lassign $item folder name conn corner size
        set log [file join $folder ngspice.log]
        if {[dict get $status $folder] != 0} {
            error "ngspice failed in '$folder' (exit [dict get $status $folder]), see $log"
        }
        set voltages [incphase::characterise::voltages [dict get $corner vdd] [dict get $grid step_v]]
        set results [incphase::characterise::parse_log $log $conn 1 $voltages]
        lassign $size fingers width length
        foreach voltage $voltages {
            incphase::characterise::check_reference $conn [dict get $results [list 0 $voltage]] $grid \
                "$name $conn reference at $voltage V"
            set where "$name drawn $conn $fingers x $width/$length um at $voltage V"
            set drawn [incphase::characterise::figures $conn [dict get $results [list 1 $voltage]] 1 $freq $where]
            set model [incphase::varactor::model $index $name $conn $fingers $width $length $voltage]
            set names [expr {$conn eq "dsb" ? {c_ff q} : {c_ff q ca_ff qa cp_ff qp}}]
            set ratios [lmap figure $names value $drawn {expr {$value / [dict get $model $figure]}}]
            lappend rows [list $name $conn $fingers $width $length $voltage $drawn $ratios]
        }
    }
    return $rows
}

# --------------------------------------------------------------------------
# Writer and reader
# --------------------------------------------------------------------------

proc incphase::drawn::write_table {path rows sources} {
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# drawn_arrays.csv   Drawn varactor arrays against the varactor table at 60 GHz"
    puts $channel "# Generated by incphase drawn from [join [lrange $sources 0 end-1] {, }]"
    puts $channel "# and [lindex $sources end]. Do not edit."
    puts $channel "# Remade by: make drawn; committed by: make drawn-table"
    puts $channel "# Each array is its extracted netlist as signoff simulates it: every sg13_lv_nmos"
    puts $channel "# with rfmode=1 and pre_layout=0, with the extracted wiring capacitance. c_ff to qp"
    puts $channel "# as in the varactor table; each *_ratio is the drawn figure over the table's"
    puts $channel "# figure of the same size, which the sizer applies for the same corner,"
    puts $channel "# connection, L and tuning voltage."
    puts $channel [join $columns ,]
    foreach row $rows {
        lassign $row corner conn fingers width length voltage drawn ratios
        set text [list $corner $conn $fingers $width $length [format %.3f $voltage]]
        foreach value $drawn {
            lappend text [format %.5g $value]
        }
        if {$conn eq "dsb"} {
            lappend text {} {} {} {}
        }
        foreach value $ratios {
            lappend text [format %.5g $value]
        }
        if {$conn eq "dsb"} {
            lappend text {} {} {} {}
        }
        puts $channel [join $text ,]
    }
    close $channel
}

proc incphase::drawn::size_text {size} {
    lassign $size fingers width length
    return "$fingers x $width/$length um"
}

# Returns a dict: rows, keyed by "corner conn L vt", each a dict of the
# figures and ratios; sizes, keyed by "corner conn L", each {fingers w l};
# records, the rows as write_table takes them, in the file's order. Every
# line must parse, and each corner, connection and L has one size.
proc incphase::drawn::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "drawn table '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows [dict create]
    set sizes [dict create]
    set records {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        set fields [split $line ,]
        if {!$header} {
            if {$line ne [join $columns ,]} {
                error "$where: header is not '[join $columns ,]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$where: garbled row '$line'"
        }
        lassign $fields corner conn fingers width length voltage
        if {![regexp {^[a-z]+$} $corner]} {
            error "$where: garbled corner '$corner'"
        }
        if {$conn ni {dsb imos}} {
            error "$where: unknown connection '$conn'"
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$where: garbled fingers '$fingers'"
        }
        foreach name {w_um l_um vt} value [list $width $length $voltage] {
            if {![incphase::limits::finite $value] || $value < 0 || ($name ne "vt" && $value == 0)} {
                error "$where: garbled $name '$value'"
            }
        }
        set figures [dict create]
        foreach name [lrange $columns 6 end] value [lrange $fields 6 end] {
            if {$conn eq "dsb" && [regexp {^(ca|qa|cp|qp)} $name]} {
                if {$value ne ""} {
                    error "$where: a dsb row has a $name"
                }
                continue
            }
            if {![incphase::limits::finite $value]} {
                error "$where: garbled $name '$value'"
            }
            if {[string match *_ratio $name] && $value <= 0} {
                error "$where: $name '$value' is not positive"
            }
            dict set figures $name $value
        }
        set key [list $corner $conn [format %g $length] [format %.3f $voltage]]
        if {[dict exists $rows $key]} {
            error "$where: row '$key' given twice"
        }
        dict set rows $key $figures
        set size [list $fingers [format %g $width] [format %g $length]]
        set place [list $corner $conn [format %g $length]]
        if {[dict exists $sizes $place] && [dict get $sizes $place] ne $size} {
            error "$where: $conn at $corner was measured at [size_text [dict get $sizes $place]]\
                and at [size_text $size]"
        }
        dict set sizes $place $size
        set names [expr {$conn eq "dsb" ? {c_ff q} : {c_ff q ca_ff qa cp_ff qp}}]
        lappend records [list $corner $conn $fingers $width $length $voltage \
            [lmap name $names {dict get $figures $name}] \
            [lmap name $names {dict get $figures [regsub {_ff$} $name {}]_ratio}]]
    }
    if {!$header} {
        error "drawn table '$path' has no header"
    }
    if {[dict size $rows] == 0} {
        error "drawn table '$path' has no rows"
    }
    dict create rows $rows sizes $sizes records $records
}

# Records of a drawn table less those of the connections and L just
# measured, so that a new measurement replaces its own L and keeps others
proc incphase::drawn::kept {table measured} {
    set done [lsort -unique [lmap row $measured {list [lindex $row 1] [format %g [lindex $row 4]]}]]
    lmap record [dict get $table records] {
        expr {[list [lindex $record 1] [format %g [lindex $record 4]]] in $done ? [continue] : $record}
    }
}

# --------------------------------------------------------------------------
# Ratios in the sizer's look-ups
# --------------------------------------------------------------------------
# Scales every row of the varactor table whose corner, connection and L
# were measured drawn by the ratios at its tuning voltage, whatever its
# fingers and W. The table's interpolation then carries the ratios to any
# size between its rows: B = C/n and G = C/(n Q) of every corner point
# scale alike, so C and Q of the interpolated point scale by the ratios
# too. A connection and L that was measured must be measured at every
# corner and tuning voltage of the table.

proc incphase::drawn::apply {table drawn} {
    variable scaled
    set sizes [dict get $drawn sizes]
    set rows [dict get $drawn rows]
    set measured [lsort -unique [lmap key [dict keys $sizes] {lrange $key 1 2}]]
    foreach pair $measured {
        lassign $pair conn length
        foreach corner [incphase::varactor::corners $table] {
            if {![dict exists $sizes [list $corner $conn $length]]} {
                error "drawn table has no $conn rows of L $length um at corner $corner"
            }
        }
    }

    set result [dict create]
    dict for {key figures} $table {
        lassign $key corner conn fingers width length voltage
        if {[dict exists $sizes [list $corner $conn [format %g $length]]]} {
            set place [list $corner $conn [format %g $length] $voltage]
            if {![dict exists $rows $place]} {
                error "drawn table has no $conn row of L [format %g $length] um at $voltage V, corner $corner"
            }
            set ratios [dict get $rows $place]
            foreach {figure ratio} $scaled {
                if {[dict exists $figures $figure]} {
                    dict set figures $figure [expr {[dict get $figures $figure] * [dict get $ratios $ratio]}]
                }
            }
        }
        dict set result $key $figures
    }
    return $result
}

# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------
# The drawn C of every array at 0 V and at vdd (the table's last tuning
# voltage of the corner) against the C that the sizer takes for the same
# size from the table with the ratios of used applied. Both arrays must
# be measured at every corner of the table, and at the sizes given, if
# any; without sizes every measured L of an array is checked. Returns a
# row {corner conn vt drawn_ff used_ff deviation met} for each corner,
# array, measured size and voltage.

proc incphase::drawn::check {measured table used {sizes {}} {tolerance {}}} {
    variable arrays
    if {$tolerance eq ""} {
        set tolerance $incphase::drawn::tolerance
    }
    set index [incphase::varactor::index [apply $table $used]]
    set corners [lsort -unique [lmap key [dict keys [dict get $measured sizes]] {lindex $key 0}]]
    foreach corner [incphase::varactor::corners $table] {
        if {$corner ni $corners} {
            error "drawn table has no array at corner $corner"
        }
    }

    # Corners in the order measured
    set order {}
    foreach key [dict keys [dict get $measured sizes]] {
        if {[lindex $key 0] ni $order && [lindex $key 0] in [incphase::varactor::corners $table]} {
            lappend order [lindex $key 0]
        }
    }
    set result {}
    foreach corner $order {
        dict for {conn array} $arrays {
            set found [dict filter [dict get $measured sizes] key [list $corner $conn *]]
            if {[dict size $found] == 0} {
                error "drawn table has no $conn array at corner $corner"
            }
            if {$sizes ne ""} {
                set key [dict get $array key]
                set wanted [list [dict get $sizes ${key}_fingers] [format %g [dict get $sizes ${key}_w_um]] \
                    [format %g [dict get $sizes ${key}_l_um]]]
                set place [list $corner $conn [lindex $wanted 2]]
                if {![dict exists $found $place] || [dict get $found $place] ne $wanted} {
                    set other [join [lmap size [dict values $found] {size_text $size}] " and "]
                    error "drawn [dict get $array cell] was measured at $other, the sizes give [size_text $wanted]"
                }
                set places [list $place]
            } else {
                set places [dict keys $found]
            }
            set vdd [lindex [dict get $index grids [list $corner $conn] voltage] end]
            foreach place $places {
                set size [dict get $found $place]
                foreach voltage [list 0.000 [format %.3f $vdd]] {
                    if {![dict exists $measured rows [list {*}$place $voltage]]} {
                        error "drawn table has no $conn row at $voltage V, corner $corner"
                    }
                    set drawn [dict get $measured rows [list {*}$place $voltage] c_ff]
                    set figure [dict get [incphase::varactor::model $index $corner $conn {*}$size $voltage] c_ff]
                    set deviation [expr {$figure / $drawn - 1}]
                    lappend result [list $corner $conn $voltage $drawn $figure $deviation \
                        [expr {abs($deviation) <= $tolerance}]]
                }
            }
        }
    }
    return $result
}
