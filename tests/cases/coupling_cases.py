#!/usr/bin/env python3
# ==========================================================================
# coupling_cases.py   Layouts and reference solves for the coupling check
# ==========================================================================
# Run with $PYTHON_EXE.
#   coupling_cases.py loops RADIUS_A METAL_A RADIUS_B METAL_B SIDES WIDTH FREQ
#       prints m_h of two coaxial polygon loops (metal m7 or m6) from the
#       check's own mutual routine
#   coupling_cases.py bars LENGTH WIDTH DISTANCE FREQ
#       prints m_h of two parallel TopMetal2 bars DISTANCE apart
#   coupling_cases.py place OUT.gds [KEY=VALUE ...]
#       writes a cell "pair" with spiral cells drawn from the generator's
#       shapes and a labelled stub of wiring on every pin (keys in PLACE)

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "extract"))
import coupling_check  # noqa: E402
from spiral_peec import Piece  # noqa: E402
from spiral_rule import MARKER, PIN, PIN_TEXT, TOP_METAL1, TOP_METAL2, TOP_VIA2  # noqa: E402

LAYERS = {"m7": TOP_METAL2, "m6": TOP_METAL1}
TEXT   = {"m7": (134, 25), "m6": (126, 25)}
STUB   = 4.0

# Settings of the place case
#   spiral   TURNS,W,S,D of the spiral cell, in um
#   lead     um added to each lead at its pin end
#   stray    1 to draw a 5 um square of TopMetal2 inside the turn, off
#            the line through its centre that the device rule measures on
#   coil     CX,CY,ROTATION,MIRROR,LA,LB: the spiral's centre, its turn in
#            degrees, 1 to mirror it about its own vertical axis first,
#            and the nets of the stubs on its pins; "-" for no text, and
#            "X+Y" for two texts; may be repeated
#   turn     degrees by which the whole placement is turned
#   nest     1 to place the spirals in a cell "block" placed in "pair",
#            with the stubs and texts in "pair" as before
#   empty    1 for a cell of plain wiring, without spirals
PLACE = {"spiral": "1,6,2.1,40", "lead": "0", "stray": "0", "turn": "0", "nest": "0", "empty": "0"}
BLOCK = db.DTrans(db.DTrans.R90, db.DVector(7.0, 3.0))


def loop(radius, metal, sides, width, name):
    """A closed polygon of pieces on the centre line of radius, counter-clockwise."""
    chain = []
    for index in range(sides):
        angles = (2 * math.pi * index / sides, 2 * math.pi * (index + 1) / sides)
        ends = [(radius * math.cos(angle), radius * math.sin(angle)) for angle in angles]
        dx, dy = ends[1][0] - ends[0][0], ends[1][1] - ends[0][1]
        length = math.hypot(dx, dy)
        nx, ny = dy / length * width / 2, -dx / length * width / 2
        outer = [(x + nx, y + ny) for x, y in ends]
        inner = [(x - nx, y - ny) for x, y in ends]
        chain.append((Piece(metal, outer[0], outer[1], inner[0], inner[1], f"{name}{index}"), 1))
    return chain


def bar(y, length, width, name):
    return [(Piece("m7", (0.0, y - width / 2), (length, y - width / 2), (0.0, y + width / 2),
                   (length, y + width / 2), name), 1)]


