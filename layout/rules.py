import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

Spacing = namedtuple("Spacing", "space width run")

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULE VALUES (um)
LU_B = 20.0  # LU.b, N+ Activ to a pSD-PWell tie
M1_E = Spacing(space=0.22, width=0.3, run=1.0)  # M1.e
M1_F = Spacing(space=0.6, width=10.0, run=10.0)  # M1.f
MN_E = Spacing(space=0.24, width=0.39, run=1.0)  # M2.e to M5.e
MN_F = Spacing(space=0.6, width=10.0, run=10.0)  # M2.f to M5.f
TM2_BR = Spacing(space=5.0, width=5.0, run=50.0)  # TM2.bR

# The tie reach is grown with an inscribed 256-gon, which falls short of a true circle by
# up to 2 nm (vertices are truncated toward the center). The check therefore errs on the
# strict side.
CIRCLE_POINTS = 256
DIGISUB_GAP = 0.001  # um, ring on the DigiSub edge that is not PWell
SHOWN = 3  # locations printed per rule

REQUIRED = ("Metal1",)
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, M1_E),
    ("M1.f", "Metal1", METAL1, M1_F),
    *[(f"M{number}.{suffix}", f"Metal{number}", layer, limits)
      for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for suffix, limits in (("e", MN_E), ("f", MN_F))],
    ("TM2.bR", "TopMetal2", TOPMETAL2, TM2_BR),
]


class Unmeasurable(Exception):
    pass


def load(path, name):
    if not Path(path).is_file():
        raise Unmeasurable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unmeasurable(f"{path}: cannot read as a layout ({error})")

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unmeasurable(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unmeasurable(f"{path}: {len(tops)} top cells, give --cell")
    return layout, tops[0]


def where(boxes, dbu):
    centers = sorted({(box.center().x, box.center().y) for box in boxes})
    return " ".join(f"({x * dbu:.3f}, {y * dbu:.3f})" for x, y in centers[:SHOWN])


def latchup(shapes, chip, dbu):
    """Return the parts of N+ Activ in PWell that lie farther than LU_B from every tie."""
    activ, psd, digisub = shapes(ACTIV), shapes(PSD), shapes(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(DIGISUB_GAP / dbu))
    pwell = chip - shapes(PWELL_BLOCK) - shapes(NWELL) - digisub_gap
    nplus = (activ - psd - shapes(NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    radius = LU_B / dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  int(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    return [polygon.bbox() for polygon in (nplus - ties.minkowski_sum(circle)).each_merged()]


def wide_spacing(metal, wide_from, limits, dbu):
    """Return the boxes of every gap narrower than limits.space between a metal edge and a
    facing edge of a line wider than limits.width, over a parallel run above limits.run."""
    half = round(limits.width / 2 / dbu)
    wide = wide_from.sized(-half).sized(half)

    # Projection metric crops each edge pair to the overlap, so its shorter edge is the run.
    pairs = metal.separation_check(wide, round(limits.space / dbu), False, db.Metrics.Projection)
    run = round(limits.run / dbu)
    return {pair.bbox() for pair in pairs.each()
            if min(pair.first.length(), pair.second.length()) > run}


def report(rule, layer, figure, boxes, dbu):
    status = "FAIL" if boxes else "PASS"
    line = f"{rule:<7} {layer:<10} {figure:<46} {status} {len(boxes):>4} {where(boxes, dbu)}"
    print(line.rstrip())
    return not boxes


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()

    try:
        layout, cell = load(args.gds, args.cell)
    except Unmeasurable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    def shapes(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    dbu = layout.dbu
    results = []

    def absent(rule, name, layer):
        print(f"{rule:<7} {name:<10} FAIL no {name} ({layer[0]}/{layer[1]}) in {cell.name}, "
              "a drawn core must contain it")
        results.append(None)

    # LATCH-UP
    if shapes(ACTIV).is_empty():
        absent("LU.b", "Activ", ACTIV)
    else:
        results.append(report("LU.b", "Activ", f"N+ Activ within {LU_B:g} um of a pSD-PWell tie",
                              latchup(shapes, db.Region(cell.bbox()), dbu), dbu))

    # WIDE-LINE SPACING
    for rule, name, layer, limits in WIDE_RULES:
        metal = shapes(layer)
        if metal.is_empty() and name in REQUIRED:
            absent(rule, name, layer)
            continue
        if metal.is_empty():
            print(f"{rule:<7} {name:<10} not drawn, nothing to measure")
            continue

        # TM2.bR does not count an inductor (IND) as a wide line.
        wide_from = metal - shapes(IND) if layer == TOPMETAL2 else metal
        figure = (f"{limits.space:g} um beside width > {limits.width:g} um, "
                  f"run > {limits.run:g} um")
        boxes = wide_spacing(metal, wide_from, limits, dbu)
        results.append(report(rule, name, figure, boxes, dbu))

    print(f"rules: {results.count(True)} passed, {len(results) - results.count(True)} failed")
    if None in results:
        return 2
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
