# ==========================================================================
# load.tcl   Reflective load: closed form and lossy elements
# ==========================================================================
# Node names of the load: P (hybrid port), A (C1 gate), B (C2 gate),
# T (tuning node behind L2).

namespace eval incphase::load {
    variable pi 3.14159265358979
}

# --------------------------------------------------------------------------
# Lossless closed form
# --------------------------------------------------------------------------
# Zx = jwL2 (w^2 L1 C2 - 1) / (w^2 C2 (L1 + L2) - 1) is the inductive
# branch at A. ZA = Zx || 1/(jwC1a), ZL = (ZA + 1/(jwC1s)) || 1/(jwC1p).
# A shunt of 0 F is left out. Cbyp is taken as folded into L2.

proc incphase::load::closed_form {freq l1 l2 c1s c1a c1p c2} {
    variable pi
    set w [expr {2 * $pi * $freq}]
    set w2 [expr {$w * $w}]
    set denominator [expr {$w2 * $c2 * ($l1 + $l2) - 1}]
    if {abs($denominator) < 1e-9} {
        error "the inductive branch resonates at [format %.4g $freq] Hz"
    }
    set zx [list 0.0 [expr {$w * $l2 * ($w2 * $l1 * $c2 - 1) / $denominator}]]
    set za $zx
    if {$c1a > 0} {
        set za [incphase::cx::par $zx [list 0.0 [expr {-1.0 / ($w * $c1a)}]]]
    }
    set zl [incphase::cx::add $za [list 0.0 [expr {-1.0 / ($w * $c1s)}]]]
    if {$c1p > 0} {
        set zl [incphase::cx::par $zl [list 0.0 [expr {-1.0 / ($w * $c1p)}]]]
    }
    return $zl
}

# --------------------------------------------------------------------------
# Lossy elements
# --------------------------------------------------------------------------
# A varactor element of the table (parallel C and Q at the table's
# frequency) becomes a series R and C with the same admittance there:
# Cs = C (1 + 1/Q^2), Rs = Q / (w C (Q^2 + 1)).

proc incphase::load::series_rc {c_ff q freq} {
    variable pi
    if {$c_ff <= 0 || $q <= 0} {
        error "varactor element needs positive C and Q, not $c_ff fF and $q"
    }
    set c [expr {$c_ff * 1e-15}]
    set w [expr {2 * $pi * $freq}]
    list [expr {$c * (1 + 1.0 / ($q * $q))}] [expr {$q / ($w * $c * ($q * $q + 1))}]
}

# Element values of one load in one state. c1 is an IMOS row of the table
# and c2 a D=S=B row; each value is {C R}, or {L R {Cox Rsi Csi Cab}} for
# a spiral with its substrate branch at each pin and Cab between its pins.
proc incphase::load::values_with {c1 c2 spiral1 spiral2 cbyp mim_r table_freq} {
    dict create \
        c1s  [series_rc [dict get $c1 c_ff] [dict get $c1 q] $table_freq] \
        c1a  [series_rc [dict get $c1 ca_ff] [dict get $c1 qa] $table_freq] \
        c1p  [series_rc [dict get $c1 cp_ff] [dict get $c1 qp] $table_freq] \
        c2   [series_rc [dict get $c2 c_ff] [dict get $c2 q] $table_freq] \
        l1   [lrange $spiral1 0 2] \
        l2   [lrange $spiral2 0 2] \
        cbyp [list $cbyp $mim_r]
}

# The same with spirals of a given Q and no substrate branch, whose R is their
# reactance at the table's frequency over Q
proc incphase::load::values {c1 c2 l1 l2 cbyp spiral_q mim_r table_freq} {
    variable pi
    set w [expr {2 * $pi * $table_freq}]
    values_with $c1 $c2 [list $l1 [expr {$w * $l1 / $spiral_q}] {}] \
        [list $l2 [expr {$w * $l2 / $spiral_q}] {}] $cbyp $mim_r $table_freq
}

proc incphase::load::element_z {kind value freq} {
    variable pi
    set w [expr {2 * $pi * $freq}]
    lassign $value amount loss branch
    if {$kind eq "L"} {
        set z [list $loss [expr {$w * $amount}]]
        set cab [lindex $branch 3]
        if {$cab ne "" && $cab > 0} {
            set z [incphase::cx::par $z [list 0.0 [expr {-1.0 / ($w * $cab)}]]]
        }
        return $z
    }
    list $loss [expr {-1.0 / ($w * $amount)}]
}

# Admittance of a spiral's substrate branch at one pin, none for a
# spiral without one
proc incphase::load::pin_branch {value freq} {
    variable pi
    incphase::spiral::pin_admittance [lindex $value 2] [expr {2 * $pi * $freq}]
}

