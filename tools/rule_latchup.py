"""Measure latch-up rule LU.b of SG13G2 on a GDS: the largest distance from N+ active in the p-well to a ptap."""

import math
import sys

import klayout.db as db

from layout_rules import RuleError, arguments, check_mapping, kit_layers, read_top, shapes

LIMIT = 20.0
CIRCLE_POINTS = 512


def uncovered(nplus, ties, radius):
    # the polygon is inscribed in the circle, so the figure errs high, by under 1 nm at 20 um
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return nplus - ties.minkowski_sum(circle)


def measure(path, cell_name):
    kit = kit_layers()
    layout, top = read_top(path, cell_name)
    check_mapping(layout, top, kit)

    # derived layers as the kit defines them
    activ = shapes(layout, top, kit, "Activ.drawing")
    psd = shapes(layout, top, kit, "pSD.drawing")
    nsd_block = shapes(layout, top, kit, "nSD.block")
    nwell = shapes(layout, top, kit, "NWell.drawing")
    pwell_block = shapes(layout, top, kit, "PWell.block")
    if activ.is_empty():
        raise RuleError("Activ holds no shape")
    pwell = db.Region(top.bbox()) - nwell - pwell_block
    nplus = (activ - psd - nsd_block) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ Activ outside NWell)")
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell to measure")

    # bisect on the radius that covers every N+ point
    # every N+ point is measured here, whereas the kit's deck flags an N+ area only when no part of it is in reach
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    farthest = nplus.bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, farthest = middle, next(left.each()).bbox().center()
    return high * layout.dbu, high <= round(LIMIT / layout.dbu), farthest.to_dtype(layout.dbu)


def main():
    args = arguments(__doc__)
    try:
        distance, passed, place = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"LU.b: error: {error}", file=sys.stderr)
        return 2
    verdict = "pass" if passed else "VIOLATION"
    print(f"LU.b: N+ Activ to ptap at most {distance:.3f} um, limit {LIMIT:.1f} um, "
          f"farthest point at ({place.x:.3f}, {place.y:.3f}) um, {verdict}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
