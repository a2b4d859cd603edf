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

The load is C1 in series with L2 in parallel with the series pair L1 and C2, as section 1.1 of the plan gives it. The lossless closed form is

.. code-block:: text

   Zx = jwL2 (w^2 L1 C2 - 1) / (w^2 C2 (L1 + L2) - 1)
   ZA = Zx || 1/(jwC1a)
   ZL = (ZA + 1/(jwC1s)) || 1/(jwC1p)

with C1 as a two-port: C1s in series, C1a from node A to ground and C1p from port P to ground (design review R1). The lossy load uses the same topology with the varactor elements as series R and C, the spirals with R = w0 L / Q, and Cbyp as a MIM capacitor with the kit's 55 mohm. Its impedance is found by series and parallel reduction, and the nodal solver gives the same reflection on the same elements (test ``lossy-nodal``).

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

Test ``rtps-skrf-*`` in ``network.test`` writes the whole phase shifter as one netlist of lossy ideal elements (hybrid lp2 at ss with the spiral model's R and substrate capacitance and the MIM loss, both loads at 0 V, 0.54 V and 1.08 V) and solves it with scikit-rf's Circuit. S21 agrees within the 1 deg and 0.1 dB of the test at 58, 60 and 62 GHz.

The spirals come from the spiral model (``lib/incphase/spiral.tcl``): for a wanted L it chooses the kit's inductor2 geometry of greatest Q at f0 and 27 degC, and gives its series R at the corner's temperature and rmetal and its capacitance to the substrate, which the network puts half at each end of the spiral. The resistance at 60 GHz is limited by the skin effect and so follows the square root of the metal resistivity, sqrt(rmetal (1 + TC1 (T - 27 degC))) with TC1 = 3800 ppm/K (design review R5).

4. Hybrid
=========

The hybrid is the pi equivalent of the branch-line coupler, with arms of Z0/sqrt(2) (1-2 and 4-3) and Z0 (1-4 and 2-3). Each 90 deg arm is one pi section or two of 45 deg. A section of a line Zc and length theta has the series reactance Zc sin(theta) and the end susceptance tan(theta/2)/Zc, as L and C in the low-pass form and as C and L in the high-pass form. For one low-pass section at 60 GHz and 50 ohm this gives 93.8 pH, 132.6 pH and 128 fF per node (test ``hybrid-hand``).

Every form is evaluated at the three locked corners, each with its cap corner (cap_cmim 1.0, 1.1 and 0.9 times typical), the spiral model's R at the corner and 8 fF of estimated wiring capacitance per node. The wiring capacitance and the spirals' substrate capacitance are taken out of the drawn values: a low-pass node gets a smaller MIM, and a high-pass node a smaller shunt inductor. The design frequency of each form is searched from 0.94 f0 to 1.06 f0 in steps of 0.005 f0 for the least worst match, which is the greatest of S11, S22 and S41 over 58-62 GHz at any corner (design review R3).

The table below was printed by ``bin/incphase report hybrid`` on 2026-12-22 from ``spec/rtps60.tcl``, with the spirals of the spiral model. S11, S22 and S41 are the worst over 58-62 GHz. The pass loss is -10 log10(\|S21\|^2 + \|S31\|^2) at 60 GHz, and the worst column is its largest value over the match band.

.. code-block:: text

   form  design corner  cap    S11 dB   S22 dB   S41 dB   pass dB  worst dB
   lp1   1.005  tt      typ     -21.1    -21.1    -20.2      0.42      0.49
   lp1   1.005  ss      wcs     -15.0    -15.0    -17.2      0.64      0.81
   lp1   1.005  ff      bcs     -15.0    -15.0    -15.1      0.38      0.57
   lp2   1.005  tt      typ     -23.0    -23.0    -21.7      0.43      0.48
   lp2   1.005  ss      wcs     -17.3    -17.3    -19.9      0.61      0.70
   lp2   1.005  ff      bcs     -17.7    -17.7    -17.2      0.35      0.46
   hp1   1.005  tt      typ     -19.5    -19.5    -19.3      0.81      0.97
   hp1   1.005  ss      wcs     -13.7    -13.7    -16.5      1.12      1.24
   hp1   1.005  ff      bcs     -13.3    -13.3    -13.3      0.80      1.11
   hp2   0.970  tt      typ     -20.5    -20.5    -20.7      0.48      0.59
   hp2   0.970  ss      wcs     -14.1    -14.1    -16.3      0.69      0.84
   hp2   0.970  ff      bcs     -13.9    -13.9    -14.5      0.47      0.75

The two-section low-pass form (lp2) is chosen. Its worst match over the three corners is -17.2 dB, the least of the four forms, and its worst pass loss of 0.70 dB is also the least. Its drawn values at 1.005 f0 are 66.0 pH (through arms) and 93.3 pH (cross arms) per section, 45.2 fF and 22.5 fF at the middle nodes and 33.9 fF at each port node, each after the 8 fF of wiring and the spirals' substrate capacitance. These figures are for the hybrid alone with matched ports; the phase shifter's S11 and S22 with its loads are in the sizing report. The pass loss rests on the spiral model's Q, which is an upper estimate (section 3).

5. Speed
========

``make benchmark`` times one load candidate (C1 IMOS 8 x 1/0.5 um, C2 D=S=B 8 x 1/0.25 um, L1 150 pH, L2 100 pH) in all 61 tt states at 60 GHz. In the run of 2026-12-22 on the 8-core machine, with nothing else running, it printed the following.

.. list-table::
   :header-rows: 1

   * - Evaluation
     - Time per candidate
     - Candidates per second
     - Against one ngspice run
   * - closed form, lossless load
     - 1.51 ms
     - 662
     - 21 times faster
   * - network solver, lossy hybrid and both loads
     - 11.6 ms
     - 86
     - 2.7 times faster
   * - one ngspice .ac run of the same ideal load
     - 31.7 ms
     - 32
     - 1
