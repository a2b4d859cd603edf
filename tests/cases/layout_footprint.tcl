# ==========================================================================
# layout_footprint.tcl   Test case: C1 and C2 at the sizes of the run
# ==========================================================================

source layout/varactor_array.tcl

foreach {cell fingers width length connection most} {
    c1 32 0.5 1 imos 24
    c2 64 1   1 dsb  20
} {
    load layout_footprint_$cell -silent
    set boxes [varactor::array -fingers $fingers -width $width -length $length \
        -connection $connection -length_max $most]
    puts "OUTLINE $cell [dict get $boxes outline]"
}
quit -noprompt
