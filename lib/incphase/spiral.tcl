# ==========================================================================
# spiral.tcl   Spiral table: filament solves, reader, design
# ==========================================================================
# Every figure of a spiral comes from the spiral table, which the
# filament solve of characterise/spiral_peec.py writes from the shapes
# that the Magic generator draws (spiral::geometry of layout/spiral.tcl).
# Between the table's diameters L, R and the substrate branch are
# interpolated linearly in d.

namespace eval incphase::spiral {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Geometries the sizer may choose: d in steps of step_um from the
    # least the generator draws up to the largest of each turn count
    variable grid {
        turns     {1 2}
        widths    {4 6 8 10 12 14 16 20 24}
        space     2.1
        step_um   10
        largest   {1 200 2 120}
    }

    # Filaments across the width (density) and through TopMetal2, and
    # how far the leads are lengthened for the lead terms
    variable solver {
        across    3
        through   6
        lead_step 10.0
        chunk     4
    }

    variable columns {corner temp_c rmetal turns w_um s_um d_um freq_ghz l_ph r_ohm q lead_um
        dl_ph_um dr_ohm_um cox_ff rsi_ohm csi_ff dcox_ff_um area_um2 cab_ff dcab_ff_um}

    variable tables
}

source [file join $incphase::spiral::root layout spiral.tcl]
source [file join $incphase::spiral::root layout hub.tcl]

# --------------------------------------------------------------------------
# Shapes
# --------------------------------------------------------------------------
# The generator's shapes in the solver's line format. extend lengthens
# both leads at their pin ends, for the lead terms of the table.

proc incphase::spiral::shapes {name turns w s d {extend 0.0}} {
    set drawn [::spiral::geometry -turns $turns -width $w -space $s -diameter $d]
    set lines [list "spiral $name $turns $w $s $d"]
    foreach metal {m7 m6} {
        foreach polygon [dict get $drawn $metal] {
            lappend lines "$metal $polygon"
        }
    }
    foreach box [dict get $drawn via6] {
        lappend lines "via6 $box"
    }
    foreach box [dict get $drawn leads] {
        lassign $box x1 y1 x2 y2
        set y1 [expr {$y1 - $extend}]
        lappend lines "lead [dict get $drawn lead_layer] $x1 $y1 $x2 $y2"
    }
    lappend lines end
    join $lines \n
}

# Least d that the generator draws for turns and w, on the 0.01 um grid
proc incphase::spiral::least_diameter {turns w s} {
    set d 10.0
    for {set tries 0} {$tries < 400} {incr tries} {
        if {![catch {::spiral::geometry -turns $turns -width $w -space $s -diameter $d} message]} {
            return $d
        }
        if {[regexp {must be at least ([0-9.]+) um} $message -> least] && $least > $d} {
            set d [format %.2f [expr {ceil($least * 100 - 1e-6) / 100.0}]]
        } else {
            set d [format %.2f [expr {$d + 0.01}]]
        }
    }
    error "spiral: no diameter draws $turns turns of $w um at $s um spacing"
}

# The table's geometries as {turns w s d}. The first d of a series is
# 1 um above the least, where the lead would meet the turn's mitre. Two
# turns also need the crossover to end within the inner turn's straight
# top side (end = w/sqrt(2) + s (sqrt(2) - 1/2) against d/2 tan(22.5 deg)),
# because the solve splits each side into one quadrilateral.

proc incphase::spiral::geometries {} {
    variable grid
    set space [dict get $grid space]
    set step [dict get $grid step_um]
    set result {}
    foreach turns [dict get $grid turns] {
        set largest [dict get $grid largest $turns]
        foreach w [dict get $grid widths] {
            set least [least_diameter $turns $w $space]
            if {$turns == 2} {
                set end [expr {$w / sqrt(2.0) + $space * (sqrt(2.0) - 0.5)}]
                set least [expr {max($least, $end / (sqrt(2.0) - 1) * 2)}]
            }
            set d [format %.2f [expr {ceil(($least + 1.0) * 50) / 50.0}]]
            while {$d <= $largest + 1e-9} {
                lappend result [list $turns $w $space [format %g $d]]
                set d [expr {(floor($d / $step + 1e-9) + 1) * $step}]
            }
        }
    }
    return $result
}

# The geometry of each series whose leads are lengthened: the middle one
proc incphase::spiral::lead_geometries {geometries} {
    set series [dict create]
    foreach geometry $geometries {
        dict lappend series [lrange $geometry 0 2] $geometry
    }
    set result [dict create]
    dict for {key members} $series {
        dict set result $key [lindex $members [expr {[llength $members] / 2}]]
    }
    return $result
}

