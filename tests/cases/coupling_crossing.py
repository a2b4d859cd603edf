# ==========================================================================
# coupling_crossing.py   Crossing leads of two spirals for coupling.test
# ==========================================================================
# Two stand-in spirals, each a turn and two leads. The first's LB lead runs
# along x, the second's lead or turn across it. Prints whether
# coupling_check.crossing refuses the pair for the case named.

import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "characterise"))
import coupling_check  # noqa: E402
from spiral_peec import Piece  # noqa: E402


def bar(name, x1, y1, x2, y2):
    """A TopMetal2 piece along x or y from its box."""
    if x2 - x1 >= y2 - y1:
        return Piece("m7", (x1, y1), (x2, y1), (x1, y2), (x2, y2), name), None
    return Piece("m7", (x1, y1), (x1, y2), (x2, y1), (x2, y2), name), None


def spiral(nets, pieces):
    return SimpleNamespace(nets=nets, chain=pieces)


first = spiral({"LA": "IN", "LB": "THROUGH"},
               [bar("turn.0", 0, 100, 50, 110), bar("LA", 0, 0, 10, 100), bar("LB", 20, 20, 80, 30)])
cases = {
    # The second's LA on THROUGH crosses the first's LB on THROUGH: a hub node
    "shared": spiral({"LA": "THROUGH", "LB": "COUPLED"},
                     [bar("turn.0", 200, 0, 250, 10), bar("LA", 60, 10, 70, 60), bar("LB", 90, 0, 100, 60)]),
    # The same lead on COUPLED, a net the first does not join
    "other": spiral({"LA": "COUPLED", "LB": "OUT"},
                    [bar("turn.0", 200, 0, 250, 10), bar("LA", 60, 10, 70, 60), bar("LB", 90, 0, 100, 60)]),
    # The shared lead of the second crosses the first's turn
    "turn": spiral({"LA": "THROUGH", "LB": "COUPLED"},
                   [bar("turn.0", 200, 0, 250, 10), bar("LA", 20, 90, 30, 140), bar("LB", 90, 0, 100, 60)]),
}
print("refused" if coupling_check.crossing(first, cases[sys.argv[1]]) else "allowed")
