#!/usr/bin/env python3
# ==========================================================================
# spiral_peec.py   Partial-element solve of drawn TopMetal2 spirals
# ==========================================================================
# Run with KLayout's Python ($PYTHON_EXE), which has numpy. The shapes
# come from the Magic generator's own geometry (spiral::geometry of
# layout/spiral.tcl), written out by lib/incphase/spiral.tcl.
#
# Method
#   Every straight piece of metal is a quadrilateral with two parallel long
#   sides, cut at its ends by the mitre lines of the bends. It is split
#   across its width and its thickness into filaments, graded towards the
#   surfaces by cosine spacing, each running parallel to the long sides
#   between the two mitre lines. The filaments of one piece are in parallel
#   between its two end nodes, and the pieces are in series from LA to LB.
#   With Zf = R + jw Lp over the filaments and B the incidence of filaments
#   on pieces, the impedance between the pins is
#       Z = 1' (B' Zf^-1 B)^-1 1 + sum of the via resistances.
#   Partial inductances, mu0 = 4 pi 1e-7 H/m:
#     self of a bar of length l and section a x b (Grover; Ruehli):
#       Lp = mu0 l / (2 pi) (ln(2 l / (a + b)) + 1/2 + 0.2235 (a + b) / l)
#     two parallel filaments at distance D, the second from s to t along the
#     axis of the first, which runs from 0 to l1 (Grover):
#       Mp = mu0 / (4 pi) (F(t) - F(t - l1) - F(s) + F(s - l1)),
#       F(x) = x asinh(x / D) - sqrt(x^2 + D^2)
#     with D the geometric mean distance of the two sections where they lie
#     within three section sizes of each other
#     two filaments at an angle: the Neumann integral
#       Mp = mu0 / (4 pi) cos(angle) int int dl1 dl2 / r,
#     the inner integral in closed form, ln((|b| + b.u) / (|a| + a.u)) for
#     a and b from the point to the ends of the second and u its direction
#     (taken in the mirrored form where the point lies beyond the second's
#     far end, to avoid the cancellation), the outer by Gauss-Legendre on
#     intervals graded towards both ends
#     perpendicular filaments: none.
#   A piece that joins another at a right angle on the same metal is cut
#   with it on the diagonal of their common square. At a via array both
#   pieces end on the array's centre line, and the array adds
#   RTV2 / count in series.
#
# The substrate branch at each pin is extract/spiral_rule.py's, from the
# drawn metal of the pieces, so that the device rule writes the same one.

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "extract"))
from spiral_rule import SpiralError, coefficients, sidewall, substrate_branch  # noqa: E402

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# --------------------------------------------------------------------------
# Kit values
# --------------------------------------------------------------------------
# SG13G2 Process Specification rev. 1.2: sheet resistances RSTM2 and RSTM1
# and TC1RSTM2 and TC1RSTM1 (section 2.13), RTV2 (2.14), thicknesses and
# isolators (2.16), stacked over 0.4 um of field oxide.

METALS = {
    "m7": {"sheet": 0.011, "thick": 3.0, "base": 11.23, "tc1": 3800e-6, "kit": "tm2"},
    "m6": {"sheet": 0.018, "thick": 2.0, "base": 6.43, "tc1": 3700e-6, "kit": "tm1"},
}
VIA = {"ohm": 1.1, "size": 0.9, "space": 1.06, "enclosure": 0.5}

TOLERANCE = 1e-4  # um

GAUSS8 = np.polynomial.legendre.leggauss(8)
GRADED = [0.0, 0.002, 0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98, 0.998, 1.0]


class SolveError(Exception):
    pass


# --------------------------------------------------------------------------
# Shapes
# --------------------------------------------------------------------------
# Input lines, lengths in um:
#   spiral NAME TURNS W S D
#   m7|m6 x y x y ...        a strip polygon: one long side, then the other
#                            side back, each point paired with its mirror
#                            in the list
#   via6 x1 y1 x2 y2
#   lead m7|m6 x1 y1 x2 y2   the leads, LA first, each from its pin end
#   end

