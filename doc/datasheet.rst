=====================================
RTPS datasheet
=====================================

1. Design
=========

The phase shifter is a lumped two-section low-pass quadrature hybrid whose through and coupled ports end in two instances of one reflective load. Each load holds an IMOS varactor C1 in series with the inductive branch L2 to the tuning node, in parallel with L1 and a D=S=B varactor C2 to ground. Both varactors are sg13_lv_nmos arrays tuned by one voltage from 0 V to vdd through Rfeed and the bypass capacitor Cbyp. The sizes below are the settled sizes of the run drawn-2026-12-23 (``incphase size`` on the drawn-array table, ``doc/runs/drawn-2026-12-23/``): C1 of 32 fingers of 0.5/1 um, C2 of 48 fingers of 2/1 um, L1 260 pH, L2 160 pH, Cbyp 1 pF, Rfeed 2 kohm and the hybrid of form lp2 at 1.025 f0. The reflective load is drawn and signed off (section 5). The hybrid and the phase shifter have no layout yet, so the phase shifter's figures of section 4 are those of the sizer's model and of the pre-layout deck.

2. Cells signed off
===================

The cells below pass signoff's drc, lvs and pex in ``signoff run signoff/rtps.toml`` of 2026-12-23. Their areas are signoff's figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Size
     - Area (um2)
   * - rtps_c1
     - IMOS sg13_lv_nmos array of C1
     - 32 fingers, W 0.5 um, L 1 um, in two rows
     - 92.9
   * - rtps_c2
     - D=S=B sg13_lv_nmos array of C2
     - 48 fingers, W 2 um, L 1 um, in three rows
     - 219.1
   * - rtps_load
     - reflective load (C1, C2, L1, L2, Cbyp, Rfeed)
     - section 5
     - 109,770
   * - rtps_spiral_l1, rtps_spiral_l2, rtps_spiral_hs, rtps_spiral_hp
     - TopMetal2 spirals (inductor2)
     - section 3
     - 56,572, 41,619, 13,961, 21,912

The arrays are folded into rows that share their substrate rings, with the gate brought up to a TopMetal2 pad over the block. The spirals take nearly all of the load's area.

3. Spirals
==========

Every spiral of the design is a one-turn octagonal TopMetal2 inductor of the kit's inductor2 geometry with two 32 um leads, chosen from the spiral table for the greatest Q between its pins at tt. The table comes from a filament solve of the drawn cell at 60 GHz at each corner's resistivity. At each pin a substrate branch (Cox in series with Rsi parallel Csi) and between the pins the spiral's own capacitance Cab complete the model. The table gives the run drawn-2026-12-23. Q is w L / R, and Qport the Q of the one-port between the pins with the branches and Cab.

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
     - 160.0
     - 24 / 2.1 / 95.01, 1
     - 31.9 fF / 6.67 kohm / 7.7 fF, 3.19 fF
     - 1.437 ohm / 42.0 / 32.0
     - 1.925 ohm / 31.6 / 24.7
     - 1.041 ohm / 57.6 / 42.3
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

4. Phase shifter before layout
==============================

The sizer judges the phase shifter on its full lossy network, with the drawn arrays' figures (section 5) and the spiral table, in 20 mV steps from 0 V to the corner's vdd, at 58-62 GHz. No design of its grid meets every budget on the drawn arrays, so it chose the design with the least shortfall (sizing report of the run drawn-2026-12-23, section 5). The table gives that model against the locked limits, and beside it the pre-layout deck of ``incphase prelayout``, which simulates the table's devices (one-finger sg13_lv_nmos instances with the RF model, without the arrays' wiring), cap_cmim, rppd and the spiral model.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Budget
     - Sizer, tt / ss / ff
     - Pre-layout deck, tt / ss / ff
   * - phase_range (deg)
     - min 150
     - 155
     - 157.2 / 157.6 / 152.4
     - 148.9 / 142.6 / 149.2
   * - il_worst (dB)
     - max 12
     - 11.5
     - 8.68 / 10.69 / 7.79
     - 7.17 / 8.47 / 6.45
   * - il_spread (dB)
     - max 4
     - 3.7
     - 1.86 / 3.75 / 2.75
     - 1.78 / 2.88 / 2.24
   * - s11_band (dB)
     - max -10
     - -11
     - -18.83 / -15.19 / -14.40
     - -18.05 / -14.79 / -14.13
   * - s22_band (dB)
     - max -10
     - -11
     - -18.68 / -15.18 / -14.46
     - -17.88 / -14.77 / -14.05
   * - monotonic (steps)
     - max 0
     - 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - settling (ns)
     - max 50
     - 
     - 24.2 (estimate at ss)
     - 

