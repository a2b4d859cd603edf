* drawn_netlist_ports.spice   test case of an extracted array whose ports are out of order
.subckt rtps_c1 DS G SUB
X0 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
.ends rtps_c1
