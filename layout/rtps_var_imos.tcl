# ==========================================================================
# rtps_var_imos.tcl   Series IMOS varactor of the phase shifter
# ==========================================================================

source [file join [file dirname [info script]] varactor_array.tcl]

varactor::cell rtps_var_imos {
    set boxes [varactor::array -fingers 8 -width 1.0 -length 0.5 -connection imos]

    # Ports
    varactor::pin G   metal1 [dict get $boxes gate]         1
    varactor::pin DS  metal2 [dict get $boxes drain_source] 2
    varactor::pin SUB metal1 [dict get $boxes substrate]    3
}