def read_shapes(text):
    spirals, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "spiral":
                if current is not None:
                    raise SolveError("spiral before the end of the last one")
                if len(words) != 6:
                    raise SolveError("spiral needs NAME TURNS W S D")
                current = {"name": words[1], "turns": int(words[2]), "w": float(words[3]),
                           "s": float(words[4]), "d": float(words[5]),
                           "strips": [], "vias": [], "leads": []}
            elif words[0] == "end":
                if current is None:
                    raise SolveError("end without a spiral")
                spirals.append(current)
                current = None
            elif current is None:
                raise SolveError(f"'{words[0]}' outside a spiral")
            elif words[0] in METALS:
                values = [float(value) for value in words[1:]]
                if len(values) < 8 or len(values) % 4:
                    raise SolveError("a strip polygon needs an even number of points, at least four")
                current["strips"].append((words[0], np.array(values).reshape(-1, 2)))
            elif words[0] == "via6":
                values = [float(value) for value in words[1:]]
                if len(values) != 4:
                    raise SolveError("via6 needs x1 y1 x2 y2")
                current["vias"].append(values)
            elif words[0] == "lead":
                values = [float(value) for value in words[2:]]
                if words[1] not in METALS or len(values) != 4:
                    raise SolveError("lead needs a metal and x1 y1 x2 y2")
                current["leads"].append((words[1], values))
            else:
                raise SolveError(f"unknown record '{words[0]}'")
        except ValueError:
            raise SolveError(f"line {number}: garbled number in '{line.strip()}'") from None
        except SolveError as error:
            raise SolveError(f"line {number}: {error}") from None
    if current is not None:
        raise SolveError("the last spiral has no end line")
    if not spirals:
        raise SolveError("no spiral in the shapes")
    return spirals


class Piece:
    """A quadrilateral of metal: side P from p0 to p1, side Q from q0 to q1."""

    def __init__(self, metal, p0, p1, q0, q1, name):
        self.metal = metal
        self.p = [np.array(p0, float), np.array(p1, float)]
        self.q = [np.array(q0, float), np.array(q1, float)]
        self.name = name
        self.links = [None, None]
        self.via = [0.0, 0.0]

    @property
    def axis(self):
        vector = self.p[1] - self.p[0]
        return vector / np.linalg.norm(vector)

    @property
    def width(self):
        axis = self.axis
        offset = self.q[0] - self.p[0]
        return abs(offset[0] * axis[1] - offset[1] * axis[0])

    def end_line(self, end):
        return self.p[end], self.q[end]

    def outline(self):
        return [self.p[0], self.p[1], self.q[1], self.q[0]]

    def contains(self, point):
        corners = self.outline()
        signs = []
        for index in range(4):
            a, b = corners[index], corners[(index + 1) % 4]
            signs.append((b[0] - a[0]) * (point[1] - a[1]) - (b[1] - a[1]) * (point[0] - a[0]))
        return all(sign >= -TOLERANCE for sign in signs) or all(sign <= TOLERANCE for sign in signs)


def strip_pieces(metal, points, name):
    count = len(points) // 2
    outer = points[:count]
    inner = points[count:][::-1]
    pieces = []
    for index in range(count - 1):
        p0, p1, q0, q1 = outer[index], outer[index + 1], inner[index], inner[index + 1]
        along_p, along_q = p1 - p0, q1 - q0
        if np.linalg.norm(along_p) < TOLERANCE and np.linalg.norm(along_q) < TOLERANCE:
            continue
        cross = along_p[0] * along_q[1] - along_p[1] * along_q[0]
        if abs(cross) > 1e-3 * np.linalg.norm(along_p) * np.linalg.norm(along_q) or np.dot(along_p, along_q) <= 0:
            raise SolveError(f"{name}: sides {index} of the strip are not parallel")
        pieces.append(Piece(metal, p0, p1, q0, q1, f"{name}.{index}"))
    return pieces


def same_point(a, b):
    return np.linalg.norm(a - b) < 1e-3


