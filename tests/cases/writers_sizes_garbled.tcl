# ==========================================================================
# writers_sizes_garbled.tcl   Sizes file with a garbled C1 width
# ==========================================================================

set sizes(spec)                           spec/rtps60.tcl
set sizes(f0_hz)                          60e9
set sizes(z0_ohm)                         50

# Varactors: C1 series IMOS, C2 shunt D=S=B
set sizes(c1_fingers)                     32
set sizes(c1_w_um)                        1.0u
set sizes(c1_l_um)                        1
set sizes(c2_fingers)                     32
set sizes(c2_w_um)                        1
set sizes(c2_l_um)                        1

# Load spirals and tuning network
set sizes(l1_h)                           100e-12
set sizes(l2_h)                           150e-12
set sizes(cbyp_f)                         1e-12
set sizes(rfeed_ohm)                      3000

# Hybrid: drawn values after the wiring capacitance
set sizes(hybrid_form)                    lp2
set sizes(hybrid_scale)                   1.015
set sizes(hybrid_series_through_h)        65.33e-12
set sizes(hybrid_series_cross_h)          92.40e-12
set sizes(hybrid_shunt_port_f)            44.27e-15
set sizes(hybrid_shunt_middle_through_f)  53.24e-15
set sizes(hybrid_shunt_middle_cross_f)    35.30e-15
set sizes(wiring_f)                       8e-15

# Passive losses per corner
set sizes(spiral_q_tt)                    15.0
set sizes(spiral_q_ss)                    11.15
set sizes(spiral_q_ff)                    21.04
set sizes(mim_r_ohm)                      0.055
