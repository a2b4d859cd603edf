# ==========================================================================
# sizer.tcl   Load and tuning network search on the lossy network
# ==========================================================================

namespace eval incphase::sizer {
    variable pi 3.14159265358979
    variable here [file dirname [file normalize [info script]]]

    # Search grid
    variable grid {
        screen_fingers  {2 4 6 8 12 16 24 32 48 64}
        screen_width    {0.5 1 2}
        lengths         {0.13 0.25 0.5 1}
        screen_ph       {40 60 80 100 130 160 200 250 300}
        screen_step_v   0.12
        screen_corner   ss
        keep            100
        refine_fingers  {2 3 4 6 8 12 16 24 32 48 64}
        refine_width    {0.5 1 2}
        refine_ph_step  10
        refine_ph_range {40 400}
        rfeed_ohm       {1000 1500 2000 3000 5000 10000}
    }
}

# --------------------------------------------------------------------------
# Load states
# --------------------------------------------------------------------------
# A state holds the series R and C of C1's three elements and of C2 at
# one tuning voltage: {rs cs ra ca rp cp r2 c2} in ohm and F.

proc incphase::sizer::states {index corner c1 c2 voltages freq} {
    set result {}
    foreach voltage $voltages {
        set imos [incphase::varactor::model $index $corner imos {*}$c1 $voltage]
        set dsb [incphase::varactor::model $index $corner dsb {*}$c2 $voltage]
        set state {}
        foreach {cname qname} {c_ff q ca_ff qa cp_ff qp} {
            lassign [incphase::load::series_rc [dict get $imos $cname] [dict get $imos $qname] $freq] c r
            lappend state $r $c
        }
        lassign [incphase::load::series_rc [dict get $dsb c_ff] [dict get $dsb q] $freq] c r
        lappend state $r $c
        lappend result $state
    }
    return $result
}

# Reflection coefficient of one load state at one frequency. The spirals
# are {L R {Cox Rsi Csi Cab}} with the substrate branch at each pin and
# Cab between the pins, Cbyp is {C R}. Written out in
# full because the search calls it some million times. Apart from the
# closed form, it is the one statement of the load's topology besides
# the description in load.tcl, and the gamma-list tests hold the two
# together.
proc incphase::sizer::gamma {state freq l1 l2 cbyp z0} {
    variable pi
    lassign $state rs cs ra ca rp cp r2 c2
    lassign $l1 l1h l1r l1b
    lassign $l2 l2h l2r l2b
    lassign $cbyp cb rb
    set w [expr {2 * $pi * $freq}]

    # Each spiral: R + j w L with Cab across it, and the substrate branch at
    # each pin, 1/(j w Cox) + Rsi/(1 + j w Rsi Csi)
    foreach branch [list $l1b $l2b] side {1 2} inductance [list $l1h $l2h] resistance [list $l1r $l2r] {
        set x [expr {$w * $inductance}]
        if {[llength $branch] < 3} {
            set bg($side) 0.0
            set bb($side) 0.0
            set sr($side) $resistance
            set si($side) $x
            continue
        }
        lassign $branch cox rsi csi cab
        set a [expr {$w * $rsi * $csi}]
        set zr [expr {$rsi / (1 + $a * $a)}]
        set zi [expr {-$rsi * $a / (1 + $a * $a) - 1 / ($w * $cox)}]
        set n [expr {$zr * $zr + $zi * $zi}]
        set bg($side) [expr {$zr / $n}]
        set bb($side) [expr {-$zi / $n}]

        # (R + j x) / (1 - x w Cab + j R w Cab)
        set b [expr {$cab eq "" ? 0.0 : $w * $cab}]
        set dr [expr {1 - $x * $b}]
        set di [expr {$resistance * $b}]
        set n [expr {$dr * $dr + $di * $di}]
        set sr($side) [expr {($resistance * $dr + $x * $di) / $n}]
        set si($side) [expr {($x * $dr - $resistance * $di) / $n}]
    }

    # Node B: C2 and L1's branch, then L1 in series
    set xi [expr {-1.0 / ($w * $c2)}]
    set n [expr {$r2 * $r2 + $xi * $xi}]
    set gr [expr {$r2 / $n + $bg(1)}]
    set gi [expr {-$xi / $n + $bb(1)}]
    set n [expr {$gr * $gr + $gi * $gi}]
    set xr [expr {$gr / $n + $sr(1)}]
    set xi [expr {-$gi / $n + $si(1)}]
    set n [expr {$xr * $xr + $xi * $xi}]
    set yr [expr {$xr / $n}]
    set yi [expr {-$xi / $n}]

    # Node T: Cbyp and L2's branch, then L2 in series
    set xi [expr {-1.0 / ($w * $cb)}]
    set n [expr {$rb * $rb + $xi * $xi}]
    set gr [expr {$rb / $n + $bg(2)}]
    set gi [expr {-$xi / $n + $bb(2)}]
    set n [expr {$gr * $gr + $gi * $gi}]
    set xr [expr {$gr / $n + $sr(2)}]
    set xi [expr {-$gi / $n + $si(2)}]
    set n [expr {$xr * $xr + $xi * $xi}]
    set yr [expr {$yr + $xr / $n}]
    set yi [expr {$yi - $xi / $n}]

    # Gate-side shunt of C1 and the spirals' branches at A
    set xi [expr {-1.0 / ($w * $ca)}]
    set n [expr {$ra * $ra + $xi * $xi}]
    set yr [expr {$yr + $ra / $n + $bg(1) + $bg(2)}]
    set yi [expr {$yi - $xi / $n + $bb(1) + $bb(2)}]

    # ZA plus the series element of C1
    set n [expr {$yr * $yr + $yi * $yi}]
    set zr [expr {$yr / $n + $rs}]
    set zi [expr {-$yi / $n - 1.0 / ($w * $cs)}]
    set n [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {$zr / $n}]
    set yi [expr {-$zi / $n}]

    # Drain-source shunt of C1 at P
    set xi [expr {-1.0 / ($w * $cp)}]
    set n [expr {$rp * $rp + $xi * $xi}]
    set yr [expr {$yr + $rp / $n}]
    set yi [expr {$yi - $xi / $n}]

    # Gamma = (1 - z0 Y) / (1 + z0 Y)
    set ar [expr {1 - $z0 * $yr}]
    set ai [expr {-$z0 * $yi}]
    set br [expr {1 + $z0 * $yr}]
    set bi [expr {$z0 * $yi}]
    set n [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $n}] [expr {($ai * $br - $ar * $bi) / $n}]
}

