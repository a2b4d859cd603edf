* drawn_netlist_other.spice   test case of an extracted array holding another device
.subckt rtps_c1 G DS SUB
X0 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
X1 DS G DS SUB sg13_lv_pmos w=1u l=0.5u
.ends rtps_c1