def on_segment(point, a, b):
    along = b - a
    length = np.linalg.norm(along)
    offset = point - a
    if abs(along[0] * offset[1] - along[1] * offset[0]) / length > 1e-3:
        return False
    position = np.dot(offset, along) / length
    return -1e-3 <= position <= length + 1e-3


def intersect(a0, a1, b0, b1):
    da, db = a1 - a0, b1 - b0
    denominator = da[0] * db[1] - da[1] * db[0]
    if abs(denominator) < 1e-12:
        raise SolveError("parallel lines have no corner")
    t = ((b0[0] - a0[0]) * db[1] - (b0[1] - a0[1]) * db[0]) / denominator
    return a0 + t * da


def link(first, first_end, second, second_end, via=0.0):
    for piece, end in ((first, first_end), (second, second_end)):
        if piece.links[end] is not None:
            raise SolveError(f"{piece.name} is joined twice at one end")
    first.links[first_end] = (second, second_end)
    second.links[second_end] = (first, first_end)
    first.via[first_end] = second.via[second_end] = via


def mitre(lead, lead_end, piece, piece_end):
    """Cuts two pieces that meet at a right angle on the diagonal of their common square."""
    inward = lead.axis if lead_end == 1 else -lead.axis
    onward = piece.axis if piece_end == 0 else -piece.axis
    lead_sides = [(lead.p[0], lead.p[1]), (lead.q[0], lead.q[1])]
    piece_sides = [(piece.p[0], piece.p[1]), (piece.q[0], piece.q[1])]

    # Outer corner: the lead's side away from where the piece goes, and the
    # piece's side further along the lead
    lead_outer = min(range(2), key=lambda side: np.dot(lead_sides[side][0], onward))
    piece_outer = max(range(2), key=lambda side: np.dot(piece_sides[side][0], inward))
    corners = {}
    for lead_side in range(2):
        piece_side = piece_outer if lead_side == lead_outer else 1 - piece_outer
        corners[lead_side] = intersect(*lead_sides[lead_side], *piece_sides[piece_side])
        if lead_side == 0:
            lead.p[lead_end] = corners[0]
        else:
            lead.q[lead_end] = corners[1]
        if piece_side == 0:
            piece.p[piece_end] = corners[lead_side]
        else:
            piece.q[piece_end] = corners[lead_side]


def trim(piece, end, centre):
    """Moves an end of a piece to the line through centre across its axis."""
    axis = piece.axis
    for side in (piece.p, piece.q):
        start = side[1 - end]
        side[end] = start + np.dot(centre - start, axis) * axis


def via_count(box):
    pitch = VIA["size"] + VIA["space"]
    counts = []
    for extent in (box[2] - box[0], box[3] - box[1]):
        counts.append(max(1, int((extent - 2 * VIA["enclosure"] + VIA["space"]) / pitch + 1e-9)))
    return counts[0] * counts[1]


