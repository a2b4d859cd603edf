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
set sizes(cbyp_w_um)                      8.000
set sizes(cbyp_l_um)                      82.730
set sizes(rfeed_ohm)                      3000
set sizes(rfeed_w_um)                     0.500
set sizes(rfeed_l_um)                     5.630

# Hybrid: drawn values after the wiring capacitance
set sizes(hybrid_form)                     lp2
set sizes(hybrid_scale)                    1.005
set sizes(hybrid_series_through_h)         6.5985e-11
set sizes(hybrid_series_cross_h)           9.3316e-11
set sizes(hybrid_shunt_port_f)             3.8083e-14
set sizes(hybrid_shunt_middle_through_f)   4.8539e-14
set sizes(hybrid_shunt_middle_cross_f)     2.7626e-14
set sizes(wiring_f)                       8e-15

# Passive losses
set sizes(mim_r_ohm)                      0.055

# Spirals
set sizes(spiral_l1_l_h)                   1e-10
set sizes(spiral_l1_w_um)                  16
set sizes(spiral_l1_s_um)                  2.1
set sizes(spiral_l1_d_um)                  59.45
set sizes(spiral_l1_turns)                 1
set sizes(spiral_l1_lead_um)               32.00
set sizes(spiral_l1_cox_f)                 1.7792e-14
set sizes(spiral_l1_rsi_ohm)               9462.3
set sizes(spiral_l1_csi_f)                 5.3143e-15
set sizes(spiral_l1_cab_f)                 2.733e-15
set sizes(spiral_l2_l_h)                   1.5e-10
set sizes(spiral_l2_w_um)                  16
set sizes(spiral_l2_s_um)                  2.1
set sizes(spiral_l2_d_um)                  83.66
set sizes(spiral_l2_turns)                 1
set sizes(spiral_l2_lead_um)               32.00
set sizes(spiral_l2_cox_f)                 2.2367e-14
set sizes(spiral_l2_rsi_ohm)               9456.5
set sizes(spiral_l2_csi_f)                 5.3672e-15
set sizes(spiral_l2_cab_f)                 2.733e-15
set sizes(spiral_hs_l_h)                   6.5987e-11
set sizes(spiral_hs_w_um)                  10
set sizes(spiral_hs_s_um)                  2.1
set sizes(spiral_hs_d_um)                  37.84
set sizes(spiral_hs_turns)                 1
set sizes(spiral_hs_lead_um)               32.00
set sizes(spiral_hs_cox_f)                 1.0435e-14
set sizes(spiral_hs_rsi_ohm)               13798
set sizes(spiral_hs_csi_f)                 3.5546e-15
set sizes(spiral_hs_cab_f)                 2.391e-15
set sizes(spiral_hp_l_h)                   9.3323e-11
set sizes(spiral_hp_w_um)                  16
set sizes(spiral_hp_s_um)                  2.1
set sizes(spiral_hp_d_um)                  55.98
set sizes(spiral_hp_turns)                 1
set sizes(spiral_hp_lead_um)               32.00
set sizes(spiral_hp_cox_f)                 1.7136e-14
set sizes(spiral_hp_rsi_ohm)               9463.9
set sizes(spiral_hp_csi_f)                 5.3038e-15
set sizes(spiral_hp_cab_f)                 2.733e-15
