# ==========================================================================
# writers_sizes_hp2.tcl   Example sizes with a two-section high-pass hybrid
# ==========================================================================

array unset sizes hybrid_series_*
array unset sizes hybrid_shunt_*
array unset sizes spiral_h*

# Hybrid
set sizes(hybrid_form)                     hp2
set sizes(hybrid_scale)                    1.010
set sizes(hybrid_series_through_f)         1.0505e-13
set sizes(hybrid_series_cross_f)           7.4284e-14
set sizes(hybrid_shunt_port_h)             1.1396e-10
set sizes(hybrid_shunt_middle_through_h)   9.919e-11
set sizes(hybrid_shunt_middle_cross_h)     1.339e-10

# Shunt spirals
set sizes(spiral_hn_l_h)                   1.1396e-10
set sizes(spiral_hn_w_um)                  16
set sizes(spiral_hn_s_um)                  2.1
set sizes(spiral_hn_d_um)                  66.41
set sizes(spiral_hn_turns)                 1
set sizes(spiral_hn_lead_um)               32.00
set sizes(spiral_hn_cox_f)                 1.9107e-14
set sizes(spiral_hn_rsi_ohm)               9460.1
set sizes(spiral_hn_csi_f)                 5.3318e-15
set sizes(spiral_hn_cab_f)                 2.733e-15
set sizes(spiral_hmt_l_h)                  9.9193e-11
set sizes(spiral_hmt_w_um)                 16
set sizes(spiral_hmt_s_um)                 2.1
set sizes(spiral_hmt_d_um)                 59.03
set sizes(spiral_hmt_turns)                1
set sizes(spiral_hmt_lead_um)              32.00
set sizes(spiral_hmt_cox_f)                1.7713e-14
set sizes(spiral_hmt_rsi_ohm)              9462.4
set sizes(spiral_hmt_csi_f)                5.3131e-15
set sizes(spiral_hmt_cab_f)                2.733e-15
set sizes(spiral_hmc_l_h)                  1.339e-10
set sizes(spiral_hmc_w_um)                 16
set sizes(spiral_hmc_s_um)                 2.1
set sizes(spiral_hmc_d_um)                 76.08
set sizes(spiral_hmc_turns)                1
set sizes(spiral_hmc_lead_um)              32.00
set sizes(spiral_hmc_cox_f)                2.0935e-14
set sizes(spiral_hmc_rsi_ohm)              9457.9
set sizes(spiral_hmc_csi_f)                5.3529e-15
set sizes(spiral_hmc_cab_f)                2.733e-15
