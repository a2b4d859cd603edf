# ==========================================================================
# writers.tcl   Sizes reader and netlist writers
# ==========================================================================

namespace eval incphase::writers {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Keys of the sizes file and their kinds
    variable keys {
        spec                          path
        f0_hz                         positive
        z0_ohm                        positive
        c1_fingers                    count
        c1_w_um                       positive
        c1_l_um                       positive
        c2_fingers                    count
        c2_w_um                       positive
        c2_l_um                       positive
        l1_h                          positive
        l2_h                          positive
        cbyp_f                        positive
        cbyp_w_um                     positive
        cbyp_l_um                     positive
        rfeed_ohm                     positive
        rfeed_w_um                    positive
        rfeed_l_um                    positive
        hybrid_form                   form
        hybrid_scale                  positive
        wiring_f                      nonnegative
        mim_r_ohm                     nonnegative
    }
    variable optional {
        settle_ns                     positive
        hybrid_cport_w_um             positive
        hybrid_cport_l_um             positive
        hybrid_cthrough_w_um          positive
        hybrid_cthrough_l_um          positive
        hybrid_bleed_w_um             positive
        hybrid_bleed_l_um             positive
    }

    # Drawing limits of the kit's cells (um) and the layout grid. The
    # largest cap_cmim is rule MIM.g of the kit's DRC deck (um2).
    variable grid        0.005
    variable cmim_min    2.0
    variable cmim_max    30.0
    variable cmim_area   5625.0
    variable rppd_width  0.5
    variable rppd_min    0.5

    # Cbyp is a strip of this width (um) so that it fits beside the
    # spiral pins
    variable cbyp_width  8.0

    # Drawn Cbyp and Rfeed against the sized values
    variable drawn_tolerance 0.01

    variable pi 3.14159265358979
}

# --------------------------------------------------------------------------
# Sizes file
# --------------------------------------------------------------------------

proc incphase::writers::check_value {path key kind value} {
    set where "sizes file '$path', key $key"
    switch -- $kind {
        path {
            if {[llength $value] != 1 || $value eq ""} {
                error "$where: garbled path '$value'"
            }
        }
        form {
            if {$value ni {lp1 lp2 hp1 hp2}} {
                error "$where: garbled hybrid form '$value' (lp1, lp2, hp1 or hp2)"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "$where: garbled value '$value', not a whole number of at least 1"
            }
        }
        positive - nonnegative {
            if {![string is double -strict $value]} {
                error "$where: garbled value '$value', not a number"
            }
            if {$kind eq "positive" && $value <= 0} {
                error "$where: $value must be positive"
            }
            if {$kind eq "nonnegative" && $value < 0} {
                error "$where: $value must not be negative"
            }
        }
    }
}

# Hybrid element keys: the unit in each name follows the element kind of
# the form (a low-pass arm is a spiral, a high-pass arm a capacitor), and
# a one-section form has no middle nodes and writes 0 for them.
proc incphase::writers::hybrid_keys {form} {
    lassign [incphase::hybrid::parse_form $form] kind sections
    set middle [expr {$sections == 2 ? "positive" : "nonnegative"}]
    set series [expr {$kind eq "lp" ? "h" : "f"}]
    set shunt [expr {$kind eq "lp" ? "f" : "h"}]
    list \
        hybrid_series_through_$series       positive \
        hybrid_series_cross_$series         positive \
        hybrid_shunt_port_$shunt            positive \
        hybrid_shunt_middle_through_$shunt  $middle \
        hybrid_shunt_middle_cross_$shunt    $middle
}

# Spirals of a form by their cell name suffix, and the keys of each
proc incphase::writers::spiral_names {form} {
    lassign [incphase::hybrid::parse_form $form] kind sections
    if {$kind eq "lp"} {
        return {l1 l2 hs hp}
    }
    expr {$sections == 2 ? {l1 l2 hn hmt hmc} : {l1 l2 hn}}
}

proc incphase::writers::spiral_keys {form} {
    set result {}
    foreach name [spiral_names $form] {
        lappend result \
            spiral_${name}_l_h   positive \
            spiral_${name}_w_um  positive \
            spiral_${name}_s_um  positive \
            spiral_${name}_d_um  positive \
            spiral_${name}_turns count \
            spiral_${name}_lead_um positive \
            spiral_${name}_cox_f positive \
            spiral_${name}_rsi_ohm positive \
            spiral_${name}_csi_f positive \
            spiral_${name}_cab_f nonnegative
    }
    return $result
}

