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

The varactor cells are arrays at representative sizes. The load's own varactor arrays (C1 of 32 fingers of 0.5/1 um and C2 of 2 fingers of 2/0.13 um) are drawn by the same generator from ``build/layout/`` and will be signed off with the reflective load cell, which is not built yet.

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
     - 110.0
     - 9 / 2.1 / 50.95, 1
     - 17.2
     - 0.737 ohm / 56.3
     - 0.991 ohm / 41.8
     - 0.525 ohm / 78.9
   * - rtps_spiral_l2 (L2)
     - 100.0
     - 8 / 2.1 / 46.18, 1
     - 14.9
     - 0.730 ohm / 51.6
     - 0.982 ohm / 38.4
     - 0.521 ohm / 72.4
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
     - 167.2
     - 177.3
     - 153.5
   * - il_worst
     - max 12 dB
     - 8.69
     - 10.02
     - 7.87
   * - il_spread
     - max 4 dB
     - 2.16
     - 3.58
     - 2.40
   * - s11_band
     - max -10 dB
     - -19.83
     - -16.98
     - -14.65
   * - s22_band
     - max -10 dB
     - -20.84
     - -16.12
     - -15.25
   * - monotonic
     - max 0 steps
     - 0
     - 0
     - 0
   * - settling
     - max 50 ns
     - 26.8 (estimate at ss)
     - 
     - 

Every binding row is met before layout. The margins rest on the spiral model, whose Q is an upper estimate (section 3), and the phase range at ff (153.5 deg) and the spread at ss (3.58 dB) are the thinnest. The settling figure is the sizer's estimate t = R C ln(S vdd / 2) at ss, not a simulation. The extracted phase shifter, its benches, corners and mismatch come with the load, hybrid and top cells.
