#!/usr/bin/env python3
"""Latch-up rule LU.b on every part of every N+ area: its distance to the nearest substrate tie."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

LIMIT_UM = 20.0
STEP_UM = 0.5
CIRCLE_POINTS = 256
PAIRS_PER_CHUNK = 1_000_000

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LatchupError(Exception):
    pass


def read_top(path, top):
    path = Path(path)
    if not path.is_file():
        raise LatchupError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"{path}: not a readable layout ({error})")
    cell = layout.cell(top)
    if cell is None:
        raise LatchupError(f"{path}: no cell {top}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def derive(layout, cell):
    """N+ areas in the p-substrate and the contacted P+ ties, as the kit's DRC deck derives them."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    outside_pwell = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    # ThickGateOx is not subtracted: hv devices are ordinary Activ under it
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK) - outside_pwell).merged()
    ties = (activ & psd) - outside_pwell
    ties = ties.interacting(flat(layout, cell, CONT)).merged()
    return nplus, ties


def reach(ties, radius):
    """Everything within radius of a tie, drawn slightly inside the true circle."""
    # Vertices sit one grid step inside the radius, so rounding to the grid never moves one outside.
    inner = radius - 1
    circle = db.Polygon([
        db.Point(round(inner * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(inner * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


def sample(polygon, step):
    """Points on and inside a polygon, at most step apart, in database units."""
    points = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
        corners = [(p.x, p.y) for p in piece.each_point()]
        bottom = min(y for _, y in corners)
        top = max(y for _, y in corners)
        low = [x for x, y in corners if y == bottom]
        high = [x for x, y in corners if y == top]
        rows = max(1, math.ceil((top - bottom) / step))
        for fraction in np.linspace(0.0, 1.0, rows + 1):
            left = min(low) + fraction * (min(high) - min(low))
            right = max(low) + fraction * (max(high) - max(low))
            columns = max(1, math.ceil((right - left) / step))
            xs = np.linspace(left, right, columns + 1)
            points.append(np.column_stack([xs, np.full_like(xs, bottom + fraction * (top - bottom))]))
    return np.vstack(points)


def distances(points, starts, ends):
    """Distance from each point to the nearest of the segments."""
    nearest = np.empty(len(points))
    span = ends - starts
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-30)
    size = max(1, PAIRS_PER_CHUNK // len(starts))
    for first in range(0, len(points), size):
        chunk = points[first:first + size, None, :]
        along = np.clip(((chunk - starts) * span).sum(axis=2) / length2, 0.0, 1.0)
        gap = chunk - starts - along[:, :, None] * span
        nearest[first:first + size] = np.sqrt((gap ** 2).sum(axis=2).min(axis=1))
    return nearest


def measure(path, top, limit_um=LIMIT_UM):
    """Worst distance in um and the violating N+ areas as (x, y, worst) in um."""
    layout, cell = read_top(path, top)
    dbu = layout.dbu
    nplus, ties = derive(layout, cell)
    if nplus.is_empty():
        raise LatchupError(f"{path}: no N+ area outside an N-well in {top}")
    if ties.is_empty():
        raise LatchupError(f"{path}: no contacted P+ substrate tie in {top}")

    beyond = nplus - reach(ties, round(limit_um / dbu))
    edges = list(ties.edges().each())
    starts = np.array([(e.p1.x, e.p1.y) for e in edges], dtype=float)
    ends = np.array([(e.p2.x, e.p2.y) for e in edges], dtype=float)

    # The grid can read the worst figure up to 0.35 um low, and the verdict comes from the region
    # test alone. Corners of what lies beyond the reach join the samples, so a violation never
    # reads under the limit.
    worst = 0.0
    violations = []
    for area in nplus.each():
        points = [sample(area, STEP_UM / dbu)]
        outside = beyond & db.Region(area)
        points += [np.array([(p.x, p.y) for p in piece.each_point_hull()], dtype=float)
                   for piece in outside.each()]
        area_worst = distances(np.vstack(points), starts, ends).max() * dbu
        worst = max(worst, area_worst)
        if not outside.is_empty():
            centre = area.bbox().center()
            violations.append((centre.x * dbu, centre.y * dbu, area_worst))
    return worst, violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("--top", default="core", help="top cell name")
    args = parser.parse_args()

    try:
        worst, violations = measure(args.gds, args.top)
    except LatchupError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2

    for x, y, area_worst in violations:
        print(f"N+ area centred at ({x:.2f}, {y:.2f}) um reaches {area_worst:.2f} um from a tie")
    print(f"latchup_worst_um = {worst:.2f}")
    print(f"latchup_violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
