=====================================
Load, network and hybrid models
=====================================

The sizer searches on three models, all in ``lib/incphase/``: the varactor model interpolated from the table, the reflective load, and the lumped hybrid. The phase shifter is solved on the full lossy network, with the hybrid as a 4-port terminated by both loads.

1. Varactor model
=================

The model reads the varactor table and interpolates each element (the D=S=B one-port, and the series, gate-side and drain-source elements of the IMOS two-port) linearly in fingers, W, L and tuning voltage. The interpolation acts on the admittance of one finger (B = C/n and G = C/(n Q)), so C and Q stay consistent. A point outside the grid is an error, never an extrapolation.

For the network, each element of the table becomes a series R and C with the same admittance at 60 GHz, with Cs = C (1 + 1/Q^2) and Rs = Q / (w C (Q^2 + 1)). Away from 60 GHz the element is taken as that series R and C.

2. Reflective load
==================

The load is C1 in series with L2 in parallel with the series pair L1 and C2, as section 1.1 of the plan gives it. It is described once, in ``lib/incphase/load.tcl``, as a list of elements on the nodes P (hybrid port), A (C1 gate), B (C2 gate), T (tuning node behind L2), VT (tuning input) and VSS (RF ground and p substrate). P, VT and VSS are the pins of the load cell. The elements of the list are given below, each pin with its node.

.. list-table::
   :header-rows: 1

   * - Element
     - Kind
     - Pins on nodes
     - Device
     - In the RF forms
   * - C1
     - imos
     - G A, DS P, SUB VSS
     - rtps_c1, sg13_lv_nmos array
     - yes
   * - L1
     - spiral
     - LA A, LB B
     - rtps_spiral_l1
     - yes
   * - L2
     - spiral
     - LA A, LB T
     - rtps_spiral_l2
     - yes
   * - C2
     - dsb
     - G B, B VSS
     - rtps_c2, sg13_lv_nmos array
     - yes
   * - Cbyp
     - cmim
     - PLUS T, MINUS VSS
     - cap_cmim, top plate on T
     - as a bypass
   * - Rfeed
     - rppd
     - 1 VT, 2 T, bn VSS
     - rppd
     - no

A bypass is a short in the lossless forms, so Cbyp is folded into L2 there. Rfeed is left out of the RF forms, because its 3 kohm lie beside the 2.7 ohm of Cbyp at 60 GHz. Every form of the load is made from this list, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Form
     - Procedure
   * - lossless network of one state
     - ``load::ideal_network``
   * - arguments of the closed form
     - ``load::closed_inputs``
   * - ngspice deck of ideal loads
     - ``load::ideal_deck``
   * - lossy network for the nodal solver, and its impedance
     - ``load::netlist``, ``load::impedance``
   * - pre-layout subcircuit (``netlists/rtps_load.spice``)
     - ``writers::load_lines``
   * - cell schematics (``cells/rtps_load.spice``, ``rtps_c1.spice``, ``rtps_c2.spice``)
     - ``writers::load_cell_lines``, ``writers::array_lines``

The lossless closed form is

.. code-block:: text

   Zx = jwL2 (w^2 L1 C2 - 1) / (w^2 C2 (L1 + L2) - 1)
   ZA = Zx || 1/(jwC1a)
   ZL = (ZA + 1/(jwC1s)) || 1/(jwC1p)

with C1 as a two-port: C1s in series, C1a from node A to ground and C1p from port P to ground (design review R1). Its arguments are the parts of the lossless network, and an element that the closed form does not cover is an error (test ``closed-inputs-extra``).

The lossy network carries the varactor elements as series R and C, the spirals with their R, the substrate branch at each pin and Cab, and Cbyp as a MIM capacitor with the kit's 55 mohm. ``load::impedance`` solves it nodally. The search and the sweeps of the full network take the load's reflection from ``sizer::gamma``, the same load written out by hand for speed, which is the only statement of the topology besides the list and the closed form's own expression. Tests ``gamma-list-table`` and ``gamma-list-plain`` in ``sizer.test`` hold it to the nodal solve of the list's lossy network at tt, ss and ff, for two designs at 0 V, vdd/2 and vdd and at 58, 60 and 62 GHz, with the spiral table's spirals and with plain spirals of Q 15. Over the 108 points of the two tests the largest difference of the reflection coefficient was 1.0e-15, computed on 2026-12-23 with the tests' own procedure (the bound is 1e-12). With L1 and L2 swapped in the list the difference exceeds 0.01 (test ``gamma-list-changed``).

The closed form printed in the reference (A New Millimeter Wave Phase Shifter for Phased Arrays, section 7.5.3) has the opposite sign on its w^2 C2 terms. On the plan's example (L1 = 150 pH, L2 = 100 pH, C1 = 60 fF, C2 = 40 fF, 60 GHz) it gives -j88.3 ohm where the netlist gives -j57.4 ohm.

The following comparison with ngspice .ac was run by ``load.test`` on three designs (one with L1 < L2) in all 61 states of the tt sweep, 183 states in all, each on ideal elements with the table's C values.

.. list-table::
   :header-rows: 1

   * - Expression
     - Shunts
     - Largest reflection-phase error against ngspice
   * - incphase closed form
     - C1a and C1p
     - 0.0002 deg
   * - incphase closed form
     - none
     - 0.0002 deg
   * - printed form of the reference
     - none
     - 178 deg

3. Network solver
=================

A network is a list of lumped elements (L with series R, C with series R, series RC, R). The solver builds the nodal admittance matrix with every port terminated in Z0 and takes S = 2 Z'/Z0 - I, where Z' is the inverse of the terminated matrix. The phase shifter's 2-port follows from the hybrid's 4-port S-matrix terminated at the through and coupled ports by the loads' reflection coefficients, S' = Saa + Sab G (I - Sbb G)^-1 Sba.

