#!/usr/bin/env python3
# ==========================================================================
# wiring_check.py   Partial inductance of RF wiring between device pins
# ==========================================================================
"""Wire inductance of the RF nets of a drawn cell against its branches.

A net is traced from its text in the top cell over TopMetal2 and TopMetal1,
joined by TopVia2, leaving out the metal of every spiral cell (a cell that
holds the inductor marker). A spiral pin is on the net where the net's
metal touches the outer edge of the spiral's foot, the metal that runs from
the marker out to the pin. A device pin is the centroid of the device's cuts
under the net's metal: the TopVia2 cuts of a placed cell (an array's pad),
or for a MIM capacitor drawn in the top cell the TopVia2 cuts over its MIM,
or its Vmim cuts where no TopVia2 lands on it.

From each spiral pin the current is taken along a strip of the net's metal
to the device pin: straight out of the pin where the centroid lies in front
of it, else out to the centroid's level and then across to it. Each leg is
as wide as the net's metal inside a band of the pin's width along it (its
area over its length), on TopMetal2 where that runs along the leg and on
TopMetal1 elsewhere. The legs are split into filaments across width and
thickness and solved at the design frequency with the partial inductances
and metal data of the spiral solve (characterise/spiral_peec.py), so the
figures hold the skin and proximity effects at that frequency.

A branch is a spiral with the nets on its pins, and where the cell is
placed more than once, the placement whose two pins those nets touch. A
device pin on a spiral pin's edge leaves no strip and no wiring. The
branch's wiring is the sum of the self partial inductances of its
strips, plus their mutual inductance with each other and with the
spiral's two leads where that adds. The mutual is what the strips add to
a series solve of the leads, less their self inductance; a lead is the
pin's width of the foot's metal from the pin's edge to the outer edge of
the turns. A strip runs straight on from its lead, so for a short strip
the mutual exceeds the self inductance. A mutual that subtracts is
reported and not taken. The check fails where the wiring exceeds
LIMIT_PERCENT of the branch's inductance from the sizes file.

Left out of the model:
  - mutual inductance between a strip and the spiral's turns (the check
    reads 8 to 13 % below a spiral solve with leads as much longer), between
    the strips and leads of different branches, and between spirals;
  - the return current, so the figures are partial inductances, not loop
    inductances;
  - metal of the net outside the strip: the part of a wider pad or bar
    beyond the pin's width, and stubs beyond the device pin;
  - the inductance of the cuts and of the device's own via stacks, and the
    spreading of the current from the centroid over the cuts;
  - a path that turns more than once, which is measured along the L
    anyway, and fails where the net's metal does not run along it;
  - the corners: the solve is at 27 degC and typical resistivity.
"""

import argparse
import math
import os
import re
import sys
import traceback
from pathlib import Path

# The solves are small, and BLAS threads only slow them on a shared machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, os.pardir, "characterise"))
from spiral_rule import MARKER, PIN, PIN_TEXT, TOP_METAL1, TOP_METAL2, TOP_VIA2, UNIT  # noqa: E402
from spiral_peec import METALS, Piece, SolveError, filaments, partial_inductance  # noqa: E402

# --------------------------------------------------------------------------
# Layers (GDS number, datatype) and settings
# --------------------------------------------------------------------------

TOP_VIA1 = (125, 0)
MIM      = (36, 0)
VMIM     = (129, 0)
TEXTS    = {"tm2": [(134, 0), (134, 1), (134, 25)], "tm1": [(126, 0), (126, 1), (126, 25)]}
METAL    = {"tm2": "m7", "tm1": "m6"}
NAMES    = {"tm2": "TopMetal2", "tm1": "TopMetal1"}

LIMIT_PERCENT = 0.5  # wiring of a branch against its inductance
ACROSS        = 3.0  # filament density across the width, as the spiral solve
THROUGH       = {"m7": 6, "m6": 4}
SLACK         = 10   # nm; a centroid this far behind a pin edge is taken on it


class InputError(Exception):
    pass


def um(value):
    return value / UNIT


def where(x, y):
    return f"({um(x):.6g}, {um(y):.6g}) um"


# --------------------------------------------------------------------------
# Sizes file, read as text
# --------------------------------------------------------------------------

