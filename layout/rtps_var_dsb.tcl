# ==========================================================================
# rtps_var_dsb.tcl   Shunt D=S=B varactor of the phase shifter
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]

varactor::cell rtps_var_dsb {
    set boxes [varactor::array -fingers 8 -width 1.0 -length 0.25 -connection dsb]

    # Ports
    varactor::pin G metal1 [dict get $boxes gate]      1
    varactor::pin B metal1 [dict get $boxes substrate] 2
}