# Arguments of gamma after the state's frequency from a dict of load
# values as load::values_with makes them: {state l1 l2 cbyp}
proc incphase::sizer::gamma_inputs {values} {
    set state {}
    foreach key {c1s c1a c1p c2} {
        lassign [dict get $values $key] capacitance resistance
        lappend state $resistance $capacitance
    }
    list $state [dict get $values l1] [dict get $values l2] [dict get $values cbyp]
}

# Phase range, worst loss, loss spread and reversals of the load alone
proc incphase::sizer::load_figures {states freq l1 l2 cbyp z0} {
    variable pi
    set phases {}
    set losses {}
    foreach state $states {
        lassign [gamma $state $freq $l1 $l2 $cbyp $z0] real imag
        lappend phases [expr {atan2($imag, $real) * 180 / $pi}]
        lappend losses [expr {-20 * log10(hypot($real, $imag))}]
    }
    set worst [tcl::mathfunc::max {*}$losses]
    dict create range [incphase::rtps::phase_range $phases] loss $worst \
        spread [expr {$worst - [tcl::mathfunc::min {*}$losses]}] \
        reversals [incphase::rtps::reversals $phases]
}

# The load alone at one corner in the load bench's 20 mV states, on the
# varactor and spiral tables: the figures that the bench measures on the
# drawn load. Returns the reflection figures with the corner, the
# voltages and each state's reflection coefficient.
proc incphase::sizer::load_alone {candidate spec limits index corner_name} {
    set corner [incphase::limits::corner $limits $corner_name]
    set f0 [dict get $spec f0_hz]
    set voltages [incphase::reflection::voltages [dict get $corner vdd]]
    set states [states $index $corner_name [dict get $candidate c1] [dict get $candidate c2] $voltages $f0]
    set l1 [incphase::rtps::spiral_element $spec $corner [dict get $candidate l1]]
    set l2 [incphase::rtps::spiral_element $spec $corner [dict get $candidate l2]]
    set cbyp [list [expr {[dict get $spec cbyp_f] * [incphase::spec::cap_factor $corner]}] [dict get $spec mim_r_ohm]]
    set z0 [dict get $spec z0_ohm]
    set gammas [lmap state $states {gamma $state $f0 $l1 $l2 $cbyp $z0}]
    dict merge [incphase::reflection::figures $gammas] \
        [dict create corner $corner_name voltages $voltages gammas $gammas]
}

# --------------------------------------------------------------------------
# Budgets
# --------------------------------------------------------------------------
# The budgets (incphase architecture, section 2) on the full network at one corner.
# Returns the list of budgets missed, each with its figure; empty means met.

proc incphase::sizer::misses {figures spec} {
    set result {}
    if {[dict get $figures phase_range_deg] < [dict get $spec budget_phase_range_deg]} {
        lappend result [format "phase_range %.4g against min %g" [dict get $figures phase_range_deg] \
            [dict get $spec budget_phase_range_deg]]
    }
    foreach {name figure bound sense} [list \
            il_worst  [dict get $figures il_worst_db]  [dict get $spec budget_il_worst_db]  max \
            il_spread [dict get $figures il_spread_db] [dict get $spec budget_il_spread_db] max \
            s11       [dict get $figures s11_worst_db] [dict get $spec budget_match_db]     max \
            s22       [dict get $figures s22_worst_db] [dict get $spec budget_match_db]     max \
            reversals [dict get $figures reversals]    0                                    max] {
        if {$figure > $bound} {
            lappend result [format "%s %.4g against %s %g" $name $figure $sense $bound]
        }
    }
    return $result
}

# Greatest or least of a figure over the corners' results, with the
# corner that has it; ties keep the first corner
proc incphase::sizer::extreme {results name sense} {
    if {[llength $results] == 0} {
        error "no corner to take the $sense $name of"
    }
    set sign [expr {$sense eq "greatest" ? 1 : -1}]
    set best [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {$sign * ([dict get $result $name] - [dict get $best $name]) > 0} {
            set best $result
        }
    }
    list [dict get $best $name] [dict get $best corner]
}

proc incphase::sizer::greatest {results name} {
    extreme $results $name greatest
}

proc incphase::sizer::least {results name} {
    extreme $results $name least
}

# --------------------------------------------------------------------------
# Settling and tuning network
# --------------------------------------------------------------------------
# The phase is within 2 deg once VT is within 2/S V of its final value, so
# a full-scale step of vdd takes ln(S vdd / 2) time constants, with S the
# steepest 20 mV step of the ss and ff sweeps.

