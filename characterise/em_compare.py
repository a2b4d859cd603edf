#!/usr/bin/env python3
# ==========================================================================
# em_compare.py   Spiral model against the field-solve cases, element by element
# ==========================================================================
# Usage: em_compare.py [--rst] CELLS RUNS
#   CELLS  lines of characterise/em_cells.tcl
#   RUNS   folder of make em's run folders, each with the device rule's
#          netlist of its cell (RUNS/NAME/rule.spice)
# Prints one row a cell: the series element's L, C and Q at 60 GHz and the
# shunt capacitance at LA, from the case less its short standard and from
# the model (models/spiral.lib with the rule's netlist) in ngspice; with
# --rst as a table for the documents.

import math
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import em_cases  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def elements(rows, short=None):
    per_freq, series = em_cases.figures(rows, short)
    omega = 2 * math.pi * 60e9
    y = em_cases.admittance(rows[60.0])
    shunt = y[0, 0] + y[0, 1]
    return {"l": series["l_ph"], "c": series["c_ff"], "q": per_freq[60.0]["across_q"],
            "leff": per_freq[60.0]["across_l"], "shunt": shunt.imag / omega * 1e15,
            "g": shunt.real * 1e3}


def main(argv):
    rst = "--rst" in argv
    argv = [arg for arg in argv if arg != "--rst"]
    if len(argv) != 2:
        print("usage: em_compare.py [--rst] CELLS RUNS", file=sys.stderr)
        return 2
    cells, runs = argv
    rows = []
    for line in open(cells):
        words = line.split()
        if len(words) != 10:
            continue
        path, short, name, turns, width, _, diameter, lead, ground, group = words
        netlist = os.path.join(runs, name, "rule.spice")
        label = name.split("_")[0] if group == "drawn" else name
        if not (os.path.exists(path) and os.path.exists(short) and os.path.exists(netlist)):
            rows.append((label, None, None, None))
            continue
        solve = elements(em_cases.read_case(path)["rows"], em_cases.read_case(short)["rows"])
        model = elements(em_cases.model_rows(netlist, name, os.path.join(ROOT, "models", "spiral.lib")))
        rows.append((label, f"{turns} / {width} / {float(diameter):g} / {lead} / {ground}", solve, model))

    if rst:
        print(".. list-table::\n   :header-rows: 1\n")
        for title in ("Cell", "turns / w / d / lead / ground", "Leff at 60 GHz, solve / model (pH)",
                      "L, solve / model (pH)", "C between the pins, solve / model (fF)", "Q at 60 GHz, solve / model",
                      "C at LA, solve / model (fF)"):
            print(f"   {'*' if title == 'Cell' else ' '} - {title}")
        for label, geometry, solve, model in rows:
            if solve is None:
                continue
            print(f"   * - {label}\n     - {geometry}\n     - {solve['leff']:.1f} / {model['leff']:.1f}"
                  f"\n     - {solve['l']:.1f} / {model['l']:.1f}\n     - {solve['c']:.2f} / {model['c']:.2f}"
                  f"\n     - {solve['q']:.1f} / {model['q']:.1f}\n     - {solve['shunt']:.2f} / {model['shunt']:.2f}")
        return 0
    print(f"{'cell':<8} {'n w d lead gnd':<30} {'Leff solve/model':>18} {'L solve/model':>16} "
          f"{'C solve/model fF':>17} {'Q solve/model':>14} {'Csh solve/model':>16}")
    for label, geometry, solve, model in rows:
        if solve is None:
            print(f"{label:<8} not solved or not drawn yet")
            continue
        print(f"{label:<8} {geometry:<30} {solve['leff']:8.1f}/{model['leff']:<8.1f} {solve['l']:7.1f}/{model['l']:<7.1f} "
              f"{solve['c']:7.2f}/{model['c']:<7.2f} {solve['q']:6.1f}/{model['q']:<6.1f} "
              f"{solve['shunt']:7.2f}/{model['shunt']:<7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
