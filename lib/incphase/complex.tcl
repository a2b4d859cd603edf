# ==========================================================================
# complex.tcl   Complex numbers and small complex matrices
# ==========================================================================
# A complex number is the list {re im}; a matrix is a list of rows.

namespace eval incphase::cx {
    variable pi 3.14159265358979
}

proc incphase::cx::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc incphase::cx::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc incphase::cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc incphase::cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc incphase::cx::inv {a} {
    div {1.0 0.0} $a
}

proc incphase::cx::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc incphase::cx::neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc incphase::cx::mag {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc incphase::cx::db {a} {
    expr {20 * log10(hypot([lindex $a 0], [lindex $a 1]))}
}

# Angle in degrees, -180 to 180
proc incphase::cx::deg {a} {
    variable pi
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / $pi}
}

# Parallel connection of two impedances
proc incphase::cx::par {a b} {
    inv [add [inv $a] [inv $b]]
}

# Reflection coefficient of impedance z against a real z0
proc incphase::cx::gamma {z z0} {
    div [sub $z [list $z0 0.0]] [add $z [list $z0 0.0]]
}

# --------------------------------------------------------------------------
# Matrices
# --------------------------------------------------------------------------

proc incphase::cx::identity {size} {
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lappend line [expr {$row == $column ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend rows $line
    }
    return $rows
}

proc incphase::cx::matmul {a b} {
    set columns [llength [lindex $b 0]]
    set result {}
    foreach row $a {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            set sum {0.0 0.0}
            foreach item $row other $b {
                set sum [add $sum [mul $item [lindex $other $column]]]
            }
            lappend line $sum
        }
        lappend result $line
    }
    return $result
}

proc incphase::cx::matadd {a b {sign 1}} {
    lmap row $a other $b {
        lmap item $row item2 $other {
            add $item [scale $item2 $sign]
        }
    }
}

# Inverse by Gauss-Jordan elimination with partial pivoting
proc incphase::cx::matinv {matrix} {
    set size [llength $matrix]
    set work $matrix
    set result [identity $size]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best [mag [lindex $work $column $column]]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set value [mag [lindex $work $row $column]]
            if {$value > $best} {
                set best $value
                set pivot $row
            }
        }
        if {$best < 1e-300} {
            error "singular matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $work $pivot]
            lset work $pivot [lindex $work $column]
            lset work $column $swap
            set swap [lindex $result $pivot]
            lset result $pivot [lindex $result $column]
            lset result $column $swap
        }
        set factor [inv [lindex $work $column $column]]
        lset work $column [lmap item [lindex $work $column] {mul $item $factor}]
        lset result $column [lmap item [lindex $result $column] {mul $item $factor}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set multiplier [lindex $work $row $column]
            if {[lindex $multiplier 0] == 0 && [lindex $multiplier 1] == 0} {
                continue
            }
            lset work $row [lmap item [lindex $work $row] pivot_item [lindex $work $column] {
                sub $item [mul $multiplier $pivot_item]
            }]
            lset result $row [lmap item [lindex $result $row] pivot_item [lindex $result $column] {
                sub $item [mul $multiplier $pivot_item]
            }]
        }
    }
    return $result
}
