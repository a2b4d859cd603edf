# grid_no_step.tcl   test case of a grid without its voltage step
set grid(fingers)   {1 8}
set grid(w_um)      {1}
set grid(l_um)      {0.5}
set grid(conns)     {dsb}
set grid(freq_hz)   60e9
set grid(corners)   {tt}
set grid(z1_um)     0.34
set grid(z2_um)     0.38
set grid(ref_r)     100
set grid(ref_c)     20e-15