ENTRY = re.compile(r'set\s+sizes\(([^()\s]+)\)\s+(\{[^{}]*\}|"[^"]*"|[^\s{}"]+)')


def read_sizes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the sizes file {path}: {error.strerror}") from None
    except ValueError:
        raise InputError(f"the sizes file {path} is not text") from None
    sizes = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = ENTRY.fullmatch(stripped)
        if not match:
            raise InputError(f"{path} line {number} is not a sizes entry: '{stripped}'")
        sizes[match.group(1)] = match.group(2).strip('{}"')
    return sizes


def size(sizes, key, path):
    if key not in sizes:
        raise InputError(f"{path} has no sizes({key})")
    try:
        value = float(sizes[key])
    except ValueError:
        raise InputError(f"sizes({key}) in {path} is not a number: '{sizes[key]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"sizes({key}) in {path} must be positive, not {sizes[key]}")
    return value


# --------------------------------------------------------------------------
# Partial inductance of strips
# --------------------------------------------------------------------------
# A leg is (metal, start, end, width): metal "m7" or "m6", points (x, y)
# in um, width in um.

def bar(leg, name):
    metal, start, end, width = leg
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = math.hypot(dx, dy)
    nx, ny = -dy / length * width / 2, dx / length * width / 2
    return Piece(metal, (start[0] - nx, start[1] - ny), (end[0] - nx, end[1] - ny),
                 (start[0] + nx, start[1] + ny), (end[0] + nx, end[1] + ny), name)


def series_inductance(chain, freq):
    """Inductance (H) at freq of pieces in series, each with its sense; the
    filaments of a piece are in parallel between its ends."""
    if freq <= 0:
        raise InputError(f"the frequency must be positive, not {freq}")
    starts, ends, widths, heights, owners = filaments(chain, ACROSS, THROUGH)
    lengths = np.linalg.norm(ends - starts, axis=1)
    inductance = partial_inductance(starts, ends, widths, heights, owners)
    resistance = np.empty(len(owners))
    metals = np.array([chain[owner][0].metal for owner in owners])
    for name, metal in METALS.items():
        mask = metals == name
        resistance[mask] = metal["sheet"] * metal["thick"] * lengths[mask] / (widths[mask] * heights[mask])
    omega = 2 * math.pi * freq
    incidence = np.zeros((len(owners), len(chain)))
    incidence[np.arange(len(owners)), owners] = 1.0
    admittance = np.linalg.solve(np.diag(resistance) + 1j * omega * inductance, incidence)
    drops = np.linalg.solve(incidence.T @ admittance, np.ones(len(chain)))
    return complex(drops.sum()).imag / omega


def strip_inductance(legs, freq):
    """Self partial inductance (H) of a strip of legs in series; none where
    the device pin lies on the spiral pin's edge."""
    if not legs:
        return 0.0
    return series_inductance([(bar(leg, f"leg{index}"), 1) for index, leg in enumerate(legs)], freq)


def added_inductance(leads, wires, freq):
    """Inductance (H) that wires add to the leads they are in series with.
    leads and wires are lists of (legs, sense), sense -1 where the current
    runs against the legs; the difference of the two series solves holds
    the wires' self inductance and their mutual with each other and with
    the leads."""
    def chain(strips):
        return [(bar(leg, f"strip{index}.{number}"), sense)
                for index, (legs, sense) in enumerate(strips) for number, leg in enumerate(legs)]
    if not any(legs for legs, _ in wires):
        return 0.0
    return series_inductance(chain(leads + wires), freq) - series_inductance(chain(leads), freq)


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

class Spiral:
    """A placed spiral cell: its marker and its pins, in nm. The label is
    the cell's name, with the marker's centre where the cell is placed
    more than once."""

    def __init__(self, name, marker, pins):
        self.name = name
        self.label = name
        self.marker = marker
        self.pins = pins

    def relabel(self, label):
        self.label = label
        for pin in self.pins.values():
            pin.spiral = label
            pin.label = f"{label}.{pin.name}"


class Pin:
    """Outer edge of a spiral's foot, with the outward normal."""

    def __init__(self, spiral, name, metal, edge, normal):
        self.spiral = spiral
        self.name = name
        self.label = f"{spiral}.{name}"
        self.metal = metal
        self.edge = edge
        self.normal = normal
        self.width = edge.length()
        self.centre = db.DPoint((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2)
        self.lead = []


class Device:
    """Cuts through which a device is reached: upper (TopVia2) and lower
    (Vmim, or TopVia1 for a stack down), in nm."""

    def __init__(self, name, upper, lower, stack=None):
        self.name = name
        self.upper = upper
        self.lower = lower
        self.stack = stack if stack is not None else db.Region()


class Board:
    """The cell to check, with its spirals, devices and wiring layers in nm."""

    def __init__(self, path, cell_name):
        if not Path(path).is_file():
            raise InputError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
        if cell_name:
            if not self.layout.has_cell(cell_name):
                raise InputError(f"{path} has no cell {cell_name}")
            self.top = self.layout.cell(cell_name)
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise InputError(f"{path} has {len(tops)} top cells; name the one to check with --cell")
            self.top = tops[0]
        self.path = path
        self.scale = db.ICplxTrans(self.layout.dbu * UNIT)

        marker = self.layout.find_layer(*MARKER)
        self.spiral_cells = set()
        if marker is not None:
            self.spiral_cells = {cell.cell_index() for cell in self.layout.each_cell()
                                 if not cell.shapes(marker).is_empty()}

        self.wiring = {"tm2": self.region(TOP_METAL2), "tm1": self.region(TOP_METAL1),
                       "tv2": self.region(TOP_VIA2, merge=False)}
        self.spirals = self.find_spirals()
        self.loose_stack = self.own(TOP_VIA1, merge=False)
        self.devices = self.find_devices()

    # Layers
    def index(self, pair):
        return self.layout.find_layer(*pair)

    def region(self, pair, merge=True):
        """Shapes of a layer outside the spiral cells."""
        index = self.index(pair)
        if index is None:
            return db.Region()
        shapes = self.top.begin_shapes_rec(index)
        shapes.unselect_cells(list(self.spiral_cells))
        region = db.Region(shapes).transformed(self.scale)
        return region.merged() if merge else region

    def own(self, pair, merge=True):
        """Shapes of a layer in the top cell itself."""
        index = self.index(pair)
        if index is None:
            return db.Region()
        region = db.Region(self.top.shapes(index)).transformed(self.scale)
        return region.merged() if merge else region

    def below(self, cell_index, pair, trans, merge=True):
        index = self.index(pair)
        if index is None:
            return db.Region()
        region = db.Region(self.layout.begin_shapes(cell_index, index)).transformed(trans)
        return region.merged() if merge else region

    def texts(self, name):
        """Points of the top cell's texts called name, by metal."""
        found = []
        for metal, pairs in TEXTS.items():
            for pair in pairs:
                index = self.index(pair)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    if shape.text_string == name:
                        found.append((metal, self.scale * shape.text.trans * db.Point()))
        return found

    # Spirals, each with the outer edges of its feet
    def find_spirals(self):
        spirals = []
        walk = db.RecursiveInstanceIterator(self.layout, self.top)
        while not walk.at_end():
            cell = walk.inst_cell()
            inside = any(element.cell_inst().cell_index in self.spiral_cells for element in walk.path())
            if cell.cell_index() in self.spiral_cells and not inside:
                trans = self.scale * walk.trans() * walk.inst_trans()
                spirals.append(self.spiral(cell, trans))
            walk.next()
        for spiral in spirals:
            if sum(other.name == spiral.name for other in spirals) > 1:
                centre = spiral.marker.bbox().center()
                spiral.relabel(f"{spiral.name}({um(centre.x):.6g},{um(centre.y):.6g})")
        return spirals

    def spiral(self, cell, trans):
        index = cell.cell_index()
        markers = self.below(index, MARKER, trans)
        if markers.count() != 1:
            raise InputError(f"spiral cell {cell.name} holds {markers.count()} inductor markers, not one")
        marker = list(markers.each())[0]
        centre = marker.bbox().center()
        place = where(centre.x, centre.y)
        outside = db.Region(marker)
        texts = []
        text_index = self.index(PIN_TEXT)
        if text_index is not None:
            shapes = self.layout.begin_shapes(index, text_index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    texts.append((shape.text_string.upper(), trans * shapes.trans() * shape.text.trans * db.Point()))
                shapes.next()

        pins = {}
        for shape in self.below(index, PIN, trans).each():
            names = sorted({text for text, point in texts if shape.bbox().contains(point)})
            if len(names) != 1:
                middle = shape.bbox().center()
                raise InputError(f"spiral {cell.name} at {place}: the pin at {where(middle.x, middle.y)} carries "
                                 f"{' and '.join(names) or 'no'} text on IND {PIN_TEXT[0]}/{PIN_TEXT[1]}")
            away = shape.bbox().center() - centre
            if abs(away.x) >= abs(away.y):
                normal = (1 if away.x > 0 else -1, 0)
            else:
                normal = (0, 1 if away.y > 0 else -1)
            foot = None
            for metal, pair in (("tm2", TOP_METAL2), ("tm1", TOP_METAL1)):
                pieces = (self.below(index, pair, trans) - outside).interacting(db.Region(shape))
                if not pieces.is_empty():
                    foot, foot_metal = pieces.bbox(), metal
                    break
            if foot is None:
                raise InputError(f"spiral {cell.name} at {place}: pin {names[0]} has no foot of TopMetal2 or "
                                 f"TopMetal1 outside the marker")
            if normal == (1, 0):
                edge = db.Edge(foot.right, foot.bottom, foot.right, foot.top)
            elif normal == (-1, 0):
                edge = db.Edge(foot.left, foot.bottom, foot.left, foot.top)
            elif normal == (0, 1):
                edge = db.Edge(foot.left, foot.top, foot.right, foot.top)
            else:
                edge = db.Edge(foot.left, foot.bottom, foot.right, foot.bottom)
            pins[names[0]] = Pin(cell.name, names[0], foot_metal, edge, normal)
        if len(pins) != 2:
            raise InputError(f"spiral {cell.name} at {place} has pins {' '.join(sorted(pins)) or 'none'}; "
                             f"it needs two on IND {PIN[0]}/{PIN[1]}")

        # Leads: from each pin's edge in to the outer edge of the turns
        span = marker.bbox().width() + marker.bbox().height()
        columns = db.Region()
        for pin in pins.values():
            dx, dy = pin.normal
            ends = [pin.edge.p1, pin.edge.p2, pin.edge.p1 - db.Vector(dx * span, dy * span)]
            columns += db.Region(db.Box(min(p.x for p in ends), min(p.y for p in ends),
                                        max(p.x for p in ends), max(p.y for p in ends)))
        turns = (self.below(index, TOP_METAL2, trans) & outside) - columns
        if turns.is_empty():
            raise InputError(f"spiral {cell.name} at {place} has no TopMetal2 turn beside its leads")
        box = turns.bbox()
        for pin in pins.values():
            reach = {(1, 0): box.right, (-1, 0): -box.left, (0, 1): box.top, (0, -1): -box.bottom}[pin.normal]
            level = pin.edge.p1.x * pin.normal[0] + pin.edge.p1.y * pin.normal[1]
            length = level - reach
            if length <= 0:
                raise InputError(f"spiral {cell.name} at {place}: the turns reach past the edge of pin {pin.name}")
            inner = (pin.centre.x - pin.normal[0] * length, pin.centre.y - pin.normal[1] * length)
            pin.lead = [(METAL[pin.metal], (um(pin.centre.x), um(pin.centre.y)), (um(inner[0]), um(inner[1])),
                         um(pin.width))]
        return Spiral(cell.name, marker, pins)

    # Devices: every other placed cell, and every MIM of the top cell
    def find_devices(self):
        placed = []
        for instance in self.top.each_inst():
            if instance.cell_index in self.spiral_cells:
                continue
            for trans in instance.cell_inst.each_cplx_trans():
                placed.append((instance.cell_index, self.scale * trans))
        counts = {}
        for cell_index, _ in placed:
            counts[cell_index] = counts.get(cell_index, 0) + 1
        devices, seen = [], {}
        for cell_index, trans in placed:
            name = self.layout.cell(cell_index).name
            if counts[cell_index] > 1:
                seen[cell_index] = seen.get(cell_index, 0) + 1
                name = f"{name}[{seen[cell_index]}]"
            devices.append(Device(name, self.below(cell_index, TOP_VIA2, trans, merge=False),
                                  self.below(cell_index, VMIM, trans, merge=False),
                                  self.below(cell_index, TOP_VIA1, trans, merge=False)))

        upper, lower = self.own(TOP_VIA2, merge=False), self.own(VMIM, merge=False)
        for plate in self.own(MIM).each():
            middle = plate.bbox().center()
            over = db.Region(plate)
            devices.append(Device(f"MIM{where(middle.x, middle.y).replace(' um', '').replace(' ', '')}",
                                  upper.inside(over), lower.inside(over)))
            upper = upper.outside(over)
        return devices


# --------------------------------------------------------------------------
# Nets
# --------------------------------------------------------------------------

class Net:
    """The wiring metal of one net and the spiral pins and devices on it."""

    def __init__(self, board, name):
        self.name = name
        texts = board.texts(name)
        if not texts:
            raise InputError(f"no text {name} on TopMetal2 or TopMetal1 in the top cell {board.top.name}")
        wiring = board.wiring
        for layer, point in texts:
            if wiring[layer].interacting(probe(point)).is_empty():
                raise InputError(f"the text {name} at {where(point.x, point.y)} lies on no {NAMES[layer]} "
                                 f"of the wiring")

        # Flood from the first text over TopVia2 until nothing is added
        layer, point = texts[0]
        metal = {"tm2": db.Region(), "tm1": db.Region()}
        metal[layer] = wiring[layer].interacting(probe(point))
        while True:
            grown = {"tm1": (metal["tm1"] + wiring["tm1"].overlapping(wiring["tv2"].overlapping(metal["tm2"]))).merged(),
                     "tm2": (metal["tm2"] + wiring["tm2"].overlapping(wiring["tv2"].overlapping(metal["tm1"]))).merged()}
            if all(grown[key].count() == metal[key].count() for key in grown):
                break
            metal = grown
        for layer, point in texts[1:]:
            if metal[layer].interacting(probe(point)).is_empty():
                raise InputError(f"the texts {name} lie on metal that is not joined")
        self.metal = metal
        self.texts = texts

        # Spiral pins whose foot edge the net's metal touches
        self.pins = []
        for spiral in board.spirals:
            for pin in spiral.pins.values():
                dx, dy = pin.normal
                edge = pin.edge
                touch = db.Box(min(edge.p1.x, edge.p2.x) - abs(dx), min(edge.p1.y, edge.p2.y) - abs(dy),
                               max(edge.p1.x, edge.p2.x) + abs(dx), max(edge.p1.y, edge.p2.y) + abs(dy))
                if not metal[pin.metal].interacting(db.Region(touch)).is_empty():
                    self.pins.append(pin)
        by_spiral = {}
        for pin in self.pins:
            by_spiral.setdefault(pin.spiral, []).append(pin.name)
        for spiral, names in by_spiral.items():
            if len(names) > 1:
                raise InputError(f"net {name} touches pins {' and '.join(sorted(names))} of {spiral}, which shorts it")

        # Device pins
        self.devices = []
        for device in board.devices:
            cuts = device.upper.overlapping(metal["tm2"])
            if cuts.is_empty():
                cuts = device.lower.overlapping(metal["tm1"])
            if not cuts.is_empty():
                self.devices.append((device.name, centroid(cuts)))

    def stacks(self, board):
        """Stacks down from the net's TopMetal1, each by the cell it is in."""
        found = []
        for device in board.devices:
            cuts = device.stack.overlapping(self.metal["tm1"])
            if not cuts.is_empty():
                found.append((device.name, centroid(cuts)))
        cuts = board.loose_stack.overlapping(self.metal["tm1"])
        if not cuts.is_empty():
            point = centroid(cuts)
            found.append((f"stack{where(point.x, point.y).replace(' um', '').replace(' ', '')}", point))
        return found


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def centroid(cuts):
    area = x = y = 0.0
    for cut in cuts.each():
        weight = cut.area()
        centre = cut.bbox().center()
        area += weight
        x += weight * centre.x
        y += weight * centre.y
    return db.DPoint(x / area, y / area)


# --------------------------------------------------------------------------
# Strips
# --------------------------------------------------------------------------

def intervals(region, origin, direction, length):
    """Union of the spans along direction that the region's polygons cover,
    measured from origin and clipped to [0, length] (nm)."""
    spans = []
    for polygon in region.each():
        box = polygon.bbox()
        if direction[0]:
            low, high = (box.left - origin.x) * direction[0], (box.right - origin.x) * direction[0]
        else:
            low, high = (box.bottom - origin.y) * direction[1], (box.top - origin.y) * direction[1]
        low, high = max(min(low, high), 0), min(max(low, high), length)
        if high > low:
            spans.append((low, high))
    spans.sort()
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def band(origin, direction, start, end, width):
    """Box from start to end along direction from origin, width across it (nm)."""
    half = width / 2
    a = (origin.x + direction[0] * start, origin.y + direction[1] * start)
    b = (origin.x + direction[0] * end, origin.y + direction[1] * end)
    if direction[0]:
        return db.Box(round(min(a[0], b[0])), round(origin.y - half), round(max(a[0], b[0])), round(origin.y + half))
    return db.Box(round(origin.x - half), round(min(a[1], b[1])), round(origin.x + half), round(max(a[1], b[1])))


def leg_pieces(net, origin, direction, length, width, what):
    """Legs of net metal from origin along direction over length, inside a
    band of width: TopMetal2 where it runs along, TopMetal1 elsewhere."""
    if length < 1:
        return []
    whole = db.Region(band(origin, direction, 0, length, width))
    cover = {layer: intervals(net.metal[layer] & whole, origin, direction, length) for layer in ("tm2", "tm1")}

    # Runs along the leg: TopMetal2 spans, and TopMetal1 in what they leave
    runs = []
    marks = sorted({0.0, float(length)} | {float(value) for spans in cover.values() for span in spans for value in span})
    for low, high in zip(marks[:-1], marks[1:]):
        middle = (low + high) / 2
        layer = next((layer for layer in ("tm2", "tm1") if any(a <= middle <= b for a, b in cover[layer])), None)
        if layer is None:
            raise InputError(f"{what}: the net's metal leaves a gap from {um(low):.6g} to {um(high):.6g} um "
                             f"along the path")
        if runs and runs[-1][0] == layer and abs(runs[-1][2] - low) < 1e-6:
            runs[-1] = (layer, runs[-1][1], high)
        else:
            runs.append((layer, low, high))

    legs = []
    for layer, low, high in runs:
        area = (net.metal[layer] & db.Region(band(origin, direction, low, high, width))).area()
        mean = min(area / (high - low), width)
        start = (um(origin.x + direction[0] * low), um(origin.y + direction[1] * low))
        end = (um(origin.x + direction[0] * high), um(origin.y + direction[1] * high))
        legs.append((METAL[layer], start, end, um(mean)))
    return legs


def pin_strip(net, pin, device, target):
    """Legs from a spiral pin's edge to a device pin: straight out where the
    target lies in front of the pin, else out and across."""
    what = f"net {net.name}, {pin.label} to {device}"
    normal = pin.normal
    tangent = (-normal[1], normal[0])
    offset = (target.x - pin.centre.x, target.y - pin.centre.y)
    along = offset[0] * normal[0] + offset[1] * normal[1]
    across = offset[0] * tangent[0] + offset[1] * tangent[1]
    if along < -SLACK:
        raise InputError(f"{what}: the device pin at {where(target.x, target.y)} lies behind the pin's edge")
    along = max(along, 0.0)
    legs = leg_pieces(net, pin.centre, normal, along, pin.width, what)
    if abs(across) > pin.width / 2:
        corner = db.DPoint(pin.centre.x + normal[0] * along, pin.centre.y + normal[1] * along)
        sideways = tangent if across > 0 else (-tangent[0], -tangent[1])
        legs += leg_pieces(net, corner, sideways, abs(across), pin.width, what)
    return legs


def cross_section(net, layer, point, direction):
    """Width (nm) of the net's metal across direction through point."""
    reach = 10 ** 7
    if direction[0]:
        line = db.Box(round(point.x) - 1, round(point.y) - reach, round(point.x) + 1, round(point.y) + reach)
    else:
        line = db.Box(round(point.x) - reach, round(point.y) - 1, round(point.x) + reach, round(point.y) + 1)
    hit = net.metal[layer] & db.Region(line)
    for polygon in hit.merged().each():
        box = polygon.bbox()
        if box.contains(db.Point(round(point.x), round(point.y))):
            return box.height() if direction[0] else box.width()
    return 0


def point_strip(net, start, layer, device, target):
    """Legs from a text to a device pin, x first or y first, whichever runs
    on the net's metal, each band as wide as the metal at the text."""
    what = f"net {net.name}, text {net.name} to {device}"
    offset = (target.x - start.x, target.y - start.y)
    failures = []
    for order in ((0, 1), (1, 0)):
        try:
            legs, here = [], db.DPoint(start.x, start.y)
            for axis in order:
                distance = offset[axis]
                if abs(distance) < 1:
                    continue
                direction = (1 if distance > 0 else -1, 0) if axis == 0 else (0, 1 if distance > 0 else -1)
                width = cross_section(net, layer, here, direction)
                if width == 0:
                    raise InputError(f"{what}: no metal across the path at {where(here.x, here.y)}")
                legs += leg_pieces(net, here, direction, abs(distance), width, what)
                here = db.DPoint(here.x + direction[0] * abs(distance), here.y + direction[1] * abs(distance))
            if legs:
                return legs
            failures.append(f"{what}: the text lies on the device pin")
        except InputError as error:
            failures.append(str(error))
    raise InputError(failures[0])


def describe(legs):
    if not legs:
        return "none, the device pin lies on the pin's edge"
    lengths = "+".join(f"{math.hypot(end[0] - start[0], end[1] - start[1]):.3f}" for _, start, end, _ in legs)
    widths = "/".join(f"{width:.3f}" for _, _, _, width in legs)
    metals = "/".join("TopMetal2" if metal == "m7" else "TopMetal1" for metal, _, _, _ in legs)
    return f"{metals} length {lengths} um width {widths} um"


# --------------------------------------------------------------------------
# Check
# --------------------------------------------------------------------------

def check(path, cell_name, sizes_path, branches, report_nets):
    """Report lines and the verdict; raises InputError where it cannot check."""
    sizes = read_sizes(sizes_path)
    freq = size(sizes, "f0_hz", sizes_path)
    limits = {name: size(sizes, key, sizes_path) for name, _, _, key in branches}
    if len(limits) != len(branches):
        raise InputError("two branches have the same name")
    board = Board(path, cell_name)
    name = board.top.name

    for branch, spiral_cell, _, _ in branches:
        if not any(spiral.name == spiral_cell for spiral in board.spirals):
            raise InputError(f"branch {branch}: {name} holds no spiral of cell {spiral_cell}")

    # Nets, each touching a spiral pin and landing on one device
    nets = {}
    for _, _, branch_nets, _ in branches:
        for net_name in branch_nets:
            if net_name in nets:
                continue
            net = Net(board, net_name)
            if not net.pins:
                raise InputError(f"net {net_name} touches no spiral pin")
            if len(net.devices) != 1:
                raise InputError(f"net {net_name} lands on {len(net.devices)} device pins"
                                 f"{' (' + ', '.join(device for device, _ in net.devices) + ')' if net.devices else ''}; "
                                 f"the check takes exactly one")
            nets[net_name] = net

    # Strips
    lines = [f"# wiring check of {name}: written by extract/wiring_check.py from {path} and {sizes_path}",
             f"# partial inductance at {freq / 1e9:.6g} GHz, limit {LIMIT_PERCENT:g} % of each branch's inductance"]
    strips = {}
    for net_name, net in nets.items():
        device, target = net.devices[0]
        for pin in net.pins:
            legs = pin_strip(net, pin, device, target)
            henry = strip_inductance(legs, freq)
            strips[(net_name, pin.label)] = (pin, legs, henry)
            lines.append(f"wire {net_name} {pin.label} {device} {describe(legs)} {henry * 1e12:.4f} pH")

    # Branches. A cell placed more than once is the placement whose pins
    # the branch's nets touch.
    results = []
    for branch, spiral_cell, branch_nets, key in branches:
        placed = [spiral for spiral in board.spirals if spiral.name == spiral_cell]
        if len(placed) > 1:
            touched = {pin.label for net_name in branch_nets for pin in nets[net_name].pins}
            placed = [spiral for spiral in placed if all(pin.label in touched for pin in spiral.pins.values())]
            if len(placed) != 1:
                raise InputError(f"branch {branch}: {len(placed)} of the placed spirals of cell {spiral_cell} lie on "
                                 f"nets {' '.join(branch_nets)} with both pins, not one")
        spiral = placed[0]
        own = []
        for net_name in branch_nets:
            found = [strip for (owner, _), strip in strips.items()
                     if owner == net_name and strip[0].spiral == spiral.label]
            if not found:
                raise InputError(f"branch {branch}: net {net_name} touches no pin of {spiral.label}")
            own += found
        names = [pin.name for pin, _, _ in own]
        if len(set(names)) != len(names):
            raise InputError(f"branch {branch}: two of its nets touch one pin of {spiral.label}")

        # Current enters the spiral at its first pin and leaves at the
        # other. Strips run out from their pin and leads in from theirs, so
        # the current runs against the strip and along the lead at the
        # first pin, and the other way round at the second.
        first = min(spiral.pins)
        sense = {name: (-1 if name == first else 1) for name in spiral.pins}
        leads = [(pin.lead, -sense[name]) for name, pin in spiral.pins.items()]
        wires = [(legs, sense[pin.name]) for pin, legs, _ in own]
        selfs = sum(henry for _, _, henry in own)
        mutual = added_inductance(leads, wires, freq) - selfs
        total = selfs + max(mutual, 0.0)
        inductance = limits[branch]
        percent = 100 * total / inductance
        verdict = "PASS" if percent <= LIMIT_PERCENT else "FAIL"
        results.append((percent, branch, verdict))
        lines.append(f"branch {branch} {spiral.label} nets {' '.join(branch_nets)} wiring {total * 1e12:.4f} pH "
                     f"of {key} {inductance * 1e12:.5g} pH {percent:.4f} % {verdict}")
        lines.append(f"mutual {branch} {mutual * 1e12:.4f} pH of its wires with each other and with the leads of "
                     f"{spiral.label}, {'taken' if mutual > 0 else 'not taken'}")

    # Nets reported without a limit
    for net_name in report_nets:
        try:
            net = nets.get(net_name) or Net(board, net_name)
            landings = net.devices or net.stacks(board)
            if len(landings) != 1:
                raise InputError(f"it lands on {len(landings)} device pins or stacks, not one")
            device, target = landings[0]
            layer, start = net.texts[0]
            legs = point_strip(net, db.DPoint(start.x, start.y), layer, device, target)
            henry = strip_inductance(legs, freq)
            lines.append(f"wire {net_name} text {device} {describe(legs)} {henry * 1e12:.4f} pH not gated")
        except InputError as error:
            lines.append(f"wire {net_name} left out: {error}")

    worst = max(results)
    failed = [branch for _, branch, verdict in results if verdict == "FAIL"]
    lines.append(f"worst {worst[1]} {worst[0]:.4f} % limit {LIMIT_PERCENT:g} %")
    lines.append(f"verdict {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    return lines, not failed


def parse_branch(values):
    name, cell, nets, key = values
    net_names = [net for net in nets.split(",") if net]
    if len(net_names) < 1:
        raise InputError(f"branch {name} names no net")
    return name, cell, net_names, key


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Partial inductance of the RF wiring between spiral pins and device pins against each branch.")
    parser.add_argument("gds", help="layout to read")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--sizes", required=True, help="sizes file with f0_hz and each branch's inductance")
    parser.add_argument("--branch", nargs=4, action="append", required=True, metavar=("NAME", "SPIRAL_CELL", "NETS", "KEY"),
                        help="a branch: its spiral cell, the nets on its pins (comma separated) and its inductance's key "
                             "in the sizes file")
    parser.add_argument("--report-net", action="append", default=[], metavar="NET",
                        help="net reported from its text to its device, without a limit")
    parser.add_argument("--out", help="report to write (the report is printed as well)")
    args = parser.parse_args(argv)

    if args.out:
        Path(args.out).unlink(missing_ok=True)
    try:
        branches = [parse_branch(values) for values in args.branch]
        lines, passed = check(args.gds, args.cell, args.sizes, branches, args.report_net)
    except (InputError, SolveError, np.linalg.LinAlgError) as error:
        print(f"wiring_check: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash is no verdict, so it exits as a check that could not run
        traceback.print_exc()
        print("wiring_check: error: the check stopped on the fault above", file=sys.stderr)
        return 2
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
