# ==========================================================================
# rtps_c1.tcl   Series IMOS varactor C1 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]

# The load places the block between two spiral pins, so it is folded to
# at most 24 um along the rows.
varactor::cell rtps_c1 {
    set size [varactor::sizes c1]
    puts "varactor: rtps_c1 from build/sizes.tcl: $size"
    set boxes [varactor::array {*}$size -connection imos -length_max 24]

    # Ports
    varactor::pin G   metal7 [dict get $boxes gate]         1
    varactor::pin DS  metal3 [dict get $boxes drain_source] 2
    varactor::pin SUB metal1 [dict get $boxes substrate]    3
}
