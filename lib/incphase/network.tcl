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
        foreach node [list $first $second] {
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
