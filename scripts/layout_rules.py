#!/usr/bin/env python3
# Latch-up and wide-metal rules

# N+ is Activ outside pSD and outside NWell, and a substrate tie is Activ under pSD outside NWell
# that overlaps a Cont.
#
# Both rules are measured on the flattened, merged drawing layers of the top cell. An N+ area keeps
# its channel under GatPoly, as in the kit's deck, and an Activ area that straddles pSD or the well
# edge is measured on its N+ part alone. A tie counts in full wherever its Cont sits. Distances are
# Euclidean, taken on a 10 nm grid from a 128-sided polygon with its corners on the circle, so
# lub_max_um can read high by one step plus 0.03 %. A layout without N+ outside a well passes
# LU.b with lub_areas = 0, and N+ without any tie is an error.
#
# The wide part of a line is what survives shrinking and regrowing by half the width limit, so a
# line exactly at the limit is not wide. Only the outline of the wide part is measured against
# every metal edge, so the run is that of the wide part alone and a notch counts like a space.
# Touching markers are merged and counted as one violation. Neighbours are not shielded, and
# inductor areas are not exempt on TopMetal2. An empty metal layer counts 0, but the check fails
# when every metal layer is empty.

import argparse
import math
import sys

import klayout.db as db

# Drawing layers of the kit's layer table (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach of a substrate tie, um
LUB_REACH_UM = 20.0
LUB_STEP_UM = 0.01
CIRCLE_SIDES = 128

# Wide-metal spacing (width above, run above, minimum space), um
SPACING = {
    "m1": ("Metal1", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "m2": ("Metal2", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "m3": ("Metal3", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "m4": ("Metal4", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "m5": ("Metal5", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "tm2": ("TopMetal2", [(5.0, 50.0, 5.0)]),
}


class RuleError(Exception):
    pass


def log(message):
    print(f"layout_rules: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as exc:
        raise RuleError(f"cannot read {path}: {exc.strerror}") from exc
    if not head:
        raise RuleError(f"{path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise RuleError(f"cannot read {path} as a layout: {exc}") from exc

    if not layout.has_cell(top_name):
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleError(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, layout.cell(top_name)


def flat(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius)).merged()


def latchup(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError("no Activ in the layout, so LU.b cannot be measured")
    psd = flat(layout, cell, "pSD")
    nwell = flat(layout, cell, "NWell")
    cont = flat(layout, cell, "Cont")

    # Split the Activ outside the wells
    outside = activ - nwell
    nplus = (outside - psd).merged()
    ties = (outside & psd).merged().overlapping(cont)
    log(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    figure("lub_areas", nplus.count())
    if nplus.is_empty():
        log("LU.b: no N+ area outside NWell, nothing to measure")
        figure("lub_max_um", "0.00")
        figure("lub_violations", 0)
        return 0
    if ties.is_empty():
        figure("lub_violations", nplus.count())
        raise RuleError("N+ areas outside NWell but no substrate tie, so no LU.b distance exists")

    # Count the areas that leave the reach
    step = round(LUB_STEP_UM / dbu)
    limit = round(LUB_REACH_UM / dbu)
    far = nplus - reach(ties, limit)
    violations = nplus.overlapping(far).count()

    # Bisect the largest distance on the step grid
    def covered(k):
        return (nplus - reach(ties, k * step)).is_empty()

    low, high = -1, limit // step
    while not covered(high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    largest = high * step * dbu

    log(f"LU.b: farthest N+ point {largest:.2f} um from a tie, limit {LUB_REACH_UM:g} um")
    figure("lub_max_um", f"{largest:.2f}")
    figure("lub_violations", violations)
    return violations


def wide_spacing(metal, dbu, width_um, run_um, space_um):
    half = round(width_um / 2.0 / dbu)
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return db.Region()

    # Keep the outline of the wide part, not its cuts through the shape
    outline = wide.edges() & metal.edges()
    pairs = outline.separation_check(
        metal.edges(), round(space_um / dbu), False, db.Edges.Projection, None,
        round(run_um / dbu) + 1, None)
    return pairs.polygons()


def spacing(layout, cell):
    dbu = layout.dbu
    counts = {}
    present = 0
    for key, (name, rules) in SPACING.items():
        metal = flat(layout, cell, name)
        if metal.is_empty():
            log(f"spacing: {name} has no shapes")
            counts[key] = 0
            continue
        present += 1

        # Merge the markers of every width class on this layer
        markers = db.Region()
        for width_um, run_um, space_um in rules:
            found = wide_spacing(metal, dbu, width_um, run_um, space_um)
            log(f"spacing: {name} wider than {width_um:g} um over {run_um:g} um, "
                f"space {space_um:g} um: {found.merged().count()} markers")
            markers += found
        counts[key] = markers.merged().count()

    if present == 0:
        raise RuleError("no shapes on any metal layer, so spacing cannot be measured")
    for key, count in counts.items():
        figure(f"space_{key}_violations", count)
    total = sum(counts.values())
    figure("space_violations", total)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--check", action="store_true", help="exit 1 on any violation")
    args = parser.parse_args(argv)

    try:
        log(f"reading {args.gds}, top cell {args.top}")
        layout, cell = load(args.gds, args.top)
        latchup_violations = latchup(layout, cell)
        spacing_violations = spacing(layout, cell)
    except RuleError as exc:
        print(f"layout_rules: error: {exc}", file=sys.stderr, flush=True)
        return 2

    failed = latchup_violations + spacing_violations
    if args.check and failed:
        print(f"layout_rules: {args.top} fails with {latchup_violations} LU.b and "
              f"{spacing_violations} spacing violations", file=sys.stderr, flush=True)
        return 1
    log(f"{args.top}: {latchup_violations} LU.b and {spacing_violations} spacing violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
