# ==========================================================================
# hybrid.tcl   Lumped quadrature hybrid: values, network, evaluation
# ==========================================================================
# The pi equivalent of the branch-line coupler. Ports: 1 input, 2 through,
# 3 coupled, 4 isolated. Arms 1-2 and 4-3 have Z0/sqrt(2), arms 1-4 and 2-3
# have Z0. Each arm of electrical length 90 deg is one pi section, or two
# of 45 deg whose middle node is 5 (1-2), 6 (4-3), 7 (1-4) or 8 (2-3).
# A pi section of a line Zc and length theta has the series reactance
# Zc sin(theta) and the shunt susceptance tan(theta/2)/Zc at each end,
# low-pass as L and C, high-pass as C and L.

namespace eval incphase::hybrid {
    variable pi 3.14159265358979
    variable forms {lp1 lp2 hp1 hp2}

    # Forms that layout/rtps_hybrid.tcl draws. Its four spirals meet in one
    # hub, each node where two leads cross, so no wire lies between them.
    # The eight spirals of a two-section form cannot all reach one hub.
    variable drawn_forms {lp1}
    variable hub_cache

    # Mutual inductances of the drawn hybrid's spirals, as couple takes
    # them, from the coupling check of the drawn hub (read_mutuals); the
    # network model of a drawn form carries them
    variable mutuals {}
    variable mutuals_source {}
    variable ports {IN 1 THROUGH 2 COUPLED 3 OUT 4}
    variable arms {
        through 1 2 5
        through 4 3 6
        cross   1 4 7
        cross   2 3 8
    }

    # DC bleed of the low-pass forms, an rppd from the through port (node 2)
    # to ground. Its resistance is at typ and 27 degC. The kit's rppd of that
    # size (w 0.5 um, l 39.11 um) puts c_f on the port behind its end
    # resistance r_ohm, both fitted to ngspice at 60 GHz.
    variable bleed {
        ohm    20e3
        c_f    1.9e-15
        r_ohm  70.0
    }
}

proc incphase::hybrid::parse_form {form} {
    if {![regexp {^(lp|hp)([12])$} $form -> kind sections]} {
        error "unknown hybrid form '$form' (lp1, lp2, hp1 or hp2)"
    }
    list $kind $sections
}

# --------------------------------------------------------------------------
# Element values
# --------------------------------------------------------------------------
# Returns the series element of each arm kind and the shunt element of
# each node kind, with no wiring: series_through, series_cross, shunt_port,
# shunt_middle_through, shunt_middle_cross (H or F).

proc incphase::hybrid::values {form freq z0} {
    variable pi
    lassign [parse_form $form] kind sections
    set w [expr {2 * $pi * $freq}]
    set theta [expr {$pi / 2 / $sections}]
    set result [dict create form $form freq $freq z0 $z0]
    foreach arm {through cross} zc [list [expr {$z0 / sqrt(2)}] $z0] {
        set reactance($arm) [expr {$zc * sin($theta)}]
        set susceptance($arm) [expr {tan($theta / 2) / $zc}]
    }
    set port_b [expr {$susceptance(through) + $susceptance(cross)}]
    if {$kind eq "lp"} {
        foreach arm {through cross} {
            dict set result series_$arm [expr {$reactance($arm) / $w}]
            dict set result shunt_middle_$arm [expr {2 * $susceptance($arm) / $w}]
        }
        dict set result shunt_port [expr {$port_b / $w}]
    } else {
        foreach arm {through cross} {
            dict set result series_$arm [expr {1.0 / ($w * $reactance($arm))}]
            dict set result shunt_middle_$arm [expr {1.0 / ($w * 2 * $susceptance($arm))}]
        }
        dict set result shunt_port [expr {1.0 / ($w * $port_b)}]
    }
    if {$sections == 1} {
        dict unset result shunt_middle_through
        dict unset result shunt_middle_cross
    }
    return $result
}

