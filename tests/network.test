# ==========================================================================
# network.test   Nodal solver, hybrid and phase shifter network
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set limits [incphase::limits::read_file [file join $root signoff rtps.limits.toml]]
set spec [incphase::spec::read_file [file join $root spec rtps60.tcl] $limits]
set table [incphase::varactor::read_table [file join $root characterise varactor_table.csv]]

proc rounded {matrix} {
    lmap row $matrix {lmap item $row {lmap part $item {format %.4f $part}}}
}

# --------------------------------------------------------------------------
# Nodal solver
# --------------------------------------------------------------------------

test nodal-series {a 50 ohm series resistor has S11 = 1/3 and S21 = 2/3} -body {
    rounded [incphase::network::sparams {{R 1 2 50}} {1 2} 50 1e9]
} -result {{{0.3333 0.0000} {0.6667 0.0000}} {{0.6667 0.0000} {0.3333 0.0000}}}

test nodal-shunt {a 25 ohm shunt has S11 = -1/3} -body {
    rounded [incphase::network::sparams {{R 1 0 25}} {1} 50 1e9]
} -result {{{-0.3333 0.0000}}}

test impedance-divider {the impedance at a node is its resistors in series and parallel} -body {
    format %.6f [lindex [incphase::network::impedance {{R 1 0 50} {R 1 2 100} {R 2 0 100}} 1 1e9] 0]
} -result 40.000000

test impedance-bad-node {an impedance at no node of the network fails} -body {
    incphase::network::impedance {{R 1 0 50}} 2 1e9
} -returnCodes error -result {node 2 is not a node of the network}

test nodal-unknown-kind {an unknown element kind fails} -body {
    incphase::network::sparams {{K 1 2 0.5}} {1 2} 50 1e9
} -returnCodes error -result {unknown element kind 'K'}

test nodal-bad-node {a negative node fails} -body {
    incphase::network::sparams {{R 1 -2 50}} {1} 50 1e9
} -returnCodes error -match glob -result {element * has a bad node '-2'}

test nodal-bad-port {a port on no node fails} -body {
    incphase::network::sparams {{R 1 0 50}} {2} 50 1e9
} -returnCodes error -result {port node 2 is not a node of the network}

test nodal-negative {a negative inductance fails} -body {
    incphase::network::sparams {{L 1 0 -1e-12 0}} {1} 50 1e9
} -returnCodes error -result {inductance must be positive, not -1e-12}

test terminate-matched {matched loads leave the through path of a 3-port} -body {
    set smatrix [incphase::network::sparams {{R 1 2 50} {R 2 3 50}} {1 2 3} 50 1e9]
    set reduced [incphase::network::terminate $smatrix {1} {{0.0 0.0}}]
    expr {abs([lindex $reduced 1 0 0] - [lindex $smatrix 2 0 0]) < 1e-12}
} -result 1

test terminate-short {a shorted middle port of two series resistors gives the nodal result} -body {
    set smatrix [incphase::network::sparams {{R 1 2 50} {R 2 3 50}} {1 2 3} 50 1e9]
    set reduced [incphase::network::terminate $smatrix {1} {{-1.0 0.0}}]
    set direct [incphase::network::sparams {{R 1 2 50} {R 2 0 1e-9} {R 2 3 50}} {1 3} 50 1e9]
    expr {[incphase::cx::mag [incphase::cx::sub [lindex $reduced 0 0] [lindex $direct 0 0]]] < 1e-6}
} -result 1

# --------------------------------------------------------------------------
# Coupled inductors
# --------------------------------------------------------------------------
# Two branches in series from node 1 through node 2 to ground. With both
# currents from first node to second they aid, L1 + L2 + 2M, and with the
# second branch turned round they oppose, L1 + L2 - 2M.

proc series_error {branches resistances mutual sign} {
    set omega [expr {2 * 3.14159265358979 * 60e9}]
    set group [list LK $branches {100e-12 150e-12} $resistances [list [list 1 2 $mutual]]]
    set impedance [incphase::network::impedance [list $group] 1 60e9]
    set expected [list [tcl::mathop::+ {*}$resistances] [expr {$omega * (250e-12 + 2 * $sign * $mutual)}]]
    expr {[incphase::cx::mag [incphase::cx::sub $impedance $expected]] / [incphase::cx::mag $expected] < 1e-9}
}

