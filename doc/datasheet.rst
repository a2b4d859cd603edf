=====================================
RTPS datasheet
=====================================

1. Design
=========

The phase shifter is a lumped one-section low-pass quadrature hybrid whose through and coupled ports end in two instances of one reflective load. The hybrid's four spirals point at one hub from its four sides, and each of its nodes is where two leads cross, with the node's cap_cmim under it. Each load holds an IMOS varactor C1 in series with the inductive branch L2 to the tuning node, in parallel with L1 and a D=S=B varactor C2 to ground. Both varactors are sg13_lv_nmos arrays tuned by one voltage from 0 V to vdd through Rfeed and the bypass capacitor Cbyp. The sizes below are the settled sizes of the run hub-2026-12-23 (``incphase size`` with the drawn hub and the drawn-array table, ``doc/runs/hub-2026-12-23/``): C1 of 32 fingers of 0.5/1 um, C2 of 64 fingers of 1/0.13 um, L1 310 pH, L2 160 pH, Cbyp 1 pF, Rfeed 3 kohm and the hybrid of form lp1 at 1.045 f0, whose network model carries the mutual inductances of its drawn spirals. The load (section 5) and the hybrid (section 6) are drawn and signed off. The phase shifter has no top cell yet, so its figures in section 4 are those of the sizer's model and of the pre-layout deck.

IN and OUT must be AC-coupled or held at VSS. Through the spirals every node of the hybrid, and the drain and source of C1 in each load, sit on the hybrid's 20 kohm bleed to VSS, so a DC level V on a port moves the tuning voltage of C1 by about V and draws V^2 / 20 kohm, 72 uW at 1.2 V, past the 50 uW of the row dc_power.

The two-section hybrid (lp2) of the earlier runs matches better on the sizer's model, but its eight spirals cannot be drawn with their pins joined: at least two of its joins would be wires of over 100 um, some 50 pH each, which no signed-off simulation sees (design review, section 3).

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
     - 64 fingers, W 1 um, L 0.13 um
     - 69.4
   * - rtps_load
     - reflective load (C1, C2, L1, L2, Cbyp, Rfeed)
     - section 5
     - 112,190
   * - rtps_hybrid
     - lumped hybrid (four spirals, four cap_cmim, bleed)
     - section 6
     - 147,870
   * - rtps_spiral_l1, rtps_spiral_l2, rtps_spiral_hs, rtps_spiral_hp
     - TopMetal2 spirals (inductor2)
     - section 3
     - 60,024, 41,619, 22,291, 34,507

The arrays are folded into rows that share their substrate rings, with the gate brought up to a TopMetal2 pad over the block. The spirals take nearly all of the load's and the hybrid's area.

3. Spirals
==========

Every spiral of the design is a one-turn octagonal TopMetal2 inductor of the kit's inductor2 geometry, chosen from the spiral table for the greatest Q between its pins at tt. The load's spirals have 32 um leads; the hybrid's have the leads that its hub needs, and their d is chosen for their L with those leads. The table comes from a filament solve of the drawn cell at 60 GHz at each corner's resistivity. At each pin a substrate branch (Cox in series with Rsi parallel Csi) and between the pins the spiral's own capacitance Cab complete the model. The table gives the run hub-2026-12-23 (sizing report, section 4). Q is w L / R, and Qport the Q of the one-port between the pins with the branches and Cab.

