* rtps_c1.spice   test case of an extracted IMOS array, 8 fingers of 1/0.5 um, with 10 fF of G to DS wiring
.subckt rtps_c1 G DS SUB
X0 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0 rfmode=1
X1 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X2 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X3 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X4 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X5 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X6 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
X7 DS G DS SUB sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0 rfmode=1
Cw0 DS G 1e-14
.ends rtps_c1
