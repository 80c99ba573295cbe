#!/usr/bin/env python3
"""Measure the kit's rules LU.b and the wide-metal spacing on a GDS."""

import math
import sys

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)

TIE_REACH_UM = 20.0

# name, rule, layer, wider than (um), space (um), run above (um)
WIDE_RULES = [
    ("m1_wide_space", "M1.e", METAL1, 0.3, 0.22, 1.0),
    ("m1_wide10_space", "M1.f", METAL1, 10.0, 0.6, 10.0),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append((f"m{number}_wide_space", f"M{number}.e", layer, 0.39, 0.24, 1.0))
    WIDE_RULES.append((f"m{number}_wide10_space", f"M{number}.f", layer, 10.0, 0.6, 10.0))
WIDE_RULES.append(("tm2_wide_space", "TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0))

# violations listed per rule on stderr
SHOWN = 20


class CheckError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    tops = layout.top_cells()
    if top_name is None:
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path} must hold exactly one top cell, found {names}")
        return layout, tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {top_name}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return int(round(value / layout.dbu))


def disk(radius):
    # Vertices lie on the circle, so the polygon never reaches farther than the radius.
    steps = 256
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / steps)),
                 int(radius * math.sin(2 * math.pi * k / steps)))
        for k in range(steps)
    ])


def reach(ties, radius):
    # Each outline edge swept by a disk, built as a band around the edge plus a
    # disk on every vertex. This is far faster than Region.minkowski_sum on rings.
    outline = ties.edges()
    region = ties + outline.extended(0, 0, radius, radius, False)
    circle = disk(radius)
    for edge in outline.each():
        region.insert(circle.moved(edge.p1.x, edge.p1.y))
    return region.merged()


def beyond(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    return nplus - reach(ties, radius)


def latchup(layout, cell):
    # derivations as in the kit's deck
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    digisub = flat(layout, cell, DIGISUB)
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - flat(layout, cell, PWELL_BLOCK) - nwell - digisub_gap
    nactiv = activ - (psd + flat(layout, cell, NSD_BLOCK))
    nplus = nactiv & pwell
    ties = (activ & psd) & pwell

    # The kit's deck flags only N+ shapes with no part in reach of a tie.
    # We flag every part beyond 20 um, which is what the rule text asks.
    far = beyond(nplus, ties, um(layout, TIE_REACH_UM))
    far.merge()

    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
    else:
        # bisect on the reach down to 5 nm
        low = 0
        high = um(layout, TIE_REACH_UM)
        if not far.is_empty():
            box = (nplus + ties).bbox()
            high = int(1.01 * math.hypot(box.width(), box.height())) + 1
        while high - low > um(layout, 0.005):
            middle = (low + high) // 2
            if beyond(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = high * layout.dbu

    results = {
        "lu_b_ties": ties.count(),
        "lu_b_far_pieces": far.count(),
        "lu_b_far_area_um2": far.area() * layout.dbu ** 2,
        "lu_b_worst_um": worst,
    }
    places = [polygon.bbox() for polygon in far.each()]
    return results, places


def wide_space(layout, metal, wider_than, space, run, exclude=None):
    # Same form as the kit's deck: shrink and regrow keeps only the parts wider
    # than the limit, then the whole layer is checked against them over the run.
    half = um(layout, wider_than / 2)
    source = metal if exclude is None else metal - exclude
    wide = source.sized(-half).sized(half)

    # We run unshielded because a shielded check misses a notch between a wide
    # arm and another arm of the same polygon. A legal neighbour is too wide to
    # let anything behind it come within these limits, so no false flags follow.
    return metal.separation_check(wide, um(layout, space), shielded=False,
                                  min_projection=um(layout, run) + 1)


def wide_spacing(layout, cell):
    results = {}
    places = {}
    inductor = flat(layout, cell, INDUCTOR)
    for name, rule, layer, wider_than, space, run in WIDE_RULES:
        metal = flat(layout, cell, layer)

        # TM2.bR is not checked within inductors
        exclude = inductor if layer == TOPMETAL2 else None
        pairs = wide_space(layout, metal, wider_than, space, run, exclude)

        results[f"{name}_violations"] = pairs.count()
        places[rule] = [(pair.distance() * layout.dbu, pair.bbox()) for pair in pairs.each()]
    return results, places


def where(layout, box):
    dbu = layout.dbu
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
        for layer, name in ((ACTIV, "Activ"), (METAL1, "Metal1")):
            if flat(layout, cell, layer).is_empty():
                raise CheckError(f"cell {cell.name} has no {name} ({layer[0]}/{layer[1]})")
        latchup_results, far_places = latchup(layout, cell)
        spacing_results, space_places = wide_spacing(layout, cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    results = {**latchup_results, **spacing_results}
    for name, value in results.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")

    # locations of what fails
    for box in far_places[:SHOWN]:
        print(f"LU.b: N+ beyond {TIE_REACH_UM:g} um of a substrate tie at {where(layout, box)}",
              file=sys.stderr)
    for rule, found in space_places.items():
        for distance, box in found[:SHOWN]:
            print(f"{rule}: space {distance:.3f} um at {where(layout, box)}", file=sys.stderr)

    failed = results["lu_b_far_pieces"] > 0 or any(value > 0 for value in spacing_results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
