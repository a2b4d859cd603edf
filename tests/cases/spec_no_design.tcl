# ==========================================================================
# spec_no_design.tcl   A spread budget that no design of the grid meets
# ==========================================================================

set spec(budget_il_spread_db)  0.01
