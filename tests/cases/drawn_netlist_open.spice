* drawn_netlist_open.spice   test case of an extracted array without .ends
.subckt rtps_c1 G DS SUB
X0 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
