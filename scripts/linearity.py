#!/usr/bin/env python3
"""Linearity record: the 1024-level sampling sequence on the model fitted at one corner and settling mode."""

import argparse
import json
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

import measure
import model_cards
from model_bench import MODES, ROOT, BenchError, localize, simulate

LEVELS = 1024
LOW, HIGH = 0.5, 1.7
LEAD_LEVEL = 1.1
EDGE_S = 10e-9
SEED = 1
LEVEL_TOLERANCE_V = 1e-6
CONFIG = "signoff/kadwakebuffer.toml"
INL_LINE = "best fit"

# Each level is tracked for as long as the mode allows the converter to settle, by the value of fast.
WINDOWS_S = {0: 2e-6, 1: 1e-6}


class RecordError(Exception):
    pass


# sequence

def sequence(count=LEVELS, low=LOW, high=HIGH, seed=SEED):
    """Evenly spaced levels in a shuffled order from a fixed seed."""
    return np.random.default_rng(seed).permutation(np.linspace(low, high, count))


def mode_name(fast):
    return f"{WINDOWS_S[fast] * 1e6:g}us"


def pwl_source(levels, window, edge=EDGE_S, lead=LEAD_LEVEL):
    """PWL source text, with the record's end as record_end, and the sample instants at the end of each window.

    A lead-in window at the lead level comes first. Each level then starts with an edge and is
    held to the start of the next edge, where it is sampled, so every sample instant is a
    breakpoint of the source and the simulator lands on it.
    """
    points = [(0.0, lead)]
    samples = []
    for index, level in enumerate(levels):
        start = (index + 1) * window
        points.append((start, points[-1][1]))
        points.append((start + edge, level))
        samples.append(start + window)
    points.append((samples[-1], levels[-1]))
    pairs = [f"{moment:.9g} {value:.9g}" for moment, value in points]
    lines = ["vlevels step 0 pwl("] + [f"+ {pair}" for pair in pairs] + ["+ )", f".csparam record_end={samples[-1]:.9g}"]
    return "\n".join(lines) + "\n", np.array(samples)


# measurement

def sample(time, signal, instants):
    """Signal at the given instants, which must lie inside the record."""
    time, signal, instants = (np.asarray(values, dtype=float) for values in (time, signal, instants))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise RecordError("the record's time does not increase")
    if instants.min() < time[0] or instants.max() > time[-1] * (1 + 1e-9):
        raise RecordError(f"the record ends at {time[-1]:.6g} s, before the last sample at {instants.max():.6g} s")
    return np.interp(instants, time, signal)


def check_levels(levels, sampled_vin, tolerance=LEVEL_TOLERANCE_V):
    """The input sampled at each instant must be the level of its window."""
    miss = np.max(np.abs(np.asarray(sampled_vin, dtype=float) - np.asarray(levels, dtype=float)))
    if miss > tolerance:
        raise RecordError(f"the sampled input is {miss * 1e3:.3g} mV from its level, so the instants are wrong")


def step_errors(levels, samples, dc_vin, dc_vout):
    """Sampled output less the model's own DC output at the same input level."""
    dc_vin, dc_vout = np.asarray(dc_vin, dtype=float), np.asarray(dc_vout, dtype=float)
    if dc_vin.size < 2 or np.any(np.diff(dc_vin) <= 0):
        raise RecordError("the DC sweep does not rise")
    levels = np.asarray(levels, dtype=float)
    if levels.min() < dc_vin[0] or levels.max() > dc_vin[-1]:
        raise RecordError("the levels run outside the DC sweep")
    return np.asarray(samples, dtype=float) - np.interp(levels, dc_vin, dc_vout)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def rounded(value):
    return float(f"{value:.6g}")


# runs

def fit_folder(corner, fast, runs, schematic=False):
    """Run the model bench at the corner and mode and return the folder that holds its fit.

    The runs go to a folder of their own, because signoff sim empties its output folder first and
    its default is the sign-off's own, which the datasheet reads afterwards.
    """
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"fast={fast}",
               "--out", str(Path(runs).resolve()), "-j", "1", *(["--schematic"] if schematic else [])]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    match = re.search(r"runs in (\S+)", output)
    if not match:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise RecordError(f"signoff sim gave no run folder (exit status {result.returncode}): {last[0]}")
    fits = sorted((ROOT / match.group(1) / "model").glob("*/fit.json"))
    if len(fits) != 1:
        last = output.strip().splitlines()[-3:]
        raise RecordError(f"the model bench left {len(fits)} fits at {corner} fast={fast}: {' '.join(last)}")
    return fits[0].parent


def signoff_fit(run, corner, fast):
    """The folder of the fit that a sign-off run's model bench made at the corner and mode."""
    try:
        folders = model_cards.fit_folders(run)
    except model_cards.CardError as error:
        raise RecordError(str(error)) from None
    folder = folders.get((corner, MODES[fast]))
    if folder is None:
        raise RecordError(f"{run} holds no fit at {corner} fast={fast}")
    return folder


