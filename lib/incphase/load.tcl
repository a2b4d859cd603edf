# ==========================================================================
# load.tcl   Reflective load: its description and the forms made from it
# ==========================================================================

namespace eval incphase::load {
    variable pi 3.14159265358979

    # Nodes and their roles. The ones that are not inner are the pins of
    # the load cell, in this order.
    variable nodes {
        P    port    {hybrid port}
        A    inner   {C1 gate}
        B    inner   {C2 gate}
        T    inner   {tuning node behind L2}
        VT   tuning  {tuning input}
        VSS  ground  {RF ground and p substrate}
    }

    # Element kinds: pins in the order of the cell or kit subcircuit, the
    # lumped parts of the RF forms {suffix kind pin pin}, and for a
    # varactor array the pins on d g s b of each sg13_lv_nmos finger
    variable kinds {
        imos    {pins {G DS SUB}   parts {{s RC DS G} {a RC G SUB} {p RC DS SUB}}  finger {DS G DS SUB}}
        dsb     {pins {G B}        parts {{{} RC G B}}                             finger {B G B B}}
        spiral  {pins {LA LB}      parts {{{} L LA LB}}}
        cmim    {pins {PLUS MINUS} parts {{{} C PLUS MINUS}}}
        rppd    {pins {1 2 bn}     parts {{{} R 1 2}}}
    }

    # Elements: name, kind, cell (- for a kit device drawn in the load
    # cell), the node on each pin and the role in the RF forms:
    #   rf      in every form
    #   bypass  a short in the lossless forms, which fold Cbyp into L2
    #   dc      in the netlists and schematics only
    # The tuning feed is left out of the RF forms because its kohm sit
    # beside the few ohm of Cbyp at f0. Values and sizes keys take the
    # name in lower case (c1s, cbyp_w_um), instances in upper case (XCBYP).
    variable elements {
        C1     imos    rtps_c1         {G A  DS P  SUB VSS}    rf
        L1     spiral  rtps_spiral_l1  {LA A  LB B}            rf
        L2     spiral  rtps_spiral_l2  {LA A  LB T}            rf
        C2     dsb     rtps_c2         {G B  B VSS}            rf
        Cbyp   cmim    -               {PLUS T  MINUS VSS}     bypass
        Rfeed  rppd    -               {1 VT  2 T  bn VSS}     dc
    }

    # Arguments of closed_form after the frequency, by value key
    variable closed_arguments {l1 l2 c1s c1a c1p c2}

    variable checked {}
}

# --------------------------------------------------------------------------
# Description
# --------------------------------------------------------------------------

proc incphase::load::check {nodes kinds elements} {
    if {[llength $nodes] % 3 != 0} {
        error "load description: garbled node list"
    }
    set roles {}
    foreach {node role text} $nodes {
        if {$role ni {port inner tuning ground}} {
            error "load description: node $node has an unknown role '$role'"
        }
        dict set roles $node $role
    }
    foreach role {port ground} {
        if {[llength [lsearch -all [dict values $roles] $role]] != 1} {
            error "load description: there must be exactly one $role node"
        }
    }
    if {[llength $elements] % 5 != 0} {
        error "load description: garbled element list"
    }
    set result {}
    set names {}
    foreach {name kind cell connections role} $elements {
        set where "load description, element $name"
        if {$name in $names} {
            error "$where: named twice"
        }
        lappend names $name
        if {![dict exists $kinds $kind]} {
            error "$where: unknown kind '$kind'"
        }
        set pins [dict get $kinds $kind pins]
        if {[llength $connections] % 2 != 0 || [dict keys $connections] ne $pins} {
            error "$where: pins '[dict keys $connections]', not the $kind pins '$pins'"
        }
        dict for {pin node} $connections {
            if {![dict exists $roles $node]} {
                error "$where: pin $pin on unknown node '$node'"
            }
        }
        if {$role ni {rf bypass dc}} {
            error "$where: unknown role '$role'"
        }
        if {$role eq "bypass" && [llength $pins] != 2} {
            error "$where: a bypass needs two pins"
        }
        if {($kind in {imos dsb spiral}) != ($cell ne "-")} {
            error "$where: cell '$cell' does not suit a $kind"
        }
        lappend result [dict create name $name key [string tolower $name] kind $kind cell $cell \
            nodes $connections role $role]
    }
    return $result
}

# The checked elements, each a dict of name, key, kind, cell, nodes (pin
# to node) and role
proc incphase::load::description {} {
    variable nodes
    variable kinds
    variable elements
    variable checked
    set source [list $nodes $kinds $elements]
    if {[lindex $checked 0] ne $source} {
        set checked [list $source [check $nodes $kinds $elements]]
    }
    lindex $checked 1
}

proc incphase::load::node_names {wanted} {
    variable nodes
    description
    lmap {node role text} $nodes {expr {$role eq $wanted ? $node : [continue]}}
}

# Pins of the load cell
proc incphase::load::cell_pins {} {
    variable nodes
    description
    lmap {node role text} $nodes {expr {$role eq "inner" ? [continue] : $node}}
}

# Lumped parts of one element on its nodes: {name kind first second key}
proc incphase::load::parts {element} {
    variable kinds
    set connections [dict get $element nodes]
    lmap part [dict get $kinds [dict get $element kind] parts] {
        lassign $part suffix kind first second
        list [dict get $element name]$suffix $kind [dict get $connections $first] \
            [dict get $connections $second] [dict get $element key]$suffix
    }
}