# --------------------------------------------------------------------------
# Table build
# --------------------------------------------------------------------------
# Each job solves a chunk of geometries at every corner. The lead terms
# of a series (turns and w) come from its middle geometry solved again
# with its leads lengthened. Jobs run at most jobs at once,
# each on one thread.

# PYTHON_EXE, else python3 on PATH; either must have numpy
proc incphase::spiral::python {} {
    foreach candidate [list [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}] [auto_execok python3]] {
        if {$candidate ne "" && [file executable $candidate]} {
            return $candidate
        }
    }
    error "no Python with numpy: set PYTHON_EXE (KLayout's Python) or put python3 on PATH"
}

proc incphase::spiral::build {limits freq out jobs} {
    variable root
    variable solver
    variable columns
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spiral table: jobs must be a whole number of at least 1, not '$jobs'"
    }
    set started [clock milliseconds]

    # Corners
    set corners {}
    set corner_text {}
    foreach entry [dict get $limits corner] {
        set rmetal 1.0
        if {[dict exists $entry params rmetal]} {
            set rmetal [dict get $entry params rmetal]
        }
        lappend corners [list [dict get $entry name] [dict get $entry temp] $rmetal]
        lappend corner_text [join [list [dict get $entry name] [dict get $entry temp] $rmetal] :]
    }

    # Chunks of shapes
    set work [file join [file dirname [file normalize $out]] spiral_work]
    file delete -force $work
    file mkdir $work
    set geometries [geometries]
    set leads [lead_geometries $geometries]
    set size [dict get $solver chunk]
    set folders {}
    for {set first 0} {$first < [llength $geometries]} {incr first $size} {
        set texts {}
        foreach geometry [lrange $geometries $first [expr {$first + $size - 1}]] {
            lassign $geometry turns w s d
            set name [join $geometry _]
            lappend texts [shapes $name $turns $w $s $d]
            if {[dict get $leads [lrange $geometry 0 2]] eq $geometry} {
                lappend texts [shapes $name+lead $turns $w $s $d [dict get $solver lead_step]]
            }
        }
        set folder [file join $work [format chunk%03d [llength $folders]]]
        file mkdir $folder
        set channel [open [file join $folder shapes.txt] w]
        puts $channel [join $texts \n]
        close $channel
        lappend folders $folder
    }

    # Solves
    set command [list env OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 \
        [python] [file join $root characterise spiral_peec.py] shapes.txt \
        --freq $freq --corners [join $corner_text ,] \
        --across [dict get $solver across] --through [dict get $solver through]]
    set status [incphase::characterise::run_each $folders $jobs [list apply {{command folder} {
        list sh -c {cd "$1" && shift && exec "$@" > rows.txt 2> solve.log} sh $folder {*}$command
    }} $command]]
    set found [dict create]
    foreach folder $folders {
        if {[dict get $status $folder] != 0} {
            set log [file join $folder solve.log]
            error "spiral table: the solve in '$folder' failed: [last_line $log], see $log"
        }
        set channel [open [file join $folder rows.txt] r]
        foreach line [split [read $channel] \n] {
            if {[llength $line] == 0} {
                continue
            }
            if {[lindex $line 0] ne "row" || [llength $line] != 13} {
                error "spiral table: unparsed solver line in '$folder': $line"
            }
            lassign $line - name corner - l r q lead cox rsi csi area cab
            dict set found $name $corner [dict create l $l r $r q $q lead $lead cox $cox rsi $rsi csi $csi area $area cab $cab]
        }
        close $channel
    }

    # Rows, with the lead terms taken per um of both leads
    set step [dict get $solver lead_step]
    set lines {}
    foreach corner $corners {
        lassign $corner name temp rmetal
        foreach geometry $geometries {
            lassign $geometry turns w s d
            set key [join $geometry _]
            set lead_key [join [dict get $leads [lrange $geometry 0 2]] _]
            foreach variant [list $key $lead_key $lead_key+lead] {
                if {![dict exists $found $variant $name]} {
                    error "spiral table: the solver gave no row for $variant at $name"
                }
            }
            set drawn [dict get $found $key $name]
            set middle [dict get $found $lead_key $name]
            set longer [dict get $found $lead_key+lead $name]
            dict with drawn {}
            set values [list $name $temp $rmetal $turns $w $s $d [format %g [expr {$freq / 1e9}]] \
                [format %.5g [expr {$l * 1e12}]] [format %.5g $r] [format %.4g $q] [format %.2f $lead] \
                [format %.4g [expr {([dict get $longer l] - [dict get $middle l]) * 1e12 / $step}]] \
                [format %.4g [expr {([dict get $longer r] - [dict get $middle r]) / $step}]] \
                [format %.5g [expr {$cox * 1e15}]] [format %.5g $rsi] [format %.5g [expr {$csi * 1e15}]] \
                [format %.4g [expr {([dict get $longer cox] - [dict get $middle cox]) * 1e15 / $step}]] [format %.1f $area] \
                [format %.4g [expr {$cab * 1e15}]] \
                [format %.4g [expr {([dict get $longer cab] - [dict get $middle cab]) * 1e15 / $step}]]]
            lappend lines [join $values ,]
        }
    }

    # File
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "# spiral_table.csv   TopMetal2 spirals at [format %g [expr {$freq / 1e9}]] GHz from the filament solve"
    puts $channel "# Generated by 'incphase spirals' (lib/incphase/spiral.tcl) with characterise/spiral_peec.py"
    puts $channel "# from the shapes of layout/spiral.tcl; do not edit. Filaments: across [dict get $solver across], through [dict get $solver through]."
    puts $channel "# l_ph, r_ohm and q between the pins, leads of lead_um included; dl_ph_um, dr_ohm_um and dcox_ff_um"
    puts $channel "# per um added to each lead, from the middle d of each turns and w; cox_ff, rsi_ohm and csi_ff the substrate branch at each pin;"
    puts $channel "# cab_ff the capacitance between the pins from the spiral's own metal, dcab_ff_um its lead term."
    puts $channel [join $columns ,]
    puts $channel [join $lines \n]
    close $channel
    file delete -force $work
    list [llength $geometries] [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc incphase::spiral::last_line {path} {
    if {[catch {open $path r} channel]} {
        return "no log"
    }
    set lines [lsearch -all -inline -not [split [read $channel] \n] {}]
    close $channel
    expr {[llength $lines] ? [lindex $lines end] : "empty log"}
}

# --------------------------------------------------------------------------
# Table reader
# --------------------------------------------------------------------------
# Returns a dict: corners (name to {temp rmetal}), freq_hz and series, the
# rows of each {corner turns w s} in rising d, each row a dict of the
# columns. A garbled, short or missing table fails with file and line.

proc incphase::spiral::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "spiral table '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set series [dict create]
    set corners [dict create]
    set freq {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            if {[join $fields ,] ne [join $columns ,]} {
                error "$path:$number: the column line is not '[join $columns ,]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach name $columns value $fields {
            if {$name ne "corner" && ![incphase::limits::finite $value]} {
                error "$path:$number: garbled $name '$value'"
            }
            dict set row $name $value
        }
        dict with row {}
        if {$corner eq "" || $turns < 1 || $w_um <= 0 || $d_um <= 0 || $l_ph <= 0 || $r_ohm <= 0
                || $cox_ff <= 0 || $rsi_ohm <= 0 || $csi_ff <= 0 || $area_um2 <= 0 || $cab_ff < 0} {
            error "$path:$number: a figure that must be positive is not"
        }
        if {$freq eq ""} {
            set freq $freq_ghz
        } elseif {$freq_ghz != $freq} {
            error "$path:$number: frequency $freq_ghz GHz differs from the table's $freq GHz"
        }
        if {[dict exists $corners $corner] && [dict get $corners $corner] ne [list $temp_c $rmetal]} {
            error "$path:$number: corner $corner at $temp_c degC and rmetal $rmetal differs from its earlier rows"
        }
        dict set corners $corner [list $temp_c $rmetal]
        set key [list $corner [expr {int($turns)}] [expr {double($w_um)}] [expr {double($s_um)}]]
        if {[dict exists $series $key]} {
            set last [lindex [dict get $series $key] end]
            if {$d_um <= [dict get $last d_um]} {
                error "$path:$number: d $d_um um does not rise within turns $turns, w $w_um um"
            }
        }
        dict lappend series $key $row
    }
    if {$header eq ""} {
        error "spiral table '$path' has no column line"
    }
    if {[dict size $series] == 0} {
        error "spiral table '$path' has no rows"
    }

    # Every corner holds the same geometries
    set shapes [dict create]
    dict for {key rows} $series {
        dict set shapes [lrange $key 1 end] [lmap row $rows {dict get $row d_um}]
    }
    dict for {key rows} $series {
        set geometry [lrange $key 1 end]
        if {[llength $rows] < 2} {
            error "spiral table '$path' has fewer than two diameters for turns [lindex $key 1], w [lindex $key 2] um at [lindex $key 0]"
        }
        foreach corner [dict keys $corners] {
            if {![dict exists $series [list $corner {*}$geometry]]
                    || [lmap row [dict get $series [list $corner {*}$geometry]] {dict get $row d_um}] ne [dict get $shapes $geometry]} {
                error "spiral table '$path' lacks turns [lindex $key 1], w [lindex $key 2] um at corner $corner or holds other diameters there"
            }
        }
    }
    dict create path $path corners $corners freq_hz [expr {$freq * 1e9}] series $series
}

