# ==========================================================================
# spec_unknown_key.tcl   The specification with a key the reader lacks
# ==========================================================================

set spec(spiral_qq)  12
