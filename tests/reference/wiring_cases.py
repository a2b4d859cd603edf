#!/usr/bin/env python3
# ==========================================================================
# wiring_cases.py   Small layouts and bar figures for the wiring check
# ==========================================================================
# Run with $PYTHON_EXE.
#   wiring_cases.py bars LENGTH WIDTH DISTANCE FREQ
#       prints bar_self and bar_mutual in H from the check's own solve:
#       one TopMetal2 bar, and two such bars side by side DISTANCE apart
#   wiring_cases.py load OUT.gds [KEY=VALUE ...]
#       writes a load-like cell "load" with two spiral-like cells facing
#       each other across a gap (settings in LOAD below)
#   wiring_cases.py twice OUT.gds FIRST SECOND
#       writes a cell "twice" with one spiral-like cell placed twice, 120 um
#       apart, each pin on a stub straight down to a pad FIRST (left
#       placement, nets A1 B1) or SECOND um (right, nets A2 B2) from the
#       pin's edge; 0 puts the pad's cuts on the edge, as the hub's nodes
#   wiring_cases.py lead OUT.gds GEOMETRY EXTEND
#       writes a cell "leads" holding a spiral drawn from GEOMETRY (lines
#       "marker", "m7" and "lead" with the points of spiral::geometry) and
#       a straight wire on each lead, EXTEND um from the pin to a pad

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "extract"))
import wiring_check  # noqa: E402
from wiring_check import MARKER, MIM, PIN, PIN_TEXT, TOP_METAL1, TOP_METAL2, TOP_VIA1, TOP_VIA2, VMIM  # noqa: E402

TEXT_TM2 = (134, 25)

# Settings of the load case, in um
#   gap        between the outer edges of the feet
#   width      of each foot (the spiral's trace), space between the feet
#   a_x        x of the A pad's centre, from the middle of the gap
#   b_reach    from the right spiral's LB edge to the centre of the B pad
#   t_reach    from the left spiral's LB edge to the centre of the T device
#   b_side     how far the B pad is moved along the pin's edge, its stub
#              widened to reach it
#   t_device   pad, mim (a MIM drawn in the top cell, TopVia2 over it),
#              mim1 (the stub turns to TopMetal1 before the MIM, which
#              only Vmim reaches) or none
#   b_gap      distance left between the B stub and the LB edge
#   text_b     1 to write the B text, 0 to leave it out
#   port_p     1 to draw a P text on TopMetal2 with a stack down at its end
LOAD = {"gap": 20.0, "width": 20.0, "space": 2.1, "a_x": 0.0, "b_reach": 3.0, "t_reach": 3.0,
        "b_side": 0.0, "t_device": "pad", "b_gap": 0.0, "text_b": 1, "port_p": 0}

CUT, CUT_SPACE = 0.9, 1.06
PAD = 4.0


