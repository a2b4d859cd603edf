# ==========================================================================
# spiral_model.tcl   ngspice spiral model written from the spiral table
# ==========================================================================

namespace eval incphase::spiral_model {

    # TopMetal2's TC1, which carries the corner law between the table's
    # temperatures
    variable tc1 3800e-6

    # Nominal corner of the table, and how near an instance's w and s
    # must lie to the table's (um)
    variable nominal {temp 27.0 rmetal 1.0}
    variable match   1e-3
}

# --------------------------------------------------------------------------
# Writer
# --------------------------------------------------------------------------
# The whole text is made before the file is opened, so a table that
# cannot be read leaves the model as it was.

proc incphase::spiral_model::write {table_path out_path} {
    set table [incphase::spiral::read_table $table_path]
    set lines [model_lines $table [file tail $table_path]]
    file mkdir [file dirname $out_path]
    set channel [open $out_path w]
    puts $channel [join $lines \n]
    close $channel
    return $out_path
}

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# Returns {nominal low high}: the nominal corner's name and the two other
# corners, colder first, each as {name temp rmetal}.

proc incphase::spiral_model::corners {table} {
    variable nominal
    set base {}
    set others {}
    dict for {name figures} [dict get $table corners] {
        lassign $figures temp rmetal
        if {abs($temp - [dict get $nominal temp]) < 1e-9 && abs($rmetal - [dict get $nominal rmetal]) < 1e-9} {
            set base $name
        } else {
            lappend others [list $name $temp $rmetal]
        }
    }
    set path [dict get $table path]
    if {$base eq "" || [llength $others] != 2} {
        error "spiral model: the table '$path' must hold a corner at 27 degC and rmetal 1 and exactly two others,\
            not [join [lmap {name figures} [dict get $table corners] {format "%s (%s degC, rmetal %s)" $name {*}$figures}] {, }]"
    }
    set others [lsort -real -index 1 $others]
    lassign [lmap corner $others {lindex $corner 1}] cold hot
    if {$cold == $hot || $cold == 27 || $hot == 27} {
        error "spiral model: the corners of the table '$path' need three different temperatures for tc1 and tc2"
    }
    list $base {*}$others
}

# --------------------------------------------------------------------------
# Series
# --------------------------------------------------------------------------
# One series per turns, w and s: the rows of each corner in rising d,
# with the drawn lead checked to be the same at every corner.

proc incphase::spiral_model::series {table names} {
    set path [dict get $table path]
    set keys [lsort -command [namespace current]::compare_keys \
        [lsort -unique [lmap key [dict keys [dict get $table series]] {lrange $key 1 end}]]]
    set result {}
    foreach key $keys {
        set rows [dict create]
        foreach name $names {
            dict set rows $name [dict get $table series [list $name {*}$key]]
        }
        set base [dict get $rows [lindex $names 0]]
        foreach name [lrange $names 1 end] {
            foreach row $base other [dict get $rows $name] {
                if {[dict get $row lead_um] != [dict get $other lead_um]} {
                    error "spiral model: lead_um of turns [lindex $key 0], w [lindex $key 1] um, d [dict get $row d_um] um\
                        differs between corners [lindex $names 0] and $name in '$path'; the model takes one drawn lead"
                }
            }
        }
        lappend result $key $rows
    }
    return $result
}

proc incphase::spiral_model::compare_keys {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return -1
        }
        if {$x > $y} {
            return 1
        }
    }
    return 0
}

# --------------------------------------------------------------------------
# Expressions
# --------------------------------------------------------------------------

# column of rows, linear in place between the rows' d, or one number
# where the column is the same in every row
proc incphase::spiral_model::linear {rows column} {
    set values [lsort -unique -real [lmap row $rows {dict get $row $column}]]
    if {[llength $values] == 1} {
        return [number [lindex $values 0]]
    }
    set count [llength $rows]
    set parts {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set low [lindex $rows $index]
        set high [lindex $rows $index+1]
        set d0 [dict get $low d_um]
        set y0 [dict get $low $column]
        set slope [expr {([dict get $high $column] - $y0) / double([dict get $high d_um] - $d0)}]
        set sign [expr {$slope < 0 ? "-" : "+"}]
        set term [format "%s %s %s * (place - %s)" [number $y0] $sign [format %.7g [expr {abs($slope)}]] [number $d0]]
        if {$index < $count - 2} {
            lappend parts "place < [number [dict get $high d_um]] ? $term"
        } else {
            lappend parts $term
        }
    }
    return "([join $parts { : }])"
}

proc incphase::spiral_model::number {value} {
    format %.6g $value
}

