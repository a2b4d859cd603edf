# ==========================================================================
# sizer.test   Sizer budgets, picks, settling and bad input
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]
set index [incphase::varactor::index $table]

proc figures {args} {
    dict merge {corner tt phase_range_deg 180.0 il_worst_db 8.0 il_spread_db 2.0
        s11_worst_db -15.0 s22_worst_db -15.0 reversals 0} $args
}

# --------------------------------------------------------------------------
# Budgets: 155 deg range, 11.5 dB worst loss, 3.7 dB spread, -11 dB
# match, no reversal
# --------------------------------------------------------------------------

foreach {name key inside past} {
    range     phase_range_deg 155.01 154.99
    loss      il_worst_db   11.49  11.51
    spread    il_spread_db  3.69   3.71
    s11       s11_worst_db  -11.01 -10.99
    s22       s22_worst_db  -11.01 -10.99
    monotonic reversals     0      1
} {
    test budget-$name-inside "a $name just inside its budget is kept" -body {
        incphase::sizer::misses [figures $key $inside] $spec
    } -result {}
    test budget-$name-past "a $name just past its budget is rejected" -body {
        llength [incphase::sizer::misses [figures $key $past] $spec]
    } -result 1
}

test rows-phase-range {a phase range just under the locked 150 deg is a miss, just over is met} -body {
    lmap range {149.99 150.01} {
        lindex [lsearch -inline -index 0 [incphase::sizer::judge_rows [figures phase_range_deg $range] $limits] phase_range] 4
    }
} -result {0 1}

test rows-loss {a worst loss just past the locked 12 dB is a miss} -body {
    lmap loss {11.99 12.01} {
        lindex [lsearch -inline -index 0 [incphase::sizer::judge_rows [figures il_worst_db $loss] $limits] il_worst] 4
    }
} -result {1 0}

# --------------------------------------------------------------------------
# Picks
# --------------------------------------------------------------------------

proc judged {name range loss misses} {
    dict create candidate $name range $range loss $loss misses $misses
}

# A judged design from its figures at one corner: range, loss, spread,
# match and reversals
proc short_entry {name range loss spread match {reversals 0}} {
    dict create candidate $name range $range loss $loss misses [list "$name misses"] results [list \
        [dict create phase_range_deg $range il_worst_db $loss il_spread_db $spread \
            s11_worst_db $match s22_worst_db $match reversals $reversals]]
}

# Budgets 155 deg, 11.5 dB, 3.7 dB and -11 dB keep 5 deg, 0.5 dB, 0.3 dB
# and 1 dB from the locked limits
test shortfall-rows {each row's miss is taken over its own margin, the greatest wins} -body {
    lmap entry [list [short_entry a 152.5 10 3 -12] [short_entry b 160 11.75 3 -12] \
            [short_entry c 160 10 3.94 -12] [short_entry d 160 10 3 -10.5] [short_entry e 160 10 3 -12]] {
        format %.3f [incphase::sizer::shortfall $entry $spec $limits]
    }
} -result {0.500 0.500 0.800 0.500 0.000}

test shortfall-reversal {a design that reverses has no shortfall to rank} -body {
    incphase::sizer::shortfall [short_entry a 160 10 3 -12 1] $spec $limits
} -result Inf

test nearest-orders {the least shortfall is chosen in both orders} -body {
    set near [short_entry near 151 10 3 -12]
    set far [short_entry far 160 10 3.94 -12]
    list [dict get [incphase::sizer::nearest [list $near $far] $spec $limits] candidate] \
        [dict get [incphase::sizer::nearest [list $far $near] $spec $limits] candidate]
} -result {near near}

test nearest-tie-range {a tie in shortfall goes to the wider range in both orders} -body {
    set narrow [short_entry narrow 152.5 10 3 -12]
    set wide [short_entry wide 160 11.75 3 -12]
    list [dict get [incphase::sizer::nearest [list $narrow $wide] $spec $limits] candidate] \
        [dict get [incphase::sizer::nearest [list $wide $narrow] $spec $limits] candidate]
} -result {wide wide}

test nearest-none {with every design reversing none is chosen} -body {
    incphase::sizer::nearest [list [short_entry a 160 10 3 -12 2]] $spec $limits
} -result {}

