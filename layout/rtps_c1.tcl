# ==========================================================================
# rtps_c1.tcl   Series IMOS varactor C1 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] load_plan.tcl]

# The load places the block on A between L2's two pins, so it is folded
# to the room there (load_plan::c1_fold), at most 24 um along the rows.
varactor::cell rtps_c1 {
    set size [varactor::sizes c1]
    set spirals [sizes::read rtps_c1 build/sizes.tcl {spiral_l1_w_um spiral_l1_s_um spiral_l2_w_um spiral_l2_s_um}]
    dict with spirals {
        set fold [load_plan::c1_fold $spiral_l1_w_um $spiral_l1_s_um $spiral_l2_w_um $spiral_l2_s_um]
    }
    puts "varactor: rtps_c1 from build/sizes.tcl: $size, folded to $fold um"
    set boxes [varactor::array {*}$size -connection imos -length_max $fold]

    # Ports
    varactor::pin G   metal7 [dict get $boxes gate]         1
    varactor::pin DS  metal3 [dict get $boxes drain_source] 2
    varactor::pin SUB metal1 [dict get $boxes substrate]    3
}
