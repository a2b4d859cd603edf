#!/usr/bin/env python3
# ==========================================================================
# em_fit.py   Fit of the spiral model to the field solves of the reference set
# ==========================================================================
"""Fits the coefficients of the spiral model to the reference set's cases
and writes them, frozen with the set's version, as characterise/spiral_fit.txt.

  em_fit.py fit --cells CELLS --features FEATURES --table TABLE --out FIT
      CELLS holds the lines of characterise/em_cells.tcl; the cells of the
      reference set (not the drawn ones) are fitted. FEATURES holds the
      device rule's --features line of each cell, each on one line
      after 'cell NAME'. TABLE is the spiral table, whose tt rows give the
      filament solve's L and R, linear in d and with the lead terms, as
      models/spiral.lib takes them.
  em_fit.py check --cells CELLS --features FEATURES --table TABLE --fit FIT
      the figures of every cell (drawn ones too) on the fit's network
      against its case, with the acceptance bounds of em_cases.py
  em_fit.py netlist CELL --features FEATURES --table TABLE --fit FIT --out FILE
      the fit's network of one cell as an ngspice subcircuit CELL (ports LA
      LB), for a second simulation of the network

The network is the fitted model at 27 degC and rmetal 1: L and R between
the pins, Cab and the lateral path Rlat + Clat beside them, and at each
pin Cox to a silicon node with Rsi parallel Csi to ground. L and R are
the spiral table's filament figures, linear in d and with the lead
terms as models/spiral.lib takes them, with the fit's correction on each
row. The fit is not yet taken into the device rule's netlist, the table,
models/spiral.lib or the sizer (doc/models.rst, section 10). The residuals are the acceptance's
own figures (effective L and Q across and grounded at 55, 60 and 65 GHz,
and the series element's C), each over its bound, so that the least
squares weigh a miss of each bound alike. The C of a cell whose own L/C
fit is not inductive below its self-resonance over the sweep (a series
element that turns capacitive in the band) is left out of the residuals;
the acceptance still judges it. A cell of two turns lies outside the
fitted range and is not fitted: those of the reference set resonate
below 50 GHz but one.
"""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "extract"))
import em_cases  # noqa: E402
from spiral_rule import FIT_KEYS, SpiralError, fitted_elements, fitted_series, outside, read_fit  # noqa: E402

# The fitted range, written with the coefficients
RANGE = {"turns": (1, 1), "w_um": (4, 24), "d_um": (20, 200), "lead_um": (32, 64)}
F0_GHZ = 60.0

# Starting point and scale of each coefficient
START = {"l_scale": (-0.02, 0.01), "l_aspect": (0.2, 0.05), "l_offset_ph": (-2.0, 0.5),
         "r_scale": (0.8, 0.05), "r_substrate_ohm": (0.3, 0.1), "r_power": (4.0, 0.5),
         "cab_own": (1.9, 0.1), "cab_oxide_ff": (2.5, 0.5), "cab_power": (0.6, 0.1), "cab_small_ff": (5.0, 1.0),
         "rlat_ohm": (1.2e4, 1e3), "rlat_power": (1.3, 0.2), "csi_width_ff": (1.2, 0.2), "csi_ff": (0.2, 0.1),
         "qsi": (18.0, 5.0)}
FITTED = [key for key in FIT_KEYS if key != "f0_ghz"]


class FitError(Exception):
    pass


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def read_cells(path):
    return [{"case": words[0], "short": words[1], "name": words[2], "set": words[9]}
            for words in em_cases.read_cells(path)]


FEATURE = re.compile(r"turns (\d+), w (\S+) um, s (\S+) um, d (\S+) um; leads (\S+) \+ (\S+) um; .*?; "
                     r"(\S+) fF between the terminals; at each pin Cox (\S+) fF")


def read_features(path):
    """{cell: {turns, w, s, d, lead, own_f, cox_f}} from the rule's --features lines."""
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"{path}: cannot read: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        match = FEATURE.search(line)
        if len(words) < 3 or words[0] != "cell" or not match or words[1] in found:
            raise FitError(f"{path} line {number}: '{line.strip()}' is no feature line of one cell")
        name = words[1]
        turns, width, space, diameter, lead_a, lead_b, own, cox = match.groups()
        try:
            found[name] = {"turns": int(turns), "w": float(width), "s": float(space), "d": float(diameter),
                           "lead": (float(lead_a) + float(lead_b)) / 2, "own_f": float(own) * 1e-15,
                           "cox_f": float(cox) * 1e-15}
        except ValueError:
            raise FitError(f"{path} line {number}: a feature is no number") from None
    return found


