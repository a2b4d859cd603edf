# ==========================================================================
# writers.test   Sizes reader and written netlists
# ==========================================================================

source [file join [file dirname [info script]] common.tcl]

set example [file join $cases sizes_example.tcl]
set sizes [incphase::writers::read_sizes $example]

# The example with the one change of a case
proc example_with {name} {
    global example
    derived $example $name
}

# Device lines of a SPICE file: every line that is not blank, a comment,
# a continuation or a dot card
proc device_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lmap line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* + .}} {
            continue
        }
        set line
    }
}

proc written {name folder} {
    file join $folder netlists $name
}

# --------------------------------------------------------------------------
# Sizes file
# --------------------------------------------------------------------------

test sizes-example {the example sizes file reads with every key} -body {
    list [dict size $sizes] [dict get $sizes c1_fingers] [dict get $sizes hybrid_form]
} -result {66 32 lp2}

test sizes-missing {a sizes file without a key fails naming it} -body {
    incphase::writers::read_sizes [example_with writers_sizes_no_cbyp.tcl]
} -returnCodes error -match glob -result {*has no key cbyp_f}

test sizes-missing-drawn {a sizes file without a drawn size fails naming it} -body {
    incphase::writers::read_sizes [example_with writers_sizes_no_cbyp_length.tcl]
} -returnCodes error -match glob -result {*has no key cbyp_l_um}

test sizes-garbled {a garbled value fails naming its key} -body {
    incphase::writers::read_sizes [example_with writers_sizes_garbled.tcl]
} -returnCodes error -match glob -result {*key c1_w_um: garbled value '1.0u'*}

test sizes-unknown {an unknown key fails naming it} -body {
    incphase::writers::read_sizes [example_with writers_sizes_unknown_key.tcl]
} -returnCodes error -match glob -result {*unknown key c3_fingers}

test sizes-high-pass {a high-pass form names its arms in F and its shunts in H} -body {
    set values [incphase::writers::hybrid_values \
        [incphase::writers::read_sizes [example_with writers_sizes_hp2.tcl]]]
    list [dict get $values series_through] [dict get $values shunt_middle_cross]
} -result {1.0505e-13 1.339e-10}

test sizes-high-pass-wrong-unit {a high-pass form with low-pass key names fails} -body {
    incphase::writers::read_sizes [example_with writers_sizes_hp2_wrong_unit.tcl]
} -returnCodes error -match glob -result {*has no key hybrid_series_through_f}

test sizes-one-section {a one-section form may write 0 for its middle nodes} -body {
    set values [incphase::writers::hybrid_values \
        [incphase::writers::read_sizes [example_with writers_sizes_lp1.tcl]]]
    lsort [dict keys $values]
} -result {form series_cross series_through shunt_port}

test sizes-absent {a missing sizes file fails} -body {
    incphase::writers::read_sizes [file join $cases writers_no_such_file.tcl]
} -returnCodes error -match glob -result {sizes file '*' is missing}

# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

set folder [scratch writers_lp2]
incphase::writers::write_all $sizes $folder