# Each node joined by a bypass element, to the node it is joined to
proc incphase::load::shorted {} {
    set map [dict create]
    foreach element [description] {
        if {[dict get $element role] eq "bypass"} {
            lassign [dict values [dict get $element nodes]] first second
            dict set map $first $second
        }
    }
    return $map
}

proc incphase::load::follow {map node} {
    for {set step 0} {[dict exists $map $node]} {incr step} {
        if {$step > [dict size $map]} {
            error "load description: the bypass elements form a loop at $node"
        }
        set node [dict get $map $node]
    }
    return $node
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

# Lossless network of one state, a dict of amounts by value key (l1 and
# l2 in H, c1s, c1a, c1p and c2 in F). Returns its parts {name kind first
# second amount key} on node names, with every bypass shorted and the
# tuning feed left out.
proc incphase::load::ideal_network {state} {
    set map [shorted]
    set result {}
    foreach element [description] {
        if {[dict get $element role] ne "rf"} {
            continue
        }
        foreach part [parts $element] {
            lassign $part name kind first second key
            if {![dict exists $state $key]} {
                error "load state has no value $key"
            }
            set kind [expr {$kind eq "RC" ? "C" : $kind}]
            lappend result [list $name $kind [follow $map $first] [follow $map $second] \
                [dict get $state $key] $key]
        }
    }
    return $result
}

# Arguments of closed_form after the frequency, from the lossless network
# of a state. The closed form must cover every part of the network.
proc incphase::load::closed_inputs {state} {
    variable closed_arguments
    set amounts [dict create]
    foreach part [ideal_network $state] {
        lassign $part name kind first second amount key
        if {$key ni $closed_arguments} {
            error "the closed form has no term for $name of the load's description"
        }
        dict set amounts $key $amount
    }
    lmap key $closed_arguments {
        if {![dict exists $amounts $key]} {
            error "the load's description has no part $key for the closed form"
        }
        dict get $amounts $key
    }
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

# Element values of one load in one state, by value key. c1 is an IMOS
# row of the table and c2 a D=S=B row; each value is {C R}, or
# {L R {Cox Rsi Csi Cab}} for a spiral with its substrate branch at each
# pin and Cab between its pins.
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

# Node numbers of the lossy network: ground 0, the port 1, then every
# other node that an RF part touches, in the order of the node list
proc incphase::load::numbers {} {
    variable nodes
    set used {}
    foreach element [description] {
        if {[dict get $element role] ne "dc"} {
            lappend used {*}[dict values [dict get $element nodes]]
        }
    }
    set result [dict create [node_names ground] 0 [node_names port] 1]
    foreach {node role text} $nodes {
        if {$node in $used && ![dict exists $result $node]} {
            dict set result $node [dict size $result]
        }
    }
    return $result
}

# The lossy load as a network for the nodal solver, the port on node 1.
# A spiral adds its substrate branch at each pin and Cab between them.
proc incphase::load::netlist {values} {
    set numbers [numbers]
    set result {}
    foreach element [description] {
        if {[dict get $element role] eq "dc"} {
            continue
        }
        foreach part [parts $element] {
            lassign $part name kind first second key
            if {![dict exists $values $key]} {
                error "load values have no $key"
            }
            lassign [dict get $values $key] amount loss branch
            set first [dict get $numbers $first]
            set second [dict get $numbers $second]
            lappend result [list $kind $first $second $amount $loss]
            if {$kind ne "L"} {
                continue
            }
            if {[llength $branch] >= 3} {
                lappend result [list SUB $first 0 [lrange $branch 0 2]] [list SUB $second 0 [lrange $branch 0 2]]
            }
            set cab [lindex $branch 3]
            if {$cab ne "" && $cab > 0} {
                lappend result [list C $first $second $cab 0.0]
            }
        }
    }
    return $result
}

# Load impedance by the nodal solve of the network. The search takes the
# reflection from sizer::gamma, which is held to this in the tests.
proc incphase::load::impedance {values freq} {
    incphase::network::impedance [netlist $values] 1 $freq
}

# --------------------------------------------------------------------------
# ngspice deck of ideal loads
# --------------------------------------------------------------------------
# One lossless network per state, each fed by a 1 A AC current into its
# port, so that V(p) is ZL. A shunt of 0 F is left out. The control
# script prints one line 'Z index re im' per state.

proc incphase::load::ideal_deck {path freq states} {
    set ground [node_names ground]
    set port [string tolower [node_names port]]
    set node [list apply {{ground name index} {
        expr {$name eq $ground ? 0 : "[string tolower $name]$index"}
    }} $ground]
    set lines [list "* [file tail $path]   Ideal reflective loads, one per state" \
        "* Written by incphase::load::ideal_deck." ""]
    set index 0
    foreach state $states {
        lappend lines "I$index  0 $port$index  dc 0  ac 1"
        foreach part [ideal_network $state] {
            lassign $part name kind first second amount
            if {$kind eq "C" && $amount == 0} {
                continue
            }
            if {![string match -nocase $kind* $name]} {
                set name $kind$name
            }
            lappend lines "$name$index  [{*}$node $first $index] [{*}$node $second $index]  $amount"
        }
        incr index
    }
    set indexes {}
    for {set number 0} {$number < $index} {incr number} {
        lappend indexes $number
    }
    lappend lines "" ".control" "ac lin 1 $freq $freq" "foreach k $indexes" \
        "  let zr = real(v($port\$k))" "  let zi = imag(v($port\$k))" "  echo \"Z \$k \$&zr \$&zi\"" \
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