def build_chain(spiral):
    """The pieces from the pin end of LA to the pin end of LB, each with its sense."""
    pieces = []
    for index, (metal, points) in enumerate(spiral["strips"]):
        pieces.extend(strip_pieces(metal, points, f"{metal}[{index}]"))
    leads = []
    for index, (metal, box) in enumerate(spiral["leads"]):
        x1, y1, x2, y2 = box
        lead = Piece(metal, (x1, y1), (x1, y2), (x2, y1), (x2, y2), ("LA", "LB")[index])
        leads.append(lead)
        pieces.append(lead)
    if len(leads) != 2:
        raise SolveError(f"spiral {spiral['name']} has {len(leads)} leads, not two")

    # Shared end lines
    for first_index, first in enumerate(pieces):
        for second in pieces[first_index + 1:]:
            if first.metal != second.metal:
                continue
            for first_end in (0, 1):
                for second_end in (0, 1):
                    a0, a1 = first.end_line(first_end)
                    b0, b1 = second.end_line(second_end)
                    if (same_point(a0, b0) and same_point(a1, b1)) or (same_point(a0, b1) and same_point(a1, b0)):
                        link(first, first_end, second, second_end)

    # Via arrays: both pieces end on the array's centre line
    for box in spiral["vias"]:
        centre = np.array([(box[0] + box[2]) / 2, (box[1] + box[3]) / 2])
        found = {}
        for piece in pieces:
            if piece.contains(centre):
                found.setdefault(piece.metal, []).append(piece)
        if sorted(found) != ["m6", "m7"] or any(len(group) != 1 for group in found.values()):
            raise SolveError(f"via array at {centre.tolist()} does not join one TopMetal1 and one TopMetal2 piece")
        ends = []
        for metal in ("m6", "m7"):
            piece = found[metal][0]
            end = min((0, 1), key=lambda end: abs(np.dot(centre - piece.p[end], piece.axis)))
            trim(piece, end, centre)
            ends.append((piece, end))
        link(*ends[0], *ends[1], via=VIA["ohm"] / via_count(box))

    # Right-angle joints on one metal: an end line lying on a side of another piece
    for lead in pieces:
        for lead_end in (0, 1):
            if lead.links[lead_end] is not None:
                continue
            a0, a1 = lead.end_line(lead_end)
            for piece in pieces:
                if piece is lead or piece.metal != lead.metal:
                    continue
                if not any(on_segment(a0, *side) and on_segment(a1, *side)
                           for side in ((piece.p[0], piece.p[1]), (piece.q[0], piece.q[1]))):
                    continue
                middle = (a0 + a1) / 2
                piece_end = min((0, 1), key=lambda end: abs(np.dot(middle - piece.p[end], piece.axis)))
                if piece.links[piece_end] is not None:
                    continue
                mitre(lead, lead_end, piece, piece_end)
                link(lead, lead_end, piece, piece_end)
                break

    # Walk from the pin end of LA
    start = leads[0]
    entry = 0 if start.p[0][1] < start.p[1][1] else 1
    if start.links[entry] is not None:
        raise SolveError("the pin end of LA is joined to other metal")
    chain, vias, seen = [], [], set()
    piece, end = start, entry
    while True:
        if id(piece) in seen:
            raise SolveError(f"the path from LA returns to {piece.name}")
        seen.add(id(piece))
        chain.append((piece, 1 if end == 0 else -1))
        out = 1 - end
        if piece.links[out] is None:
            break
        vias.append(piece.via[out])
        piece, end = piece.links[out]
    if piece is not leads[1]:
        raise SolveError(f"spiral {spiral['name']} is broken: the path from LA ends at {piece.name}, not at LB")
    if len(seen) != len(pieces):
        missing = [piece.name for piece in pieces if id(piece) not in seen]
        raise SolveError(f"spiral {spiral['name']}: pieces off the path from LA to LB: {', '.join(missing)}")
    return chain, sum(vias)


# --------------------------------------------------------------------------
# Filaments
# --------------------------------------------------------------------------

def cosine_cells(count):
    edges = 0.5 * (1 - np.cos(np.pi * np.arange(count + 1) / count))
    return edges[:-1], edges[1:]


def filaments(chain, across, through):
    """Arrays of the filaments: start and end (x, y, z), width, thickness, piece."""
    starts, ends, widths, heights, owners = [], [], [], [], []
    for index, (piece, sense) in enumerate(chain):
        metal = METALS[piece.metal]
        width = piece.width
        count = max(2, int(math.ceil(across * (1 + width / 3.0))))
        low, high = cosine_cells(count)
        bottom, top = cosine_cells(through[piece.metal])
        for f0, f1 in zip(low, high):
            fraction = (f0 + f1) / 2
            a = piece.p[0] + fraction * (piece.q[0] - piece.p[0])
            b = piece.p[1] + fraction * (piece.q[1] - piece.p[1])
            if sense < 0:
                a, b = b, a
            for z0, z1 in zip(bottom, top):
                z = metal["base"] + metal["thick"] * (z0 + z1) / 2
                starts.append((a[0], a[1], z))
                ends.append((b[0], b[1], z))
                widths.append((f1 - f0) * width)
                heights.append((z1 - z0) * metal["thick"])
                owners.append(index)
    return (np.array(starts), np.array(ends), np.array(widths), np.array(heights), np.array(owners))


