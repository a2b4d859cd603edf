# ==========================================================================
# writers_sizes_no_cbyp_length.tcl   Example sizes without the drawn Cbyp length
# ==========================================================================

unset sizes(cbyp_l_um)
