# ==========================================================================
# rtps.tcl   Phase shifter on the full lossy network
# ==========================================================================
# The hybrid's 4-port S-matrix at each frequency is terminated at the
# through and coupled ports by the two loads; the rest is the phase
# shifter's 2-port between the input (port 1) and the isolated port 4.

namespace eval incphase::rtps {
    variable spirals
    variable elements
    variable table_path {}

    # Factors on every spiral's L and R, for the margins of design review R14
    variable spiral_scale {l 1.0 r 1.0}
}

# --------------------------------------------------------------------------
# Spirals
# --------------------------------------------------------------------------
# The spiral of a wanted L: the geometry of greatest Q at the nominal
# corner from the spiral table, with its L, R and substrate branch at the
# corner. Returns {L R {Cox Rsi Csi Cab} geometry}: the substrate branch
# at each pin and the capacitance between the pins.
# Geometries are cached by L, and elements also by corner, because the
# search asks for the same values some million times. table_path names
# the spiral table, the committed one when empty; spiral_scale scales the
# L and R of every element. A spiral with a lead given has one turn and
# leads of that length (the hybrid's hub, hybrid::hub_leads).

proc incphase::rtps::spiral_table {} {
    variable table_path
    incphase::spiral::table $table_path
}

proc incphase::rtps::spiral_element {spec corner inductance {lead {}}} {
    variable spirals
    variable elements
    variable table_path
    variable spiral_scale
    set name [dict get $corner name]
    set key [list $table_path [format %.4g $inductance] $lead]
    set element_key [concat $key $name $spiral_scale]
    if {[info exists elements($element_key)]} {
        return $elements($element_key)
    }
    set table [spiral_table]
    if {abs([dict get $table freq_hz] - [dict get $spec f0_hz]) > 1.0} {
        error "spiral table '[dict get $table path]' is at [expr {[dict get $table freq_hz] / 1e9}] GHz, not at f0"
    }
    if {![dict exists $table corners $name]} {
        error "spiral table '[dict get $table path]' has no corner $name"
    }
    set rmetal 1.0
    if {[dict exists $corner params rmetal]} {
        set rmetal [dict get $corner params rmetal]
    }
    lassign [dict get $table corners $name] temp table_rmetal
    if {abs($temp - [dict get $corner temp]) > 1e-9 || abs($table_rmetal - $rmetal) > 1e-9} {
        error "spiral table '[dict get $table path]' has corner $name at $temp degC and rmetal $table_rmetal, not at [dict get $corner temp] degC and rmetal $rmetal"
    }
    if {![info exists spirals($key)]} {
        if {$lead eq ""} {
            set spirals($key) [incphase::spiral::design $table $inductance]
        } else {
            set spirals($key) [incphase::spiral::design $table $inductance -turns 1 -lead $lead]
        }
    }
    set geometry $spirals($key)
    dict with geometry {}
    set figures [incphase::spiral::element $table $name $turns $w $s $d $lead]
    dict set geometry lead [dict get $figures lead_um]
    set elements($element_key) [list [expr {[dict get $figures l_h] * [dict get $spiral_scale l]}] \
        [expr {[dict get $figures r_ohm] * [dict get $spiral_scale r]}] \
        [list [dict get $figures cox_f] [dict get $figures rsi_ohm] [dict get $figures csi_f] [dict get $figures cab_f]] \
        $geometry]
}

