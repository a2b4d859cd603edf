# ==========================================================================
# spiral_cell_sizes.tcl   Sizes of the spiral of spiral_cell.tcl
# ==========================================================================

set sizes(spiral_case_w_um)   6.0
set sizes(spiral_case_s_um)   2.1
set sizes(spiral_case_d_um)   40.0
set sizes(spiral_case_turns)  1
set sizes(spiral_case_lead_um) 32