def code(degrees):
    turn = float(degrees)
    if turn % 90:
        raise ValueError(f"turn {degrees} is not a multiple of 90 degrees")
    return int(turn // 90) % 4


def spiral_cell(layout, geometry, extra, stray):
    turns, w, s, d = geometry
    shapes = coupling_check.generator_shapes({"coil": (int(turns), w, s, d)})["coil"]
    cell = layout.create_cell("coil")
    cell.shapes(layout.layer(*MARKER)).insert(db.DPolygon([db.DPoint(*point) for point in shapes["marker"]]))
    for metal, points in shapes["strips"]:
        cell.shapes(layout.layer(*LAYERS[metal])).insert(db.DPolygon([db.DPoint(*point) for point in points]))
    for x1, y1, x2, y2 in shapes["vias"]:
        cell.shapes(layout.layer(*TOP_VIA2)).insert(db.DBox(x1, y1, x2, y2))
    feet = []
    for (metal, (x1, y1, x2, y2)), pin in zip(shapes["leads"], ("LA", "LB")):
        cell.shapes(layout.layer(*LAYERS[metal])).insert(db.DBox(x1, y1 - extra, x2, y2))
        cell.shapes(layout.layer(*PIN)).insert(db.DBox(x1, -1, x2, 1))
        cell.shapes(layout.layer(*PIN_TEXT)).insert(db.DText(pin, db.DTrans(db.DVector((x1 + x2) / 2, 0))))
        feet.append((metal, x1, y1 - extra, x2))
    if stray:
        middle = shapes["centre"]
        cell.shapes(layout.layer(*TOP_METAL2)).insert(db.DBox(-2.5, middle + 5, 2.5, middle + 10))
    return cell, feet, shapes["centre"]


def label(top, layout, metal, net, box, trans):
    names = [] if net == "-" else net.split("+")
    for index, name in enumerate(names, 1):
        y = box.bottom + box.height() * index / (len(names) + 1)
        point = trans * db.DPoint(box.center().x, y)
        top.shapes(layout.layer(*TEXT[metal])).insert(db.DText(name, db.DTrans(db.DVector(point.x, point.y))))


def place(path, settings, coils):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    whole = db.DTrans(code(settings["turn"]), False, 0, 0)

    if int(settings["empty"]):
        top.shapes(layout.layer(*TOP_METAL2)).insert(db.DBox(0, 0, 20, 4))
        top.shapes(layout.layer(*TEXT["m7"])).insert(db.DText("A", db.DTrans(db.DVector(10, 2))))
        layout.write(path)
        return

    geometry = [float(value) for value in settings["spiral"].split(",")]
    cell, feet, centre = spiral_cell(layout, geometry, float(settings["lead"]), int(settings["stray"]))
    holder, inside = top, db.DTrans()
    if int(settings["nest"]):
        holder = layout.create_cell("block")
        top.insert(db.DCellInstArray(holder.cell_index(), BLOCK))
        inside = BLOCK.inverted()
    for item in coils:
        cx, cy, rotation, mirror, la, lb = item.split(",")
        own = db.DTrans(code(rotation), False, 0, 0)
        if int(mirror):
            own = own * db.DTrans(db.DTrans.M90)
        middle = own * db.DPoint(0, centre)
        trans = whole * db.DTrans(db.DVector(float(cx) - middle.x, float(cy) - middle.y)) * own
        holder.insert(db.DCellInstArray(cell.cell_index(), inside * trans))
        for (metal, x1, y1, x2), net in zip(feet, (la, lb)):
            stub = db.DBox(x1, y1 - STUB, x2, y1)
            top.shapes(layout.layer(*LAYERS[metal])).insert(trans * stub)
            label(top, layout, metal, net, stub, trans)
    layout.write(path)


def main(argv):
    if len(argv) == 8 and argv[0] == "loops":
        radius_a, metal_a, radius_b, metal_b, sides, width, freq = argv[1:]
        first = loop(float(radius_a), metal_a, int(sides), float(width), "a")
        second = loop(float(radius_b), metal_b, int(sides), float(width), "b")
        print(f"m_h {coupling_check.mutual(first, second, float(freq)):.8e}")
        return 0
    if len(argv) == 5 and argv[0] == "bars":
        length, width, distance, freq = (float(value) for value in argv[1:])
        first, second = bar(0.0, length, width, "first"), bar(distance, length, width, "second")
        print(f"m_h {coupling_check.mutual(first, second, freq):.8e}")
        return 0
    if len(argv) >= 2 and argv[0] == "place":
        settings, coils = dict(PLACE), []
        for item in argv[2:]:
            key, _, value = item.partition("=")
            if key == "coil":
                coils.append(value)
            elif key in settings:
                settings[key] = value
            else:
                print(f"coupling_cases: unknown setting {key}", file=sys.stderr)
                return 2
        place(argv[1], settings, coils)
        return 0
    print("usage: coupling_cases.py loops RADIUS_A METAL_A RADIUS_B METAL_B SIDES WIDTH FREQ "
          "| bars LENGTH WIDTH DISTANCE FREQ | place OUT.gds [KEY=VALUE ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
