# ==========================================================================
# network.tcl   Nodal S-parameters of lumped networks
# ==========================================================================
# A network is a list of elements {kind node node value ?loss?}, node 0 is
# ground and the others are whole numbers from 1. Kinds:
#   L   inductance in H, loss given as a series resistance in ohm
#   C   capacitance in F, loss given as a series resistance in ohm
#   RC  series R and C, value C in F, loss R in ohm
#   R   resistance in ohm
#   SUB substrate branch, value {Cox Rsi Csi}: Cox in series with Rsi
#       parallel Csi (Yue and Wong)
# A group of coupled inductors is {LK branches inductances resistances
# mutuals}: branches {{a b} ...} with current from a to b, one L (H) and
# one series R (ohm) per branch, and mutuals {{i j M} ...} between
# branches i and j counted from 1. A positive M aids currents that both
# run from the first node to the second.
# Ports are nodes, each referred to ground with the same real z0.

namespace eval incphase::network {
    variable pi 3.14159265358979
}

proc incphase::network::admittance {element freq} {
    variable pi
    lassign $element kind - - value loss
    set omega [expr {2 * $pi * $freq}]
    switch -- $kind {
        L {
            if {$value <= 0} {
                error "inductance must be positive, not $value"
            }
            set resistance [expr {$loss eq "" ? 0.0 : $loss}]
            return [incphase::cx::inv [list $resistance [expr {$omega * $value}]]]
        }
        C - RC {
            if {$value <= 0} {
                error "capacitance must be positive, not $value"
            }
            set resistance [expr {$loss eq "" ? 0.0 : $loss}]
            return [incphase::cx::inv [list $resistance [expr {-1.0 / ($omega * $value)}]]]
        }
        R {
            if {$value <= 0} {
                error "resistance must be positive, not $value"
            }
            return [list [expr {1.0 / $value}] 0.0]
        }
        SUB {
            lassign $value cox rsi csi
            if {[llength $value] != 3 || $cox <= 0 || $rsi <= 0 || $csi <= 0} {
                error "substrate branch needs positive Cox, Rsi and Csi, not '$value'"
            }
            return [incphase::spiral::pin_admittance $value $omega]
        }
        default {
            error "unknown element kind '$kind'"
        }
    }
}

# Highest node number of a network
proc incphase::network::size {elements} {
    set size 0
    foreach element $elements {
        lassign $element kind first second
        if {$kind eq "LK"} {
            set nodes [concat {*}[lindex [group $element] 0]]
        } else {
            set nodes [list $first $second]
        }
        foreach node $nodes {
            if {![string is integer -strict $node] || $node < 0} {
                error "element '$element' has a bad node '$node'"
            }
            set size [expr {max($size, $node)}]
        }
    }
    return $size
}

proc incphase::network::nodal {elements freq} {
    set size [size $elements]
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lappend line {0.0 0.0}
        }
        lappend matrix $line
    }
    foreach element $elements {
        lassign $element kind first second
        if {$kind eq "LK"} {
            stamp_group matrix $element $freq
            continue
        }
        set y [admittance $element $freq]
        set a [expr {$first - 1}]
        set b [expr {$second - 1}]
        if {$a >= 0} {
            lset matrix $a $a [incphase::cx::add [lindex $matrix $a $a] $y]
        }
        if {$b >= 0} {
            lset matrix $b $b [incphase::cx::add [lindex $matrix $b $b] $y]
        }
        if {$a >= 0 && $b >= 0} {
            lset matrix $a $b [incphase::cx::sub [lindex $matrix $a $b] $y]
            lset matrix $b $a [incphase::cx::sub [lindex $matrix $b $a] $y]
        }
    }
    return $matrix
}

# Impedance between one node and ground, the other nodes left open
proc incphase::network::impedance {elements node freq} {
    set matrix [nodal $elements $freq]
    if {![string is integer -strict $node] || $node < 1 || $node > [llength $matrix]} {
        error "node $node is not a node of the network"
    }
    lindex [incphase::cx::matinv $matrix] $node-1 $node-1
}

