# ==========================================================================
# writers_sizes_hp2.tcl   Sizes file with a two-section high-pass hybrid
# ==========================================================================

set sizes(spec)                           spec/rtps60.tcl
set sizes(f0_hz)                          60e9
set sizes(z0_ohm)                         50

# Varactors: C1 series IMOS, C2 shunt D=S=B
set sizes(c1_fingers)                     32
set sizes(c1_w_um)                        1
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
set sizes(hybrid_form)                    hp2
set sizes(hybrid_scale)                   1.010
set sizes(hybrid_series_through_f)        1.0505e-13
set sizes(hybrid_series_cross_f)          7.4284e-14
set sizes(hybrid_shunt_port_h)            1.1396e-10
set sizes(hybrid_shunt_middle_through_h)  9.919e-11
set sizes(hybrid_shunt_middle_cross_h)    1.339e-10
set sizes(wiring_f)                       8e-15

# Passive losses
set sizes(mim_r_ohm)                      0.055

# Spirals
set sizes(spiral_l1_l_h)                   1.0001e-10
set sizes(spiral_l1_w_um)                  8
set sizes(spiral_l1_s_um)                  2.1
set sizes(spiral_l1_d_um)                  46.18
set sizes(spiral_l1_turns)                 1
set sizes(spiral_l1_c_f)                   1.495e-14
set sizes(spiral_l2_l_h)                   1.5001e-10
set sizes(spiral_l2_w_um)                  12
set sizes(spiral_l2_s_um)                  2.1
set sizes(spiral_l2_d_um)                  69.27
set sizes(spiral_l2_turns)                 1
set sizes(spiral_l2_c_f)                   2.581e-14
set sizes(spiral_hn_l_h)                   1.1421e-10
set sizes(spiral_hn_w_um)                  10
set sizes(spiral_hn_s_um)                  2.1
set sizes(spiral_hn_d_um)                  53.39
set sizes(spiral_hn_turns)                 1
set sizes(spiral_hn_c_f)                   1.874e-14
set sizes(spiral_hmt_l_h)                  9.9179e-11
set sizes(spiral_hmt_w_um)                 8
set sizes(spiral_hmt_s_um)                 2.1
set sizes(spiral_hmt_d_um)                 45.85
set sizes(spiral_hmt_turns)                1
set sizes(spiral_hmt_c_f)                  1.485e-14
set sizes(spiral_hmc_l_h)                  1.3455e-10
set sizes(spiral_hmc_w_um)                 12
set sizes(spiral_hmc_s_um)                 2.1
set sizes(spiral_hmc_d_um)                 63.05
set sizes(spiral_hmc_turns)                1
set sizes(spiral_hmc_c_f)                  2.373e-14