test coupled-aiding {two coupled inductors in series aiding give L1 + L2 + 2M} -body {
    series_error {{1 2} {2 0}} {1.5 2.5} 30e-12 1
} -result 1

test coupled-opposing {two coupled inductors in series opposing give L1 + L2 - 2M} -body {
    series_error {{1 2} {0 2}} {1.5 2.5} 30e-12 -1
} -result 1

test coupled-negative {a negative mutual between aiding branches gives L1 + L2 - 2M} -body {
    series_error {{1 2} {2 0}} {1.5 2.5} -30e-12 1
} -result 1

test coupled-lossless {a group with no series resistance and a mutual just below sqrt(L1 L2) is solved} -body {
    series_error {{1 2} {2 0}} {0.0 0.0} [expr {0.999999 * sqrt(100e-12 * 150e-12)}] 1
} -result 1

test coupled-uncoupled {a group without mutuals gives the S-matrix of its inductors alone} -body {
    set group {{LK {{1 2} {2 3}} {100e-12 150e-12} {1.5 2.5} {}}}
    set alone {{L 1 2 100e-12 1.5} {L 2 3 150e-12 2.5}}
    set extra {{C 2 0 50e-15 0.1}}
    set difference 0
    foreach row [incphase::network::sparams [concat $group $extra] {1 3} 50 60e9] \
        other [incphase::network::sparams [concat $alone $extra] {1 3} 50 60e9] {
        foreach item $row item_other $other {
            set difference [expr {max($difference, [incphase::cx::mag [incphase::cx::sub $item $item_other]])}]
        }
    }
    expr {$difference < 1e-12}
} -result 1

test coupled-size {the highest node of a network counts the nodes of its coupled group} -body {
    incphase::network::size {{R 1 0 50} {LK {{1 7} {3 0}} {1e-10 1e-10} {0 0} {{1 2 1e-12}}}}
} -result 7

test coupled-inductance-zero {a coupled branch of zero inductance fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 0.0} {0 0} {}}} {1} 50 60e9
} -returnCodes error -result {inductance of coupled branch 2 must be positive, not 0.0}

test coupled-resistance-negative {a coupled branch of negative resistance fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {-1e-6 0} {}}} {1} 50 60e9
} -returnCodes error -result {resistance of coupled branch 1 must not be negative, not -1e-6}

test coupled-branch-outside {a mutual naming a branch beyond the group fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{1 3 1e-12}}}} {1} 50 60e9
} -returnCodes error -result {mutual '1 3 1e-12' names branch 3, not in a group of 2}

test coupled-branch-zero {a mutual naming branch 0 fails, the branches counting from 1} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{0 2 1e-12}}}} {1} 50 60e9
} -returnCodes error -result {mutual '0 2 1e-12' names branch 0, not in a group of 2}

foreach {label sign} {positive 1 negative -1} {
    test coupled-mutual-limit-$label "a $label mutual of magnitude sqrt(L1 L2) fails" -body {
        set limit [expr {$sign * sqrt(100e-12 * 150e-12)}]
        incphase::network::sparams [list [list LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} [list [list 2 1 $limit]]]] {1} 50 60e9
    } -returnCodes error -match glob -result {mutual between branches 2 and 1 is * H, not below sqrt(L2 L1) = 1.225e-10 H}
}

test coupled-indefinite {three mutuals each below its limit but with no positive definite matrix fail} -body {
    incphase::network::sparams {{LK {{1 0} {2 0} {3 0}} {1e-10 1e-10 1e-10} {0 0 0}
        {{1 2 0.9e-10} {1 3 0.9e-10} {2 3 -0.9e-10}}}} {1 2 3} 50 60e9
} -returnCodes error -match glob -result {inductance matrix of coupled group * is not positive definite}

test coupled-self {a mutual of a branch with itself fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{2 2 1e-12}}}} {1} 50 60e9
} -returnCodes error -result {mutual '2 2 1e-12' couples branch 2 to itself}

test coupled-twice {a pair of branches coupled twice fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{1 2 1e-12} {2 1 2e-12}}}} {1} 50 60e9
} -returnCodes error -result {mutual between branches 2 and 1 is given twice}