def box(cell, layout, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def text(cell, layout, pair, name, x, y):
    cell.shapes(layout.layer(*pair)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def cuts(cell, layout, pair, x, y, columns, rows):
    """An array of cuts centred on (x, y)."""
    pitch = CUT + CUT_SPACE
    for column in range(columns):
        for row in range(rows):
            left = x - (columns * pitch - CUT_SPACE) / 2 + column * pitch
            bottom = y - (rows * pitch - CUT_SPACE) / 2 + row * pitch
            box(cell, layout, pair, left, bottom, left + CUT, bottom + CUT)


def coil(layout, name, width, space):
    """A spiral-like cell: marker, feet below its lower edge, pins and a
    TopMetal2 loop inside the marker that joins the two leads."""
    cell = layout.create_cell(name)
    half = space / 2
    reach = half + width
    box(cell, layout, MARKER, -reach - 30, 0, reach + 30, 2 * reach + 60)
    for pin, x1, x2 in (("LA", -reach, -half), ("LB", half, reach)):
        box(cell, layout, TOP_METAL2, x1, -2, x2, 10)
        box(cell, layout, PIN, x1, -1, x2, 1)
        text(cell, layout, PIN_TEXT, pin, (x1 + x2) / 2, 0)
    box(cell, layout, TOP_METAL2, -reach, 10, reach, 10 + width)
    return cell


def pad(layout, name, size):
    """A device pad: TopMetal2 over TopMetal1 joined by a 2 x 2 TopVia2 array."""
    cell = layout.create_cell(name)
    box(cell, layout, TOP_METAL2, -size / 2, -size / 2, size / 2, size / 2)
    box(cell, layout, TOP_METAL1, -size / 2, -size / 2, size / 2, size / 2)
    cuts(cell, layout, TOP_VIA2, 0, 0, 2, 2)
    return cell


def load(path, settings):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("load")
    gap, width, space = settings["gap"], settings["width"], settings["space"]
    half = space / 2
    left_x, right_x = -gap / 2, gap / 2
    row_a = (-half - width, -half)
    row_b = (half, half + width)

    # Spirals: the left one's pins point right, the right one's left, LA below
    left = coil(layout, "coil_left", width, space)
    right = coil(layout, "coil_right", width, space)
    top.insert(db.DCellInstArray(left.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(left_x - 2, 0))))
    top.insert(db.DCellInstArray(right.cell_index(), db.DTrans(db.DTrans.M45, db.DVector(right_x + 2, 0))))

    # Net A: a bar across the gap over the A pad
    pads = {name: pad(layout, f"pad_{name}", PAD) for name in ("a", "b")}
    box(top, layout, TOP_METAL2, left_x, row_a[0], right_x, row_a[1])
    middle_a = (row_a[0] + row_a[1]) / 2
    top.insert(db.DCellInstArray(pads["a"].cell_index(), db.DTrans(db.DVector(settings["a_x"], middle_a))))
    text(top, layout, TEXT_TM2, "A", 0, middle_a)

    # Net B: a stub from the right spiral's LB over the B pad
    middle_b = (row_b[0] + row_b[1]) / 2
    b_x = right_x - settings["b_reach"]
    b_y = middle_b + settings["b_side"]
    box(top, layout, TOP_METAL2, right_x - settings["b_gap"], row_b[0], b_x - PAD / 2, row_b[1])
    if settings["b_side"]:
        box(top, layout, TOP_METAL2, right_x, middle_b, b_x - PAD / 2, b_y + PAD / 2)
    top.insert(db.DCellInstArray(pads["b"].cell_index(), db.DTrans(db.DVector(b_x, b_y))))
    if int(settings["text_b"]):
        text(top, layout, TEXT_TM2, "B", b_x, middle_b)

    # Net T: a stub from the left spiral's LB onto a pad or a MIM
    t_x = left_x + settings["t_reach"]
    if settings["t_device"] == "mim1":
        box(top, layout, TOP_METAL2, left_x, row_b[0], t_x - 1, row_b[1])
        box(top, layout, TOP_METAL1, t_x - 3, row_b[0], t_x + PAD / 2, row_b[1])
        cuts(top, layout, TOP_VIA2, t_x - 2, middle_b, 1, 8)
        box(top, layout, MIM, t_x - 1, row_b[0] + 1, t_x + 1, row_b[1] - 1)
        cuts(top, layout, VMIM, t_x, middle_b, 1, 8)
    else:
        box(top, layout, TOP_METAL2, left_x, row_b[0], t_x + PAD / 2, row_b[1])
    if settings["t_device"] == "mim":
        box(top, layout, MIM, t_x - PAD / 2 + 0.5, row_b[0] + 1, t_x + PAD / 2 - 0.5, row_b[1] - 1)
        box(top, layout, TOP_METAL1, t_x - PAD / 2, row_b[0] + 0.5, t_x + PAD / 2, row_b[1] - 0.5)
        cuts(top, layout, VMIM, t_x, middle_b, 2, 8)
        cuts(top, layout, TOP_VIA2, t_x, middle_b, 2, 8)
    elif settings["t_device"] == "pad":
        landing = pad(layout, "pad_t", PAD)
        top.insert(db.DCellInstArray(landing.cell_index(), db.DTrans(db.DVector(t_x, middle_b))))
    text(top, layout, TEXT_TM2, "T", left_x + 0.5, middle_b)

    # Port P: a TopMetal2 strip below the A bar, down to TopMetal1 and a
    # stack of TopVia1 at its far end
    if int(settings["port_p"]):
        low = row_a[0] - 10
        box(top, layout, TOP_METAL2, -12, low - 4, 12, low)
        box(top, layout, TOP_METAL1, 6, low - 4, 12, low)
        cuts(top, layout, TOP_VIA2, 9, low - 2, 2, 2)
        cuts(top, layout, TOP_VIA1, 9, low - 2, 2, 2)
        text(top, layout, TEXT_TM2, "P", -10, low - 2)

    layout.write(path)


def twice(path, first, second):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("twice")
    width, space = LOAD["width"], LOAD["space"]
    half = space / 2
    spiral = coil(layout, "coil", width, space)
    landing = pad(layout, "pad", PAD)

    # The coil's pins face down with their edges at y = -2
    for suffix, x, reach in (("1", -60.0, first), ("2", 60.0, second)):
        top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans(db.DVector(x, 0))))
        for net, x1, x2 in (("A", -half - width, -half), ("B", half, half + width)):
            middle = x + (x1 + x2) / 2
            box(top, layout, TOP_METAL2, x + x1, -2, x + x2, -2 - reach - PAD / 2)
            top.insert(db.DCellInstArray(landing.cell_index(), db.DTrans(db.DVector(middle, -2 - reach))))
            text(top, layout, TEXT_TM2, net + suffix, middle, -2 - reach - PAD / 2 + 0.5)
    layout.write(path)


