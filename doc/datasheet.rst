=====================================
RTPS datasheet (pre-layout)
=====================================

1. Design
=========

The phase shifter is a lumped two-section low-pass quadrature hybrid whose through and coupled ports end in two instances of one reflective load. Each load holds an IMOS varactor C1 in series with the inductive branch L2 to the tuning node, in parallel with L1 and a D=S=B varactor C2 to ground. Both varactors are sg13_lv_nmos arrays tuned by one voltage from 0 V to vdd through Rfeed and the bypass capacitor Cbyp. The sizes below are those of the run size-2026-12-22 (``make size prelayout`` of 2026-12-22, ``doc/runs/size-2026-12-22/``). The phase shifter has no layout yet, so every figure of section 4 is pre-layout.

2. Cells signed off
===================

The cells below pass signoff's drc, lvs and pex (``signoff run signoff/rtps.toml`` of 2026-12-22). Their areas are signoff's figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Area (um2)
   * - rtps_var_imos
     - IMOS sg13_lv_nmos array
     - 8 fingers, W 1 um, L 0.5 um
     - 35.2
   * - rtps_var_dsb
     - D=S=B sg13_lv_nmos array
     - 8 fingers, W 1 um, L 0.25 um
     - 28.2
   * - rtps_spiral_l1, rtps_spiral_l2, rtps_spiral_hs, rtps_spiral_hp
     - TopMetal2 spirals (inductor2)
     - section 3
     - 

The varactor cells are arrays at representative sizes. The load's own varactor arrays (C1 of 32 fingers and C2 of 16 fingers, W 1 um, L 1 um) are drawn by the same generator from ``build/layout/`` and will be signed off with the reflective load cell, which is not built yet.

3. Spirals
==========

Every spiral of the design is a one-turn octagonal TopMetal2 inductor of the kit's inductor2 geometry, chosen by the spiral model for the greatest Q at 60 GHz. The table gives L, the drawn geometry, the capacitance to the substrate and R and Q at 60 GHz at the three corners, from the run size-2026-12-22. The spiral model leaves out substrate loss and current crowding, so its Q is an upper estimate: on the kit's EM example it gives about 1.7 times the kit's Q (listed miss ``spiral-q-kit-em``).

.. list-table::
   :header-rows: 1

   * - Spiral
     - L (pH)
     - w / s / d (um), turns
     - C (fF)
     - R / Q at tt (27 degC)
     - R / Q at ss (125 degC)
     - R / Q at ff (-40 degC)
   * - rtps_spiral_l1 (L1)
     - 160.0
     - 12 / 2.1 / 73.21, 1
     - 27.1
     - 0.832 ohm / 72.5
     - 1.119 ohm / 53.9
     - 0.593 ohm / 101.7
   * - rtps_spiral_l2 (L2)
     - 150.0
     - 12 / 2.1 / 69.27, 1
     - 25.8
     - 0.791 ohm / 71.5
     - 1.065 ohm / 53.1
     - 0.564 ohm / 100.2
   * - rtps_spiral_hs (hybrid through arm)
     - 66.0
     - 5 / 2.1 / 30.24, 1
     - 8.6
     - 0.668 ohm / 37.2
     - 0.899 ohm / 27.7
     - 0.477 ohm / 52.2
   * - rtps_spiral_hp (hybrid cross arm)
     - 93.3
     - 7 / 2.1 / 42.70, 1
     - 13.2
     - 0.743 ohm / 47.3
     - 1.000 ohm / 35.2
     - 0.530 ohm / 66.4

4. Pre-layout figures
=====================

The pre-layout deck simulates the phase shifter with the kit's devices (one-finger sg13_lv_nmos instances with the RF model, cap_cmim, rppd) and the spiral model with its substrate capacitance, in 20 mV steps from 0 V to the corner's vdd, at 58-62 GHz. The table gives the run size-2026-12-22 against the locked limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - phase_range
     - min 150 deg
     - 144.9 (miss)
     - 131.7 (miss)
     - 149.5 (miss)
   * - il_worst
     - max 12 dB
     - 7.24
     - 8.06
     - 6.63
   * - il_spread
     - max 4 dB
     - 2.62
     - 3.25
     - 1.98
   * - s11_band
     - max -10 dB
     - -20.23
     - -15.86
     - -16.01
   * - s22_band
     - max -10 dB
     - -20.28
     - -15.33
     - -16.43
   * - monotonic
     - max 0 steps
     - 0
     - 0
     - 0
   * - settling
     - max 50 ns
     - 28.9 (estimate at ss)
     - 
     - 

The phase range misses its 150 deg row at every corner. The varactor Q of the kit's RF model (1 to 9 over the table) sets the load loss that bounds the range within the loss and spread budgets. The settling figure is the sizer's estimate t = R C ln(S vdd / 2) at ss, not a simulation.