# Load impedance by series and parallel reduction
proc incphase::load::impedance {values freq} {
    foreach name {c1s c1a c1p c2 cbyp} {
        set z($name) [element_z C [dict get $values $name] $freq]
    }
    foreach name {l1 l2} {
        set z($name) [element_z L [dict get $values $name] $freq]
        set y($name) [pin_branch [dict get $values $name] $freq]
    }
    set node_b [incphase::cx::inv [incphase::cx::add [incphase::cx::inv $z(c2)] $y(l1)]]
    set node_t [incphase::cx::inv [incphase::cx::add [incphase::cx::inv $z(cbyp)] $y(l2)]]
    set branch_b [incphase::cx::add $z(l1) $node_b]
    set branch_t [incphase::cx::add $z(l2) $node_t]
    set admittance [incphase::cx::add [incphase::cx::inv $z(c1a)] \
        [incphase::cx::add [incphase::cx::inv $branch_b] [incphase::cx::inv $branch_t]]]
    set admittance [incphase::cx::add $admittance [incphase::cx::add $y(l1) $y(l2)]]
    set za [incphase::cx::inv $admittance]
    incphase::cx::par [incphase::cx::add $za $z(c1s)] $z(c1p)
}

# The same load as a network for the nodal solver: P = 1, A = 2, B = 3, T = 4
proc incphase::load::netlist {values} {
    set elements [list \
        [list RC 1 2 {*}[dict get $values c1s]] \
        [list RC 2 0 {*}[dict get $values c1a]] \
        [list RC 1 0 {*}[dict get $values c1p]] \
        [list L  2 3 {*}[lrange [dict get $values l1] 0 1]] \
        [list RC 3 0 {*}[dict get $values c2]] \
        [list L  2 4 {*}[lrange [dict get $values l2] 0 1]] \
        [list C  4 0 {*}[dict get $values cbyp]]]
    foreach name {l1 l2} far {3 4} {
        set branch [lindex [dict get $values $name] 2]
        if {[llength $branch] >= 3} {
            lappend elements [list SUB 2 0 [lrange $branch 0 2]] [list SUB $far 0 [lrange $branch 0 2]]
        }
        set cab [lindex $branch 3]
        if {$cab ne "" && $cab > 0} {
            lappend elements [list C 2 $far $cab 0.0]
        }
    }
    return $elements
}

# --------------------------------------------------------------------------
# ngspice deck of ideal loads
# --------------------------------------------------------------------------
# One load per state, each fed by a 1 A AC current into its port, so that
# V(p) is ZL. A shunt of 0 F is left out. The control script prints one
# line 'Z index re im' per state.

proc incphase::load::ideal_deck {path freq states} {
    set lines [list "* [file tail $path]   Ideal reflective loads, one per state" \
        "* Written by incphase::load::ideal_deck." ""]
    set index 0
    foreach state $states {
        dict with state {}
        lappend lines "I$index  0 p$index  dc 0  ac 1"
        lappend lines "C1s$index  p$index a$index  $c1s"
        if {$c1a > 0} {
            lappend lines "C1a$index  a$index 0  $c1a"
        }
        if {$c1p > 0} {
            lappend lines "C1p$index  p$index 0  $c1p"
        }
        lappend lines "L2$index  a$index 0  $l2"
        lappend lines "L1$index  a$index b$index  $l1"
        lappend lines "C2$index  b$index 0  $c2"
        incr index
    }
    set indexes {}
    for {set number 0} {$number < $index} {incr number} {
        lappend indexes $number
    }
    lappend lines "" ".control" "ac lin 1 $freq $freq" "foreach k $indexes" \
        "  let zr = real(v(p\$k))" "  let zi = imag(v(p\$k))" "  echo \"Z \$k \$&zr \$&zi\"" \
        "end" "quit" ".endc" "" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reads the 'Z index re im' lines of a run of ideal_deck
proc incphase::load::read_ideal_log {path count} {
    if {![file readable $path]} {
        error "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[incphase::characterise::error_line $line]} {
            error "$path: ngspice reported '[string trim $line]'"
        }
        if {![string match "Z *" $line]} {
            continue
        }
        if {![regexp {^Z (\d+) (\S+) (\S+)$} $line -> index real imag]
                || ![string is double -strict $real] || ![string is double -strict $imag]} {
            error "$path: garbled result line '$line'"
        }
        dict set result $index [list $real $imag]
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $result $index]} {
            error "$path: no impedance for state $index"
        }
    }
    lmap index [lsort -integer [dict keys $result]] {dict get $result $index}
}
