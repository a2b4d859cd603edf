#!/usr/bin/env python3
# ==========================================================================
# em_cases.py   Spiral field-solve cases: reader, gate and acceptance
# ==========================================================================
"""Two-port field-solve cases of spirals, as make em writes them.

  em_cases.py figures CASE... [--short CASE]
      each case's figures at every frequency, with the loop of the short
      standard taken off
  em_cases.py gate --cells CELLS [--drawn RULE.spice ...]
      fails where a cell of CELLS (lines of characterise/em_cells.tcl) has
      no case or short standard, one of another geometry, set or ground
      (stale), or a garbled one; with --drawn, also where a drawn spiral's
      measured geometry has no drawn case
  em_cases.py kept CASE NAME TURNS W S D LEAD GROUND SET
      exits 0 where the case reads and is the solve of that cell (make em
      keeps it), 1 with the reason where it is missing, stale or garbled
  em_cases.py accept CASE --netlist FILE --subckt NAME [--include FILE] [--short CASE]
      the model of NAME (ports LA LB) in ngspice against the case, with
      the loop of the ports' short standard taken off the case

A case's two ports sit at LA and LB, each referred to the ground plate
under the lead ends. From its Y matrix:

  across    Z = (Y11 + Y22 + Y12 + Y21) / det Y, the spiral between its
            pins with neither grounded
  grounded  Z = 1 / Y11, from LA with LB grounded
  series    -1 / Y12, the element between the pins; L and C of
            1/Leff = 1/L - w^2 C by least squares over the sweep, and the
            self-resonance 1 / (2 pi sqrt(L C))

The acceptance bounds hold at 55, 60 and 65 GHz: effective L within 3 %
and Q within 15 %, across and grounded, the series element's C within
10 % of the case's, and the self-resonance within 5 % where the case's
lies below 85 GHz. The worst of each is reported.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

FREQUENCIES = (50.0, 55.0, 60.0, 65.0, 70.0)
JUDGED      = (55.0, 60.0, 65.0)
Z0          = 50.0
L_BOUND     = 0.03
Q_BOUND     = 0.15
SRF_BOUND   = 0.05
C_BOUND     = 0.10
SRF_BELOW   = 85.0
RECIPROCAL  = 1e-3
PASSIVE     = 1e-6
GEOMETRY    = ("nr_r", "w", "s", "d", "lead")
MATCH_UM    = 0.005


class CaseError(Exception):
    pass


# --------------------------------------------------------------------------
# Reader
# --------------------------------------------------------------------------

def read_case(path):
    """Header keys and the S matrix at each frequency (GHz)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise CaseError(f"{path}: cannot read: {error.strerror}") from None
    except ValueError:
        raise CaseError(f"{path}: not text") from None
    case = {"path": path, "rows": {}}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            words = line[1:].split()
            if words and words[0] in ("set", "ground") and len(words) == 2:
                case[words[0]] = words[1]
            elif words and words[0] == "geometry":
                pairs = words[1:]
                if len(pairs) != 2 * len(GEOMETRY) or pairs[0::2] != list(GEOMETRY):
                    raise CaseError(f"{path} line {number}: the geometry line is not {' '.join(GEOMETRY)}")
                try:
                    case["geometry"] = {key: float(value) for key, value in zip(pairs[0::2], pairs[1::2])}
                except ValueError:
                    raise CaseError(f"{path} line {number}: the geometry holds a value that is no number") from None
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CaseError(f"{path} line {number}: '{line.strip()}' is not a row of numbers") from None
        if len(values) != 9 or not all(math.isfinite(value) for value in values):
            raise CaseError(f"{path} line {number}: a row needs the frequency and eight finite numbers")
        freq = values[0]
        if freq in case["rows"]:
            raise CaseError(f"{path} line {number}: {freq:g} GHz is given twice")
        s11, s21, s12, s22 = (complex(values[k], values[k + 1]) for k in (1, 3, 5, 7))
        case["rows"][freq] = np.array([[s11, s12], [s21, s22]])
    for key in ("set", "ground", "geometry"):
        if key not in case:
            raise CaseError(f"{path}: no '# {key}' line")
    missing = [freq for freq in FREQUENCIES if freq not in case["rows"]]
    if missing:
        raise CaseError(f"{path}: no row at {', '.join(f'{freq:g}' for freq in missing)} GHz")
    for freq, matrix in case["rows"].items():
        if abs(matrix[0, 1] - matrix[1, 0]) > RECIPROCAL:
            raise CaseError(f"{path}: at {freq:g} GHz S12 and S21 differ by {abs(matrix[0, 1] - matrix[1, 0]):.2g}, "
                            f"so the two-port is not reciprocal")
        least = np.linalg.eigvalsh(np.eye(2) - matrix.conj().T @ matrix).min()
        if least < -PASSIVE:
            raise CaseError(f"{path}: at {freq:g} GHz the two-port gives out power (eigenvalue {least:.3g} of "
                            f"I - S^H S), so it is not passive")
    return case


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def admittance(matrix):
    identity = np.eye(2)
    return np.linalg.solve(Z0 * (identity + matrix), identity - matrix)


