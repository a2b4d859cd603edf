#!/usr/bin/env python3
# ==========================================================================
# coupling_check.py   Mutual inductance between the placed spirals of a cell
# ==========================================================================
"""Coupling of every pair of spirals placed in a drawn cell.

Every spiral cell placed in the cell, at any depth, is measured as the
device rule measures it (extract/spiral_rule.py): turns, width, spacing,
diameter and the length of each lead, from the cell's own shapes as the
rule sees them when it writes the device. The spiral is named by the nets
on its pins, each the one top-cell text on TopMetal2 or TopMetal1 that
lies on the wiring joined to the pin's foot.

The current path from LA to LB is drawn again from the measured geometry
by the generator (spiral::geometry of layout/spiral.tcl, through
incphase::spiral::shapes, as the spiral table is solved), each lead
lengthened at its pin end to its measured length, and placed as the cell
is placed. The drawn metal inside the marker must match the regenerated
metal, so that a spiral the generator did not draw stops the check.

Each pair is split into filaments and solved as a two-port at the design
frequency with the partial inductances and metal data of the spiral
solve (characterise/spiral_peec.py), so the skin and proximity effects
at that frequency are held. M is the imaginary part of Z12 over omega,
with the current entering each spiral at LA, and a spiral's own L is the
solve of that spiral alone, as the spiral table has it. The coupling
factor k = M / sqrt(La Lb) fails the check where |k| exceeds
LIMIT_PERCENT.

Left out of the model:
  - the wiring beyond the spirals' pins and its coupling to the spirals,
    which the wiring check measures branch by branch;
  - the return current, the substrate and any metal of other devices,
    so the figures are partial inductances of the spirals in free space;
  - the corners: the solve is at 27 degC and typical resistivity.
"""

import argparse
import itertools
import math
import os
import subprocess
import sys
import traceback
from pathlib import Path

# The solves are small, and BLAS threads only slow them on a shared machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "characterise"))
from spiral_peec import METALS, Piece, SolveError, build_chain, filaments, partial_inductance, read_shapes  # noqa: E402
from spiral_rule import MARKER, TOP_METAL1, TOP_METAL2, SpiralError, find_spirals  # noqa: E402
from wiring_check import (ACROSS, TEXTS, THROUGH, Board, InputError, probe, read_sizes, series_inductance,  # noqa: E402
                          size, um, where)

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

LIMIT_PERCENT = 1.0    # |k| of a pair
FREQ          = 60e9   # Hz
SHAPES        = os.path.join(ROOT, "lib", "incphase", "spiral.tcl")
MATCH         = 1e-3   # regenerated against drawn metal, share of its area
STUDY_GAPS    = (0, 10, 20, 30, 40, 50, 60)
STUDY_TURNS   = (0, 90, 180)


# --------------------------------------------------------------------------
# Generator shapes
# --------------------------------------------------------------------------
# One tclsh run draws every geometry. Each spiral comes back in the
# solver's line format, with its marker and centre on comment lines that
# the solver's reader skips.

SCRIPT = """source {%s}
foreach {name turns w s d} {%s} {
    set drawn [::spiral::geometry -turns $turns -width $w -space $s -diameter $d]
    puts "# marker [dict get $drawn marker]"
    puts "# centre [dict get $drawn centre]"
    puts [incphase::spiral::shapes $name $turns $w $s $d]
}
"""


def grid(value_um):
    return f"{round(value_um * 100) / 100:.2f}"


def generator_shapes(geometries):
    """{name: spiral dict of the solver, with "marker" (points in um) and
    "centre"} for {name: (turns, w, s, d)} in um."""
    items = " ".join(f"{name} {turns} {grid(w)} {grid(s)} {grid(d)}" for name, (turns, w, s, d) in geometries.items())
    try:
        result = subprocess.run(["tclsh"], input=SCRIPT % (SHAPES, items), capture_output=True, text=True)
    except FileNotFoundError:
        raise InputError("tclsh was not found on PATH; the generator's shapes need it") from None
    if result.returncode != 0 or not result.stdout.strip():
        problem = (result.stderr.strip().splitlines() or ["no output"])[0]
        raise InputError(f"the generator drew no shapes: {problem}")

    text = result.stdout
    spirals = read_shapes(text)
    extras, marker = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["#", "marker"]:
            marker = np.array([float(value) for value in words[2:]]).reshape(-1, 2)
        elif words[:2] == ["#", "centre"]:
            extras.append((marker, float(words[2])))
    if len(extras) != len(spirals):
        raise InputError("the generator's output lost a spiral's marker or centre")
    found = {}
    for spiral, (outline, centre) in zip(spirals, extras):
        spiral["marker"], spiral["centre"] = outline, centre
        found[spiral["name"]] = spiral
    return found


