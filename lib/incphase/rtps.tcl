# ==========================================================================
# rtps.tcl   Phase shifter on the full lossy network
# ==========================================================================
# The hybrid's 4-port S-matrix at each frequency is terminated at the
# through and coupled ports by the two loads; the rest is the phase
# shifter's 2-port between the input (port 1) and the isolated port 4.

namespace eval incphase::rtps {}

# 2-port of the phase shifter from the hybrid's S-matrix and the two
# loads' reflection coefficients: {S11 S21 S12 S22}
proc incphase::rtps::two_port {hybrid gamma_through gamma_coupled} {
    set reduced [incphase::network::terminate $hybrid {1 2} [list $gamma_through $gamma_coupled]]
    list [lindex $reduced 0 0] [lindex $reduced 1 0] [lindex $reduced 0 1] [lindex $reduced 1 1]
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

proc incphase::rtps::sweep {design spec limits table corner_name} {
    set corner [incphase::limits::corner $limits $corner_name]
    set z0 [dict get $spec z0_ohm]
    set f0 [dict get $spec f0_hz]
    set freqs [incphase::spec::frequencies [dict get $spec match_band_hz] [dict get $spec step_hz]]
    if {$f0 ni $freqs} {
        lappend freqs $f0
    }
    set spiral_q [incphase::spec::spiral_q $spec $corner]
    set cap_factor [incphase::spec::cap_factor $corner]
    set mim_r [dict get $spec mim_r_ohm]
    set hybrid [incphase::hybrid::corner_netlist [dict get $design hybrid form] \
        [expr {[dict get $design hybrid scale] * $f0}] $spec $corner]
    set voltages [lmap point [incphase::varactor::sweep $table $corner_name imos \
        {*}[dict get $design c1]] {lindex $point 0}]

    set loads {}
    foreach voltage $voltages {
        set c1 [incphase::varactor::row $table $corner_name imos {*}[dict get $design c1] $voltage]
        set c2 [incphase::varactor::row $table $corner_name dsb {*}[dict get $design c2] $voltage]
        lappend loads [incphase::load::values $c1 $c2 [dict get $design l1_h] [dict get $design l2_h] \
            [expr {[dict get $design cbyp_f] * $cap_factor}] $spiral_q $mim_r $f0]
    }

    set s11 -Inf
    set s22 -Inf
    foreach freq $freqs {
        set smatrix [incphase::network::sparams $hybrid {1 2 3 4} $z0 $freq]
        set index 0
        foreach values $loads {
            set gamma [incphase::cx::gamma [incphase::load::impedance $values $freq] $z0]
            lassign [two_port $smatrix $gamma $gamma] r11 r21 r12 r22
            if {$freq == $f0} {
                lappend phases($index) [incphase::cx::deg $r21]
                lappend losses($index) [expr {-[incphase::cx::db $r21]}]
            }
            set s11 [expr {max($s11, [incphase::cx::db $r11])}]
            set s22 [expr {max($s22, [incphase::cx::db $r22])}]
            incr index
        }
    }
    set phase {}
    set loss {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        lappend phase [lindex $phases($index) 0]
        lappend loss [lindex $losses($index) 0]
    }
    set worst [tcl::mathfunc::max {*}$loss]
    dict create corner $corner_name voltages $voltages phase_deg $phase loss_db $loss \
        phase_range_deg [phase_range $phase] reversals [reversals $phase] \
        il_worst_db $worst il_spread_db [expr {$worst - [tcl::mathfunc::min {*}$loss]}] \
        s11_worst_db $s11 s22_worst_db $s22
}