.. list-table::
   :header-rows: 1

   * - Spiral
     - L at tt (pH)
     - w / s / d (um), lead (um)
     - Cox / Rsi / Csi per pin, Cab
     - R / Q / Qport at tt (27 degC)
     - R / Q / Qport at ss (125 degC)
     - R / Q / Qport at ff (-40 degC)
   * - rtps_spiral_l1 (L1)
     - 310.0
     - 16 / 2.1 / 152.00, 32
     - 35.3 fF / 9.45 kohm / 5.4 fF, 2.73 fF
     - 2.315 ohm / 50.5 / 31.7
     - 3.124 ohm / 37.7 / 24.8
     - 1.667 ohm / 69.7 / 41.0
   * - rtps_spiral_l2 (L2)
     - 160.0
     - 24 / 2.1 / 95.01, 32
     - 31.9 fF / 6.67 kohm / 7.7 fF, 3.19 fF
     - 1.437 ohm / 42.0 / 32.0
     - 1.925 ohm / 31.6 / 24.7
     - 1.041 ohm / 57.6 / 42.3
   * - rtps_spiral_hs (hybrid through arm)
     - 89.7
     - 14 / 2.1 / 47.68, 58.61
     - 17.2 fF / 8.79 kohm / 5.7 fF, 4.13 fF
     - 1.650 ohm / 20.5 / 18.5
     - 2.205 ohm / 15.6 / 14.1
     - 1.193 ohm / 28.0 / 25.0
   * - rtps_spiral_hp (hybrid cross arm)
     - 126.9
     - 20 / 2.1 / 70.17, 62.61
     - 26.8 fF / 6.71 kohm / 7.6 fF, 4.70 fF
     - 1.740 ohm / 27.5 / 22.4
     - 2.319 ohm / 20.9 / 17.2
     - 1.263 ohm / 37.5 / 29.9

The solve was compared with a 3D finite-element solve (Palace) of three drawn cells. For the one-turn load cell of an earlier run (w 9, d 50.95 um) its L between the pins at 60 GHz is 7.2 % low (98.6 against 106.3 pH), because the capacitance between the pins that the model holds is short of the field solve's, and for the hybrid spiral of that run within 5 % (test ``peec-palace-*`` in ``spiral_peec.test``). That is more than the 3 % L variant of section 4, so the spread margins of the L variants are the figures to watch after extraction. The hub's leads, about 27 and 31 um longer than the load's, carry about 0.39 pH and 0.016 ohm per um of both leads (Q about 9), so the hybrid's spirals have a lower Q than a spiral of the same L with 32 um leads.

Each drawn spiral was solved as a two-port with Palace over the ground it has in the circuit, with the loop of its ports' short standard taken off (run em-2026-12-23, ``doc/models.rst``, section 9). The table sets the field solve beside the model at 60 GHz, tt. The model is not fitted to these solves yet, and every row misses the acceptance of 3 % in L, 15 % in Q and 10 % in C (listed misses ``em-accept-l1``, ``-l2``, ``-hs`` and ``-hp``).

.. list-table::
   :header-rows: 1

   * - Spiral
     - Leff across the pins, solve / model (pH)
     - L between the pins, solve / model (pH)
     - C between the pins, solve / model (fF)
     - Q across the pins, solve / model
   * - rtps_spiral_l1 (L1)
     - 593.5 / 399.5
     - 306.0 / 310.0
     - 10.11 / 2.73
     - 12.7 / 31.7
   * - rtps_spiral_l2 (L2)
     - 224.3 / 186.6
     - 162.8 / 160.0
     - 10.43 / 3.19
     - 22.9 / 32.0
   * - rtps_spiral_hs (hybrid through arm)
     - 103.4 / 97.5
     - 90.4 / 89.7
     - 9.00 / 4.13
     - 18.7 / 18.5
   * - rtps_spiral_hp (hybrid cross arm)
     - 170.5 / 147.2
     - 128.7 / 126.9
     - 12.27 / 4.70
     - 20.6 / 22.4

The L between the pins agrees within 1.8 %, and the capacitance between the pins is 2.2 to 3.7 times the model's, so L1 and L2 read 49 % and 20 % more effective L and much less Q than the model at 60 GHz. Every load and hybrid row met on the model rests on that gap.

The spiral model fitted to the reference set (fit reference-1, ``doc/models.rst``, section 10), in which these four spirals had no part, meets the acceptance on all four. The table sets it beside the same field solves at 60 GHz (run em-2026-12-23, fit of run fit-2026-12-23).