def log_gmd(width1, height1, centre1, width2, height2, centre2):
    """ln of the geometric mean distance of pairs of rectangles (um), 3-point Gauss along each side."""
    nodes, weights = np.polynomial.legendre.leggauss(3)
    nodes, weights = nodes / 2, weights / 2
    grid_u, grid_v = np.meshgrid(nodes, nodes, indexing="ij")
    grid_w = np.outer(weights, weights).ravel()
    first = np.stack([centre1[:, 0, None] + width1[:, None] * grid_u.ravel(),
                      centre1[:, 1, None] + height1[:, None] * grid_v.ravel()], axis=2)
    second = np.stack([centre2[:, 0, None] + width2[:, None] * grid_u.ravel(),
                       centre2[:, 1, None] + height2[:, None] * grid_v.ravel()], axis=2)
    squared = ((first[:, :, None, :] - second[:, None, :, :]) ** 2).sum(axis=3)
    return 0.5 * np.einsum("i,nij,j->n", grid_w, np.log(squared), grid_w)


def grover_f(x, distance):
    return x * np.arcsinh(x / distance) - np.sqrt(x * x + distance * distance)


def partial_inductance(starts, ends, widths, heights, owners):
    """Partial inductance matrix of the filaments in H."""
    count = len(starts)
    vectors = ends - starts
    lengths = np.linalg.norm(vectors, axis=1)
    units = vectors / lengths[:, None]
    matrix = np.zeros((count, count))

    # Self
    section = widths + heights
    matrix[np.diag_indices(count)] = MU0 * lengths * 1e-6 / (2 * math.pi) * (
        np.log(2 * lengths / section) + 0.5 + 0.2235 * section / lengths)

    cosine = units @ units.T
    upper = np.triu(np.ones((count, count), bool), 1)

    # Parallel pairs
    rows, columns = np.nonzero(upper & (np.abs(cosine) > 1 - 1e-9))
    if len(rows):
        axis = units[rows]
        offset = starts[columns] - starts[rows]
        along = np.einsum("ij,ij->i", offset, axis)
        across = offset - along[:, None] * axis
        distance = np.linalg.norm(across, axis=1)
        sign = np.sign(cosine[rows, columns])
        far = np.einsum("ij,ij->i", ends[columns] - starts[rows], axis)
        begin, finish = np.minimum(along, far), np.maximum(along, far)

        # Geometric mean distance of near sections of one piece
        size = np.maximum(np.maximum(widths[rows], heights[rows]), np.maximum(widths[columns], heights[columns]))
        near = (owners[rows] == owners[columns]) & (distance < 3 * size)
        if np.any(near):
            index = np.nonzero(near)[0]
            r, c = rows[index], columns[index]
            normal = np.stack([-units[r, 1], units[r, 0]], axis=1)
            first = np.stack([np.einsum("ij,ij->i", starts[r, :2], normal), starts[r, 2]], axis=1)
            second = np.stack([np.einsum("ij,ij->i", starts[c, :2], normal), starts[c, 2]], axis=1)
            distance[index] = np.exp(log_gmd(widths[r], heights[r], first, widths[c], heights[c], second))
        # Filaments on one line, end to end, have a finite mutual that the
        # formula gives in the limit of a small D
        inline = distance < 1e-6
        if np.any(inline & (finish > 1e-3) & (begin < lengths[rows] - 1e-3)):
            raise SolveError("two filaments overlap")
        distance = np.where(inline, 1e-6, distance)
        length1 = lengths[rows]
        value = (grover_f(finish, distance) - grover_f(finish - length1, distance)
                 - grover_f(begin, distance) + grover_f(begin - length1, distance))
        matrix[rows, columns] = sign * MU0 / (4 * math.pi) * value * 1e-6

    # Pairs at an angle
    rows, columns = np.nonzero(upper & (np.abs(cosine) <= 1 - 1e-9) & (np.abs(cosine) > 1e-9))
    if len(rows):
        matrix[rows, columns] = inclined(starts, ends, units, lengths, rows, columns, cosine)

    return matrix + np.triu(matrix, 1).T