Test ``rtps-skrf-*`` in ``network.test`` writes the whole phase shifter as one netlist of lossy ideal elements (hybrid lp2 at ss with the spiral table's R, substrate branches and Cab and the MIM loss, both loads at 0 V, 0.54 V and 1.08 V; scikit-rf gets each substrate branch as Cox in series with the parallel impedance of Rsi and Csi) and solves it with scikit-rf's Circuit. S21 agrees within the 1 deg and 0.1 dB of the test at 58, 60 and 62 GHz.

The spirals come from the spiral table (``characterise/spiral_table.csv``, read by ``lib/incphase/spiral.tcl``). ``incphase spirals`` writes the shapes of each drawn cell from the Magic generator's own geometry (``spiral::geometry`` of ``layout/spiral.tcl``) and solves them with ``characterise/spiral_peec.py``: every straight piece of TopMetal2 and TopMetal1, leads included, is split into filaments across its width and thickness, graded towards the surfaces, with the partial self and mutual inductances of Grover and Ruehli, and the impedance between the pins is solved at 60 GHz at each corner's resistivity (TC1 3800 ppm/K, the corner's temperature and rmetal). Skin and proximity effects come from the filaments, so R follows roughly the square root of the resistivity (design review R13). The table holds one and two turns of w 4 to 24 um at s 2.1 um, with d from 1 um above the least the generator draws up to 200 um (one turn) and 120 um (two turns) in 10 um steps. Between rows L, R and the other figures are linear in d.

Each row also holds the substrate branch at each pin, Cox in series with Rsi parallel Csi (Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon", 2000): Cox is half the oxide capacitance of the drawn metal with the kit's area and fringe coefficients, and Rsi and Csi come from the 3.75 um epitaxial layer and the bulk of the SG13G2 Process Specification down to the spiral's outer radius. Cab is the capacitance between the pins from the spiral's own metal as the device rule counts it (facing leads in full, facing turns and TopMetal1 under TopMetal2 at a quarter). Lead terms per um of lead let the device rule's measured lead length change L, R and Cox. For a wanted L the sizer takes the geometry of the greatest Q between the pins at tt, branches and Cab included.

The ngspice model ``models/spiral.lib`` is written from the table by ``incphase spirals`` and gives its L and R for the instance's w, d, nr_r and lead, with the corners by rmetal and tc1 and tc2. The substrate branches and Cab are written beside it, by the pre-layout writer in the pre-layout deck and by the device rule in the extracted netlists, so that each is counted once.

Tests ``peec-grover-*`` compare the solve with Grover's bar, pair and square loop (within 0.6 %), ``peec-converge-*`` show that twice the filaments move L by under 0.2 % and R by under 0.2 %, and ``peec-palace-*`` and ``peec-kit-em-*`` compare it with the Palace solves in ``tests/cases/palace_*.txt`` and the kit's EM example. The Palace cases of one turn give 5 % to 7 % more L at 60 GHz than the model, which holds less capacitance between the pins than the field solve; the listed misses are in ``signoff/pending``.

4. Hybrid
=========

The hybrid is the pi equivalent of the branch-line coupler, with arms of Z0/sqrt(2) (1-2 and 4-3) and Z0 (1-4 and 2-3). Each 90 deg arm is one pi section or two of 45 deg. A section of a line Zc and length theta has the series reactance Zc sin(theta) and the end susceptance tan(theta/2)/Zc, as L and C in the low-pass form and as C and L in the high-pass form. For one low-pass section at 60 GHz and 50 ohm this gives 93.8 pH, 132.6 pH and 128 fF per node (test ``hybrid-hand``).

Every form is evaluated at the three locked corners, each with its cap corner (cap_cmim 1.0, 1.1 and 0.9 times typical), the spiral table's R at the corner and 8 fF of estimated wiring capacitance per node. The wiring capacitance and the capacitance of the spirals' substrate branches at f0 are taken out of the drawn values: a low-pass node gets a smaller MIM, and a high-pass node a smaller shunt inductor. The design frequency of each form is searched from 0.94 f0 to 1.06 f0 in steps of 0.005 f0 for the least worst match, which is the greatest of S11, S22 and S41 over 58-62 GHz at any corner (design review R3).

The table below was printed by ``bin/incphase report hybrid`` on 2026-12-23 (run hub-2026-12-23) from ``spec/rtps60.tcl``, with the spirals of the spiral table and, for lp1, the hub's leads. S11, S22 and S41 are the worst over 58-62 GHz. The pass loss is -10 log10(\|S21\|^2 + \|S31\|^2) at 60 GHz, and the worst column is its largest value over the match band.

.. code-block:: text

   form  design corner  cap    S11 dB   S22 dB   S41 dB   pass dB  worst dB
   lp1   1.045  tt      typ     -19.9    -19.8    -18.7      1.01      1.09
   lp1   1.045  ss      wcs     -13.9    -14.0    -17.6      1.42      1.58
   lp1   1.045  ff      bcs     -14.5    -14.6    -14.2      0.87      1.07
   lp2   1.025  tt      typ     -22.0    -21.9    -19.8      0.89      0.94
   lp2   1.025  ss      wcs     -15.8    -15.9    -19.7      1.21      1.31
   lp2   1.025  ff      bcs     -16.6    -16.8    -15.8      0.74      0.87
   hp1   1.010  tt      typ     -17.9    -17.9    -18.0      1.62      1.84
   hp1   1.010  ss      wcs     -12.4    -12.4    -16.6      2.08      2.13
   hp1   1.010  ff      bcs     -12.6    -12.6    -12.8      1.56      1.93
   hp2   0.990  tt      typ     -19.8    -19.8    -20.5      0.82      0.95
   hp2   0.990  ss      wcs     -13.5    -13.5    -16.4      1.11      1.23
   hp2   0.990  ff      bcs     -14.3    -14.3    -14.4      0.78      1.06

The layout draws the one-section low-pass form (lp1) only, so the choice is made among the drawn forms and the others are given for comparison. Its four spirals point at one hub from its four sides and each node is where two leads cross, with no wire between the spirals' pins; the eight spirals of a two-section form cannot all reach one hub (design review, section 3). The hub rule is ``layout/hub.tcl``, which the sizer and the generator both use: each lead ends at the middle of its neighbour's lead, and the markers of neighbours keep ``hybrid_marker_space_um`` (10.2 um) between their corners for the ports' joins, 2 m = c_t + c_c + sqrt(2) space with m the marker's distance from the hub's centre line and c its flat either side of the axis. Each hub spiral's d is chosen for its L with the lead that follows (``incphase::hybrid::hub_leads``), and the lead is lengthened until it is long enough. The hub's leads, 58.61 and 62.61 um against 32 um, cost about 0.3 dB per pass at ss (1.42 against 1.11 dB for lp1). The table above is at those leads, without the mutual inductances of the drawn spirals, which the sizer's network model adds (section 8); lp1 is chosen at 1.045 f0 with 89.7 pH (through arms), 126.9 pH (cross arms) and 104.4 fF at each port node, after the 8 fF of wiring and the spirals' substrate branches. These figures are for the hybrid alone with matched ports; the phase shifter's S11 and S22 with its loads are in the sizing report.

5. Speed
========

``make benchmark`` times one load candidate (C1 IMOS 8 x 1/0.5 um, C2 D=S=B 8 x 1/0.25 um, L1 150 pH, L2 100 pH) in all 61 tt states at 60 GHz. The network solver row takes both loads from ``sizer::gamma``, as the sweeps do. In the run of 2026-12-23 on the 8-core machine, with a load average of 1 to 2 from other jobs, it printed the following.

.. list-table::
   :header-rows: 1

   * - Evaluation
     - Time per candidate
     - Candidates per second
     - Against one ngspice run
   * - closed form, lossless load
     - 1.21 ms
     - 823
     - 39 times faster
   * - network solver, lossy hybrid and both loads
     - 3.78 ms
     - 264
     - 12.4 times faster
   * - one ngspice .ac run of the same ideal load
     - 46.9 ms
     - 21
     - 1

6. Wiring inductance
====================

Extraction gives the wiring between device pins only R and C, so its inductance is computed by the project's own interconnect check, ``extract/wiring_check.py``, from the drawn layout of a cell. The check fails a branch whose wiring exceeds 0.5 % of the branch's inductance (design review R12). A branch is a spiral with the nets on its two pins, and its inductance is the spiral's L in the sizes file (``l1_h`` and ``l2_h`` for the reflective load).

Each net is traced from its text in the top cell over TopMetal2 and TopMetal1, joined by TopVia2, with the metal of the spiral cells left out. A spiral pin is on the net where the net's metal touches the outer edge of the spiral's foot. A device pin is the centroid of the device's cuts under the net's metal: the TopVia2 cuts of a placed cell such as a varactor array's pad, or for a MIM capacitor drawn in the top cell the TopVia2 cuts over its MIM (its Vmim cuts where no TopVia2 lands on it). A net must touch at least one spiral pin and land on exactly one device pin.

From each spiral pin a strip of the net's metal runs to the device pin, straight where the centroid lies in front of the pin and L-shaped otherwise. Each leg is as wide as the net's metal inside a band of the pin's width along it, on TopMetal2 where that runs along the leg and on TopMetal1 elsewhere. The legs are split into filaments across width and thickness (TopMetal2 3 um, TopMetal1 2 um) and solved at f0 with the partial inductances of the spiral solve (section 3), so the skin and proximity effects at f0 are in the figures. The branch's wiring is the sum of the self partial inductances of its strips plus their mutual inductance with each other and with the spiral's two leads, where that mutual adds. The mutual is what the strips add to a series solve of the leads, less their self inductance. It cannot be left out, because a strip runs straight on from its lead: on the 2 um wires below it is more than twice the strips' self inductance.

The comparison below was run on 2026-12-23 on a one-turn spiral of w 20 um, s 2.1 um and d 80 um, with a straight TopMetal2 wire of the pin's width on each lead ending at a pad. The check ran on the layout written by ``tests/reference/wiring_cases.py lead``, and the spiral solve (``characterise/spiral_peec.py``) ran on the generator's shapes with both leads made as much longer. Test ``wiring-lead-solve`` repeats the 5 um row within 15 %.

.. list-table::
   :header-rows: 1

   * - Wire on each lead
     - Self of the strips
     - Check, self and mutual
     - Spiral solve, longer leads
   * - 2 um
     - 0.196 pH
     - 0.637 pH
     - 0.728 pH
   * - 5 um
     - 1.016 pH
     - 1.598 pH
     - 1.809 pH
   * - 10 um
     - 3.294 pH
     - 3.295 pH
     - 3.587 pH

The check stays 8 % to 13 % below the solve. The wires' mutual with the turns, which the check leaves out, is the likely cause; it was not computed on its own. The model also leaves out:

- the mutual between strips and leads of different branches, and between spirals;
- the return current, so every figure is a partial inductance;
- metal of the net outside the strips, such as a pad wider than the pin or a stub beyond the device pin;
- the inductance of the cuts and of the devices' own via stacks, and the spreading of the current from the centroid over the cuts;
- a path that turns more than once, which is measured along the L and fails where the net's metal does not run along it;
- the corners, because the solve is at 27 degC and typical resistivity.

The check writes one line per wire (net, spiral pin, device, metal, length and width of each leg, and the self inductance), one line per branch with its wiring, its share of the branch's inductance and PASS or FAIL, a line with the branch's mutual, the worst branch and the verdict. It exits 1 when a branch fails and 2 when it cannot check: a missing layout, cell, net text or sizes entry, a garbled sizes file, or a net that touches no spiral pin or lands on no single device pin. A net can also be reported without a limit from its text to its device pin or to a stack of TopVia1 cuts below it (port P of the load), and is left out with its reason where that cannot be traced. Tests ``wiring-grover-bar`` and ``wiring-grover-pair`` hold the solve to Ruehli's bar and Grover's pair within 2 %.

A cell can hold one spiral cell more than once, as the hybrid's hub holds each of its two. A branch is then the placement whose two pins its nets touch, and the report names each placement by its marker's centre. Where a device pin lies on a spiral pin's edge within the pin's width there is no strip, and the wire is reported with no wiring. That is the hub's case: each lead ends on the centroid of its node capacitor's TopVia2 cuts, and the device rule measures the lead up to that point into the spiral, so the four arms of ``rtps_hybrid`` show no wiring (``build/report/wiring_rtps_hybrid.txt``). What the hub does have, the spreading of each lead's current over the nine cuts of its capacitor, is among the terms left out above. As a bound, computed with the check's solve on 2026-12-23, 2.6 um of a 14 um lead run straight on to the farthest row of cuts would add 1.7 pH with its mutual to the lead (1.9 % of the through arm), but the cuts lie evenly either side of the lead's end, so the centroid stands for them. The field solve of the drawn cell (datasheet, section 6) holds the nodes as drawn. Tests ``wiring-twice-*`` and ``wiring-on-edge`` cover a cell placed twice and a device pin on the edge.

7. Drawn varactor arrays
========================

The varactor table (section 1) holds the kit's devices as the characteriser states them, one finger per instance with its share of the diffusion and the model's default ``pre_layout=1``. signoff simulates other devices. It gives every extracted sg13_lv_nmos ``pre_layout=0``, with which the kit model leaves out the gate fringe capacitance that it expects the extraction to add, and ``rfmode=1`` where the schematic marks the device so. Magic adds wiring capacitance only, and puts the junction area and perimeter of a whole array on one of its devices (design review R11). ``incphase drawn`` therefore measures C1 and C2 as drawn: it reads the netlists that ``signoff extract`` writes, gives every device ``rfmode=1 pre_layout=0`` as signoff does, and runs the table's decks and admittance formulas at tt, ss and ff from 0 V to vdd in 20 mV steps. The committed ``characterise/drawn_arrays.csv`` holds the drawn figures and their ratios to the table's figures of the same size.

The sizer multiplies every row of the table of the same corner, connection and L by the ratios at its tuning voltage, whatever its fingers and W. The interpolation acts on the admittance per finger, so a ratio measured at one finger count scales every other finger count and every point between the table's rows alike. It is exact at the measured size only. The wiring grows with the finger count about as the device does, but not with W, so a ratio taken to another W is wrong by the share of wiring that W changes. A connection and L that were not measured keep the table's figures, so the table holds every L measured so far: ``make drawn`` measures the arrays of the sizes and keeps the rows of the committed table at every other connection and L (``incphase drawn -keep``). With one L a connection the choice moved between an L measured and one not measured in every round (run hub-2026-12-23, rounds 1 to 7). The arrays are then drawn again at the new sizes and measured, and the check (``incphase check-drawn``) holds every drawn C at 0 V and vdd within 5 % of the figure the sizer took.

The following table compares the drawn arrays of the settled sizes of the run drawn-2026-12-23 (round C4 of its record, C1 of 32 fingers of 0.5/1 um, C2 of 48 fingers of 2/1 um) with the table at tt. The IMOS series element is C1s, its gate-side shunt C1a and its drain-source shunt C1p.

.. list-table::
   :header-rows: 1

   * - Element
     - Drawn at 0 V, C (fF) / Q
     - Table at 0 V, C (fF) / Q
     - Drawn at 1.2 V, C (fF) / Q
     - Table at 1.2 V, C (fF) / Q
   * - C1s
     - 29.81 / 10.57
     - 30.82 / 16.13
     - 131.1 / 1.30
     - 132.0 / 1.28
   * - C1a
     - 11.59 / 1.38
     - 0.53 / 0.058
     - 13.05 / 2.34
     - 2.10 / 0.34
   * - C1p
     - 7.73 / 1.92
     - 2.71 / 1.11
     - 6.67 / 1.01
     - 1.60 / 0.31
   * - C2
     - 129.1 / 2.15
     - 128.4 / 2.11
     - 525.9 / 1.01
     - 516.3 / 0.96

The C of C1s and C2 comes within 5 % of the table at these sizes only because two effects cancel. The following table takes them apart at 0 V, tt, on copies of the extracted netlists of round B1 (the same C1, and C2 of 64 fingers of 1/1 um) edited by hand (a study of the run, not part of the flow).

.. list-table::
   :header-rows: 1

   * - Netlist
     - C1s, C (fF) / Q
     - C2, C (fF) / Q
   * - extracted devices with the table's diffusion shares and ``pre_layout=1``
     - 30.77 / 16.76
     - 99.09 / 2.37
   * - the same with ``pre_layout=0``
     - 20.64 / 14.66
     - 69.22 / 1.73
   * - Magic's diffusion (the whole array's junction on one device), ``pre_layout=0``
     - 21.14 / 7.50
     - 71.06 / 1.69
   * - as extracted, with the wiring capacitance (the drawn array)
     - 29.81 / 10.57
     - 103.1 / 2.46

``pre_layout=0`` takes about 30 % off C at 0 V, and the extracted wiring (8.7 fF from G to DS on C1, 32 fF from G to B on C2) puts it back. The junction of the whole array on one device halves the Q of C1s at 0 V. C1a and C1p, which the table holds at under 3 fF, take the wiring from G and DS to the substrate (11.1 fF and 5.2 fF). With the drawn figures no design of the sizer's grid meets every budget (run record, rounds A2 and B2); with the table's C1a and C1p in their place one does. The sizer therefore chooses the design with the least shortfall against the budgets, and the sizes settled in two rounds at a design that meets every locked limit on the sizer's model and misses the spread budget at ss and the phase-range budget at ff by less than their margins (run record, sections 5 and 6).

8. Coupling between spirals
===========================

Extraction and the netlist hold no mutual inductance, so the coupling between the spirals of a drawn cell is computed by the project's check ``extract/coupling_check.py``. It fails a pair whose coupling factor k = M / sqrt(La Lb) exceeds 1 % in magnitude (plan, section 1.4).

Every spiral cell placed in the cell, at any depth, is measured as the device rule measures it (turns, w, s, d and each lead from its pin end to the outer edge of the turns) from the cell's own shapes, which is what the rule reads when it writes the device. The spiral is named by the nets on its two pins. A pin's net is the one text on TopMetal2 or TopMetal1 in the top cell that lies on the wiring joined to the pin's foot over TopVia2, with the spiral cells' metal left out. A pin with no such text or with two is an error, and so are two spirals that join the same two nets.

The current path from LA to LB is the spiral solve's path (section 3): the generator draws the measured geometry again (``spiral::geometry`` through ``incphase::spiral::shapes``, as for the spiral table), each lead is made as long as measured, and the shapes are placed as the cell is placed, mirror included. The drawn TopMetal2 and TopMetal1 inside the marker must match the regenerated metal within 0.1 % of its area, so a spiral that the generator did not draw stops the check. Each pair is split into filaments and solved as a two-port at f0 with the spiral solve's partial inductances and metal data. M is Im(Z12) / w with the current entering each spiral at LA, and La and Lb are the solves of each spiral alone, which are the spiral table's figures.

The check writes one line per spiral (nets, cell, place, geometry, leads and L), one line per pair with M, k and PASS or FAIL, the worst pair and the verdict, and with ``--mutuals`` a CSV of ``la_a,lb_a,la_b,lb_b,m_h,k`` with M in H and k as a fraction. It exits 1 when a pair fails and 2 when it cannot check: a missing or unreadable layout or cell, a cell without spirals, a pin without a single net, spirals whose metal overlaps other than where a lead of each crosses the other's on a net that both join (a node of the hybrid's hub), metal the generator does not draw, or a missing ``tclsh``. The CSV begins with comment lines that name the layout it was computed from.

The solve was compared with closed forms at 1 MHz, where the current is uniform, by the tests named below on 2026-12-23. The polygon loops have 64 sides and 1 um wide pieces.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
     - Closed form
     - Test
   * - concentric TopMetal2 loops, radii 50 and 100 um (Maxwell)
     - 54.80 pH
     - 54.86 pH
     - ``coupling-maxwell-coplanar``
   * - TopMetal2 over TopMetal1 loops, radius 100 um, 5.30 um apart (Maxwell)
     - 381.0 pH
     - 379.4 pH
     - ``coupling-maxwell-stacked``
   * - parallel bars of 50 by 2 um, 20 um apart (Grover)
     - 9.697 pH
     - 9.702 pH
     - ``coupling-grover-pair``

On the drawn load, ``coupling_check.py build/gds/rtps_load.gds --cell rtps_load`` run on 2026-12-23 gives M = 1.41 pH and k = 0.69 % between L1 and L2, which passes. On the drawn hybrid of the run hub-2026-12-23 (``doc/runs/hub-2026-12-23/coupling.txt``) the check gives 0.47 % for the cross spirals across the hub, 0.20 % for the through spirals across it and 0.17 % for each pair of neighbours; their leads are at right angles. ``make layout`` runs it on the hybrid, and the sizer's network model takes its CSV as committed (``characterise/hybrid_mutuals.csv``, section 4).

``coupling_check.py --study KEY ...`` gives k of spirals of the sizes file against the gap between their markers, for the second spiral turned by a multiple of 90 deg about its own centre and placed at a bearing from the first (0 deg beside it, 270 deg below its pins). The following table was made on 2026-12-23 by ``coupling_check.py --study spiral_hs spiral_hp`` with ``--turns 0,90,180``, then ``--bearing 270 --turns 180`` and ``--bearing 225 --turns 90``, from the hybrid spirals of ``build/sizes.tcl`` at 60 GHz (spiral_hs of w 10 um and d 37.16 um, 64.6 pH, and spiral_hp of w 16 um and d 55.03 um, 91.4 pH, each of one turn with 32 um leads). Beside means bearing 0 deg, facing means the second spiral below the first with its pins up (bearing 270 deg, turned 180 deg, feet touching at a 4 um gap), and adjacent is the diagonal neighbour around a hub (bearing 225 deg, turned 90 deg).

.. list-table::
   :header-rows: 1

   * - Pair and placement
     - k at 0 um
     - k at 20 um
     - k at 40 um
     - k at 60 um
   * - hs, hs beside, turned 0 / 90 / 180 deg
     - -0.11 / -0.70 / -1.00 %
     - 0.04 / -0.48 / -0.74 %
     - 0.11 / -0.34 / -0.57 %
     - 0.14 / -0.26 / -0.47 %
   * - hs, hp beside, turned 0 / 90 / 180 deg
     - -0.21 / -0.84 / -1.22 %
     - -0.02 / -0.58 / -0.92 %
     - 0.07 / -0.43 / -0.72 %
     - 0.13 / -0.33 / -0.59 %
   * - hp, hp beside, turned 0 / 90 / 180 deg
     - -0.36 / -1.15 / -1.54 %
     - -0.12 / -0.83 / -1.17 %
     - 0.02 / -0.62 / -0.93 %
     - 0.09 / -0.49 / -0.77 %
   * - hs, hs / hs, hp / hp, hp facing (k at 4 um in the first column)
     - 1.59 / 1.59 / 1.75 %
     - 0.36 / 0.48 / 0.64 %
     - 0.10 / 0.18 / 0.27 %
     - 0.00 / 0.05 / 0.12 %
   * - hs, hs / hs, hp / hp, hp adjacent
     - 0.24 / 0.25 / 0.24 %
     - 0.24 / 0.27 / 0.29 %
     - 0.21 / 0.25 / 0.28 %
     - 0.18 / 0.23 / 0.26 %

The figures are partial inductances of open paths. Each spiral's pins lie 12 to 18 um apart, and that offset couples to the other spiral with a term that falls only as 1/D, which is why k changes sign with distance beside and falls slowly with the gap. In the circuit the wiring that joins the pins carries the same currents and changes these terms, and it is not in the check. The model also leaves out:

- the wiring beyond the spirals' pins and its coupling to the spirals, which the wiring check (section 6) measures branch by branch without the spirals' turns;
- the return current, the substrate and the metal of other devices, so every figure is for the spirals alone;
- the corners, because the solve is at 27 degC and typical resistivity.
9. Field solves of the spirals
==============================

The spiral model rests on the filament solve and on the device rule's closed forms for the capacitances and the substrate. Both are checked against the field solver Palace, which the project did not write. ``make em`` runs the solves outside CI: it installs palace-solver 0.18.1.post5 and gds2palace 0.9.2 into ``build/em/venv``, draws each cell with the spiral generator (``spiral::write``), measures it with the device rule and solves it in its own run folder under ``build/em/runs``, ``EM_JOBS`` solves at once on ``EM_RANKS`` MPI ranks each (2 and 4 by default). The cells are the reference set of ``characterise/em_reference.txt`` (version reference-1, 15 cells: one and two turns, w 4 to 24 um, d from the least of the table to 200 um, the load's 32 um leads and the hub's 60 and 64 um) and the four drawn spirals of ``build/sizes.tcl``. A drawn spiral's case is named by its role and geometry, so a re-size that keeps the geometry keeps its solve. A case whose geometry, set and ground match is kept.

Each cell is solved as a two-port at 50, 55, 60, 65 and 70 GHz with gds2palace's SG13G2_FEM_200um stack-up, solid conductors with skin layers, a conductive substrate, an absorbing boundary 50 um out, cells refined to 3 um and order 2 (``characterise/palace_spiral.py``). Each pin is referred to the ground that it has in the circuit. The load's spirals sit over C1 and C2, whose substrate rings are the nearest ground, so their cells get a Metal1 plate; the hub's spirals end over the node capacitors, whose plate is Metal5, so theirs get a Metal5 plate. The plate is 2 um long and runs under both lead ends. Each port is a vertical sheet across its lead, 1 um in from the lead's end, from the lead's metal down to the plate.

The sheets and the plate close a loop of their own, which the circuit does not have in that place: on the smallest cell (ref01, w 4 um, d 20 um) it is 9.7 pH of 49.2 pH. Every case therefore comes with the short standard of its ports, the same leads, plate and sheets with the lead ends joined by a bar 2 um beyond the plate and no spiral, solved once for each lead metal, w, s and ground (``tests/cases/em_short_*.txt``). The loop of the short (1/Y11) is taken off the case's impedances. The bar and the 2 um of leads under it go with it, so the L left is a little low. That standard has not been compared with another.

The figures of a case follow from its Y matrix: across the pins with neither grounded, Z = (Y11 + Y22 + Y12 + Y21) / det Y; from LA with LB grounded, Z = 1/Y11; and the element between the pins, with L and C from 1/Leff = 1/L - w^2 C by least squares over the sweep and the self-resonance from them. With the short, the element is what is left of the across impedance beside the two shunts in series. The model is the device rule's netlist of the same cell on ``models/spiral.lib`` in ngspice at 27 degC and rmetal 1, as signoff simulates it (``characterise/em_cases.py``). It must agree with the solve within 3 % of effective L and 15 % of Q at 55, 60 and 65 GHz, across and grounded, within 10 % of the C between the pins, and within 5 % of the self-resonance where the solve's lies below 85 GHz. The tests ``em-hand-*`` hold the figures to hand calculations of pi networks, ``em-model-second-simulation`` holds the ngspice side to the numpy side on one network, and ``em-*-over`` and ``em-*-under`` put a model just past and just inside each bound.

The table gives each cell at 60 GHz from run em-2026-12-23, the solve with the loop of its short standard taken off beside the model, with the C at LA the shunt Im(Y11 + Y12)/w. The cells named l1, l2, hs and hp are the drawn spirals of run hub-2026-12-23 (``rtps_spiral_l1``, ``rtps_spiral_l2``, ``rtps_spiral_hs`` and ``rtps_spiral_hp``). A negative Leff or Q lies past the self-resonance.

.. list-table::
   :header-rows: 1

   * - Cell
     - turns / w / d / lead / ground
     - Leff at 60 GHz, solve / model (pH)
     - L, solve / model (pH)
     - C between the pins, solve / model (fF)
     - Q at 60 GHz, solve / model
     - C at LA, solve / model (fF)
   * - ref01
     - 1 / 4 / 20 / 32 / Metal1
     - 39.5 / 41.2
     - 39.4 / 40.5
     - 0.31 / 2.05
     - 11.3 / 10.9
     - 0.79 / 1.28
   * - ref02
     - 1 / 4 / 200 / 32 / Metal1
     - 1467.2 / 701.1
     - 536.8 / 551.1
     - 7.85 / 2.05
     - 6.4 / 23.9
     - 0.94 / 1.37
   * - ref03
     - 1 / 8 / 60 / 32 / Metal1
     - 128.0 / 123.0
     - 114.8 / 116.0
     - 5.75 / 2.28
     - 21.8 / 22.6
     - 1.25 / 2.36
   * - ref04
     - 1 / 12 / 120 / 32 / Metal1
     - 360.6 / 289.4
     - 243.4 / 246.0
     - 8.55 / 2.50
     - 19.1 / 30.9
     - 1.70 / 3.58
   * - ref05
     - 1 / 16 / 180 / 32 / Metal1
     - 1018.2 / 528.9
     - 375.1 / 381.6
     - 10.82 / 2.73
     - 7.7 / 29.9
     - 2.08 / 4.82
   * - ref06
     - 1 / 20 / 100 / 32 / Metal1
     - 247.3 / 206.5
     - 178.5 / 177.2
     - 9.75 / 2.96
     - 22.4 / 32.0
     - 2.42 / 5.36
   * - ref07
     - 1 / 24 / 75 / 32 / Metal1
     - 154.3 / 134.3
     - 123.8 / 120.2
     - 9.82 / 3.19
     - 25.7 / 30.0
     - 2.80 / 5.92
   * - ref08
     - 1 / 24 / 200 / 32 / Metal1
     - 1922.8 / 640.9
     - 7.3 / 398.8
     - 1122.25 / 3.19
     - 3.3 / 26.1
     - 2.89 / 6.97
   * - ref09
     - 1 / 10 / 40 / 60 / Metal5
     - 88.4 / 86.5
     - 80.2 / 80.9
     - 7.51 / 3.98
     - 16.2 / 15.8
     - 1.30 / 3.33
   * - ref10
     - 1 / 16 / 60 / 60 / Metal5
     - 137.5 / 124.7
     - 112.3 / 111.4
     - 10.57 / 4.33
     - 20.1 / 20.7
     - 1.89 / 4.83
   * - ref11
     - 1 / 24 / 90 / 64 / Metal5
     - 257.3 / 200.4
     - 163.5 / 161.3
     - 14.42 / 5.01
     - 18.5 / 24.3
     - 2.59 / 7.01
   * - ref12
     - 2 / 4 / 30 / - / Metal1
     - 284.1 / 230.6
     - 203.0 / 193.3
     - 9.50 / 4.80
     - 9.6 / 9.3
     - 0.86 / 2.22
   * - ref13
     - 2 / 10 / 120 / - / Metal1
     - -285.3 / -1104.7
     - 531.6 / 801.6
     - 37.47 / 12.07
     - -23.1 / -19.3
     - 1.54 / 5.90
   * - ref14
     - 2 / 16 / 70 / - / Metal1
     - -448.0 / 4027.4
     - 399.9 / 443.1
     - 32.35 / 10.97
     - -16.3 / 0.6
     - 2.23 / 8.36
   * - ref15
     - 2 / 24 / 95 / - / Metal1
     - -183.8 / -571.9
     - 355.7 / 599.7
     - 57.07 / 17.87
     - -22.3 / -19.2
     - 3.09 / 12.57
   * - l1
     - 1 / 16 / 152 / 32.00 / Metal1
     - 593.5 / 399.5
     - 306.0 / 310.0
     - 10.11 / 2.73
     - 12.7 / 31.7
     - 2.09 / 4.72
   * - l2
     - 1 / 24 / 95.01 / 32.00 / Metal1
     - 224.3 / 186.6
     - 162.8 / 160.0
     - 10.43 / 3.19
     - 22.9 / 32.0
     - 2.87 / 6.18
   * - hs
     - 1 / 14 / 47.68 / 58.61 / Metal5
     - 103.4 / 97.5
     - 90.4 / 89.7
     - 9.00 / 4.13
     - 18.7 / 18.5
     - 1.68 / 4.26
   * - hp
     - 1 / 20 / 70.17 / 62.61 / Metal5
     - 170.5 / 147.2
     - 128.7 / 126.9
     - 12.27 / 4.70
     - 20.6 / 22.4
     - 2.28 / 5.90

Below resonance the element between the pins carries the filament solve's L: on the one-turn cells its L lies within -2.7 % and +3.0 % of the model's. What the model lacks is the capacitance between the pins, which the solves put at 1.9 to 4.0 times the device rule's Cab on every cell but the smallest and ref08, and the substrate loss of the large cells, whose Q falls to 0.13 to 0.4 of the model's where d is 150 um or more. The device rule's substrate branch gives 1.6 to 4.1 times the shunt at each pin that the solves show. The two-turn cells of w 10 um and more resonate below 60 GHz in the solve, and ref08 (w 24 um, d 200 um) lies so near its resonance that the fit of L and C fails on it. The model misses the acceptance on all 19 cells: on ref01, ref03 and hs by its effective L at 65 GHz (+4.3 %, -4.9 % and -6.7 % across) and its C, on ref09 by its C alone, and on the rest by L, Q and C together. Each miss is a listed miss ``em-accept-*`` with its figures. The fit of the capacitance between the pins, the substrate branch and a lateral path to the reference set, which these figures call for, is in section 10.

Half the cell size (1.5 um) moved the effective L across the pins by +1.5 % and the Q by +1.3 % on ref01 (140,202 unknowns, 180 s), and by +0.7 % and +4.4 % on hs (405,274 unknowns, 624 s and 4.2 GB on 4 ranks), at 60 GHz, within the 2 % and 5 % asked of the mesh. The Q of the cases is therefore a little low, by up to 4 % on the hub's cells.

10. Spiral model fitted to the field solves
===========================================

The spiral model is fitted to the field solves of the reference set reference-1 (section 9) and frozen with it in ``characterise/spiral_fit.txt``, which ``make em-fit`` writes outside CI with ``characterise/em_fit.py``; the forms are ``fitted_series`` and ``fitted_elements`` of ``extract/spiral_rule.py``. The fit is not yet taken into the design: the device rule's netlist, the spiral table, ``models/spiral.lib`` and the sizer still hold the model of sections 3 and 4, on which the committed sizes (run hub-2026-12-23) were made. Section 10.1 says why.

The network is the one the solves ask for. Each case's element between the pins is inductive with a C beside it of 5 to 14 fF and a loss that grows towards resonance, and its shunt at each pin is a nearly lossless 1 to 3 fF that hardly changes with d. The solves hold the substrate with no contact: the spiral couples into it through the oxide and the substrate couples out under the other half, so the substrate is a path between the pins rather than a shunt to ground. The elements, with w, d and the mean lead in um as the device rule measures them, Cox the oxide of the drawn metal at each pin (the kit's area and fringe coefficients, as before) and Cown the spiral's own coupling as the rule counts it (the facing leads in full, facing turns and TopMetal1 under TopMetal2 at a quarter):