def figures(rows, short=None):
    """{freq: {across_l, across_q, grounded_l, grounded_q}} in pH, and the
    series element's L (pH), C (fF) and self-resonance (GHz). With the
    rows of the ports' short standard, the loop that the short closes
    through the port sheets and the plate is taken off the across and
    grounded impedances, and the series element is what is left of the
    across impedance beside the two shunts in series."""
    result = {}
    inverse, squares = [], []
    for freq in sorted(rows):
        omega = 2 * math.pi * freq * 1e9
        y = admittance(rows[freq])
        across = (y[0, 0] + y[1, 1] + y[0, 1] + y[1, 0]) / np.linalg.det(y)
        grounded = 1 / y[0, 0]
        series = -1 / y[0, 1]
        if short is not None:
            if freq not in short:
                raise CaseError(f"the short standard has no row at {freq:g} GHz")
            loop = 1 / admittance(short[freq])[0, 0]
            across -= loop
            grounded -= loop
            first, second = y[0, 0] + y[0, 1], y[1, 1] + y[0, 1]
            series = 1 / (1 / across - first * second / (first + second))
        result[freq] = {"across_l": across.imag / omega * 1e12, "across_q": across.imag / across.real,
                        "grounded_l": grounded.imag / omega * 1e12, "grounded_q": grounded.imag / grounded.real}
        inverse.append(omega / series.imag)
        squares.append(omega * omega)

    # 1/Leff = 1/L - w^2 C, in 1/pH and (rad/ns)^2 so that the columns
    # are of one scale
    scaled = np.array(squares) / 1e18
    design = np.column_stack([np.ones(len(scaled)), -scaled])
    (reciprocal, capacitance), *_ = np.linalg.lstsq(design, np.array(inverse) * 1e-12, rcond=None)
    reciprocal *= 1e12
    capacitance *= 1e-6
    if reciprocal <= 0:
        raise CaseError("the series element is not inductive over the sweep")
    inductance = 1 / reciprocal
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9 if capacitance > 0 else math.inf
    return result, {"l_ph": inductance * 1e12, "c_ff": capacitance * 1e15, "srf_ghz": resonance}


# --------------------------------------------------------------------------
# Model in ngspice
# --------------------------------------------------------------------------
# Each port is driven in turn with the other shorted; the source currents
# give a column of Y. The deck sets the typical corner's rmetal and 27 degC.
# A spiral in the kit's LVS form (L... inductor2) is called as the model's
# subcircuit, as signoff does.

def callable_netlist(path, folder):
    try:
        text = open(path).read()
    except OSError as error:
        raise CaseError(f"{path}: cannot read: {error.strerror}") from None
    text = re.sub(r"^L(\S+ \S+ \S+ \S+ inductor2 )", r"XL\1", text, flags=re.MULTILINE)
    written = os.path.join(folder, "netlist.spice")
    with open(written, "w") as handle:
        handle.write(text)
    return written


