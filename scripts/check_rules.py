#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS, as in libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# LIMITS, from rule_decks/sg13g2_tech_default.json
LATCHUP_REACH = 20.0  # LU_b
CIRCLE_POINTS = 256

# rule, layer, line wider than, parallel run above, least space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22),
                ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                     (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

RULES = ["LU.b"] + [rule for rule, *_ in WIDE_SPACING]


class LayoutError(Exception):
    pass


def load(path, top):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})")
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell {top}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {top} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def places(region, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in region.merged().each()]


def latchup(layout, cell):
    """LU.b: every part of N+Activ in the substrate lies within 20 um of a pSD-PWell tie."""
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    # derivations of the kit deck (ihp-sg13g2.drc, common derivations)
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = chip - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    # The kit's LU.b only flags an N+ shape that misses the sized ties entirely, so a long
    # N+ strip with one end near a tie passes there. Here the uncovered part itself is flagged,
    # and the reach is an inscribed polygon, short of a true circle by under 2 nm.
    radius = LATCHUP_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ptap.minkowski_sum(circle).merged() if not ptap.is_empty() else db.Region()
    return places(nact_fet - reach, dbu)


def wide_spacing(layout, cell, layer, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, cell, METAL[layer])
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1)
    # a gap between two wide lines shows up once from each side, so count merged gaps
    return places(pairs.polygons(), dbu)


def check(path, top):
    layout, cell = load(path, top)
    found = {"LU.b": latchup(layout, cell)}
    for rule, layer, width, run, space in WIDE_SPACING:
        found[rule] = wide_spacing(layout, cell, layer, width, run, space)
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: check_rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        found = check(argv[1], argv[2])
    except LayoutError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    for rule in RULES:
        where = " ".join(f"({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"
                         for box in found[rule])
        print(f"{rule:7s} violations {len(found[rule])}" + (f" at {where}" if where else ""))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
