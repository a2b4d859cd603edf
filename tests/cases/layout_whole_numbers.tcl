# ==========================================================================
# layout_whole_numbers.tcl   Test case: varactor array with whole-number W and L
# ==========================================================================

source layout/varactor_array.tcl
varactor::cell layout_whole_numbers {
    varactor::array -fingers 4 -width 1 -length 1 -connection dsb
}
