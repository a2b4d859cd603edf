# ==========================================================================
# writers_sizes_hp2_wrong_unit.tcl   High-pass form with the low-pass key names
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
set sizes(hybrid_scale)                   1.015
set sizes(hybrid_series_through_h)        65.33e-12
set sizes(hybrid_series_cross_h)          92.40e-12
set sizes(hybrid_shunt_port_f)            44.27e-15
set sizes(hybrid_shunt_middle_through_f)  53.24e-15
set sizes(hybrid_shunt_middle_cross_f)    35.30e-15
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
set sizes(spiral_hn_l_h)                   5.5001e-11
set sizes(spiral_hn_w_um)                  4
set sizes(spiral_hn_s_um)                  2.1
set sizes(spiral_hn_d_um)                  25.06
set sizes(spiral_hn_turns)                 1
set sizes(spiral_hn_c_f)                   6.79e-15
set sizes(spiral_hmt_l_h)                  9.9004e-11
set sizes(spiral_hmt_w_um)                 8
set sizes(spiral_hmt_s_um)                 2.1
set sizes(spiral_hmt_d_um)                 45.78
set sizes(spiral_hmt_turns)                1
set sizes(spiral_hmt_c_f)                  1.483e-14
set sizes(spiral_hmc_l_h)                  1.3455e-10
set sizes(spiral_hmc_w_um)                 12
set sizes(spiral_hmc_s_um)                 2.1
set sizes(spiral_hmc_d_um)                 63.05
set sizes(spiral_hmc_turns)                1
set sizes(spiral_hmc_c_f)                  2.373e-14