test choose-widest-orders {the widest range within the budgets wins in both orders} -body {
    set narrow [judged narrow 110.0 8.0 {}]
    set wide [judged wide 120.0 8.5 {}]
    list [dict get [incphase::sizer::choose [list $narrow $wide]] candidate] \
        [dict get [incphase::sizer::choose [list $wide $narrow]] candidate]
} -result {wide wide}

test choose-skips-miss {a wider candidate past a budget is rejected, one just inside kept} -body {
    set past [judged past 130.0 8.0 {{ss il_spread 3.51 against max 3.5}}]
    set inside [judged inside 120.0 8.0 {}]
    list [dict get [incphase::sizer::choose [list $past $inside]] candidate] \
        [dict get [incphase::sizer::choose [list $inside $past]] candidate]
} -result {inside inside}

test choose-tie-loss {a tie in range goes to the lower loss in both orders} -body {
    set high [judged high 120.0 9.0 {}]
    set low [judged low 120.0 8.0 {}]
    list [dict get [incphase::sizer::choose [list $high $low]] candidate] \
        [dict get [incphase::sizer::choose [list $low $high]] candidate]
} -result {low low}

# A candidate that misses a locked limit with some spiral variant of
# design review R14 carries the greatest excess over the limit
test choose-least-excess {the least excess in the spiral variants wins over a wider range in both orders} -body {
    set over [dict merge [judged over 140.0 8.0 {}] {excess 0.17}]
    set under [dict merge [judged under 125.0 8.0 {}] {excess 0.0}]
    set near [dict merge [judged near 130.0 8.0 {}] {excess 0.01}]
    list [dict get [incphase::sizer::choose [list $over $under]] candidate] \
        [dict get [incphase::sizer::choose [list $under $over]] candidate] \
        [dict get [incphase::sizer::choose [list $over $near]] candidate] \
        [dict get [incphase::sizer::choose [list $near $over]] candidate]
} -result {under under near near}

test choose-none {no candidate within the budgets gives nothing} -body {
    incphase::sizer::choose [list [judged only 120.0 8.0 {{tt reversals 1 against max 0}}]]
} -result {}

test greatest-least-orders {the greatest and least pick their corner in both orders} -body {
    set a [figures corner tt il_worst_db 7.0]
    set b [figures corner ss il_worst_db 9.0]
    list [incphase::sizer::greatest [list $a $b] il_worst_db] [incphase::sizer::greatest [list $b $a] il_worst_db] \
        [incphase::sizer::least [list $a $b] il_worst_db] [incphase::sizer::least [list $b $a] il_worst_db]
} -result {{9.0 ss} {9.0 ss} {7.0 tt} {7.0 tt}}

test steepest-orders {the steepest step is found first or last in the sweep} -body {
    set early [dict create voltages {0.00 0.02 0.04 0.06} phase_deg {0 20 22 24}]
    set late [dict create voltages {0.00 0.02 0.04 0.06} phase_deg {0 2 4 24}]
    list [format %.0f [incphase::sizer::steepest [list $early]]] \
        [format %.0f [incphase::sizer::steepest [list $late]]] \
        [format %.0f [incphase::sizer::steepest [list $late [dict create voltages {0 0.02} phase_deg {0 30}]]]]
} -result {1000 1000 1500}

test steepest-wrap {a step across 180 deg counts as its unwrapped size} -body {
    format %.0f [incphase::sizer::steepest [list [dict create voltages {0.00 0.02} phase_deg {170 -170}]]]
} -result 1000

# --------------------------------------------------------------------------
# Settling and tuning network
# --------------------------------------------------------------------------
# Hand: S = 1000 deg/V, vdd = 1.32 V, R = 3.37 kohm, C = 1.4 pF gives
# ln(660) x 4.718 ns = 6.492 x 4.718 ns = 30.63 ns.

test settle-hand {the settling estimate is ln(S vdd / 2) R C within 20 %} -body {
    set time [incphase::sizer::settle_time 1000 1.32 3370 1.4e-12]
    expr {abs($time / 30.63e-9 - 1) < 0.2}
} -result 1

test rppd-factor-hand {rppd at ss is 1.1 (wcs) times 1.0205 (125 degC)} -body {
    format %.4f [incphase::spec::rppd_factor $spec [incphase::limits::corner $limits ss]]
} -result 1.1226

