# ==========================================================================
# rtps_c2.tcl   Shunt D=S=B varactor C2 of the reflective load
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]

# The load places the block in the gap beside L1's B pin, which leaves it
# about 6 um across but room along the gap, so it is folded to at most
# 26 um along the rows.
varactor::cell rtps_c2 {
    set size [varactor::sizes c2]
    puts "varactor: rtps_c2 from build/sizes.tcl: $size"
    set boxes [varactor::array {*}$size -connection dsb -length_max 26]

    # Ports
    varactor::pin G metal7 [dict get $boxes gate]      1
    varactor::pin B metal1 [dict get $boxes substrate] 2
}