proc incphase::writers::read_sizes {path} {
    variable keys
    variable optional
    set values [incphase::limits::read_array $path sizes "sizes file"]

    set sizes [dict create]
    if {[dict exists $values hybrid_form]} {
        check_value $path hybrid_form form [dict get $values hybrid_form]
        set form [dict get $values hybrid_form]
        set required [concat $keys [hybrid_keys $form] [spiral_keys $form]]
    } else {
        set required $keys
    }
    foreach {key kind} $required {
        if {![dict exists $values $key]} {
            error "sizes file '$path' has no key $key"
        }
        check_value $path $key $kind [dict get $values $key]
        dict set sizes $key [dict get $values $key]
    }
    foreach {key kind} $optional {
        if {[dict exists $values $key]} {
            check_value $path $key $kind [dict get $values $key]
            dict set sizes $key [dict get $values $key]
        }
    }
    foreach key [lsort [dict keys $values]] {
        if {![dict exists $required $key] && ![dict exists $optional $key]} {
            error "sizes file '$path' has an unknown key $key"
        }
    }
    return $sizes
}

# --------------------------------------------------------------------------
# Kit terms
# --------------------------------------------------------------------------
# Read from the kit's ngspice models, so that a changed kit changes the
# sizes rather than leaving them silently off.

proc incphase::writers::kit_file {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $name]
    if {![file readable $path]} {
        error "the kit's model file '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list $path $text
}

# One .param of one .LIB section of a corner file
proc incphase::writers::corner_param {file section name} {
    lassign [kit_file $file] path text
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.LIB\s+(\S+)\s*$} $line -> label]} {
            set inside [expr {$label eq $section}]
        } elseif {[regexp -nocase {^\s*\.ENDL} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "kit file '$path', section $section: $name is '$value', not a number"
            }
            return $value
        }
    }
    error "kit file '$path' has no $name in section $section"
}

# cap_cmim: C = CJ w l + CJSW 2 (w + l) with w and l in um, because the
# subcircuit hands w/1e-6 and l/1e-6 to cmim_core. CJ is cap_carea of the
# cap corner and CJSW is fixed in the model card.
proc incphase::writers::cmim_terms {} {
    lassign [kit_file capacitors_mod.lib] path text
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $text -> card]} {
        error "kit file '$path' has no cmim_core model"
    }
    if {![regexp -nocase {\yCJ\s*=\s*cap_carea\y} $card]
            || ![regexp -nocase {\yCJSW\s*=\s*(\S+)} $card -> perimeter]
            || ![string is double -strict $perimeter]} {
        error "kit file '$path': cmim_core is not CJ=cap_carea with a numeric CJSW"
    }
    if {![regexp -nocase {cmim_core\s+l=l/sf\s+w=w/sf} $text]} {
        error "kit file '$path': cap_cmim no longer hands l/sf and w/sf to cmim_core"
    }
    dict create area [corner_param cornerCAP.lib cap_typ cap_carea] perimeter $perimeter
}

# rppd: R = rsh l / (w + dw) + 2 rzspec / w, where dw is the subcircuit's
# width offset plus the model's xw and rzspec / w is the resistance of one
# end. At small bias ngspice gives this within 0.01 %, although the model
# card also holds a depletion factor.
proc incphase::writers::rppd_terms {} {
    lassign [kit_file resistors_mod.lib] path text
    if {![regexp {\.subckt\s+rppd\s(.*?)\.ends\s+rppd} $text -> body]} {
        error "kit file '$path' has no rppd subcircuit"
    }
    set found [expr {[regexp {\+\s*weff\s*=\s*w\s*\+\s*(\S+)} $body -> offset]
        && [regexp {\+\s*rzspec\s*=\s*(\S+)} $body -> end]
        && [regexp {\+\s*rz\s*=\s*rzspec/w\y} $body]
        && [regexp {\+\s*postsim\s*=\s*0\y} $body]
        && [regexp {\+\s*xw\s*=\s*(\S+)} $body -> xw]
        && [regexp {\+\s*rsh\s*=\s*rsh_rppd\s} $body]}]
    if {!$found || ![string is double -strict $offset] || ![string is double -strict $end]
            || ![string is double -strict $xw]} {
        error "kit file '$path': rppd is not of the form weff = w + dw, rz = rzspec/w, xw, rsh = rsh_rppd"
    }
    dict create sheet [corner_param cornerRES.lib res_typ rsh_rppd] \
        end $end width_offset [expr {$offset * 1e6 + $xw}]
}

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

