* ==========================================================================
* rtps_var_imos.spice   Series IMOS varactor of the phase shifter
* ==========================================================================

* Eight fingers of one gate each, as drawn and simulated

.subckt rtps_var_imos G DS SUB
XM1 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM2 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM3 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM4 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM5 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM6 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM7 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
XM8 DS G DS SUB sg13_lv_nmos w=1u l=0.5u
.ends rtps_var_imos