# --------------------------------------------------------------------------
# Drawn values
# --------------------------------------------------------------------------
# The capacitance that each node carries besides its drawn element, the
# wiring cw and half the substrate capacitance of every spiral that ends
# there, is taken out of the design: a low-pass node gets its MIM smaller,
# and a high-pass node gets its shunt inductor smaller so that it also
# resonates that capacitance at the design frequency. extra holds the
# spirals' part per node kind (shunt_port, shunt_middle_through,
# shunt_middle_cross); a high-pass node's own spiral is taken at its
# nominal L.

proc incphase::hybrid::drawn {values cw {extra {}}} {
    variable pi
    lassign [parse_form [dict get $values form]] kind sections
    set w [expr {2 * $pi * [dict get $values freq]}]
    set result $values
    foreach name {shunt_port shunt_middle_through shunt_middle_cross} {
        if {![dict exists $values $name]} {
            continue
        }
        set value [dict get $values $name]
        set loading [expr {$cw + ([dict exists $extra $name] ? [dict get $extra $name] : 0.0)}]
        if {$kind eq "lp"} {
            set drawn [expr {$value - $loading}]
            if {$drawn <= 0} {
                error "wiring and spiral capacitance [format %.3g $loading] F is more than the node's $name [format %.3g $value] F"
            }
        } else {
            set drawn [expr {1.0 / (1.0 / $value + $w * $w * $loading)}]
        }
        dict set result $name $drawn
    }
    dict set result wiring $cw
    return $result
}

# Capacitance that the spirals' substrate branches put on each node kind
# at freq, from a command that gives {L R {Cox Rsi Csi Cab} ...} for an
# inductance: the branch's susceptance over w, one branch at each pin, and
# Cab of a shunt spiral, which lies between its node and ground
proc incphase::hybrid::spiral_loading {values spiral freq} {
    lassign [parse_form [dict get $values form]] kind sections
    set omega [expr {2 * 3.14159265358979 * $freq}]
    set pin [list apply {{spiral omega value} {
        expr {[lindex [incphase::spiral::pin_admittance [lindex [{*}$spiral $value] 2] $omega] 1] / $omega}
    }} $spiral $omega]
    set across [list apply {{spiral value} {
        set cab [lindex [{*}$spiral $value] 2 3]
        expr {$cab eq "" ? 0.0 : $cab}
    }} $spiral]
    set result [dict create shunt_port 0.0 shunt_middle_through 0.0 shunt_middle_cross 0.0]
    if {$kind eq "lp"} {
        set through [{*}$pin [dict get $values series_through]]
        set cross [{*}$pin [dict get $values series_cross]]
        dict set result shunt_port [expr {$through + $cross}]
        dict set result shunt_middle_through [expr {2 * $through}]
        dict set result shunt_middle_cross [expr {2 * $cross}]
    } else {
        foreach name {shunt_port shunt_middle_through shunt_middle_cross} {
            if {[dict exists $values $name]} {
                dict set result $name [expr {[{*}$pin [dict get $values $name]] + [{*}$across [dict get $values $name]]}]
            }
        }
    }
    return $result
}

# --------------------------------------------------------------------------
# Network
# --------------------------------------------------------------------------
# Each spiral comes from the command spiral, which gives {L R {Cox Rsi
# Csi Cab} ...} for an inductance: its series R, its substrate branch at
# each pin and the capacitance between its pins. MIM capacitors get the kit's series resistance, and the MIM value
# is scaled by the cap corner's factor. Wiring capacitance is lossless and
# does not scale.