On the sizer's model every locked row is met at every corner, and two budgets are missed by less than their margins: the spread at ss (3.75 dB against 3.7) and the phase range at ff (152.4 deg against 155). With every spiral's L 3 % high the spread at ss reaches 4.84 dB and misses its limit (sizing report, section 6), so the spread is the row to watch once the phase shifter is extracted. The pre-layout deck misses the phase range at every corner. It lacks the 11.6 fF that the drawn C1's wiring puts from its gate to the substrate, and the extracted arrays, which signoff simulates, carry it; the load bench of section 5 on the extracted load agrees with the sizer's model of the same load. The settling figure is the sizer's estimate t = R C ln(S vdd / 2) at ss, not a simulation. The extracted phase shifter, its benches, corners and mismatch come with the hybrid and top cells.

5. Reflective load
==================

The load cell ``rtps_load`` is drawn by ``layout/rtps_load.tcl`` from ``build/sizes.tcl``. L2 and L1 face each other with their pins across a gap of 5.8 um. Their A pins are joined across the gap on TopMetal2 over C1's gate pad, C2's pad lies against L1's B pin above it, and Cbyp, a cap_cmim strip of 8 by 82.73 um, lies under L2's T pin below, with Rfeed (rppd, 0.5 by 3.665 um) at its far end. Its ports are P (C1's drain-source strap, Metal3), VT (Metal1) and VSS (Metal1). Its area is 109,770 um2, of which the spirals take 98,191 um2.

signoff simulates the project's own extracted netlist of the load: Magic's extraction of the cell without its spirals, every varactor with ``rfmode=1 pre_layout=0``, and each spiral from its device rule with its substrate branch and Cab. The interconnect check gives 1.13 pH of wiring on L1's branch and 0.67 pH on L2's, 0.44 % and 0.42 % of their inductance against a limit of 0.5 % (main job of 2026-12-23, ``build/report/wiring_rtps_load.txt``).

The load bench ``benches/load.sp`` drives P from 50 ohm at 60 GHz and steps VT from 0 V to vdd in 20 mV. The table gives its figures on the extracted load (``signoff run signoff/rtps.toml`` of 2026-12-23) beside the sizer's model of the same load (sizing report of the run drawn-2026-12-23, section 9), with the rows' limits. The limits are the bounds that the sizer's search holds the load to.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, tt / ss / ff
     - Sizer's model, tt / ss / ff
   * - load_phase_range (deg)
     - min 155
     - 167.79 / 165.30 / 166.68
     - 167.64 / 164.97 / 166.64
   * - load_rl_worst (dB)
     - max 9.0866
     - 8.622 / 8.802 / 8.271
     - 8.511 / 8.712 / 8.159
   * - load_rl_spread (dB)
     - max 3.7
     - 3.599 / 3.333 / 3.553
     - 3.676 / 3.440 / 3.625
   * - load_monotonic (steps)
     - max 0
     - 0 / 0 / 0
     - 0 / 0 / 0

Every row is met at every corner. The extracted load and the sizer's model agree within 0.33 deg and 0.12 dB, well inside 5 deg and 0.5 dB, because the sizer takes the drawn arrays' figures. The phase-range row is necessary but not sufficient: the lossy hybrid takes 7 to 14 deg of the load's range (sizing report, section 9).

The drawn arrays, extracted as signoff simulates them, against the varactor table for the same sizes at tt (``characterise/drawn_arrays.csv``, run drawn-2026-12-23), with C in fF and Q:

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn, 0 V
     - Table, 0 V
     - Drawn, 1.2 V
     - Table, 1.2 V
   * - C1 series
     - 29.81 / 10.57
     - 30.82 / 16.13
     - 131.1 / 1.30
     - 132.0 / 1.28
   * - C1 gate-side shunt
     - 11.59 / 1.38
     - 0.53 / 0.058
     - 13.05 / 2.34
     - 2.10 / 0.34
   * - C1 drain-source shunt
     - 7.73 / 1.92
     - 2.71 / 1.11
     - 6.67 / 1.01
     - 1.60 / 0.31
   * - C2
     - 129.1 / 2.15
     - 128.4 / 2.11
     - 525.9 / 1.01
     - 516.3 / 0.96

The C of C1's series element and of C2 is within 5 % of the table, but the drawn C1 carries 11.6 fF from its gate to the substrate and 7.7 fF from its drain and source, mostly the wiring of its gate straps, stacks and pad. The sizer takes the drawn figures of every element, and ``incphase check-drawn`` holds the drawn C at 0 V and vdd within 5 % of what the sizer used (0.01 % at these sizes). The method and the rounds that settled the sizes are in the load, network and hybrid models, section 7, and the run record.