# The table at path, read once; the committed one when path is empty
proc incphase::spiral::table_file {path} {
    variable root
    expr {$path eq "" ? [file join $root characterise spiral_table.csv] : $path}
}

proc incphase::spiral::table {{path {}}} {
    variable tables
    set path [table_file $path]
    if {![info exists tables($path)]} {
        set tables($path) [read_table $path]
    }
    return $tables($path)
}

# --------------------------------------------------------------------------
# Element
# --------------------------------------------------------------------------
# Figures of one geometry at one corner, linear in d between the table's
# rows, with leads of lead um (the table's own length when empty).
# Returns a dict: l_h, r_ohm, q, cox_f, rsi_ohm, csi_f, cab_f, lead_um and
# q_port.

proc incphase::spiral::element {table corner turns w s d {lead {}}} {
    set key [list $corner [expr {int($turns)}] [expr {double($w)}] [expr {double($s)}]]
    if {![dict exists $table series $key]} {
        if {![dict exists $table corners $corner]} {
            error "spiral table '[dict get $table path]' has no corner $corner"
        }
        error "spiral geometry of $turns turns, w $w um, s $s um is not in the spiral table '[dict get $table path]'"
    }
    set rows [dict get $table series $key]
    set least [dict get [lindex $rows 0] d_um]
    set largest [dict get [lindex $rows end] d_um]
    if {$d < $least - 1e-9 || $d > $largest + 1e-9} {
        error "spiral d $d um of $turns turns, w $w um is outside the spiral table (d from $least to $largest um)"
    }

    # Interval and weight
    set index 0
    while {$index < [llength $rows] - 2 && $d > [dict get [lindex $rows $index+1] d_um]} {
        incr index
    }
    set low [lindex $rows $index]
    set high [lindex $rows $index+1]
    set weight [expr {($d - [dict get $low d_um]) / double([dict get $high d_um] - [dict get $low d_um])}]
    foreach name {l_ph r_ohm cox_ff rsi_ohm csi_ff area_um2 dl_ph_um dr_ohm_um dcox_ff_um lead_um cab_ff dcab_ff_um} {
        set value($name) [expr {(1 - $weight) * [dict get $low $name] + $weight * [dict get $high $name]}]
    }

    # Leads: L, R and Cox per um, Rsi and Csi with the metal's area
    set extra [expr {$lead eq "" ? 0.0 : $lead - $value(lead_um)}]
    set area [expr {$value(area_um2) + 2 * $w * $extra}]
    if {$area <= 0} {
        error "spiral leads of $lead um leave no metal"
    }
    set l [expr {($value(l_ph) + $value(dl_ph_um) * $extra) * 1e-12}]
    set r [expr {$value(r_ohm) + $value(dr_ohm_um) * $extra}]
    set omega [expr {2 * 3.14159265358979 * [dict get $table freq_hz]}]
    set figures [dict create \
        l_h     $l \
        r_ohm   $r \
        q       [expr {$omega * $l / $r}] \
        cox_f   [expr {($value(cox_ff) + $value(dcox_ff_um) * $extra) * 1e-15}] \
        rsi_ohm [expr {$value(rsi_ohm) * $value(area_um2) / $area}] \
        csi_f   [expr {$value(csi_ff) * 1e-15 * $area / $value(area_um2)}] \
        cab_f   [expr {max(0.0, $value(cab_ff) + $value(dcab_ff_um) * $extra) * 1e-15}] \
        lead_um [expr {$value(lead_um) + $extra}]]
    dict set figures q_port [port_q $figures $omega]
    return $figures
}

