==========================================
Field solves of the spirals, first run
==========================================

This run solved every spiral of the reference set reference-1 and the four drawn spirals of run hub-2026-12-23 with Palace, as ``make em`` does (``doc/models.rst``, section 9), on the 8-core machine on 2026-12-23. It fitted nothing: it is the model of run hub-2026-12-23 set against the field solves, and the data for the fit.

1. Run
======

The solves ran two at once on 4 MPI ranks each, at 3 um cells and order 2, with the unit tests and a clean-clone CI run beside them for part of the time. The queue was stopped twice and started again with the cases kept: once to add the short standards, which the first ten cells got afterwards, and once because Magic took the first names of the drawn cells (``d47.68``) for files and drew nothing, so the names now write p for the dot. ref01 to ref09 were solved by the first form of ``characterise/palace_spiral.py``, before the short standard and the shared Palace set-up (``characterise/palace_common.py``) were added to it; its cases have the same form. After the set-up was shared, ``tests/reference/palace_hybrid.py -model`` on the drawn hybrid built the same mesh as its committed case (217,841 elements). The last ``make em`` kept all 19 cases and 15 short standards and solved nothing.

The table lists every solve with its mesh, wall time and Palace's peak memory, as the case files give them. The 34 solves took 9,669 s of wall time together, so two at a time need about 81 minutes on 8 cores without other load.

.. list-table::
   :header-rows: 1

   * - Case
     - Geometry, ground
     - Unknowns
     - Wall time
     - Peak memory
   * - em_spiral_hp_n1_w20_s2p1_d70p17_l62p61.txt
     - nr_r 1 w 20 s 2.1 d 70.17 lead 62.61, Metal5
     - 252,198
     - 612 s on 4 ranks
     - 2.7 GB
   * - em_spiral_hs_n1_w14_s2p1_d47p68_l58p61.txt
     - nr_r 1 w 14 s 2.1 d 47.68 lead 58.61, Metal5
     - 183,862
     - 370 s on 4 ranks
     - 1.9 GB
   * - em_spiral_l1_n1_w16_s2p1_d152_l32.txt
     - nr_r 1 w 16 s 2.1 d 152 lead 32, Metal1
     - 346,752
     - 683 s on 4 ranks
     - 3.7 GB
   * - em_spiral_l2_n1_w24_s2p1_d95p01_l32.txt
     - nr_r 1 w 24 s 2.1 d 95.01 lead 32, Metal1
     - 283,676
     - 571 s on 4 ranks
     - 3.1 GB
   * - em_spiral_ref01.txt
     - nr_r 1 w 4 s 2.1 d 20 lead 32, Metal1
     - 65,574
     - 67 s on 4 ranks
     - 762.0 MB
   * - em_spiral_ref02.txt
     - nr_r 1 w 4 s 2.1 d 200 lead 32, Metal1
     - 298,240
     - 357 s on 4 ranks
     - 3.0 GB
   * - em_spiral_ref03.txt
     - nr_r 1 w 8 s 2.1 d 60 lead 32, Metal1
     - 135,954
     - 179 s on 4 ranks
     - 1.5 GB
   * - em_spiral_ref04.txt
     - nr_r 1 w 12 s 2.1 d 120 lead 32, Metal1
     - 269,248
     - 355 s on 4 ranks
     - 2.9 GB
   * - em_spiral_ref05.txt
     - nr_r 1 w 16 s 2.1 d 180 lead 32, Metal1
     - 399,644
     - 621 s on 4 ranks
     - 4.0 GB
   * - em_spiral_ref06.txt
     - nr_r 1 w 20 s 2.1 d 100 lead 32, Metal1
     - 280,160
     - 471 s on 4 ranks
     - 3.0 GB
   * - em_spiral_ref07.txt
     - nr_r 1 w 24 s 2.1 d 75 lead 32, Metal1
     - 254,560
     - 415 s on 4 ranks
     - 2.7 GB
   * - em_spiral_ref08.txt
     - nr_r 1 w 24 s 2.1 d 200 lead 32, Metal1
     - 487,270
     - 880 s on 4 ranks
     - 5.0 GB
   * - em_spiral_ref09.txt
     - nr_r 1 w 10 s 2.1 d 40 lead 60, Metal5
     - 137,336
     - 208 s on 4 ranks
     - 1.5 GB
   * - em_spiral_ref10.txt
     - nr_r 1 w 16 s 2.1 d 60 lead 60, Metal5
     - 214,294
     - 280 s on 4 ranks
     - 2.3 GB
   * - em_spiral_ref11.txt
     - nr_r 1 w 24 s 2.1 d 90 lead 64, Metal5
     - 318,464
     - 506 s on 4 ranks
     - 3.4 GB
   * - em_spiral_ref12.txt
     - nr_r 2 w 4 s 2.1 d 30 lead 32, Metal1
     - 154,092
     - 196 s on 4 ranks
     - 1.6 GB
   * - em_spiral_ref13.txt
     - nr_r 2 w 10 s 2.1 d 120 lead 32, Metal1
     - 490,214
     - 540 s on 4 ranks
     - 4.7 GB
   * - em_spiral_ref14.txt
     - nr_r 2 w 16 s 2.1 d 70 lead 32, Metal1
     - 473,818
     - 508 s on 4 ranks
     - 4.7 GB
   * - em_spiral_ref15.txt
     - nr_r 2 w 24 s 2.1 d 95 lead 32, Metal1
     - 705,308
     - 1415 s on 4 ranks
     - 7.0 GB
   * - em_short_n1_w10_s2.1_Metal5.txt
     - nr_r 1 w 10 s 2.1 d 40 lead 60, Metal5
     - 22,550
     - 21 s on 4 ranks
     - 350.7 MB
   * - em_short_n1_w12_s2.1_Metal1.txt
     - nr_r 1 w 12 s 2.1 d 120 lead 32, Metal1
     - 24,514
     - 21 s on 4 ranks
     - 370.5 MB
   * - em_short_n1_w14_s2.1_Metal5.txt
     - nr_r 1 w 14 s 2.1 d 47.68 lead 58.61, Metal5
     - 25,314
     - 31 s on 4 ranks
     - 385.3 MB
   * - em_short_n1_w16_s2.1_Metal1.txt
     - nr_r 1 w 16 s 2.1 d 180 lead 32, Metal1
     - 28,306
     - 31 s on 4 ranks
     - 413.8 MB
   * - em_short_n1_w16_s2.1_Metal5.txt
     - nr_r 1 w 16 s 2.1 d 60 lead 60, Metal5
     - 27,302
     - 21 s on 4 ranks
     - 406.5 MB
   * - em_short_n1_w20_s2.1_Metal1.txt
     - nr_r 1 w 20 s 2.1 d 100 lead 32, Metal1
     - 33,314
     - 36 s on 4 ranks
     - 463.0 MB
   * - em_short_n1_w20_s2.1_Metal5.txt
     - nr_r 1 w 20 s 2.1 d 70.17 lead 62.61, Metal5
     - 31,638
     - 41 s on 4 ranks
     - 442.1 MB
   * - em_short_n1_w24_s2.1_Metal1.txt
     - nr_r 1 w 24 s 2.1 d 75 lead 32, Metal1
     - 36,738
     - 41 s on 4 ranks
     - 495.7 MB
   * - em_short_n1_w24_s2.1_Metal5.txt
     - nr_r 1 w 24 s 2.1 d 90 lead 64, Metal5
     - 34,418
     - 31 s on 4 ranks
     - 469.2 MB
   * - em_short_n1_w4_s2.1_Metal1.txt
     - nr_r 1 w 4 s 2.1 d 20 lead 32, Metal1
     - 17,142
     - 36 s on 2 ranks
     - 221.1 MB
   * - em_short_n1_w8_s2.1_Metal1.txt
     - nr_r 1 w 8 s 2.1 d 60 lead 32, Metal1
     - 20,228
     - 21 s on 4 ranks
     - 329.6 MB
   * - em_short_n2_w10_s2.1_Metal1.txt
     - nr_r 2 w 10 s 2.1 d 120 lead 32, Metal1
     - 21,694
     - 16 s on 4 ranks
     - 344.7 MB
   * - em_short_n2_w16_s2.1_Metal1.txt
     - nr_r 2 w 16 s 2.1 d 70 lead 32, Metal1
     - 26,448
     - 26 s on 4 ranks
     - 391.8 MB
   * - em_short_n2_w24_s2.1_Metal1.txt
     - nr_r 2 w 24 s 2.1 d 95 lead 32, Metal1
     - 34,308
     - 51 s on 4 ranks
     - 462.9 MB
   * - em_short_n2_w4_s2.1_Metal1.txt
     - nr_r 2 w 4 s 2.1 d 30 lead 32, Metal1
     - 16,354
     - 11 s on 4 ranks
     - 291.3 MB

