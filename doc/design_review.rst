=============
Design review
=============

1. Findings of the plan review
==============================

The review of the plan found nine failing cases, R1 to R9, its second reading R10 to R15, and its reading of the field solves R16 to R20, of which R18 comes with the field solves of the drawn hybrid and load. Each row gives the case, its severity, the change made for it and what covers it now. A test named in the last column is in ``tests/`` and runs in ``make test``. Where the part does not exist yet, the column names the step of the plan (Order of work, section 5) that adds the cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C1 tabulated as a one-port. Part of its gate capacitance is a shunt from node A to ground, not in series, and a load sized on the one-port figure loses tens of degrees at 0 V.
     - high
     - The characteriser measures IMOS as a two-port: series from -Y12, gate-side shunt from Y11 + Y12, drain-source shunt from Y22 + Y12.
     - ``r1-sum``, ``r1-series-less`` and ``r1-every-row`` in ``varactor.test`` (series plus gate shunt equals the D=S=B total within 1 % in every tt row), and ``closed-ngspice`` in ``load.test`` (closed form with both shunts against ngspice .ac in 183 states of three designs, within 1 deg). The extracted phase range comes with step 6.
   * - R2
     - The loss estimate 2 IL(hybrid) + \|Gamma\| leaves out the wave that a lossy hybrid leaks past its isolation, so the loss spread is underestimated by several dB.
     - high
     - Every candidate is evaluated on the full lossy network, and the scikit-rf reference gets the same lossy hybrid.
     - ``rtps-skrf-*`` in ``network.test`` (the whole phase shifter with lossy hybrid and loads against scikit-rf, 1 deg and 0.1 dB at 58, 60 and 62 GHz). The sizer judges every refined candidate on this network at every corner (sizing report, section 5), and the pre-layout deck on kit devices agrees with it within the test's 3 deg of range and 0.5 dB of loss at tt (``run-against-model`` in ``prelayout.test``). il_worst and il_spread at ss on the extracted phase shifter come with step 6.
   * - R3
     - The one-section low-pass hybrid meets S11 over 58-62 GHz with typical MIM but not with cap_cmim 10 % high, because the corner moves its centre by about 5 %.
     - high
     - The hybrid is sized at the typical, wcs and bcs cap corners with the wiring capacitance, and its form is chosen for the worst corner.
     - ``bin/incphase report hybrid`` (every form at every cap corner, ``doc/models.rst``), ``hybrid-corner-spread`` in ``network.test`` and ``cap-factors-kit`` in ``spec.test``. The drawn hybrid (form lp1, section 3 below) on its own extracted netlist in the hybrid bench of ``signoff run signoff/rtps.toml``: worst S11 to S44 over 58-62 GHz of -19.1, -14.2 and -13.8 dB at tt, ss and ff against the row hybrid_match (max -11 dB), beside -19.6, -14.1 and -14.3 dB on the sizer's model (datasheet, section 6). The field solve of the drawn cell (Palace, typical materials) reaches -10.8 dB at 62 GHz, tuned below the band; that disagreement with the model is a listed miss (``hub-palace-*``), so R3 is covered on the spiral model only. s11_band and s22_band of the phase shifter come with step 6.
   * - R4
     - The settling budget used typical values of Rfeed and Cbyp and left out the varactors.
     - medium
     - The budget is taken at ss with wcs resistor and MIM spreads and the varactors, with the phase slope from the steepest 20 mV step of the ss and ff sweeps.
     - ``settle-hand``, ``rppd-factor-hand``, ``rppd-kit`` and ``tuning-largest`` in ``sizer.test``. The sizer takes S from the steepest 20 mV step of its ss and ff sweeps and sizes Rfeed at ss (sizing report, section 7). The settling row on the extracted phase shifter comes with step 6.
   * - R5
     - The spiral model had no temperature or metal corner, so spiral Q at 125 degC was overestimated.
     - medium
     - The spiral model carries TC1 and the corner parameter rmetal of the locked corners.
     - ``spiral-r-hot`` and ``spiral-r-corner`` in ``spiral.test`` (spiral R at 60 GHz, 125 degC and rmetal 1.318 against a hand calculation), ``spiral-ngspice-hot`` (the ngspice model gives the same R), and ``limits-corner-values`` in ``limits.test``. The sizer takes every spiral's R at each corner from this model.
   * - R6
     - Two planted faults may not fail their checks: halving the larger varactor in one load only, and scaling L2 by 0.7.
     - high
     - The sizer reports which rows each fault fails on its own model. The L2 fault goes into the spiral generator, so LVS fails. The phase-range part of the halved-varactor fault is a locked pending row.
     - The gate-to-bulk fault of the varactor generator is a fault entry of the sign-off configuration with fails = lvs, and signoff reports it caught. The sizer reports on its own model which rows each fault fails (sizing report of run size-2026-12-22, section 8): the halved larger varactor (C1) fails il_worst, il_spread, s11_band and s22_band, and L2 scaled by 0.7 fails phase_range at every corner. The L2 fault is also planted in the spiral layout generator, and signoff reports it caught by lvs of rtps_spiral_l2 (the kit's deck reads the smaller diameter). The hybrid spacing fault comes with the hybrid cell. The locked pending row for the phase-range part of the halved-varactor fault was dropped at step 1, because signoff fails a pending row under which nothing fails and that fault is not planted yet. The fault entry of step 6 must therefore be caught by phase_range, or its miss is written down with its figure.
   * - R7
     - The VGA's steering device took its base from vdd while the cascode base sat on vcc, so the gain barely moved.
     - high
     - Both common-base bases come from vcc through a resistor network, with the difference set by currents in sg13_hv_nmos.
     - Step 8 (gain_range at every corner).
   * - R8
     - In power-down the steering base was pulled to 0 V while the cascode node floated up, past BVEBO and BVCEO.
     - high
     - Power-down ties the steering base to the cascode base and holds the cascode node with a switched divider. A locked row veb_reverse was added.
     - Step 8 (vce_breakdown and veb_reverse rows); the power-down crossing in step 7.
   * - R9
     - 13 mA at vcc = 1.65 V exceeds the 20 mW row at ff.
     - medium
     - Two stages from the start within 11.5 mA from both supplies.
     - Step 8 (dc_power at ff, gain at ss).
   * - R10
     - With honest spiral Q the hybrid costs 2.8 dB in two passes at ss and the load's worst state 10.3 dB, so the first sizing reaches 12.2 to 12.7 dB of worst-state loss and about 4.1 dB of spread at ss, and about 149.7 deg at ff.
     - high
     - The spiral current-sheet model is replaced by a spiral table from a filament solve of the drawn cells with a substrate branch at each pin and the spiral's own capacitance between its pins. The sizer's budgets are the locked limits less the margins for layout (155 deg, 11.5 dB, 3.7 dB, -11 dB), and the search was widened: 100 screen candidates refined, the refine scored at every corner with spiral L at +-3 %, every hybrid form tried, and spiral widths up to 24 um, which the six recorded attempts show to be the change that met every row.
     - The pre-layout check of run size-2026-12-23 at tt, ss and ff: 159.0 deg, 10.01 dB, 2.88 dB and -14.92 dB at their worst corners, every row within its budget (``doc/runs/size-2026-12-23/``). il_worst, il_spread and phase_range after extraction come with step 6.
   * - R11
     - signoff simulates the extracted varactors with ``pre_layout=0``, Magic's wiring capacitance and the junction of a whole array on one device, so it would judge another load than the one sized on the table.
     - high
     - C1 and C2 are drawn as folded arrays from the sizes, and ``incphase drawn`` measures their extracted netlists as signoff simulates them. The sizer takes the table with the drawn-to-table ratios of every element of the same corner, connection and L. On the drawn arrays no design meets every budget, because the arrays' wiring puts 11.6 fF on C1's gate side where the table has 0.5 fF, so the sizer chooses the design with the least shortfall against the budgets. The sizes settled in two rounds of the run drawn-2026-12-23 (C1 32 x 0.5/1 um, C2 48 x 2/1 um, L1 260 pH, L2 160 pH), which meet every locked limit on the sizer's model and miss the spread budget at ss (3.75 dB) and the phase-range budget at ff (152.4 deg). The own extracted load carries every varactor with ``rfmode=1 pre_layout=0``.
     - ``drawn-committed`` and ``drawn-check-*`` in ``drawn.test`` (the committed drawn C at 0 V and vdd against the sizer's look-up within 5 %, cases at 4.9 % and 5.1 % on either side, missing and garbled tables), ``make drawn-check`` (the built arrays against the committed ratios) and signoff's rebuilt check of ``characterise/drawn_arrays.csv``; ``load-extract-rfmode`` in ``load_extract.test`` (every varactor device of the load's own netlist with the RF model). The load bench of ``signoff run signoff/rtps.toml`` of 2026-12-23 on the extracted load gives the sizer's model of the same load within 0.4 deg of phase range and 0.12 dB of return loss at tt, ss and ff (datasheet, section 5).
   * - R12
     - Wiring inductance that no signed-off simulation sees is worth about 0.4 dB of ss loss per 1 % of spiral L.
     - high
     - The spiral's leads (32 um from the pin end to the outer turn) are part of the device: the filament solve includes them, the table and the ngspice model carry L, R and Cox terms per um of lead, and the device rule measures the drawn lead and writes ``lead=``. In the reflective load every other RF join is a pad over the device it lands on: the spirals' pins face each other across a gap of 5.8 um over C1, C2's pad lies against L1's B pin and Cbyp's TopVia2 sit by L2's T pin. The interconnect check ``extract/wiring_check.py`` computes the wiring between spiral and device pins with the spiral solve's partial inductances, the strips' mutual with the leads included, and fails a branch over 0.5 % of its inductance; in the main job it gives 1.13 pH (0.44 %) on L1's branch and 0.67 pH (0.42 %) on L2's. On the hybrid's hub each lead ends on the centroid of its node capacitor's cuts, so the same check measures no wiring on its four arms (``doc/models.rst``, section 6). The coupling between spirals is the coupling check's (S4), and the own re-simulation comes with step 6a.
     - ``spiral-rule-lead`` and ``spiral-rule-lead-turns`` in ``spiral_rule.test`` (the rule's lead against the generator's within 0.1 um, one and two turns), ``spiral-model-lead`` in ``spiral_model.test`` (the model with a 40 um lead against the table within 1 %), ``spiral-element-lead`` in ``spiral.test`` (the lead terms by hand); ``wiring-grover-bar`` and ``wiring-grover-pair`` in ``wiring.test`` (the check's solve against Ruehli's bar and Grover's pair within 2 %), ``wiring-limit-over`` and ``wiring-limit-under`` (1 % either side of the limit), ``wiring-lead-solve`` (against the spiral solve with longer leads within 15 %) ``wiring-rtps-load`` and ``wiring-rtps-hybrid`` (the drawn load and hybrid within the limit), ``wiring-twice-*`` and ``wiring-on-edge`` (a spiral cell placed twice, in both orders and 1 % either side of the limit, and a device pin on the pin's edge). The own re-simulation stays open (pending row ``incphase:part:resimulation``).
   * - R13
     - TopMetal2 is skin-limited at 60 GHz, so R grows as the square root of the resistivity, and a hand check written with the linear law would judge the model wrongly.
     - medium
     - The filament solve runs at each corner's resistivity (TC1 3800 ppm/K, the corner's temperature and rmetal), and the table holds tt, ss and ff rows. The ngspice model follows all three rows.
     - ``peec-corner-ss`` and ``peec-corner-ff`` in ``spiral_peec.test`` (R of L1 against the square-root law, +0.5 % and +1.0 %, limit 5 %), ``spiral-model-*`` in ``spiral_model.test`` (the model against the table at tt, ss and ff within 1 %).
   * - R14
     - Within the model checks' own tolerances the first sizing's ss loss reached 13.1 to 14.4 dB, which signoff, simulating the same model, cannot see.
     - medium
     - The sizer judges and reports every row also with every spiral's L 3 % high, 3 % low and its R 20 % high, and chooses the design with the least excess over a locked limit in those variants.
     - Sizing report of run size-2026-12-23, section 6, and the datasheet, section 4: every locked row is met in every variant, the spread most thinly (0.18 dB at ss with L 3 % high and at ff with L 3 % low). ``choose-*`` in ``sizer.test`` for the choice.
   * - R15
     - The phase shifter netlist holds its DC bleed, a 20 kohm rppd, on the through port only. The 1.9 fF of the rppd unbalances the hybrid, so a second simulation found S11 0.75 dB worse than S22, and the sizer, which had no bleed, did not see it.
     - low
     - The bleed stays on the through port, and its capacitance is taken out of that port's drawn capacitor XCN2. The sizer's hybrid network carries the bleed at every corner as the kit's rppd gives it at 60 GHz (1.9 fF behind 70 ohm, beside 20 kohm scaled by the resistor corner and temperature), with the same smaller capacitor.
     - ``run-match-symmetric`` in ``prelayout.test`` (S11 and S22 of the deck within 0.01 of each other in every state, at every frequency and corner, where the capacitance left on the port parted them by 0.023 to 0.029), ``bleed-match-agrees`` and ``bleed-capacitance-left`` in ``network.test`` (the same bound on the sizer's network, and over 0.03 with the capacitance left on the port), ``bleed-kit`` in ``writers.test`` (ngspice gives the written bleed's R within 1 % and its admittance at 60 GHz within 2 % of the model) and ``netlist-bleed-port`` in ``writers.test``. The hybrid bench on the extracted hybrid cell gives S11 and S22 within 1.1 dB of each other at every corner (-19.1 and -20.1 dB at tt, -14.9 and -14.2 dB at ss, -13.8 and -14.6 dB at ff); the field solve of the drawn cell has them within 1.5 dB at 58 to 62 GHz. The first extraction put the drawn rppd's body, 5.25 fF to the substrate, on THROUGH and gave S22 3.5 dB worse than S11 at ss; the kit's rppd model already holds that capacitance, so the own extraction now joins such a body to ground (``load-extract-island-ground`` in ``load_extract.test``).
   * - R16
     - The spiral model was checked on three small cells only, and the search chose cells up to three times larger, where the model's capacitance between the pins is 1.4 to 2.2 times short and signoff, simulating the same model, cannot see it.
     - high
     - Open in part. ``make em`` solves every cell of a fixed reference set and every drawn spiral as a two-port with Palace, each pin over the ground it has in the circuit, and commits each case (``doc/models.rst``, section 9). ``make em-fit`` fits the model to the reference set's one-turn cells (``characterise/spiral_fit.txt``, fit reference-1; ``doc/models.rst``, section 10): a correction of L and R, Cab, a lateral path between the pins and the silicon at each pin, each a function of the drawn geometry. All four drawn spirals, which were not in the fit, pass its acceptance. The fit is not taken into the design yet: on a working branch that took it in and sized again (run record fit-2026-12-23), signoff's benches of the drawn load and hybrid gave a load phase range of 121.8 deg at ss against 155 and a hybrid loss of 1.54 dB at ss against 1.42, rows that the committed design meets on the present model.
     - ``em-cases-committed`` in ``em.test`` (every reference and drawn spiral has a case of its geometry). ``em-accept-*`` hold the present model to every case; on run em-2026-12-23 it misses on all 19 cells, with the C between the pins 1.9 to 4.0 times short, and the misses are listed with their figures in ``signoff/pending``. ``em-fit-accept-*`` hold the fitted model to every case (listed misses: the three cells of d 180 and 200 um and the four two-turn cells), ``em-fit-second-simulation`` holds the fit's network to ngspice, and ``fit-*`` in ``fit.test`` cover the fit's reader, range, forms and hand check.
   * - R17
     - The field solves also put L above the filament solve, so a fit of capacitances alone would make a capacitance stand in for an error of L.
     - high
     - The acceptance holds the model's C between the pins within 10 % of the case's own, beside the bounds on L, Q and resonance. On the one-turn reference cells below resonance the solves' L, with the ports' loop taken off, lies within -2.7 % and +3.0 % of the filament solve (run em-2026-12-23), so the L correction of the fit is small.
     - ``em-c-over`` and ``em-c-under`` in ``em.test`` (a model C 11 % over the case's fails, 9 % passes). The fit takes each cell's C, with the acceptance's own bound, as one of its residuals; every fitted one-turn cell below resonance holds its C within 7.3 % (``doc/models.rst``, section 10). The L correction moves L by -2 % to +5 % (l_scale and l_aspect w/d) and by -2.5 pH (l_offset_ph); the term of Cab that falls as 1/d is empirical, and that section says so.
   * - R19
     - With the drawn spirals in the fitted set and diameters written to 0.01 um, every re-size moved the coefficients, which moved the optimum, with no end.
     - high
     - The reference set is fixed and versioned (``characterise/em_reference.txt``, reference-1), and the drawn spirals are validation cases only, each named by its role and geometry so that a solve is kept while its geometry holds. The fit's coefficients are frozen with the set's version. The sizer's 0.5 um grid and its refusal outside the fitted range come when the fit is taken into the design; on the working branch of run fit-2026-12-23 they are built.
     - ``em-gate-*`` in ``em.test`` (a missing, stale or garbled case or short standard fails the gate, and so does a drawn spiral measured other than its case).
   * - R20
     - Most solved resonances lie above the 50 to 70 GHz sweep, so a 5 % bound on them is an extrapolation.
     - low
     - The acceptance judges the resonance only where the solve's lies below 85 GHz.
     - ``em-resonance-under``, ``em-resonance-over`` and ``em-resonance-high`` in ``em.test``.

2. Cases of the second review
=============================

A second reading of the plan raised four cases. The ones that held are kept here, each with what was run and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - What was run or done
     - Covered by
   * - S1
     - The varactor Q left out the channel resistance. A channel fed from both ends has Q = 12 u (VGS - Vt) / (w L^2), about 2.7 at L = 0.5 um and 0.7 at L = 1 um at 60 GHz, while the quasi-static model gives 15 and more.
     - Held. The kit's quasi-static model (``rfmode=0``) gave Q of 13 to 85 at tt. The table now uses the kit's RF model (``rfmode=1``), one finger per instance, whose non-quasi-static channel and gate resistance give Q of 1.8 at L = 0.5 um and 1.1 at L = 1 um at 1.2 V.
     - ``q-channel-bound`` in ``varactor.test`` (Q within a factor of 2 of the formula at L = 0.5 um and 1 um) and ``q-channel-quasi-static`` (a Q of 15 fails the same bound). The sizer of step 2 reads Q from this table.
   * - S2
     - No part of the flow models the spiral's own capacitance to the substrate, about 20 fF on a 128 fF hybrid node.
     - Fixed for the capacitance. The spiral's capacitance to the substrate is computed from its drawn TopMetal2 area and perimeter with the kit's coefficients. The sizer and the pre-layout deck put it half at each end of every spiral, and the hybrid's drawn node capacitors are made smaller by it. For sign-off the project's device rule writes it once into each spiral cell's extracted netlist, and the spiral model itself carries none. Substrate loss is not modelled, so the spiral Q is an upper estimate.
     - ``spiral-capacitance`` in ``spiral.test`` (hand calculation), the device rule's cross-check against the Tcl model in ``spiral_rule.test``, and the listed miss ``spiral-q-kit-em`` for the Q.
   * - S3
     - The corner crossings would run only the shortest bench, which reports no RF figure.
     - Not built yet. The crossings study runs every bench of both blocks at every crossing and records every figure.
     - Pending row ``incphase:study:crossings``.
   * - S4
     - Magnetic coupling between neighbouring spirals is neither simulated nor limited.
     - The hybrid is placed (section 3). ``extract/coupling_check.py`` computes the mutual inductance of every pair of placed spirals from the drawn layout with the spiral solve's filaments and fails a pair over 1 %; on the drawn hub the largest is 0.47 % (the cross spirals across the hub, run hub-2026-12-23). The sizer's network model takes the mutuals (``characterise/hybrid_mutuals.csv``, element LK, ``incphase::hybrid::couple``), and the sizing report gives the hybrid without and with them: they move S11, S22 and S41 by at most 0.29 dB and the loss per pass by 0.013 dB. The spacing of the hub comes from the ports' joins, and the check's study (``doc/models.rst``, section 8) shows every pair of the hub under 1 % at it.
     - ``coupling-maxwell-*`` (Maxwell's coaxial loops within 3 %), ``coupling-limit-over`` and ``coupling-limit-under`` (a pair at 1.015 % fails, the same pair 1 um further apart at 0.984 % passes), ``coupling-crossing-*`` and ``coupling-hub`` in ``coupling.test``; ``hybrid-skrf-coupled-*`` in ``network.test`` (the coupled hybrid against scikit-rf within 3e-9 dB and 2e-8 deg). The phase shifter's coupling stays open with ``incphase:part:rtps``.

3. Review of the drawn hybrid
=============================

The sizer chose the two-section low-pass hybrid (lp2), whose eight spirals cannot be drawn with their pins joined: a spiral's two pins lie 2.1 um apart, so the ring of spirals needs all its nodes within a few lead widths, and two spirals that point the same way stand one marker apart (117 um for the lp2 through spiral). At least two joins of lp2 would be wires of over 100 um, about 50 pH each against a limit of 0.32 pH (0.5 % of a 64.7 pH arm). The plan was changed for the one-section form (lp1): its four spirals point at one hub from its four sides and every node is where two leads cross. The sizer chooses among the forms the layout draws, and gives the hub spirals the leads that the hub needs. One reviewer read the changed plan with the locked limits only and worked the cases below with numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With markers 2 um apart the ports have no way out of the hub: each exit between two markers is a slot 2 um wide and 47 um long, and a join that leaves the hub would be about 43 pH, which alone takes S11 to -15.9 dB.
     - high
     - The markers keep 10.2 um apart at their corners, room for a 6 um TopMetal2 join of each port with 2.1 um either side (``hybrid_marker_space_um``); the hub's leads grow by 3.6 um for it. The joins themselves are the top cell's (step 6).
     - The drawn hub: markers 12.0 um apart at their corners (run hub-2026-12-23). The joins' inductance stays open with ``incphase:part:rtps``.
   * - H2
     - The run given as evidence reached 151.0 deg of phase range at ss against the 155 deg budget and 3.70 dB of spread at ss on the budget.
     - high
     - Stated as it is. The settled design (run hub-2026-12-23, round 9) misses the phase-range budget at ss (152.8 deg) and the spread budget at ss (3.85 dB), and meets every locked row on the sizer's model.
     - Sizing report of run hub-2026-12-23, section 5; pending row ``rtps:spec:phase_range``.
   * - H3
     - The leads of opposite spirals lie on one line 2.1 um apart across the slot, which puts k at 0.5 to 0.65 %, or 1.1 to 1.5 % if the leads run to the slot.
     - medium
     - Each lead ends at the middle of its neighbour's lead, so opposite leads end 22 um (through) and 16 um (cross) apart.
     - The coupling check on the drawn hub: 0.20 % for the through spirals and 0.47 % for the cross spirals across the hub, 0.17 % for neighbours (``doc/runs/hub-2026-12-23/coupling.txt``).
   * - H4
     - Both leads of a crossing ran through the whole square, so each spiral's model carried about 1.95 pH (2.2 %) too much.
     - medium
     - Each lead ends at the middle of the square, where the current turns, and the square's rest is the node's pad in the hybrid cell.
     - The drawn hub (``layout/rtps_hybrid.tcl``); the leads measured by the device rule, 58.61 and 62.61 um (``build/spiral/rtps_spiral_hs.spice``, ``rtps_spiral_hp.spice``).
   * - H5
     - The plan joined the capacitors' top plates through TopVia1, which joins TopMetal1 to Metal5, the hub's VSS.
     - low
     - The top plate is joined by Vmim to TopMetal1 and by TopVia2 to the node's pad.
     - drc and lvs of rtps_hybrid in ``signoff run signoff/rtps.toml``.
   * - H6
     - The plan's figures did not come from one hub (61 um leads with spiral centres 158 um apart).
     - low
     - The figures of the datasheet and the run record are those of the drawn hub of run hub-2026-12-23.
     - Datasheet, section 6.

The reviewer also found that the formulas for Ls, Lp and Cn, the marker rule, the lead length, the ring order, the pass losses and the load bound of the plan held, and could not confirm the match of -13.9 dB on its own model of lp1 (-12.3 dB), which is within the -11 dB budget.