# 2-port of the phase shifter from the hybrid's S-matrix and the two
# loads' reflection coefficients: {S11 S21 S12 S22}
#   S' = Saa + Sab G (I - Sbb G)^-1 Sba with a = {1, 4} and b = {2, 3},
# written out for the 2 x 2 case because the sizer calls it in its inner
# loop; network::terminate does the same for any size.
proc incphase::rtps::two_port {hybrid gamma_through gamma_coupled} {
    lassign $gamma_through g2r g2i
    lassign $gamma_coupled g3r g3i
    foreach row {0 1 2 3} {
        foreach column {0 1 2 3} {
            lassign [lindex $hybrid $row $column] sr($row$column) si($row$column)
        }
    }

    # M = I - Sbb G and its inverse
    set m11r [expr {1 - ($sr(11) * $g2r - $si(11) * $g2i)}]
    set m11i [expr {-($sr(11) * $g2i + $si(11) * $g2r)}]
    set m12r [expr {-($sr(12) * $g3r - $si(12) * $g3i)}]
    set m12i [expr {-($sr(12) * $g3i + $si(12) * $g3r)}]
    set m21r [expr {-($sr(21) * $g2r - $si(21) * $g2i)}]
    set m21i [expr {-($sr(21) * $g2i + $si(21) * $g2r)}]
    set m22r [expr {1 - ($sr(22) * $g3r - $si(22) * $g3i)}]
    set m22i [expr {-($sr(22) * $g3i + $si(22) * $g3r)}]
    set dr [expr {$m11r * $m22r - $m11i * $m22i - ($m12r * $m21r - $m12i * $m21i)}]
    set di [expr {$m11r * $m22i + $m11i * $m22r - ($m12r * $m21i + $m12i * $m21r)}]
    set norm [expr {$dr * $dr + $di * $di}]
    if {$norm == 0} {
        error "the loaded hybrid has no solution"
    }
    set ir [expr {$dr / $norm}]
    set ii [expr {-$di / $norm}]
    set n11r [expr {$m22r * $ir - $m22i * $ii}]
    set n11i [expr {$m22r * $ii + $m22i * $ir}]
    set n12r [expr {-($m12r * $ir - $m12i * $ii)}]
    set n12i [expr {-($m12r * $ii + $m12i * $ir)}]
    set n21r [expr {-($m21r * $ir - $m21i * $ii)}]
    set n21i [expr {-($m21r * $ii + $m21i * $ir)}]
    set n22r [expr {$m11r * $ir - $m11i * $ii}]
    set n22i [expr {$m11r * $ii + $m11i * $ir}]

    # K = G M^-1, rows scaled by the gammas
    set k11r [expr {$g2r * $n11r - $g2i * $n11i}]
    set k11i [expr {$g2r * $n11i + $g2i * $n11r}]
    set k12r [expr {$g2r * $n12r - $g2i * $n12i}]
    set k12i [expr {$g2r * $n12i + $g2i * $n12r}]
    set k21r [expr {$g3r * $n21r - $g3i * $n21i}]
    set k21i [expr {$g3r * $n21i + $g3i * $n21r}]
    set k22r [expr {$g3r * $n22r - $g3i * $n22i}]
    set k22i [expr {$g3r * $n22i + $g3i * $n22r}]

    set result {}
    foreach {row column} {0 0 3 0 0 3 3 3} {
        set totalr $sr($row$column)
        set totali $si($row$column)
        foreach {k first second} {1 1 1 1 1 2 2 2 1 2 2 2} {
            set ar $sr($row$first)
            set ai $si($row$first)
            set kr [set k$first${second}r]
            set ki [set k$first${second}i]
            set br $sr($second$column)
            set bi $si($second$column)
            set pr [expr {$ar * $kr - $ai * $ki}]
            set pi [expr {$ar * $ki + $ai * $kr}]
            set totalr [expr {$totalr + $pr * $br - $pi * $bi}]
            set totali [expr {$totali + $pr * $bi + $pi * $br}]
        }
        lappend result [list $totalr $totali]
    }
    return $result
}

# --------------------------------------------------------------------------
# Phase range and monotonicity
# --------------------------------------------------------------------------

# Unwraps a list of phases in degrees so that no step exceeds 180 deg
proc incphase::rtps::unwrap {phases} {
    if {[llength $phases] == 0} {
        return {}
    }
    set result [list [lindex $phases 0]]
    set offset 0.0
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        set step [expr {$phase - $previous}]
        if {$step > 180} {
            set offset [expr {$offset - 360}]
        } elseif {$step < -180} {
            set offset [expr {$offset + 360}]
        }
        lappend result [expr {$phase + $offset}]
        set previous $phase
    }
    return $result
}

# Number of steps that move against the main sense, which is the sense of
# the whole sweep from its first to its last state. Flat steps count as
# neither.
proc incphase::rtps::reversals {phases} {
    if {[llength $phases] < 2} {
        error "a monotonicity check needs at least two states"
    }
    set unwrapped [unwrap $phases]
    set sense [expr {[lindex $unwrapped end] >= [lindex $unwrapped 0] ? 1 : -1}]
    set count 0
    set previous [lindex $unwrapped 0]
    foreach phase [lrange $unwrapped 1 end] {
        if {($phase - $previous) * $sense < 0} {
            incr count
        }
        set previous $phase
    }
    return $count
}