# Q of the one-port between the pins: R + j w L with Cab across it and
# the two pins' substrate branches in series through the substrate
proc incphase::spiral::port_q {figures omega} {
    lassign [branch_admittance $figures $omega] g b
    set n [expr {$g * $g + $b * $b}]
    set y [incphase::cx::inv [list [expr {2 * $g / $n}] [expr {-2 * $b / $n}]]]
    set y [incphase::cx::add $y [incphase::cx::inv [list [dict get $figures r_ohm] [expr {$omega * [dict get $figures l_h]}]]]]
    if {[dict exists $figures cab_f]} {
        set y [incphase::cx::add $y [list 0.0 [expr {$omega * [dict get $figures cab_f]}]]]
    }
    set z [incphase::cx::inv $y]
    expr {[lindex $z 1] / [lindex $z 0]}
}

# Admittance of one pin's substrate branch at omega: Cox in series with
# Rsi parallel Csi, as {re im}
proc incphase::spiral::branch_admittance {figures omega} {
    set cox [dict get $figures cox_f]
    set rsi [dict get $figures rsi_ohm]
    set csi [dict get $figures csi_f]

    # Z = 1/(j w Cox) + Rsi / (1 + j w Rsi Csi)
    set a [expr {$omega * $rsi * $csi}]
    set zr [expr {$rsi / (1 + $a * $a)}]
    set zi [expr {-$rsi * $a / (1 + $a * $a) - 1 / ($omega * $cox)}]
    set norm [expr {$zr * $zr + $zi * $zi}]
    list [expr {$zr / $norm}] [expr {-$zi / $norm}]
}