def quadrature(breaks):
    nodes, weights = GAUSS8
    points, factors = [], []
    for low, high in zip(breaks[:-1], breaks[1:]):
        points.append((high + low) / 2 + (high - low) / 2 * nodes)
        factors.append((high - low) / 2 * weights)
    return np.concatenate(points), np.concatenate(factors)


def inclined(starts, ends, units, lengths, rows, columns, cosine):
    """Neumann integrals of filament pairs at an angle (H); pairs whose ends
    come close get the graded intervals, the others one interval."""
    gap = np.minimum.reduce([np.linalg.norm(starts[rows] - starts[columns], axis=1),
                             np.linalg.norm(starts[rows] - ends[columns], axis=1),
                             np.linalg.norm(ends[rows] - starts[columns], axis=1),
                             np.linalg.norm(ends[rows] - ends[columns], axis=1)])
    close = gap < 0.5 * np.minimum(lengths[rows], lengths[columns])
    result = np.empty(len(rows))
    for mask, breaks in ((close, GRADED), (~close, [0.0, 0.5, 1.0])):
        points, factors = quadrature(breaks)
        index = np.nonzero(mask)[0]
        block = max(1, 1_000_000 // len(points))
        for first in range(0, len(index), block):
            part = index[first:first + block]
            r, c = rows[part], columns[part]
            probe = starts[r, None, :] + (points[None, :, None] * lengths[r, None, None]) * units[r, None, :]
            a = starts[c, None, :] - probe
            b = ends[c, None, :] - probe
            u = units[c, None, :]
            # int ds / r = ln((|b| + b.u) / (|a| + a.u)); where the probe
            # lies beyond the far end both terms cancel to nothing, and
            # the same value is ln((|a| - a.u) / (|b| - b.u))
            length_a, along_a = np.sqrt((a * a).sum(axis=2)), (a * u).sum(axis=2)
            length_b, along_b = np.sqrt((b * b).sum(axis=2)), (b * u).sum(axis=2)
            beyond = along_b <= 0
            integral = np.where(beyond,
                                np.log(np.where(beyond, length_a - along_a, 1.0) / np.where(beyond, length_b - along_b, 1.0)),
                                np.log(np.where(beyond, 1.0, length_b + along_b) / np.where(beyond, 1.0, length_a + along_a)))
            result[part] = MU0 / (4 * math.pi) * cosine[r, c] * lengths[r] * (integral @ factors) * 1e-6
    return result


# --------------------------------------------------------------------------
# Plane geometry of the capacitance between the pins
# --------------------------------------------------------------------------

def facing_sides(first, second):
    """Length over which two parallel pieces face each other, and the gap
    between their nearer sides (um); 0 for pieces that do not face."""
    axis = first.axis
    if abs(abs(np.dot(axis, second.axis)) - 1) > 1e-6:
        return 0.0, 0.0
    normal = np.array([-axis[1], axis[0]])
    spans = []
    for piece in (first, second):
        offsets = [np.dot(point, normal) for point in piece.outline()]
        spans.append((min(offsets), max(offsets)))
    gap = max(spans[1][0] - spans[0][1], spans[0][0] - spans[1][1])
    if gap <= TOLERANCE or gap > 3 * max(first.width, second.width):
        return 0.0, 0.0
    ranges = []
    for piece in (first, second):
        along = [np.dot(point, axis) for point in piece.outline()]
        ranges.append((min(along), max(along)))
    facing = min(ranges[0][1], ranges[1][1]) - max(ranges[0][0], ranges[1][0])
    return max(facing, 0.0), gap


def cross(a, b):
    return a[0] * b[1] - a[1] * b[0]


def polygon_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * abs(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))