proc incphase::hybrid::netlist {drawn spiral mim_r cap_factor} {
    variable arms
    lassign [parse_form [dict get $drawn form]] kind sections
    set inductor [list apply {{spiral first second value} {
        lassign [{*}$spiral $value] inductance resistance branch
        set elements [list [list L $first $second $inductance $resistance]]
        foreach node [list $first $second] {
            if {$node != 0 && [llength $branch] >= 3} {
                lappend elements [list SUB $node 0 [lrange $branch 0 2]]
            }
        }
        set cab [lindex $branch 3]
        if {$cab ne "" && $cab > 0} {
            lappend elements [list C $first $second $cab 0.0]
        }
        return $elements
    }} $spiral]
    set capacitor [list apply {{factor r first second value} {
        list [list C $first $second [expr {$value * $factor}] $r]
    }} $cap_factor $mim_r]
    if {$kind eq "lp"} {
        set series $inductor
        set shunt $capacitor
    } else {
        set series $capacitor
        set shunt $inductor
    }

    set elements {}
    foreach {arm first second middle} $arms {
        set value [dict get $drawn series_$arm]
        if {$sections == 1} {
            lappend elements {*}[{*}$series $first $second $value]
        } else {
            lappend elements {*}[{*}$series $first $middle $value]
            lappend elements {*}[{*}$series $middle $second $value]
            lappend elements {*}[{*}$shunt $middle 0 [dict get $drawn shunt_middle_$arm]]
        }
    }
    set nodes {1 2 3 4}
    if {$sections == 2} {
        lappend nodes 5 6 7 8
    }
    foreach node {1 2 3 4} {
        set value [dict get $drawn shunt_port]
        if {$node == 2 && [dict exists $drawn bleed]} {
            set value [expr {$value - [dict get $drawn bleed c_f]}]
        }
        lappend elements {*}[{*}$shunt $node 0 $value]
    }
    set cw [dict get $drawn wiring]
    if {$cw > 0} {
        foreach node $nodes {
            lappend elements [list C $node 0 $cw 0.0]
        }
    }

    # Bleed, whose capacitance the MIM of node 2 above leaves out
    if {[dict exists $drawn bleed]} {
        if {$kind ne "lp"} {
            error "a DC bleed belongs to a low-pass form, not to [dict get $drawn form]"
        }
        set bleed [dict get $drawn bleed]
        lappend elements [list R 2 0 [dict get $bleed ohm]] \
            [list RC 2 0 [dict get $bleed c_f] [dict get $bleed r_ohm]]
    }
    return $elements
}

# Magnetic coupling of the spirals. A mutual {{a b} {c d} M} names each
# spiral by its nodes in the direction of its current, and a spiral named
# against the direction of its L element takes -M. The coupled spirals
# become one LK group, in netlist order, placed where the first of them was.
proc incphase::hybrid::couple {elements mutuals} {
    if {[llength $mutuals] == 0} {
        return $elements
    }
    set spirals [lsearch -all -index 0 -exact $elements L]
    set coupled {}
    set couplings {}
    foreach mutual $mutuals {
        if {[llength $mutual] != 3 || ![string is double -strict [lindex $mutual 2]]} {
            error "mutual '$mutual' is not {{node node} {node node} henry}"
        }
        set ends {}
        foreach name [lrange $mutual 0 1] {
            lassign $name from to
            if {[llength $name] != 2 || ![string is integer -strict $from] || ![string is integer -strict $to]} {
                error "spiral '$name' is not a pair of nodes"
            }
            set matches {}
            foreach index $spirals {
                lassign [lindex $elements $index] - first second
                if {$first == $from && $second == $to} {
                    lappend matches [list $index 1]
                } elseif {$first == $to && $second == $from} {
                    lappend matches [list $index -1]
                }
            }
            if {[llength $matches] == 0} {
                error "no spiral between nodes $from and $to"
            }
            if {[llength $matches] > 1} {
                error "more than one spiral between nodes $from and $to"
            }
            lappend ends {*}[lindex $matches 0]
        }
        lassign $ends first first_sign second second_sign
        if {$first == $second} {
            error "mutual '$mutual' couples a spiral to itself"
        }
        foreach earlier $couplings {
            if {[lsort -integer [lrange $earlier 0 1]] eq [lsort -integer [list $first $second]]} {
                error "mutual '$mutual' couples a pair of spirals already coupled"
            }
        }
        lappend couplings [list $first $second [expr {$first_sign * $second_sign * [lindex $mutual 2]}]]
        foreach index [list $first $second] {
            if {$index ni $coupled} {
                lappend coupled $index
            }
        }
    }

    set coupled [lsort -integer $coupled]
    set branches {}
    set inductances {}
    set resistances {}
    foreach index $coupled {
        lassign [lindex $elements $index] - first second inductance resistance
        lappend branches [list $first $second]
        lappend inductances $inductance
        lappend resistances [expr {$resistance eq "" ? 0.0 : $resistance}]
    }
    set pairs [lmap coupling $couplings {
        lassign $coupling first second value
        list [expr {[lsearch -exact $coupled $first] + 1}] [expr {[lsearch -exact $coupled $second] + 1}] $value
    }]
    set group [list LK $branches $inductances $resistances $pairs]
    if {[catch {incphase::network::group $group} message]} {
        error "coupled spirals [join [lmap branch $branches {join $branch -}] {, }]: $message"
    }

    set result {}
    set index 0
    foreach element $elements {
        if {$index == [lindex $coupled 0]} {
            lappend result $group
        } elseif {$index ni $coupled} {
            lappend result $element
        }
        incr index
    }
    return $result
}

