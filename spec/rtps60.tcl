# ==========================================================================
# rtps60.tcl   60 GHz reflective-type phase shifter specification
# ==========================================================================

# Frequencies and reference impedance
set spec(f0_hz)            60e9
set spec(band_hz)          {57e9 64e9}
set spec(match_band_hz)    {58e9 62e9}
set spec(step_hz)          0.5e9
set spec(z0_ohm)           50

# Phase range: design target at tt; the locked limit holds at every corner
set spec(phase_range_deg)  200
set spec(corners)          {tt ss ff}

# Budgets of the full network at every corner: each locked limit less the
# margin that the pre-layout figures keep for layout (0.5 dB of loss, 0.3 dB
# of spread, 5 deg of range, 1 dB of match)
set spec(budget_phase_range_deg) 155
set spec(budget_il_worst_db)   11.5
set spec(budget_il_spread_db)  3.7
set spec(budget_match_db)      -11
set spec(budget_settle_share)  0.7

# Passives: cap_cmim series resistance of the kit's model, estimated
# wiring capacitance of one hybrid node, bypass capacitor of the tuning node
set spec(mim_r_ohm)        0.055
set spec(wiring_ff)        8

# Hybrid hub: space between the markers of neighbouring spirals, for a
# 6 um TopMetal2 join of each port with 2.1 um either side
set spec(hybrid_marker_space_um) 10.2
set spec(cbyp_f)           1e-12

# rppd of the tuning feed: sheet resistance at each resistor corner and
# temperature coefficients of the kit's model
set spec(rppd_sheet_ohm)   {typ 260 wcs 286 bcs 234}
set spec(rppd_tc1)         170e-6
set spec(rppd_tc2)         0.4e-6