def outer_edge(spiral):
    """Lowest point of the turns, where the leads meet them (um)."""
    return min(points[:, 1].min() for metal, points in spiral["strips"] if metal == "m7")


def set_leads(spiral, leads_um):
    """Lengthens or shortens each lead at its pin end to its length from
    the pin end to the outer edge of the turns."""
    edge = outer_edge(spiral)
    for index, length in enumerate(leads_um):
        metal, (x1, y1, x2, y2) = spiral["leads"][index]
        spiral["leads"][index] = (metal, [x1, edge - length, x2, y2])


def reach(spiral):
    """Half the width of the marker across its flats (um)."""
    return spiral["marker"][:, 0].max()


# --------------------------------------------------------------------------
# Solve
# --------------------------------------------------------------------------

def moved(chain, mapping):
    """Pieces of a chain with every corner taken through mapping."""
    return [(Piece(piece.metal, *(mapping(point) for point in (piece.p[0], piece.p[1], piece.q[0], piece.q[1])),
                   piece.name), sense) for piece, sense in chain]


def port_impedance(chains, freq):
    """Impedance matrix (ohm) of chains of pieces, each a port whose
    current runs through its pieces in series, entering at the first."""
    if freq <= 0:
        raise InputError(f"the frequency must be positive, not {freq}")
    pieces = [link for chain in chains for link in chain]
    starts, ends, widths, heights, owners = filaments(pieces, ACROSS, THROUGH)
    lengths = np.linalg.norm(ends - starts, axis=1)
    inductance = partial_inductance(starts, ends, widths, heights, owners)
    resistance = np.empty(len(owners))
    metals = np.array([pieces[owner][0].metal for owner in owners])
    for name, metal in METALS.items():
        mask = metals == name
        resistance[mask] = metal["sheet"] * metal["thick"] * lengths[mask] / (widths[mask] * heights[mask])
    omega = 2 * math.pi * freq
    incidence = np.zeros((len(owners), len(pieces)))
    incidence[np.arange(len(owners)), owners] = 1.0
    admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * inductance, incidence)
    ports = np.zeros((len(pieces), len(chains)))
    ports[np.arange(len(pieces)), np.repeat(np.arange(len(chains)), [len(chain) for chain in chains])] = 1.0
    return ports.T @ np.linalg.solve(incidence.T @ admittance, ports)


def mutual(first, second, freq):
    """Mutual inductance (H) of two chains, each with its current entering
    at its first piece."""
    return port_impedance([first, second], freq)[0, 1].imag / (2 * math.pi * freq)


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

class Cell(Board):
    """The cell to check; each spiral keeps the cell and placement it was
    found with."""

    def spiral(self, cell, trans):
        found = super().spiral(cell, trans)
        found.cell, found.trans = cell, trans
        return found


class Placed:
    """One placed spiral cell as the device rule reads a drawing: its own
    shapes, in the cell's coordinates (nm)."""

    def __init__(self, board, cell, trans):
        self.layout = board.layout
        self.top = cell
        self.path = board.path
        self.trans = trans

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).transformed(self.trans).merged()

    def texts(self, pair, top_only=False):
        index = self.layout.find_layer(*pair)
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, self.trans * shapes.trans() * shape.text.trans * db.Point()))
            shapes.next()
        return found


class Coil:
    """A placed spiral: its nets, geometry, path and own inductance."""

    def __init__(self, cell, place, nets, measured, drawing):
        self.cell = cell
        self.place = place
        self.nets = nets
        self.measured = measured
        self.drawing = drawing
        self.name = f"{nets['LA']}/{nets['LB']}"
        values = measured.values
        self.geometry = (values["nr_r"], values["w"], values["s"], values["d"])
        self.leads = [um(measured.leads[pin]) for pin in ("LA", "LB")]
        self.chain = []
        self.l_h = 0.0