# The bleed at a corner, its resistance scaled as the kit's rppd
proc incphase::hybrid::bleed_at {spec corner} {
    variable bleed
    dict replace $bleed ohm [expr {[dict get $bleed ohm] * [incphase::spec::rppd_factor $spec $corner]}]
}

# Spiral of a given Q and no substrate branch, for a hybrid studied before
# its spirals are drawn: {L R {}} with R = w0 L / Q at the design frequency
proc incphase::hybrid::ideal_spiral {freq q inductance} {
    variable pi
    list $inductance [expr {2 * $pi * $freq * $inductance / $q}] {}
}

# --------------------------------------------------------------------------
# Evaluation
# --------------------------------------------------------------------------
# Worst S11, S22 and isolation (S41) over the frequencies, and the loss of
# one pass, -10 log10(|S21|^2 + |S31|^2), at the centre and at its worst.

proc incphase::hybrid::evaluate {elements z0 freqs f0} {
    set s11 -Inf
    set s22 -Inf
    set isolation -Inf
    set loss_worst -Inf
    set loss_centre {}
    foreach freq $freqs {
        set s [incphase::network::sparams $elements {1 2 3 4} $z0 $freq]
        set s11 [expr {max($s11, [incphase::cx::db [lindex $s 0 0]])}]
        set s22 [expr {max($s22, [incphase::cx::db [lindex $s 1 1]])}]
        set isolation [expr {max($isolation, [incphase::cx::db [lindex $s 3 0]])}]
        set through [expr {[incphase::cx::mag [lindex $s 1 0]] ** 2 + [incphase::cx::mag [lindex $s 2 0]] ** 2}]
        set loss [expr {-10 * log10($through)}]
        set loss_worst [expr {max($loss_worst, $loss)}]
        if {abs($freq - $f0) < 1.0} {
            set loss_centre $loss
        }
    }
    if {$loss_centre eq ""} {
        error "the centre frequency $f0 is not among the evaluated points"
    }
    dict create s11_db $s11 s22_db $s22 isolation_db $isolation \
        loss_db $loss_centre loss_worst_db $loss_worst
}

# Worst of a figure over a list of evaluations; ties keep the first
proc incphase::hybrid::worst {evaluations name} {
    if {[llength $evaluations] == 0} {
        error "no evaluation to take the worst $name of"
    }
    set result [lindex $evaluations 0]
    foreach evaluation [lrange $evaluations 1 end] {
        if {[dict get $evaluation $name] > [dict get $result $name]} {
            set result $evaluation
        }
    }
    return $result
}

# --------------------------------------------------------------------------
# Hub
# --------------------------------------------------------------------------
# The drawn form's four spirals point at one hub from its four sides
# (layout/hub.tcl, which the generator places them by). d is chosen for
# the L with the hub's lead, and the lead that the hub needs follows from
# d, so the search lengthens the leads until they are long enough; a
# longer lead than needed only widens the space between the markers.
# Returns {through {L lead} cross {L lead}}.

