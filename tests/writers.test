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
} -result {62 32 lp2}

test sizes-missing {a sizes file without a key fails naming it} -body {
    incphase::writers::read_sizes [example_with writers_sizes_no_cbyp.tcl]
} -returnCodes error -match glob -result {*has no key cbyp_f}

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

cleanupTests
