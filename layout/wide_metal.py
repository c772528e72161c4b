#!/usr/bin/env python3
"""Wide-metal spacing of the drawn cell: the smallest margin of a space beside a wide line."""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from layout.kit_layers import FlatCell, LayoutError, rule_values  # noqa: E402

# layer, rule and its key in the kit's rule table, from the kit's DRC deck: 5.16 Metal1
# (M1.e, M1.f), 5.17 Metaln (Mn.e, Mn.f) and 5.25 TopMetal2 (TM2.bR)
RULES = [("Metal1.drawing", "M1.e", "M1_e"), ("Metal1.drawing", "M1.f", "M1_f")]
for number in range(2, 6):
    RULES += [(f"Metal{number}.drawing", f"M{number}.e", "Mn_e"),
              (f"Metal{number}.drawing", f"M{number}.f", "Mn_f")]
RULES.append(("TopMetal2.drawing", "TM2.bR", "TM2_bR"))

# spaces up to this far above a rule's value are measured; wider ones are not reported
WINDOW = 5.0


def projection(first, second):
    """Length of first projected onto second, in database units."""
    length = second.length()
    if length == 0:
        return 0.0
    ux, uy = second.dx() / length, second.dy() / length
    ends = [(point.x - second.p1.x) * ux + (point.y - second.p1.y) * uy for point in (first.p1, first.p2)]
    ends = [min(max(end, 0.0), length) for end in ends]
    return abs(ends[1] - ends[0])


def run_length(pair):
    return max(projection(pair.first, pair.second), projection(pair.second, pair.first))


def wide_part(flat, metal, layer, width):
    # as in the kit, TopMetal2 under IND does not count as a wide line
    if layer == "TopMetal2.drawing":
        metal = metal - flat.region("IND.drawing")
    half = flat.units(width / 2)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    return wide


def spacings(flat):
    """Every space beside a wide line within WINDOW of its rule, as (margin, record), in um.

    Edge pairs come from KLayout's separation check between the metal and its wide part (the
    metal opened by half the rule's width, so a line exactly at the width is not wide). The run
    is measured here rather than with the check's projection filter, because that filter drops
    a notch between a wide line and a narrow part of the same shape. Spaces and runs are
    exact to the database unit (1 nm) on Manhattan shapes.
    """
    values = rule_values()
    metals, found, wide_counts = {}, [], {}
    for layer, rule, key in RULES:
        if layer not in metals:
            metals[layer] = flat.region(layer)
        metal = metals[layer]
        if metal.is_empty():
            continue

        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        wide = wide_part(flat, metal, layer, width)
        wide_counts[rule] = wide.count()
        if wide.is_empty():
            continue

        required = flat.units(space)
        pairs = metal.separation_check(wide, flat.units(space + WINDOW), False, db.Region.Euclidian,
                                       None, None, None, True)
        for pair in pairs.each():
            length = run_length(pair)
            if length <= flat.units(run):
                continue
            centre = pair.bbox().center()
            found.append((flat.microns(pair.distance() - required), {
                "layer": layer.split(".")[0],
                "rule": rule,
                "space": flat.microns(pair.distance()),
                "required": space,
                "run": flat.microns(length),
                "place": (flat.microns(centre.x), flat.microns(centre.y)),
            }))
    present = [layer for layer, metal in metals.items() if not metal.is_empty()]
    if not present:
        raise LayoutError(f"{flat.name} has no metal on Metal1 to Metal5 or TopMetal2")
    return found, wide_counts


def measure(gds, cell_name=None):
    """Smallest margin in um and its record (None for both when no wide line has a near neighbour)."""
    flat = FlatCell(gds, cell_name)
    found, wide_counts = spacings(flat)
    if not found:
        return None, None, wide_counts
    margin, worst = min(found, key=lambda item: item[0])
    return margin, worst, wide_counts


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: wide_metal.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        margin, worst, wide_counts = measure(*argv[1:])
    except LayoutError as error:
        print(f"wide_metal: {error}", file=sys.stderr)
        return 2
    counts = ", ".join(f"{rule} {count}" for rule, count in wide_counts.items())
    print(f"wide lines by rule: {counts}")
    if worst is None:
        print(f"no space beside a wide line lies within {WINDOW:g} um of its rule")
        print(f"wide_metal_margin = {math.inf}")
        return 0
    x, y = worst["place"]
    print(f"worst: {worst['layer']} {worst['rule']}, {worst['space']:.3f} um against {worst['required']:g} um"
          f" over a {worst['run']:.3f} um run at ({x:.3f}, {y:.3f}) um")
    print(f"wide_metal_margin = {margin:.3f}")
    return 1 if margin < 0 else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