def model_rows(netlist, subckt, include, ngspice="ngspice"):
    deck = [f"* {subckt}: two-port of the model for em_cases.py",
            ".param rmetal=1.0", ".temp 27", ".options tnom=27"]
    if include:
        deck.append(f".include {os.path.abspath(include)}")
    deck += [".include netlist.spice",
             f"X1 a b {subckt}",
             "V1 a 0 dc 0 ac 1", "V2 b 0 dc 0 ac 0",
             f".ac lin {len(FREQUENCIES)} {FREQUENCIES[0]}g {FREQUENCIES[-1]}g",
             ".control", "set wr_singlescale", "option numdgt=12",
             "run", "wrdata first.txt i(v1) i(v2)",
             "alter V1 ac = 0", "alter V2 ac = 1",
             "run", "wrdata second.txt i(v1) i(v2)",
             "quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        callable_netlist(netlist, folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        columns = []
        for name in ("first.txt", "second.txt"):
            path = os.path.join(folder, name)
            if result.returncode != 0 or not os.path.exists(path):
                tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
                raise CaseError(f"ngspice on {subckt} gave no result: {' / '.join(tail)}")
            columns.append(np.loadtxt(path, ndmin=2))
    rows = {}
    for index, freq in enumerate(FREQUENCIES):
        first, second = columns[0][index], columns[1][index]
        if abs(first[0] / 1e9 - freq) > 1e-6:
            raise CaseError(f"ngspice on {subckt} wrote {first[0]:g} Hz where {freq:g} GHz was asked")
        # Source current flows into the + node, so the port current is its negative
        y = -np.array([[complex(first[1], first[2]), complex(second[1], second[2])],
                       [complex(first[3], first[4]), complex(second[3], second[4])]])
        identity = np.eye(2)
        rows[freq] = np.linalg.solve(identity + Z0 * y, identity - Z0 * y)
    return rows


# --------------------------------------------------------------------------
# Acceptance
# --------------------------------------------------------------------------

def accept(case, model, short=None):
    """Report lines and whether every bound holds."""
    solved, solved_series = figures(case["rows"], short["rows"] if short else None)
    modelled, model_series = figures(model)
    lines, worst = [], {}
    for freq in JUDGED:
        for key, bound in (("across_l", L_BOUND), ("across_q", Q_BOUND), ("grounded_l", L_BOUND), ("grounded_q", Q_BOUND)):
            error = modelled[freq][key] / solved[freq][key] - 1
            lines.append(f"{freq:g} GHz {key} model {modelled[freq][key]:.4g} solve {solved[freq][key]:.4g} "
                         f"{100 * error:+.2f} %")
            if key not in worst or abs(error) > abs(worst[key][0]):
                worst[key] = (error, freq, bound)
    lines.append(f"series model L {model_series['l_ph']:.4g} pH C {model_series['c_ff']:.4g} fF "
                 f"resonance {model_series['srf_ghz']:.4g} GHz; solve L {solved_series['l_ph']:.4g} pH "
                 f"C {solved_series['c_ff']:.4g} fF resonance {solved_series['srf_ghz']:.4g} GHz")

    passed = True
    for key, (error, freq, bound) in worst.items():
        verdict = "PASS" if abs(error) <= bound else "FAIL"
        passed &= verdict == "PASS"
        lines.append(f"worst {key} {100 * error:+.2f} % at {freq:g} GHz limit {100 * bound:g} % {verdict}")
    error = model_series["c_ff"] / solved_series["c_ff"] - 1
    verdict = "PASS" if abs(error) <= C_BOUND else "FAIL"
    passed &= verdict == "PASS"
    lines.append(f"capacitance {100 * error:+.2f} % limit {100 * C_BOUND:g} % {verdict}")
    if solved_series["srf_ghz"] < SRF_BELOW:
        error = model_series["srf_ghz"] / solved_series["srf_ghz"] - 1
        verdict = "PASS" if abs(error) <= SRF_BOUND else "FAIL"
        passed &= verdict == "PASS"
        lines.append(f"resonance {100 * error:+.2f} % limit {100 * SRF_BOUND:g} % {verdict}")
    else:
        lines.append(f"resonance of the solve {solved_series['srf_ghz']:.4g} GHz, above {SRF_BELOW:g} GHz, not judged")
    lines.append(f"verdict {'PASS' if passed else 'FAIL'}")
    return lines, passed


# --------------------------------------------------------------------------
# Gate
# --------------------------------------------------------------------------

def rule_geometry(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise CaseError(f"{path}: cannot read: {error.strerror}") from None
    found = re.findall(r"^L\S+ \S+ \S+ 0 inductor2 (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise CaseError(f"{path} holds {len(found)} inductor2 devices, not one")
    values = dict(item.split("=", 1) for item in found[0].split())
    try:
        return {key: float(values[key].rstrip("u")) for key in GEOMETRY}
    except (KeyError, ValueError):
        raise CaseError(f"{path}: the inductor2 device lacks a number for one of {' '.join(GEOMETRY)}") from None


def same(first, second):
    return all(key not in second or abs(first[key] - second[key]) <= MATCH_UM for key in GEOMETRY)


def problem(path, name, geometry, ground, group):
    """Why the case at path is not the solve of name, or None where it is."""
    if not os.path.exists(path):
        return f"missing: {name} has no case {path}"
    try:
        case = read_case(path)
    except CaseError as error:
        return f"garbled: {error}"
    solved = case["geometry"]
    if group == "short":
        solved = dict(solved, nr_r=min(solved["nr_r"], 2))
        geometry = dict(geometry, nr_r=min(geometry["nr_r"], 2))
    if not same(solved, geometry) or case["set"] != group or case["ground"] != ground:
        return (f"stale: {path} solved {' '.join(f'{k} {v:g}' for k, v in case['geometry'].items())} "
                f"set {case['set']} on {case['ground']}, not the geometry, set {group} and ground {ground} of {name}")
    return None


def cell_geometry(turns, width, space, diameter, lead, where):
    try:
        geometry = {"nr_r": float(turns), "w": float(width), "s": float(space), "d": float(diameter)}
        if lead != "-":
            geometry["lead"] = float(lead)
    except ValueError:
        raise CaseError(f"{where}: a geometry field is no number") from None
    return geometry


def read_cells(cells_path):
    """The lines of characterise/em_cells.tcl, each a list of its ten fields."""
    try:
        lines = [line.split() for line in open(cells_path) if line.strip()]
    except OSError as error:
        raise CaseError(f"{cells_path}: cannot read: {error.strerror}") from None
    for number, words in enumerate(lines, 1):
        if len(words) != 10:
            raise CaseError(f"{cells_path} line {number} has {len(words)} fields, not 10")
    return lines


def gate(cells_path, drawn):
    """Problems, one line each; none where every case is in place."""
    problems = []
    wanted = []
    for number, words in enumerate(read_cells(cells_path), 1):
        path, short, name, turns, width, space, diameter, lead, ground, group = words
        geometry = cell_geometry(turns, width, space, diameter, lead, f"{cells_path} line {number}")
        wanted.append((path, name, geometry, ground, group))
        ports = {"nr_r": geometry["nr_r"], "w": geometry["w"], "s": geometry["s"]}
        if (short, f"short of {name}", ports, ground, "short") not in wanted:
            wanted.append((short, f"short of {name}", ports, ground, "short"))

    for path, name, geometry, ground, group in wanted:
        found = problem(path, name, geometry, ground, group)
        if found:
            problems.append(found)

    # Each drawn spiral as measured, against the drawn cases
    drawn_cases = [(path, geometry) for path, _, geometry, _, group in wanted if group == "drawn"]
    for netlist in drawn:
        measured = rule_geometry(netlist)
        if not any(same(measured, geometry) for _, geometry in drawn_cases):
            problems.append(f"missing: the spiral of {netlist} ({' '.join(f'{k} {v:g}' for k, v in measured.items())}) "
                            f"has no drawn case")
    return problems


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="em_cases.py")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("figures")
    show.add_argument("cases", nargs="+")
    show.add_argument("--short", help="the short standard of the cases' ports, taken off each")
    check = commands.add_parser("gate")
    check.add_argument("--cells", required=True)
    check.add_argument("--drawn", nargs="*", default=[])
    keep = commands.add_parser("kept")
    keep.add_argument("case")
    keep.add_argument("cell", nargs=8, metavar="FIELD")
    judge = commands.add_parser("accept")
    judge.add_argument("case")
    judge.add_argument("--netlist", required=True)
    judge.add_argument("--subckt", required=True)
    judge.add_argument("--include")
    judge.add_argument("--short", help="the short standard of the case's ports, taken off the case")
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            short = read_case(args.short)["rows"] if args.short else None
            for path in args.cases:
                per_freq, series = figures(read_case(path)["rows"], short)
                for freq, values in per_freq.items():
                    print(f"{path} {freq:g} GHz " + " ".join(f"{key} {value:.4g}" for key, value in values.items()))
                print(f"{path} series L {series['l_ph']:.4g} pH C {series['c_ff']:.4g} fF "
                      f"resonance {series['srf_ghz']:.4g} GHz")
            return 0
        if args.command == "kept":
            name, turns, width, space, diameter, lead, ground, group = args.cell
            found = problem(args.case, name, cell_geometry(turns, width, space, diameter, lead, name), ground, group)
            if found:
                print(f"em_cases: {found}")
            return 1 if found else 0
        if args.command == "gate":
            problems = gate(args.cells, args.drawn)
            for line in problems:
                print(f"em_cases: {line}")
            print(f"em_cases: gate {'FAIL' if problems else 'PASS'}, {len(problems)} problems")
            return 1 if problems else 0
        short = read_case(args.short) if args.short else None
        lines, passed = accept(read_case(args.case), model_rows(args.netlist, args.subckt, args.include), short)
        print("\n".join(lines))
        return 0 if passed else 1
    except CaseError as error:
        print(f"em_cases: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