.. list-table::
   :header-rows: 1

   * - Spiral
     - Leff across the pins, solve / fit (pH)
     - L between the pins, solve / fit (pH)
     - C between the pins, solve / fit (fF)
     - Q across the pins, solve / fit
   * - rtps_spiral_l1 (L1)
     - 593.5 / 596.3
     - 306.0 / 308.2
     - 10.11 / 9.98
     - 12.7 / 13.5
   * - rtps_spiral_l2 (L2)
     - 224.3 / 223.0
     - 162.8 / 162.9
     - 10.43 / 10.15
     - 22.9 / 24.3
   * - rtps_spiral_hs (hybrid through arm)
     - 103.4 / 104.9
     - 90.4 / 91.1
     - 9.00 / 9.29
     - 18.7 / 18.1
   * - rtps_spiral_hp (hybrid cross arm)
     - 170.5 / 172.5
     - 128.7 / 129.6
     - 12.27 / 12.24
     - 20.6 / 19.5

The design is not sized on the fit yet. Sized on it on a working branch (run record fit-2026-12-23), the drawn load reached a phase range of 121.8 deg at ss on signoff's load bench, against 155 deg, so the rows of sections 4 to 6 that rest on the present model are likely to be missed once the fit is taken in.

4. Phase shifter before layout
==============================