proc incphase::hybrid::hub_leads {values spec} {
    variable hub_cache
    set inductances [list through [dict get $values series_through] cross [dict get $values series_cross]]
    set space [dict get $spec hybrid_marker_space_um]
    set key [list {*}[lmap {arm value} $inductances {format %.6g $value}] $space]
    if {[info exists hub_cache($key)]} {
        return $hub_cache($key)
    }
    set nominal [dict create name tt temp 27.0 params {rmetal 1.0}]
    set margin $::spiral::rule(margin)
    set leads [dict create through [expr {$margin + 2.0}] cross [expr {$margin + 2.0}]]
    for {set round 0} {$round < 12} {incr round} {
        foreach {arm inductance} $inductances {
            set geometry [lindex [incphase::rtps::spiral_element $spec $nominal $inductance [dict get $leads $arm]] 3]
            set $arm [dict create width [dict get $geometry w] space [dict get $geometry s] diameter [dict get $geometry d]]
        }
        set wanted [::hub::leads $through $cross $space]
        set short 0.0
        foreach arm {through cross} {
            set short [expr {max($short, [dict get $wanted $arm] - [dict get $leads $arm])}]
            dict set leads $arm [expr {max([dict get $leads $arm], [dict get $wanted $arm])}]
        }
        if {$short < 0.005} {
            break
        }
    }
    if {$short >= 0.005} {
        error "the hub's leads do not settle (last [format %.2f $short] um short)"
    }
    set hub_cache($key) [dict create through [list [dict get $inductances through] [dict get $leads through]] \
        cross [list [dict get $inductances cross] [dict get $leads cross]]]
}

# Spiral command of the drawn hybrid at a corner: an L of the hub gets
# the hub's lead, any other the table's own
proc incphase::hybrid::hub_spiral {spec corner leads inductance} {
    set lead {}
    dict for {arm pair} $leads {
        lassign $pair value length
        if {abs($inductance - $value) <= 1e-6 * $value} {
            set lead $length
        }
    }
    incphase::rtps::spiral_element $spec $corner $inductance $lead
}

proc incphase::hybrid::spiral_command {form values spec corner} {
    variable drawn_forms
    set leads {}
    if {$form in $drawn_forms} {
        set leads [hub_leads $values $spec]
    }
    list incphase::hybrid::hub_spiral $spec $corner $leads
}

# --------------------------------------------------------------------------
# Drawn network
# --------------------------------------------------------------------------

# Drawn values of a form at a design frequency, with the wiring and the
# spirals' capacitance taken out; the capacitance is the same at every
# corner, so the corner given only serves the spiral look-up. A drawn
# form's spirals have the hub's leads.
proc incphase::hybrid::drawn_values {form freq spec corner} {
    set values [values $form $freq [dict get $spec z0_ohm]]
    set spiral [spiral_command $form $values $spec $corner]
    drawn $values [expr {[dict get $spec wiring_ff] * 1e-15}] [spiral_loading $values $spiral $freq]
}

# A low-pass form carries the bleed at the corner, and a drawn form the
# mutual inductances of its spirals
proc incphase::hybrid::corner_netlist {form freq spec corner} {
    variable drawn_forms
    variable mutuals
    set drawn [drawn_values $form $freq $spec $corner]
    if {[string match lp* $form]} {
        dict set drawn bleed [bleed_at $spec $corner]
    }
    set values [values $form $freq [dict get $spec z0_ohm]]
    set elements [netlist $drawn [spiral_command $form $values $spec $corner] \
        [dict get $spec mim_r_ohm] [incphase::spec::cap_factor $corner]]
    if {$form in $drawn_forms} {
        set elements [couple $elements $mutuals]
    }
    return $elements
}

