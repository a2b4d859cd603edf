# ==========================================================================
# coupling_sizes.tcl   Spiral of the coupling cases as a sizes entry
# ==========================================================================

set sizes(test_turns)     1
set sizes(test_w_um)      6
set sizes(test_s_um)      2.1
set sizes(test_d_um)      40
set sizes(test_lead_um)   32
