* drawn_netlist_rfmode.spice   test case of an extracted array with other rfmode and pre_layout
.subckt rtps_c1 G DS SUB
X0 DS G DS SUB sg13_lv_nmos w=1u l=0.5u rfmode=0 pre_layout=1
X1 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
+ as=0 ps=0
.ends rtps_c1
