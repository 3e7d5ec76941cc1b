"""Measures LU.b and the specification's wide-line spacing rule on a drawn
layout, and prints the worst figure of each with its place in um."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's layer map
ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
NAMES = {ACTIV: "Activ", PSD: "pSD", CONT: "Cont"}

TIE_REACH = 20.0
# (layer, a line wider than this, over a run longer than this, needs this space), all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(metal, width, run, space) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
               for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]
# spaces up to this much above the limit are measured, so the worst figure has a bound
WINDOW = 2.0
DISC_SIDES = 512


class CannotRun(Exception):
    pass


def read(path, name):
    if not Path(path).is_file():
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CannotRun(f"{path}: no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotRun(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec, required=False):
    index = layout.find_layer(*spec)
    shapes = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    if required and shapes.is_empty():
        raise CannotRun(f"layer {NAMES.get(spec, spec)} ({spec[0]}/{spec[1]}) is missing")
    return shapes.merged()


def disc(radius, dbu):
    points = [db.Point(round(radius * math.cos(2 * math.pi * n / DISC_SIDES) / dbu),
                       round(radius * math.sin(2 * math.pi * n / DISC_SIDES) / dbu)) for n in range(DISC_SIDES)]
    return db.Polygon(points)


def reach(ties, radius, dbu):
    """Every point within radius of a tie. Each edge is swept on its own, so a ring keeps its hole."""
    pen = disc(radius, dbu)
    swept = db.Region([pen.minkowski_sum(edge, False) for edge in ties.edges().each()])
    return (swept + ties).merged()


def lu_b(layout, cell):
    """(worst distance, its place, whether every N+ point lies within TIE_REACH of a tie)."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV, required=True)
    psd = region(layout, cell, PSD, required=True)
    cont = region(layout, cell, CONT, required=True)
    nwell = region(layout, cell, NWELL)
    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    if n_plus.is_empty():
        raise CannotRun("no N+ active outside NWell to measure")
    ties = ((activ & psd) - nwell).interacting(cont)
    if ties.is_empty():
        return math.inf, n_plus.bbox().center().to_dtype(dbu), False

    low, high = 0, math.ceil((n_plus.bbox() + ties.bbox()).to_dtype(dbu).perimeter() / 2 / dbu)
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle * dbu, dbu)).is_empty():
            high = middle
        else:
            low = middle
    farthest = n_plus - reach(ties, low * dbu, dbu)
    place = farthest.bbox().center().to_dtype(dbu) if not farthest.is_empty() else n_plus.bbox().center().to_dtype(dbu)
    # judged at the limit itself, not on the rounded figure
    held = (n_plus - reach(ties, TIE_REACH, dbu)).is_empty()
    return high * dbu, place, held


def wide_spacing(layout, cell):
    """[(margin, space, limit, metal, width, place)] for each rule that has a wide line near another."""
    dbu = layout.dbu
    if all(region(layout, cell, spec).is_empty() for spec in METALS.values()):
        raise CannotRun("no shapes on any of Metal1 to Metal5 or TopMetal2")
    found, absent = [], []
    for metal, width, run, space in WIDE_RULES:
        shapes = region(layout, cell, METALS[metal])
        if shapes.is_empty():
            absent.append(metal)
            continue
        half = round(width / 2 / dbu)
        wide = shapes.sized(-half).sized(half) & shapes
        if wide.is_empty():
            continue
        pairs = shapes.separation_check(wide, round((space + WINDOW) / dbu), whole_edges=False,
                                        metrics=db.Region.Projection, min_projection=round(run / dbu) + 1, shielded=False)
        for pair in pairs.each():
            gap = pair.distance() * dbu
            found.append((gap - space, gap, space, metal, width, pair.bbox().center().to_dtype(dbu)))
    return sorted(found, key=lambda item: item[0]), sorted(set(absent))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rule on a layout.",
                                     epilog="exit status: 0 when both rules hold, 1 when one fails, 2 when one cannot run")
    parser.add_argument("layout")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    status = 0
    try:
        layout, cell = read(arguments.layout, arguments.cell)
    except CannotRun as error:
        print(f"rules: cannot run: {error}")
        return 2

    try:
        worst, place, held = lu_b(layout, cell)
        if math.isinf(worst):
            print(f"LU.b: FAIL, no contacted substrate tie; N+ active around ({place.x:.3f}, {place.y:.3f})")
        else:
            verdict = "pass" if held else "FAIL"
            print(f"LU.b: {verdict}, worst N+ point {worst:.3f} um from a substrate tie (limit {TIE_REACH:g} um)"
                  f" at ({place.x:.3f}, {place.y:.3f})")
        status = max(status, 0 if held else 1)
    except CannotRun as error:
        print(f"LU.b: cannot run: {error}")
        status = 2

    try:
        found, absent = wide_spacing(layout, cell)
        if absent:
            print(f"wide-line spacing: no shapes on {', '.join(absent)}")
        if not found:
            print(f"wide-line spacing: pass, no wide line has a neighbour within {WINDOW:g} um above its limit")
        else:
            margin, gap, space, metal, width, place = found[0]
            verdict = "pass" if margin >= -1e-9 else "FAIL"
            failures = sum(1 for item in found if item[0] < -1e-9)
            print(f"wide-line spacing: {verdict}, worst margin {margin:+.3f} um: {gap:.3f} um beside a {metal} line"
                  f" wider than {width:g} um (limit {space:g} um) at ({place.x:.3f}, {place.y:.3f})"
                  + (f"; {failures} under the limit in all" if failures else ""))
            if failures:
                status = max(status, 1)
    except CannotRun as error:
        print(f"wide-line spacing: cannot run: {error}")
        status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