The sizer judges the phase shifter on its full lossy network, with the drawn arrays' figures (section 5), the spiral table and the hub's spirals, in 20 mV steps from 0 V to the corner's vdd, at 58-62 GHz. No design of its grid meets every budget, so it chose the design with the least shortfall (sizing report of the run hub-2026-12-23, section 5). The table gives that model against the locked limits, and beside it the pre-layout deck of ``incphase prelayout`` of the same sizes (``doc/runs/hub-2026-12-23/prelayout.txt``), which simulates the table's devices (one-finger sg13_lv_nmos instances with the RF model, without the arrays' wiring), cap_cmim, rppd and the spiral model.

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
     - 156.5 / 152.8 / 155.9
     - 149.6 / 138.2 / 154.9
   * - il_worst (dB)
     - max 12
     - 11.5
     - 8.41 / 10.90 / 8.41
     - 7.26 / 8.78 / 7.14
   * - il_spread (dB)
     - max 4
     - 3.7
     - 1.63 / 3.85 / 3.57
     - 1.51 / 2.88 / 3.00
   * - s11_band (dB)
     - max -10
     - -11
     - -16.24 / -13.01 / -11.80
     - -15.48 / -12.22 / -11.47
   * - s22_band (dB)
     - max -10
     - -11
     - -16.13 / -13.04 / -11.76
     - -15.36 / -12.22 / -11.41
   * - monotonic (steps)
     - max 0
     - 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - settling (ns)
     - max 50
     - 
     - 30.1 (estimate at ss, VTUNE source of low impedance)
     - 

On the sizer's model every locked row is met at every corner, and two budgets are missed by less than their margins: the phase range at ss (152.8 deg against 155) and the spread at ss (3.85 dB against 3.7). Four rows are met only with the nominal spiral model (sizing report, section 6): with every spiral's L 3 % high the worst-state loss at ss reaches 12.14 dB and the spread at ss 5.26 dB, with L 3 % low the spread at ff reaches 4.09 dB, and with R 20 % high the phase range at ss falls to 149.3 deg. The spread and the phase range at ss are the rows to watch once the phase shifter is extracted. The pre-layout deck misses the phase range at tt and ss. It lacks the 11.6 fF that the drawn C1's wiring puts from its gate to the substrate, which the extracted arrays carry; the load bench of section 5 on the extracted load agrees with the sizer's model of the same load. The settling figure is the sizer's estimate t = R C ln(S vdd / 2) at ss, not a simulation. It takes R as Rfeed alone, so it holds for a VTUNE source of low impedance. Both loads hang on one VTUNE, and a source of several kilohms shared by both fails the row at ss. Simulated at d998e42 on the extracted rtps_hybrid with two extracted rtps_load, the phase settles at ss in 17.1 ns from a VTUNE source of 50 ohm, in 45.3 ns from 3 kohm (falling edge), in 64.4 ns from 5 kohm and in 110 ns from 10 kohm.

The S-parameter rows of the table are small-signal figures, and input power is not characterised. The phase of a state moves with input power, most where the tuning slope is steepest. Simulated at d998e42 on the same cells at tt, against -30 dBm available at IN, -10 dBm moves the phase of the 0.2 V state by 9.3 deg with 0.41 dB of compression, and 0 dBm moves it by 30 deg (21 deg in the 0 V state).

5. Reflective load
==================

The load cell ``rtps_load`` is drawn by ``layout/rtps_load.tcl`` from ``build/sizes.tcl``. L2 and L1 face each other with their pins across a gap of 5.8 um. Their A pins are joined across the gap on TopMetal2 over C1's gate pad, C2's pad lies against L1's B pin above it, and Cbyp, a cap_cmim strip of 8 by 82.73 um, lies under L2's T pin below, with Rfeed (rppd, 0.5 by 5.63 um) at its far end. Its ports are P (C1's drain-source strap, Metal3), VT (Metal1) and VSS (Metal1). Its area is 112,190 um2, of which the spirals take 101,643 um2.

signoff simulates the project's own extracted netlist of the load: Magic's extraction of the cell without its spirals, every varactor with ``rfmode=1 pre_layout=0``, and each spiral from its device rule with its substrate branch and Cab. The interconnect check gives 0.78 pH of wiring on L1's branch and 0.64 pH on L2's, 0.25 % and 0.40 % of their inductance against a limit of 0.5 % (main job of 2026-12-23, ``build/report/wiring_rtps_load.txt``).

The load bench ``benches/load.sp`` drives P from 50 ohm at 60 GHz and steps VT from 0 V to vdd in 20 mV. The table gives its figures on the extracted load (``signoff run signoff/rtps.toml`` of 2026-12-23) beside the sizer's model of the same load (sizing report of the run hub-2026-12-23, section 9), with the rows' limits. The limits are the bounds that the sizer's search holds the load to; the worst-state bound is the 11.5 dB budget less two passes of the hub hybrid at ss, 1.4189 dB each without the spirals' mutuals; with them the final run gives 8.6625 dB, and the row keeps the tighter 8.6621 dB.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, tt / ss / ff
     - Sizer's model, tt / ss / ff
   * - load_phase_range (deg)
     - min 155
     - 166.43 / 164.21 / 165.20
     - 166.54 / 164.25 / 165.35
   * - load_rl_worst (dB)
     - max 8.6621
     - 8.202 / 8.431 / 7.871
     - 8.160 / 8.421 / 7.809
   * - load_rl_spread (dB)
     - max 3.7
     - 3.353 / 3.164 / 3.300
     - 3.436 / 3.282 / 3.362
   * - load_monotonic (steps)
     - max 0
     - 0 / 0 / 0
     - 0 / 0 / 0

Every row is met at every corner on the extracted load, the worst-state loss at ss by 0.23 dB. The extracted load and the sizer's model agree within 0.15 deg and 0.12 dB, well inside 5 deg and 0.5 dB, because the sizer takes the drawn arrays' figures. The phase-range row is necessary but not sufficient: the lossy hybrid takes 6 to 12 deg of the load's range (sizing report, section 9).

The drawn arrays, extracted as signoff simulates them, against the varactor table for the same sizes at tt (``characterise/drawn_arrays.csv``, C1 of the run drawn-2026-12-23 and C2 of the run hub-2026-12-23), with C in fF and Q:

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
     - 75.67 / 14.78
     - 95.28 / 8.62
     - 142.4 / 8.93
     - 182.4 / 5.76

The C of C1's series element is within 5 % of the table. The drawn C2 of 0.13 um fingers has 21 % less C than the table at 0 V and 22 % less at 1.2 V, with a higher Q, and the drawn C1 carries 11.6 fF from its gate to the substrate and 7.7 fF from its drain and source, mostly the wiring of its gate straps, stacks and pad. The sizer takes the drawn figures of every element, and ``incphase check-drawn`` holds the drawn C at 0 V and vdd within 5 % of what the sizer used (under 0.01 % at these sizes). The method and the rounds that settled the sizes are in the load, network and hybrid models, section 7, and the run record.

6. Lumped hybrid
================

The hybrid cell ``rtps_hybrid`` is drawn by ``layout/rtps_hybrid.tcl`` from ``build/sizes.tcl``, placed by the rule of ``layout/hub.tcl`` that the sizer also uses. The through spirals (``rtps_spiral_hs``, 89.7 pH) point at the hub from above and below, the cross spirals (``rtps_spiral_hp``, 126.9 pH) from the sides, and each lead runs on over its neighbour's lead to the middle of it. The four squares where the leads cross are the ports, each with a TopMetal2 pad and a cap_cmim under it (8.29 um square, 103.8 fF; THROUGH's 8.215 um, less the bleed's capacitance), joined by Vmim and TopVia2. One Metal5 plate under the hub holds the four capacitors' bottom plates and a substrate tap at the hub's centre, and a 20 kohm rppd (0.5 by 39.11 um) under the east spiral's leads bleeds THROUGH to VSS. The markers stand 39.66 and 40.66 um off the hub's centre lines, 12.0 um apart at their corners, room for a 6 um join of each port. The ports are IN, THROUGH, COUPLED and OUT (TopMetal2) and VSS (Metal1); THROUGH and COUPLED lie on the hub's right, where the loads are to sit. The cell's area is 147,870 um2.

signoff simulates the hybrid's own extracted netlist, made as the load's without varactors. Magic gives the bleed's body a node of 5.37 fF to the substrate, which the kit's rppd model already carries, so it is joined to ground.

The coupling check (``extract/coupling_check.py``, ``doc/runs/hub-2026-12-23/coupling.txt``) gives the mutual inductance of every pair of placed spirals from the drawn layout with the spiral solve's filaments at 60 GHz:

.. list-table::
   :header-rows: 1

   * - Pair
     - M (pH)
     - k (%)
   * - cross spirals, across the hub
     - 0.599
     - 0.474
   * - through spirals, across the hub
     - 0.176
     - 0.197
   * - each through spiral with each cross spiral
     - 0.182
     - 0.171

Every pair is under the 1 % limit. The sizer's network model carries these mutuals (sizing report, section 2), and signoff's extracted netlist cannot. Each lead ends on the centroid of its node capacitor's TopVia2 cuts, so the wiring check measures no wiring between the spirals' pins and the capacitors on any of the four arms (``make layout`` of 2026-12-23).

The hybrid bench ``benches/hybrid.sp`` runs ``.sp`` over 58-62 GHz in 0.5 GHz steps with 50 ohm ports. The table gives its figures on the extracted hybrid (``signoff run signoff/rtps.toml`` of 2026-12-23) beside the sizer's model of the same form with the mutuals (sizing report of the run hub-2026-12-23, section 2), with the rows' limits. Match and isolation are held to the -11 dB match budget. The imbalance and the quadrature error are each the one that alone would take the phase shifter's S11 to that budget with a full reflection at both loads; the loss of one pass is held to the pass that the load bound took at ss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, tt / ss / ff
     - Sizer's model, tt / ss / ff
   * - hybrid_match, worst S11 to S44 (dB)
     - max -11
     - -19.11 / -14.17 / -13.78
     - -19.58 / -14.09 / -14.30
   * - S11 / S22 (dB)
     - 
     - -19.11 / -20.13, -14.93 / -14.17, -13.78 / -14.58
     - -19.72 / -19.58, -14.09 / -14.19, -14.30 / -14.37
   * - hybrid_isolation, worst S41 and S32 (dB)
     - max -11
     - -17.67 / -17.64 / -13.64
     - -18.43 / -17.69 / -14.06
   * - hybrid_imbalance (dB)
     - max 2.5
     - 0.72 / 0.65 / 0.60
     - 
   * - hybrid_quadrature, from 90 deg (deg)
     - max 22.5
     - 2.21 / 4.98 / 2.98
     - 
   * - hybrid_loss, one pass at 60 GHz (dB)
     - max 1.4189
     - 1.023 / 1.405 / 0.901
     - 1.019 / 1.419 / 0.879

Every row is met at every corner, the loss at ss by 0.014 dB. The extracted hybrid and the sizer's model agree within 0.6 dB of match, 0.8 dB of isolation and 0.03 dB of loss; the model's match is the worse of its S11 and S22. The extraction's wiring capacitance of a port node is about 4.2 fF to ground and 2 fF to its neighbours, against the 8 fF per node that the sizer takes out of each capacitor, and signoff's netlist holds no mutual inductance, which the model has. S11 and S22 lie within 1.1 dB of each other at every corner (design review R15). The sizer's model gives no imbalance or quadrature figure.

A 3D finite-element solve (Palace, with gds2palace and the SG13G2 stack, ``tests/reference/palace_hybrid.py``) of the whole drawn cell gives its four-port S-parameters with 50 ohm lumped ports from each node's pad down to the Metal5 plate beside its capacitor, the MIM as drawn and the bleed's poly left out (``tests/cases/palace_rtps_hybrid.txt``). It ran on 6 cores in 1206 s with 13.4 GB. The table sets it beside the sizer's model at tt with the mutuals, S in dB, the split the phase of S21 less that of S31 and the loss -10 log10(\|S21\|^2 + \|S31\|^2):

.. list-table::
   :header-rows: 1

   * - Figure
     - Palace, 58 / 60 / 62 GHz
     - Sizer's model, 58 / 60 / 62 GHz
   * - S11
     - -15.89 / -12.91 / -10.81
     - -19.72 / -24.27 / -20.93
   * - S22
     - -17.31 / -13.89 / -11.53
     - -19.58 / -23.90 / -20.83
   * - S41
     - -19.11 / -15.23 / -12.81
     - -18.43 / -23.74 / -24.24
   * - S21
     - -3.67 / -3.97 / -4.35
     - -4.00 / -3.78 / -3.74
   * - S31
     - -5.24 / -5.47 / -5.78
     - -4.23 / -4.30 / -4.38
   * - split (deg)
     - 94.6 / 97.8 / 102.4
     - 90.0 / 90.7 / 91.5
   * - loss of one pass (dB)
     - 1.37 / 1.65 / 2.00
     - 1.10 / 1.02 / 1.04

The field solve does not agree with the model. Its match is best toward 58 GHz and reaches -10.8 dB at 62 GHz, past the -11 dB of the row hybrid_match, its coupled port gets 1.0 to 1.4 dB less, its split drifts from 94.6 to 102.4 deg, and it loses 0.3 to 1.0 dB more in one pass. The solved hybrid is tuned below the band. A likely cause, not checked on the hub's spirals, is the spiral model's L, which on the one-turn load spiral of an earlier run is 7.2 % short of Palace's (section 3). The signed-off figures above rest on that model, so the hybrid's rows are met on the model only; the three comparisons are listed misses (``hub-palace-*`` in ``hub.test``). The first drawing of the hub joined the capacitors to the tap by 2 um Metal5 strips; its field solve gave 2.4 dB between S21 and S31 at 60 GHz and a loss of 1.83 dB (``doc/runs/hub-2026-12-23/palace_strips.txt``), and the Metal5 plate of the cell as committed took that to 1.5 dB and 1.65 dB.