proc incphase::sizer::steepest {sweeps} {
    set slope 0.0
    foreach sweep $sweeps {
        set phases [incphase::rtps::unwrap [dict get $sweep phase_deg]]
        set voltages [dict get $sweep voltages]
        for {set index 1} {$index < [llength $phases]} {incr index} {
            set step [expr {abs([lindex $phases $index] - [lindex $phases $index-1])
                / ([lindex $voltages $index] - [lindex $voltages $index-1])}]
            set slope [expr {max($slope, $step)}]
        }
    }
    if {$slope <= 0} {
        error "the sweeps give no phase slope"
    }
    return $slope
}

proc incphase::sizer::settle_time {slope vdd resistance capacitance} {
    set steps [expr {$slope * $vdd / 2.0}]
    if {$steps <= 1} {
        return 0.0
    }
    expr {$resistance * $capacitance * log($steps)}
}

# Rfeed: the largest value of the grid whose settling estimate at ss stays
# within the share of the settling limit given by the specification.
# capacitance is Cbyp plus the largest varactor load on T, at ss.
proc incphase::sizer::tuning {spec limits slope capacitance_varactor} {
    variable grid
    set ss [incphase::limits::corner $limits ss]
    set vdd 0.0
    foreach name [incphase::limits::corner_names $limits] {
        set vdd [expr {max($vdd, [dict get [incphase::limits::corner $limits $name] vdd])}]
    }
    set limit [dict get [incphase::limits::spec $limits settling] max]
    set allowed [expr {$limit * [dict get $spec budget_settle_share] * 1e-9}]
    set capacitance [expr {[dict get $spec cbyp_f] * [incphase::spec::cap_factor $ss] + $capacitance_varactor}]
    set factor [incphase::spec::rppd_factor $spec $ss]
    set chosen {}
    foreach rfeed [lsort -real [dict get $grid rfeed_ohm]] {
        set time [settle_time $slope $vdd [expr {$rfeed * $factor}] $capacitance]
        if {$time <= $allowed} {
            set chosen [dict create rfeed_ohm $rfeed settle_s $time resistance_ss [expr {$rfeed * $factor}] \
                capacitance_ss $capacitance slope $slope vdd $vdd]
        }
    }
    if {$chosen eq ""} {
        error [format "no Rfeed of the grid settles within %.0f ns at a slope of %.0f deg/V" \
            [expr {$allowed * 1e9}] $slope]
    }
    return $chosen
}

# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------
# 1. Screen: every pair of varactor sizes of the coarse grid with every
#    pair of spiral values, on the lossy load alone at the screen corner
#    and 60 GHz, in tuning steps of screen_step_v. A candidate passes when
#    its phase moves one way and its loss and spread are within the load
#    budget and the spread budget; the widest ranges are kept.
# 2. Refine: from each kept candidate, a coordinate search on the fine grid
#    (fingers, width, length of each varactor, L1 and L2 in refine_ph_step)
#    for the widest range of the load at tt and ss under the same bounds.
# 3. Judge: every refined candidate on the full lossy network with the
#    hybrid at all corners in 20 mV steps. The design with the widest
#    phase range at its worst corner that meets every budget everywhere
#    is chosen; a tie goes to the lower worst loss.

