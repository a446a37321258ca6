#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check."""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# Rule, layer, width above which a line is wide, run above which it is judged, least space
SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            fail(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    if top.bbox().empty():
        fail(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def disk(radius, points=256):
    # Keep the vertices on the circle, so the disk drawn is never larger than the true one
    # and a distance can only come out longer, by under 2 nm at 20 um.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def center(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    # Keep the channels under GatPoly in the N+ area, as the kit's own deck does, because a
    # gate's far edge is then also held to the limit.
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    print(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties")
    print(f"lu_b_nplus_areas = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")

    if nplus.is_empty():
        print("lu_b_worst_distance = 0")
        return 0

    if ties.is_empty():
        x, y = center(nplus.bbox(), dbu)
        print(f"LU.b: no substrate tie for the N+ area at ({x:.3f}, {y:.3f})")
        print("lu_b_worst_distance = inf")
        print(f"lu_b_worst_x = {x:.3f}")
        print(f"lu_b_worst_y = {y:.3f}")
        return 1

    def uncovered(reach):
        return nplus - ties.minkowski_sum(disk(reach)).merged()

    # Bisect the reach at which the grown ties first cover every N+ area
    extent = nplus.bbox() + ties.bbox()
    low = 0
    high = round(math.hypot(extent.width(), extent.height())) + 1
    remaining = nplus
    while high - low > 2:
        middle = (low + high) // 2
        rest = uncovered(middle)
        if rest.is_empty():
            high = middle
        else:
            low, remaining = middle, rest

    worst = high * dbu
    x, y = center(next(remaining.each()).bbox(), dbu)
    passed = worst <= TIE_REACH
    verdict = "pass" if passed else "VIOLATION"
    print(f"LU.b: farthest N+ point {worst:.3f} um from a tie at ({x:.3f}, {y:.3f}), "
          f"limit {TIE_REACH} um: {verdict}")
    print(f"lu_b_worst_distance = {worst:.3f}")
    print(f"lu_b_worst_x = {x:.3f}")
    print(f"lu_b_worst_y = {y:.3f}")
    return 0 if passed else 1


def check_spacing(layout, top, rule, layer, width, run, limit):
    dbu = layout.dbu
    name = rule.lower().replace(".", "_")
    metal = region(layout, top, layer)
    half = round(width / 2 / dbu)
    reach = round(2 * limit / dbu)
    least_run = round(run / dbu) + 1

    # Select the wide parts by sizing down and up, which drops every part no wider than width
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide

    # Measure wide against wide, and wide against the rest, with the projection metric and a
    # least run. One separation of the whole layer against its wide parts misses two wide
    # lines facing each other, so the two checks are kept apart.
    pairs = db.EdgePairs()
    pairs += wide.space_check(reach, False, db.Metrics.Projection, None, least_run, None)
    pairs += wide.separation_check(narrow, reach, False, db.Metrics.Projection, None,
                                   least_run, None)

    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        found[key] = (pair.distance() * dbu, center(box, dbu))
    spaces = sorted(found.values())

    violations = [item for item in spaces if item[0] < limit - dbu / 2]
    print(f"{rule}: {wide.count()} wide parts of layer {layer[0]}/{layer[1]}, "
          f"{len(spaces)} judged spaces under {2 * limit:g} um")
    for space, (x, y) in violations:
        print(f"{rule}: VIOLATION space {space:.3f} um < {limit} um at ({x:.3f}, {y:.3f})")

    if spaces:
        space, (x, y) = spaces[0]
        print(f"{name}_space = {space:.3f}")
        print(f"{name}_x = {x:.3f}")
        print(f"{name}_y = {y:.3f}")
    else:
        print(f"{name}_space = inf")
    print(f"{name}_violations = {len(violations)}")
    return len(violations)


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: kit_rules.py GDS [TOP]")
    path = sys.argv[1]
    layout, top = load(path, sys.argv[2] if len(sys.argv) == 3 else None)
    print(f"reading {path}, top cell {top.name}, {top.dbbox()}")

    violations = check_latchup(layout, top)
    for rule in SPACING:
        violations += check_spacing(layout, top, *rule)

    print(f"violations = {violations}")
    if violations:
        print("kit rules: FAIL")
        sys.exit(1)
    print("kit rules: pass")


if __name__ == "__main__":
    main()
