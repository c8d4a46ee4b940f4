import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import Drawing, write_all

# rule, layer, line wider than, parallel run above, least space, narrow line width (um)
BANDS = [("M1.e", (8, 0), 0.3, 1.0, 0.22, 0.16),
         ("M1.f", (8, 0), 10.0, 10.0, 0.6, 0.16)]
for number, layer in zip(range(2, 6), ((10, 0), (30, 0), (50, 0), (67, 0))):
    BANDS += [(f"M{number}.e", layer, 0.39, 1.0, 0.24, 0.2),
              (f"M{number}.f", layer, 10.0, 10.0, 0.6, 0.2)]
BANDS.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0, 2.0))


# Line A ends at x = 0 and runs 1 um past both ends of line B, so the parallel run is B's length
def pair(layer, width, other, space, run):
    def draw():
        drawing = Drawing()
        drawing.box(layer, -width, -1.0, 0.0, run + 1.0)
        drawing.box(layer, space, 0.0, space + other, run)
        return drawing
    return draw


def end_to_end():
    drawing = Drawing()
    drawing.box((8, 0), 0.0, 0.0, 1.0, 5.0)
    drawing.box((8, 0), 0.0, 5.2, 1.0, 10.0)
    return drawing


# name: (drawing, violations of each rule; rules not named have none)
CASES = {"M1.e_end_to_end": (end_to_end, {})}
for rule, layer, width, run, space, narrow in BANDS:
    close = round(space - 0.01, 3)
    CASES.update({
        f"{rule}_space_at_rule": (pair(layer, 2 * width, narrow, space, 2 * run), {}),
        f"{rule}_space_below": (pair(layer, 2 * width, narrow, close, 2 * run), {rule: 1}),
        f"{rule}_both_at_width": (pair(layer, width, width, close, 2 * run), {}),
        f"{rule}_narrow_beside_wide": (pair(layer, width + 0.01, narrow, close, 2 * run), {rule: 1}),
        f"{rule}_run_at_threshold": (pair(layer, 2 * width, narrow, close, run), {}),
        f"{rule}_run_above": (pair(layer, 2 * width, narrow, close, run + 0.01), {rule: 1}),
    })

if __name__ == "__main__":
    write_all(CASES, sys.argv[1] if len(sys.argv) > 1 else ".")