test rppd-kit {the rppd sheet resistances and TC of the specification are the kit's} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $models cornerRES.lib] r]
    set corners [read $channel]
    close $channel
    set channel [open [file join $models resistors_mod.lib] r]
    set model [read $channel]
    close $channel
    set result {}
    foreach res {typ wcs bcs} {
        regexp ".LIB res_$res\n(.*?).ENDL res_$res" $corners -> section
        regexp {rsh_rppd\s*=\s*([0-9.]+)} $section -> sheet
        lappend result [expr {$sheet == [dict get $spec rppd_sheet_ohm $res]}]
    }
    set card [string range $model [string first ".model res_rppd" $model] end]
    regexp -line {^\+tc1=(\S+)$} $card -> tc1
    regexp -line {^\+tc2=(\S+)$} $card -> tc2
    lappend result [expr {$tc1 == [dict get $spec rppd_tc1] && $tc2 == [dict get $spec rppd_tc2]}]
} -result {1 1 1 1}

test tuning-largest {Rfeed is the largest value of the grid within the settling share} -body {
    set tuning [incphase::sizer::tuning $spec $limits 1000 0.3e-12]
    dict get $tuning rfeed_ohm
} -result 3000

test tuning-none {a slope that no Rfeed can settle fails} -body {
    incphase::sizer::tuning $spec $limits 1e30 100e-12
} -returnCodes error -match glob -result {no Rfeed of the grid settles within 35 ns*}

# --------------------------------------------------------------------------
# Inner loop against the general models
# --------------------------------------------------------------------------

test gamma-kernel {the written-out load gamma equals the reduction of load.tcl} -body {
    set state [lindex [incphase::sizer::states $index ss {24 1 1} {32 1 1} {0.54} 60e9] 0]
    set imos [incphase::varactor::model $index ss imos 24 1 1 0.54]
    set dsb [incphase::varactor::model $index ss dsb 32 1 1 0.54]
    set values [incphase::load::values $imos $dsb 130e-12 200e-12 1.1e-12 11.15 0.055 60e9]
    set general [incphase::cx::gamma [incphase::load::impedance $values 61e9] 50]
    set kernel [incphase::sizer::gamma $state 61e9 [dict get $values l1] [dict get $values l2] \
        [dict get $values cbyp] 50]
    expr {[incphase::cx::mag [incphase::cx::sub $general $kernel]] < 1e-9}
} -result 1

# The search's load gamma against the nodal solve of the description's
# lossy network: two designs at every corner, at 0 V, mid-range and vdd,
# at both band edges and f0, with the spirals of the spiral table
# (substrate branches and Cab) and with plain spirals of Q 15
proc gamma_error {corner design voltage freq spirals} {
    global index spec limits
    lassign $design c1 c2 l1 l2
    set imos [incphase::varactor::model $index $corner imos {*}$c1 $voltage]
    set dsb [incphase::varactor::model $index $corner dsb {*}$c2 $voltage]
    if {$spirals eq "table"} {
        set entry [incphase::limits::corner $limits $corner]
        set values [incphase::load::values_with $imos $dsb [incphase::rtps::spiral_element $spec $entry $l1] \
            [incphase::rtps::spiral_element $spec $entry $l2] 1.1e-12 0.055 60e9]
    } else {
        set values [incphase::load::values $imos $dsb $l1 $l2 1.1e-12 15.0 0.055 60e9]
    }
    lassign [incphase::sizer::gamma_inputs $values] state first second cbyp
    set kernel [incphase::sizer::gamma $state $freq $first $second $cbyp 50]
    set nodal [lindex [incphase::network::sparams [incphase::load::netlist $values] {1} 50 $freq] 0 0]
    incphase::cx::mag [incphase::cx::sub $kernel $nodal]
}

foreach spirals {table plain} {
    test gamma-list-$spirals "the search's load gamma equals the nodal solve of the load's description, $spirals spirals" -body {
        set worst 0.0
        set count 0
        foreach corner {tt ss ff} {
            set vdd [dict get [incphase::limits::corner $limits $corner] vdd]
            foreach design {{{48 0.5 1} {16 0.5 1} 260e-12 190e-12} {{8 2 0.25} {32 1 0.5} 80e-12 300e-12}} {
                foreach voltage [list 0.0 [format %.2f [expr {$vdd / 2}]] $vdd] {
                    foreach freq {58e9 60e9 62e9} {
                        set worst [expr {max($worst, [gamma_error $corner $design $voltage $freq $spirals])}]
                        incr count
                    }
                }
            }
        }
        list $count [expr {$worst < 1e-12}]
    } -result {54 1}
}