proc incphase::writers::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

proc incphase::writers::cmim_value {terms width length} {
    expr {[dict get $terms area] * $width * $length
        + [dict get $terms perimeter] * 2 * ($width + $length)}
}

# Square cap_cmim of capacitance farads: {w l} in um
proc incphase::writers::cmim_size {terms farads} {
    variable cmim_min
    variable cmim_max
    set area [dict get $terms area]
    set perimeter [dict get $terms perimeter]
    set side [snap [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $area * $farads))
        / (2 * $area)}]]
    if {$side < $cmim_min || $side > $cmim_max} {
        error [format "cap_cmim of %.4g F needs a side of %.3f um, outside %g to %g um" \
            $farads $side $cmim_min $cmim_max]
    }
    list $side $side
}

# cap_cmim of capacitance farads at a given width: {w l} in um
proc incphase::writers::cmim_strip {terms farads width} {
    variable cmim_min
    variable cmim_area
    set area [dict get $terms area]
    set perimeter [dict get $terms perimeter]
    set length [snap [expr {($farads - 2 * $perimeter * $width) / ($area * $width + 2 * $perimeter)}]]
    if {$length < $cmim_min || $width < $cmim_min} {
        error [format "cap_cmim of %.4g F at w = %g um needs l = %.3f um, under the %g um minimum" \
            $farads $width $length $cmim_min]
    }
    if {$width * $length > $cmim_area} {
        error [format "cap_cmim of %.4g F at w = %g um needs l = %.3f um, over the %g um2 of one MIM" \
            $farads $width $length $cmim_area]
    }
    list $width $length
}

proc incphase::writers::rppd_value {terms width length} {
    expr {[dict get $terms sheet] * $length / ($width + [dict get $terms width_offset])
        + 2 * [dict get $terms end] / ($width * 1e-6)}
}

# rppd of ohms at the kit's smallest width: {w l} in um
proc incphase::writers::rppd_size {terms ohms} {
    variable rppd_width
    variable rppd_min
    set ends [expr {2 * [dict get $terms end] / ($rppd_width * 1e-6)}]
    set length [snap [expr {($ohms - $ends) * ($rppd_width + [dict get $terms width_offset])
        / [dict get $terms sheet]}]]
    if {$length < $rppd_min} {
        error [format "rppd of %g ohm needs a length of %.3f um at w = %g um, under the %g um minimum" \
            $ohms $length $rppd_width $rppd_min]
    }
    list $rppd_width $length
}

# One finger of the lv nmos as the table's decks state it: RF model and
# the finger's share of the array's diffusion
proc incphase::writers::finger {fingers width length} {
    variable root
    set grid [incphase::characterise::load_grid [file join $root characterise grid.tcl]]
    lassign [incphase::characterise::finger_diffusion $fingers $width \
        [dict get $grid z1_um] [dict get $grid z2_um]] as ad ps pd
    format "sg13_lv_nmos w=%gu l=%gu ng=1 rfmode=1 as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
        $width $length $as $ad $ps $pd
}

# Drawn sizes of Cbyp and Rfeed for the sizes file
proc incphase::writers::drawn_keys {cbyp_f rfeed_ohm} {
    variable cbyp_width
    lassign [cmim_strip [cmim_terms] $cbyp_f $cbyp_width] cbyp_w cbyp_l
    lassign [rppd_size [rppd_terms] $rfeed_ohm] rfeed_w rfeed_l
    list cbyp_w_um [format %.3f $cbyp_w] cbyp_l_um [format %.3f $cbyp_l] \
        rfeed_w_um [format %.3f $rfeed_w] rfeed_l_um [format %.3f $rfeed_l]
}

