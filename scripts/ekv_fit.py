#!/usr/bin/env python3
"""EKV fit of the sg13_hv devices from ngspice sweeps, and the sizing relations built on it."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "kadwakebuffer.limits.toml"
FIT_FILE = ROOT / "sizing" / "ekv_fit.json"
SWEEP_DIR = ROOT / "build" / "size"
COMMAND = "python3 scripts/ekv_fit.py"

DEVICES = {"sg13_hv_nmos": (0.6, 1.0, 2.0, 4.0, 5.0), "sg13_hv_pmos": (0.5, 1.0, 2.0, 4.0)}
WIDTH_UM = 10.0
FINGERS = 2
VDS = 1.2
VGS_STOP = 2.5
VGS_STEP = 2e-3
IC_FIT = (0.05, 20.0)
IC_CHECK = (0.1, 10.0)
BOLTZMANN_EV = 8.617333262e-5
MAX_JOBS = 2
SIGNIFICANT_DIGITS = 4
# The fit's error figures are worst cases over a grid, which move in their third digit between
# machines, so they keep two.
ERROR_DIGITS = 2


# EKV relations

def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + 273.15)


def ekv_current(vgs, n, ispec, vth, ut):
    """Forward-saturated drain current with the source at the bulk."""
    x = (np.asarray(vgs, dtype=float) - vth) / (2 * n * ut)
    return ispec * np.logaddexp(0.0, x) ** 2


def gm_over_id(ic, n, ut):
    root = np.sqrt(np.asarray(ic, dtype=float))
    return -np.expm1(-root) / root / (n * ut)


def transconductance(current, ic, n, ut):
    return current * gm_over_id(ic, n, ut)


def overdrive(ic, n, ut):
    """VGS - Vth at a given inversion coefficient."""
    return 2 * n * ut * np.log(np.expm1(np.sqrt(ic)))


def saturation_voltage(ic, ut):
    """VDSsat from 2 UT sqrt(IC + 0.25) + 3 UT, which runs from 4 UT in weak inversion to the square law."""
    return 2 * ut * np.sqrt(ic + 0.25) + 3 * ut


def specific_current(n, kp, aspect, ut):
    return 2 * n * kp * aspect * ut**2


def length_key(length_um):
    return f"{float(length_um):g}"


def device_parameters(corner, device, length_um, fit=None):
    """n, Kp, Vth and UT of one device at one corner and channel length, from the fit file."""
    fit = fit if fit is not None else json.loads(FIT_FILE.read_text())
    entry = fit["corners"][corner]
    lengths = entry[device]
    key = length_key(length_um)
    if key not in lengths:
        raise KeyError(f"{device} at L = {key} um was not fitted (fitted: {', '.join(lengths)})")
    values = dict(lengths[key])
    values["ut_v"] = entry["ut_v"]
    return values


def width_over_length(current, ic, corner, device, length_um, fit=None):
    values = device_parameters(corner, device, length_um, fit)
    ispec_per_square = specific_current(values["n"], values["kp_a_per_v2"], 1.0, values["ut_v"])
    return current / (ic * ispec_per_square)


# Corners

def read_corners(limits_file=LIMITS_FILE):
    with open(limits_file, "rb") as handle:
        return tomllib.load(handle)["corner"]


def model_lines(corner):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner['process']}"),
        ("cornerMOShv.lib", f"mos_{corner['process']}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    return [f".lib {models / name} {section}" for name, section in sections]


# Sweep

def sweep_columns():
    return [(device, length) for device, lengths in DEVICES.items() for length in lengths]


def sweep_deck(corner):
    lines = [f"sg13_hv single-device sweeps at the {corner['name']} corner"]
    lines += model_lines(corner)
    lines.append(f".temp {corner['temp']}")
    lines.append("")
    lines.append("vgs gn 0 0")
    lines.append("egp gp 0 gn 0 -1")
    vectors = []
    for index, (device, length) in enumerate(sweep_columns()):
        if device == "sg13_hv_nmos":
            # The drain source is turned over so that its current reads as the drain current.
            lines.append(f"vd{index} 0 d{index} {-VDS}")
            lines.append(f"xm{index} d{index} gn 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
        else:
            lines.append(f"vd{index} d{index} 0 {-VDS}")
            lines.append(f"xm{index} d{index} gp 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}")
        vectors.append(f"i(vd{index})")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgs 0 {VGS_STOP} {VGS_STEP}",
        f"wrdata sweep.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_sweep(corner, sweep_dir=SWEEP_DIR):
    folder = Path(sweep_dir) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.cir").write_text(sweep_deck(corner))
    (folder / "sweep.txt").unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "sweep.txt").exists():
        raise RuntimeError(f"ngspice failed at {corner['name']}, see {folder / 'sweep.log'}")
    return folder / "sweep.txt"


def read_sweep(path):
    """Gate drive and the drain current of every column, keyed by (device, length)."""
    data = np.loadtxt(path, skiprows=1)
    columns = sweep_columns()
    if data.ndim != 2 or data.shape[1] != len(columns) + 1:
        raise ValueError(f"{path} does not hold {len(columns) + 1} columns")
    return data[:, 0], {column: data[:, index + 1] for index, column in enumerate(columns)}


def run_sweeps(corners, sweep_dir=SWEEP_DIR, jobs=MAX_JOBS):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        paths = list(pool.map(lambda corner: run_sweep(corner, sweep_dir), corners))
    return dict(zip((corner["name"] for corner in corners), paths))


# Fit

def log_grid(vgs, current, low, high, per_decade=40):
    """Gate drive and gm/ID resampled evenly in log ID between two currents."""
    gm = np.gradient(current, vgs)
    inside = np.nonzero((current > low) & (current < high))[0]
    if inside.size < 2 or inside[0] == 0 or inside[-1] == current.size - 1:
        raise ValueError("the sweep does not cover the fit range")
    keep = slice(inside[0] - 1, inside[-1] + 2)
    log_current = np.log(current[keep])
    if not np.all(np.diff(log_current) > 0):
        raise ValueError("drain current is not monotonic in the gate drive over the fit range")
    points = max(int(per_decade * math.log10(high / low)), 8)
    grid = np.geomspace(low, high, points)
    vgs_grid = np.interp(np.log(grid), log_current, vgs[keep])
    ratio_grid = np.interp(np.log(grid), log_current, (gm / current)[keep])
    return grid, vgs_grid, ratio_grid


def fit_device(vgs, current, ut, ic_range=IC_FIT, passes=8):
    """n and Ispec from gm/ID against ID, then Vth from ID(VGS), both over the IC range."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    ratio = np.gradient(current, vgs) / np.where(current > 0, current, np.inf)

    # starting point from the weak-inversion plateau
    peak = np.argmax(ratio)
    n = 1.0 / (ut * ratio[peak])
    above = np.nonzero(ratio[peak:] < (1 - math.exp(-1)) * ratio[peak])[0]
    ispec = current[peak + above[0]] if above.size else current[-1] / 10

    # Refit a fixed number of times, because the IC window moves with Ispec.
    for _ in range(passes):
        grid, _, ratio_grid = log_grid(vgs, current, ic_range[0] * ispec, ic_range[1] * ispec)

        def residual(p):
            return np.log(gm_over_id(grid / math.exp(p[1]), math.exp(p[0]), ut) / ratio_grid)

        result = least_squares(residual, [math.log(n), math.log(ispec)])
        n, ispec = (math.exp(value) for value in result.x)

    grid, vgs_grid, _ = log_grid(vgs, current, ic_range[0] * ispec, ic_range[1] * ispec)
    vth = float(np.mean(vgs_grid - overdrive(grid / ispec, n, ut)))
    return n, ispec, vth