def flood(board, layer, seed):
    """The wiring joined to seed (a region of layer) over TopVia2."""
    wiring = board.wiring
    metal = {"tm2": db.Region(), "tm1": db.Region()}
    metal[layer] = seed
    while True:
        grown = {"tm1": (metal["tm1"] + wiring["tm1"].overlapping(wiring["tv2"].overlapping(metal["tm2"]))).merged(),
                 "tm2": (metal["tm2"] + wiring["tm2"].overlapping(wiring["tv2"].overlapping(metal["tm1"]))).merged()}
        if all(grown[key].count() == metal[key].count() for key in grown):
            return metal
        metal = grown


def top_texts(board):
    """(text, metal, point) of the top cell's texts on TopMetal2 and TopMetal1."""
    found = []
    for metal, pairs in TEXTS.items():
        for pair in pairs:
            index = board.index(pair)
            if index is None:
                continue
            for shape in board.top.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, metal, board.scale * shape.text.trans * db.Point()))
    return found


def pin_nets(board, spiral, texts):
    """{LA: net, LB: net} of a spiral from the texts on the wiring at its feet."""
    nets = {}
    for name, pin in sorted(spiral.pins.items()):
        what = f"pin {name} of {spiral.name} at {where(pin.centre.x, pin.centre.y)}"
        dx, dy = pin.normal
        edge = pin.edge
        touch = db.Box(min(edge.p1.x, edge.p2.x) - abs(dx), min(edge.p1.y, edge.p2.y) - abs(dy),
                       max(edge.p1.x, edge.p2.x) + abs(dx), max(edge.p1.y, edge.p2.y) + abs(dy))
        seed = board.wiring[pin.metal].interacting(db.Region(touch))
        if seed.is_empty():
            raise InputError(f"{what}: no TopMetal2 or TopMetal1 wiring touches its foot, so it has no net")
        metal = flood(board, pin.metal, seed)
        names = sorted({text for text, layer, point in texts if not metal[layer].interacting(probe(point)).is_empty()})
        if len(names) != 1:
            raise InputError(f"{what}: its wiring carries {' and '.join(names) if names else 'no'} net text on "
                             f"TopMetal2 or TopMetal1 in the top cell {board.top.name}; it needs exactly one")
        nets[name] = names[0]
    if sorted(nets) != ["LA", "LB"]:
        raise InputError(f"spiral {spiral.name}: pins {' '.join(sorted(nets))}, not LA and LB")
    if nets["LA"] == nets["LB"]:
        raise InputError(f"both pins of {spiral.name} are on net {nets['LA']}")
    return nets


def placement(measured, spiral):
    """Map from the generator's coordinates (um) to the cell's (um): the
    device rule's frame undone, with the mirror that puts LA on the
    generator's left."""
    inverse = measured.frame.inverted()
    origin = inverse * db.Point(0, 0)
    axes = [inverse * db.Point(1000, 0) - origin, inverse * db.Point(0, 1000) - origin]
    matrix = np.array([[axes[0].x, axes[1].x], [axes[0].y, axes[1].y]]) / 1000.0
    offset = np.array([um(origin.x), um(origin.y)])
    pins = {name: region.bbox().center() for region, name in measured.local_pins}
    side = -1.0 if pins["LA"].x > pins["LB"].x else 1.0
    centre = spiral["centre"]

    def mapping(point):
        return matrix @ np.array([side * point[0], point[1] - centre]) + offset
    return mapping


def nanometres(point):
    return db.Point(int(round(point[0] * 1000)), int(round(point[1] * 1000)))


def polygons(spiral, metal, mapping):
    """Region (nm) of the regenerated metal of one layer, leads included."""
    region = db.Region()
    for name, points in spiral["strips"]:
        if name == metal:
            region.insert(db.Polygon([nanometres(mapping(point)) for point in points]))
    for name, (x1, y1, x2, y2) in spiral["leads"]:
        if name == metal:
            corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
            region.insert(db.Polygon([nanometres(mapping(np.array(point))) for point in corners]))
    return region.merged()


