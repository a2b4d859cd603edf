# ==========================================================================
# writers_sizes_hp2_wrong_unit.tcl   High-pass form with the low-pass key names
# ==========================================================================

set sizes(hybrid_form)  hp2
