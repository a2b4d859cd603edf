* rtps_c2.spice   test case of an extracted D=S=B array, 8 fingers of 1/0.5 um
.subckt rtps_c2 G B
X0 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u
X1 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X2 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X3 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X4 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X5 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X6 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
X7 B G B B sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u
.ends rtps_c2