def coils(board):
    """Every placed spiral, measured, named by its nets and drawn again."""
    if not board.spirals:
        raise InputError(f"{board.top.name} in {board.path} holds no spiral cell (a cell with the inductor marker "
                         f"IND {MARKER[0]}/{MARKER[1]})")
    if board.top.cell_index() in board.spiral_cells:
        raise InputError(f"{board.top.name} draws an inductor marker in its own shapes; spirals must be placed cells")
    texts = top_texts(board)

    found = []
    for spiral in board.spirals:
        if not spiral.trans.is_ortho() or abs(spiral.trans.mag - board.scale.mag) > 1e-9:
            raise InputError(f"spiral {spiral.name} is placed at an angle or magnified; the check takes quarter turns "
                             f"and mirrors only")
        drawing = Placed(board, spiral.cell, spiral.trans)
        try:
            measured = find_spirals(drawing, None)
        except SpiralError as error:
            raise InputError(f"spiral {spiral.name}: {error}") from None
        if len(measured) != 1:
            raise InputError(f"spiral cell {spiral.name} holds {len(measured)} spirals, not one")
        centre = spiral.marker.bbox().center()
        found.append(Coil(spiral.name, where(centre.x, centre.y), pin_nets(board, spiral, texts), measured[0], drawing))

    names = {}
    for coil in found:
        key = frozenset(coil.nets.values())
        if key in names:
            raise InputError(f"spirals {names[key].cell} at {names[key].place} and {coil.cell} at {coil.place} both "
                             f"join nets {' and '.join(sorted(key))}; the check names a spiral by its nets")
        names[key] = coil
    found.sort(key=lambda coil: (coil.nets["LA"], coil.nets["LB"]))

    # Paths from the generator, placed as drawn
    shapes = generator_shapes({f"coil{index}": coil.geometry for index, coil in enumerate(found)})
    for index, coil in enumerate(found):
        spiral = shapes[f"coil{index}"]
        set_leads(spiral, coil.leads)
        mapping = placement(coil.measured, spiral)
        marker = coil.drawing.region(MARKER)
        for metal, pair in (("m7", TOP_METAL2), ("m6", TOP_METAL1)):
            drawn = coil.drawing.region(pair) & marker
            redrawn = polygons(spiral, metal, mapping) & marker
            differ = (drawn ^ redrawn).area()
            if differ > MATCH * max(drawn.area(), redrawn.area(), 1):
                raise InputError(f"spiral {coil.cell} at {coil.place} ({coil.name}): its {metal_name(pair)} inside the "
                                 f"marker differs by {um(um(differ)):.4g} um2 from what the generator draws for "
                                 f"{describe(coil)}")
        try:
            coil.chain = moved(build_chain(spiral)[0], mapping)
        except SolveError as error:
            raise InputError(f"spiral {coil.cell} at {coil.place}: {error}") from None
    return found


def metal_name(pair):
    return "TopMetal2" if pair == TOP_METAL2 else "TopMetal1"