proc incphase::sizer::screen_voltages {vdd step} {
    set result {}
    set count [expr {int(floor($vdd / $step + 1e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [format %.3f [expr {$index * $step}]]
    }
    if {abs([lindex $result end] - $vdd) > 1e-9} {
        lappend result [format %.3f $vdd]
    }
    return $result
}

# Load figures of one candidate at one corner, with its states cached
proc incphase::sizer::candidate_load {context candidate corner} {
    upvar #0 $context cache
    set spec $cache(spec)
    set f0 [dict get $spec f0_hz]
    dict with candidate {}
    set key [list $corner $c1 $c2]
    if {![info exists cache(states,$key)]} {
        set cache(states,$key) [states $cache(index) $corner $c1 $c2 $cache(voltages,$corner) $f0]
    }
    lassign $cache(passives,$corner) corner_entry mim_r cap_factor
    load_figures $cache(states,$key) $f0 \
        [incphase::rtps::spiral_element $spec $corner_entry $l1] \
        [incphase::rtps::spiral_element $spec $corner_entry $l2] \
        [list [expr {[dict get $spec cbyp_f] * $cap_factor}] $mim_r] [dict get $spec z0_ohm]
}

proc incphase::sizer::load_ok {figures spec bound} {
    expr {[dict get $figures reversals] == 0
        && [dict get $figures loss] <= $bound
        && [dict get $figures spread] <= [dict get $spec budget_il_spread_db]}
}

# Screen state: the specification, the varactor index, the corners'
# screen voltages and passives, the hybrid and the load bound
proc incphase::sizer::prepare {spec limits table hybrid_choice bound} {
    variable grid
    variable hybrid
    upvar #0 ::incphase::sizer::cache cache
    array unset cache
    set hybrid $hybrid_choice
    set cache(spec) $spec
    set cache(index) [incphase::varactor::index $table]
    set cache(load_bound) $bound
    foreach name [dict get $spec corners] {
        set corner [incphase::limits::corner $limits $name]
        set cache(voltages,$name) [screen_voltages [dict get $corner vdd] [dict get $grid screen_step_v]]
        set cache(passives,$name) [list $corner [dict get $spec mim_r_ohm] \
            [incphase::spec::cap_factor $corner]]
    }
}

proc incphase::sizer::screen_sizes {} {
    variable grid
    set sizes {}
    foreach fingers [dict get $grid screen_fingers] {
        foreach width [dict get $grid screen_width] {
            foreach length [dict get $grid lengths] {
                lappend sizes [list $fingers $width $length]
            }
        }
    }
    return $sizes
}

# Screens the candidates whose C1 is one of the sizes first to last - 1.
# Returns the count and the widest passing candidates, each as {range
# sequence candidate}, where the sequence number orders ties as one
# screen of the whole grid would.
proc incphase::sizer::screen_slice {first last} {
    variable grid
    upvar #0 ::incphase::sizer::cache cache
    set screen [dict get $grid screen_corner]
    set sizes [screen_sizes]
    set inductors [dict get $grid screen_ph]
    set per_c1 [expr {[llength $sizes] * [llength $inductors] ** 2}]
    set passed {}
    set count 0
    for {set position $first} {$position < $last} {incr position} {
        set c1 [lindex $sizes $position]
        set sequence [expr {$position * $per_c1}]
        foreach c2 $sizes {
            foreach l1 $inductors {
                foreach l2 $inductors {
                    set candidate [dict create c1 $c1 c2 $c2 l1 [expr {$l1 * 1e-12}] l2 [expr {$l2 * 1e-12}]]
                    set figures [candidate_load ::incphase::sizer::cache $candidate $screen]
                    incr count
                    if {[load_ok $figures $cache(spec) $cache(load_bound)]} {
                        lappend passed [list [dict get $figures range] $sequence $candidate]
                    }
                    incr sequence
                }
            }
        }
    }
    list $count [best $passed]
}

# The keep widest of screened candidates, ties in sequence order
proc incphase::sizer::best {passed} {
    variable grid
    set ordered [lsort -real -decreasing -index 0 [lsort -integer -index 1 $passed]]
    lrange $ordered 0 [dict get $grid keep]-1
}

# Screens the whole grid in jobs worker processes, each on a slice of the
# C1 sizes; paths gives the specification, limits and table files that
# the workers read
proc incphase::sizer::screen_parallel {paths jobs} {
    variable hybrid
    variable here
    upvar #0 ::incphase::sizer::cache cache
    set total [llength [screen_sizes]]
    set jobs [expr {max(1, min($jobs, $total))}]
    set worker [file join $here screen_worker.tcl]
    set channels {}
    for {set job 0} {$job < $jobs} {incr job} {
        set first [expr {$job * $total / $jobs}]
        set last [expr {($job + 1) * $total / $jobs}]
        set command [list [info nameofexecutable] $worker [dict get $paths spec] [dict get $paths limits] \
            [dict get $paths table] [dict get $paths drawn] [incphase::spiral::table_file $incphase::rtps::table_path] \
            $hybrid $cache(load_bound) $first $last]
        lappend channels [open |[concat $command [list 2>@1]] r]
    }
    set count 0
    set passed {}
    foreach channel $channels {
        set output [string trim [read $channel]]
        if {[catch {close $channel} message]} {
            error "screen worker failed: [expr {$output eq "" ? $message : $output}]"
        }
        set result $output
        if {[llength $result] != 2 || ![string is integer -strict [lindex $result 0]]} {
            error "screen worker printed no result: $result"
        }
        incr count [lindex $result 0]
        lappend passed {*}[lindex $result 1]
    }
    list $count [best $passed]
}

# The load may lose what the worst-state budget leaves after two passes
# through the hybrid at the screen corner. Returns the bound and the loss
# of one pass, in dB.
proc incphase::sizer::load_bound {spec limits hybrid} {
    variable grid
    set screen [incphase::limits::corner $limits [dict get $grid screen_corner]]
    set pass [dict get [lindex [incphase::hybrid::assess [dict get $hybrid form] \
        [dict get $hybrid scale] $spec [list $screen]] 0] loss_db]
    list [expr {[dict get $spec budget_il_worst_db] - 2 * $pass}] $pass
}

proc incphase::sizer::search {spec limits table {log {}} {paths {}} {jobs 1}} {
    variable grid
    variable hybrid
    set context ::incphase::sizer::cache
    upvar #0 $context cache
    set choice [incphase::hybrid::choose $spec $limits]
    set chosen_hybrid [dict create form [dict get $choice chosen] scale [dict get $choice scale]]
    if {$log ne ""} {
        {*}$log [format "hybrid: %s at %.3f f0" [dict get $chosen_hybrid form] [dict get $chosen_hybrid scale]]
    }
    set screen [dict get $grid screen_corner]

    lassign [load_bound $spec $limits $chosen_hybrid] bound pass
    prepare $spec $limits $table $chosen_hybrid $bound
    if {$log ne ""} {
        {*}$log [format "load bound: %.2f dB (%.2f dB budget less two passes of %.2f dB)" \
            $bound [dict get $spec budget_il_worst_db] $pass]
    }

    # Screen
    if {$jobs > 1 && $paths ne ""} {
        lassign [screen_parallel $paths $jobs] count kept
    } else {
        lassign [screen_slice 0 [llength [screen_sizes]]] count kept
    }
    if {$log ne ""} {
        {*}$log [format "screen: %d candidates at %s in %d workers, %d kept of those within the load bounds" \
            $count $screen [expr {$paths ne "" ? $jobs : 1}] [llength $kept]]
    }
    if {[llength $kept] == 0} {
        error [format "no candidate of the screen grid meets the load bounds (loss %.2f dB, spread %g dB, one sense)" \
            $cache(load_bound) [dict get $spec budget_il_spread_db]]
    }
    set kept [lmap item $kept {list [lindex $item 0] [lindex $item 2]}]

    # Refine
    set refined {}
    foreach item $kept {
        set candidate [refine $context [lindex $item 1]]
        if {$candidate ni $refined} {
            lappend refined $candidate
        }
    }
    if {$log ne ""} {
        {*}$log [format "refine: %d distinct candidates from %d kept" [llength $refined] [llength $kept]]
    }

    # Judge
    set judged {}
    foreach candidate $refined {
        lappend judged [judge $candidate $spec $limits $table $cache(index)]
    }
    set chosen [choose $judged]
    set short {}
    if {$chosen eq ""} {
        set chosen [nearest $judged $spec $limits]
        if {$chosen eq ""} {
            set lines [lmap entry $judged {format "  %s: %s" [describe [dict get $entry candidate]] [join [dict get $entry misses] {; }]}]
            error "no design of the grid meets the budgets at every corner, and each has a reversal:\n[join $lines \n]"
        }
        set short [dict create misses [dict get $chosen misses] shortfall [shortfall $chosen $spec $limits]]
        if {$log ne ""} {
            {*}$log [format "no design meets every budget; chosen for the least shortfall, %.2f of a layout margin: %s" \
                [dict get $short shortfall] [join [dict get $chosen misses] {; }]]
        }
    }
    dict create chosen $chosen judged $judged screened $count kept [llength $kept] short $short \
        hybrid $hybrid hybrid_study $choice load_bound $bound pass_loss $pass
}

# Worst range of the load at every corner, with every spiral's L as
# drawn, 3 % high and 3 % low (design review R14), -1 outside the bounds
proc incphase::sizer::refine_score {context candidate} {
    upvar #0 $context cache
    set score Inf
    set saved $incphase::rtps::spiral_scale
    try {
        foreach scale {1.0 1.03 0.97} {
            set incphase::rtps::spiral_scale [list l $scale r 1.0]
            foreach corner [dict get $cache(spec) corners] {
                set figures [candidate_load $context $candidate $corner]
                if {![load_ok $figures $cache(spec) $cache(load_bound)]} {
                    return -1
                }
                set score [expr {min($score, [dict get $figures range])}]
            }
        }
    } finally {
        set incphase::rtps::spiral_scale $saved
    }
    return $score
}

proc incphase::sizer::neighbours {values value} {
    set position [lsearch -real -exact $values $value]
    set result {}
    if {$position > 0} {
        lappend result [lindex $values $position-1]
    }
    if {$position >= 0 && $position < [llength $values] - 1} {
        lappend result [lindex $values $position+1]
    }
    return $result
}

proc incphase::sizer::refine {context candidate} {
    variable grid
    set fingers [dict get $grid refine_fingers]
    set widths [dict get $grid refine_width]
    set lengths [dict get $grid lengths]
    lassign [dict get $grid refine_ph_range] low high
    set step [expr {[dict get $grid refine_ph_step] * 1e-12}]
    set best $candidate
    set score [refine_score $context $best]
    set moved 1
    set rounds 0
    while {$moved && $rounds < 50} {
        set moved 0
        incr rounds
        set trials {}
        foreach name {c1 c2} {
            lassign [dict get $best $name] f w l
            foreach value [neighbours $fingers $f] {
                lappend trials [dict replace $best $name [list $value $w $l]]
            }
            foreach value [neighbours $widths $w] {
                lappend trials [dict replace $best $name [list $f $value $l]]
            }
            foreach value [neighbours $lengths $l] {
                lappend trials [dict replace $best $name [list $f $w $value]]
            }
        }
        foreach name {l1 l2} {
            foreach delta [list [expr {-$step}] $step] {
                set value [expr {round(([dict get $best $name] + $delta) * 1e13) / 1e13}]
                if {$value >= $low * 1e-12 - 1e-15 && $value <= $high * 1e-12 + 1e-15} {
                    lappend trials [dict replace $best $name $value]
                }
            }
        }
        foreach trial $trials {
            set trial_score [refine_score $context $trial]
            if {$trial_score > $score} {
                set best $trial
                set score $trial_score
                set moved 1
            }
        }
    }
    return $best
}

# Full network at every corner of the specification, against the
# budgets, and with each spiral variant of design review R14 against the
# locked limits
proc incphase::sizer::judge {candidate spec limits table index {coupled {}}} {
    variable spiral_variants
    set design [design $candidate $spec]
    set results {}
    set misses {}
    foreach corner [dict get $spec corners] {
        set figures [incphase::rtps::sweep $design $spec $limits $table $corner $index $coupled]
        lappend results $figures
        foreach miss [misses $figures $spec] {
            lappend misses "$corner $miss"
        }
    }
    set variant_misses {}
    set excess 0.0
    set margins {}
    if {$coupled eq ""} {
        set margins [spiral_margins $candidate $spec $limits $table $index]
        dict for {variant rows} $margins {
            dict for {corner entries} $rows {
                foreach entry $entries {
                    lassign $entry row figure bound sense met margin
                    if {!$met} {
                        lappend variant_misses [format "%s %s with spiral %s %.4g against %s %g" $corner $row $variant $figure $sense $bound]
                        set excess [expr {max($excess, -$margin)}]
                    }
                }
            }
        }
    }
    lassign [least $results phase_range_deg] range range_corner
    lassign [greatest $results il_worst_db] loss loss_corner
    dict create candidate $candidate results $results misses $misses \
        variant_misses $variant_misses excess $excess margins $margins \
        range $range range_corner $range_corner loss $loss
}

# Shortfall of a judged design against the budgets: each row's miss over
# the margin that its budget keeps from its locked limit, the greatest over
# the rows and corners. 1 is a row at its locked limit, and a reversal has
# no margin.
proc incphase::sizer::shortfall {entry spec limits} {
    set worst 0.0
    foreach figures [dict get $entry results] {
        if {[dict get $figures reversals] > 0} {
            return Inf
        }
        foreach {row name budget} {
                phase_range phase_range_deg budget_phase_range_deg
                il_worst    il_worst_db     budget_il_worst_db
                il_spread   il_spread_db    budget_il_spread_db
                s11_band    s11_worst_db    budget_match_db
                s22_band    s22_worst_db    budget_match_db} {
            set locked [incphase::limits::spec $limits $row]
            set target [dict get $spec $budget]
            set figure [dict get $figures $name]
            if {[dict exists $locked min]} {
                set miss [expr {($target - $figure) / ($target - [dict get $locked min])}]
            } else {
                set miss [expr {($figure - $target) / ([dict get $locked max] - $target)}]
            }
            set worst [expr {max($worst, $miss)}]
        }
    }
    return $worst
}

# Where no design meets every budget, the one with the least shortfall,
# then the widest phase range; none where every design reverses
proc incphase::sizer::nearest {judged spec limits} {
    set chosen {}
    foreach entry $judged {
        set short [shortfall $entry $spec $limits]
        if {$short == Inf} {
            continue
        }
        if {$chosen eq "" || $short < $best
                || ($short == $best && [dict get $entry range] > [dict get $chosen range])} {
            set chosen $entry
            set best $short
        }
    }
    return $chosen
}

# Of the candidates within the budgets, the widest range at the worst
# corner, then the lower loss. Where every one misses a locked limit with
# some spiral variant, the least excess over the limits goes first.
proc incphase::sizer::choose {judged} {
    set chosen {}
    foreach entry $judged {
        if {[llength [dict get $entry misses]] > 0} {
            continue
        }
        set excess [expr {[dict exists $entry excess] ? [dict get $entry excess] : 0.0}]
        if {$chosen ne ""} {
            set best_excess [expr {[dict exists $chosen excess] ? [dict get $chosen excess] : 0.0}]
        }
        if {$chosen eq ""
                || $excess < $best_excess
                || ($excess == $best_excess && [dict get $entry range] > [dict get $chosen range])
                || ($excess == $best_excess && [dict get $entry range] == [dict get $chosen range]
                    && [dict get $entry loss] < [dict get $chosen loss])} {
            set chosen $entry
        }
    }
    return $chosen
}

proc incphase::sizer::design {candidate spec} {
    upvar #0 ::incphase::sizer::hybrid hybrid
    dict create c1 [dict get $candidate c1] c2 [dict get $candidate c2] \
        l1_h [dict get $candidate l1] l2_h [dict get $candidate l2] \
        cbyp_f [dict get $spec cbyp_f] hybrid $hybrid
}

proc incphase::sizer::describe {candidate} {
    dict with candidate {}
    format "C1 %s x %s/%s um, C2 %s x %s/%s um, L1 %.0f pH, L2 %.0f pH" \
        {*}$c1 {*}$c2 [expr {$l1 * 1e12}] [expr {$l2 * 1e12}]
}

# --------------------------------------------------------------------------
# Locked rows
# --------------------------------------------------------------------------
# The figures of one corner against the locked limits. Each entry is
# {row figure bound sense met margin}, the margin positive when met.

# Settling is judged apart from the sweeps, so it is not among them.
proc incphase::sizer::judge_rows {figures limits} {
    set result {}
    foreach {row name} [incphase::limits::rtps_rows] {
        if {$row eq "settling"} {
            continue
        }
        set entry [incphase::limits::spec $limits $row]
        set figure [dict get $figures $name]
        if {[dict exists $entry min]} {
            set bound [dict get $entry min]
            set margin [expr {$figure - $bound}]
            set sense min
        } elseif {[dict exists $entry max]} {
            set bound [dict get $entry max]
            set margin [expr {$bound - $figure}]
            set sense max
        } else {
            error "locked row '$row' has neither min nor max"
        }
        lappend result [list $row $figure $bound $sense [expr {$margin >= 0}] $margin]
    }
    return $result
}

# --------------------------------------------------------------------------
# Faults of the specification on the sizer's own model
# --------------------------------------------------------------------------
# half_larger_varactor: the larger of C1 and C2 (by its greatest C at tt)
# gets half its fingers in the load of the through port only.
# l2_scaled_0p7: L2 of both loads times 0.7.

proc incphase::sizer::faults {candidate spec limits table index} {
    set c1 [dict get $candidate c1]
    set c2 [dict get $candidate c2]
    set vdd [dict get [incphase::limits::corner $limits tt] vdd]
    set c1_max [dict get [incphase::varactor::model $index tt imos {*}$c1 $vdd] c_ff]
    set c2_max [dict get [incphase::varactor::model $index tt dsb {*}$c2 $vdd] c_ff]
    set larger [expr {$c1_max >= $c2_max ? "c1" : "c2"}]
    lassign [dict get $candidate $larger] fingers width length
    set halved [dict replace $candidate $larger [list [expr {$fingers / 2.0}] $width $length]]
    set scaled [dict replace $candidate l2 [expr {[dict get $candidate l2] * 0.7}]]

    set clean [design $candidate $spec]
    set result {}
    foreach {name through coupled} [list \
            half_larger_varactor [design $halved $spec] $clean \
            l2_scaled_0p7        [design $scaled $spec] [design $scaled $spec]] {
        set corners {}
        foreach corner [dict get $spec corners] {
            set figures [incphase::rtps::sweep $through $spec $limits $table $corner $index $coupled]
            dict set corners $corner [judge_rows $figures $limits]
        }
        lappend result $name [dict create larger $larger corners $corners]
    }
    return $result
}

# --------------------------------------------------------------------------
# Whole run
# --------------------------------------------------------------------------

# drawn_path names the drawn table whose ratios the varactor look-ups
# take, or is empty for the table alone
proc incphase::sizer::run {spec_path limits_path table_path out {log {}} {jobs 1} {drawn_path {}}} {
    set limits [incphase::limits::read_file $limits_path]
    set spec [incphase::spec::read_file $spec_path $limits]
    set table [incphase::varactor::read_table $table_path]
    if {$drawn_path ne ""} {
        set table [incphase::drawn::apply $table [incphase::drawn::read_table $drawn_path]]
    }
    set index [incphase::varactor::index $table]
    foreach corner [dict get $spec corners] {
        if {$corner ni [incphase::varactor::corners $table]} {
            error "varactor table '$table_path' has no corner '$corner'"
        }
    }

    set search [search $spec $limits $table $log \
        [dict create spec $spec_path limits $limits_path table $table_path drawn $drawn_path] $jobs]
    set chosen [dict get $search chosen]
    set candidate [dict get $chosen candidate]

    # Tuning network from the ss and ff sweeps
    set sweeps [lmap result [dict get $chosen results] {
        expr {[dict get $result corner] in {ss ff} ? $result : [continue]}
    }]
    set slope [steepest $sweeps]
    set varactor 0.0
    foreach voltage [dict get [lindex [dict get $chosen results] 0] voltages] {
        if {$voltage > [dict get [incphase::limits::corner $limits ss] vdd] + 1e-9} {
            continue
        }
        set imos [incphase::varactor::model $index ss imos {*}[dict get $candidate c1] $voltage]
        set dsb [incphase::varactor::model $index ss dsb {*}[dict get $candidate c2] $voltage]
        set varactor [expr {max($varactor, ([dict get $imos c_ff] + [dict get $imos ca_ff] + [dict get $dsb c_ff]) * 1e-15)}]
    }
    set tuning [tuning $spec $limits $slope $varactor]

    set load [dict create]
    foreach corner [dict get $spec corners] {
        dict set load $corner [load_alone $candidate $spec $limits $index $corner]
    }

    set fault_report [faults $candidate $spec $limits $table $index]
    set corners [dict create]
    foreach result [dict get $chosen results] {
        dict set corners [dict get $result corner] [judge_rows $result $limits]
    }
    set result [dict create spec $spec spec_path $spec_path drawn_path $drawn_path limits $limits candidate $candidate \
        chosen $chosen search $search tuning $tuning faults $fault_report rows $corners \
        margins [dict get $chosen margins] load $load \
        hybrid [dict get $search hybrid] hybrid_study [dict get $search hybrid_study]]
    write_sizes [file join $out sizes.tcl] $result
    return $result
}

# --------------------------------------------------------------------------
# Spiral margins
# --------------------------------------------------------------------------
# The chosen design's rows with every spiral's L 3 % high, 3 % low and
# its R 20 % high (design review R14), in the order the report shows them.
# Returns a dict of variant name to a dict of corner to rows.

namespace eval incphase::sizer {
    variable spiral_variants {
        {L +3 %}  {l 1.03 r 1.0}
        {L -3 %}  {l 0.97 r 1.0}
        {R +20 %} {l 1.0  r 1.2}
    }
}

proc incphase::sizer::spiral_margins {candidate spec limits table index} {
    variable spiral_variants
    set design [design $candidate $spec]
    set result [dict create]
    set saved $incphase::rtps::spiral_scale
    try {
        foreach {name scale} $spiral_variants {
            set incphase::rtps::spiral_scale $scale
            foreach corner [dict get $spec corners] {
                set figures [incphase::rtps::sweep $design $spec $limits $table $corner $index]
                dict set result $name $corner [judge_rows $figures $limits]
            }
        }
    } finally {
        set incphase::rtps::spiral_scale $saved
    }
    return $result
}

# --------------------------------------------------------------------------
# Spirals of the design
# --------------------------------------------------------------------------
# Every spiral of the chosen design by its cell name suffix (l1 and l2 of
# the load; hs and hp for the through and cross arms of a low-pass hybrid;
# hn, hmt and hmc for the port and middle shunts of a high-pass one), with
# its geometry from the spiral model and its R and Q at f0 at each corner.

proc incphase::sizer::spirals {result} {
    set spec [dict get $result spec]
    set limits [dict get $result limits]
    set hybrid [dict get $result hybrid]
    set form [dict get $hybrid form]
    set first [incphase::limits::corner $limits [lindex [dict get $spec corners] 0]]
    set drawn [incphase::hybrid::drawn_values $form [expr {[dict get $hybrid scale] * [dict get $spec f0_hz]}] \
        $spec $first]
    set wanted [list l1 [dict get $result candidate l1] l2 [dict get $result candidate l2]]
    if {[string match lp* $form]} {
        lappend wanted hs [dict get $drawn series_through] hp [dict get $drawn series_cross]
    } else {
        lappend wanted hn [dict get $drawn shunt_port]
        if {[dict exists $drawn shunt_middle_through]} {
            lappend wanted hmt [dict get $drawn shunt_middle_through] hmc [dict get $drawn shunt_middle_cross]
        }
    }
    set values [incphase::hybrid::values $form [expr {[dict get $hybrid scale] * [dict get $spec f0_hz]}] \
        [dict get $spec z0_ohm]]
    set list {}
    foreach {name inductance} $wanted {
        set corners [dict create]
        foreach corner_name [dict get $spec corners] {
            set corner [incphase::limits::corner $limits $corner_name]
            set command [list incphase::rtps::spiral_element $spec $corner]
            if {$name ni {l1 l2}} {
                set command [incphase::hybrid::spiral_command $form $values $spec $corner]
            }
            lassign [{*}$command $inductance] value resistance branch geometry
            lassign $branch cox rsi csi cab
            set figures [dict create l_h $value r_ohm $resistance cox_f $cox rsi_ohm $rsi csi_f $csi cab_f $cab]
            set omega [expr {2 * 3.14159265358979 * [dict get $spec f0_hz]}]
            dict set corners $corner_name [dict create L $value R $resistance Q [expr {$omega * $value / $resistance}] \
                Qport [incphase::spiral::port_q $figures $omega] Cox $cox Rsi $rsi Csi $csi Cab $cab]
        }
        set nominal [dict get $corners [lindex [dict get $spec corners] 0]]
        lappend list $name [dict merge $geometry [dict create wanted $inductance corners $corners \
            Cox [dict get $nominal Cox] Rsi [dict get $nominal Rsi] Csi [dict get $nominal Csi] Cab [dict get $nominal Cab]]]
    }
    return $list
}

# --------------------------------------------------------------------------
# Sizes file
# --------------------------------------------------------------------------

proc incphase::sizer::write_sizes {path result} {
    set spec [dict get $result spec]
    set limits [dict get $result limits]
    set candidate [dict get $result candidate]
    set hybrid [dict get $result hybrid]
    set f0 [dict get $spec f0_hz]
    set drawn [incphase::hybrid::drawn_values [dict get $hybrid form] [expr {[dict get $hybrid scale] * $f0}] \
        $spec [incphase::limits::corner $limits [lindex [dict get $spec corners] 0]]]
    lassign [dict get $candidate c1] c1f c1w c1l
    lassign [dict get $candidate c2] c2f c2w c2l

    set entries [list \
        spec       [dict get $result spec_path] \
        f0_hz      $f0 \
        z0_ohm     [dict get $spec z0_ohm] \
        c1_fingers $c1f c1_w_um $c1w c1_l_um $c1l \
        c2_fingers $c2f c2_w_um $c2w c2_l_um $c2l \
        l1_h       [format %.4g [dict get $candidate l1]] \
        l2_h       [format %.4g [dict get $candidate l2]] \
        cbyp_f     [dict get $spec cbyp_f] \
        rfeed_ohm  [dict get $result tuning rfeed_ohm] \
        {*}[incphase::writers::drawn_keys [dict get $spec cbyp_f] [dict get $result tuning rfeed_ohm]] \
        settle_ns  [format %.2f [expr {[dict get $result tuning settle_s] * 1e9}]] \
        hybrid_form  [dict get $hybrid form] \
        hybrid_scale [dict get $hybrid scale]]
    foreach name {series_through series_cross shunt_port shunt_middle_through shunt_middle_cross} {
        set unit [expr {[string match lp* [dict get $hybrid form]] == [string match series_* $name] ? "h" : "f"}]
        set value [expr {[dict exists $drawn $name] ? [format %.5g [dict get $drawn $name]] : 0}]
        lappend entries hybrid_${name}_$unit $value
    }
    if {[dict get $hybrid form] in $incphase::hybrid::drawn_forms} {
        lappend entries {*}[incphase::writers::hybrid_drawn_keys $drawn]
    }
    lappend entries wiring_f [format %.4g [expr {[dict get $spec wiring_ff] * 1e-15}]]
    lappend entries mim_r_ohm [dict get $spec mim_r_ohm]
    foreach {name spiral} [spirals $result] {
        lappend entries \
            spiral_${name}_l_h   [format %.5g [dict get $spiral L]] \
            spiral_${name}_w_um  [dict get $spiral w] \
            spiral_${name}_s_um  [dict get $spiral s] \
            spiral_${name}_d_um  [format %.2f [dict get $spiral d]] \
            spiral_${name}_turns [dict get $spiral turns] \
            spiral_${name}_lead_um [format %.2f [dict get $spiral lead]] \
            spiral_${name}_cox_f [format %.5g [dict get $spiral Cox]] \
            spiral_${name}_rsi_ohm [format %.5g [dict get $spiral Rsi]] \
            spiral_${name}_csi_f [format %.5g [dict get $spiral Csi]] \
            spiral_${name}_cab_f [format %.5g [dict get $spiral Cab]]
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# =========================================================================="
    puts $channel "# sizes.tcl   Sizes chosen by incphase size"
    puts $channel "# =========================================================================="
    puts $channel "# Generated by incphase size from [dict get $result spec_path]. Do not edit."
    if {[dict exists $result drawn_path] && [dict get $result drawn_path] ne ""} {
        puts $channel "# Varactors from the table with the drawn ratios of [dict get $result drawn_path]."
    }
    puts $channel ""
    foreach {key value} $entries {
        puts $channel [format "set sizes(%-32s %s" "$key)" [list $value]]
    }
    close $channel
}