def fit_errors(vgs, current, n, ispec, vth, ut, ic_range=IC_CHECK):
    """Worst errors of the EKV form against one sweep over an IC range, and the ID error at IC 1."""
    grid, vgs_grid, ratio_grid = log_grid(vgs, current, ic_range[0] * ispec, ic_range[1] * ispec)
    gm_error = gm_over_id(grid / ispec, n, ut) / ratio_grid - 1
    id_error = ekv_current(vgs_grid, n, ispec, vth, ut) / grid - 1
    vgs_error = vth + overdrive(grid / ispec, n, ut) - vgs_grid
    vgs_at_ic1 = np.interp(math.log(ispec), np.log(grid), vgs_grid)
    id_error_ic1 = ekv_current(vgs_at_ic1, n, ispec, vth, ut) / ispec - 1
    return {
        "gm_id_error_pct": float(100 * np.max(np.abs(gm_error))),
        "id_error_pct": float(100 * np.max(np.abs(id_error))),
        "id_error_ic1_pct": float(100 * abs(id_error_ic1)),
        "vgs_error_mv": float(1e3 * np.max(np.abs(vgs_error))),
    }


def fit_corner(corner, sweep_path):
    ut = thermal_voltage(corner["temp"])
    vgs, currents = read_sweep(sweep_path)
    entry = {
        "process": corner["process"],
        "vdd_v": corner["vdd"],
        "temp_c": corner["temp"],
        "ut_v": ut,
    }
    for (device, length), current in currents.items():
        n, ispec, vth = fit_device(vgs, current, ut)
        aspect = WIDTH_UM / length
        errors = {"ic_0.1_to_10": fit_errors(vgs, current, n, ispec, vth, ut, IC_CHECK),
                  "ic_0.05_to_20": fit_errors(vgs, current, n, ispec, vth, ut, IC_FIT)}
        entry.setdefault(device, {})[length_key(length)] = {
            "n": n,
            "kp_a_per_v2": ispec / specific_current(n, 1.0, aspect, ut),
            "vth_v": vth,
            "ispec_a": ispec,
            "errors": errors,
        }
    return entry


