# incphase

incphase sizes the beam-steering front end of a 60 GHz short-range radar on IHP SG13G2. From a phase-shifter specification and a varactor table that it measures itself, it sizes a reflective-type phase shifter (two varactors and two spirals per load, a lumped quadrature hybrid) and the npn13G2 cascode VGA beside it. It writes SPICE netlists, ngspice decks, Magic Tcl layout and a sizing report that names the equation behind every value. The tool is written in Tcl and drives ngspice and Magic.

The blocks are signed off by the `signoff` command against the locked tables in `signoff/rtps.limits.toml` and `signoff/vga.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Every figure or part that is not met yet is listed in `signoff/pending`.

## 1. Set-up

Two commands do all the work from a clone.

| Command     | What it does |
|-------------|--------------|
| `make`      | Main job: characterises the varactors and solves the spiral table at tt, ss and ff, runs the sizer on `spec/rtps60.tcl` with the drawn-array table, builds the varactor arrays, the spirals, the reflective load and the lumped hybrid, their own extracted netlists, the wiring checks of the load and the hybrid and the hybrid's coupling check, measures the drawn arrays and runs the pre-layout check (`build/`) |
| `make test` | Runs the main job, every unit test (`tests/all.tcl`), the drawn-array check and `signoff run signoff/rtps.toml` whole |

`make table` copies the varactor and spiral tables and the spiral model just built over the committed ones, `make drawn-table` the drawn-array table (section 6) and `make coupling-table` the mutual inductances of the hybrid's spirals (section 8). `make benchmark` times the load models against ngspice, and `make benchmark-spirals` the spiral table. `make em` runs the field solves of the spirals outside CI, and `make em-fit` fits the spiral model to them (section 5). CI (`.ci/run`) installs the Debian packages it uses, runs `make test` with an empty HOME and prints `signoff/pending`.

## 2. Tools

The following tools must be on PATH, with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).

| Tool      | Used for |
|-----------|----------|
| tclsh 8.6 | incphase itself and its tests (tcltest) |
| ngspice   | varactor characterisation, one thread per run |
| Magic     | layout generators (batch, `-dnull`) |
| signoff   | sign-off: DRC, LVS, extraction, benches, faults, committed views |
| python3 with scikit-rf | independent reference for the network solver in the tests |
| `$PYTHON_EXE` (KLayout's Python with numpy) | spiral filament solve and the spiral device rule |

`signoff` is the project's sign-off and is needed for `make test`. A run that ends in `SIGNOFF OPEN` has every failing item on the pending list and is not signed off.

## 3. Command line

Every command runs from the project's root.

| Command | Result |
|---------|--------|
| `bin/incphase characterise ?-jobs N? ?-out FILE? ?-limits FILE?` | Varactor table at the locked corners, ngspice runs in N parallel workers |
| `bin/incphase spirals ?-jobs N? ?-out FILE? ?-model FILE? ?-spec FILE? ?-limits FILE?` | Spiral table from the filament solve at the locked corners in N parallel workers, and the ngspice spiral model written from it |
| `bin/incphase varactor -corner C -conn dsb\|imos -fingers N -w UM -l UM ?-vt V? ?-table FILE? ?-drawn FILE\|none?` | One row of the table, or without `-vt` the least and greatest C and the least Q of the sweep. A size between the table's rows is interpolated as the sizer does. With `-drawn` the figure carries that drawn table's ratios, as the sizer takes it. |
| `bin/incphase drawn ?-sizes FILE? ?-extracted DIR? ?-table FILE? ?-limits FILE? ?-out FILE? ?-keep FILE\|none? ?-jobs N?` | Drawn-array table: the extracted C1 and C2 arrays of the sizes at the locked corners against the table (section 6); with `-keep` the rows of that table at every other connection and L are kept |
| `bin/incphase check-drawn ?-built FILE? ?-drawn FILE? ?-sizes FILE? ?-table FILE?` | Drawn C of the built arrays at 0 V and vdd against the sizer's look-up with the committed ratios, within 5 % |
| `bin/incphase report hybrid ?-spec FILE? ?-limits FILE?` | Hybrid forms at every corner, and the form chosen (`doc/models.rst`) |
| `bin/incphase size ?SPEC? ?-table FILE? ?-drawn FILE\|none? ?-spirals FILE? ?-mutuals FILE\|none? ?-limits FILE? ?-out DIR? ?-jobs N?` | Sizer: writes `DIR/sizes.tcl`, the netlists and decks, the schematics of the load cell, its varactor arrays and the hybrid cell (`DIR/cells/rtps_load.spice`, `rtps_c1.spice`, `rtps_c2.spice`, `rtps_hybrid.spice`), and `DIR/report/sizing.rst`, with the screen in N worker processes. The hybrid's network model carries the mutual inductances of `-mutuals`. The phase shifter `DIR/netlists/rtps.spice` is for the pre-layout deck with its own spirals (`prelayout_spirals.spice`), which hold the node wiring that its hybrid allows for. On the signed-off cells the phase shifter is `rtps_hybrid` with two `rtps_load`. |
| `bin/incphase prelayout ?-sizes FILE? ?-out DIR? ?-jobs N?` | Pre-layout S-parameter check at tt, ss and ff beside the locked limits (`DIR/report/prelayout.txt`), N ngspice runs at once |
| `bin/incphase loadbench ?-sizes FILE? ?-out DIR? ?-jobs N?` | The load bench `benches/load.sp` on the pre-layout load at tt, ss and ff beside the sizer's model of the same load (`DIR/report/loadbench.txt`), N ngspice runs at once |

The options have the following defaults.

| Option    | Default |
|-----------|---------|
| `SPEC`, `-spec` | `spec/rtps60.tcl` |
| `-limits` | `signoff/rtps.limits.toml` |
| `-table`  | `characterise/varactor_table.csv` |
| `-drawn`  | `characterise/drawn_arrays.csv` for `size` and `check-drawn`, `none` for `varactor` |
| `-extracted` | `build/extracted`, where `signoff extract` writes |
| `-built`  | `build/characterise/drawn_arrays.csv` |
| `-spirals` | `characterise/spiral_table.csv` |
| `-mutuals` | `characterise/hybrid_mutuals.csv` |
| `-keep`   | `none` (`make drawn` gives `characterise/drawn_arrays.csv`) |
| `-model`  | `build/models/spiral.lib` |
| `-sizes`  | `build/sizes.tcl` |
| `-out`    | `build/characterise/varactor_table.csv` for `characterise`, `build/characterise/spiral_table.csv` for `spirals`, `build/characterise/drawn_arrays.csv` for `drawn`, `build` for `size`, `prelayout` and `loadbench` |
| `-jobs`   | the number of processors, 3 for `prelayout` and `loadbench` |

A limits file must be for the kit `ihp-sg13g2`. `varactor` prints tuning voltages to the mV and figures to five significant digits, as the table holds them. A row of the pre-layout check without its figure, such as settling from a sizes file without `settle_ns`, counts as a miss. A failed `prelayout` or `loadbench` leaves no report.

An error prints `incphase: ` and the reason on one line, and exits 1. A usage error prints the reason and the usage of that command, and exits 2, as does `-h`.

## 4. Varactor table

The table holds sg13_lv_nmos in D=S=B and IMOS connection over 1, 8 and 64 fingers, W of 0.5, 1 and 2 um and L of 0.13, 0.25, 0.5 and 1 um, from 0 V to the corner's vdd in 20 mV steps, at 60 GHz. The D=S=B rows give C and Q from the one-port admittance. The IMOS rows give the series element from -Y12 and the shunts on the gate side (Y11 + Y12) and on the drain-source side (Y22 + Y12). C is the parallel-equivalent Im(Y)/w, and Q is Im(Y)/Re(Y).

Each finger is simulated as its own instance with the kit's RF model (`rfmode=1`), which carries the gate resistance and the non-quasi-static channel. The kit lumps the gate resistance of all fingers of one device, so a multi-finger device would read a far lower Q than its drawn fingers give.

The table has 13,176 rows from 6 ngspice runs (three corners, two connections). In the `make table` run of 2026-12-22 on an 8-core machine, the ngspice runs took 12.4 s on 8 workers.

## 5. Spiral table

`incphase spirals` solves every spiral geometry that the sizer may choose, from the shapes that the Magic generator draws, with the filament solver `characterise/spiral_peec.py` (run with `$PYTHON_EXE`, KLayout's Python with numpy), one thread per solve. It writes `build/characterise/spiral_table.csv` and the ngspice model `build/models/spiral.lib` from it. `make table` copies both over the committed `characterise/spiral_table.csv` and `models/spiral.lib`, which signoff compares with the ones that CI builds. The method and its checks are in `doc/models.rst`, section 3.

The table holds 228 geometries (one and two turns, w 4 to 24 um, s 2.1 um, d in 10 um steps) at tt, ss and ff, at 60 GHz. `make benchmark-spirals` builds it with 8 and with 2 jobs. In its run of 2026-12-23 on the 8-core machine the solves took 329 s with 8 jobs (one test file ran beside it for part of that time) and 691 s with 2, and both tables were the same as the committed one. CI builds the table once, so on a machine of 2 cores it adds about 12 minutes.

`make em` checks the spiral model against the field solver Palace outside CI (`doc/models.rst`, section 9). It installs palace-solver 0.18.1.post5 and gds2palace 0.9.2 from PyPI into `build/em/venv` with `EM_PYTHON` (default `python3`), and solves every cell of the reference set `characterise/em_reference.txt` and every drawn spiral of `build/sizes.tcl` as a two-port, with the short standard of its ports, into the committed cases `tests/cases/em_spiral_*.txt` and `tests/cases/em_short_*.txt`. `EM_JOBS` solves run at once (default 2) on `EM_RANKS` MPI ranks each (default 4), and a case whose geometry holds is kept. In the run of 2026-12-23 on the 8-core machine (run record em-2026-12-23) the 19 cells and 15 short standards took 9,669 s of wall time together, about 81 minutes two at a time, with other jobs beside them for most of it. The largest cell (two turns, w 24 um, d 95 um, 705,308 unknowns) took 1415 s and 7.0 GB, a one-turn cell 67 to 880 s and 0.8 to 5.0 GB, a short standard 11 to 41 s.

`make em-fit` fits the spiral model to the committed field solves of the reference set outside CI (`doc/models.rst`, section 10): it draws every cell with the generator, measures it with the device rule (`spiral_rule.py --features`, through `characterise/em_features.sh`), and `characterise/em_fit.py` fits the coefficients by least squares with SciPy, writes `characterise/spiral_fit.txt`, frozen with the set's version, and checks every cell on it. In its run of 2026-12-23 on the 8-core machine the drawing took under 2 s on 8 jobs and the fit under 5 s. The fit is not yet taken into the device rule, the table or the sizer: on it the committed design would miss rows of the load and the hybrid that signoff meets now (`doc/models.rst`, section 10.1).

## 6. Drawn arrays

signoff simulates the extracted varactor arrays with `pre_layout=0`, with Magic's wiring capacitance and with the junction of a whole array on one device, which the varactor table does not hold (design review R11). `make drawn` extracts C1 and C2 at the sizes (`signoff extract signoff/rtps.toml rtps_c1 rtps_c2`) and runs `incphase drawn`, which simulates exactly those netlists, every device with `rfmode=1 pre_layout=0`, with the table's decks at tt, ss and ff, and writes the drawn figures and their ratios to the table in `build/characterise/drawn_arrays.csv`. The sizer multiplies the table's rows of the same corner, connection and L by the committed ratios of `characterise/drawn_arrays.csv`; the method and the comparison with the table are in `doc/models.rst`, section 7.

make has no loop. The sizer reads only the committed drawn table, the arrays are drawn from its sizes and measured, and the table built from them is only compared: signoff's rebuilt check wants it equal to the committed one, and `make drawn-check` (`incphase check-drawn`, part of `make test`) holds every drawn C at 0 V and vdd within 5 % of the C that the sizer took. After a change of the sizes or the arrays, `make drawn-table` commits the new measurement and the sizer runs again, by hand, until the sizes hold. The table holds every connection and L measured so far, since `make drawn` keeps the committed rows of the other L. The records of the runs are `doc/runs/drawn-2026-12-23/rounds.rst` and `doc/runs/hub-2026-12-23/rounds.rst`. On the drawn arrays no design of the sizer's grid meets every budget, so the sizer chooses the one with the least shortfall; with the hub hybrid the sizes settled in nine rounds. The mutuals of the hybrid close a second loop of the same kind: after a change of the hub, `make coupling-table` commits the new mutuals and the sizer runs again. A measurement takes about 22 s with 2 jobs.

## 7. Models

The specification of the phase shifter is `spec/rtps60.tcl`. The load, network and hybrid models, their checks against ngspice, scikit-rf and hand values, and the hybrid table are described in `doc/models.rst`. In the `make benchmark` run of 2026-12-23 on the 8-core machine, beside other jobs, the closed-form load evaluated 823 candidates per second in all 61 states, 39 times faster than one ngspice run of the same candidate, and the full lossy network 264 per second, 12.4 times faster.

The sizer's report, its fault analysis and the pre-layout check of the settled sizes are kept in `doc/runs/drawn-2026-12-23/`, and those of the run on the table alone in `doc/runs/size-2026-12-23/`. On the drawn arrays the chosen design meets every locked row on the sizer's model at tt, ss and ff, and misses two budgets (the locked limits less 5 deg, 0.5 dB, 0.3 dB and 1 dB) by less than their margins: the spread at ss (3.75 dB) and the phase range at ff (152.4 deg). With every spiral's L 3 % high the spread at ss misses its limit. The pre-layout deck, whose devices lack the arrays' wiring, gives 142.6 deg at ss. `make size` takes about 80 s on 8 cores, most of it the screen of 1,166,400 candidates and the refine of the 100 widest.

## 8. Layout

Each cell has one Magic Tcl file under `layout/`, which calls a generator (`layout/varactor_array.tcl` or `layout/spiral.tcl`) and writes `build/gds/CELL.gds`. Both take their sizes from `build/sizes.tcl`, and a missing file or key is an error. The varactor generator folds an array into the fewest rows within the block length that the cell gives (24 um for C1, 26 um for C2), in pairs mirrored about one gate strap, with the substrate ring shared where the pairs abut. Gate stacks from Metal1 to TopMetal1 are spread along every strap under a TopMetal2 pad over the block; the IMOS drain and source are joined on Metal3 teeth to a 2 um Metal3 strap along the lower long side, and every D=S=B stripe runs on to its ring. The array schematics are `build/cells/rtps_c1.spice` and `rtps_c2.spice`, one `sg13_lv_nmos ... rfmode=1` per finger. A spiral cell takes its geometry from `build/sizes.tcl`; its schematic is written from the same file by `extract/spiral_schematic.tcl`, and its extracted netlist by the project's spiral device rule `extract/spiral_rule.py` (KLayout Python, run with `$PYTHON_EXE`), which signoff takes as the cell's `extracted` view. The spiral schematics, like the spirals of the load's and the hybrid's schematics, serve LVS. They give inductor2 no `lead=`, so a simulation of them takes the model's 32 um default in place of the hub's drawn leads of 58.61 and 62.61 um (about 80 and 116 pH against the 89.7 and 126.9 pH of `rtps_spiral_hs` and `rtps_spiral_hp`), and they hold no capacitance of the spiral. Simulated at d998e42 on these schematics, the phase shifter fails the match and loss rows, so the pre-layout figures are those of the pre-layout deck (`doc/datasheet.rst`, section 4).

| Cell            | Device                   | Size                         | Ports      |
|-----------------|--------------------------|------------------------------|------------|
| rtps_c1         | series varactor C1, IMOS | sizer's C1                   | G (TopMetal2), DS (Metal3), SUB (Metal1) |
| rtps_c2         | shunt varactor C2, D=S=B | sizer's C2                   | G (TopMetal2), B (Metal1) |
| rtps_spiral_l1  | load spiral L1           | sizer's L1, one turn         | LA LB      |
| rtps_spiral_l2  | load spiral L2           | sizer's L2, one turn         | LA LB      |
| rtps_spiral_hs  | hybrid through-arm spiral | sizer's value, one turn     | LA LB      |
| rtps_spiral_hp  | hybrid cross-arm spiral  | sizer's value, one turn      | LA LB      |
| rtps_load       | reflective load          | sizer's load                 | P (Metal3), VT (Metal1), VSS (Metal1) |
| rtps_hybrid     | lumped quadrature hybrid, form lp1 | sizer's hybrid     | IN, THROUGH, COUPLED, OUT (TopMetal2), VSS (Metal1) |

The reflective load cell `rtps_load` and its varactor arrays `rtps_c1` and `rtps_c2` get their schematics from `incphase size` in `build/cells/`, written from the load's description (`doc/models.rst`, section 2) with one sg13_lv_nmos per finger and `rfmode=1`. The load cell calls the arrays, writes each spiral as the kit's inductor2 on VSS (the form in which the kit's LVS finds it in the load), and holds Cbyp and Rfeed. Both are drawn at the sizes that `build/sizes.tcl` gives in `cbyp_w_um`, `cbyp_l_um`, `rfeed_w_um` and `rfeed_l_um`: Cbyp as a cap_cmim strip 8 um wide, so that it fits under L2's T pin in the gap between the spirals, and Rfeed as a straight rppd 0.5 um wide. The netlists and schematics take the same keys, and the writers stop where a drawn value is more than 1 % off `cbyp_f` or `rfeed_ohm`. Magic's cap_cmim generator limits w and l to 30 um, so the strip (82.73 um long for 1 pF) is drawn as plain layers; the kit's DRC allows one MIM of up to 5625 um2 (MIM.g).

`layout/rtps_load.tcl` draws the load from `build/sizes.tcl` around its spirals and arrays as built. L2 and L1 face each other with their pins across a gap over C1, C2's pad lies against L1's B pin and Cbyp under L2's T pin, so every RF join is a pad over the device it lands on. Its own extracted netlist, which signoff simulates, is written by `extract/load_extract.py`: Magic's extraction of the cell without its spirals, as signoff extracts a cell with parasitics "c", every sg13_lv_nmos with `rfmode=1 pre_layout=0`, and each spiral from its device rule with its nets found from the drawn metal. A node that only capacitors reach, the body of rppd in Magic's netlist, is joined to the net it couples to most, ground included, because the kit's rppd model already holds the body's capacitance to the substrate. The interconnect check `extract/wiring_check.py` then holds the wiring of each spiral's branch under 0.5 % of its inductance (`build/report/wiring_rtps_load.txt`, `doc/models.rst`, section 6). `layout/rtps_hybrid.tcl` draws the hybrid: its four spirals point at one hub from its four sides, each lead runs to the middle of its neighbour's lead, and the square where two leads cross is a port, with its cap_cmim under it. The placement rule is `layout/hub.tcl`, which the sizer also uses to give the hub's spirals their leads. The hybrid's own netlist is written by `extract/load_extract.py` as the load's, without varactors. The wiring check runs on each of its four arms, a spiral cell placed twice being told apart by its nets (`build/report/wiring_rtps_hybrid.txt`), and `extract/coupling_check.py` computes the mutual inductance of every pair of its placed spirals and fails a pair over 1 % (`build/report/coupling_rtps_hybrid.txt`, `doc/models.rst`, section 8). Its CSV of mutuals is committed as `characterise/hybrid_mutuals.csv` by `make coupling-table`; the sizer reads the committed one, and signoff's rebuilt check compares it with the one built. `make drawing` builds every cell's GDS and schematic and the spirals' netlists, and `make layout` adds the load's and the hybrid's own extractions, both wiring checks and the coupling check. The hybrid bench `benches/hybrid.sp` gives its match, isolation, imbalance, quadrature error and loss per pass over 58-62 GHz on the extracted cell.

The spiral model for ngspice is `models/spiral.lib`, given to signoff as `spice.include`. It holds the spiral's L and R with its leads. The device rule measures each spiral's w, s, d, turns and lead from the drawn metal and writes the substrate branch at each pin and the capacitance between the pins beside the device, with the wiring beyond the pins. The datasheet, with the spirals' L, R and Q at every corner, is `doc/datasheet.rst`.

## 9. Design review

The findings of the design review and the tests that cover them are kept in `doc/design_review.rst`.
