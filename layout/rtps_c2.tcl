# ==========================================================================
# rtps_c2.tcl   Shunt D=S=B varactor C2 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]

# The load places the block between two spiral pins, so it is folded to
# at most 20 um along the rows.
varactor::cell rtps_c2 {
    set size [varactor::sizes c2]
    puts "varactor: rtps_c2 from build/sizes.tcl: $size"
    set boxes [varactor::array {*}$size -connection dsb -length_max 20]

    # Ports
    varactor::pin G metal7 [dict get $boxes gate]      1
    varactor::pin B metal1 [dict get $boxes substrate] 2
}