# L1 and L2 swapped in the description
test gamma-list-changed {a description that differs from the fast path is caught} -setup {
    set saved $incphase::load::elements
    set incphase::load::elements [string map {{LA A  LB B} {LA A  LB T} {LA A  LB T} {LA A  LB B}} $saved]
} -body {
    expr {[gamma_error tt {{48 0.5 1} {16 0.5 1} 260e-12 190e-12} 0.6 60e9 table] > 0.01}
} -cleanup {
    set incphase::load::elements $saved
} -result 1

test two-port-orders {the written-out 2-port equals the general termination, loads in both orders} -body {
    set corner [incphase::limits::corner $limits tt]
    set smatrix [incphase::network::sparams [incphase::hybrid::corner_netlist lp2 60e9 $spec $corner] {1 2 3 4} 50 59e9]
    set result {}
    foreach pair {{{0.5 -0.3} {-0.2 0.7}} {{-0.2 0.7} {0.5 -0.3}}} {
        lassign $pair first second
        lassign [incphase::rtps::two_port $smatrix $first $second] s11 s21 s12 s22
        set general [incphase::network::terminate $smatrix {1 2} [list $first $second]]
        set error 0
        foreach value [list $s11 $s21 $s12 $s22] expected [list [lindex $general 0 0] [lindex $general 1 0] \
                [lindex $general 0 1] [lindex $general 1 1]] {
            set error [expr {max($error, [incphase::cx::mag [incphase::cx::sub $value $expected]])}]
        }
        lappend result [expr {$error < 1e-12}]
    }
    return $result
} -result {1 1}

# --------------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------------

test size-garbled-spec {a garbled specification exits 1} -body {
    incphase_run size [derived [file join $root spec rtps60.tcl] spec_garbled.tcl] -out [scratch size_garbled]
} -match glob -result {1 {incphase: specification '*', key z0_ohm: '50 ohm' is not a number}}

test size-missing-table {a missing varactor table exits 1} -body {
    incphase_run size -table [file join $cases no_such.csv] -out [scratch size_missing]
} -match glob -result {1 {incphase: varactor table '*no_such.csv' is missing}}

test size-nan-table {a table with nan exits 1 in one line naming the file, the line and the field} -body {
    incphase_run size -table [file join $cases table_nan.csv] -out [scratch size_nan]
} -match glob -result {1 {incphase: *table_nan.csv:4: c_ff 'nan' is not a finite decimal number}}

test size-no-ss-imos {a table without the ss IMOS rows exits 1 in one line} -body {
    lassign [incphase_run size -table [file join $cases table_no_ss_imos.csv] -out [scratch size_no_ss_imos]] code output
    list $code [llength [split $output \n]] \
        [string match {incphase: varactor table '*table_no_ss_imos.csv' has no imos rows at corner ss} $output]
} -result {1 1 1}

# A screen worker reads the files itself, so it can fail where the sizer
# did not. Its reason reaches the sizer as one line.
test worker-one-line {a screen worker on a table without the ss IMOS rows prints one line} -body {
    set code [catch {exec [info nameofexecutable] [file join $root lib incphase screen_worker.tcl] \
        [file join $root spec rtps60.tcl] [file join $root signoff rtps.limits.toml] \
        [file join $cases table_no_ss_imos.csv] {} [file join $root characterise spiral_table.csv] \
        {form lp2 scale 1.0} 5 0 1 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [llength [split $output \n]] [string match {varactor table '*' has no imos rows at corner ss} $output]
} -result {1 1 1}

test worker-relayed {the sizer passes on a worker's one-line reason} -body {
    incphase::sizer::prepare $spec $limits $table {form lp2 scale 1.0} 5
    incphase::sizer::screen_parallel [dict create spec [file join $root spec rtps60.tcl] \
        limits [file join $root signoff rtps.limits.toml] table [file join $cases table_no_ss_imos.csv] \
        drawn {}] 2
} -returnCodes error -match glob -result {screen worker failed: varactor table '*table_no_ss_imos.csv' has no imos rows at corner ss}

test size-no-design {a grid with no design within the budgets exits 1} -body {
    incphase_run size [derived [file join $root spec rtps60.tcl] spec_no_design.tcl] -out [scratch size_no_design]
} -match glob -result {1 *incphase: no candidate of the screen grid meets the load bounds*}

cleanupTests
