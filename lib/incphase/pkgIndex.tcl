# ==========================================================================
# pkgIndex.tcl   Package index of incphase
# ==========================================================================

package ifneeded incphase 0.1 [list apply {{dir} {
    foreach file {complex.tcl limits.tcl spec.tcl varactor.tcl characterise.tcl network.tcl load.tcl hybrid.tcl rtps.tcl sizer.tcl report.tcl writers.tcl drawn.tcl prelayout.tcl reflection.tcl spiral.tcl spiral_model.tcl} {
        source [file join $dir $file]
    }
    package provide incphase 0.1
}} $dir]
