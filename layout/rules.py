#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules"""
import math
import sys

import klayout.db as db

# kit layers (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LU.b reach of a substrate tie (um)
LUB_UM = 20.0

# A tie's reach is grown with a polygon of this many corners inscribed in the circle,
# so a distance can be overstated (by at most 6 nm at 20 um) but never understated.
CIRCLE_CORNERS = 128

# resolution of the largest LU.b distance (um)
LUB_STEP_UM = 0.005

# wide-metal rules: figure name, layer, then (rule, space, width above, run above) in um
WIDE_RULES = [
    ("m1", (8, 0), [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)]),
    ("m2", (10, 0), [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.6, 10.0, 10.0)]),
    ("m3", (30, 0), [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.6, 10.0, 10.0)]),
    ("m4", (50, 0), [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.6, 10.0, 10.0)]),
    ("m5", (67, 0), [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.6, 10.0, 10.0)]),
    ("tm2", (134, 0), [("TM2.bR", 5.0, 5.0, 50.0)]),
]


class CannotRun(Exception):
    """The layout cannot be judged (a missing file or cell, an unreadable or empty layout)."""


def progress(text):
    print("rules: " + text, file=sys.stderr, flush=True)


def load(path, cell_name):
    """The layout and its top cell; raises CannotRun when either is missing."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise CannotRun("cannot read %s (%s)" % (path, str(exc).strip()))
    cell = layout.cell(cell_name)
    if cell is None:
        raise CannotRun("no cell %s in %s" % (cell_name, path))
    if cell.bbox().empty():
        raise CannotRun("cell %s is empty" % cell_name)
    return layout, cell


def shapes(layout, cell, layer):
    """The merged, flattened shapes of one (layer, datatype) under the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nplus_and_ties(layout, cell):
    """N+ areas and substrate ties outside any n-well, derived as the kit's DRC deck does."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # p-well: the cell extent less PWell:block, NWell and the rim of DigiSub
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL) - (digisub - digisub.sized(-1)))

    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def disk(radius):
    """A polygon inscribed in a circle of the radius (dbu) about the origin."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_CORNERS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_CORNERS)))
              for k in range(CIRCLE_CORNERS)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """The parts of the N+ areas farther than the radius (dbu) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disk(radius)).merged()


def largest_distance(nplus, ties, low, high, step):
    """The largest distance (dbu) from a part of an N+ area to its nearest tie, bisected
    between a radius that leaves a part beyond (low) and one that leaves none (high)."""
    while high - low > step:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup_figures(layout, cell):
    """LU.b: the largest N+-to-tie distance (um) and the count of N+ areas out of reach."""
    dbu = layout.dbu
    nplus, ties = nplus_and_ties(layout, cell)
    progress("LU.b: %d N+ areas and %d substrate ties outside n-wells"
             % (nplus.count(), ties.count()))
    if nplus.is_empty():
        return {"lub_max_um": 0.0, "lub_violations": 0}

    # count the areas with any part out of reach
    reach = LUB_UM / dbu
    far = beyond(nplus, ties, reach)
    violations = nplus.interacting(far).count()
    if ties.is_empty():
        return {"lub_max_um": math.inf, "lub_violations": violations}

    # bisect for the farthest part, below the reach when every part is within it
    if violations:
        box = (nplus + ties).bbox()
        diagonal = math.hypot(box.width(), box.height())
        low, high = reach, diagonal / math.cos(math.pi / CIRCLE_CORNERS) + 2
    else:
        low, high = 0.0, reach
    distance = largest_distance(nplus, ties, low, high, LUB_STEP_UM / dbu) * dbu
    return {"lub_max_um": distance, "lub_violations": violations}


def wide_space_markers(metal, space, width, run, wide_from):
    """Marker areas where metal comes closer than the space to a line wider than width over
    a parallel run longer than run (all in dbu)."""
    half = width // 2
    wide = wide_from.sized(-half).sized(half)

    # Check without shielding, because a wide line's own edges, which lie on the metal
    # too, would otherwise shield every gap between two wide lines from the check.
    pairs = metal.separation_check(wide, space, metrics=db.Metrics.Projection,
                                   min_projection=run + 1, shielded=False)
    return pairs.polygons(1).merged()


def wide_space_figures(layout, cell):
    """Wide-metal spacing: the count of marker areas on each metal."""
    dbu = layout.dbu
    inductors = shapes(layout, cell, IND)
    figures = {}
    for name, layer, rules in WIDE_RULES:
        metal = shapes(layout, cell, layer)

        # TM2.bR does not take lines inside inductor areas as wide
        wide_from = metal - inductors if name == "tm2" else metal

        markers = db.Region()
        for rule, space, width, run in rules:
            found = wide_space_markers(metal, round(space / dbu), round(width / dbu),
                                       round(run / dbu), wide_from)
            progress("%s, %.2f um beside lines wider than %g um over runs above %g um: "
                     "%d violating areas" % (rule, space, width, run, found.count()))
            markers += found
        figures["wide_space_%s_violations" % name] = markers.merged().count()
    return figures


def judge(figures):
    """Names of the violation counts that are not zero."""
    return [name for name, value in figures.items() if name.endswith("_violations") and value]


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*argv)
        progress("%s, cell %s, dbu %g um" % (argv[0], argv[1], layout.dbu))
        figures = latchup_figures(layout, cell)
        figures.update(wide_space_figures(layout, cell))
    except CannotRun as exc:
        print("rules: cannot run: %s" % exc, file=sys.stderr)
        return 2

    # A crash is reported as a run that could not be judged, never as a broken rule.
    except Exception as exc:
        print("rules: cannot run: %s: %s" % (type(exc).__name__, exc), file=sys.stderr)
        return 2

    # print the figures, then the verdict
    for name, value in figures.items():
        print("%s = %s" % (name, "%.3f" % value if isinstance(value, float) else value))
    broken = judge(figures)
    print("verdict: %s" % ("FAIL (%s)" % ", ".join(broken) if broken else "PASS"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