# Drawn Cbyp and Rfeed of the sizes with their values at the typical
# corner: {w l farads} and {w l ohms}. Each must be within the tolerance
# of its sized value, so that netlists, schematics and layout, which all
# take the drawn sizes, stay with the value that the sizer used.
proc incphase::writers::drawn_passives {sizes} {
    variable drawn_tolerance
    set cbyp [list [dict get $sizes cbyp_w_um] [dict get $sizes cbyp_l_um]]
    set rfeed [list [dict get $sizes rfeed_w_um] [dict get $sizes rfeed_l_um]]
    lappend cbyp [cmim_value [cmim_terms] {*}$cbyp]
    lappend rfeed [rppd_value [rppd_terms] {*}$rfeed]
    foreach {name drawn key unit} [list Cbyp [lindex $cbyp 2] cbyp_f F Rfeed [lindex $rfeed 2] rfeed_ohm ohm] {
        set sized [dict get $sizes $key]
        if {abs($drawn / $sized - 1) > $drawn_tolerance} {
            error [format "drawn %s of %.4g %s is %+.2f %% off the sized %g %s, more than %g %%" \
                $name $drawn $unit [expr {($drawn / $sized - 1) * 100}] $sized $unit [expr {$drawn_tolerance * 100}]]
        }
    }
    list $cbyp $rfeed
}

# --------------------------------------------------------------------------
# Hybrid values
# --------------------------------------------------------------------------

proc incphase::writers::hybrid_values {sizes} {
    set form [dict get $sizes hybrid_form]
    lassign [incphase::hybrid::parse_form $form] kind sections
    set values [dict create form $form]
    foreach {key class} [hybrid_keys $form] {
        regexp {^hybrid_(.*)_[hf]$} $key -> name
        dict set values $name [dict get $sizes $key]
    }
    if {$sections == 1} {
        dict unset values shunt_middle_through
        dict unset values shunt_middle_cross
    }
    return $values
}

# Drawn node capacitors and bleed of a one-section low-pass hybrid: each
# port's cap_cmim as a square, THROUGH's less the bleed's capacitance, and
# the bleed's rppd
proc incphase::writers::hybrid_drawn_keys {values} {
    set bleed $incphase::hybrid::bleed
    set cmim [cmim_terms]
    set port [dict get $values shunt_port]
    lassign [cmim_size $cmim $port] port_w port_l
    lassign [cmim_size $cmim [expr {$port - [dict get $bleed c_f]}]] through_w through_l
    lassign [rppd_size [rppd_terms] [dict get $bleed ohm]] bleed_w bleed_l
    list hybrid_cport_w_um [format %.3f $port_w] hybrid_cport_l_um [format %.3f $port_l] \
        hybrid_cthrough_w_um [format %.3f $through_w] hybrid_cthrough_l_um [format %.3f $through_l] \
        hybrid_bleed_w_um [format %.3f $bleed_w] hybrid_bleed_l_um [format %.3f $bleed_l]
}

# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

proc incphase::writers::header {comment name description sizes} {
    set rule [string repeat = 74]
    list "$comment $rule" "$comment $name   $description" "$comment $rule" \
        "$comment Generated by incphase::writers::write_all from the sizes for [dict get $sizes spec]." \
        "$comment Do not edit."
}

