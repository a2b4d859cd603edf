# ==========================================================================
# grid.tcl   Varactor characterisation grid
# ==========================================================================

# Sizes
set grid(fingers)   {1 8 64}
set grid(w_um)      {0.5 1 2}
set grid(l_um)      {0.13 0.25 0.5 1}
set grid(conns)     {dsb imos}

# Sweep
set grid(freq_hz)   60e9
set grid(step_v)    0.02
set grid(corners)   {tt ss ff}

# Diffusion lengths of the kit's lv nmos layout (end and shared), in um
set grid(z1_um)     0.34
set grid(z2_um)     0.38

# Reference series RC in every deck
set grid(ref_r)     100
set grid(ref_c)     20e-15