def run(corner, fast, work, schematic=False, fits=None):
    if fits is None:
        fit_path = fit_folder(corner, fast, work / "fit", schematic) / "fit.json"
    else:
        fit_path = signoff_fit(fits, corner, fast) / "fit.json"
    fit = json.loads(fit_path.read_text())
    if fit.get("corner") != corner:
        raise RecordError(f"{fit_path} was fitted at {fit.get('corner')}, not {corner}")
    fitted_mode = fit.get("settings", {}).get("fast")
    if fitted_mode is None or float(fitted_mode) != fast:
        raise RecordError(f"{fit_path} was fitted at fast={fitted_mode}, not fast={fast}")
    model = (Path(fit["card"]), Path(fit["osdi"]))

    # The sequence runs under the start-up file that the model bench ran under, which loads the kit's models.
    if not fit.get("spice_init"):
        raise RecordError(f"{fit_path} names no start-up folder for ngspice")
    environment = dict(os.environ, SPICE_USERINIT_DIR=fit["spice_init"], PDK="ihp-sg13g2")

    # the model's own DC curve at this corner, from the same bench
    dc_vin, dc_vout = measure.read_inl(fit_path.parent / "model" / "inl.txt")

    levels = sequence()
    source, instants = pwl_source(levels, WINDOWS_S[fast])
    work.mkdir(parents=True, exist_ok=True)
    (work / "levels.spice").write_text(source)
    deck = localize((ROOT / "benches" / "linearity.sp").read_text(), fit["header"], fit["netlist"], model)
    started = clock.monotonic()
    (path,) = simulate(work, "linearity", deck, ["linearity.txt"], environment)
    sequence_seconds = clock.monotonic() - started

    time, vout, vin = measure.read_settle(path)
    check_levels(levels, sample(time, vin, instants))
    samples = sample(time, vout, instants)
    errors = step_errors(levels, samples, dc_vin, dc_vout)
    return {
        "sampled_inl_mv": rounded(measure.inl(levels, samples) * 1e3),
        "worst_step_error_mv": rounded(worst(errors) * 1e3),
        "model_dc_inl_mv": rounded(measure.inl(dc_vin, dc_vout) * 1e3),
        "sequence_seconds": round(sequence_seconds, 1),
        "model_settle_error_pct": rounded(fit["figures"]["settle_error_pct"]),
        "model_parameters": {name: rounded(value) for name, value in fit["parameters"].items()},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sampling sequence on the model fitted at one corner and mode.")
    parser.add_argument("corner")
    parser.add_argument("--fast", type=int, choices=sorted(WINDOWS_S), required=True,
                        help="settling mode, 0 for 2 us and 1 for 1 us, as FAST_EN")
    parser.add_argument("--schematic", action="store_true", help="fit the model to the schematic core, not the drawn one")
    parser.add_argument("--fits", help="take the model bench's fit from this sign-off run folder instead of fitting again")
    parser.add_argument("--out", help="record file (default build/linearity/CORNER_MODE.json, MODE 2us or 1us)")
    args = parser.parse_args(argv)
    if args.fits and args.schematic:
        parser.error("--fits takes the sign-off's own fit, so it can't be combined with --schematic")
    name = f"{args.corner}_{mode_name(args.fast)}"
    out = Path(args.out) if args.out else ROOT / "build" / "linearity" / f"{name}.json"

    record = {
        "corner": args.corner,
        "fast": args.fast,
        "command": " ".join(["scripts/linearity.py", *(argv if argv is not None else sys.argv[1:])]),
        "levels": LEVELS,
        "seed": SEED,
        "window_us": WINDOWS_S[args.fast] * 1e6,
        "fitted_to": "schematic" if args.schematic else "extracted",
        "fit": f"the model bench of {args.fits}" if args.fits else "the model bench, run for this record",
        "inl_line": INL_LINE,
        "step_error": "sampled output against the model's own DC output at the same level",
        "sampled_inl_mv": None,
        "worst_step_error_mv": None,
        "error": None,
    }
    started = clock.monotonic()
    status = 0
    try:
        record.update(run(args.corner, args.fast, out.parent / name, args.schematic, args.fits))
    except (RecordError, BenchError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        record["error"] = str(error)
        print(f"linearity {name}: {error}", file=sys.stderr)
        status = 1
    record["wall_seconds"] = round(clock.monotonic() - started, 1)

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    if status == 0:
        print(f"linearity {name}: sampled INL {record['sampled_inl_mv']:.4g} mV ({INL_LINE}), "
              f"worst step error {record['worst_step_error_mv']:.4g} mV, {record['wall_seconds']} s, {out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
