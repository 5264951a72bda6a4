"""Latch-up rule LU.b and the wide-metal spacing rules, measured on a flattened layout."""

import math
import os
import sys
import traceback

import klayout.db as db

# GDS layer and datatype, SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT_UM = 20.0
CIRCLE_POINTS = 256
WORST_RESOLUTION_UM = 0.005
LOCATIONS_SHOWN = 5

# name, layer, wider than, parallel run above, space at least (um);
# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
WIDE_RULES = [("metal1_wide_space", "Metal1", 0.30, 1.0, 0.22),
              ("metal1_wide_10um_space", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES.append((f"metal{level}_wide_space", f"Metal{level}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"metal{level}_wide_10um_space", f"Metal{level}", 10.0, 10.0, 0.60))
WIDE_RULES.append(("topmetal2_wide_space", "TopMetal2", 5.0, 50.0, 5.0))

# a layout without these is not a transistor block, so neither rule can be trusted on it
REQUIRED_LAYERS = ("Activ", "Metal1")


class Undecided(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Undecided(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Undecided(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Undecided(f"no cell named {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) == 0:
            raise Undecided(f"no top cell in {path}")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops[:10])
            raise Undecided(f"{len(tops)} top cells in {path} ({names}), name one")
        top = tops[0]
    return layout, top


def flat_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
            regions[name].merge()
    return regions


def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def circle(radius):
    # vertices on the circle, so the zone is never larger than the true distance
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def within(ties, radius):
    if radius <= 0:
        return ties.dup()
    zone = ties.minkowski_sum(circle(radius))
    zone.merge()
    return zone


def check_lu_b(regions, chip, dbu):
    activ = regions["Activ"]
    # p-well, N+ active and substrate tie as the kit's DRC deck derives them (pwell,
    # nactiv, ptap); SG13G2 Layout Rules, section 7.2 (Latch-up Guidelines)
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(chip) - regions["PWell.block"] - regions["NWell"] - digisub_gap
    nplus = (activ - regions["pSD"] - regions["nSD.block"]) & pwell
    ties = (activ & regions["pSD"] & pwell).interacting(regions["Cont"])
    ties.merge()
    print(f"lu_b_nplus_area_um2 = {nplus.area() * dbu * dbu:.3f}")
    print(f"lu_b_ties = {ties.count()}")

    if nplus.is_empty():
        print("lu_b_violations = 0")
        print("lu_b_worst_um = none (no N+ active outside an n-well)")
        return 0
    if ties.is_empty():
        print("lu_b_violations = undecided")
        raise Undecided("N+ active outside an n-well but no contacted substrate tie")

    limit = round(LU_B_LIMIT_UM / dbu)
    outside = nplus - within(ties, limit)
    outside.merge()

    # worst distance by bisection on the tie zone
    if outside.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, int(math.hypot(chip.width(), chip.height())) + 1
    resolution = max(1, round(WORST_RESOLUTION_UM / dbu))
    while high - low > resolution:
        middle = (low + high) // 2
        if (nplus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    farthest = next((nplus - within(ties, low)).each()).bbox().center()
    print(f"lu_b_violations = {outside.count()}")
    print(f"lu_b_worst_um = {high * dbu:.2f}")
    print(f"lu_b_worst_at_um = ({farthest.x * dbu:.2f}, {farthest.y * dbu:.2f})")
    for polygon in list(outside.each())[:LOCATIONS_SHOWN]:
        print(f"  lu_b: N+ active beyond {LU_B_LIMIT_UM:g} um of a substrate tie, "
              f"{location(polygon.bbox(), dbu)}")
    return outside.count()


def check_wide_space(name, metal, wider_um, run_um, space_um, dbu):
    half = round(wider_um / dbu / 2)
    # the opening drops every part that is wider_um or narrower, as in the kit's deck
    wide = metal.sized(-half).sized(half) & metal
    space = round(space_um / dbu)
    run = round(run_um / dbu) + 1

    # search to twice the limit so that the closest neighbour is reported on a pass
    pairs = metal.separation_check(wide, 2 * space, False, db.Metrics.Euclidian, None, run)
    worst = min((pair.distance() for pair in pairs.each()), default=None)
    failing = [pair for pair in pairs.each() if pair.distance() < space]
    markers = db.Region()
    for pair in failing:
        markers.insert(pair.polygon(1))
    markers.merge()

    print(f"{name}_violations = {markers.count()}")
    if worst is None:
        print(f"{name}_worst_um = none (no wide line within {2 * space_um:g} um)")
    else:
        print(f"{name}_worst_um = {worst * dbu:.3f}")
    for polygon in list(markers.each())[:LOCATIONS_SHOWN]:
        print(f"  {name}: space below {space_um:g} um beside a line wider than "
              f"{wider_um:g} um, {location(polygon.bbox(), dbu)}")
    return markers.count()


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: layout_rules.py GDS [TOPCELL] (exit 0 met, 1 violated, 2 undecided)",
              file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layout, top = load(path, top_name)
        dbu = layout.dbu
        regions = flat_regions(layout, top)
        chip = top.bbox()
        print(f"cell = {top.name}")
        if chip.empty():
            raise Undecided(f"cell {top.name} is empty")
        missing = [name for name in REQUIRED_LAYERS if regions[name].is_empty()]
        if missing:
            raise Undecided(f"cell {top.name} has no {' and no '.join(missing)}")

        violations = check_lu_b(regions, chip, dbu)
        for name, layer, wider_um, run_um, space_um in WIDE_RULES:
            metal = regions[layer]
            if layer == "TopMetal2":
                # the kit's deck exempts inductors from TM2.bR
                metal = metal - regions["IND"]
            violations += check_wide_space(name, metal, wider_um, run_um, space_um, dbu)
    except Undecided as reason:
        print(f"layout_rules: undecided: {reason}", file=sys.stderr)
        print("layout_rules = undecided")
        return 2
    except Exception:
        # a crash is undecided, never a violation count of its own
        traceback.print_exc()
        print("layout_rules = undecided")
        return 2

    print(f"layout_rules = {'violated' if violations else 'met'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
