# ==========================================================================
# writers_sizes_lp1.tcl   Example sizes with a one-section low-pass hybrid
# ==========================================================================

# Hybrid
set sizes(hybrid_form)                     lp1
set sizes(hybrid_scale)                    1.015
set sizes(hybrid_series_through_h)         9.2397e-11
set sizes(hybrid_series_cross_h)           1.3067e-10
set sizes(hybrid_shunt_port_f)             1.1819e-13
set sizes(hybrid_shunt_middle_through_f)   0
set sizes(hybrid_shunt_middle_cross_f)     0

# Arm spirals
set sizes(spiral_hs_l_h)                   9.24e-11
set sizes(spiral_hs_w_um)                  16
set sizes(spiral_hs_s_um)                  2.1
set sizes(spiral_hs_d_um)                  55.50
set sizes(spiral_hs_turns)                 1
set sizes(spiral_hs_lead_um)               32.00
set sizes(spiral_hs_cox_f)                 1.7045e-14
set sizes(spiral_hs_rsi_ohm)               9464.1
set sizes(spiral_hs_csi_f)                 5.3024e-15
set sizes(spiral_hs_cab_f)                 2.733e-15
set sizes(spiral_hp_l_h)                   1.3066e-10
set sizes(spiral_hp_w_um)                  16
set sizes(spiral_hp_s_um)                  2.1
set sizes(spiral_hp_d_um)                  74.53
set sizes(spiral_hp_turns)                 1
set sizes(spiral_hp_lead_um)               32.00
set sizes(spiral_hp_cox_f)                 2.0642e-14
set sizes(spiral_hp_rsi_ohm)               9458.2
set sizes(spiral_hp_csi_f)                 5.3498e-15
set sizes(spiral_hp_cab_f)                 2.733e-15