2. Ports
========

The first trial of the ports, on a cell near the drawn hs (w 14 um, d 47.5 um, lead 58.6 um) over the Metal5 plate with nothing taken off, gave 113.1 pH and a Q of 15.2 across the pins at 60 GHz, against 107.7 pH from the one-port across the lead gap of the solve of run hub-2026-12-23. On ref01 the short standard of its ports alone gave 9.7 pH of loop and 0.41 ohm at 60 GHz, a quarter of that cell's 49.2 pH. That loop is the port sheets' and the plate's, not the spiral's, so every case got its short standard and the acceptance takes the short's loop off. With it taken off, ref01 reads 39.5 pH against the model's 41.2 pH.

3. Mesh
=======

ref01 and the drawn hs geometry were solved again at 1.5 um cells (``mesh_ref01.txt`` and ``mesh_hs.txt`` beside this file, with nothing taken off). At 60 GHz the effective L across the pins moved from 49.25 to 49.98 pH (+1.5 %) and 113.6 to 114.4 pH (+0.7 %), and the Q from 10.73 to 10.87 (+1.3 %) and 15.22 to 15.89 (+4.4 %).

4. Model against the solves
===========================

The comparison of every cell is in ``doc/models.rst``, section 9, made by ``characterise/em_compare.py --rst build/em/cells.txt build/em/runs``, and the acceptance figures of each are the listed misses ``em-accept-*`` in ``signoff/pending``. The model misses on all 19 cells. Its L between the pins is within 3 % on the one-turn cells below resonance, and the capacitance between the pins and the substrate loss are where it fails.
