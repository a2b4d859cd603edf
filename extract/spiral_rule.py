#!/usr/bin/env python3
# ==========================================================================
# spiral_rule.py   Device rule and extraction of TopMetal2 spirals
# ==========================================================================

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

import klayout.db as db

# --------------------------------------------------------------------------
# Layers (GDS number, datatype)
# --------------------------------------------------------------------------

MARKER     = (27, 0)
PIN        = (27, 2)
PIN_TEXT   = (27, 25)
TOP_METAL1 = (126, 0)
TOP_VIA2   = (133, 0)
TOP_METAL2 = (134, 0)
LABEL      = {TOP_METAL1: (126, 25), TOP_METAL2: (134, 25)}

EXTRACT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
UNIT = 1000  # database units in one um


class SpiralError(Exception):
    pass


# --------------------------------------------------------------------------
# Coefficients from Magic's extraction section
# --------------------------------------------------------------------------
# Values are taken from the nominal variant "()" of the ngspice style, as
# Magic uses them: resistance in mohm per square or per cut, capacitance in
# aF/um2 and aF/um, and sidewall coupling as a / (separation + b) in aF/um.

WANTED = {
    "sheet_tm2":    ("resist", "(allm7)/metal7"),
    "sheet_tm1":    ("resist", "(allm6)/metal6"),
    "cut_tv2":      ("contact", "via6"),
    "area_tm2":     ("defaultareacap", "allm7 metal7"),
    "fringe_tm2":   ("defaultperimeter", "allm7 metal7"),
    "area_tm1":     ("defaultareacap", "allm6 metal6"),
    "fringe_tm1":   ("defaultperimeter", "allm6 metal6"),
    "overlap":      ("defaultoverlap", "allm7 metal7 allm6 metal6"),
    "sidewall_tm2": ("defaultsidewall", "allm7 metal7"),
    "sidewall_tm1": ("defaultsidewall", "allm6 metal6"),
}


def coefficients(pdk_root):
    path = Path(pdk_root) / EXTRACT_TECH
    if not path.is_file():
        raise SpiralError(f"cannot read the kit's Magic extraction rules: {path} is missing")
    found, active = {}, True
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            names = {name.strip() for name in " ".join(words[1:]).split(",")}
            active = "()" in names or "*" in names
            continue
        if not active:
            continue
        for key, (command, types) in WANTED.items():
            count = len(types.split())
            if key not in found and words[0] == command and " ".join(words[1:1 + count]) == types:
                found[key] = [float(value) for value in words[1 + count:]]
    if missing := sorted(set(WANTED) - set(found)):
        raise SpiralError(f"{path} gives no nominal value for {', '.join(missing)}")
    return {
        "sheet_tm2": found["sheet_tm2"][0] * 1e-3,
        "sheet_tm1": found["sheet_tm1"][0] * 1e-3,
        "cut_tv2": found["cut_tv2"][0] * 1e-3,
        "area_tm2": found["area_tm2"][0] * 1e-18,
        "fringe_tm2": found["fringe_tm2"][0] * 1e-18,
        "area_tm1": found["area_tm1"][0] * 1e-18,
        "fringe_tm1": found["fringe_tm1"][0] * 1e-18,
        "overlap": found["overlap"][0] * 1e-18,
        "sidewall_tm2": tuple(found["sidewall_tm2"][:2]),
        "sidewall_tm1": tuple(found["sidewall_tm1"][:2]),
    }


def substrate_capacitance(area_um2, perimeter_um, tech):
    """TopMetal2 to substrate, from drawn area and perimeter (F)."""
    return area_um2 * tech["area_tm2"] + perimeter_um * tech["fringe_tm2"]


# Substrate under the spiral: epitaxial layer and bulk of the SG13G2
# Process Specification (Fig. 1.1.2, RSBLK)
SILICON = {"eps_r": 11.9, "epi_um": 3.75, "epi_ohm_cm": 20.0, "bulk_ohm_cm": 50.0}
EPS0 = 8.8541878128e-12