test netlist-kit-only {the schematics hold only subcircuit calls and no m=} -body {
    set found {}
    foreach name {rtps.spice rtps_load.spice} {
        foreach line [device_lines [written $name $folder]] {
            if {![string match -nocase X* $line] || [regexp -nocase {\ym\s*=} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

test netlist-ideal-spirals {only the pre-layout spirals hold ideal elements} -body {
    lmap name {rtps.spice rtps_load.spice prelayout_spirals.spice} {
        llength [lsearch -all -inline -regexp [device_lines [written $name $folder]] {^[LlCcRr]}]
    }
} -result {0 0 32}

# The branches and Cab stand beside the model's inductor2, as the device
# rule writes them from the layout
test netlist-spiral-branch {each spiral has its lead, a substrate branch at each end and Cab} -body {
    set lines [device_lines [written prelayout_spirals.spice $folder]]
    set channel [open [written prelayout_spirals.spice $folder] r]
    set text [read $channel]
    close $channel
    regexp {\.subckt rtps_spiral_l1 a b\n(.*?)\.ends rtps_spiral_l1} $text -> body
    set prefix spiral_l1
    set wanted [list \
        [format "XL1 a b 0 inductor2 w=%gu s=%gu d=%gu nr_r=%d lead=%gu" [dict get $sizes ${prefix}_w_um] \
            [dict get $sizes ${prefix}_s_um] [dict get $sizes ${prefix}_d_um] [dict get $sizes ${prefix}_turns] \
            [dict get $sizes ${prefix}_lead_um]]]
    foreach end {a b} {
        set upper [string toupper $end]
        lappend wanted \
            "COX$upper $end silicon_$end [dict get $sizes ${prefix}_cox_f]" \
            "RSI$upper silicon_$end 0 [dict get $sizes ${prefix}_rsi_ohm]" \
            "CSI$upper silicon_$end 0 [dict get $sizes ${prefix}_csi_f]"
    }
    lappend wanted "CAB a b [dict get $sizes ${prefix}_cab_f]"
    list [lmap line $wanted {expr {$line in [split [string trim $body] \n]}}] \
        [llength [lsearch -all -regexp $lines {^CAB a b }]]
} -result {{1 1 1 1 1 1 1 1} 4}

test netlist-fingers {one sg13_lv_nmos per finger, gates on A and B} -body {
    set lines [device_lines [written rtps_load.spice $folder]]
    list [llength [lsearch -all -regexp $lines {^XC1_\d+ P A P VSS sg13_lv_nmos }]] \
        [llength [lsearch -all -regexp $lines {^XC2_\d+ VSS B VSS VSS sg13_lv_nmos }]] \
        [llength [lsearch -all $lines *sg13_lv_nmos*]]
} -result {32 32 64}

test netlist-calls {every call is a kit device or a written subcircuit} -body {
    set defined {sg13_lv_nmos cap_cmim rppd inductor2}
    set calls {}
    foreach name {rtps.spice rtps_load.spice prelayout_spirals.spice} {
        set channel [open [written $name $folder] r]
        set text [read $channel]
        close $channel
        lappend defined {*}[lmap {- cell} [regexp -all -inline -line {^\.subckt\s+(\S+)} $text] {set cell}]
        foreach line [device_lines [written $name $folder]] {
            if {[string match X* $line]} {
                set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
                lappend calls [lindex $words end]
            }
        }
    }
    lsort -unique [lmap call $calls {expr {$call in $defined ? [continue] : $call}}]
} -result {}

test netlist-hybrid-lp2 {the lp2 hybrid has its spirals, node capacitors, loads and bleed} -body {
    set lines [device_lines [written rtps.spice $folder]]
    list [llength [lsearch -all $lines *rtps_spiral_hs]] [llength [lsearch -all $lines *rtps_spiral_hp]] \
        [llength [lsearch -all $lines {XCN* cap_cmim *}]] \
        [lsearch -inline $lines XLOAD2*] [lsearch -inline $lines XLOAD3*] \
        [llength [lsearch -all $lines {XRBLEED THROUGH VSS VSS rppd *}]]
} -result {4 4 8 {XLOAD2 THROUGH VTUNE VSS rtps_load} {XLOAD3 COUPLED VTUNE VSS rtps_load} 1}

# Capacitance of a cap_cmim line of the written hybrid
proc line_farads {lines name} {
    set line [lsearch -inline $lines "$name *"]
    if {![regexp {cap_cmim w=([0-9.]+)u l=([0-9.]+)u} $line -> width length]} {
        error "no cap_cmim $name in the written hybrid"
    }
    incphase::writers::cmim_value [incphase::writers::cmim_terms] $width $length
}

test netlist-bleed-port {the through port's capacitor leaves out the bleed's capacitance} -body {
    set lines [device_lines [written rtps.spice $folder]]
    set through [line_farads $lines XCN2]
    set others [lmap name {XCN1 XCN3 XCN4} {line_farads $lines $name}]
    set bleed [dict get $incphase::hybrid::bleed c_f]
    list [lmap farads $others {expr {$farads == [lindex $others 0]}}] \
        [expr {abs([lindex $others 0] - $through - $bleed) < 0.1e-15}]
} -result {{1 1 1} 1}

test netlist-headers {every written file names its generator} -body {
    set files [glob -directory [file join $folder netlists] *.spice]
    set missing {}
    foreach path $files {
        set channel [open $path r]
        set text [read $channel 1000]
        close $channel
        if {![string match "*Generated by incphase::writers::write_all*" $text]} {
            lappend missing [file tail $path]
        }
    }
    list [llength $files] $missing
} -result {3 {}}

test netlist-hybrid-hp2 {the hp2 hybrid has shunt spirals, series capacitors and no bleed} -body {
    set other [scratch writers_hp2]
    incphase::writers::write_all [incphase::writers::read_sizes [example_with writers_sizes_hp2.tcl]] $other
    set lines [device_lines [written rtps.spice $other]]
    set ideal [llength [lsearch -all -inline -regexp $lines {^[LlCcRr]}]]
    list $ideal [llength [lsearch -all $lines {XCS* cap_cmim *}]] \
        [llength [lsearch -all $lines *rtps_spiral_hn]] [llength [lsearch -all $lines *rtps_spiral_hmt]] \
        [llength [lsearch -all $lines *rtps_spiral_hmc]] [llength [lsearch -all $lines *rppd*]]
} -result {0 8 4 2 2 0}

test netlist-hybrid-lp1 {the lp1 hybrid has one spiral per arm and no middle node} -body {
    set other [scratch writers_lp1]
    incphase::writers::write_all [incphase::writers::read_sizes [example_with writers_sizes_lp1.tcl]] $other
    set lines [device_lines [written rtps.spice $other]]
    list [llength [lsearch -all $lines {XLS*}]] [llength [lsearch -all $lines {XCN* cap_cmim *}]] \
        [llength [lsearch -all $lines {* N5 *}]]
} -result {4 4 0}

# --------------------------------------------------------------------------
# Kit device sizes
# --------------------------------------------------------------------------
# Hand values from the kit's models: cmim_core has CJ = 1.5 fF/um2 (cap_typ)
# and CJSW = 0.04 fF/um on w and l in um; rppd has 260 ohm/sq (res_typ),
# a width of w + 0.006 um + xw 0.006 um and 35e-6 ohm m / w at each end.

proc cmim_hand {width length} {
    expr {1.5e-15 * $width * $length + 0.04e-15 * 2 * ($width + $length)}
}

proc rppd_hand {width length} {
    expr {260.0 * $length / ($width + 0.012) + 2 * 35e-6 / ($width * 1e-6)}
}

test cmim-hand {cap_cmim sizes give back the asked capacitance within 1 %} -body {
    set terms [incphase::writers::cmim_terms]
    lmap farads {1e-12 44.27e-15 35.30e-15} {
        lassign [incphase::writers::cmim_size $terms $farads] width length
        expr {abs([cmim_hand $width $length] / $farads - 1) < 0.01}
    }
} -result {1 1 1}

test rppd-hand {rppd sizes give back the asked resistance within 1 %} -body {
    set terms [incphase::writers::rppd_terms]
    lmap ohms {3000 20000} {
        lassign [incphase::writers::rppd_size $terms $ohms] width length
        expr {abs([rppd_hand $width $length] / $ohms - 1) < 0.01}
    }
} -result {1 1}

test cmim-too-large {a capacitor past the largest cap_cmim fails} -body {
    incphase::writers::cmim_size [incphase::writers::cmim_terms] 5e-12
} -returnCodes error -match glob -result {cap_cmim of 5e-12 F needs a side of*}

test rppd-too-small {a resistance under the shortest rppd fails} -body {
    incphase::writers::rppd_size [incphase::writers::rppd_terms] 100
} -returnCodes error -match glob -result {rppd of 100 ohm needs a length of*}

# Cbyp of 1 pF is 8 um wide, and l = (C - 2 CJSW w) / (CJ w + 2 CJSW)
# = (1000 - 0.64) fF / 12.08 fF/um = 82.73 um; Rfeed of 3 kohm at 0.5 um
# is l = (3000 - 140) ohm 0.512 um / 260 ohm = 5.632 um
test drawn-keys {the drawn Cbyp and Rfeed of the sizes file} -body {
    incphase::writers::drawn_keys 1e-12 3000
} -result {cbyp_w_um 8.000 cbyp_l_um 82.730 rfeed_w_um 0.500 rfeed_l_um 5.630}

# The strip's least length is 2 um (30.96 fF) and its largest area the
# 5625 um2 of MIM.g (8.4833 pF)
test cmim-strip-limits {a strip just inside each limit is drawn and just past it fails} -body {
    set terms [incphase::writers::cmim_terms]
    lmap farads {30.96e-15 30.9e-15 8.48e-12 8.49e-12} {
        expr {[catch {incphase::writers::cmim_strip $terms $farads 10.0}] ? "fails" : "drawn"}
    }
} -result {drawn fails drawn fails}

test cmim-strip-short {a strip under the least length names the limit} -body {
    incphase::writers::cmim_strip [incphase::writers::cmim_terms] 30.9e-15 10.0
} -returnCodes error -result {cap_cmim of 3.09e-14 F at w = 10 um needs l = 1.995 um, under the 2 um minimum}

test cmim-strip-long {a strip over the largest MIM names the limit} -body {
    incphase::writers::cmim_strip [incphase::writers::cmim_terms] 8.49e-12 10.0
} -returnCodes error -result {cap_cmim of 8.49e-12 F at w = 10 um needs l = 562.945 um, over the 5625 um2 of one MIM}

test drawn-example {the example's drawn Cbyp and Rfeed are within 1 % of its sized values} -body {
    lassign [incphase::writers::drawn_passives $sizes] cbyp rfeed
    list [format %.2f [expr {[lindex $cbyp 2] * 1e15}]] [format %.1f [lindex $rfeed 2]]
} -result {1000.02 2999.0}

foreach {case name sign} {
    cbyp_long   Cbyp  +1.10
    cbyp_short  Cbyp  -1.10
    rfeed_long  Rfeed +1.15
    rfeed_short Rfeed -1.13
} {
    test drawn-$case "a drawn $name $sign % off its sized value fails" -body {
        incphase::writers::drawn_passives [incphase::writers::read_sizes [example_with writers_sizes_$case.tcl]]
    } -returnCodes error -match glob -result "drawn $name of * is $sign % off the sized *, more than 1 %"
}

# The kit's own models in ngspice at typ and 27 degC, so that a wrong
# formula or a wrong unit shows
test kit-ngspice {ngspice gives the sized cap_cmim and rppd within 1 %} -body {
    set run [scratch writers_kit]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    lassign [incphase::writers::cmim_size [incphase::writers::cmim_terms] 1e-12] cap_width cap_length
    lassign [incphase::writers::rppd_size [incphase::writers::rppd_terms] 3000] resistor_width resistor_length
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [list "* kit device check" \
        ".lib cornerCAP.lib cap_typ" ".lib cornerRES.lib res_typ" ".temp 27" \
        "Vc c 0 dc 0 ac 1" "XC c 0 cap_cmim w=${cap_width}u l=${cap_length}u" \
        "Vr r 0 dc 1m" "XR r 0 0 rppd w=${resistor_width}u l=${resistor_length}u" \
        ".control" "op" "let ohms = -1m / i(vr)" "echo \"R \$&ohms\"" \
        "ac lin 1 1e6 1e6" "let farads = imag(-i(vc)) / (2 * pi * 1e6)" "echo \"C \$&farads\"" \
        "quit" ".endc" ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $run
    set channel [open [file join $run ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^R (\S+)$} $text -> ohms] || ![regexp -line {^C (\S+)$} $text -> farads]} {
        error "no figure in [file join $run ngspice.log]"
    }
    list [expr {abs($ohms / 3000 - 1) < 0.01}] [expr {abs($farads / 1e-12 - 1) < 0.01}]
} -result {1 1}

# The bleed as written, in ngspice at typ and 27 degC: its DC resistance,
# and its admittance at 60 GHz against the model's R beside C behind r
test bleed-kit {ngspice gives the written bleed's R and 60 GHz admittance of the model within 2 %} -body {
    set run [scratch writers_bleed]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set bleed $incphase::hybrid::bleed
    set line [lsearch -inline [device_lines [written rtps.spice $folder]] {XRBLEED *}]
    if {![regexp {rppd (w=\S+ l=\S+)$} $line -> size]} {
        error "no bleed in the written hybrid"
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [list "* bleed check" ".lib cornerRES.lib res_typ" ".temp 27" \
        "Vd d 0 dc 1m" "XD d 0 0 rppd $size" "Va a 0 dc 0 ac 1" "XA a 0 0 rppd $size" \
        ".control" "op" "let ohms = -1m / i(vd)" "echo \"R \$&ohms\"" \
        "ac lin 1 60e9 60e9" "let y = -i(va)" "let g = real(y)" "let b = imag(y)" \
        "echo \"Y \$&g \$&b\"" "quit" ".endc" ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $run
    set channel [open [file join $run ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^R (\S+)$} $text -> ohms] || ![regexp -line {^Y (\S+) (\S+)$} $text -> g b]} {
        error "no figure in [file join $run ngspice.log]"
    }
    set elements [list [list R 1 0 [dict get $bleed ohm]] [list RC 1 0 [dict get $bleed c_f] [dict get $bleed r_ohm]]]
    lassign [lindex [incphase::network::nodal $elements 60e9] 0 0] model_g model_b
    list [expr {abs($ohms / [dict get $bleed ohm] - 1) < 0.01}] \
        [expr {abs($g / $model_g - 1) < 0.02}] [expr {abs($b / $model_b - 1) < 0.02}]
} -result {1 1 1}

# Cbyp drawn as a strip and Rfeed as written, in ngspice at typ and 27 degC
test kit-ngspice-load {ngspice gives the load cell's Cbyp and Rfeed within 1 %} -body {
    set run [scratch writers_kit_load]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set lines [device_lines [file join $folder cells rtps_load.spice]]
    if {![regexp {cap_cmim (w=\S+ l=\S+)$} [lsearch -inline $lines XCBYP*] -> cap]
            || ![regexp {rppd (w=\S+ l=\S+)$} [lsearch -inline $lines XRFEED*] -> resistor]} {
        error "no Cbyp or Rfeed in the load cell"
    }
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [list "* load cell passives" \
        ".lib cornerCAP.lib cap_typ" ".lib cornerRES.lib res_typ" ".temp 27" \
        "Vc c 0 dc 0 ac 1" "XC c 0 cap_cmim $cap" "Vr r 0 dc 1m" "XR r 0 0 rppd $resistor" \
        ".control" "op" "let ohms = -1m / i(vr)" "echo \"R \$&ohms\"" \
        "ac lin 1 1e6 1e6" "let farads = imag(-i(vc)) / (2 * pi * 1e6)" "echo \"C \$&farads\"" \
        "quit" ".endc" ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $run
    set channel [open [file join $run ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^R (\S+)$} $text -> ohms] || ![regexp -line {^C (\S+)$} $text -> farads]} {
        error "no figure in [file join $run ngspice.log]"
    }
    list $cap [expr {abs($ohms / [dict get $sizes rfeed_ohm] - 1) < 0.01}] \
        [expr {abs($farads / [dict get $sizes cbyp_f] - 1) < 0.01}]
} -result {{w=8.000u l=82.730u} 1 1}

# --------------------------------------------------------------------------
# Cell schematics
# --------------------------------------------------------------------------

proc cell_file {name} {
    global folder
    file join $folder cells $name
}

# Subcircuits of SPICE files: name to its pins and device lines
proc subcircuits {paths} {
    set result [dict create]
    foreach path $paths {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set name ""
        foreach line $lines {
            set line [string trim $line]
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
                dict set result $name [dict create pins $pins lines {}]
            } elseif {[string match .ends* $line]} {
                set name ""
            } elseif {$name ne "" && $line ne "" && [string index $line 0] ne "*"} {
                dict set result $name lines [concat [dict get $result $name lines] [list $line]]
            }
        }
    }
    return $result
}

# Devices of one subcircuit down to those it does not define, each
# {model nodes w l} on the nodes of the subcircuit
proc flat_devices {definitions name {map {}}} {
    set result {}
    foreach line [dict get $definitions $name lines] {
        set positional [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set model [lindex $positional end]
        set nodes [lmap node [lrange $positional 1 end-1] {
            expr {[dict exists $map $node] ? [dict get $map $node] : $node}
        }]
        if {[dict exists $definitions $model]} {
            set inner [dict create]
            foreach pin [dict get $definitions $model pins] node $nodes {
                dict set inner $pin $node
            }
            lappend result {*}[flat_devices $definitions $model $inner]
            continue
        }
        set size {}
        foreach parameter {w l} {
            if {[regexp "\\y$parameter=(\[0-9.\]+)u" $line -> value]} {
                lappend size [expr {$value + 0.0}]
            }
        }
        lappend result [list $model $nodes {*}$size]
    }
    return $result
}

test cells-load {the load cell calls its arrays and spirals and draws Cbyp and Rfeed} -body {
    device_lines [cell_file rtps_load.spice]
} -result {{XC1 A P VSS rtps_c1} {L1 A B VSS inductor2 w=16u s=2.1u d=59.45u nr_r=1} {L2 A T VSS inductor2 w=16u s=2.1u d=83.66u nr_r=1} {XC2 B VSS rtps_c2} {XCBYP T VSS cap_cmim w=8.000u l=82.730u} {XRFEED VT T VSS rppd w=0.500u l=5.630u}}

test cells-pins {each cell has the pins of its layout} -body {
    set definitions [subcircuits [lmap name {rtps_load rtps_c1 rtps_c2} {cell_file $name.spice}]]
    lmap name {rtps_load rtps_c1 rtps_c2} {dict get $definitions $name pins}
} -result {{P VT VSS} {G DS SUB} {G B}}

test cells-arrays {one sg13_lv_nmos per finger with the RF model and no m=} -body {
    lmap name {rtps_c1 rtps_c2} pattern {{^XM\d+ DS G DS SUB sg13_lv_nmos w=1u l=1u rfmode=1$} {^XM\d+ B G B B sg13_lv_nmos w=1u l=1u rfmode=1$}} {
        set lines [device_lines [cell_file $name.spice]]
        list [llength $lines] [llength [lsearch -all -regexp $lines $pattern]] \
            [llength [lsearch -all -regexp $lines {\ym\s*=}]]
    }
} -result {{32 32 0} {32 32 0}}

# The schematic and the pre-layout netlist come from one description, so
# flattened they hold the same devices on the same nodes
# The cell writes each spiral as the kit's inductor2 on VSS, the
# pre-layout load calls its spiral subcircuit on the same two nodes
proc spirals_as_calls {devices} {
    lmap device $devices {
        lassign $device model nodes
        if {$model ne "inductor2"} {
            set device
        } else {
            list [expr {[lindex $nodes 1] eq "B" ? "rtps_spiral_l1" : "rtps_spiral_l2"}] [lrange $nodes 0 1]
        }
    }
}

test cells-flat {the cells flattened hold the devices of the pre-layout load} -body {
    set cells [subcircuits [lmap name {rtps_load rtps_c1 rtps_c2} {cell_file $name.spice}]]
    set netlist [subcircuits [list [written rtps_load.spice $folder]]]
    set flat [lsort [spirals_as_calls [flat_devices $cells rtps_load]]]
    list [llength $flat] [expr {$flat eq [lsort [flat_devices $netlist rtps_load]]}]
} -result {68 1}

test cells-headers {every cell schematic names its generator} -body {
    lmap name {rtps_load rtps_c1 rtps_c2} {
        set channel [open [cell_file $name.spice] r]
        set text [read $channel 1000]
        close $channel
        string match "*Generated by incphase::writers::write_all*" $text
    }
} -result {1 1 1}

# The cell hierarchy beside the pre-layout load in ngspice, at tt, 0.6 V
# and 60 GHz. The array cells leave each finger's diffusion to the kit's
# defaults, where the pre-layout fingers share it as the table's decks
# do, and the two impedances differed by 2.4 %. The bound is twice that.
test cells-ngspice {ngspice runs the load cell, VT reaches A and B, and ZL is the pre-layout one within 5 %} -body {
    set run [scratch writers_cells]
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set channel [open [cell_file rtps_load.spice] r]
    set cell [string map {rtps_load rtps_load_cell} [read $channel]]
    regsub -all -line {^L1 (\S+) (\S+) \S+ inductor2 .*$} $cell {XL1 \1 \2 rtps_spiral_l1} cell
    regsub -all -line {^L2 (\S+) (\S+) \S+ inductor2 .*$} $cell {XL2 \1 \2 rtps_spiral_l2} cell
    close $channel
    set channel [open [file join $run cell_load.spice] w]
    puts $channel $cell
    close $channel
    set include [list apply {{path} {format ".include \"%s\"" [file normalize $path]}}]
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [list "* load cell against the pre-layout load" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".lib cornerRES.lib res_typ" \
        ".temp 27" ".param rmetal = 1.0" \
        [{*}$include [file join $root models spiral.lib]] \
        [{*}$include [written prelayout_spirals.spice $folder]] \
        [{*}$include [cell_file rtps_c1.spice]] [{*}$include [cell_file rtps_c2.spice]] \
        [{*}$include [file join $run cell_load.spice]] [{*}$include [written rtps_load.spice $folder]] \
        "Xcell pc vt 0 rtps_load_cell" "Xflat pf vt 0 rtps_load" "Vt vt 0 dc 0.6" \
        "Vc pc 0 dc 0 ac 1" "Vf pf 0 dc 0 ac 1" \
        ".control" "op" "let va = v(xcell.a)" "let vb = v(xcell.b)" "echo \"DC \$&va \$&vb\"" \
        "ac lin 1 60e9 60e9" "let zc = -1 / i(vc)" "let zf = -1 / i(vf)" \
        "let zcr = real(zc)" "let zci = imag(zc)" "let zfr = real(zf)" "let zfi = imag(zf)" \
        "echo \"Z \$&zcr \$&zci \$&zfr \$&zfi\"" "quit" ".endc" ".end"] \n]
    close $channel
    exec sh -c {cd "$1" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1} sh $run
    set channel [open [file join $run ngspice.log] r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[incphase::characterise::error_line $line]} {
            error "ngspice reported '[string trim $line]'"
        }
    }
    if {![regexp -line {^DC (\S+) (\S+)$} $text -> va vb]
            || ![regexp -line {^Z (\S+) (\S+) (\S+) (\S+)$} $text -> zcr zci zfr zfi]} {
        error "no figure in [file join $run ngspice.log]"
    }
    set difference [expr {hypot($zcr - $zfr, $zci - $zfi) / hypot($zfr, $zfi)}]
    list [expr {abs($va - 0.6) < 1e-3}] [expr {abs($vb - 0.6) < 1e-3}] [expr {$difference < 0.05}]
} -result {1 1 1}

# --------------------------------------------------------------------------
# Layout scripts
# --------------------------------------------------------------------------

cleanupTests