def clip(subject, window):
    """Part of a convex polygon inside another convex polygon (Sutherland and Hodgman)."""
    if polygon_area(window) <= 0:
        return np.zeros((0, 2))
    orientation = np.sign(cross(window[1] - window[0], window[2] - window[1]))
    result = list(subject)
    for index in range(len(window)):
        a, b = window[index], window[(index + 1) % len(window)]

        def inside(point):
            return orientation * cross(b - a, point - a) >= -1e-9

        points, result = result, []
        for position, current in enumerate(points):
            previous = points[position - 1]
            if inside(current):
                if not inside(previous):
                    result.append(intersect(previous, current, a, b))
                result.append(current)
            elif inside(previous):
                result.append(intersect(previous, current, a, b))
        if not result:
            return np.zeros((0, 2))
    return np.array(result)


# --------------------------------------------------------------------------
# Solve
# --------------------------------------------------------------------------

def corner_factor(temp, rmetal, tc1):
    factor = rmetal * (1 + tc1 * (temp - 27.0))
    if factor <= 0:
        raise SolveError(f"resistivity factor {factor} at {temp} degC and rmetal {rmetal} is not positive")
    return factor


class Solve:
    """One spiral's filaments and partial inductances, solved at any corner and frequency."""

    def __init__(self, spiral, across=3.0, through=None):
        self.spiral = spiral
        self.chain, self.via_ohm = build_chain(spiral)
        through = through or {"m7": 6, "m6": 4}
        (self.starts, self.ends, self.widths, self.heights,
         self.owners) = filaments(self.chain, across, through)
        self.lengths = np.linalg.norm(self.ends - self.starts, axis=1)
        self.inductance = partial_inductance(self.starts, self.ends, self.widths, self.heights, self.owners)
        self.metal = np.array([self.chain[owner][0].metal for owner in self.owners])
        self.incidence = np.zeros((len(self.owners), len(self.chain)))
        self.incidence[np.arange(len(self.owners)), self.owners] = 1.0

    def impedance(self, freq, temp=27.0, rmetal=1.0):
        resistance = np.empty(len(self.owners))
        for name, metal in METALS.items():
            mask = self.metal == name
            rho = metal["sheet"] * metal["thick"] * corner_factor(temp, rmetal, metal["tc1"])
            resistance[mask] = rho * self.lengths[mask] / (self.widths[mask] * self.heights[mask])
        omega = 2 * math.pi * freq
        matrix = np.diag(resistance) + 1j * omega * self.inductance
        admittance = np.linalg.solve(matrix, self.incidence)
        pieces = self.incidence.T @ admittance
        drops = np.linalg.solve(pieces, np.ones(len(self.chain)))
        via = self.via_ohm * corner_factor(temp, rmetal, METALS["m7"]["tc1"])
        return complex(drops.sum()) + via

    def figures(self, freq, temp=27.0, rmetal=1.0):
        impedance = self.impedance(freq, temp, rmetal)
        omega = 2 * math.pi * freq
        return {"l_h": impedance.imag / omega, "r_ohm": impedance.real, "q": impedance.imag / impedance.real}

    def lead_um(self):
        """Length of the leads as drawn, from the pin end to the outer edge of the outer turn."""
        lowest = min(points[:, 1].min() for metal, points in self.spiral["strips"] if metal == "m7")
        pins = [min(box[1], box[3]) for _, box in self.spiral["leads"]]
        return lowest - sum(pins) / len(pins)

    def across(self, tech):
        """Capacitance between the pins from the spiral's own metal (F).

        As the device rule counts it: the facing sides of the two leads in
        full, the facing sides of neighbouring turns and TopMetal1 under
        TopMetal2 away from the vias at a quarter, the share of a capacitor
        to a point half way along the winding. Sidewall coupling is the
        kit's a / (separation + b) per length, overlap its area value.
        """
        pieces = [piece for piece, _ in self.chain]
        leads = (pieces[0], pieces[-1])
        total = 0.0
        for index, first in enumerate(pieces):
            for second in pieces[index + 1:]:
                if first.metal != second.metal:
                    continue
                facing, separation = facing_sides(first, second)
                if facing <= 0:
                    continue
                pair = tech["sidewall_tm2"] if first.metal == "m7" else tech["sidewall_tm1"]
                share = 1.0 if {id(first), id(second)} == {id(leads[0]), id(leads[1])} else 0.25
                total += share * sidewall(facing, separation, pair)
        cuts = [np.array([[box[0], box[1]], [box[2], box[1]], [box[2], box[3]], [box[0], box[3]]])
                for box in self.spiral["vias"]]
        for lower in pieces:
            if lower.metal != "m6":
                continue
            for upper in pieces:
                if upper.metal != "m7":
                    continue
                shared = clip(np.array(lower.outline()), np.array(upper.outline()))
                if len(shared) < 3:
                    continue
                area = polygon_area(shared) - sum(polygon_area(clip(shared, cut)) for cut in cuts
                                                  if len(clip(shared, cut)) >= 3)
                total += 0.25 * max(area, 0.0) * tech["overlap"]
        return total

    def substrate(self, tech):
        """Substrate branch at each pin from the drawn metal of the pieces."""
        area = {"tm1": 0.0, "tm2": 0.0}
        perimeter = {"tm1": 0.0, "tm2": 0.0}
        extent = 0.0
        for piece, _ in self.chain:
            corners = piece.outline()
            twice = 0.0
            for index in range(4):
                a, b = corners[index], corners[(index + 1) % 4]
                twice += a[0] * b[1] - a[1] * b[0]
            kit = METALS[piece.metal]["kit"]
            area[kit] += abs(twice) / 2
            perimeter[kit] += np.linalg.norm(piece.p[1] - piece.p[0]) + np.linalg.norm(piece.q[1] - piece.q[0])
            extent = max(extent, max(abs(point[0]) for point in corners))
        branch = substrate_branch(area, perimeter, extent, tech)
        branch["area_um2"] = area["tm1"] + area["tm2"]
        return branch


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------
# Reads shapes and prints one line a spiral, corner and frequency:
#   row NAME CORNER FREQ L_H R_OHM Q LEAD_UM COX_F RSI_OHM CSI_F AREA_UM2 CAB_F

