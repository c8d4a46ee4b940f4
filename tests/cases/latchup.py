import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, write_all

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


def tie(drawing, left, bottom, size=1.0):
    drawing.box(ACTIV, left, bottom, left + size, bottom + size)
    drawing.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)


def nplus(drawing, left, bottom, width=2.0, height=1.0):
    drawing.box(ACTIV, left, bottom, left + width, bottom + height)


# A tie at x 0..1 and an N+ area whose far edge lies at the given distance from it
def beside(far_edge):
    def draw():
        drawing = Drawing()
        tie(drawing, 0, 0)
        nplus(drawing, 1 + far_edge - 2.0, 0)
        return drawing
    return draw


def strip_past_reach():
    drawing = Drawing()
    tie(drawing, 0, 0)
    nplus(drawing, 5, 0, width=25.0)
    return drawing


# corner to corner, 14 um each way is 19.8 um and 14.5 um is 20.5 um
def diagonal(step):
    def draw():
        drawing = Drawing()
        tie(drawing, 0, 0)
        nplus(drawing, 0.5 + step, 0.5 + step, width=0.5, height=0.5)
        return drawing
    return draw


def nplus_in_nwell():
    drawing = beside(21.0)()
    drawing.box(NWELL, 18, -2, 24, 3)
    return drawing


def tie_in_nwell():
    drawing = beside(19.0)()
    drawing.box(NWELL, -2, -2, 3, 3)
    return drawing


def tie_in_pwell_block():
    drawing = beside(19.0)()
    drawing.box(PWELL_BLOCK, -2, -2, 3, 3)
    return drawing


# a tie ring 2 um wide with a 38 um opening, so the centre lies 19 um from its inner edge
def ring_tie():
    drawing = Drawing()
    for left, bottom, right, top in ((-21, -21, 21, -19), (-21, 19, 21, 21), (-21, -19, -19, 19), (19, -19, 21, 19)):
        drawing.box(ACTIV, left, bottom, right, top)
        drawing.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    nplus(drawing, -0.5, -0.5, width=1.0, height=1.0)
    return drawing


def no_tie():
    drawing = Drawing()
    nplus(drawing, 0, 0)
    return drawing


# name: (drawing, LU.b violations)
CASES = {
    "far_edge_19um": (beside(19.0), 0),
    "far_edge_21um": (beside(21.0), 1),
    "strip_past_reach": (strip_past_reach, 1),
    "diagonal_19p8um": (diagonal(14.0), 0),
    "diagonal_20p5um": (diagonal(14.5), 1),
    "nplus_in_nwell": (nplus_in_nwell, 0),
    "tie_in_nwell": (tie_in_nwell, 1),
    "tie_in_pwell_block": (tie_in_pwell_block, 1),
    "ring_tie": (ring_tie, 0),
    "no_tie": (no_tie, 1),
}

if __name__ == "__main__":
    write_all(CASES, sys.argv[1] if len(sys.argv) > 1 else ".")