def substrate_branch(area_um2, perimeter_um, extent_um, tech):
    """Shunt branch at each pin (Yue and Wong, "Physical Modeling of Spiral
    Inductors on Silicon", 2000): Cox in series with Rsi parallel Csi.

    area_um2 and perimeter_um hold the drawn metal of each top metal ("tm2",
    "tm1"), extent_um is the spiral's outer radius. Cox is half the oxide
    capacitance of the drawn metal with the kit's area and fringe
    coefficients; Csi = eps_si A / (2 t) and Rsi = 2 rho t / A for the metal's
    area A. The displacement current into the silicon returns to the
    substrate contacts around the spiral, so its path t is taken as the
    epitaxial layer and then bulk as deep as the spiral's outer radius, with
    rho the series mean of the two.
    """
    oxide = sum(area_um2[name] * tech[f"area_{name}"] + perimeter_um[name] * tech[f"fringe_{name}"]
                for name in ("tm2", "tm1"))
    footprint = (area_um2["tm2"] + area_um2["tm1"]) * 1e-12
    if footprint <= 0 or extent_um <= 0:
        raise SpiralError("a substrate branch needs a positive metal area and extent")
    depth = SILICON["epi_um"] + extent_um
    rho = (SILICON["epi_ohm_cm"] * SILICON["epi_um"] + SILICON["bulk_ohm_cm"] * extent_um) / depth * 1e-2
    return {"cox_f": oxide / 2,
            "rsi_ohm": 2 * rho * depth * 1e-6 / footprint,
            "csi_f": SILICON["eps_r"] * EPS0 * footprint / (depth * 1e-6) / 2}


# --------------------------------------------------------------------------
# Fitted model
# --------------------------------------------------------------------------
# The coefficients of characterise/spiral_fit.txt, fitted by
# characterise/em_fit.py to the field solves of the reference set and
# frozen with its version. The filament solve gives L and R between the
# pins (the spiral table and models/spiral.lib); the fit corrects both
# and sets the elements that the closed forms above cannot. The fit is
# not yet taken into the device rule's netlist, the table or the sizer
# (doc/models.rst, section 10): characterise/em_fit.py uses these forms.
#   L    = Lfil (1 + l_scale + l_aspect w / d) + l_offset_ph
#   R    = r_scale Rfil + r_substrate_ohm (d / 100 um)^r_power
#   Cab  = cab_own Cown + cab_oxide_ff (Cox / 10 fF)^cab_power - cab_small_ff (20 um / d)
#   Rlat = rlat_ohm (d / 100 um)^rlat_power, in series with Clat = Cox / 2
#   Csi  = csi_width_ff w / 10 um + csi_ff, Rsi = qsi / (w0 Csi) at f0
# Cox is the oxide of the drawn metal at each pin (substrate_branch), Cown
# the spiral's own coupling as parasitics() counts it, w, d and the lead in
# um as the rule measures them (--features). The lateral path Rlat + Clat
# runs between the pins beside Cab; Cox to the silicon node and Rsi
# parallel Csi from there to ground stand at each pin.

FIT_PATH = Path(__file__).resolve().parent.parent / "characterise" / "spiral_fit.txt"
FIT_KEYS = ("l_scale", "l_aspect", "l_offset_ph", "r_scale", "r_substrate_ohm", "r_power", "cab_own", "cab_oxide_ff",
            "cab_power", "cab_small_ff", "rlat_ohm", "rlat_power", "csi_width_ff", "csi_ff", "qsi", "f0_ghz")
RANGE_KEYS = ("turns", "w_um", "d_um", "lead_um")


