# ==========================================================================
# spiral_model.test   ngspice spiral model against the spiral table
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval spiral_model_test {
    variable table  [file join $::root characterise spiral_table.csv]
    variable folder [scratch spiral_model]
    variable model  [file join $folder spiral.lib]
    variable freq   60e9
    variable pi     3.14159265358979
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc spiral_model_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spiral_model_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The model written from the table, once
proc spiral_model_test::model {} {
    variable table
    variable model
    if {![file exists $model]} {
        incphase::spiral_model::write $table $model
    }
    return $model
}

# One inductor2 between la and lb with SUB on its own source, in its own
# folder. The series element is 1 / i(Vb) with lb shorted, the shunt at
# la is Y11 + Y12, and any current into SUB shows in i(Vs). Returns
# ngspice's exit code and log.
proc spiral_model_test::run {name instance corner {rmetal yes}} {
    variable table
    variable freq
    set folder [scratch spiral_model_$name]
    lassign [dict get [incphase::spiral::table $table] corners $corner] temp value
    set lines [list "* $name" ".include [model]"]
    if {$rmetal} {
        lappend lines ".param rmetal = $value"
    }
    lappend lines \
        ".temp $temp" \
        "Va la 0 dc 0 ac 1" \
        "Vb lb 0 dc 0" \
        "Vs sub 0 dc 0" \
        "X1 la lb sub inductor2 $instance" \
        ".control" \
        "ac lin 1 $freq $freq" \
        "let z = 1 / i(Vb)" \
        "let y = -i(Va) - i(Vb)" \
        "let s = mag(i(Vs))" \
        "print real(z) imag(z) real(y) imag(y) s" \
        ".endc" \
        ".end"
    write_text [file join $folder deck.sp] [join $lines \n]\n
    set code [catch {exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $folder}]
    list $code [read_text [file join $folder ngspice.log]]
}

proc spiral_model_test::printed {log name} {
    foreach line [split $log \n] {
        if {[lindex $line 0] eq $name && [lindex $line 1] eq "="} {
            return [lindex $line 2]
        }
    }
    error "ngspice printed no $name:\n$log"
}

# Relative errors of L and R against the table at each corner, as a list
# of misses over 1 %
proc spiral_model_test::against_table {name turns w d lead} {
    variable table
    variable freq
    variable pi
    set omega [expr {2 * $pi * $freq}]
    set misses {}
    foreach corner {tt ss ff} {
        lassign [run $name "w=${w}u s=2.1u d=${d}u nr_r=$turns lead=${lead}u" $corner] code log
        if {$code} {
            error "ngspice failed at $corner:\n$log"
        }
        set figures [incphase::spiral::element [incphase::spiral::table $table] $corner $turns $w 2.1 $d $lead]
        set inductance [expr {[printed $log imag(z)] / $omega}]
        set resistance [printed $log real(z)]
        foreach {quantity model wanted} [list L $inductance [dict get $figures l_h] R $resistance [dict get $figures r_ohm]] {
            set error [expr {abs($model / $wanted - 1)}]
            if {$error > 0.01} {
                lappend misses [format "%s %s %.5g against %.5g" $corner $quantity $model $wanted]
            }
        }
    }
    expr {[llength $misses] ? $misses : "within 1 %"}
}

# --------------------------------------------------------------------------
# Model against the table
# --------------------------------------------------------------------------

test spiral-model-on-row {one turn on a d of the table gives its L and R at tt, ss and ff} -body {
    spiral_model_test::against_table on_row 1 4 40 32
} -result {within 1 %}

test spiral-model-off-row {one turn between the table's d gives its L and R at tt, ss and ff} -body {
    spiral_model_test::against_table off_row 1 16 55.5 32
} -result {within 1 %}

test spiral-model-two-turns {two turns between the table's d give their L and R at tt, ss and ff} -body {
    spiral_model_test::against_table two_turns 2 4 45 32
} -result {within 1 %}

test spiral-model-lead {a lead longer than drawn adds the table's lead terms at tt, ss and ff} -body {
    spiral_model_test::against_table lead 2 16 72.3 40
} -result {within 1 %}

# The device rule writes the substrate branch, so the model must hold
# none of it
test spiral-model-no-substrate {the model puts no element on SUB and no shunt at the pins} -body {
    lassign [spiral_model_test::run no_substrate {w=16u s=2.1u d=72.3u nr_r=2 lead=40u} tt] code log
    if {$code} {
        error "ngspice failed:\n$log"
    }
    set lines [split [spiral_model_test::read_text [spiral_model_test::model]] \n]
    set body [lrange $lines [lsearch -regexp $lines {^\.subckt inductor2 }]+1 end]
    list [lmap name {s real(y) imag(y)} {expr {[spiral_model_test::printed $log $name] == 0}}] \
        [lsearch -all -inline -regexp $body {^[^*.+].*\sSUB(\s|$)}]
} -result {{1 1 1} {}}

# --------------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------------

# signoff's rebuilt check cannot read the model (pending row
# rtps:rebuilt:models/spiral.lib), so this compares it in its place
test spiral-model-committed {the committed model is the one written from the committed table} -body {
    set written [incphase::spiral_model::write $spiral_model_test::table [file join $spiral_model_test::folder committed.lib]]
    expr {[spiral_model_test::read_text $written] eq [spiral_model_test::read_text [file join $::root models spiral.lib]]}
} -result 1

test spiral-model-outside {a geometry outside the table stops ngspice on the model's element} -body {
    lmap instance {
        {w=5u s=2.1u d=40u nr_r=1}
        {w=4u s=2u d=40u nr_r=1}
        {w=4u s=2.1u d=10u nr_r=1}
        {w=4u s=2.1u d=40u nr_r=3}
        {w=4u s=2.1u d=40u nr_r=1 lead=0}
    } {
        lassign [spiral_model_test::run outside $instance tt] code log
        list $code [string match "*unknown parameter (inf)*" $log] [regexp -line {^real\(z\) = } $log]
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test spiral-model-no-rmetal {a deck without rmetal stops ngspice} -body {
    lassign [spiral_model_test::run no_rmetal {w=4u s=2.1u d=40u nr_r=1} tt no] code log
    list $code [string match {*Undefined parameter \[rmetal\]*} $log]
} -result {1 1}

test spiral-model-garbled {a garbled table fails with its line and leaves the model as it was} -setup {
    set folder [scratch spiral_model_garbled]
    set lines [split [spiral_model_test::read_text $spiral_model_test::table] \n]
    set first [lsearch -regexp $lines {^[a-z]+,[-0-9.]+,}]
    set fields [split [lindex $lines $first] ,]
    lset lines $first [join [lreplace $fields 8 8 8O.2] ,]
    set garbled [file join $folder spiral_table.csv]
    spiral_model_test::write_text $garbled [join $lines \n]
    set out [file join $folder spiral.lib]
    spiral_model_test::write_text $out "* earlier model\n"
} -body {
    list [catch {incphase::spiral_model::write $garbled $out} message] \
        [string match "*spiral_table.csv:[expr {$first + 1}]: garbled l_ph '8O.2'" $message] \
        [spiral_model_test::read_text $out]
} -result [list 1 1 "* earlier model\n"]

test spiral-model-missing {a missing table fails and writes no model} -setup {
    set folder [scratch spiral_model_missing]
} -body {
    list [catch {incphase::spiral_model::write [file join $folder absent.csv] [file join $folder spiral.lib]} message] \
        [string match "spiral table '*absent.csv' is missing" $message] [file exists [file join $folder spiral.lib]]
} -result {1 1 0}

test spiral-model-one-corner {a table with the nominal corner only fails, naming its corners} -setup {
    set folder [scratch spiral_model_one_corner]
    set lines [lsearch -all -inline -not -regexp [split [spiral_model_test::read_text $spiral_model_test::table] \n] {^(ss|ff),}]
    set path [file join $folder spiral_table.csv]
    spiral_model_test::write_text $path [join $lines \n]
} -body {
    incphase::spiral_model::write $path [file join $folder spiral.lib]
} -returnCodes error -match glob \
    -result {spiral model: the table '*spiral_table.csv' must hold a corner at 27 degC and rmetal 1 and exactly two others, not tt (27 degC, rmetal 1*)}

cleanupTests
