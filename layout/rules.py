#!/usr/bin/env python3
# ==============================================================================
# rules.py  Substrate tie distance and wide-metal spacing on a GDS
# ==============================================================================
"""Usage: rules.py LAYOUT.gds [CELL]

Prints every violation and a one-line summary, and exits 1 on a violation and
2 when the layout cannot be read."""

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers, GDS numbers from the layer properties of the kit's KLayout technology
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "cont":      (6, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules of the SG13G2 layout rules (latch-up, metal and top metal sections)
# ------------------------------------------------------------------------------

TIE_DISTANCE = 20.0      # LU.b, um

# name, layer, line wider than (um), parallel run above (um), least space (um)
SPACING = [
    ("M1.e",   "metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "topmetal2", 5.0,   50.0, 5.0),
]

# polygon standing in for a circle; its vertices lie on the radius, so a
# distance along any direction is under-read by at most 1.5 nm at 20 um
CIRCLE_POINTS = 256


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if cell_name:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b: every part of an N+ area outside NWell within 20 um of a substrate tie
# ------------------------------------------------------------------------------

def tie_distance(layout, cell):
    nwell = region(layout, cell, "nwell")
    activ = region(layout, cell, "activ") - nwell
    psd = region(layout, cell, "psd")
    nplus = activ - psd
    ties = (activ & psd).interacting(region(layout, cell, "cont"))

    radius = um(layout, TIE_DISTANCE)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, True))
    reach.merge()

    far = nplus - reach
    return [("LU.b", f"N+ at {box_text(layout, part.bbox())} lies over "
                     f"{TIE_DISTANCE:g} um from a substrate tie")
            for part in far.each()]


# ------------------------------------------------------------------------------
# Space beside wide lines over a parallel run
# ------------------------------------------------------------------------------

def wide_spacing(layout, cell):
    found = []
    for rule, name, width, run, space in SPACING:
        metal = region(layout, cell, name)
        half = um(layout, width / 2)
        wide = metal.sized(-half).sized(half)
        # Shielding is off: the wide copy coincides with its own line, and
        # with shielding on, two wide lines would hide each other.
        pairs = metal.separation_check(wide, um(layout, space), False, db.Region.Euclidian,
                                       None, um(layout, run) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted([str(pair.first), str(pair.second)]))
            if key in seen:
                continue
            seen.add(key)
            found.append((rule, f"{name} space {pair.distance() * layout.dbu:.3f} um "
                                f"under {space:g} um at {box_text(layout, pair.bbox())}"))
    return found


def box_text(layout, box):
    scaled = box.to_dtype(layout.dbu)
    return f"({scaled.left:.3f},{scaled.bottom:.3f};{scaled.right:.3f},{scaled.top:.3f})"


def check(layout, cell):
    return tie_distance(layout, cell) + wide_spacing(layout, cell)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    violations = check(layout, cell)
    for rule, text in violations:
        print(f"{rule:7s} {text}")
    counts = {rule: 0 for rule in ["LU.b"] + [row[0] for row in SPACING]}
    for rule, _ in violations:
        counts[rule] += 1
    listed = ", ".join(f"{rule} {count}" for rule, count in counts.items())
    verdict = "FAIL" if violations else "PASS"
    print(f"rules {verdict}: {cell.name}, {len(violations)} violations ({listed})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
