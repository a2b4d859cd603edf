=====================================
Sizing attempts on the spiral table
=====================================

The sizing of 2026-12-22 rested on a current-sheet spiral model whose Q at 60 GHz was 2.2 to 2.5 times too high. This run re-sizes the phase shifter on the spiral table of the filament solve (``incphase spirals``), with the budgets set to the locked limits less the margins kept for layout: phase range 155 deg, worst-state loss 11.5 dB, spread 3.7 dB, S11 and S22 -11 dB. Every row is also judged with every spiral's L 3 % high, 3 % low and its R 20 % high against the locked limits (design review R14). The figures below are the sizer's model unless a row says otherwise. Each attempt was run on the 8-core machine with ``bin/incphase size spec/rtps60.tcl`` and the grid change it names.

1. Attempts
===========

Each attempt changed one thing of the one before.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Change
     - Chosen design
     - Result
   * - 1
     - Spiral table of widths 4 to 16 um with the substrate branch at each pin; the choice judged on the budgets only.
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 310 pH, L2 250 pH, lp2
     - Budgets met (ss: 169.9 deg, 10.92 dB, 3.25 dB). With L 3 % high the spread at ss is 4.53 dB, with L 3 % low at ff 4.04 dB, against max 4.
   * - 2
     - The spiral's own capacitance between its pins (Cab) added to the table, the sizer's networks and the pre-layout deck.
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 270 pH, L2 220 pH, lp2
     - With L 3 % high the spread at ss is 4.14 dB, with L 3 % low at ff 4.17 dB. With the variants made binding in the choice, none of the 24 refined candidates meets them.
   * - 3
     - The refine scored on the load at tt, ss and ff, each with spiral L as drawn, 3 % high and 3 % low.
     - none within every variant
     - The best refined candidate (C1 32 x 0.5/1 um, C2 48 x 0.5/1 um, L1 310 pH, L2 210 pH) misses only the spread at ss with L 3 % high, 4.29 dB.
   * - 4
     - 100 of the screen's widest candidates refined instead of 30, and the choice by the least excess over a locked limit in the variants; a second run with 5 pH refine steps.
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 270 pH, L2 220 pH, lp2
     - Least excess 0.17 dB (spread 4.17 dB at ff with L 3 % low). The 5 pH steps chose the same design.
   * - 5
     - Each other hybrid form forced in place of lp2, 60 candidates refined.
     - none within the budgets
     - lp1: spread 5.45 dB at ff. hp1: range 133.6 deg at ss and S11 -10.7 dB. hp2: range 154.2 deg and spread 3.90 dB at ss.
   * - 6
     - Spiral widths of 20 and 24 um added to the table, one and two turns.
     - C1 48 x 0.5/1 um, C2 16 x 0.5/1 um, L1 260 pH, L2 190 pH, lp2 at 1.025 f0
     - Every budget met at every corner, and every locked limit in every spiral variant. The thinnest variant margin is the spread, 0.18 dB at ss with L 3 % high and at ff with L 3 % low.

A DC level of the hybrid above 0 V, with MIM blocking capacitors at the two RF ports, was not tried, because attempt 6 met every row.

2. Chosen design
================

The design of attempt 6 is the one in ``sizing.rst`` and ``prelayout.txt`` of this folder. Its spirals are one-turn octagons: L1 of 20 um at d 136.85 um, L2 of 24 um at d 109.45 um, the hybrid's through arm of 10 um at d 37.16 um and its cross arm of 16 um at d 55.03 um, each with its 32 um leads.

The pre-layout check (``incphase prelayout``, kit devices and the spiral model of ``models/spiral.lib``, with the substrate branches and Cab written by the pre-layout writer) gives the figures below at its worst corner. The table is introduced by its budget, which is the locked limit less the margin for layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Budget
     - Worst corner
     - Figure
   * - phase_range
     - min 155 deg
     - ss
     - 159.0 deg
   * - il_worst
     - max 11.5 dB
     - ss
     - 10.01 dB
   * - il_spread
     - max 3.7 dB
     - ff
     - 2.88 dB
   * - s11_band
     - max -11 dB
     - ss
     - -14.92 dB
   * - s22_band
     - max -11 dB
     - ss
     - -15.03 dB
   * - monotonic
     - 0 reversals
     - every corner
     - 0
