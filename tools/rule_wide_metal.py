"""Measure the SG13G2 wide-metal spacing rules on a GDS: the smallest space beside a wide line, per metal."""

import sys

import klayout.db as db

from layout_rules import RuleError, arguments, check_mapping, kit_layers, read_top, shapes

# layer, wider than, parallel run above, space (um)
RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


def spaces(metal, candidates, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half)

    # look out to twice the rule so that the smallest space is a figure, not just a flag
    pairs = metal.separation_check(wide, round(2 * space / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None)
    return sorted((pair.distance(), pair.bbox().center()) for pair in pairs.each())


def measure(path, cell_name):
    kit = kit_layers()
    layout, top = read_top(path, cell_name)
    check_mapping(layout, top, kit)
    dbu = layout.dbu

    # each layer shows its tier of least margin, and a tier with nothing in its window counts at the window's edge
    figures, violations = {}, []
    for layer in LAYERS:
        metal = shapes(layout, top, kit, f"{layer}.drawing")
        if metal.is_empty():
            continue
        candidates = metal
        # the kit leaves TopMetal2 under an inductor marker out of the wide lines
        if layer == "TopMetal2":
            candidates = metal - shapes(layout, top, kit, "IND.drawing")
        for name, width, run, space in RULES:
            if name != layer:
                continue
            limit = round(space / dbu)
            found = spaces(metal, candidates, width, run, space, dbu)
            for distance, place in found:
                if distance < limit:
                    violations.append((layer, distance * dbu, space, width, place.to_dtype(dbu)))
            smallest, above = (found[0][0], False) if found else (2 * limit, True)
            figure = (smallest - limit, smallest * dbu, space, above)
            if layer not in figures or figure < figures[layer]:
                figures[layer] = figure
    if not figures:
        raise RuleError("no shape on Metal1 to Metal5 or TopMetal2")
    return figures, violations, dbu


def main():
    args = arguments(__doc__)
    try:
        figures, violations, dbu = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"wide metal: error: {error}", file=sys.stderr)
        return 2

    # one figure line, then one line for each violation
    words = []
    for layer in LAYERS:
        if layer in figures:
            margin, smallest, space, above = figures[layer]
            words.append(f"{layer} {'>' if above else ''}{smallest:.3f}/{space:.3f}")
        else:
            words.append(f"{layer} empty")
    worst = min(figures, key=lambda layer: figures[layer])
    margin, smallest, space, above = figures[worst]
    words.append(f"worst margin {'>' if above else ''}{margin * dbu:+.3f} on {worst}")
    print("wide metal space/rule (um): " + ", ".join(words))
    for layer, distance, space, width, place in violations:
        print(f"violation: {layer} space {distance:.3f} um under {space:.2f} um beside a line wider than "
              f"{width:g} um at ({place.x:.3f}, {place.y:.3f})")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