# Writer

def rounded(value, digits=SIGNIFICANT_DIGITS):
    """Floats cut to the digits the fit has, so that the file is the same on every machine."""
    if isinstance(value, dict):
        return {key: rounded(item, ERROR_DIGITS if key == "errors" else digits) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, float) and value != 0.0 and math.isfinite(value):
        return float(f"{value:.{digits - 1}e}")
    return value


def write_fit(fits, path=FIT_FILE):
    document = {
        "generated_by": f"scripts/ekv_fit.py ({COMMAND})",
        "conditions": {
            "width_um": WIDTH_UM,
            "fingers": FINGERS,
            "vds_v": VDS,
            "vsb_v": 0.0,
            "ic_fit": list(IC_FIT),
            "pmos_sign": "PMOS voltages are source-referenced magnitudes (VSG, VSD, |Vth|)",
            "kp": "kp_a_per_v2 is Ispec / (2 n (W/L) UT^2) with drawn W and L",
        },
        "corners": rounded(fits),
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=2) + "\n")


def report(fits):
    for name, entry in fits.items():
        print(f"{name}: UT = {1e3 * entry['ut_v']:.2f} mV")
        for device in DEVICES:
            for key, values in entry[device].items():
                errors = values["errors"]["ic_0.1_to_10"]
                print(f"  {device} L = {key:>3} um  n = {values['n']:.3f}  "
                      f"Kp = {1e6 * values['kp_a_per_v2']:6.1f} uA/V2  Vth = {values['vth_v']:.3f} V  "
                      f"gm/ID err = {errors['gm_id_error_pct']:4.1f} %  "
                      f"ID err at IC 1 = {errors['id_error_ic1_pct']:4.1f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit EKV n, Kp and Vth of sg13_hv devices at every corner.")
    parser.add_argument("--reuse", action="store_true", help="fit the sweeps already in build/size")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice runs at a time, at most 2")
    parser.add_argument("--out", type=Path, default=FIT_FILE, help="where the fit is written")
    args = parser.parse_args(argv)

    corners = read_corners()
    if args.reuse:
        paths = {corner["name"]: SWEEP_DIR / corner["name"] / "sweep.txt" for corner in corners}
    else:
        paths = run_sweeps(corners, jobs=args.jobs)

    fits = {corner["name"]: fit_corner(corner, paths[corner["name"]]) for corner in corners}
    write_fit(fits, args.out)
    report(fits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