# S-matrix at the port nodes, in the order given. Each port is terminated
# in z0, so that S = 2 Z'/z0 - I with Z' the inverse of the terminated
# nodal matrix, which also holds for networks with no path to ground.
proc incphase::network::sparams {elements ports z0 freq} {
    set matrix [nodal $elements $freq]
    set size [llength $matrix]
    foreach port $ports {
        if {$port < 1 || $port > $size} {
            error "port node $port is not a node of the network"
        }
        set index [expr {$port - 1}]
        lset matrix $index $index [incphase::cx::add [lindex $matrix $index $index] \
            [list [expr {1.0 / $z0}] 0.0]]
    }
    set impedance [incphase::cx::matinv $matrix]
    set result {}
    foreach first $ports {
        set row {}
        foreach second $ports {
            set value [incphase::cx::scale [lindex $impedance $first-1 $second-1] [expr {2.0 / $z0}]]
            if {$first == $second} {
                set value [incphase::cx::sub $value {1.0 0.0}]
            }
            lappend row $value
        }
        lappend result $row
    }
    return $result
}

# --------------------------------------------------------------------------
# Coupled inductors
# --------------------------------------------------------------------------
# Checks a group and returns {branches inductances resistances mutuals}
# with the mutuals as a dict keyed by the ordered pair of branch indexes
# from 0. The inductance matrix must be positive definite, which a
# pairwise |M| < sqrt(Li Lj) does not ensure for three branches or more.

proc incphase::network::group {element} {
    if {[llength $element] != 5} {
        error "coupled group '$element' needs LK, branches, inductances, resistances and mutuals"
    }
    lassign $element - branches inductances resistances mutuals
    set count [llength $branches]
    if {$count == 0} {
        error "coupled group '$element' has no branch"
    }
    foreach branch $branches {
        if {[llength $branch] != 2} {
            error "coupled group branch '$branch' is not a pair of nodes"
        }
        foreach node $branch {
            if {![string is integer -strict $node] || $node < 0} {
                error "coupled group branch '$branch' has a bad node '$node'"
            }
        }
    }
    if {[llength $inductances] != $count || [llength $resistances] != $count} {
        error "coupled group of $count branches has [llength $inductances] inductances and [llength $resistances] resistances"
    }
    set number 0
    foreach inductance $inductances resistance $resistances {
        incr number
        if {![string is double -strict $inductance] || $inductance <= 0} {
            error "inductance of coupled branch $number must be positive, not $inductance"
        }
        if {![string is double -strict $resistance] || $resistance < 0} {
            error "resistance of coupled branch $number must not be negative, not $resistance"
        }
    }

    set pairs [dict create]
    foreach mutual $mutuals {
        lassign $mutual first second value
        if {[llength $mutual] != 3 || ![string is double -strict $value]} {
            error "mutual '$mutual' is not {branch branch henry}"
        }
        foreach index [list $first $second] {
            if {![string is integer -strict $index] || $index < 1 || $index > $count} {
                error "mutual '$mutual' names branch $index, not in a group of $count"
            }
        }
        if {$first == $second} {
            error "mutual '$mutual' couples branch $first to itself"
        }
        set key [list [expr {min($first, $second) - 1}] [expr {max($first, $second) - 1}]]
        if {[dict exists $pairs $key]} {
            error "mutual between branches $first and $second is given twice"
        }
        set limit [expr {sqrt([lindex $inductances $first-1] * [lindex $inductances $second-1])}]
        if {abs($value) >= $limit} {
            error "mutual between branches $first and $second is $value H, not below sqrt(L$first L$second) = [format %.4g $limit] H"
        }
        dict set pairs $key $value
    }

    # Cholesky of the inductance matrix
    set lower {}
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        for {set column 0} {$column <= $row} {incr column} {
            if {$row == $column} {
                set sum [lindex $inductances $row]
            } else {
                set key [list $column $row]
                set sum [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
            }
            set other [expr {$row == $column ? $line : [lindex $lower $column]}]
            for {set inner 0} {$inner < $column} {incr inner} {
                set sum [expr {$sum - [lindex $line $inner] * [lindex $other $inner]}]
            }
            if {$row == $column} {
                if {$sum <= 0} {
                    error "inductance matrix of coupled group '$element' is not positive definite"
                }
                lappend line [expr {sqrt($sum)}]
            } else {
                lappend line [expr {$sum / [lindex $lower $column $column]}]
            }
        }
        lappend lower $line
    }
    list $branches $inductances $resistances $pairs
}

