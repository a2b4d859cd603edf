# ==========================================================================
# sizes_example.tcl   Test case of a sizes file as incphase size writes it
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
set sizes(hybrid_form)                     lp2
set sizes(hybrid_scale)                    1.005
set sizes(hybrid_series_through_h)         6.5985e-11
set sizes(hybrid_series_cross_h)           9.3316e-11
set sizes(hybrid_shunt_port_f)             3.3871e-14
set sizes(hybrid_shunt_middle_through_f)   4.5234e-14
set sizes(hybrid_shunt_middle_cross_f)     2.2508e-14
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
set sizes(spiral_hs_l_h)                   6.5985e-11
set sizes(spiral_hs_w_um)                  5
set sizes(spiral_hs_s_um)                  2.1
set sizes(spiral_hs_d_um)                  30.24
set sizes(spiral_hs_turns)                 1
set sizes(spiral_hs_c_f)                   8.611e-15
set sizes(spiral_hp_l_h)                   9.3304e-11
set sizes(spiral_hp_w_um)                  7
set sizes(spiral_hp_s_um)                  2.1
set sizes(spiral_hp_d_um)                  42.70
set sizes(spiral_hp_turns)                 1
set sizes(spiral_hp_c_f)                   1.322e-14