def leads(path, geometry, extend):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leads")
    spiral = layout.create_cell("coil")
    boxes = []
    with open(geometry) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            values = [float(value) for value in words[1:]]
            points = [db.DPoint(values[index], values[index + 1]) for index in range(0, len(values), 2)]
            if words[0] == "marker":
                spiral.shapes(layout.layer(*MARKER)).insert(db.DPolygon(points))
            elif words[0] == "m7":
                spiral.shapes(layout.layer(*TOP_METAL2)).insert(db.DPolygon(points))
            elif words[0] == "lead":
                box(spiral, layout, TOP_METAL2, *values)
                boxes.append(values)
    for pin, (x1, y1, x2, _) in zip(("LA", "LB"), boxes):
        box(spiral, layout, PIN, x1, -1, x2, 1)
        text(spiral, layout, PIN_TEXT, pin, (x1 + x2) / 2, 0)
    top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans()))

    # A wire from each pin straight on to a pad centred extend below it
    landing = pad(layout, "pad", PAD)
    for net, (x1, y1, x2, _) in zip(("A", "B"), boxes):
        middle = (x1 + x2) / 2
        box(top, layout, TOP_METAL2, x1, y1, x2, y1 - extend - PAD / 2)
        top.insert(db.DCellInstArray(landing.cell_index(), db.DTrans(db.DVector(middle, y1 - extend))))
        text(top, layout, TEXT_TM2, net, middle, y1 - extend)
    layout.write(path)


def main(argv):
    if len(argv) >= 1 and argv[0] == "bars" and len(argv) == 5:
        length, width, distance, freq = (float(value) for value in argv[1:])
        first = ("m7", (0.0, 0.0), (length, 0.0), width)
        second = ("m7", (0.0, distance), (length, distance), width)
        print(f"bar_self {wiring_check.strip_inductance([first], freq):.8e}")

        # In series aiding and opposing: L = L1 + L2 +- 2 M
        aiding = wiring_check.series_inductance([(wiring_check.bar(first, "first"), 1),
                                                 (wiring_check.bar(second, "second"), 1)], freq)
        opposing = wiring_check.series_inductance([(wiring_check.bar(first, "first"), 1),
                                                   (wiring_check.bar(second, "second"), -1)], freq)
        print(f"bar_mutual {(aiding - opposing) / 4:.8e}")
        return 0
    if len(argv) >= 2 and argv[0] == "load":
        settings = dict(LOAD)
        for item in argv[2:]:
            key, _, value = item.partition("=")
            if key not in settings:
                print(f"wiring_cases: unknown setting {key}", file=sys.stderr)
                return 2
            settings[key] = value if isinstance(LOAD[key], str) else type(LOAD[key])(float(value))
        load(argv[1], settings)
        return 0
    if len(argv) == 4 and argv[0] == "twice":
        twice(argv[1], float(argv[2]), float(argv[3]))
        return 0
    if len(argv) == 4 and argv[0] == "lead":
        leads(argv[1], argv[2], float(argv[3]))
        return 0
    print("usage: wiring_cases.py bars LENGTH WIDTH DISTANCE FREQ | load OUT.gds [KEY=VALUE ...] "
          "| twice OUT.gds FIRST SECOND | lead OUT.gds GEOMETRY EXTEND", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
