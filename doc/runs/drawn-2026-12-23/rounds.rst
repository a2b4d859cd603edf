=====================================
Sizing on the drawn varactor arrays
=====================================

This run sizes the phase shifter on the drawn C1 and C2 arrays instead of the varactor table alone (design review R11). Each round ran, on the 8-core machine with two jobs, ``tclsh bin/incphase size spec/rtps60.tcl -jobs 2`` on the committed drawn table, then drew both arrays at the new sizes (``layout/rtps_c1.tcl``, ``layout/rtps_c2.tcl``), extracted them (``signoff extract signoff/rtps.toml rtps_c1 rtps_c2``) and measured them (``tclsh bin/incphase drawn -jobs 2``), whose table was committed for the next round. The schematics of both arrays were written by hand for the run, one ``sg13_lv_nmos ... rfmode=1`` per finger. A sizing took 177 to 220 s, a measurement 22 s.

1. Rounds
=========

Round 0 starts from the sizes of the run size-2026-12-23, which the table alone gave. Layout A drew the D=S=B drain and source on Metal2 straps with links to the rings; layout B, the generator as committed, runs every D=S=B stripe on to the nearer ring, which takes 4 fF of gate wiring off C2 of round A1. The table gives each round's sizes and the drawn C at tt against the C that the sizer took for the same size (the table alone in round 0, the ratios of the round before after it).

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Round
     - Sizes
     - C1 at 0 V / 1.2 V, drawn against sizer (fF)
     - C2 at 0 V / 1.2 V, drawn against sizer (fF)
   * - A0
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 260 pH, L2 190 pH
     - 44.06 / 195.96 against 46.18 / 197.97
     - 20.56 / 71.94 against 15.68 / 67.06
   * - A1
     - C1 32 x 0.5/1 um, C2 24 x 2/1 um, L1 310 pH, L2 150 pH
     - 29.81 / 131.1 against 29.40 / 130.7
     - 68.43 / 266.9 against 84.29 / 277.0
   * - A2
     - no design within the budgets
     - 
     - 
   * - B0
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 260 pH, L2 190 pH
     - 44.06 / 195.96 against 46.18 / 197.97
     - 18.96 / 70.33 against 15.68 / 67.06
   * - B1
     - C1 32 x 0.5/1 um, C2 64 x 1/1 um, L1 260 pH, L2 160 pH, Rfeed 2000 ohm
     - 29.81 / 131.1 against 29.40 / 130.7
     - 103.1 / 438.0 against 119.8 / 452.8
   * - B2
     - no design within the budgets
     - 
     - 

The ratios of a round are exact only at the size they were measured at. In rounds A1 and B1 the sizer moved C2 to another W, where the ratios of C2 at W 0.5 um overstate its C at 0 V by 23 % and 16 %. In rounds A2 and B2 the sizer, with the ratios of the arrays it had chosen, found no design of its grid within the budgets (phase range 155 deg, worst-state loss 11.5 dB, spread 3.7 dB). The nearest candidates of round B2 were C2 48 x 1/1 um with L1 300 pH and L2 160 pH (spread 3.94 dB at ss) and C2 64 x 1/1 um with L1 320 pH and L2 150 pH (phase range 150.9 deg at ff), both with C1 32 x 0.5/1 um. The sizes therefore did not settle. The committed drawn table is the measurement of round B1, and the sizes of round B1 are the last that the sizer gave.

2. What blocks the sizing
=========================

Two sizings on edited copies of the drawn table of round B1 (studies, not part of the flow) point at the IMOS shunts. With the Q ratios of every IMOS element set to 1, no design was found either. With the ratios of the IMOS shunts C1a and C1p set to 1, so that the sizer took the table's shunts, it chose C1 32 x 0.5/1 um, C2 48 x 0.5/1 um, L1 310 pH and L2 190 pH within the budgets. On the drawn C1 of round B1 the gate-side shunt is 11.6 fF against the table's 0.53 fF at 0 V, tt, and the drain-source shunt 7.7 fF against 2.7 fF (Load, network and hybrid models, section 7), most of it wiring from the gate and from DS to the substrate that the layout cannot avoid: the gate poly beyond the diffusion, the gate straps and stacks, and the TopMetal2 pad and TopMetal1 plate over the block.

3. Pre-layout check of the last sizes
=====================================