def read_fit(path=FIT_PATH):
    """{version, range: {key: (low, high)}, and each coefficient} of a fit file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiralError(f"cannot read the spiral fit {path}: {error.strerror}") from None
    fit, ranges = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        key = words[0]
        if key == "version" and len(words) == 2:
            fit["version"] = words[1]
        elif key == "range" and len(words) == 4 and words[1] in RANGE_KEYS:
            try:
                ranges[words[1]] = (float(words[2]), float(words[3]))
            except ValueError:
                raise SpiralError(f"{path} line {number}: the range of {words[1]} is no pair of numbers") from None
        elif key in FIT_KEYS and len(words) == 2:
            try:
                fit[key] = float(words[1])
            except ValueError:
                raise SpiralError(f"{path} line {number}: {key} is no number") from None
        else:
            raise SpiralError(f"{path} line {number}: '{line.strip()}' is no line of a spiral fit")
    missing = [key for key in ("version", *FIT_KEYS) if key not in fit] + [f"range {key}" for key in RANGE_KEYS
                                                                           if key not in ranges]
    if missing:
        raise SpiralError(f"{path} gives no {', '.join(missing)}")
    fit["range"] = ranges
    return fit


def outside(fit, turns, w_um, d_um, lead_um):
    """Why the geometry lies outside the fitted range, or None where it lies inside."""
    ranges = fit["range"]
    for key, value in (("turns", turns), ("w_um", w_um), ("d_um", d_um), ("lead_um", lead_um)):
        low, high = ranges[key]
        if not low - 1e-6 <= value <= high + 1e-6:
            text = ", ".join(f"{name.split('_')[0]} {ranges[name][0]:g} to {ranges[name][1]:g}" for name in RANGE_KEYS)
            return (f"{key.split('_')[0]} {value:g} lies outside the range of the spiral fit {fit['version']} "
                    f"({text}; um)")
    return None


def fitted_elements(fit, turns, w_um, d_um, lead_um, cox_f, own_f):
    """Cab, the lateral path and the silicon of each pin's branch (F and ohm)."""
    reason = outside(fit, turns, w_um, d_um, lead_um)
    if reason:
        raise SpiralError(reason)
    cab = (fit["cab_own"] * own_f * 1e15 + fit["cab_oxide_ff"] * (cox_f * 1e15 / 10) ** fit["cab_power"]
           - fit["cab_small_ff"] * 20 / d_um)
    csi = fit["csi_width_ff"] * w_um / 10 + fit["csi_ff"]
    if cab <= 0 or csi <= 0 or cox_f <= 0:
        raise SpiralError(f"the spiral fit {fit['version']} gives no positive Cab, Csi or Cox at w {w_um:g} um, d {d_um:g} um")
    omega = 2 * math.pi * fit["f0_ghz"] * 1e9
    return {"cab_f": cab * 1e-15,
            "rlat_ohm": fit["rlat_ohm"] * (d_um / 100) ** fit["rlat_power"],
            "clat_f": cox_f / 2,
            "csi_f": csi * 1e-15,
            "rsi_ohm": fit["qsi"] / (omega * csi * 1e-15)}


def fitted_series(fit, l_h, r_ohm, w_um, d_um):
    """L and R between the pins from the filament solve's (H and ohm)."""
    inductance = l_h * (1 + fit["l_scale"] + fit["l_aspect"] * w_um / d_um) + fit["l_offset_ph"] * 1e-12
    resistance = fit["r_scale"] * r_ohm + fit["r_substrate_ohm"] * (d_um / 100) ** fit["r_power"]
    return inductance, resistance


def sidewall(length_um, separation_um, pair):
    """Coupling of two facing edges on one metal (F)."""
    factor, offset = pair
    return length_um * factor / (separation_um + offset) * 1e-18


# --------------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------------

class Drawing:
    """The flattened top cell: polygons and texts of each layer, in dbu."""

    def __init__(self, path, cell_name=None):
        if not Path(path).is_file():
            raise SpiralError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise SpiralError(f"cannot read {path}: {error}") from None
        if cell_name:
            if not self.layout.has_cell(cell_name):
                raise SpiralError(f"{path} has no cell {cell_name}")
            self.top = self.layout.cell(cell_name)
        else:
            self.top = self.layout.top_cell()
        self.scale = db.ICplxTrans(self.layout.dbu * UNIT)
        self.path = path

    def region(self, pair):
        index = self.layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).transformed(self.scale).merged()

    def texts(self, pair, top_only=False):
        index = self.layout.find_layer(*pair)
        if index is None:
            return []
        found = []
        if top_only:
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                found.append((shape.text_string, self.scale * shape.text.trans * db.Point()))
            return found
        iterator = self.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                place = self.scale * iterator.trans() * shape.text.trans * db.Point()
                found.append((shape.text_string, place))
            iterator.next()
        return found


def um(value):
    return value / UNIT


def crossings(metal, box):
    """x intervals (dbu) where metal crosses a thin horizontal box."""
    pieces = (metal & db.Region(box)).merged()
    return sorted((piece.bbox().left, piece.bbox().right) for piece in pieces.each())


def where(point):
    return f"({um(point.x):g}, {um(point.y):g}) um"