# A .param chosen by series, with fallback for a geometry outside the
# table, which valid then stops
proc incphase::spiral_model::chosen {name values fallback} {
    set lines {}
    set index 0
    foreach value $values {
        incr index
        set text "series == $index ? $value"
        if {$index == 1} {
            lappend lines [format ".param %-10s = \{%s" $name $text]
        } else {
            lappend lines "+ : $text"
        }
    }
    lappend lines "+ : $fallback\}"
    return $lines
}

# --------------------------------------------------------------------------
# Model text
# --------------------------------------------------------------------------

proc incphase::spiral_model::model_lines {table source} {
    variable tc1
    variable match
    lassign [corners $table] base low high
    set others [list $low $high]
    set names [list $base [lindex $low 0] [lindex $high 0]]
    set all [series $table $names]
    set freq [format %g [expr {[dict get $table freq_hz] / 1e9}]]

    # Drawn lead and the default geometry
    set leads [lsort -unique -real [concat {*}[lmap {key rows} $all {
        lmap row [dict get $rows $base] {dict get $row lead_um}
    }]]]
    if {[llength $leads] != 1} {
        error "spiral model: the table '[dict get $table path]' holds leads of [join $leads {, }] um; the model's default lead needs one"
    }
    set lead [lindex $leads 0]
    lassign [lindex $all 0] turns width space
    set rows [dict get [lindex $all 1] $base]
    set default [lindex $rows [expr {[llength $rows] / 2}]]

    # Header
    set rule [string repeat = 74]
    set lines [list "* $rule" "* spiral.lib   TopMetal2 spiral inductor model for ngspice" "* $rule"]
    lappend lines \
        "* Generated by incphase::spiral_model::write (lib/incphase/spiral_model.tcl)" \
        "* from the spiral table $source. Do not edit." \
        "*" \
        "* L and R between LA and LB are the table's at $freq GHz, leads included, for" \
        "* the instance's nr_r, w and s, linear in d between the table's rows. A lead" \
        "* that differs by x from the drawn [number $lead] um adds the table's terms per um of" \
        "* each lead to L and R. The parameters come in metres, as the kit's inductor2." \
        "*" \
        "* The corners differ in temperature and rmetal. L and R follow the table's" \
        "* [join [lrange $names 0 end-1] {, }] and [lindex $names end] rows through" \
        "*   ln(X / X_$base) = a u + b u^2,  u = ln(rmetal (1 + $tc1 (T - 27)))," \
        "* with a and b fitted to the [lindex $low 0] and [lindex $high 0] rows at the instance's geometry." \
        "* Two terms are needed because the power of the resistivity that R follows" \
        "* (near 0.5 for the skin-limited metal) varies with d and between corners." \
        "* The temperature part is given by tc1 and tc2 of Lspiral and Rspiral," \
        "* which ngspice's inductor takes as its resistor does. They are set per" \
        "* instance so that the model equals the table at [lindex $low 1], 27 and [lindex $high 1] degC" \
        "* for the deck's rmetal and is quadratic in T between, and they count from" \
        "* tnom, which must stay at 27 degC." \
        "*" \
        "* rmetal is taken from the deck and is not defaulted here: ngspice lets a" \
        "* later .param silently replace an earlier one, so a default in this file" \
        "* could override a corner's value. A deck without rmetal stops with" \
        "* \"Undefined parameter \[rmetal\]\"." \
        "*" \
        "* A geometry outside the table, or a lead that is not positive, makes" \
        "* valid = 1/0, so the element values become inf and ngspice stops with" \
        "* \"unknown parameter (inf)\" on the Lspiral line. Note that ngspice drops an" \
        "* instance parameter that the .subckt line does not name without a message," \
        "* so a misspelt name cannot be caught here and leaves the default." \
        "*" \
        "* The model holds no capacitance. The device rule (extract/spiral_rule.py)" \
        "* writes the substrate branch at each pin and the capacitance between the" \
        "* pins from the drawn metal, so each is counted once. SUB is the substrate" \
        "* terminal that the kit's LVS deck gives the device; the model connects" \
        "* nothing to it." \
        "* inductor3 is not given: the table holds L between the pins only." \
        ""

    # Parameters
    lappend lines \
        [format ".subckt inductor2 LA LB SUB w=%gu s=%gu d=%gu nr_r=%d lead=%gu" \
            $width $space [dict get $default d_um] $turns $lead] \
        "" \
        "* Geometry in um" \
        ".param width      = {w * 1e6}" \
        ".param space      = {s * 1e6}" \
        ".param inner      = {d * 1e6}" \
        ".param turns      = {nr_r}" \
        ".param leads      = {lead * 1e6}" \
        "" \
        "* Series of the table"
    set index 0
    foreach {key rows} $all {
        incr index
        lassign $key turns width space
        set test [format "turns == %d && abs(width - %g) < %g && abs(space - %g) < %g ? %d" \
            $turns $width $match $space $match $index]
        if {$index == 1} {
            lappend lines [format ".param %-10s = \{%s" series $test]
        } else {
            lappend lines "+ : $test"
        }
    }
    lappend lines "+ : 0\}"

    # Range
    set firsts [lmap {key rows} $all {number [dict get [lindex [dict get $rows $base] 0] d_um]}]
    set lasts [lmap {key rows} $all {number [dict get [lindex [dict get $rows $base] end] d_um]}]
    lappend lines "" "* Range check"
    lappend lines {*}[chosen least $firsts 0] {*}[chosen largest $lasts 0]
    lappend lines \
        ".param inside     = {series > 0 && inner >= least - 1e-6 && inner <= largest + 1e-6 && leads > 0 ? 1 : 0}" \
        ".param valid      = {1 / inside}" \
        ".param place      = {min(max(inner, least), largest)}"

    # L and R of each corner, leads included
    set extra [lmap {key rows} $all {linear [dict get $rows $base] lead_um}]
    lappend lines "" "* Lead beyond the table's, per lead in um"
    lappend lines {*}[chosen drawn $extra [number $lead]]
    lappend lines ".param extra      = {leads - drawn}"
    foreach {quantity column term unit} {l l_ph dl_ph_um pH r r_ohm dr_ohm_um ohm} {
        foreach name $names {
            lappend lines "" "* [string toupper $quantity] at $name in $unit, and its lead term per um"
            lappend lines {*}[chosen ${quantity}_${name}_table \
                [lmap {key rows} $all {linear [dict get $rows $name] $column}] 1]
            lappend lines {*}[chosen ${quantity}_${name}_lead \
                [lmap {key rows} $all {linear [dict get $rows $name] $term}] 0]
            lappend lines [format ".param %-10s = \{%s\}" ${quantity}_$name "${quantity}_${name}_table + ${quantity}_${name}_lead * extra"]
        }
    }

    # Corner law
    lappend lines "" "* Corner law in u, and the deck's rmetal at 27 degC"
    foreach corner $others {
        lassign $corner name temp rmetal
        lappend lines [format ".param %-10s = %.8g" u_$name [expr {log($rmetal * (1 + $tc1 * ($temp - 27)))}]]
        lappend lines [format ".param %-10s = %.8g" heat_$name [expr {log(1 + $tc1 * ($temp - 27))}]]
    }
    set cold [lindex $low 0]
    set hot [lindex $high 0]
    set cold_step [format %g [expr {[lindex $low 1] - 27}]]
    set hot_step [format %g [expr {[lindex $high 1] - 27}]]
    lappend lines ".param metal      = {ln(rmetal)}"
    lappend lines ".param span       = {u_$cold * u_$hot * (u_$hot - u_$cold)}"
    lappend lines ".param steps      = {($cold_step) * ($hot_step) * (($hot_step) - ($cold_step))}"
    lappend lines ".param u_low      = {metal + heat_$cold}"
    lappend lines ".param u_high     = {metal + heat_$hot}"
    foreach quantity {l r} {
        set x $quantity
        lappend lines "" "* [string toupper $quantity]: a and b, the value at 27 degC and tc1 and tc2"
        set law [list \
            a    "(ln(${x}_$cold / ${x}_$base) * u_$hot * u_$hot - ln(${x}_$hot / ${x}_$base) * u_$cold * u_$cold) / span" \
            b    "(u_$cold * ln(${x}_$hot / ${x}_$base) - u_$hot * ln(${x}_$cold / ${x}_$base)) / span" \
            27   "${x}_$base * exp(${x}_a * metal + ${x}_b * metal * metal)" \
            low  "exp(${x}_a * (u_low - metal) + ${x}_b * (u_low * u_low - metal * metal)) - 1" \
            high "exp(${x}_a * (u_high - metal) + ${x}_b * (u_high * u_high - metal * metal)) - 1" \
            tc1  "(${x}_low * ($hot_step) * ($hot_step) - ${x}_high * ($cold_step) * ($cold_step)) / steps" \
            tc2  "(($cold_step) * ${x}_high - ($hot_step) * ${x}_low) / steps"]
        foreach {suffix text} $law {
            lappend lines [format ".param %-10s = \{%s\}" ${x}_$suffix $text]
        }
    }

    # Elements
    lappend lines \
        "" \
        "Lspiral LA mid {l_27 * 1e-12 * valid} tc1={l_tc1} tc2={l_tc2}" \
        "Rspiral mid LB {r_27 * valid} tc1={r_tc1} tc2={r_tc2}" \
        ".ends inductor2"
    return $lines
}