proc incphase::writers::write_file {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# --------------------------------------------------------------------------
# Reflective load
# --------------------------------------------------------------------------
# Every form below is written from the load's description in load.tcl.

namespace eval incphase::writers {
    variable kind_names {
        imos    {IMOS varactor}
        dsb     {D=S=B varactor}
        spiral  spiral
        cmim    {MIM capacitor}
        rppd    {poly resistor}
    }
}

proc incphase::writers::passive_comments {sizes} {
    set cmim [cmim_terms]
    set rppd [rppd_terms]
    lassign [drawn_passives $sizes] cbyp rfeed
    list \
        [format "* Cbyp   cap_cmim w = %.3f um, l = %.3f um, C = %g fF/um2 w l + %g fF/um 2 (w + l) = %.2f fF (cap_typ)" \
            {*}[lrange $cbyp 0 1] [expr {[dict get $cmim area] * 1e15}] [expr {[dict get $cmim perimeter] * 1e15}] \
            [expr {[lindex $cbyp 2] * 1e15}]] \
        [format "* Rfeed  rppd w = %.3f um, l = %.3f um, R = %g ohm l / (w + %g um) + 2 (%g ohm um) / w = %.1f ohm (res_typ)" \
            {*}[lrange $rfeed 0 1] [dict get $rppd sheet] [dict get $rppd width_offset] \
            [expr {[dict get $rppd end] * 1e6}] [lindex $rfeed 2]]
}

# Instance lines of one element. A varactor array is a call of its array
# cell in the cell form, and its fingers stated as in the varactor
# table's decks in the pre-layout form.
proc incphase::writers::element_lines {sizes element form} {
    set instance X[string toupper [dict get $element name]]
    set key [dict get $element key]
    set connections [dict get $element nodes]
    set nodes [dict values $connections]
    switch -- [dict get $element kind] {
        imos - dsb {
            if {$form eq "cell"} {
                return [list "$instance $nodes [dict get $element cell]"]
            }
            set fingers [dict get $sizes ${key}_fingers]
            set device [finger $fingers [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_l_um]]
            set terminals [lmap pin [dict get $incphase::load::kinds [dict get $element kind] finger] {
                dict get $connections $pin
            }]
            set lines {}
            for {set index 1} {$index <= $fingers} {incr index} {
                lappend lines "${instance}_$index $terminals $device"
            }
            return $lines
        }
        spiral {
            if {$form ne "cell"} {
                return [list "$instance $nodes [dict get $element cell]"]
            }

            # The kit's LVS form, with the substrate on the load's ground,
            # because the load's layout holds the spiral as that device
            set spiral [string range [dict get $element cell] [string length rtps_] end]
            set device [string toupper [dict get $element name]]
            return [list [format "%s %s %s inductor2 w=%gu s=%gu d=%gu nr_r=%d" $device $nodes \
                [incphase::load::node_names ground] [dict get $sizes ${spiral}_w_um] [dict get $sizes ${spiral}_s_um] \
                [dict get $sizes ${spiral}_d_um] [dict get $sizes ${spiral}_turns]]]
        }
        cmim {
            return [list [format "%s %s cap_cmim w=%.3fu l=%.3fu" $instance $nodes \
                [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_l_um]]]
        }
        rppd {
            return [list [format "%s %s rppd w=%.3fu l=%.3fu" $instance $nodes \
                [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_l_um]]]
        }
    }
}

# Pre-layout subcircuit of the load, flat down to the kit's devices
proc incphase::writers::load_lines {sizes} {
    variable kind_names
    set lines [header * rtps_load.spice "Reflective load of the phase shifter" $sizes]
    lappend lines \
        "*" \
        "* VSS is the RF ground and the p substrate, which is the bulk of every" \
        "* lv nmos and of rppd. Each varactor finger is one sg13_lv_nmos stated as" \
        "* in the varactor table's decks (RF model, the finger's share of the" \
        "* array's diffusion). The spirals are defined outside this cell." \
        "*" \
        {*}[passive_comments $sizes] \
        "" \
        ".subckt rtps_load [incphase::load::cell_pins]"
    foreach element [incphase::load::description] {
        set kind [dict get $element kind]
        lappend lines "" [format "* %s, %s: %s on %s" [dict get $element name] [dict get $kind_names $kind] \
            [dict keys [dict get $element nodes]] [dict values [dict get $element nodes]]]
        lappend lines {*}[element_lines $sizes $element prelayout]
    }
    lappend lines ".ends rtps_load"
    return $lines
}

# Schematic of the load cell: the array and spiral cells are called, and
# their own files define them
proc incphase::writers::load_cell_lines {sizes} {
    set lines [header * rtps_load.spice "Reflective load cell" $sizes]
    lappend lines \
        "*" \
        "* The varactor arrays are cells of their own. The spirals are cells too," \
        "* but the kit's LVS sees each as an inductor2 on the substrate, so they" \
        "* are written in that form. Cbyp and Rfeed are drawn in this cell. VSS" \
        "* is the RF ground and the p substrate." \
        "*" \
        {*}[passive_comments $sizes] \
        "" \
        ".subckt rtps_load [incphase::load::cell_pins]"
    foreach element [incphase::load::description] {
        lappend lines {*}[element_lines $sizes $element cell]
    }
    lappend lines ".ends rtps_load"
    return $lines
}

# Schematic of the hybrid cell of a one-section low-pass form, as
# layout/rtps_hybrid.tcl draws it: the spirals in the kit's LVS form, a
# cap_cmim from each port to VSS and the bleed on THROUGH
proc incphase::writers::hybrid_cell_lines {sizes} {
    set form [dict get $sizes hybrid_form]
    if {$form ne "lp1"} {
        error "the hybrid cell is drawn for form lp1, not $form"
    }
    foreach key {hybrid_cport_w_um hybrid_cthrough_w_um hybrid_bleed_w_um} {
        if {![dict exists $sizes $key]} {
            error "the sizes lack $key, which the hybrid cell is drawn with"
        }
    }
    set cmim [cmim_terms]
    set rppd [rppd_terms]
    set spiral [list apply {{sizes key} {
        format "inductor2 w=%gu s=%gu d=%gu nr_r=%d" [dict get $sizes spiral_${key}_w_um] \
            [dict get $sizes spiral_${key}_s_um] [dict get $sizes spiral_${key}_d_um] [dict get $sizes spiral_${key}_turns]
    }} $sizes]
    set port [list [dict get $sizes hybrid_cport_w_um] [dict get $sizes hybrid_cport_l_um]]
    set through [list [dict get $sizes hybrid_cthrough_w_um] [dict get $sizes hybrid_cthrough_l_um]]
    set bleed [list [dict get $sizes hybrid_bleed_w_um] [dict get $sizes hybrid_bleed_l_um]]
    set lines [header * rtps_hybrid.spice "Lumped quadrature hybrid cell" $sizes]
    lappend lines \
        "*" \
        "* Four spirals in the kit's LVS form, as in the load, each from the" \
        "* spiral cell of its arm. VSS is the RF ground and the p substrate." \
        "*" \
        [format "* CN     cap_cmim w = l = %.3f um, C = %.2f fF; CN2 %.3f um, %.2f fF (cap_typ)" \
            [lindex $port 0] [expr {[cmim_value $cmim {*}$port] * 1e15}] \
            [lindex $through 0] [expr {[cmim_value $cmim {*}$through] * 1e15}]] \
        [format "* Rbleed rppd w = %.3f um, l = %.3f um, R = %.1f ohm (res_typ)" {*}$bleed [rppd_value $rppd {*}$bleed]] \
        "" \
        ".subckt rtps_hybrid IN THROUGH COUPLED OUT VSS" \
        "L1 IN THROUGH VSS [{*}$spiral hs]" \
        "L2 THROUGH COUPLED VSS [{*}$spiral hp]" \
        "L3 COUPLED OUT VSS [{*}$spiral hs]" \
        "L4 OUT IN VSS [{*}$spiral hp]" \
        [format "XCN1 IN VSS cap_cmim w=%.3fu l=%.3fu" {*}$port] \
        [format "XCN2 THROUGH VSS cap_cmim w=%.3fu l=%.3fu" {*}$through] \
        [format "XCN3 COUPLED VSS cap_cmim w=%.3fu l=%.3fu" {*}$port] \
        [format "XCN4 OUT VSS cap_cmim w=%.3fu l=%.3fu" {*}$port] \
        [format "XRBLEED THROUGH VSS VSS rppd w=%.3fu l=%.3fu" {*}$bleed] \
        ".ends rtps_hybrid"
    return $lines
}

# Schematic of one varactor array cell: one sg13_lv_nmos per finger with
# the RF model, which made the varactor table, as signoff simulates it
proc incphase::writers::array_lines {sizes element} {
    variable kind_names
    set kind [dict get $element kind]
    set cell [dict get $element cell]
    set key [dict get $element key]
    set pins [dict get $incphase::load::kinds $kind pins]
    set finger [dict get $incphase::load::kinds $kind finger]
    set lines [header * $cell.spice "[dict get $kind_names $kind] [dict get $element name] of the load" $sizes]
    lappend lines \
        "*" \
        "* One sg13_lv_nmos per finger, as drawn, with the kit's RF model." \
        "" \
        ".subckt $cell $pins"
    for {set index 1} {$index <= [dict get $sizes ${key}_fingers]} {incr index} {
        lappend lines [format "XM%d %s sg13_lv_nmos w=%gu l=%gu rfmode=1" $index $finger \
            [dict get $sizes ${key}_w_um] [dict get $sizes ${key}_l_um]]
    }
    lappend lines ".ends $cell"
    return $lines
}

# Elements of the load that are varactor arrays
proc incphase::writers::arrays {} {
    lmap element [incphase::load::description] {
        expr {[dict get $element kind] in {imos dsb} ? $element : [continue]}
    }
}

# --------------------------------------------------------------------------
# Phase shifter
# --------------------------------------------------------------------------
# Hybrid nodes: 1 IN, 2 THROUGH, 3 COUPLED, 4 OUT, and for two sections
# the middle nodes N5 (1-2), N6 (4-3), N7 (1-4) and N8 (2-3).

proc incphase::writers::rtps_lines {sizes} {
    set bleed $incphase::hybrid::bleed
    set cmim [cmim_terms]
    set values [hybrid_values $sizes]
    lassign [incphase::hybrid::parse_form [dict get $values form]] kind sections
    set names {1 IN 2 THROUGH 3 COUPLED 4 OUT 5 N5 6 N6 7 N7 8 N8}
    set capacitor [list apply {{terms farads} {
        format "cap_cmim w=%.3fu l=%.3fu" {*}[incphase::writers::cmim_size $terms $farads]
    }} $cmim]

    set lines [header * rtps.spice "Reflective-type phase shifter" $sizes]
    lappend lines \
        "*" \
        "* For the pre-layout deck with its own spirals (prelayout_spirals.spice)." \
        [format "* The hybrid's values allow for the %.2f fF of wiring per node that" \
            [expr {[dict get $sizes wiring_f] * 1e15}]] \
        "* those spirals hold. The signed-off spiral cells hold no wiring, so on" \
        "* the signed-off cells the phase shifter is the drawn hybrid rtps_hybrid" \
        "* (form lp1 only), which carries its wiring, with two rtps_load." \
        "*" \
        "* Lumped hybrid, form [dict get $values form], input IN (port 1), through and" \
        "* coupled ports loaded by rtps_load, output OUT (isolated port 4)." \
        "* VSS is the RF ground and the p substrate." \
        "" \
        ".subckt rtps IN OUT VTUNE VSS"

    lappend lines "" "* Arms"
    set count 0
    foreach {arm first second middle} {through 1 2 5 through 4 3 6 cross 1 4 7 cross 2 3 8} {
        set ends [list [list $first $second]]
        if {$sections == 2} {
            set ends [list [list $first $middle] [list $middle $second]]
        }
        foreach pair $ends {
            lassign $pair a b
            incr count
            set nodes "[dict get $names $a] [dict get $names $b]"
            if {$kind eq "lp"} {
                set spiral [expr {$arm eq "through" ? "rtps_spiral_hs" : "rtps_spiral_hp"}]
                lappend lines "XLS$count $nodes $spiral"
            } else {
                lappend lines "XCS$count $nodes [{*}$capacitor [dict get $values series_$arm]]"
            }
        }
    }

    lappend lines "" "* Node shunts"
    set shunts {1 port 2 port 3 port 4 port}
    if {$sections == 2} {
        lappend shunts 5 middle_through 6 middle_through 7 middle_cross 8 middle_cross
    }
    foreach {node place} $shunts {
        set name [dict get $names $node]
        if {$kind eq "lp"} {
            set value [dict get $values shunt_$place]
            if {$node == 2} {
                set value [expr {$value - [dict get $bleed c_f]}]
            }
            lappend lines "XCN$node $name VSS [{*}$capacitor $value]"
        } else {
            set spiral [dict get {port rtps_spiral_hn middle_through rtps_spiral_hmt
                middle_cross rtps_spiral_hmc} $place]
            lappend lines "XLN$node $name VSS $spiral"
        }
    }

    lappend lines "" "* Loads" \
        "XLOAD2 THROUGH VTUNE VSS rtps_load" \
        "XLOAD3 COUPLED VTUNE VSS rtps_load"

    if {$kind eq "lp"} {
        set rppd [rppd_terms]
        lassign [rppd_size $rppd [dict get $bleed ohm]] width length
        lappend lines "" \
            "* DC bleed" \
            "* The low-pass hybrid has no DC path to ground of its own. With ports that" \
            "* carry no DC this holds the drain and source of C1 at 0 V, so that C1 sees" \
            [format "* VGS = VTUNE. The rppd of %.0f kohm also puts %.2f fF on THROUGH, which" \
                [expr {[dict get $bleed ohm] / 1e3}] [expr {[dict get $bleed c_f] * 1e15}]] \
            "* XCN2 leaves out, so that THROUGH carries what the other ports carry." \
            [format "XRBLEED THROUGH VSS VSS rppd w=%.3fu l=%.3fu" $width $length]
    }
    lappend lines ".ends rtps"
    return $lines
}

# --------------------------------------------------------------------------
# Spirals of the pre-layout deck
# --------------------------------------------------------------------------
# Each spiral is a call of the spiral model's inductor2 (models/spiral.lib)
# with its drawn geometry and leads, which gives L and R only. Beside it
# stand what the device rule writes from the layout: the substrate branch
# at each end (Cox in series with Rsi parallel Csi to ground) and Cab
# between the ends, from the spiral table. The hybrid spirals also carry
# the estimated wiring capacitance that the drawn node capacitors leave
# out: in the low-pass form half of wiring_f at each end (two spirals
# meet at every node), in the high-pass form all of it at the node end of
# each shunt spiral.

proc incphase::writers::spiral_lines {sizes} {
    set form [dict get $sizes hybrid_form]
    lassign [incphase::hybrid::parse_form $form] kind sections
    set wiring [dict get $sizes wiring_f]
    set half [expr {$wiring / 2.0}]

    set lines [header * prelayout_spirals.spice "Spirals of the pre-layout deck" $sizes]
    lappend lines \
        "*" \
        "* For the pre-layout deck only. The signed-off cells take the same spirals" \
        "* from their layout through the project's spiral extraction."
    foreach name [spiral_names $form] {
        set prefix spiral_$name
        if {$name in {l1 l2}} {
            set first 0.0
            set second 0.0
        } elseif {$kind eq "lp"} {
            set first $half
            set second $half
        } else {
            set first $wiring
            set second 0.0
        }
        lappend lines "" \
            [format "* L = %.4g pH" [expr {[dict get $sizes ${prefix}_l_h] * 1e12}]] \
            ".subckt rtps_spiral_$name a b" \
            [format "XL1 a b 0 inductor2 w=%gu s=%gu d=%gu nr_r=%d lead=%gu" [dict get $sizes ${prefix}_w_um] \
                [dict get $sizes ${prefix}_s_um] [dict get $sizes ${prefix}_d_um] [dict get $sizes ${prefix}_turns] \
                [dict get $sizes ${prefix}_lead_um]]

        # Substrate branches and coupling
        foreach end {a b} {
            set upper [string toupper $end]
            lappend lines \
                [format "COX$upper $end silicon_$end %.6g" [dict get $sizes ${prefix}_cox_f]] \
                [format "RSI$upper silicon_$end 0 %.6g" [dict get $sizes ${prefix}_rsi_ohm]] \
                [format "CSI$upper silicon_$end 0 %.6g" [dict get $sizes ${prefix}_csi_f]]
        }
        if {[dict get $sizes ${prefix}_cab_f] > 0} {
            lappend lines [format "CAB a b %.6g" [dict get $sizes ${prefix}_cab_f]]
        }

        # Wiring
        if {$first > 0} {
            lappend lines [format "CA a 0 %.6g" $first]
        }
        if {$second > 0} {
            lappend lines [format "CB b 0 %.6g" $second]
        }
        lappend lines ".ends rtps_spiral_$name"
    }
    return $lines
}

# --------------------------------------------------------------------------
# All files
# --------------------------------------------------------------------------

proc incphase::writers::write_all {sizes outdir} {
    set netlists [file join $outdir netlists]
    set cells [file join $outdir cells]
    set written [list [file join $netlists rtps_load.spice] [file join $netlists rtps.spice] \
        [file join $netlists prelayout_spirals.spice]]
    write_file [lindex $written 0] [load_lines $sizes]
    write_file [lindex $written 1] [rtps_lines $sizes]
    write_file [lindex $written 2] [spiral_lines $sizes]
    lappend written [file join $cells rtps_load.spice]
    write_file [lindex $written end] [load_cell_lines $sizes]
    foreach element [arrays] {
        lappend written [file join $cells [dict get $element cell].spice]
        write_file [lindex $written end] [array_lines $sizes $element]
    }
    if {[dict get $sizes hybrid_form] eq "lp1" && [dict exists $sizes hybrid_cport_w_um]} {
        lappend written [file join $cells rtps_hybrid.spice]
        write_file [lindex $written end] [hybrid_cell_lines $sizes]
    }
    return $written
}