test coupled-malformed-words {a coupled group without its mutuals fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0}}} {1} 50 60e9
} -returnCodes error -match glob -result {coupled group * needs LK, branches, inductances, resistances and mutuals}

test coupled-malformed-branch {a coupled branch of three nodes fails} -body {
    incphase::network::sparams {{LK {{1 2 3} {2 0}} {100e-12 150e-12} {0 0} {}}} {1} 50 60e9
} -returnCodes error -result {coupled group branch '1 2 3' is not a pair of nodes}

test coupled-malformed-node {a coupled branch with a negative node fails} -body {
    incphase::network::sparams {{LK {{1 -2} {2 0}} {100e-12 150e-12} {0 0} {}}} {1} 50 60e9
} -returnCodes error -result {coupled group branch '1 -2' has a bad node '-2'}

test coupled-malformed-count {a coupled group with fewer inductances than branches fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12} {0 0} {}}} {1} 50 60e9
} -returnCodes error -result {coupled group of 2 branches has 1 inductances and 2 resistances}

test coupled-malformed-empty {a coupled group with no branch fails} -body {
    incphase::network::sparams {{LK {} {} {} {}} {R 1 0 50}} {1} 50 60e9
} -returnCodes error -match glob -result {coupled group * has no branch}

test coupled-malformed-mutual {a mutual with no value fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{1 2}}}} {1} 50 60e9
} -returnCodes error -result {mutual '1 2' is not {branch branch henry}}

test coupled-malformed-value {a mutual whose value is no number fails} -body {
    incphase::network::sparams {{LK {{1 2} {2 0}} {100e-12 150e-12} {0 0} {{1 2 1pH}}}} {1} 50 60e9
} -returnCodes error -result {mutual '1 2 1pH' is not {branch branch henry}}

# --------------------------------------------------------------------------
# Hybrid
# --------------------------------------------------------------------------
# Hand values at 60 GHz and 50 ohm: Ls = Z0/(sqrt(2) w0) = 93.8 pH,
# Lp = Z0/w0 = 132.6 pH, Cn = (1 + sqrt(2))/(w0 Z0) = 128 fF.

test hybrid-hand {low-pass values are within 1 % of 93.8 pH, 132.6 pH and 128 fF} -body {
    set values [incphase::hybrid::values lp1 60e9 50]
    lmap {name hand} {series_through 93.8e-12 series_cross 132.6e-12 shunt_port 128e-15} {
        expr {abs([dict get $values $name] / $hand - 1) < 0.01}
    }
} -result {1 1 1}

test hybrid-high-pass-hand {high-pass values are 1/(w0 Zc) and Zc/w0 in parallel} -body {
    set values [incphase::hybrid::values hp1 60e9 50]
    set w [expr {2 * 3.14159265358979 * 60e9}]
    set hand_cs [expr {sqrt(2) / ($w * 50)}]
    set hand_ln [expr {50 / ($w * (1 + sqrt(2)))}]
    list [expr {abs([dict get $values series_through] / $hand_cs - 1) < 0.01}] \
        [expr {abs([dict get $values shunt_port] / $hand_ln - 1) < 0.01}]
} -result {1 1}

proc ideal_hybrid {form} {
    set drawn [incphase::hybrid::drawn [incphase::hybrid::values $form 60e9 50] 0]
    set elements [incphase::hybrid::netlist $drawn [list incphase::hybrid::ideal_spiral 60e9 1e12] 0 1.0]
    incphase::network::sparams $elements {1 2 3 4} 50 60e9
}

foreach form {lp1 lp2 hp1 hp2} {
    test hybrid-ideal-$form "a lossless $form hybrid splits equally in quadrature at f0" -body {
        set s [ideal_hybrid $form]
        set through [incphase::cx::mag [lindex $s 1 0]]
        set coupled [incphase::cx::mag [lindex $s 2 0]]
        set quadrature [expr {fmod([incphase::cx::deg [lindex $s 2 0]] - [incphase::cx::deg [lindex $s 1 0]] + 540, 360) - 180}]
        list [format %.3f $through] [format %.3f $coupled] [format %.1f [expr {abs($quadrature)}]] \
            [expr {[incphase::cx::mag [lindex $s 0 0]] < 1e-6}] [expr {[incphase::cx::mag [lindex $s 3 0]] < 1e-6}]
    } -result {0.707 0.707 90.0 1 1}
}

