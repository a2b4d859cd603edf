# ==========================================================================
# wiring_sizes_garbled.tcl   Sizes file with a broken entry
# ==========================================================================

set sizes(f0_hz)   60e9
set sizes(l1_h)    2.6e-10
set sizes(l2_h 1.9e-10
