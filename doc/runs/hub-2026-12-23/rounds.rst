=====================================
Sizing with the drawn hub hybrid
=====================================

This run sizes the phase shifter with the hybrid that the layout can draw: the one-section low-pass form (lp1) with its four spirals around one hub, each spiral's leads as long as the hub needs (``incphase::hybrid::hub_leads``). Each round ran ``make size`` (``tclsh bin/incphase size spec/rtps60.tcl -jobs 8``) on the committed drawn table, then ``make drawn`` (the arrays drawn at the new sizes, extracted by ``signoff extract`` and measured) and ``make drawn-table``. A sizing took 64 to 84 s on the 8-core machine.

1. Rounds
=========

Rounds 1 to 5 ran with the first hub rule: each lead ran to the hub's centre slot, and the markers kept 2 um apart. Rounds 6 to 8 ran with the rule as committed, after the review of the change (``doc/design_review.rst``, section 3): each lead ends at the middle of its neighbour's lead, and the markers keep 10.2 um apart for a 6 um join of each port. Up to round 7 the drawn table held one measured size per connection, so the ratios of one L were taken for no other, and the choice moved to an L that was not measured. From round 8 the table holds each measured L (``incphase drawn -keep``).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Round
     - Sizes chosen
     - Least shortfall and the budgets missed on the sizer's model
   * - 1
     - C1 32 x 0.5/1 um, C2 32 x 2/0.13 um, L1 300 pH, L2 160 pH, Rfeed 3 kohm
     - 0.72 of a margin: ss phase range 151.4 deg
   * - 2
     - C1 32 x 0.5/1 um, C2 64 x 1/0.13 um, L1 310 pH, L2 160 pH, Rfeed 3 kohm
     - 0.57: ss phase range 152.2 deg
   * - 3
     - C1 32 x 0.5/1 um, C2 48 x 1/0.13 um, L1 360 pH, L2 150 pH, Rfeed 3 kohm
     - 0.73: ss phase range 151.4 deg
   * - 4
     - C1 32 x 0.5/1 um, C2 64 x 2/0.13 um, L1 200 pH, L2 210 pH, Rfeed 3 kohm
     - 0.52: ss phase range 152.4 deg
   * - 5
     - C1 32 x 0.5/1 um, C2 64 x 1/0.13 um, L1 310 pH, L2 160 pH, Rfeed 3 kohm
     - 0.50: ss phase range 152.5 deg
   * - 6
     - C1 32 x 0.5/1 um, C2 64 x 1/0.13 um, L1 350 pH, L2 150 pH, Rfeed 3 kohm
     - 0.65: ss phase range 152.0 deg, ss spread 3.896 dB
   * - 7
     - C1 32 x 0.5/1 um, C2 48 x 2/1 um, L1 250 pH, L2 160 pH, Rfeed 2 kohm
     - 0.65: ss phase range 151.7 deg, ss spread 3.856 dB, ff spread 3.717 dB
   * - 8
     - C1 32 x 0.5/1 um, C2 48 x 2/1 um, L1 250 pH, L2 160 pH, Rfeed 2 kohm
     - 0.68: ss phase range 151.6 deg, ss spread 3.847 dB, ff spread 3.702 dB
   * - 9
     - C1 32 x 0.5/1 um, C2 64 x 1/0.13 um, L1 310 pH, L2 160 pH, Rfeed 3 kohm
     - 0.52: ss phase range 152.8 deg, ss spread 3.855 dB

Round 8 took the table with C2 measured at 64 x 1/0.13 um (round 6) and at 48 x 2/1 um (the run drawn-2026-12-23), and chose the measured size at L 1 um. Its hybrid was drawn, and the coupling check of its hub gave the mutual inductances of its spirals (``coupling.txt`` beside this file, committed as ``characterise/hybrid_mutuals.csv``). Round 9 is the sizer with those mutuals in its network model. They move the hybrid's S11, S22 and S41 by at most 0.29 dB and its loss per pass by at most 0.013 dB (sizing report, section 2), and the load bound by 0.0004 dB to 8.6625 dB; the sizer's choice moved to C2 at 64 x 1/0.13 um, the size measured in round 6, so the rounds end there. The hub's spirals are the same as in round 8, so its drawing and mutuals stand. Round 9's sizing report is ``sizing.rst`` beside this file and its pre-layout check ``prelayout.txt``. On the sizer's model it meets every locked row at every corner (phase range 156.5 / 152.8 / 155.9 deg, worst-state loss 8.41 / 10.90 / 8.41 dB, spread 1.63 / 3.85 / 3.57 dB, S11 -16.2 / -13.0 / -11.8 dB at tt / ss / ff) and misses the phase-range and spread budgets at ss.

2. Hub
======

The hub of round 8 has through spirals of 89.3 pH (one turn, w 14 um, d 47.68 um, leads 58.61 um) and cross spirals of 126.3 pH (w 20 um, d 70.17 um, leads 62.61 um), at 1.045 f0. Their markers stand 39.66 and 40.66 um off the hub's centre lines and 12.0 um apart at their corners (``build/gds/rtps_hybrid.log``). Each port's capacitor is a cap_cmim of 8.29 um square (103.8 fF at cap_typ), THROUGH's 8.215 um, less the bleed's 1.9 fF.

3. Field solve
==============

``tests/reference/palace_hybrid.py`` ran Palace on the drawn cell twice on 6 cores (one run each time, 1003 s and 1206 s, about 13.5 GB), with lumped 50 ohm ports from each node's pad down to the Metal5 beside its capacitor. The first drawing joined the four capacitors' Metal5 plates to the substrate tap by 2 um strips (``palace_strips.txt``); its S21 and S31 differed by 2.4 dB at 60 GHz. The cell as committed puts one Metal5 plate under the hub (``tests/cases/palace_rtps_hybrid.txt``), which took the difference to 1.5 dB and the loss of one pass from 1.83 to 1.65 dB at 60 GHz; its extracted rows moved by under 0.2 dB. Both solves are tuned below the band against the sizer's model (datasheet, section 6).