# Branch admittance matrix, the inverse of R + jwL with jwM off the diagonal
proc incphase::network::group_admittance {element freq} {
    variable pi
    lassign [group $element] branches inductances resistances pairs
    set omega [expr {2 * $pi * $freq}]
    set count [llength $branches]
    set impedance {}
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        for {set column 0} {$column < $count} {incr column} {
            if {$row == $column} {
                lappend line [list [lindex $resistances $row] [expr {$omega * [lindex $inductances $row]}]]
                continue
            }
            set key [list [expr {min($row, $column)}] [expr {max($row, $column)}]]
            set mutual [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
            lappend line [list 0.0 [expr {$omega * $mutual}]]
        }
        lappend impedance $line
    }
    incphase::cx::matinv $impedance
}

# Adds A Yb A^T to the nodal matrix, A the incidence of the branches
# (+1 at a branch's first node, -1 at its second, ground left out)
proc incphase::network::stamp_group {matrix_name element freq} {
    upvar 1 $matrix_name matrix
    set branches [lindex $element 1]
    set admittance [group_admittance $element $freq]
    foreach row_branch $branches row $admittance {
        foreach column_branch $branches value $row {
            foreach row_node $row_branch row_sign {1 -1} {
                if {$row_node == 0} {
                    continue
                }
                foreach column_node $column_branch column_sign {1 -1} {
                    if {$column_node == 0} {
                        continue
                    }
                    set a [expr {$row_node - 1}]
                    set b [expr {$column_node - 1}]
                    lset matrix $a $b [incphase::cx::add [lindex $matrix $a $b] \
                        [incphase::cx::scale $value [expr {$row_sign * $column_sign}]]]
                }
            }
        }
    }
}

# --------------------------------------------------------------------------
# Terminations
# --------------------------------------------------------------------------
# Reduces an S-matrix whose ports listed in loaded (indexes from 0) end in
# the reflection coefficients gammas. Returns the S-matrix of the others:
#   S' = Saa + Sab G (I - Sbb G)^-1 Sba

proc incphase::network::terminate {smatrix loaded gammas} {
    set count [llength $smatrix]
    set free {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index ni $loaded} {
            lappend free $index
        }
    }
    set pick {apply {{matrix rows columns} {
        lmap row $rows {lmap column $columns {lindex $matrix $row $column}}
    }}}
    set saa [{*}$pick $smatrix $free $free]
    set sab [{*}$pick $smatrix $free $loaded]
    set sba [{*}$pick $smatrix $loaded $free]
    set sbb [{*}$pick $smatrix $loaded $loaded]
    set size [llength $loaded]
    set diagonal [incphase::cx::identity $size]
    for {set index 0} {$index < $size} {incr index} {
        lset diagonal $index $index [lindex $gammas $index]
    }
    set inner [incphase::cx::matinv [incphase::cx::matadd [incphase::cx::identity $size] \
        [incphase::cx::matmul $sbb $diagonal] -1]]
    incphase::cx::matadd $saa \
        [incphase::cx::matmul [incphase::cx::matmul $sab $diagonal] [incphase::cx::matmul $inner $sba]]
}
