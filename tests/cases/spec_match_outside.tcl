# ==========================================================================
# spec_match_outside.tcl   The specification with its match band past the band
# ==========================================================================

set spec(match_band_hz)  {58e9 66e9}
