* ==========================================================================
* rtps_var_dsb.spice   Shunt D=S=B varactor of the phase shifter
* ==========================================================================

* Eight fingers of one gate each, as drawn and simulated

.subckt rtps_var_dsb G B
XM1 B G B B sg13_lv_nmos w=1u l=0.25u
XM2 B G B B sg13_lv_nmos w=1u l=0.25u
XM3 B G B B sg13_lv_nmos w=1u l=0.25u
XM4 B G B B sg13_lv_nmos w=1u l=0.25u
XM5 B G B B sg13_lv_nmos w=1u l=0.25u
XM6 B G B B sg13_lv_nmos w=1u l=0.25u
XM7 B G B B sg13_lv_nmos w=1u l=0.25u
XM8 B G B B sg13_lv_nmos w=1u l=0.25u
.ends rtps_var_dsb
