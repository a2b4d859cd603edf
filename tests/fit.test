# ==========================================================================
# fit.test   Spiral fit: reader, fitted range, correction, hand check, tool
# ==========================================================================
# The fit's coefficients (characterise/spiral_fit.txt) are read by
# extract/spiral_rule.py and used by characterise/em_fit.py, which fits
# them and checks the cases (doc/models.rst, section 10).

source [file join [file dirname [info script]] common.tcl]

namespace eval fit_test {
    variable python    [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable committed [file join $::root characterise spiral_fit.txt]
    variable table     [file join $::root characterise spiral_table.csv]
    variable folder    [scratch fit]
    variable tool      [file join $::root characterise em_fit.py]
}

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc fit_test::run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    list $code $output
}

# Python with extract on the path: runs code with the arguments as argv[1:]
proc fit_test::python {code args} {
    variable python
    run $python -c "import sys\nsys.path.insert(0, '[file join $::root extract]')\n$code" {*}$args
}

# The committed fit with the line that matches pattern replaced, or left
# out where the replacement is empty
proc fit_test::variant {name pattern replacement} {
    variable committed
    variable folder
    set channel [open $committed r]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line matches $pattern in $committed"
    }
    set lines [expr {$replacement eq "" ? [lreplace $lines $index $index] : [lreplace $lines $index $index $replacement]}]
    set path [file join $folder $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# What the reader makes of a fit file: "read VERSION" or "refused: REASON"
proc fit_test::reading {path} {
    lassign [python {from spiral_rule import read_fit, SpiralError
try:
    print("read", read_fit(sys.argv[1])["version"])
except SpiralError as error:
    print("refused:", error)} $path] code text
    if {$code != 0} {
        error "the reader crashed: $text"
    }
    return $text
}

# The reason for a geometry outside the committed fit's range, or "inside"
proc fit_test::outside {turns w d lead} {
    variable committed
    lassign [python "from spiral_rule import read_fit, outside
print(outside(read_fit(sys.argv\[1\]), $turns, $w, $d, $lead) or 'inside')" $committed] code text
    if {$code != 0} {
        error "the range check crashed: $text"
    }
    return $text
}

# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

test fit-read-committed {the committed fit reads, with its version} -body {
    fit_test::reading $fit_test::committed
} -result {read reference-1}

test fit-read-missing {a missing fit is refused} -body {
    string match "refused: cannot read the spiral fit *" [fit_test::reading [file join $fit_test::folder absent.txt]]
} -result 1

foreach {name pattern replacement wanted} {
    garbled  {^l_scale }    {l_scale          minus}  {l_scale is no number}
    unknown  {^l_scale }    {l_squared        0.1}    {is no line of a spiral fit}
    no-key   {^qsi }        {}                        {gives no qsi}
    no-range {^range d_um } {}                        {gives no range d_um}
    range    {^range w_um } {range w_um       4 wide} {the range of w_um is no pair of numbers}
} {
    test fit-read-$name "a fit with a $name line is refused with the reason" -body {
        set text [fit_test::reading [fit_test::variant $name $pattern $replacement]]
        list [string match "refused:*" $text] [string match "*$wanted*" $text]
    } -result {1 1}
}

# --------------------------------------------------------------------------
# Fitted range
# --------------------------------------------------------------------------
# One turn, w 4 to 24 um, d 20 to 200 um, leads 32 to 64 um: at each end
# and just past it

test fit-range-inside {a geometry at each end of the range lies inside it} -body {
    lmap geometry {{1 4 20 32} {1 24 200 64} {1 4.000001 20 63.999}} {
        fit_test::outside {*}$geometry
    }
} -result {inside inside inside}

test fit-range-past {a geometry just past each end of the range is refused, naming the figure} -body {
    lmap {geometry word} {
        {2 10 60 32} turns {1 3.99 60 32} w {1 24.01 60 32} w {1 10 19.99 32} d
        {1 10 200.01 32} d {1 10 60 31.99} lead {1 10 60 64.01} lead
    } {
        string match "$word * lies outside the range of the spiral fit reference-1 *" [fit_test::outside {*}$geometry]
    }
} -result {1 1 1 1 1 1 1}

test fit-elements-refused {the fitted elements of a geometry past the range are refused} -body {
    lassign [fit_test::python {from spiral_rule import read_fit, fitted_elements, SpiralError
try:
    fitted_elements(read_fit(sys.argv[1]), 2, 10, 60, 32, 20e-15, 3e-15)
    print("given")
except SpiralError as error:
    print("refused:", error)} $fit_test::committed] code text
    list $code [string match "refused: turns 2 lies outside*" $text]
} -result {0 1}

# --------------------------------------------------------------------------
# Forms by hand
# --------------------------------------------------------------------------
# From the committed coefficients at w 16, d 150 um, Lfil 300 pH, Rfil
# 2 ohm, Cox 30 fF and Cown 3 fF:
#   L    = 300 (1 + l_scale + l_aspect 16/150) + l_offset_ph
#   R    = r_scale 2 + r_substrate_ohm 1.5^r_power
#   Cab  = cab_own 3 + cab_oxide_ff 3^cab_power - cab_small_ff 20/150
#   Rlat = rlat_ohm 1.5^rlat_power, Clat = 15 fF
#   Csi  = csi_width_ff 1.6 + csi_ff, Rsi = qsi / (2 pi 60e9 Csi)

proc fit_test::coefficients {} {
    variable committed
    set result {}
    set channel [open $committed r]
    foreach line [split [::read $channel] \n] {
        if {[regexp {^([a-z_0-9]+)\s+(-?[0-9.e+-]+)\s*$} $line -> key value]} {
            dict set result $key $value
        }
    }
    close $channel
    return $result
}

test fit-forms-hand {each fitted element of one geometry equals the hand calculation from the coefficients} -body {
    set coefficients [fit_test::coefficients]
    dict with coefficients {}
    set hand [list \
        [expr {300.0 * (1 + $l_scale + $l_aspect * 16 / 150.0) + $l_offset_ph}] \
        [expr {$r_scale * 2.0 + $r_substrate_ohm * pow(1.5, $r_power)}] \
        [expr {$cab_own * 3.0 + $cab_oxide_ff * pow(3.0, $cab_power) - $cab_small_ff * 20 / 150.0}] \
        [expr {$rlat_ohm * pow(1.5, $rlat_power)}] 15.0 \
        [expr {$csi_width_ff * 1.6 + $csi_ff}] \
        [expr {$qsi / (2 * 3.14159265358979 * 60e9 * ($csi_width_ff * 1.6 + $csi_ff) * 1e-15)}]]
    lassign [fit_test::python {from spiral_rule import read_fit, fitted_elements, fitted_series
fit = read_fit(sys.argv[1])
l, r = fitted_series(fit, 300e-12, 2.0, 16, 150)
e = fitted_elements(fit, 1, 16, 150, 32, 30e-15, 3e-15)
print(l * 1e12, r, e["cab_f"] * 1e15, e["rlat_ohm"], e["clat_f"] * 1e15, e["csi_f"] * 1e15, e["rsi_ohm"])} \
        $fit_test::committed] code text
    set misses {}
    foreach name {L R Cab Rlat Clat Csi Rsi} want $hand got $text {
        if {abs($got / $want - 1) > 1e-9} {
            lappend misses "$name $got against $want"
        }
    }
    list $code [expr {[llength $misses] ? $misses : "agree"}]
} -result {0 agree}

# --------------------------------------------------------------------------
# Hand check from the stack-up
# --------------------------------------------------------------------------
# The part of the fitted Cab that grows with the oxide (cab_oxide_ff
# (Cox / 10 fF)^cab_power) is the path from one half of the spiral
# through the oxide into the substrate and out under the other half.
# Taken as parallel plates over the drawn metal area A of the table's row:
# the oxide below TopMetal2 of the kit's stack-up (sg13g2_typ.itf:
# 4.8 + 1.34 + 3 x 1.03 + 0.92 + 0.64 + 0.04 + 0.4 = 11.23 um at er 4.1,
# the nitride counted as oxide) in series with the epitaxial layer
# (3.75 um at er 11.9), and the two halves in series, C = A / 4 per
# plate capacitance. The fit may differ from plates by its fringe and
# the path's spread, but not by a factor of 2.

test fit-hand-substrate {the fitted substrate part of Cab of w 24, d 100 um is within a factor 2 of the parallel plates} -body {
    set coefficients [fit_test::coefficients]
    dict with coefficients {}
    set channel [open $fit_test::table r]
    set rows [split [::read $channel] \n]
    close $channel
    set header [split [lindex $rows [lsearch -regexp $rows {^corner,}]] ,]
    set row [split [lindex $rows [lsearch -regexp $rows {^tt,27,1.0,1,24,2.1,100,}]] ,]
    set area [lindex $row [lsearch $header area_um2]]
    set cox [lindex $row [lsearch $header cox_ff]]
    set eps0 8.8541878128e-12
    set oxide [expr {4.1 * $eps0 / 11.23e-6}]
    set silicon [expr {11.9 * $eps0 / 3.75e-6}]
    set plates [expr {$area * 1e-12 / (1 / $oxide + 1 / $silicon) / 4 * 1e15}]
    set fitted [expr {$cab_oxide_ff * pow($cox / 10.0, $cab_power)}]
    set ratio [expr {$fitted / $plates}]
    expr {$ratio > 0.5 && $ratio < 2.0 ? "within" : "ratio $ratio"}
} -result within

# --------------------------------------------------------------------------
# em_fit.py inputs
# --------------------------------------------------------------------------

proc fit_test::one_cell {} {
    variable folder
    set cells [file join $folder cells.txt]
    set channel [open $cells w]
    puts $channel "[file join $::cases em_spiral_ref01.txt] [file join $::cases em_short_n1_w4_s2.1_Metal1.txt] ref01 1 4 2.1 20 32 Metal1 reference-1"
    close $channel
    return $cells
}

test fit-tool-garbled-features {a feature line that does not parse fails the fit tool} -setup {
    set features [file join $fit_test::folder features.txt]
    set channel [open $features w]
    puts $channel "cell ref01 spiral_rule: ref01: L1 at (0, 0) um: turns one"
    close $channel
} -body {
    lassign [fit_test::run python3 $fit_test::tool check --cells [fit_test::one_cell] --features $features \
        --table $fit_test::table --fit $fit_test::committed] code output
    list $code [string match "*features.txt line 1: * is no feature line of one cell*" $output]
} -result {2 1}

test fit-tool-no-features {a cell without its features fails the fit tool} -setup {
    set features [file join $fit_test::folder features_other.txt]
    set channel [open $features w]
    puts $channel "cell ref02 spiral_rule: ref02: L1 at (0, 134) um: turns 1, w 4 um, s 2.1 um, d 200 um; leads 32 + 32 um; wiring 0 + 0 ohm, 0 + 0 fF to ground; 2.049 fF between the terminals; at each pin Cox 27.78 fF, Rsi 2.7e+04 ohm, Csi 1.6 fF"
    close $channel
} -body {
    lassign [fit_test::run python3 $fit_test::tool check --cells [fit_test::one_cell] --features $features \
        --table $fit_test::table --fit $fit_test::committed] code output
    list $code [string match "*gives no features of ref01*" $output]
} -result {2 1}

test fit-tool-missing-cells {a missing cells file fails the fit tool} -body {
    lassign [fit_test::run python3 $fit_test::tool check --cells [file join $fit_test::folder absent.txt] \
        --features [file join $fit_test::folder absent.txt] --table $fit_test::table --fit $fit_test::committed] code output
    list $code [string match "em_fit: error: *absent.txt: cannot read*" $output]
} -result {2 1}

cleanupTests
