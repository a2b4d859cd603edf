# ==========================================================================
# pkgIndex.tcl   Package index of incphase
# ==========================================================================

package ifneeded incphase 0.1 [list apply {{dir} {
    foreach file {limits.tcl varactor.tcl characterise.tcl} {
        source [file join $dir $file]
    }
    package provide incphase 0.1
}} $dir]