- L = Lfil (1 + l_scale + l_aspect w/d) + l_offset_ph, with Lfil the filament solve's L between the pins;
- R = r_scale Rfil + r_substrate_ohm (d / 100 um)^r_power, the second term the substrate's loss, which grows with the loop;
- Cab = cab_own Cown + cab_oxide_ff (Cox / 10 fF)^cab_power - cab_small_ff (20 um / d) between the pins; the last term carries the small cells' C to near zero (ref01's case gives 0.31 fF) and is empirical: the fit does not say what it is physically;
- the lateral path Rlat = rlat_ohm (d / 100 um)^rlat_power in series with Clat = Cox / 2 between the pins, the two halves' oxide in series;
- at each pin Cox to a silicon node, and from there Rsi parallel Csi to ground, Csi = csi_width_ff w / 10 um + csi_ff and Rsi = qsi / (w0 Csi) at 60 GHz.

The fit takes the 11 one-turn cells of the set. The two-turn cells lie outside its range: those of w 10 um and more resonate at 35 to 44 GHz in their solves, and ref12 (w 4 um, d 30 um) alone cannot fix a turn count's terms. The fitted range is one turn, w 4 to 24 um, d 20 to 200 um and leads of 32 to 64 um; ``spiral_rule.outside`` names the figure that lies outside it, and ``fitted_elements`` refuses such a geometry. The residuals are the acceptance's own figures (effective L and Q across the pins and from one pin at 55, 60 and 65 GHz, and the series element's C) each over its bound, shaped so that their sum of squares grows as the fourth power past a bound; the C of ref08, whose case's own L/C fit takes rows past its resonance, is left out. The features of each cell come from the device rule's ``--features`` report of the cell as the generator draws it, and Lfil and Rfil from the table's rows as ``models/spiral.lib`` takes them.

The table gives each cell on the fit's network against its case with the short standard taken off, from the fit of run fit-2026-12-23: the worst error of effective L and of Q over the three frequencies and both connections, and the error of the series element's C. The four drawn spirals of run hub-2026-12-23 were not in the fit; they are the validation. The tests ``em-fit-accept-*`` in ``em.test`` judge every cell on the fit's network as ``em_fit.py check`` does, and ``em-fit-second-simulation`` holds that network to the same elements written as an ngspice subcircuit (``em_fit.py netlist``) and simulated by the acceptance's deck, within 0.01 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst L error
     - Worst Q error
     - C error (model / solve, fF)
     - Verdict
   * - ref01
     - 1.0 %
     - 10.6 %
     - +0.1 % (0.309 / 0.308)
     - pass
   * - ref02
     - 2.9 %
     - 17.1 %
     - +0.2 % (7.86 / 7.85)
     - miss (Q)
   * - ref03
     - 1.3 %
     - 4.3 %
     - -4.2 % (5.51 / 5.75)
     - pass
   * - ref04
     - 1.9 %
     - 6.0 %
     - -2.1 % (8.38 / 8.55)
     - pass
   * - ref05
     - 3.8 %
     - 8.9 %
     - -3.1 % (10.5 / 10.8)
     - miss (L)
   * - ref06
     - 1.3 %
     - 7.2 %
     - -2.7 % (9.49 / 9.75)
     - pass
   * - ref07
     - 2.1 %
     - 4.7 %
     - -4.4 % (9.38 / 9.82)
     - pass
   * - ref08
     - 2.9 %
     - 19.5 %
     - not met (the case's C is 1122 fF)
     - miss (Q, C, resonance)
   * - ref09
     - 2.2 %
     - 3.9 %
     - +7.3 % (8.06 / 7.51)
     - pass
   * - ref10
     - 1.2 %
     - 6.6 %
     - +0.4 % (10.6 / 10.6)
     - pass
   * - ref11
     - 0.8 %
     - 5.6 %
     - -2.8 % (14.0 / 14.4)
     - pass
   * - l1 of run hub-2026-12-23 (w 16, d 152)
     - 0.5 %
     - 10.4 %
     - -1.3 % (9.98 / 10.1)
     - pass
   * - l2 of run hub-2026-12-23 (w 24, d 95.01)
     - 1.6 %
     - 8.2 %
     - -2.7 % (10.2 / 10.4)
     - pass
   * - hs of run hub-2026-12-23 (w 14, d 47.68)
     - 1.6 %
     - 4.8 %
     - +3.3 % (9.29 / 9.00)
     - pass
   * - hp of run hub-2026-12-23 (w 20, d 70.17)
     - 1.2 %
     - 7.4 %
     - -0.2 % (12.2 / 12.3)
     - pass

ref02, ref05 and ref08 are the three cells of d 180 and 200 um, whose self-resonance lies at 69 to 79 GHz; they are listed misses with their figures (``em-fit-accept-ref02``, ``-ref05``, ``-ref08``), as are the four two-turn cells, which the fit does not judge. On the filament solve's R the fit puts r_scale near 0.8: the solves give the small cells about a fifth less R than the filament solve, whose cause was not looked into. As a hand check, the part of Cab that grows with the oxide of w 24 um, d 100 um is 0.62 of parallel plates over the drawn area (the kit's 11.23 um of oxide below TopMetal2 at er 4.1 in series with 3.75 um of epitaxial silicon, the two halves in series; ``fit-hand-substrate``), within the factor of 2 that the check asks. What the fit cannot cover is a substrate with a contact near the spiral, which the circuit's substrate rings give and the solves do not hold: there the lateral path would shrink and the shunt to ground grow.

10.1 Taking the fit into the design
-----------------------------------

On a working branch the fit was taken into every consumer: the device rule writes the fitted elements, the filament solver writes them into the table, the table's reader corrects L and R, ``models/spiral.lib`` is written from the corrected rows, and the sizer's networks carry the lateral path. The sizer then ran on it four times, each with the layout and, on the last, ``signoff run``; the rounds are in run record fit-2026-12-23. On the fitted model no design of the sizer's grid comes near the budgets: the least shortfall of the first round, with no layout constraint, left the phase range at ss at 127 deg against 155. Each round's layout found a constraint of the load's plan that the sizer does not hold (C1's room on A, C2's pad on L1's B pin, the wiring of the gap against 0.5 % of each L), and the last round, which met them, gave on signoff's own benches of the drawn load and hybrid a load phase range of 121.8 deg at ss (121.8 to 135.0 over the corners, against 155), a spread of 4.37 dB at ff (against 3.7) and a hybrid loss of 1.54 dB at ss (against 1.42), with DRC, LVS and the extraction clean. Those three rows are met by the committed design on the present model, and a row once met may not be listed as unmet, so taking the fit in would fail CI. The fit therefore stays beside the design until the rows that it moves are settled, and the present model's misses against the field solves stay listed (``em-accept-*``).