def describe(coil):
    turns, w, s, d = coil.geometry
    return f"turns {turns} w {w:g} s {s:g} d {d:g} um"


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(path, cell_name, freq, limit):
    """Report lines, pair rows and the verdict; raises InputError where it cannot check."""
    if not (math.isfinite(limit) and limit > 0):
        raise InputError(f"the limit must be a positive percentage, not {limit}")
    board = Cell(path, cell_name)
    found = coils(board)
    name = board.top.name

    lines = [f"# coupling check of {name}: written by extract/coupling_check.py from {path}",
             f"# method: filament solve at {freq / 1e9:.6g} GHz of each spiral's path from LA to LB (turns, "
             f"crossover, leads), drawn by spiral::geometry at its measured size and placed as drawn; M from the "
             f"two-port solve of each pair with the current entering each spiral at LA; k = M / sqrt(La Lb), "
             f"limit |k| {limit:g} %"]
    for coil in found:
        coil.l_h = series_inductance(coil.chain, freq)
        lines.append(f"spiral {coil.name} {coil.cell} at {coil.place} LA {coil.nets['LA']} LB {coil.nets['LB']} "
                     f"{describe(coil)} leads {coil.leads[0]:.6g} + {coil.leads[1]:.6g} um L {coil.l_h * 1e12:.4f} pH")

    rows, results = [], []
    for first, second in itertools.combinations(found, 2):
        if crossing(first, second):
            raise InputError(f"spirals {first.name} at {first.place} and {second.name} at {second.place} overlap")
        henry = mutual(first.chain, second.chain, freq)
        factor = henry / math.sqrt(first.l_h * second.l_h)
        verdict = "PASS" if abs(factor) * 100 <= limit else "FAIL"
        results.append((abs(factor), f"{first.name} {second.name}", verdict))
        rows.append((first.nets["LA"], first.nets["LB"], second.nets["LA"], second.nets["LB"], henry, factor))
        lines.append(f"pair {first.name} {second.name} M {henry * 1e12:.4f} pH k {factor * 100:.4f} % {verdict}")

    if not results:
        lines.append("worst none: one spiral, no pair")
        lines.append("verdict PASS")
        return lines, rows, True
    worst = max(results)
    failed = [pair.replace(" ", "-") for _, pair, verdict in results if verdict == "FAIL"]
    lines.append(f"worst {worst[1]} {worst[0] * 100:.4f} % limit {limit:g} %")
    lines.append(f"verdict {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    return lines, rows, not failed


def write_mutuals(path, rows, source=""):
    text = [f"# {Path(path).name}   Mutual inductances of placed spirals at the design frequency",
            f"# Written by extract/coupling_check.py{' from ' + str(source) if source else ''}. Do not edit.",
            "# Nets on LA and LB of each spiral, M in H with the current entering at LA, k = M / sqrt(La Lb).",
            "la_a,lb_a,la_b,lb_b,m_h,k"]
    text += [f"{la_a},{lb_a},{la_b},{lb_b},{henry:.6e},{factor:.6e}" for la_a, lb_a, la_b, lb_b, henry, factor in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


# --------------------------------------------------------------------------
# Study
# --------------------------------------------------------------------------
# Two spirals of given geometry, the first with its pins down and its
# centre at the origin, the second turned by a quarter-turn multiple about
# its own centre and placed at a bearing from the first (degrees, counter-
# clockwise from the first's right, so 270 lies straight below its pins).
# The gap is the space between the markers, 0 where they touch.

def crossing(first, second):
    """Whether two placed spirals overlap other than where a lead of each,
    on a net that both spirals' pins join, crosses the other: the node of a
    hub, where the leads of neighbours cross."""
    shared = set(first.nets.values()) & set(second.nets.values())

    def without(coil):
        pins = {pin for pin, net in coil.nets.items() if net in shared}
        return [(piece, link) for piece, link in coil.chain if piece.name not in pins]

    return overlap(without(first), second.chain) or overlap(first.chain, without(second))


def overlap(first, second):
    """Whether the metal of two chains overlaps on either layer."""
    for metal in METALS:
        regions = [db.Region([db.Polygon([nanometres(point) for point in piece.outline()])
                              for piece, _ in chain if piece.metal == metal]) for chain in (first, second)]
        if not (regions[0] & regions[1]).is_empty():
            return True
    return False


def study_chain(spiral, turn, centre):
    radians = math.radians(turn)
    rotation = np.array([[math.cos(radians), -math.sin(radians)], [math.sin(radians), math.cos(radians)]])
    middle = spiral["centre"]
    return moved(build_chain(spiral)[0], lambda point: rotation @ np.array([point[0], point[1] - middle]) + centre)


def study(first, second, gaps, turns, bearing, freq):
    """Rows (turn, gap, centre distance, M, k, La, Lb) for geometries
    {turns, w, s, d, lead} in um; M and k are None where the metal of the
    two overlaps, a placement that cannot be drawn."""
    shapes = generator_shapes({"first": (first["turns"], first["w"], first["s"], first["d"]),
                               "second": (second["turns"], second["w"], second["s"], second["d"])})
    set_leads(shapes["first"], [first["lead"]] * 2)
    set_leads(shapes["second"], [second["lead"]] * 2)
    own = study_chain(shapes["first"], 0, np.zeros(2))
    own_l = series_inductance(own, freq)
    other_l = series_inductance(study_chain(shapes["second"], 0, np.zeros(2)), freq)
    direction = np.array([math.cos(math.radians(bearing)), math.sin(math.radians(bearing))])
    rows = []
    for turn in turns:
        for gap in gaps:
            distance = reach(shapes["first"]) + reach(shapes["second"]) + gap
            other = study_chain(shapes["second"], turn, distance * direction)
            if overlap(own, other):
                rows.append((turn, gap, distance, None, None, own_l, other_l))
                continue
            henry = mutual(own, other, freq)
            rows.append((turn, gap, distance, henry, henry / math.sqrt(own_l * other_l), own_l, other_l))
    return rows


def study_geometry(sizes, key, path):
    turns = size(sizes, f"{key}_turns", path)
    if turns != int(turns):
        raise InputError(f"sizes({key}_turns) in {path} is not a whole number")
    return {"turns": int(turns), "w": size(sizes, f"{key}_w_um", path), "s": size(sizes, f"{key}_s_um", path),
            "d": size(sizes, f"{key}_d_um", path), "lead": size(sizes, f"{key}_lead_um", path)}


def study_lines(sizes_path, keys, gaps, turns, bearing, freq):
    sizes = read_sizes(sizes_path)
    geometries = {key: study_geometry(sizes, key, sizes_path) for key in keys}
    lines = [f"# coupling study: written by extract/coupling_check.py from {sizes_path}",
             f"# second spiral at bearing {bearing:g} deg from the first, turned by TURN deg; solve at "
             f"{freq / 1e9:.6g} GHz, current entering each at LA",
             f"{'first':<12} {'second':<12} {'turn':>5} {'gap_um':>7} {'centre_um':>10} {'m_ph':>9} {'k_percent':>10}"]
    for first, second in itertools.combinations_with_replacement(keys, 2):
        rows = study(geometries[first], geometries[second], gaps, turns, bearing, freq)
        if rows:
            lines.append(f"# {first} L {rows[0][5] * 1e12:.4f} pH, {second} L {rows[0][6] * 1e12:.4f} pH")
        for turn, gap, distance, henry, factor, _, _ in rows:
            figures = (f"{henry * 1e12:>9.4f} {factor * 100:>10.4f}" if henry is not None
                       else f"{'overlap':>9} {'overlap':>10}")
            lines.append(f"{first:<12} {second:<12} {turn:>5g} {gap:>7g} {distance:>10.3f} {figures}")
    return lines


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def numbers(text):
    try:
        return [float(value) for value in text.split(",") if value]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Mutual inductance and coupling factor of every pair of spirals placed in a cell.")
    parser.add_argument("gds", nargs="?", help="layout to read")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--out", help="report to write (the report is printed as well)")
    parser.add_argument("--mutuals", help="CSV of the pairs to write: la_a,lb_a,la_b,lb_b,m_h,k")
    parser.add_argument("--limit-percent", type=float, default=LIMIT_PERCENT, help="limit of |k| in %% (default 1)")
    parser.add_argument("--freq", type=float, default=FREQ, help="solve frequency in Hz (default 60e9)")
    parser.add_argument("--study", nargs="+", metavar="KEY",
                        help="instead of a layout, k of the spirals of these sizes keys (spiral_hs ...) against "
                             "gap and turn, every pair of them")
    parser.add_argument("--sizes", default="build/sizes.tcl", help="sizes file of the study")
    parser.add_argument("--gaps", type=numbers, default=list(STUDY_GAPS), help="study gaps between markers in um")
    parser.add_argument("--turns", type=numbers, default=list(STUDY_TURNS),
                        help="study turns of the second spiral in degrees, multiples of 90")
    parser.add_argument("--bearing", type=float, default=0.0, help="study bearing of the second spiral in degrees")
    args = parser.parse_args(argv)

    for path in (args.out, args.mutuals):
        if path:
            Path(path).unlink(missing_ok=True)
    try:
        if args.study:
            if any(turn % 90 for turn in args.turns):
                raise InputError("study turns must be multiples of 90 degrees")
            lines, passed, rows = study_lines(args.sizes, args.study, args.gaps, args.turns, args.bearing,
                                              args.freq), True, None
        else:
            if not args.gds:
                raise InputError("name a layout, or --study and sizes keys")
            lines, rows, passed = check(args.gds, args.cell, args.freq, args.limit_percent)
    except (InputError, SolveError, SpiralError, np.linalg.LinAlgError) as error:
        print(f"coupling_check: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash is no verdict, so it exits as a check that could not run
        traceback.print_exc()
        print("coupling_check: error: the check stopped on the fault above", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    if args.mutuals and rows is not None:
        write_mutuals(args.mutuals, rows, args.gds)
    print(text, end="")
    if not passed:
        print(f"coupling_check: {lines[-1]}: |k| over {args.limit_percent:g} %", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
