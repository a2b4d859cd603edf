=====================================================
Fit of the spiral model and sizing on it, first run
=====================================================

This run fitted the spiral model to the field solves of the reference set reference-1 (run em-2026-12-23) and tried the design on it, on the 8-core machine on 2026-12-23. The fit is committed (``characterise/spiral_fit.txt``); taking it into the design is not, for the reason of section 4.

1. Fit
======

The steps of ``make em-fit`` were run by hand: ``characterise/em_cells.tcl``, ``characterise/em_features.sh`` on every cell (8 at once, under 2 s), and ``characterise/em_fit.py fit`` on the committed spiral table (under 5 s, SciPy's least squares from the starting point in ``em_fit.py``). The forms of the elements were chosen on per-cell fits of each case first: with Cab and a lateral path between the pins and a shunt at each pin, every one-turn cell below resonance was fitted within 0.3 % of its figures, with L 0.96 to 1.05 times the filament solve's, R 0.66 to 1.12 times, a lateral R of 2 to 7 kohm and a shunt of 1 to 4 fF of high Q. The two-turn cells of w 10 um and more, which resonate below 50 GHz, could not be fitted so, nor with factors on L, R, Cab and the lateral R fitted to all four (worst L 4 to 5 %, Q 21 to 52 %). Of the forms tried for Cab (on the rule's own coupling, the oxide, the metal area, the lead), the one committed holds every one-turn cell's C within 10 % but ref08's; without its term in 1/d the smallest cells (ref01, ref09) missed their C by 20 % and more.

The residuals were first the plain errors over their bounds (half the sum of squares 15.8, ref02 Q 17.0 %, ref05 L 3.8 %), then shaped to grow as the fourth power past a bound, which is committed (ref02 Q 17.1 %, ref05 L 3.8 %, ref05 Q 12.4 to 8.9 %). The figures of every cell on the committed fit are in ``doc/models.rst``, section 10: the four drawn spirals of run hub-2026-12-23, not in the fit, pass; ref02, ref05 and ref08 miss; the two-turn cells are not judged.

2. The fit taken in, on a working branch
========================================

On a branch the fit was taken into every consumer: the device rule writes the fitted elements (Cab, Rlat in series with Clat between the pins, Rsi and Csi of the fit at each pin) and refuses a spiral outside the range; the filament solver writes them into the table, which then holds the 154 one-turn geometries of the range (built in 112 s on 6 workers); the table's reader corrects L and R on every row; ``models/spiral.lib`` is written from the corrected rows; the sizer's networks and its hand-written load reflection carry the lateral path; the sizer puts d on a 0.5 um grid. The unit tests of the spiral files, the fit and the model passed there, with their cases brought to the fitted model, and ``em-accept-*`` in ngspice passed on the same reference cells as section 1.

3. Sizing rounds on the fitted model
====================================

Each round ran ``make all`` (``incphase size`` with 6 workers, 66 to 132 s, then the layout and the wiring checks). The budgets are the plan's (155 deg, 11.5 dB, 3.7 dB, -11 dB at tt, ss and ff).

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Round
     - Constraint added
     - Sizes chosen
     - Budgets missed on the sizer's model, and the layout
   * - 1
     - none
     - C1 32 x 0.5/1 um, C2 16 x 0.5/1 um, L1 270 pH (w 10, d 127 um), L2 110 pH (w 20, d 66 um)
     - least shortfall 5.63 margins: phase range 154.6 deg at tt and 126.9 at ss, spread 4.62 dB and match -9.5 dB at ss. The load did not draw: C1's block (23.84 um) found no room on A between L2's pins; with C1 folded to that room, C2's pad lay behind L1's B pin edge.
   * - 2
     - L1 of w 16 um or more
     - C1 48 x 0.5/0.5 um, C2 16 x 0.5/1 um, L1 230 pH (w 16, d 119.5 um), L2 130 pH (w 24, d 78.5 um)
     - phase range 144.3 deg at tt and 127.3 at ss, spread 4.32 dB at ss and 5.22 at ff, match -9.1 dB at ss. With C2 kept in front of the pin, the wiring check gave 0.570 % on L1 and 0.505 % on L2 against 0.5 %. A narrower Cbyp (6 and 7 um instead of 8 um) to shorten the gap left the load with no VSS net (its substrate joined T).
   * - 3
     - L1 of 270 pH and L2 of 140 pH at least
     - C1 16 x 2/0.13 um, C2 24 x 0.5/1 um, L1 270 pH (w 16, d 136.5 um), L2 210 pH (w 14, d 108.5 um)
     - least shortfall 7.02: phase range 127.1 deg at tt, 119.9 at ss and 125.6 at ff, spread 4.61 dB and match -9.6 dB at ss. Wiring 0.549 % on L1.
   * - 4
     - both load spirals of w 16 um or more, L1 of 300 pH and L2 of 150 pH at least
     - C1 16 x 2/0.13 um, C2 16 x 0.5/1 um, L1 300 pH (w 16, d 148.5 um), L2 190 pH (w 16, d 102 um)
     - least shortfall 6.62: phase range 131.5 deg at tt, 121.9 at ss and 132.4 at ff, spread 4.52 dB at ss and 3.92 at ff, match -9.65 dB at ss. Layout, wiring (0.447 % and 0.317 %), DRC, LVS and extraction passed. The drawn C1 of L 0.13 um gave a series Q of -421 at ss (its R read below zero), which ``incphase check-drawn`` refuses, so the drawn-array loop could not run.

``signoff run`` on round 4 gave, on its own benches of the drawn load and hybrid, a load phase range of 121.78 deg at ss (121.78 to 135.03 over the corners, against at least 155), a reflection loss spread of 4.37 dB at ff (against 3.7) and a hybrid loss of 1.545 dB at ss (against 1.419). The committed design of run hub-2026-12-23, drawn again on the same branch with the fitted rule and measured by ``signoff run --only spec``, gave a worst reflection loss of 14.36 dB at ss (against 8.66), a spread of 7.72 dB at ss and a hybrid loss of 1.509 dB at ss, and met the load phase range.

By the kinds of attempt that the issue names: the split between L1 and L2 and the varactor sizes are searched in every round by the sizer's grid; narrower traces were the search's own choice in round 1 and the load could not hold them; two turns lie outside the fitted range, and the reference set's two-turn cells either resonate below the band (w 10 um and more) or, at w 4 um (ref12), give a Q of 9.6 at 60 GHz against 21.8 for a one-turn cell of like L (ref03); the hybrid's form was not changed, because the hub draws the one-section low-pass form only.

4. Why the fit is not taken in
==============================

load_phase_range, load_rl_worst, load_rl_spread and hybrid_loss are met by the committed design on the present model, so they are no rows of ``signoff/pending``, and the locked list lets no such row be added. On the fitted model the search's best design misses them by far, so taking the fit in would fail CI. The fit, its tests and its acceptance are committed beside the design, and the branch's changes to the rule, the table, the model and the sizer were kept out. Two layout repairs that the rounds found are committed, because they leave the committed design's layout as it was (the XOR of the new and old GDS of C1, C2 and the load is empty): C1 is folded to the room that L2's pin leaves on A (``layout/load_plan.tcl``, shared by the load and C1), and a C2 so narrow that its pad's middle would lie behind L1's B pin ends where C1 does. The sizer's ``-widths`` option, which the rounds used, matched no width before, because ``lsearch -real`` without ``-exact`` matches by glob; it takes ``-exact`` now. The present model's misses against the field solves stay listed (``em-accept-*``).
