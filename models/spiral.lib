* ==========================================================================
* spiral.lib   TopMetal2 spiral inductor model for ngspice
* ==========================================================================
* Same model as lib/incphase/spiral.tcl, with the geometry of the kit's
* inductor2 PCell. The instance parameters come in metres.
*
* The series R holds its 60 GHz value. It is scaled by sqrt(rmetal), and
* its tc1 and tc2 are the least-squares fit of sqrt(1 + 3800e-6 dT) from
* -40 to 125 degC (within 0.08 %), because the skin-limited resistance
* follows the square root of the resistivity (design review R5).
*
* rmetal is taken from the deck and is not defaulted here: ngspice lets a
* later .param silently replace an earlier one, so a default in this file
* could override a corner's value. A deck without rmetal stops with
* "Undefined parameter [rmetal]".
*
* A geometry outside the model's range makes valid = 1/0, so the element
* values become inf and ngspice stops with "unknown parameter (inf)" on
* the Lspiral or Rspiral line. Note that ngspice drops an instance
* parameter that the .subckt line does not name without a message, so a
* misspelt name cannot be caught here and leaves the default.
*
* The model has no capacitance, which comes from the extraction. SUB is
* the substrate terminal that the kit's LVS deck gives the device; the
* model connects nothing to it.
* inductor3 is not given: the split of L between its two halves needs
* their coupling, which the current-sheet expression does not give.

.subckt inductor2 LA LB SUB w=2u s=2.1u d=25.35u nr_r=1

* Geometry in um
.param width    = {w * 1e6}
.param space    = {s * 1e6}
.param inner    = {d * 1e6}
.param turns    = {nr_r}
.param pitch    = {width + space + 0.01}

* Smallest d that the PCell draws (inductor_minD), never below DMIN
.param cross    = {floor((width / sqrt(2) + space / 2) * 200 + 0.001) / 200
+                  + floor(space * 0.4143 * 200 + 0.001) / 200}
.param single   = {2 * floor(((space + 2 * width) * (1 + sqrt(2)) / 2 + 0.02) * 200 + 0.001) / 200}
.param double   = {floor(((cross + 0.02 + width) * 2 * (1 + sqrt(2)) + 0.01) * 200 + 0.001) / 200}
.param multiple = {floor((cross * 2 + 2 * space + 4 * width) * (1 + sqrt(2)) * 200 + 0.001) / 200}
.param smallest = {max(15.48, turns == 1 ? single : (turns == 2 ? double : multiple))}

* Range check
.param inside   = {floor(turns) == turns && turns >= 1 && turns <= 5
+                  && width >= 2 - 1e-6 && width <= 30 + 1e-6
+                  && space >= 2.1 - 1e-6 && space <= 2 * width + 1e-6
+                  && inner >= smallest - 1e-6 && inner <= 300 + 1e-6 ? 1 : 0}
.param valid    = {1 / inside}

* Current-sheet inductance (Mohan, Hershenson, Boyd and Lee, 1999)
* L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2), c1 1.07, c2 2.29, c4 0.19
.param outer    = {inner + 2 * turns * width + 2 * (turns - 1) * (space + 0.01)}
.param average  = {(outer + inner) / 2}
.param fill     = {(outer - inner) / (outer + inner)}
.param henry    = {4e-7 * 3.14159265358979 * turns * turns * average * 1e-6 * 1.07 / 2
+                  * (ln(2.29 / fill) + 0.19 * fill * fill)}

* Trace lengths in um and TopVia2 arrays
.param via_x    = {width / sqrt(2) + space / 2 + 0.4143 * space + 0.02}
.param length2  = {8 * (sqrt(2) - 1) * (turns * (inner + width) + turns * (turns - 1) * pitch)
+                  - (width + space) - (turns - 1) * 2 * via_x}
.param length1  = {(turns - 1) * (2 * via_x + width + 0.4142 * (width + space) + 2 * (width + space))}
.param per_side = {max(1, floor((width + 0.06) / 1.96))}
.param arrays   = {turns > 1 ? 2 * turns : 0}

* Resistance at 60 GHz, 27 degC and typical sheet resistance
* delta = sqrt(rho / (pi f mu0)), A = w t - (w - 2 delta) (t - 2 delta)
.param depth2   = {1e6 * sqrt(0.011 * 3e-6 / (3.14159265358979 * 60e9 * 4e-7 * 3.14159265358979))}
.param depth1   = {1e6 * sqrt(0.018 * 2e-6 / (3.14159265358979 * 60e9 * 4e-7 * 3.14159265358979))}
.param area2    = {width * 3 - (width - 2 * depth2) * (3 - 2 * depth2)}
.param area1    = {width * 2 - (width - 2 * depth1) * (2 - 2 * depth1)}
.param ohm      = {0.011 * 3 * length2 / area2 + 0.018 * 2 * length1 / area1
+                  + arrays * 1.1 / (per_side * per_side)}

Lspiral LA mid {henry * valid}
Rspiral mid LB {ohm * sqrt(rmetal) * valid} tc1=1.912e-3 tc2=-1.736e-6
.ends inductor2