# Mutuals of the coupling check's CSV (extract/coupling_check.py
# --mutuals) as couple takes them: each spiral by the nodes of the nets on
# its LA and LB, the current from LA. A line that does not parse, a net
# that is not a port of the hybrid or a file without pairs is an error.
proc incphase::hybrid::read_mutuals {path} {
    variable ports
    if {![file readable $path]} {
        error "mutuals file '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne "la_a,lb_a,la_b,lb_b,m_h,k"} {
                error "$path:$number: header is not 'la_a,lb_a,la_b,lb_b,m_h,k'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 6 || ![incphase::limits::finite [lindex $fields 4]]} {
            error "$path:$number: garbled row '$line'"
        }
        set nodes {}
        foreach net [lrange $fields 0 3] {
            if {![dict exists $ports $net]} {
                error "$path:$number: net '$net' is not a port of the hybrid ([join [dict keys $ports] {, }])"
            }
            lappend nodes [dict get $ports $net]
        }
        lappend result [list [lrange $nodes 0 1] [lrange $nodes 2 3] [expr {double([lindex $fields 4])}]]
    }
    if {!$header || [llength $result] == 0} {
        error "mutuals file '$path' holds no pair"
    }
    return $result
}

# --------------------------------------------------------------------------
# Choice of form
# --------------------------------------------------------------------------
# Each form is evaluated at every corner of the specification, each with
# its cap corner and spiral Q. Its design frequency is searched over k f0
# for k from 0.94 to 1.06 in steps of 0.005, and the k with the least
# worst match (the greatest of S11, S22 and S41 over the match band at any
# corner) is kept. Of the forms that the layout draws, the one with the
# least worst match is chosen; a tie goes to the lower worst loss, then
# to the earlier form. The others are studied for the report.

proc incphase::hybrid::assess {form scale spec corners} {
    set f0 [dict get $spec f0_hz]
    set freqs [incphase::spec::frequencies [dict get $spec match_band_hz] [dict get $spec step_hz] $f0]
    set rows {}
    foreach corner $corners {
        set elements [corner_netlist $form [expr {$scale * $f0}] $spec $corner]
        set figures [evaluate $elements [dict get $spec z0_ohm] $freqs $f0]
        dict set figures corner [dict get $corner name]
        dict set figures cap [dict get $corner cap]
        dict set figures match_db [expr {max([dict get $figures s11_db], [dict get $figures s22_db], [dict get $figures isolation_db])}]
        lappend rows $figures
    }
    return $rows
}

proc incphase::hybrid::choose {spec limits} {
    variable forms
    variable drawn_forms
    set corners [lmap name [dict get $spec corners] {incphase::limits::corner $limits $name}]
    set study {}
    foreach form $forms {
        set best {}
        for {set step -12} {$step <= 12} {incr step} {
            set scale [expr {1.0 + 0.005 * $step}]
            set rows [assess $form $scale $spec $corners]
            set match [dict get [worst $rows match_db] match_db]
            if {$best eq "" || $match < [dict get $best match_db]} {
                set best [dict create form $form scale $scale match_db $match \
                    loss_worst_db [dict get [worst $rows loss_worst_db] loss_worst_db] rows $rows]
            }
        }
        lappend study $best
    }
    set drawable [lmap candidate $study {expr {[dict get $candidate form] in $drawn_forms ? $candidate : [continue]}}]
    if {[llength $drawable] == 0} {
        error "no hybrid form that the layout draws ([join $drawn_forms {, }]) is among [join $forms {, }]"
    }
    set chosen [lindex $drawable 0]
    foreach candidate [lrange $drawable 1 end] {
        set better [expr {[dict get $candidate match_db] < [dict get $chosen match_db]}]
        set tie [expr {[dict get $candidate match_db] == [dict get $chosen match_db]
            && [dict get $candidate loss_worst_db] < [dict get $chosen loss_worst_db]}]
        if {$better || $tie} {
            set chosen $candidate
        }
    }
    dict create study $study chosen [dict get $chosen form] scale [dict get $chosen scale]
}