# Greatest minus least of the unwrapped phases
proc incphase::rtps::phase_range {phases} {
    if {[llength $phases] == 0} {
        error "no phase to take the range of"
    }
    set unwrapped [unwrap $phases]
    expr {[tcl::mathfunc::max {*}$unwrapped] - [tcl::mathfunc::min {*}$unwrapped]}
}

# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------
# design: dict with c1 and c2 ({fingers w l}), l1_h, l2_h, cbyp_f and
# hybrid (form and scale). Returns the figures of the locked rows at one
# corner: phase range, worst and spread of the insertion loss at f0, worst
# S11 and S22 over the match band, and the reversals, with the per-state
# phase and loss at f0.

proc incphase::rtps::sweep {design spec limits table corner_name {index {}} {coupled {}}} {
    set corner [incphase::limits::corner $limits $corner_name]
    set z0 [dict get $spec z0_ohm]
    set f0 [dict get $spec f0_hz]
    set freqs [incphase::spec::frequencies [dict get $spec match_band_hz] [dict get $spec step_hz] $f0]
    if {$index eq ""} {
        set index [incphase::varactor::index $table]
    }
    if {$coupled eq ""} {
        set coupled $design
    }
    set cap_factor [incphase::spec::cap_factor $corner]
    set mim_r [dict get $spec mim_r_ohm]
    set hybrid [incphase::hybrid::corner_netlist [dict get $design hybrid form] \
        [expr {[dict get $design hybrid scale] * $f0}] $spec $corner]
    set grid [dict get $index grids]
    if {![dict exists $grid [list $corner_name imos]]} {
        error "varactor table has no imos rows at corner $corner_name"
    }
    set voltages [dict get $grid [list $corner_name imos] voltage]
    if {abs([lindex $voltages end] - [dict get $corner vdd]) > 1e-9} {
        error "varactor table sweeps to [lindex $voltages end] V at $corner_name, not to vdd [dict get $corner vdd] V"
    }

    # Each load state as the arguments of the search's load gamma
    foreach side {through coupled} load [list $design $coupled] {
        set loads($side) {}
        set spiral1 [spiral_element $spec $corner [dict get $load l1_h]]
        set spiral2 [spiral_element $spec $corner [dict get $load l2_h]]
        foreach voltage $voltages {
            set c1 [incphase::varactor::model $index $corner_name imos {*}[dict get $load c1] $voltage]
            set c2 [incphase::varactor::model $index $corner_name dsb {*}[dict get $load c2] $voltage]
            lappend loads($side) [incphase::sizer::gamma_inputs [incphase::load::values_with $c1 $c2 \
                $spiral1 $spiral2 [expr {[dict get $load cbyp_f] * $cap_factor}] $mim_r $f0]]
        }
    }

    set s11 -Inf
    set s22 -Inf
    set phase {}
    set loss {}
    foreach freq $freqs {
        set smatrix [incphase::network::sparams $hybrid {1 2 3 4} $z0 $freq]
        foreach through $loads(through) coupled_inputs $loads(coupled) {
            lassign $through state l1 l2 cbyp
            set gamma_through [incphase::sizer::gamma $state $freq $l1 $l2 $cbyp $z0]
            if {$coupled_inputs eq $through} {
                set gamma_coupled $gamma_through
            } else {
                lassign $coupled_inputs state l1 l2 cbyp
                set gamma_coupled [incphase::sizer::gamma $state $freq $l1 $l2 $cbyp $z0]
            }
            lassign [two_port $smatrix $gamma_through $gamma_coupled] r11 r21 r12 r22
            if {abs($freq - $f0) < 1.0} {
                lappend phase [incphase::cx::deg $r21]
                lappend loss [expr {-[incphase::cx::db $r21]}]
            }
            set s11 [expr {max($s11, [incphase::cx::db $r11])}]
            set s22 [expr {max($s22, [incphase::cx::db $r22])}]
        }
    }
    set worst [tcl::mathfunc::max {*}$loss]
    dict create corner $corner_name voltages $voltages phase_deg $phase loss_db $loss \
        phase_range_deg [phase_range $phase] reversals [reversals $phase] \
        il_worst_db $worst il_spread_db [expr {$worst - [tcl::mathfunc::min {*}$loss]}] \
        s11_worst_db $s11 s22_worst_db $s22
}