def parse_corners(text):
    corners = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 3:
            raise SolveError(f"corner '{item}' is not NAME:TEMP:RMETAL")
        corners.append((parts[0], float(parts[1]), float(parts[2])))
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Partial-element solve of TopMetal2 spirals from their drawn shapes.")
    parser.add_argument("shapes", help="shapes file, - for standard input")
    parser.add_argument("--freq", default="60e9", help="frequencies in Hz, comma separated")
    parser.add_argument("--corners", default="tt:27:1", help="NAME:TEMP:RMETAL, comma separated")
    parser.add_argument("--across", type=float, default=3.0, help="filament density across the width")
    parser.add_argument("--through", type=int, default=6, help="filaments through TopMetal2 (TopMetal1 gets 2/3)")
    args = parser.parse_args(argv)
    try:
        if args.shapes == "-":
            text = sys.stdin.read()
        else:
            with open(args.shapes) as handle:
                text = handle.read()
        freqs = [float(value) for value in args.freq.split(",")]
        corners = parse_corners(args.corners)
        through = {"m7": args.through, "m6": max(2, int(round(args.through * 2 / 3)))}
        tech = coefficients(os.environ.get("PDK_ROOT", "/opt/pdk"))
        for spiral in read_shapes(text):
            solve = Solve(spiral, args.across, through)
            branch = solve.substrate(tech)
            lead = solve.lead_um()
            across = solve.across(tech)
            for name, temp, rmetal in corners:
                for freq in freqs:
                    figures = solve.figures(freq, temp, rmetal)
                    print(f"row {spiral['name']} {name} {freq:.6g} {figures['l_h']:.6e} {figures['r_ohm']:.6e} "
                          f"{figures['q']:.5g} {lead:.4f} {branch['cox_f']:.6e} {branch['rsi_ohm']:.6e} "
                          f"{branch['csi_f']:.6e} {branch['area_um2']:.4f} {across:.6e}", flush=True)
    except (OSError, ValueError, SolveError, SpiralError, np.linalg.LinAlgError) as error:
        print(f"spiral_peec: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