# The same for a branch given as {Cox Rsi Csi ...}, as the spiral elements
# carry it; {0 0} for a spiral without one
proc incphase::spiral::pin_admittance {branch omega} {
    if {[llength $branch] < 3} {
        return {0.0 0.0}
    }
    lassign $branch cox rsi csi
    branch_admittance [dict create cox_f $cox rsi_ohm $rsi csi_f $csi] $omega
}

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
# The geometry of a wanted L with the greatest Q at the nominal corner,
# the Q of the one-port between its pins with the substrate branches
# (port_q), so that a large spiral pays for its substrate loss: for each
# turn count and width, d from L(d) inverted between the table's rows and
# put on the 0.01 um grid. Returns {turns w s d L Q Qport}, Q being w L / R,
# or an error if no geometry of the table reaches the L within the
# tolerance. With -lead the leads are that long, and the L of the table's
# rows is taken less what the longer leads add.

proc incphase::spiral::design {table target args} {
    set options [dict merge [dict create -corner tt -turns {} -widths {} -tolerance 0.005 -lead {}] $args]
    set corner [dict get $options -corner]
    set tolerance [dict get $options -tolerance]
    set lead [dict get $options -lead]
    set best {}
    dict for {key rows} [dict get $table series] {
        lassign $key name turns w s
        if {$name ne $corner} {
            continue
        }
        if {([dict get $options -turns] ne "" && $turns ni [dict get $options -turns])
                || ([dict get $options -widths] ne "" && [lsearch -exact -real [dict get $options -widths] $w] < 0)} {
            continue
        }
        set target_ph [expr {$target * 1e12}]
        if {$lead ne ""} {
            set middle [lindex $rows [expr {[llength $rows] / 2}]]
            set target_ph [expr {$target_ph - [dict get $middle dl_ph_um] * ($lead - [dict get $middle lead_um])}]
        }
        set found {}
        for {set index 0} {$index < [llength $rows] - 1} {incr index} {
            set low [lindex $rows $index]
            set high [lindex $rows $index+1]
            set l0 [dict get $low l_ph]
            set l1 [dict get $high l_ph]
            if {$l1 <= $l0} {
                error "spiral table '[dict get $table path]': L does not rise with d at turns $turns, w $w um"
            }
            if {$target_ph >= $l0 && $target_ph <= $l1} {
                set d0 [dict get $low d_um]
                set found [expr {$d0 + ($target_ph - $l0) / ($l1 - $l0) * ([dict get $high d_um] - $d0)}]
                break
            }
        }
        if {$found eq ""} {
            continue
        }

        # 0.01 um grid within the table
        set least [dict get [lindex $rows 0] d_um]
        set largest [dict get [lindex $rows end] d_um]
        set d [expr {min(max(round($found * 100) / 100.0, $least), $largest)}]
        set figures [element $table $corner $turns $w $s $d $lead]
        if {abs([dict get $figures l_h] / $target - 1) > $tolerance} {
            continue
        }
        if {$best eq "" || [dict get $figures q_port] > [dict get $best Qport]} {
            set best [dict create turns $turns w [format %g $w] s [format %g $s] d [format %.2f $d] \
                L [dict get $figures l_h] Q [dict get $figures q] Qport [dict get $figures q_port]]
        }
    }
    if {$best eq ""} {
        error [format "no spiral of the spiral table gives %.4g pH within %g %%" [expr {$target * 1e12}] [expr {$tolerance * 100}]]
    }
    return $best
}
