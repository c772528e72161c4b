#!/usr/bin/env python3
"""LU.b of the drawn cell: the largest distance from N+ Activ outside a well to the nearest substrate tie."""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from layout.kit_layers import FlatCell, LayoutError, rule_values  # noqa: E402

CIRCLE_POINTS = 256


def wells_and_ties(flat):
    """N+ areas in the substrate and the substrate ties, as the kit's DRC deck derives them in its
    common derivations and uses them in 7.2 Latch-up, LU.b."""
    activ = flat.region("Activ.drawing")
    psd = flat.region("pSD.drawing")

    # substrate is the cell's extent less NWell, PWell:block and the edge of DigiSub
    digisub = flat.region("DigiSub.drawing")
    substrate = (flat.extent() - flat.region("PWell.block") - flat.region("NWell.drawing")
                 - (digisub - digisub.sized(-flat.units(0.001))))

    nplus = (activ - psd - flat.region("nSD.block")) & substrate

    # only p+ Activ that touches Cont is taken as a tie, because one without a contact ties
    # nothing (the kit's deck counts every p+ Activ in the substrate)
    ties = (activ & psd & substrate).interacting(flat.region("Cont.drawing"))
    return nplus, ties


def circle(radius):
    """Polygon inscribed in a circle, its corners rounded to the grid."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(nplus, ties, distance):
    if distance <= 0:
        return nplus.dup()
    grown = ties.minkowski_sum(circle(distance))
    grown.merge()
    return nplus - grown


def largest_distance(nplus, ties):
    """Largest distance in database units from any point of nplus to ties, and where it lies.

    Bisection to one unit on growing the ties by a 256-sided polygon. The figure is an upper
    bound that lies within 3 nm of the true distance at 20 um (1.5 nm from the polygon, 1 nm
    from the bisection and the rounding of its corners).
    """
    box = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, low).bbox().center()


def measure(gds, cell_name=None):
    """LU.b figures of one cell: (distance in um, place in um, limit in um, violated)."""
    flat = FlatCell(gds, cell_name)
    limit = flat.units(float(rule_values()["LU_b"]))
    nplus, ties = wells_and_ties(flat)
    if nplus.is_empty():
        raise LayoutError(f"{flat.name} has no N+ Activ outside NWell, so LU.b cannot be judged")
    if ties.is_empty():
        raise LayoutError(f"{flat.name} has no substrate tie (contacted pSD Activ outside NWell)")
    distance, place = largest_distance(nplus, ties)
    place = (flat.microns(place.x), flat.microns(place.y))
    return flat.microns(distance), place, flat.microns(limit), distance > limit


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: latchup.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        distance, (x, y), limit, violated = measure(*argv[1:])
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    verdict = "violates" if violated else "meets"
    print(f"farthest N+ point at ({x:.3f}, {y:.3f}) um {verdict} LU.b ({limit:g} um)")
    print(f"lu_b_distance = {distance:.3f}")
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