# --------------------------------------------------------------------------
# One spiral
# --------------------------------------------------------------------------

class Spiral:
    """A spiral found by its marker, measured in its own frame.

    The frame puts the marker's centre at the origin and the pins below it,
    which is how the generator draws it before any placement.
    """

    def __init__(self, marker, pins, layers, tech):
        self.tech = tech
        box = marker.bbox()
        self.centre = box.center()
        self.place = where(self.centre)
        self.pins = pins

        # Frame: rotate so that the pins lie straight below the centre
        middle = db.Point(sum(pin.bbox().center().x for pin, _ in pins) // 2,
                          sum(pin.bbox().center().y for pin, _ in pins) // 2)
        away = middle - self.centre
        if abs(away.x) > abs(away.y):
            rotation = db.Trans.R270 if away.x > 0 else db.Trans.R90
        else:
            rotation = db.Trans.R0 if away.y < 0 else db.Trans.R180
        self.frame = rotation * db.Trans(-self.centre.x, -self.centre.y)
        self.local = {key: region.transformed(self.frame) for key, region in layers.items()}
        self.outline = db.Region(marker).transformed(self.frame)
        self.reach = self.outline.bbox().top
        self.local_pins = [(db.Region(pin).transformed(self.frame), name) for pin, name in pins]

        self.measure()
        self.measure_leads()
        self.check_joined()

    # Geometry
    def measure(self):
        metal = self.local["tm2"] & self.outline
        reach = self.reach
        right = crossings(metal, db.Box(0, -1, reach, 1))
        left = [(-b, -a) for a, b in reversed(crossings(metal, db.Box(-reach, -1, 0, 1)))]
        left.sort()
        if not right:
            raise SpiralError(f"spiral at {self.place} has no TopMetal2 trace across the line right of its centre")
        if len(right) != len(left):
            raise SpiralError(f"spiral at {self.place} crosses {len(right)} traces right of its centre and {len(left)} left of it")
        widths = [b - a for a, b in right + left]
        if max(widths) - min(widths) > 10:
            raise SpiralError(f"spiral at {self.place} has traces of differing width: "
                              + ", ".join(f"{um(width):g}" for width in widths) + " um")
        self.turns = len(right)
        self.width = statistics.fmean(widths)
        self.diameter = right[0][0] + left[0][0]

        if self.turns > 1:
            gaps = [right[k + 1][0] - right[k][1] for k in range(self.turns - 1)]
            gaps += [left[k + 1][0] - left[k][1] for k in range(self.turns - 1)]
            if max(gaps) - min(gaps) > 10:
                raise SpiralError(f"spiral at {self.place} has differing spaces between turns: "
                                  + ", ".join(f"{um(gap):g}" for gap in gaps) + " um")
            self.space = statistics.fmean(gaps)
        else:
            # One turn: the gap between the two ends of the trace
            level = -round(self.diameter / 2 + self.width / 2)
            half = round(self.diameter / 2)
            ends = crossings(metal, db.Box(-half, level - 1, half, level + 1))
            if len(ends) != 2:
                raise SpiralError(f"spiral at {self.place} shows {len(ends)} trace pieces across its bottom, not the two ends of one turn")
            self.space = ends[1][0] - ends[0][1]

    # Leads, from the pin end to the outer edge of the outer turn
    def measure_leads(self):
        boxes = {name: region.bbox() for region, name in self.local_pins}
        columns = sum((db.Region(db.Box(box.left, -2 * self.reach, box.right, self.reach)) for box in boxes.values()),
                      db.Region())
        turns = (self.local["tm2"] & self.outline) - columns
        if turns.is_empty():
            raise SpiralError(f"spiral at {self.place} has no TopMetal2 turn beside its leads")
        self.outer_edge = turns.bbox().bottom

        self.lead_ends, self.leads = {}, {}
        for name, box in boxes.items():
            column = db.Region(db.Box(box.left, -2 * self.reach, box.right, self.outer_edge))
            probe = db.Region(db.Box(box.left, self.outer_edge - 1, box.right, self.outer_edge))
            for key in ("tm2", "tm1"):
                pieces = (self.local[key] & column).merged().interacting(probe)
                if not pieces.is_empty():
                    break
            else:
                raise SpiralError(f"spiral at {self.place}: no TopMetal2 or TopMetal1 lead runs from {name} to the outer turn")
            self.lead_ends[name] = pieces.bbox().bottom
            self.leads[name] = self.outer_edge - self.lead_ends[name]

    # Continuity from LA to LB inside the marker
    def check_joined(self):
        # The tracer keeps no reference to the regions it is given, so they
        # are held here until it is done.
        tracer = db.LayoutToNetlist("spiral", 1.0 / UNIT)
        held = []

        def layer(region, name):
            held.append(region)
            tracer.register(region, name)
            tracer.connect(region)
            return region

        inside = self.outline
        tm2 = layer(self.local["tm2"] & inside, "tm2")
        tm1 = layer(self.local["tm1"] & inside, "tm1")
        tv2 = layer(self.local["tv2"] & inside, "tv2")
        pins = layer(sum((region & inside for region, _ in self.local_pins), db.Region()), "pins")
        tracer.connect(tm2, tv2)
        tracer.connect(tm1, tv2)
        tracer.connect(pins, tm2)
        tracer.connect(pins, tm1)
        tracer.extract_netlist()
        nets = []
        for region, name in self.local_pins:
            inner = (region & inside).bbox()
            if inner.empty():
                raise SpiralError(f"spiral at {self.place}: pin {name} does not reach into the marker")
            net = tracer.probe_net(pins, inner.center())
            if net is None:
                raise SpiralError(f"spiral at {self.place}: pin {name} touches no TopMetal1 or TopMetal2 of the spiral")
            nets.append(net.cluster_id)
        if nets[0] != nets[1]:
            raise SpiralError(f"spiral at {self.place} is broken: no path of TopMetal2, TopVia2 and TopMetal1 joins "
                              f"{self.local_pins[0][1]} to {self.local_pins[1][1]}")

    # Substrate branch from the spiral's own metal: the turns, crossover
    # and underpass inside the marker, and each lead down to its pin end.
    # The lines where the leads are cut at their pin ends are no edges of
    # the metal, so they add no fringe.
    def substrate(self):
        columns = []
        for region, name in self.local_pins:
            box = region.bbox()
            columns.append(db.Box(box.left, self.lead_ends[name], box.right, self.outer_edge))
        own = (self.outline + sum((db.Region(column) for column in columns), db.Region())).merged()
        cuts = db.Edges([db.Edge(column.left, column.bottom, column.right, column.bottom) for column in columns])
        area, perimeter, extent = {}, {}, 0
        for key in ("tm2", "tm1"):
            metal = (self.local[key] & own).merged()
            area[key] = um(um(metal.area()))
            perimeter[key] = um((metal.edges() - cuts).length())
            if not metal.is_empty():
                box = metal.bbox()
                extent = max(extent, abs(box.left), abs(box.right))
        return substrate_branch(area, perimeter, um(extent), self.tech)

    # The model takes one lead length for both leads, whose terms are per
    # um of each, so two leads that differ are written as their mean
    @property
    def values(self):
        lead = statistics.fmean(self.leads.values())
        return {"w": um(self.width), "s": um(self.space), "d": um(self.diameter), "nr_r": self.turns, "lead": um(lead)}

    # Wiring and capacitance
    def parasitics(self, labels):
        """Series R and ground C of each terminal's wiring, and the capacitance
        between the terminals, in ohm and F.

        The inductor2 model holds the spiral from pin end to pin end: turns,
        TopMetal1 crossover and underpass, TopVia2 arrays and both leads, with
        the lead length that the rule writes on it. The wiring is therefore
        only the metal of each lead's column between the port label and the
        pin end, which is nil when the label lies on the lead itself. The
        spiral's own metal is left out of the capacitance to ground, because
        the substrate branch that the rule writes at each pin counts it once.

        The coupling between the terminals is counted here: the slot
        between the leads in full, and turn-to-turn sidewalls and TopMetal1
        under TopMetal2 away from the cuts at a quarter. A capacitor to a point
        half way along the winding is lumped between the terminals as a
        quarter of its value, which keeps its energy when the terminals are
        driven apart.
        """
        tech = self.tech
        tm2, tm1, tv2 = self.local["tm2"], self.local["tm1"], self.local["tv2"]
        boxes = {name: region.bbox() for region, name in self.local_pins}
        series = {name: 0.0 for name in boxes}
        ground = {name: 0.0 for name in boxes}
        across = 0.0

        # Wiring from the port label to the pin end
        for name, box in boxes.items():
            layer, level = labels[name]
            end = self.lead_ends[name]
            if level >= end:
                continue
            sheet = tech["sheet_tm2"] if layer == TOP_METAL2 else tech["sheet_tm1"]
            series[name] = sheet * (end - level) / box.width()
            wire = db.Region(db.Box(box.left, level, box.right, end))
            top = tm2 & wire
            exposed = (tm1 & wire) - tm2
            ground[name] = (substrate_capacitance(um(um(top.area())), um((tm2.edges() & wire).length()), tech)
                            + um(um(exposed.area())) * tech["area_tm1"]
                            + um((tm1.edges() & wire).outside_part(tm2).length()) * tech["fringe_tm1"])

        # TopMetal1 under TopMetal2 where no cut joins them
        overlap = (tm1 & tm2).merged().not_interacting(tv2)
        across += um(um(overlap.area())) * tech["overlap"] / 4

        # Sidewalls: the slot between the leads, and turn to turn
        limit = round(self.space) + 10
        centres = sorted(box.center().x for box in boxes.values())
        gap = abs(centres[1] - centres[0])
        for metal, pair in ((tm2, tech["sidewall_tm2"]), (tm1, tech["sidewall_tm1"])):
            slot = between = 0.0
            for edges in metal.space_check(limit, metrics=db.Metrics.Projection).each():
                first, second = edges.first, edges.second
                length = (first.length() + second.length()) / 2
                vertical = first.dx() == 0 and second.dx() == 0
                if vertical and abs(first.p1.x) < gap and abs(second.p1.x) < gap:
                    slot += length
                else:
                    between += length
            across += sidewall(um(slot), um(self.space), pair)
            across += sidewall(um(between), um(self.space), pair) / 4

        return series, ground, across


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def find_spirals(drawing, tech):
    markers = drawing.region(MARKER)
    if markers.is_empty():
        raise SpiralError(f"no spiral marker (IND {MARKER[0]}/{MARKER[1]}) in {drawing.top.name} of {drawing.path}")
    layers = {"tm2": drawing.region(TOP_METAL2), "tm1": drawing.region(TOP_METAL1), "tv2": drawing.region(TOP_VIA2)}
    pin_shapes = drawing.region(PIN)
    pin_texts = drawing.texts(PIN_TEXT)

    spirals = []
    for marker in sorted(markers.each(), key=lambda polygon: (polygon.bbox().center().y, polygon.bbox().center().x)):
        place = where(marker.bbox().center())
        edge = db.Region(marker).edges()
        pins = []
        for pin in pin_shapes.interacting(edge).each():
            names = [text for text, point in pin_texts if pin.inside(point) or pin.bbox().contains(point)]
            if len(names) != 1 or names[0].upper() not in ("LA", "LB"):
                raise SpiralError(f"spiral marker at {place}: the pin at {where(pin.bbox().center())} carries "
                                  f"{' and '.join(names) or 'no'} text on IND {PIN_TEXT[0]}/{PIN_TEXT[1]}, not LA or LB")
            pins.append((pin, names[0].upper()))
        pins.sort(key=lambda pair: pair[1])
        if [name for _, name in pins] != ["LA", "LB"]:
            raise SpiralError(f"spiral marker at {place} has pins {' '.join(name for _, name in pins) or 'none'} "
                              f"on its edge (IND {PIN[0]}/{PIN[1]}); it needs exactly LA and LB")
        spirals.append(Spiral(marker, pins, layers, tech))
    return spirals


def port_labels(drawing, spiral):
    """{LA or LB: (port name, label layer, label level in the spiral's frame)}, from the top cell's metal labels on
    each lead; of several labels of one port, the one furthest from the spiral."""
    found = {}
    for pin, name in spiral.pins:
        frame_box = db.Region(pin).transformed(spiral.frame).bbox()
        column = db.Box(frame_box.left, -spiral.reach * 2, frame_box.right, -spiral.reach)
        hits = []
        for metal, text_layer in LABEL.items():
            for text, point in drawing.texts(text_layer, top_only=True):
                local = spiral.frame * point
                if column.contains(local):
                    hits.append((text, metal, local.y))
        if len({text for text, _, _ in hits}) > 1:
            raise SpiralError(f"the lead of {name} of the spiral at {spiral.place} carries the labels {', '.join(sorted({t for t, _, _ in hits}))}")
        if not hits:
            raise SpiralError(f"the lead of {name} of the spiral at {spiral.place} carries no port label on TopMetal1 "
                              f"or TopMetal2 below the marker; the rule needs the spiral wired straight to its ports")
        found[name] = min(hits, key=lambda hit: hit[2])
    return found


def number(value):
    return f"{value:.6g}"


def extract(path, cell_name, out, pdk_root, features=False):
    """Report lines and the netlist text. With features, only the report
    lines, which characterise/em_fit.py reads: one a spiral, and no netlist."""
    tech = coefficients(pdk_root)
    drawing = Drawing(path, cell_name)
    spirals = find_spirals(drawing, tech)
    name = drawing.top.name

    lines, ports, report = [], [], []
    for index, spiral in enumerate(spirals, 1):
        labels = port_labels(drawing, spiral)
        series, ground, across = spiral.parasitics({terminal: (layer, level) for terminal, (_, layer, level) in labels.items()})
        branch = spiral.substrate()
        values = spiral.values
        report.append(f"spiral_rule: {name}: L{index} at {spiral.place}: turns {values['nr_r']}, w {values['w']:g} um, "
                      f"s {values['s']:g} um, d {values['d']:g} um; leads {um(spiral.leads['LA']):g} + {um(spiral.leads['LB']):g} um; "
                      f"wiring {series['LA']:.4g} + {series['LB']:.4g} ohm, {ground['LA'] * 1e15:.4g} + {ground['LB'] * 1e15:.4g} fF "
                      f"to ground; {across * 1e15:.4g} fF between the terminals; at each pin Cox {branch['cox_f'] * 1e15:.4g} fF, "
                      f"Rsi {branch['rsi_ohm']:.4g} ohm, Csi {branch['csi_f'] * 1e15:.4g} fF")
        if features:
            continue

        # A terminal with wiring gets its own node behind the wiring's R
        node = {}
        for terminal in ("LA", "LB"):
            port = labels[terminal][0]
            if port not in ports:
                ports.append(port)
            node[terminal] = f"coil{index}_{terminal.lower()}" if series[terminal] > 0 else port
        lines.append(f"L{index} {node['LA']} {node['LB']} 0 inductor2 w={values['w']:g}u s={values['s']:g}u "
                     f"d={values['d']:g}u nr_r={values['nr_r']} lead={values['lead']:.6g}u")
        for terminal in ("LA", "LB"):
            if series[terminal] > 0:
                lines.append(f"R{index}{terminal.lower()} {labels[terminal][0]} {node[terminal]} {number(series[terminal])}")
                lines.append(f"C{index}{terminal.lower()} {node[terminal]} 0 {number(ground[terminal])}")

        # Substrate branch at each pin: Cox to the silicon node, Rsi and Csi
        # from there to ground
        for terminal in ("LA", "LB"):
            end = terminal[1].lower()
            silicon = f"silicon{index}_{terminal.lower()}"
            lines.append(f"C{index}ox{end} {node[terminal]} {silicon} {number(branch['cox_f'])}")
            lines.append(f"R{index}si{end} {silicon} 0 {number(branch['rsi_ohm'])}")
            lines.append(f"C{index}si{end} {silicon} 0 {number(branch['csi_f'])}")
        lines.append(f"C{index}ab {node['LA']} {node['LB']} {number(across)}")

    if features:
        return report, ""
    text = [f"* {name}, extracted by extract/spiral_rule.py from {path}",
            f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""]
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text("\n".join(text))
    return report, "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find TopMetal2 spirals by their marker, measure them and write the cell's netlist.")
    parser.add_argument("gds", help="layout to read")
    parser.add_argument("--cell", help="cell to extract (default: the top cell)")
    parser.add_argument("--out", help="netlist to write (default: print it)")
    parser.add_argument("--features", action="store_true",
                        help="only measure each spiral and report it on one line, as characterise/em_fit.py reads it")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        report, text = extract(args.gds, args.cell, args.out, pdk_root, args.features)
    except SpiralError as error:
        print(f"spiral_rule: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    if not args.out and not args.features:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
