#!/usr/bin/env python3
"""Settling time and INL from the waveform files that ngspice wrdata writes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BAND_V = 0.24e-3
TAIL_FRACTION = 0.2
TAIL_MIN_S = 1e-6
INL_MIN_POINTS = 10


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Numeric columns of a wrdata file, allowing one leading line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # wr_vecnames puts the vector names on the first line
    try:
        float(lines[0][0])
    except ValueError:
        lines = lines[1:]

    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != count:
            raise MeasureError(f"{path}: row {number} has {len(fields)} columns, expected {count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: row {number} holds a non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    return np.array(rows).T


def read_settle(path):
    time, vout, time_vin, vin = read_columns(path, 4)
    tolerance = 1e-9 * max(abs(time[-1]), abs(time[0]), 1e-30)
    if not np.allclose(time, time_vin, rtol=1e-9, atol=tolerance):
        raise MeasureError(f"{path}: the time columns of vout and vin differ")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not increase")
    return time, vout, vin


def step_instant(time, vin, band=BAND_V):
    """Where vin first crosses the midpoint of its initial and final levels.

    A change of ten bands or less between the first and last vin sample counts as no step.
    """
    start, end = vin[0], vin[-1]
    if abs(end - start) <= 10 * band:
        raise MeasureError(f"vin has no step ({start:.6g} V to {end:.6g} V)")
    middle = 0.5 * (start + end)
    beyond = np.sign(end - start) * (vin - middle) >= 0
    index = int(np.argmax(beyond))
    before, after = vin[index - 1] - middle, vin[index] - middle
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def settling_time(time, vout, vin, band=BAND_V, tail_fraction=TAIL_FRACTION, tail_min=TAIL_MIN_S):
    """Last instant that vout is outside the band around its end value, counted from the vin step.

    The record after that instant must last at least tail_fraction of the record and at least
    tail_min, or the end value is not trusted as final.
    """
    time, vout, vin = (np.asarray(values, dtype=float) for values in (time, vout, vin))
    start = step_instant(time, vin, band)

    error = vout - vout[-1]
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        raise MeasureError("vout never leaves the band, so there is no response")

    # The last point outside is followed by one inside, because the end point has no error.
    last = outside[-1]
    limit = math.copysign(band, error[last])
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    if settled <= start:
        raise MeasureError("vout settles before the vin step, so there is no response to it")

    tail = time[-1] - settled
    if tail < tail_fraction * (time[-1] - time[0]) or tail < tail_min:
        raise MeasureError(f"only {tail * 1e6:.3g} us of record after settling, too short to trust the final value")
    return settled - start


def read_inl(path):
    vin, vout = read_columns(path, 2)
    if vin.size < INL_MIN_POINTS:
        raise MeasureError(f"{path}: {vin.size} points, at least {INL_MIN_POINTS} needed")
    return vin, vout


def inl_residual(vin, vout):
    """Residual of vout against its least-squares straight line, in volts, at each point."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size < INL_MIN_POINTS:
        raise MeasureError(f"{vin.size} points, at least {INL_MIN_POINTS} needed")
    if np.ptp(vin) <= 0:
        raise MeasureError("vin does not sweep")
    centre = vin - vin.mean()
    slope = np.dot(centre, vout - vout.mean()) / np.dot(centre, centre)
    return vout - vout.mean() - slope * centre


def inl(vin, vout):
    """Largest absolute residual of vout against its least-squares straight line, in volts."""
    return float(np.max(np.abs(inl_residual(vin, vout))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure settling time or INL from a wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle", help="settling time of v(vout) after the v(vin) step")
    settle.add_argument("file")
    settle.add_argument("--band", type=float, default=BAND_V, help="settling band in volts")
    linearity = commands.add_parser("inl", help="INL of v(vout) against the swept vin")
    linearity.add_argument("file")
    args = parser.parse_args(argv)

    try:
        if args.command == "settle":
            if not args.band > 0:
                raise MeasureError("the band must be positive")
            value = settling_time(*read_settle(args.file), band=args.band)
            print(f"settle_us = {value * 1e6:.6g}")
        else:
            value = inl(*read_inl(args.file))
            print(f"inl_mv = {value * 1e3:.6g}")
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