def read_table(path):
    """tt rows of the spiral table, by (turns, w): rows in rising d."""
    try:
        lines = [line for line in open(path) if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FitError(f"{path}: cannot read: {error.strerror}") from None
    series = {}
    try:
        for row in csv.DictReader(lines):
            if row["corner"] != "tt":
                continue
            key = (int(row["turns"]), float(row["w_um"]))
            series.setdefault(key, []).append({name: float(row[name]) for name in
                                               ("d_um", "l_ph", "r_ohm", "lead_um", "dl_ph_um", "dr_ohm_um")})
    except (KeyError, ValueError) as error:
        raise FitError(f"{path}: not a spiral table: {error}") from None
    for rows in series.values():
        rows.sort(key=lambda row: row["d_um"])
    return series


def series_element(fit, table, turns, width, diameter, lead):
    """L (H) and R (ohm) between the pins as models/spiral.lib gives them at
    tt: the fit's correction on each row's filament L and R and on their
    lead terms, then linear in d and with the lead terms."""
    rows = table.get((turns, width))
    if not rows or not rows[0]["d_um"] - 1e-6 <= diameter <= rows[-1]["d_um"] + 1e-6:
        raise FitError(f"the spiral table holds no turns {turns}, w {width:g} um, d {diameter:g} um")
    corrected = []
    for row in rows:
        inductance, resistance = fitted_series(fit, row["l_ph"] * 1e-12, row["r_ohm"], width, row["d_um"])
        factor = 1 + fit["l_scale"] + fit["l_aspect"] * width / row["d_um"]
        corrected.append({"l_ph": inductance * 1e12, "r_ohm": resistance, "dl_ph_um": row["dl_ph_um"] * factor,
                          "dr_ohm_um": row["dr_ohm_um"] * fit["r_scale"]})
    ds = [row["d_um"] for row in rows]
    value = {key: float(np.interp(diameter, ds, [row[key] for row in corrected])) for key in corrected[0]}
    extra = lead - rows[0]["lead_um"]
    return (value["l_ph"] + value["dl_ph_um"] * extra) * 1e-12, value["r_ohm"] + value["dr_ohm_um"] * extra


# --------------------------------------------------------------------------
# Network of the fitted model
# --------------------------------------------------------------------------

def elements(fit, feature, table):
    inductance, resistance = series_element(fit, table, feature["turns"], feature["w"], feature["d"], feature["lead"])
    model = fitted_elements(fit, feature["turns"], feature["w"], feature["d"], feature["lead"],
                            feature["cox_f"], feature["own_f"])
    return dict(model, l_h=inductance, r_ohm=resistance, cox_f=feature["cox_f"])


def network(values, freqs=em_cases.FREQUENCIES):
    """S matrix of the network at each frequency (GHz), in 50 ohm."""
    rows = {}
    for freq in freqs:
        omega = 2 * math.pi * freq * 1e9
        series = (1 / (values["r_ohm"] + 1j * omega * values["l_h"]) + 1j * omega * values["cab_f"]
                  + 1 / (values["rlat_ohm"] + 1 / (1j * omega * values["clat_f"])))
        silicon = 1 / values["rsi_ohm"] + 1j * omega * values["csi_f"]
        shunt = 1 / (1 / (1j * omega * values["cox_f"]) + 1 / silicon)
        y = np.array([[series + shunt, -series], [-series, series + shunt]])
        identity = np.eye(2)
        rows[freq] = np.linalg.solve(identity + em_cases.Z0 * y, identity - em_cases.Z0 * y)
    return rows


def errors(values, solved, solved_series):
    """Each judged figure's error over its bound, in the acceptance's order, and the C's."""
    modelled, series = em_cases.figures(network(values))
    result = []
    for freq in em_cases.JUDGED:
        for key, bound in (("across_l", em_cases.L_BOUND), ("across_q", em_cases.Q_BOUND),
                           ("grounded_l", em_cases.L_BOUND), ("grounded_q", em_cases.Q_BOUND)):
            result.append((modelled[freq][key] / solved[freq][key] - 1) / bound)
    result.append((series["c_ff"] / solved_series["c_ff"] - 1) / em_cases.C_BOUND)
    return np.array(result), series


def fitted_c(solved_series):
    """Whether a case's C takes part: its L/C fit's resonance lies above the sweep."""
    return solved_series["srf_ghz"] > em_cases.FREQUENCIES[-1]


# --------------------------------------------------------------------------
# Fit
# --------------------------------------------------------------------------

def prepare(cells_path, features_path, table_path, group):
    cells = read_cells(cells_path)
    features = read_features(features_path)
    table = read_table(table_path)
    prepared = []
    for cell in cells:
        if group == "reference" and cell["set"] == "drawn":
            continue
        if cell["name"] not in features:
            raise FitError(f"{features_path} gives no features of {cell['name']}")
        feature = features[cell["name"]]
        case = em_cases.read_case(cell["case"])
        short = em_cases.read_case(cell["short"])
        solved, solved_series = em_cases.figures(case["rows"], short["rows"])
        prepared.append(dict(cell, feature=feature, solved=solved, series=solved_series))
    return prepared, table


def as_fit(vector):
    fit = dict(zip(FITTED, vector), f0_ghz=F0_GHZ, version="fitting", range=RANGE)
    return fit


def residuals(vector, cells, table):
    fit = as_fit(vector)
    parts = []
    for cell in cells:
        try:
            errs, _ = errors(elements(fit, cell["feature"], table), cell["solved"], cell["series"])
        except (SpiralError, em_cases.CaseError, ZeroDivisionError, FloatingPointError):
            errs = np.full(4 * len(em_cases.JUDGED) + 1, 100.0)
        if not fitted_c(cell["series"]):
            errs[-1] = 0.0
        parts.append(errs)
    # Shaped so that the sum of squares grows as the fourth power of an
    # error past its bound: the fit leans towards the worst figure
    errs = np.concatenate(parts)
    return errs * np.sqrt(1 + errs * errs)


def fit_set(cells, table):
    from scipy.optimize import least_squares
    inside = [cell for cell in cells if outside(as_fit([START[key][0] for key in FITTED]), cell["feature"]["turns"],
                                                cell["feature"]["w"], cell["feature"]["d"],
                                                cell["feature"]["lead"]) is None]
    if len(inside) < len(FITTED) // 2:
        raise FitError(f"only {len(inside)} cells of the reference set lie in the fitted range")
    start = np.array([START[key][0] for key in FITTED])
    scale = np.array([START[key][1] for key in FITTED])
    with np.errstate(all="ignore"):
        result = least_squares(residuals, start, x_scale=scale, args=(inside, table), max_nfev=4000)
    if not result.success:
        raise FitError(f"the least squares did not converge: {result.message}")
    return dict(zip(FITTED, result.x)), inside, result


def write_fit(path, coefficients, version, inside, cost):
    lines = ["# ==========================================================================",
             "# spiral_fit.txt   Spiral model fitted to the field solves of the reference set",
             "# ==========================================================================",
             "# Generated by characterise/em_fit.py from the committed cases of the",
             f"# reference set {version}; do not edit. Frozen with that version: a new",
             "# version of the set is fitted again. The forms are given in",
             "# extract/spiral_rule.py (fitted_series, fitted_elements).",
             f"# Fitted on {len(inside)} cells ({', '.join(cell['name'] for cell in inside)}),",
             f"# half the sum of squares of the residuals over their bounds {cost:.4g}.",
             "",
             f"version          {version}",
             "",
             "# Fitted range (turns, and w, d and the mean lead in um)"]
    for key, (low, high) in RANGE.items():
        lines.append(f"range {key:10s} {low:g} {high:g}")
    lines += ["", "# Coefficients", f"f0_ghz           {F0_GHZ:g}"]
    for key in FITTED:
        lines.append(f"{key:16s} {coefficients[key]:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def check(cells, table, fit):
    lines, misses, outside_range = [], 0, 0
    for cell in cells:
        feature = cell["feature"]
        reason = outside(fit, feature["turns"], feature["w"], feature["d"], feature["lead"])
        if reason:
            lines.append(f"{cell['name']:6s} {cell['set']:12s} not judged: {reason}")
            outside_range += 1
            continue
        errs, series = errors(elements(fit, feature, table), cell["solved"], cell["series"])
        worst_l = max(abs(errs[k]) for k in range(0, 12, 2)) * em_cases.L_BOUND
        worst_q = max(abs(errs[k]) for k in range(1, 12, 2)) * em_cases.Q_BOUND
        c_error = errs[-1] * em_cases.C_BOUND
        srf = ""
        verdict = worst_l <= em_cases.L_BOUND and worst_q <= em_cases.Q_BOUND and abs(c_error) <= em_cases.C_BOUND
        if cell["series"]["srf_ghz"] < em_cases.SRF_BELOW:
            srf_error = series["srf_ghz"] / cell["series"]["srf_ghz"] - 1
            verdict &= abs(srf_error) <= em_cases.SRF_BOUND
            srf = f" resonance {100 * srf_error:+.1f} %"
        misses += not verdict
        lines.append(f"{cell['name']:6s} {cell['set']:12s} L {100 * worst_l:4.1f} % Q {100 * worst_q:4.1f} % "
                     f"C {100 * c_error:+6.1f} % (model {series['c_ff']:.3g} fF, solve {cell['series']['c_ff']:.3g} fF)"
                     f"{srf} {'PASS' if verdict else 'FAIL'}")
    return lines, misses, outside_range


def netlist_text(name, values):
    """The fit's network as an ngspice subcircuit with ports LA and LB."""
    lines = [f"* {name}: the fitted spiral model's network, written by characterise/em_fit.py",
             f".subckt {name} LA LB",
             f"L1 LA mid {values['l_h']:.8g}",
             f"R1 mid LB {values['r_ohm']:.8g}",
             f"Cab LA LB {values['cab_f']:.8g}",
             f"Rlat LA lateral {values['rlat_ohm']:.8g}",
             f"Clat lateral LB {values['clat_f']:.8g}"]
    for pin in ("LA", "LB"):
        lines += [f"Cox{pin} {pin} silicon{pin} {values['cox_f']:.8g}",
                  f"Rsi{pin} silicon{pin} 0 {values['rsi_ohm']:.8g}",
                  f"Csi{pin} silicon{pin} 0 {values['csi_f']:.8g}"]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="em_fit.py")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist")
    write.add_argument("cell")
    write.add_argument("--features", required=True)
    write.add_argument("--table", required=True)
    write.add_argument("--fit", required=True)
    write.add_argument("--out", required=True)
    for name in ("fit", "check"):
        command = commands.add_parser(name)
        command.add_argument("--cells", required=True)
        command.add_argument("--features", required=True)
        command.add_argument("--table", required=True)
        if name == "fit":
            command.add_argument("--out", required=True)
        else:
            command.add_argument("--fit", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            features = read_features(args.features)
            if args.cell not in features:
                raise FitError(f"{args.features} gives no features of {args.cell}")
            values = elements(read_fit(args.fit), features[args.cell], read_table(args.table))
            with open(args.out, "w") as handle:
                handle.write(netlist_text(args.cell, values))
            return 0
        if args.command == "fit":
            cells, table = prepare(args.cells, args.features, args.table, "reference")
            versions = {cell["set"] for cell in cells}
            if len(versions) != 1:
                raise FitError(f"the cells name {len(versions)} versions of the reference set, not one")
            coefficients, inside, result = fit_set(cells, table)
            write_fit(args.out, coefficients, versions.pop(), inside, result.cost)
            fit = read_fit(args.out)
        else:
            cells, table = prepare(args.cells, args.features, args.table, "all")
            fit = read_fit(args.fit)
        lines, misses, outside_range = check(cells, table, fit)
        print("\n".join(lines))
        print(f"em_fit: of {len(lines)} cells, {len(lines) - outside_range} lie in the fitted range and "
              f"{misses} of them miss a bound; {outside_range} lie outside it")
        return 0
    except (FitError, SpiralError, em_cases.CaseError) as error:
        print(f"em_fit: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