test hybrid-unknown-form {an unknown form fails} -body {
    incphase::hybrid::values lp3 60e9 50
} -returnCodes error -match glob -result {unknown hybrid form 'lp3'*}

test hybrid-wiring-too-large {wiring capacitance above a node's C fails} -body {
    incphase::hybrid::drawn [incphase::hybrid::values lp1 60e9 50] 200e-15
} -returnCodes error -match glob -result {wiring and spiral capacitance * is more than the node's shunt_port *}

test hybrid-worst-orders {the worst pick takes the greater value in both orders} -body {
    set low [dict create name low s11_db -20.0]
    set high [dict create name high s11_db -12.0]
    list [dict get [incphase::hybrid::worst [list $low $high] s11_db] name] \
        [dict get [incphase::hybrid::worst [list $high $low] s11_db] name]
} -result {high high}

test hybrid-worst-empty {the worst of nothing fails} -body {
    incphase::hybrid::worst {} s11_db
} -returnCodes error -match glob -result {no evaluation*}

# --------------------------------------------------------------------------
# Coupled spirals
# --------------------------------------------------------------------------

proc lp1_ideal {} {
    set drawn [incphase::hybrid::drawn [incphase::hybrid::values lp1 60e9 50] 0]
    incphase::hybrid::netlist $drawn [list incphase::hybrid::ideal_spiral 60e9 20] 0 1.0
}

test couple-none {with no mutuals the netlist is unchanged} -body {
    set elements [lp1_ideal]
    expr {[incphase::hybrid::couple $elements {}] eq $elements}
} -result 1

test couple-group {the coupled spirals become one group in place of the first, the others stay} -body {
    set coupled [incphase::hybrid::couple [lp1_ideal] {{{4 3} {2 3} 2e-12}}]
    list [llength $coupled] [lmap element [lsearch -all -inline -index 0 $coupled L] {lrange $element 1 2}] \
        [lindex [lsearch -inline -index 0 $coupled LK] 1] [lindex [lsearch -inline -index 0 $coupled LK] 4] \
        [lsearch -index 0 $coupled LK]
} -result {7 {{1 2} {1 4}} {{4 3} {2 3}} {{1 2 2e-12}} 1}

test couple-reverse {a spiral named against its current takes the opposite mutual} -body {
    set elements [lp1_ideal]
    set forward [incphase::hybrid::couple $elements {{{1 2} {4 3} -3e-12} {{1 4} {2 3} 2e-12}}]
    set reverse [incphase::hybrid::couple $elements {{{2 1} {4 3} 3e-12} {{1 4} {3 2} -2e-12}}]
    list [expr {$forward eq $reverse}] [lindex [lsearch -inline -index 0 $reverse LK] 4]
} -result {1 {{1 2 -3e-12} {3 4 2e-12}}}

test couple-unknown {a mutual naming no spiral of the netlist fails} -body {
    incphase::hybrid::couple [lp1_ideal] {{{1 2} {1 3} 1e-12}}
} -returnCodes error -result {no spiral between nodes 1 and 3}

test couple-capacitor {a mutual naming the nodes of a capacitor only fails} -body {
    incphase::hybrid::couple [lp1_ideal] {{{1 2} {1 0} 1e-12}}
} -returnCodes error -result {no spiral between nodes 1 and 0}

test couple-self {a mutual of a spiral with itself fails} -body {
    incphase::hybrid::couple [lp1_ideal] {{{1 2} {2 1} 1e-12}}
} -returnCodes error -result {mutual '{1 2} {2 1} 1e-12' couples a spiral to itself}

test couple-twice {a pair of spirals coupled twice fails} -body {
    incphase::hybrid::couple [lp1_ideal] {{{1 2} {4 3} 1e-12} {{3 4} {1 2} 1e-12}}
} -returnCodes error -result {mutual '{3 4} {1 2} 1e-12' couples a pair of spirals already coupled}

test couple-malformed {a mutual that names one spiral only fails} -body {
    incphase::hybrid::couple [lp1_ideal] {{{1 2} 1e-12}}
} -returnCodes error -result {mutual '{1 2} 1e-12' is not {{node node} {node node} henry}}

test couple-limit {a mutual of sqrt(L1 L2) between two spirals fails and names them} -body {
    set elements [lp1_ideal]
    set limit [expr {sqrt([lindex $elements 0 3] * [lindex $elements 2 3])}]
    incphase::hybrid::couple $elements [list [list {1 2} {1 4} $limit]]
} -returnCodes error -match glob -result {coupled spirals 1-2, 1-4: mutual between branches 1 and 2 is * not below *}

# --------------------------------------------------------------------------
# DC bleed
# --------------------------------------------------------------------------
# The bleed hangs on the through port only. With its capacitance taken out
# of that port's MIM, S11 and S22 of the loaded hybrid differ by its small
# loss alone; left on the port, the capacitance parts them by about 0.04.

# Greatest |S11 - S22| of an lp2 hybrid with spirals of Q 20, terminated
# by two equal loads of four reflections, over the match band at a corner
proc bleed_asymmetry {corner_name extra} {
    global limits spec
    set corner [incphase::limits::corner $limits $corner_name]
    set drawn [incphase::hybrid::drawn [incphase::hybrid::values lp2 60e9 50] 8e-15]
    dict set drawn bleed [incphase::hybrid::bleed_at $spec $corner]
    set elements [concat [incphase::hybrid::netlist $drawn [list incphase::hybrid::ideal_spiral 60e9 20] \
        [dict get $spec mim_r_ohm] [incphase::spec::cap_factor $corner]] $extra]
    set worst 0
    foreach freq {58e9 59e9 60e9 61e9 62e9} {
        set smatrix [incphase::network::sparams $elements {1 2 3 4} 50 $freq]
        foreach gamma {{0.6 0.3} {-0.5 0.5} {0.0 -0.8} {-0.7 -0.1}} {
            lassign [incphase::rtps::two_port $smatrix $gamma $gamma] s11 s21 s12 s22
            set worst [expr {max($worst, [incphase::cx::mag [incphase::cx::sub $s11 $s22]])}]
        }
    }
    return $worst
}

test bleed-match-agrees {with the bleed modelled S11 and S22 agree within 0.01 at every corner} -body {
    lmap corner {tt ss ff} {expr {[bleed_asymmetry $corner {}] < 0.01}}
} -result {1 1 1}

test bleed-capacitance-left {the bleed's capacitance left on the port parts S11 and S22 by over 0.03} -body {
    set bleed $incphase::hybrid::bleed
    lmap corner {tt ss ff} {
        expr {[bleed_asymmetry $corner [list [list C 2 0 [dict get $bleed c_f] 0.0]]] > 0.03}
    }
} -result {1 1 1}

# At ss the bleed is 20 kohm times the rppd factor of 1.1 (wcs) and 1.0205
# (125 degC), and the MIMs are 1.1 times their drawn value
test bleed-corner-netlist {the sizer's low-pass hybrid carries the bleed on the through port, the high-pass none} -body {
    set corner [incphase::limits::corner $limits ss]
    set low [incphase::hybrid::corner_netlist lp2 60e9 $spec $corner]
    set high [incphase::hybrid::corner_netlist hp2 60e9 $spec $corner]
    set mims [lsearch -all -inline $low {C [1-4] 0 * 0.055}]
    list [lmap element [lsearch -all -inline $low {R *}] {lreplace $element 3 3 [format %.0f [lindex $element 3]]}] \
        [lsearch -all -inline $low {RC *}] \
        [format %.2f [expr {([lindex $mims 0 3] - [lindex $mims 1 3]) / 1.1e-15}]] \
        [llength [lsearch -all -inline $high {R *}]] [llength [lsearch -all -inline $high {RC *}]]
} -result {{{R 2 0 22451}} {{RC 2 0 1.9e-15 70.0}} 1.90 0 0}

test bleed-high-pass {a bleed on a high-pass form fails} -body {
    set drawn [incphase::hybrid::drawn [incphase::hybrid::values hp1 60e9 50] 0]
    dict set drawn bleed $incphase::hybrid::bleed
    incphase::hybrid::netlist $drawn [list incphase::hybrid::ideal_spiral 60e9 20] 0 1.0
} -returnCodes error -result {a DC bleed belongs to a low-pass form, not to hp1}

test hybrid-corner-spread {the wcs cap corner is worse matched than typ for lp1} -body {
    set corners [lmap name {tt ss} {incphase::limits::corner $limits $name}]
    set rows [incphase::hybrid::assess lp1 1.0 $spec $corners]
    expr {[dict get [lindex $rows 1] s11_db] > [dict get [lindex $rows 0] s11_db]}
} -result 1

# --------------------------------------------------------------------------
# Hybrid against scikit-rf
# --------------------------------------------------------------------------
# The sizer's hybrid at ss (the form and design frequency of the sizes
# file, and lp1 at f0) with its spirals' R, substrate branches and Cab,
# the MIM loss and the bleed. scikit-rf gets the spirals uncoupled as
# inductors and the coupled ones as one group built from the branch
# impedance matrix. Every Sij above -40 dB must agree within 0.1 dB and
# 1 deg at 58, 60 and 62 GHz.

# Runs the scikit-rf reference on a netlist with mutuals {{a b} {c d} M}
# and returns its S-matrix at every frequency
proc skrf_run {name elements ports freqs {mutuals {}}} {
    global root
    set folder [scratch $name]
    set path [file join $folder network.net]
    set channel [open $path w]
    foreach element $elements {
        puts $channel [join $element " "]
    }
    foreach mutual $mutuals {
        puts $channel "M [join [concat {*}$mutual] { }]"
    }
    foreach port $ports {
        puts $channel "port $port"
    }
    close $channel
    set output [exec python3 [file join $root tests reference skrf_network.py] $path 50 {*}$freqs]
    set lines [split [string trim $output] \n]
    set count [llength $ports]
    if {[llength $lines] != [llength $freqs]} {
        error "scikit-rf gave [llength $lines] lines for [llength $freqs] frequencies"
    }
    lmap line $lines {
        if {[llength $line] != 1 + 2 * $count * $count} {
            error "scikit-rf line '$line' does not hold a $count-port S-matrix"
        }
        set values [lrange $line 1 end]
        set matrix {}
        for {set row 0} {$row < $count} {incr row} {
            set items {}
            for {set column 0} {$column < $count} {incr column} {
                lappend items [lrange $values [expr {2 * ($row * $count + $column)}] [expr {2 * ($row * $count + $column) + 1}]]
            }
            lappend matrix $items
        }
        set matrix
    }
}

# Mutuals of coefficient k between spirals named by their nodes
proc spiral_mutuals {elements couplings} {
    lmap coupling $couplings {
        lassign $coupling first second k
        set inductances {}
        foreach name [list $first $second] {
            foreach element [lsearch -all -inline -index 0 $elements L] {
                if {[lsort -integer [lrange $element 1 2]] eq [lsort -integer $name]} {
                    lappend inductances [lindex $element 3]
                }
            }
        }
        if {[llength $inductances] != 2} {
            error "no pair of spirals [list $first] and [list $second]"
        }
        list $first $second [expr {$k * sqrt([tcl::mathop::* {*}$inductances])}]
    }
}

# Entries of the 4-port S-matrix that miss the reference, each as
# {freq Sij dB-difference deg-difference}
proc hybrid_misfits {name form freq couplings} {
    global limits spec
    set corner [incphase::limits::corner $limits ss]
    set elements [incphase::hybrid::corner_netlist $form $freq $spec $corner]
    set mutuals [spiral_mutuals $elements $couplings]
    set coupled [incphase::hybrid::couple $elements $mutuals]
    set freqs {58e9 60e9 62e9}
    set reference [skrf_run $name $elements {1 2 3 4} $freqs $mutuals]
    set misfits {}
    set compared 0
    foreach point $freqs expected $reference {
        set smatrix [incphase::network::sparams $coupled {1 2 3 4} 50 $point]
        foreach row $smatrix expected_row $expected first {1 2 3 4} {
            foreach item $row expected_item $expected_row second {1 2 3 4} {
                if {[incphase::cx::db $expected_item] <= -40} {
                    continue
                }
                incr compared
                set loss [expr {abs([incphase::cx::db $item] - [incphase::cx::db $expected_item])}]
                set phase [expr {abs(fmod([incphase::cx::deg $item] - [incphase::cx::deg $expected_item] + 540, 360) - 180)}]
                if {$loss >= 0.1 || $phase >= 1.0} {
                    lappend misfits [list $point S$first$second [format %.3f $loss] [format %.2f $phase]]
                }
            }
        }
    }
    if {$compared < 12 * [llength $freqs]} {
        error "only $compared entries of the S-matrices are above -40 dB"
    }
    return $misfits
}

# Form and design frequency of the sizes file
proc sized_hybrid {} {
    global root spec
    set sizes [incphase::writers::read_sizes [file join $root build sizes.tcl]]
    list [dict get $sizes hybrid_form] [expr {[dict get $sizes hybrid_scale] * [dict get $spec f0_hz]}]
}

# Unequal mutuals of a few percent, one negative, some spirals named
# against their current
set mutual_sets {
    lp1 {
        {{1 2} {4 3} 0.030}
        {{1 4} {2 3} 0.020}
        {{1 2} {1 4} -0.015}
        {{3 2} {4 3} 0.025}
    }
    lp2 {
        {{1 5} {5 2} 0.040}
        {{4 6} {6 3} 0.030}
        {{1 7} {7 4} 0.025}
        {{2 8} {8 3} 0.035}
        {{1 5} {1 7} -0.020}
        {{5 2} {8 2} 0.015}
        {{6 3} {3 8} 0.010}
    }
}

test skrf-mutual-unknown {the reference fails on a mutual that names no inductor} -body {
    list [catch {skrf_run skrf_unknown {{L 1 2 1e-10 1.0} {L 2 0 1e-10 1.0}} {1} {60e9} {{{1 2} {1 0} 1e-12}}} message] \
        [string match {*network.net:3: 0 inductors between nodes 1 and 0*} $message]
} -result {1 1}

test skrf-coupled-series {the reference's coupled group in series aiding gives L1 + L2 + 2M} -body {
    set reference [skrf_run skrf_series {{L 1 2 100e-12 1.5} {L 2 0 150e-12 2.5}} {1} {60e9} {{{1 2} {2 0} 30e-12}}]
    set gamma [lindex $reference 0 0 0]
    set impedance [incphase::cx::div [incphase::cx::scale [incphase::cx::add {1.0 0.0} $gamma] 50] \
        [incphase::cx::sub {1.0 0.0} $gamma]]
    set expected [list 4.0 [expr {2 * 3.14159265358979 * 60e9 * 310e-12}]]
    expr {[incphase::cx::mag [incphase::cx::sub $impedance $expected]] / [incphase::cx::mag $expected] < 1e-9}
} -result 1

test hybrid-skrf-sized {the sized hybrid at ss agrees with scikit-rf in every Sij at 58, 60 and 62 GHz} -body {
    lassign [sized_hybrid] form freq
    hybrid_misfits skrf_hybrid_sized $form $freq {}
} -result {}

test hybrid-skrf-coupled-sized {the sized hybrid with coupled spirals at ss agrees with scikit-rf in every Sij} -body {
    lassign [sized_hybrid] form freq
    hybrid_misfits skrf_coupled_sized $form $freq [dict get $mutual_sets $form]
} -result {}

test hybrid-skrf-lp1 {the lp1 hybrid at f0 and ss agrees with scikit-rf in every Sij at 58, 60 and 62 GHz} -body {
    hybrid_misfits skrf_hybrid_lp1 lp1 [dict get $spec f0_hz] {}
} -result {}

test hybrid-skrf-coupled-lp1 {the lp1 hybrid with coupled spirals at f0 and ss agrees with scikit-rf in every Sij} -body {
    hybrid_misfits skrf_coupled_lp1 lp1 [dict get $spec f0_hz] [dict get $mutual_sets lp1]
} -result {}

# --------------------------------------------------------------------------
# Phase shifter against scikit-rf
# --------------------------------------------------------------------------
# The whole phase shifter as one netlist of lossy ideal elements (hybrid
# lp2 at ss with the spiral model's R and substrate capacitance and the
# MIM loss, both loads in one state) goes to scikit-rf, which solves it as
# a circuit of its own. incphase solves the hybrid nodally and terminates
# it with the loads' reflection.

proc rtps_netlist {hybrid load} {
    set elements $hybrid
    foreach port {2 3} offset {10 20} {
        foreach element [incphase::load::netlist $load] {
            lassign $element kind first second value loss
            set nodes {}
            foreach node [list $first $second] {
                lappend nodes [expr {$node == 0 ? 0 : ($node == 1 ? $port : $node + $offset)}]
            }
            lappend elements [list $kind {*}$nodes $value $loss]
        }
    }
    return $elements
}

foreach voltage {0.0 0.54 1.08} {
    test rtps-skrf-$voltage "S21 agrees with scikit-rf at 58, 60 and 62 GHz, ss, $voltage V" -body {
        set corner [incphase::limits::corner $limits ss]
        set hybrid [incphase::hybrid::corner_netlist lp2 60.9e9 $spec $corner]
        set imos [incphase::varactor::row $table ss imos 8 1 0.5 $voltage]
        set dsb [incphase::varactor::row $table ss dsb 8 1 0.25 $voltage]
        set load [incphase::load::values_with $imos $dsb \
            [incphase::rtps::spiral_element $spec $corner 150e-12] \
            [incphase::rtps::spiral_element $spec $corner 100e-12] 1.1e-12 0.055 60e9]
        set freqs {58e9 60e9 62e9}
        set reference [lmap matrix [skrf_run skrf_$voltage [rtps_netlist $hybrid $load] {1 4} $freqs] {
            lindex $matrix 1 0
        }]
        set result {}
        foreach freq $freqs expected $reference {
            set smatrix [incphase::network::sparams $hybrid {1 2 3 4} 50 $freq]
            set gamma [incphase::cx::gamma [incphase::load::impedance $load $freq] 50]
            lassign [incphase::rtps::two_port $smatrix $gamma $gamma] s11 s21
            set phase [expr {abs(fmod([incphase::cx::deg $s21] - [incphase::cx::deg $expected] + 540, 360) - 180)}]
            set loss [expr {abs([incphase::cx::db $s21] - [incphase::cx::db $expected])}]
            lappend result [expr {$phase < 1.0 && $loss < 0.1}]
        }
        return $result
    } -result {1 1 1}
}

# --------------------------------------------------------------------------
# Phase range and monotonicity
# --------------------------------------------------------------------------

test reversals-rising {a rising sweep through 180 deg has no reversal} -body {
    incphase::rtps::reversals {120 150 175 -170 -140}
} -result 0

test reversals-falling {a falling sweep has no reversal} -body {
    incphase::rtps::reversals {100 60 20 -30 -90}
} -result 0

test reversals-one {a sweep with a single reversal is caught} -body {
    incphase::rtps::reversals {10 40 70 65 90 120}
} -result 1

test reversals-flat {a flat step is no reversal} -body {
    incphase::rtps::reversals {10 40 40 90}
} -result 0

test reversals-short {one state is no sweep} -body {
    incphase::rtps::reversals {10}
} -returnCodes error -match glob -result {a monotonicity check needs*}

test range-orders {the range is greatest minus least whichever comes first} -body {
    list [incphase::rtps::phase_range {-10 30 150}] [incphase::rtps::phase_range {150 30 -10}] \
        [incphase::rtps::phase_range {30 150 -10}]
} -result {160.0 160.0 160.0}

test range-wrap {the range is taken on the unwrapped phase} -body {
    incphase::rtps::phase_range {170 -170 -150}
} -result 40.0

test sweep-figures {a sweep reports every row figure at one corner} -body {
    set design [dict create c1 {8 1 0.5} c2 {8 1 0.25} l1_h 150e-12 l2_h 100e-12 \
        cbyp_f 1e-12 hybrid {form lp2 scale 1.015}]
    set figures [incphase::rtps::sweep $design $spec $limits $table ff]
    set losses [dict get $figures loss_db]
    list [llength [dict get $figures phase_deg]] \
        [expr {[dict get $figures il_worst_db] == max([lindex $losses 0], [tcl::mathfunc::max {*}$losses])}] \
        [expr {abs([dict get $figures il_spread_db] - ([tcl::mathfunc::max {*}$losses] - [tcl::mathfunc::min {*}$losses])) < 1e-9}]
} -result {67 1 1}

cleanupTests
