#!/usr/bin/env python3
# ==========================================================================
# peec_bars.py   Filament solves of straight TopMetal2 bars and loops
# ==========================================================================
# Run with $PYTHON_EXE. Prints each figure in H on a line of its own.

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, os.pardir, "characterise"))
import spiral_peec  # noqa: E402

LOW = 1e6  # Hz; skin depth of TopMetal2 about 90 um


class Bars(spiral_peec.Solve):
    """Solve of pieces in series in the given order, without the walk from
    LA to LB, which only a drawn spiral with two leads can pass."""

    def __init__(self, chain, across, through):
        walk = spiral_peec.build_chain
        spiral_peec.build_chain = lambda pieces: (pieces, 0.0)
        try:
            super().__init__(chain, across, {"m7": through, "m6": through})
        finally:
            spiral_peec.build_chain = walk

    def inductance_h(self):
        return self.figures(LOW)["l_h"]


def bar(x0, y0, x1, y1, width, name):
    """A TopMetal2 bar on the centre line from (x0, y0) to (x1, y1)."""
    dx, dy = x1 - x0, y1 - y0
    length = (dx * dx + dy * dy) ** 0.5
    nx, ny = -dy / length * width / 2, dx / length * width / 2
    return spiral_peec.Piece("m7", (x0 - nx, y0 - ny), (x1 - nx, y1 - ny),
                             (x0 + nx, y0 + ny), (x1 + nx, y1 + ny), name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--length", type=float, default=100.0)
    parser.add_argument("--width", type=float, default=9.0)
    parser.add_argument("--distance", type=float, default=30.0)
    parser.add_argument("--side", type=float, default=100.0)
    parser.add_argument("--across", type=float, default=6.0)
    parser.add_argument("--through", type=int, default=12)
    args = parser.parse_args()
    length, width, distance, side = args.length, args.width, args.distance, args.side

    # One bar
    single = Bars([(bar(0, 0, length, 0, width, "A"), 1)], args.across, args.through)
    print(f"bar_self {single.inductance_h():.8e}")

    # Two bars side by side, in series aiding and opposing: Z = L1 + L2 +- 2 M
    first = lambda: bar(0, 0, length, 0, width, "A")
    second = lambda: bar(0, distance, length, distance, width, "B")
    aiding = Bars([(first(), 1), (second(), 1)], args.across, args.through).inductance_h()
    opposing = Bars([(first(), 1), (second(), -1)], args.across, args.through).inductance_h()
    print(f"bar_mutual {(aiding - opposing) / 4:.8e}")

    # Square loop, counter-clockwise
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    sides = [(bar(*corners[index], *corners[index + 1], width, f"S{index}"), 1) for index in range(4)]
    print(f"square_loop {Bars(sides, args.across, args.through).inductance_h():.8e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
