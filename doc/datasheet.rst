=====================================
RTPS datasheet (pre-layout)
=====================================

1. Design
=========

The phase shifter is a lumped two-section low-pass quadrature hybrid whose through and coupled ports end in two instances of one reflective load. Each load holds an IMOS varactor C1 in series with the inductive branch L2 to the tuning node, in parallel with L1 and a D=S=B varactor C2 to ground. Both varactors are sg13_lv_nmos arrays tuned by one voltage from 0 V to vdd through Rfeed and the bypass capacitor Cbyp. The sizes below are those of the run size-2026-12-23 (``incphase size`` and ``incphase prelayout`` of 2026-12-23 on the spiral table, ``doc/runs/size-2026-12-23/``). The phase shifter has no layout yet, so every figure of section 4 is pre-layout.

2. Cells signed off
===================

The cells below pass signoff's drc, lvs and pex (``signoff run signoff/rtps.toml`` of 2026-12-22). Their areas are signoff's figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Area (um2)
   * - rtps_c1
     - IMOS sg13_lv_nmos array C1, folded
     - 32 fingers, W 0.5 um, L 1 um
     - 92.9
   * - rtps_c2
     - D=S=B sg13_lv_nmos array C2, folded
     - 64 fingers, W 1 um, L 1 um
     - 189.7
   * - rtps_spiral_l1, rtps_spiral_l2, rtps_spiral_hs, rtps_spiral_hp
     - TopMetal2 spirals (inductor2)
     - section 3
     - 

The varactor arrays are drawn at the last sizes of the run drawn-2026-12-23 (round B1 of ``doc/runs/drawn-2026-12-23/rounds.rst``) and passed drc, lvs and pex in ``signoff run signoff/rtps.toml --only drc,lvs,pex`` of 2026-12-23. On the drawn arrays the sizer found no design within its budgets, so these sizes are not those of sections 1, 3 and 4, which remain the run size-2026-12-23.

3. Spirals
==========

Every spiral of the design is a one-turn octagonal TopMetal2 inductor of the kit's inductor2 geometry with two 32 um leads, chosen from the spiral table for the greatest Q between its pins at tt. The table comes from a filament solve of the drawn cell at 60 GHz at each corner's resistivity. At each pin a substrate branch (Cox in series with Rsi parallel Csi) and between the pins the spiral's own capacitance Cab complete the model. The table gives the run size-2026-12-23. Q is w L / R, and Qport the Q of the one-port between the pins with the branches and Cab.

.. list-table::
   :header-rows: 1

   * - Spiral
     - L at tt (pH)
     - w / s / d (um), turns
     - Cox / Rsi / Csi per pin, Cab
     - R / Q / Qport at tt (27 degC)
     - R / Q / Qport at ss (125 degC)
     - R / Q / Qport at ff (-40 degC)
   * - rtps_spiral_l1 (L1)
     - 260.0
     - 20 / 2.1 / 136.85, 1
     - 36.9 fF / 7.73 kohm / 6.6 fF, 2.96 fF
     - 1.924 ohm / 51.0 / 32.5
     - 2.587 ohm / 38.2 / 25.5
     - 1.389 ohm / 70.1 / 41.9
   * - rtps_spiral_l2 (L2)
     - 190.0
     - 24 / 2.1 / 109.45, 1
     - 35.3 fF / 6.63 kohm / 7.7 fF, 3.19 fF
     - 1.550 ohm / 46.2 / 32.8
     - 2.078 ohm / 34.7 / 25.5
     - 1.123 ohm / 63.4 / 42.8
   * - rtps_spiral_hs (hybrid through arm)
     - 64.7
     - 10 / 2.1 / 37.16, 1
     - 10.3 fF / 13.8 kohm / 3.6 fF, 2.39 fF
     - 1.274 ohm / 19.1 / 18.3
     - 1.719 ohm / 14.4 / 13.8
     - 0.916 ohm / 26.2 / 25.0
   * - rtps_spiral_hp (hybrid cross arm)
     - 91.5
     - 16 / 2.1 / 55.03, 1
     - 17.0 fF / 9.46 kohm / 5.3 fF, 2.73 fF
     - 1.275 ohm / 27.1 / 24.7
     - 1.711 ohm / 20.4 / 18.7
     - 0.920 ohm / 37.1 / 33.5

The solve was compared with a 3D finite-element solve (Palace) of three drawn cells. For the one-turn load cell of the last run (w 9, d 50.95 um) its L between the pins at 60 GHz is 7.2 % low (98.6 against 106.3 pH), because the capacitance between the pins that the model holds is short of the field solve's, and for the hybrid spiral of that run within 5 % (test ``peec-palace-*`` in ``spiral_peec.test``). That is more than the 3 % L variant of section 4, so the spread margins of the L variants are the figures to watch after extraction.

4. Pre-layout figures
=====================

The pre-layout deck simulates the phase shifter with the kit's devices (one-finger sg13_lv_nmos instances with the RF model, cap_cmim, rppd) and the spiral model of ``models/spiral.lib`` with its substrate branches and Cab, in 20 mV steps from 0 V to the corner's vdd, at 58-62 GHz. The table gives the run size-2026-12-23 against the locked limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - phase_range
     - min 150 deg
     - 170.8
     - 159.0
     - 175.8
   * - il_worst
     - max 12 dB
     - 8.45
     - 10.01
     - 8.19
   * - il_spread
     - max 4 dB
     - 1.40
     - 2.51
     - 2.88
   * - s11_band
     - max -10 dB
     - -19.66
     - -14.92
     - -15.23
   * - s22_band
     - max -10 dB
     - -19.48
     - -15.03
     - -15.34
   * - monotonic
     - max 0 steps
     - 0
     - 0
     - 0
   * - settling
     - max 50 ns
     - 29.8 (estimate at ss)
     - 
     - 

The sizer's own network gives the same rows within 0.7 deg and 0.13 dB. It also judges every row with every spiral's L 3 % high, 3 % low and its R 20 % high (design review R14). The table gives the least margin to the locked limit of each row over the three corners, nominal and in each variant (sizing report of the run, section 6).

.. list-table::
   :header-rows: 1

   * - Row
     - Nominal
     - L +3 %
     - L -3 %
     - R +20 %
   * - phase_range (deg)
     - 9.61 (ss)
     - 8.98 (ss)
     - 11.56 (ss)
     - 6.45 (ss)
   * - il_worst (dB)
     - 1.86 (ss)
     - 1.12 (ss)
     - 2.43 (ss)
     - 1.65 (ss)
   * - il_spread (dB)
     - 1.08 (ff)
     - 0.18 (ss)
     - 0.18 (ff)
     - 0.95 (ff)
   * - s11_band (dB)
     - 4.93 (ss)
     - 4.01 (ss)
     - 3.69 (ff)
     - 4.67 (ss)
   * - s22_band (dB)
     - 5.04 (ss)
     - 4.08 (ss)
     - 3.78 (ff)
     - 4.77 (ss)

Every binding row is met before layout with the margins of the budgets (5 deg of range, 0.5 dB of worst-state loss, 0.3 dB of spread, 1 dB of match) and in every spiral variant. The spread is the row met most thinly in the variants, 0.18 dB. The settling figure is the sizer's estimate t = R C ln(S vdd / 2) at ss, not a simulation. The extracted phase shifter, its benches, corners and mismatch come with the load, hybrid and top cells.