``tclsh bin/incphase prelayout -jobs 2`` on the sizes of round B1 (kit devices with the model's defaults, the spiral model) gave the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - phase_range (deg)
     - min 150
     - 150.3
     - 143.5, missed
     - 151.0
   * - il_worst (dB)
     - max 12
     - 7.19
     - 8.48
     - 6.45
   * - il_spread (dB)
     - max 4
     - 1.84
     - 2.92
     - 2.23
   * - s11_band (dB)
     - max -10
     - -18.04
     - -14.80
     - -14.15
   * - s22_band (dB)
     - max -10
     - -17.86
     - -14.78
     - -14.07
   * - monotonic (steps)
     - max 0
     - 0
     - 0
     - 0
   * - settling (ns, sizer's estimate)
     - max 50
     - 23.5
     - 23.5
     - 23.5

4. Arrays
=========

Both cells passed signoff's drc, lvs and pex (``signoff run signoff/rtps.toml --only drc,lvs,pex``) in layout A at round A0 and in layout B at round B1; in layout B at round B0 they passed the kit's DRC decks as signoff runs them. The footprints of layout B (GDS extent) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Round
     - C1 (um)
     - C2 (um)
   * - B0
     - 23.64 x 5.82 (48 fingers in three rows)
     - 12.60 x 2.88 (16 fingers in two rows)
   * - B1
     - 23.64 x 3.93 (32 fingers in two rows)
     - 19.50 x 9.73 (64 fingers in five rows)

C2 of round B1 exceeds the 8 um across that the load leaves it, because its gate area is eight times that of round B0.

5. Rounds to the settled sizes
==============================

Rounds B2 and A2 stopped because the sizer stopped where no design met every budget. It now chooses, in that case, the design with the least shortfall: each row's miss over the margin that its budget keeps from its locked limit (5 deg, 0.5 dB, 0.3 dB, 1 dB), the greatest over rows and corners, then the widest range (sizing report, section 5). The rounds below were run on the 8-core machine with ``make size JOBS=8``, ``make drawn JOBS=8`` and ``make drawn-table``, starting from the drawn table of round B1. In round C4 C2 was folded to 26 um along its rows instead of 20, so that it fits the load's gap (section 6), and measured again.

.. list-table::
   :header-rows: 1
   :widths: 8 42 20 30

   * - Round
     - Sizes
     - Shortfall
     - Budgets missed on the sizer's model
   * - C1
     - C1 32 x 0.5/1 um, C2 32 x 2/1 um, L1 300 pH, L2 160 pH, Rfeed 3000 ohm
     - 0.52
     - il_spread 3.857 dB at ss, phase_range 153.3 deg at ff
   * - C2
     - C1 32 x 0.5/1 um, C2 48 x 2/1 um, L1 260 pH, L2 160 pH, Rfeed 2000 ohm
     - 0.53
     - il_spread 3.748 dB at ss, phase_range 152.4 deg at ff
   * - C3
     - the sizes of round C2
     - 0.47
     - il_spread 3.748 dB at ss, phase_range 152.7 deg at ff
   * - C4
     - the sizes of round C2, C2 folded to 26 um
     - 0.51
     - il_spread 3.748 dB at ss, phase_range 152.4 deg at ff

The sizes of round C2 came back in rounds C3 and C4, so they are the settled sizes, and the committed drawn table is their measurement in the folding of round C4, which ``make drawn`` rebuilds unchanged. At these sizes every drawn C at 0 V and vdd is the sizer's within 0.01 % (``incphase check-drawn``). The sizing report and the pre-layout check of the settled sizes are ``sizing.rst`` and ``prelayout.txt`` beside this record.

6. The settled sizes
====================

On the sizer's model, with the drawn arrays, the settled design meets every locked limit at every corner, but two budgets by less than their margins: the spread at ss (3.75 dB against 3.7) and the phase range at ff (152.4 deg against 155). With every spiral's L 3 % high it misses the spread at ss (4.84 dB against 4), so the spread is the row to watch once the phase shifter is extracted (sizing report, section 6).

The pre-layout deck of ``incphase prelayout`` simulates the table's devices, which lack the arrays' wiring, and gives 148.9, 142.6 and 149.2 deg of phase range at tt, ss and ff (``prelayout.txt``), short of the locked 150 deg at every corner, with every other row met. It now differs from the sizer's model by the arrays' shunts, which is the difference that this run put into the sizer; the drawn arrays' figures are the ones that signoff simulates.

The arrays of the settled sizes are 23.64 x 3.93 um (C1, 32 fingers in two rows) and 23.64 x 9.27 um (C2, 48 fingers of W 2 um in three rows), and both pass drc, lvs and pex in ``signoff run signoff/rtps.toml`` of 2026-12-23.

7. C1's wiring to the substrate
===============================

A study on the settled C1 (not part of the flow, not committed) split the 11.05 fF that signoff's extraction of ``rtps_c1`` gives from G to SUB. Each feature was added to an edited copy of the flat layout and extracted with signoff's own Magic script, so that the steps add up to signoff's figure.

.. list-table::
   :header-rows: 1

   * - Feature added
     - G to SUB (fF)
     - Step (fF)
   * - gate poly over the field (16 lines, 1 um wide, 0.8 um each)
     - 5.70
     - 5.70
   * - Metal1 gate strap and poly contacts
     - 6.75
     - 1.04
   * - nine via stacks, Metal1 to TopVia1
     - 7.84
     - 1.10
   * - TopMetal1 plate
     - 9.44
     - 1.60
   * - TopVia2 and the TopMetal2 pad
     - 11.05
     - 1.61

The top plates cost mostly their edge fringe, and either one alone costs about what both do. A pad of 3 um over the middle of the block with a Metal4 strap joining the stacks, clean in drc, lvs and pex, took C1's gate-side shunt from 11.59 to 9.36 fF at 0 V, but inside the load only from 10.99 to 10.04 fF, because the load's TopMetal2 bar over C1 puts most of the pad's edge back, and by a hand estimate it raised the gate feed from about 4.3 to 6.7 ohm. It was not taken. The largest share, the gate poly over the field, is set by L, W and the fold; whether the kit model with ``pre_layout=0`` already counts part of it was not settled.
