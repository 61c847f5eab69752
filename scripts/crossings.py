#!/usr/bin/env python3
"""Runs the benches once in each mode at the crossings of crossings/crossings.toml and writes doc/crossings.rst."""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from datasheet import MODES, netlist_label

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
SIGNOFF_CONFIG = "signoff/kadwakebuffer.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")
PARALLEL_RUNS = 2

# runs at a crossing with VDDD, and with VDDD absent
# Each run is a bench with its --at conditions. The loop bench takes the loads of the
# phase-margin row and the gate-open condition in two runs. A bench in MODED_BENCHES runs
# once in each settling mode. The shifter has no mode, and with VDDD absent FAST_EN can't rise.
MODED_BENCHES = {"settle", "inl", "loop", "supply", "wake"}
POWERED_RUNS = [
    ("settle", []),
    ("inl", []),
    ("loop", ["cload=10p,15p"]),
    ("loop", ["gate=0"]),
    ("supply", []),
    ("wake", []),
    ("lvlshift", []),
]
ABSENT_RUNS = [
    ("supply", []),
    ("lvlshift", []),
]

# figures and the specification's limits
# bound: "max", "min", or "abs" for a band around zero. scope: None binds at every corner,
# a corner name binds there only, "stretch" gates nothing, "own" is a target of our own,
# and "vdd" scales the bound by the corner's VDDA. An eighth item limits a check to one mode.
POWERED_CHECKS = [
    ("settle", "settle_us", None, "max", 5.0, "us", None),
    ("settle", "settle_us", None, "max", 2.0, "us", None, "0"),
    ("settle", "settle_us", None, "max", 1.0, "us", None, "1"),
    ("inl", "inl_mv", None, "max", 0.6, "mV", None),
    ("inl", "offset_mid_mv", None, "abs", 1.0, "mV", "own"),
    ("loop", "pm_deg", "cload_10p", "min", 60.0, "deg", None),
    ("loop", "pm_deg", "cload_15p", "min", 60.0, "deg", None),
    ("loop", "pm_deg", "gate_0", "min", 45.0, "deg", None),
    ("loop", "gain_db", "cload_15p", "min", 80.0, "dB", "stretch"),
    ("supply", "active_ua", None, "max", 100.0, "uA", "typical"),
    ("supply", "powerdown_na", None, "max", 100.0, "nA", "fast_hot"),
    ("supply", "sleep_step_mv", None, "abs", 0.24, "mV", "own"),
    ("wake", "wake_us", None, "max", 10.0, "us", None),
    ("wake", "error_mv", None, "max", 1.0, "mV", None),
    ("lvlshift", "delay_rise_ns", None, None, None, "ns", None),
    ("lvlshift", "delay_fall_ns", None, None, None, "ns", None),
    ("lvlshift", "vddd_loss_off_us", None, "max", 100.0, "us", "own"),
]
ABSENT_CHECKS = [
    ("supply", "powerdown_na", None, "max", 100.0, "nA", "fast_hot"),
    ("supply", "active_ua", None, "max", 0.1, "uA", "own"),
    ("lvlshift", "out_powerup", None, "max", 0.1, "V", "vdd"),
    ("lvlshift", "out_b_powerup", None, "min", 0.9, "V", "vdd"),
    ("lvlshift", "out_absent", None, "max", 0.1, "V", "vdd"),
    ("lvlshift", "out_b_absent", None, "min", 0.9, "V", "vdd"),
    ("lvlshift", "idda_absent_na", None, None, None, "nA", None),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)")


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def check_same_benches(crossings, signoff):
    """Stops when the library or a bench here differs from the sign-off configuration."""
    differences = []
    if crossings.get("library") != signoff.get("library"):
        differences.append("[library]")
    if crossings.get("cell", []) != signoff.get("cell", []):
        differences.append("[[cell]]")
    signoff_benches = {bench["name"]: bench for bench in signoff.get("bench", [])}
    for bench in crossings.get("bench", []):
        if signoff_benches.get(bench["name"]) != bench:
            differences.append(f"bench {bench['name']}")
    if differences:
        sys.exit(f"{CONFIG} differs from {SIGNOFF_CONFIG} in " + ", ".join(differences))


def is_absent(corner):
    return corner.get("params", {}).get("vddd", 1.0) == 0


def run_folder(corner, bench, conditions, mode):
    suffix = "".join("_" + condition.split("=")[0] for condition in conditions)
    return OUT / corner["name"] / (bench + suffix + (f"_fast_{mode}" if mode else ""))


def command_for(corner, bench, conditions, mode):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "-j", "1"]
    for condition in conditions + ([f"fast={mode}"] if mode else []):
        command += ["--at", condition]
    return command + ["--out", str(run_folder(corner, bench, conditions, mode))]


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_figures(folder, bench):
    """Returns {run folder name: {figure: value}} from the deck's and the post script's logs."""
    figures = {}
    for run_log in sorted((folder / "spec" / bench).glob("*/run.log")):
        values = {}
        for log in (run_log, run_log.with_name("post.log")):
            if not log.exists():
                continue
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    value = parse_value(match.group(2))
                    if value is not None:
                        values[match.group(1)] = value
        figures[run_log.parent.name] = values
    return figures


def run(job):
    corner, bench, conditions, mode = job
    folder = run_folder(*job)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = command_for(*job)
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder.parent / f"{folder.name}.log").write_text(output)

    # A line that names the run but carries no figures is a voided or failed run.
    problems = []
    for line in output.splitlines():
        head, _, rest = line.partition(": ")
        if head.startswith(bench + " ") and rest and not re.match(r"^\w+=", rest):
            problems.append(line.strip())
    if result.returncode != 0:
        last = [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
        problems.append(f"exit {result.returncode}: {last[0].strip()}")
    figures = read_figures(ROOT / folder, bench) if (ROOT / folder).exists() else {}
    if not figures:
        problems.append("no run log")
    print(f"{corner['name']} {bench} {' '.join(conditions + ([f'fast={mode}'] if mode else []))}: {elapsed:.0f} s"
          + ("" if not problems else ", failed"), flush=True)
    return {"job": job, "figures": figures, "problems": problems, "seconds": elapsed}


def format_value(value):
    if value is None:
        return "none"
    if math.isnan(value):
        return "nan"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def judge(check, corner, value):
    """Returns the limit's text and the result for one figure."""
    bench, figure, selector, bound, limit, unit, scope = check[:7]
    if bound is None:
        return "no limit", "FAILED, no figure" if value is None else ""
    if bound == "abs":
        limit_value = limit
        text = f"-{limit:g} to {limit:g} {unit}"
    elif scope == "vdd":
        limit_value = limit * corner["vdd"]
        text = f"{'below' if bound == 'max' else 'above'} {limit * 100:.0f}% of VDDA ({limit_value:.3g} V)"
    else:
        limit_value = limit
        text = f"at {'most' if bound == 'max' else 'least'} {limit:g} {unit}"
    text += {None: "", "vdd": "", "stretch": ", stretch", "own": ", own target"}.get(
        scope, f", set at {scope} only")

    if value is None:
        return text, "FAILED, no figure"
    if math.isnan(value):
        return text, "MISSED, nan"
    inside = {"max": value <= limit_value, "min": value >= limit_value, "abs": abs(value) <= limit_value}[bound]
    if scope in (None, "vdd", "own"):
        return text, "met" if inside else "MISSED"
    if scope == "stretch":
        return text, "met" if inside else "missed, stretch row"
    return text, "within" if inside else "above, not binding here"


def rows_for(corner, results):
    """A row for each check and each mode that its bench ran in at this crossing."""
    checks = ABSENT_CHECKS if is_absent(corner) else POWERED_CHECKS
    rows = []
    for check in checks:
        bench, figure, selector = check[0], check[1], check[2]
        only = check[7] if len(check) > 7 else None
        runs = [r for r in results if r["job"][0] is corner and r["job"][1] == bench]
        modes = [mode for mode in dict.fromkeys(r["job"][3] for r in runs) if only in (None, mode)] or [only]
        for mode in modes:
            matching = [r for r in runs if r["job"][3] == mode]
            value, failed = None, None
            for result in matching:
                for run_name, values in result["figures"].items():
                    if selector and selector not in run_name:
                        continue
                    if selector is None and len(result["figures"]) > 1:
                        continue
                    if result["problems"]:
                        failed = result["problems"][0]
                    value = values.get(figure)
            limit_text, verdict = judge(check, corner, value)
            if failed is not None or all(not r["figures"] for r in matching):
                verdict = "FAILED, run failed"
            condition = {"cload_10p": "10 pF", "cload_15p": "15 pF", "gate_0": "gate open"}.get(selector, "")
            rows.append((bench, figure, MODES.get(mode, ""), condition, format_value(value), check[5], limit_text,
                         verdict))
    return rows


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def describe(corner):
    vddd = corner.get("params", {}).get("vddd")
    supply = "VDDD absent" if vddd == 0 else f"VDDD {vddd:g} V"
    return (f"{corner['process']} at {corner['vdd']:.1f} V and {corner['temp']:g} C, "
            f"res {corner.get('res', 'typ')}, cap {corner.get('cap', 'typ')}, {supply}")


def write_doc(corners, results, crossings, minutes):
    summary_rows, sections, misses = [], [], []
    for corner in corners:
        rows = rows_for(corner, results)
        failed = [row for row in rows if row[7].startswith("FAILED")]
        missed = [row for row in rows if row[7].startswith("MISSED")]
        result = "all met" if not failed and not missed else ", ".join(
            part for part in (f"{len(missed)} missed" if missed else "",
                              f"{len(failed)} failed" if failed else "") if part)
        summary_rows.append((corner["name"], corner["process"], f"{corner['vdd']:.1f} V",
                             f"{corner['temp']:g} C", f"{corner.get('res', 'typ')}/{corner.get('cap', 'typ')}",
                             "absent" if is_absent(corner) else f"{corner['params']['vddd']:g} V", result))
        for bench, figure, mode, condition, value, unit, limit, verdict in failed + missed:
            place = ", ".join(part for part in (corner["name"], mode and f"{mode} mode", condition) if part)
            misses.append(f"- {place}: {bench} {figure} reads {value} {unit} against {limit} ({verdict.lower()}).")

        runs = [r for r in results if r["job"][0] is corner]
        lines = [corner["name"], "-" * len(corner["name"]), "", describe(corner) + ".", ""]
        lines += table(("Bench", "Figure", "Mode", "Condition", "Value", "Unit", "Limit", "Result"), rows)
        problems = [p for r in runs for p in r["problems"]]
        if problems:
            lines += ["", "The sign-off reported:", ""]
            lines += [f"- ``{problem}``" for problem in problems]
        lines += ["", "Made by::", ""]
        lines += ["   " + " ".join(command_for(*r["job"])) for r in runs]
        sections.append("\n".join(lines))

    introduction = " ".join([
        "The five corners of the sign-off hold the specification's rows, but the supply, temperature",
        "and process ranges also cross in ways that none of them reaches. We run each block's shortest",
        "bench once in each settling mode at those crossings, outside CI: slow and cold at 3.6 V, fast",
        "and hot at 3.0 V, the passives' corners against the transistors', and VDDD absent. The level",
        "shifter has no mode, and with VDDD absent FAST_EN cannot rise, so those runs are made once.",
        "The corners are defined in ``crossings/crossings.toml``, which holds no rows, so the limits",
        "beside each figure are the specification's and our own, applied by the script. A limit that",
        "the specification sets at one corner only is printed beside the figure and binds nothing here,",
        "and a run that crashed is written as failed.",
        f'Every bench simulates the buffer as "{netlist_label(crossings, "settle")}". An extracted cell',
        "carries the capacitance of its layout, and a schematic carries estimated wire loads.",
        f"The last ``make crossings`` took {minutes:.1f} minutes with {PARALLEL_RUNS} ngspice runs at a",
        "time, and every figure that the benches printed is kept in ``build/crossings/figures.csv``.",
    ])
    text = [
        ".. Generated by scripts/crossings.py, run by make crossings. Edit the script or",
        "   crossings/crossings.toml, never this file.",
        "",
        "Crossings",
        "=========",
        "",
        textwrap.fill(introduction, width=99),
        "",
        "Summary",
        "-------",
        "",
    ]
    text += table(("Crossing", "MOS", "VDDA", "Temp", "res/cap", "VDDD", "Result"), summary_rows)
    text += [""]
    if misses:
        text += ["Missed and failed figures:", ""] + misses
    else:
        text += ["Every figure met its limit and every run finished."]
    text += [""]
    (ROOT / DOC).write_text("\n".join(text) + "\n" + "\n\n".join(sections) + "\n")


def write_figures(results):
    with open(ROOT / OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "mode", "run", "figure", "value"])
        for result in results:
            corner, bench, _, mode = result["job"]
            for run_name, values in result["figures"].items():
                for name, value in values.items():
                    writer.writerow([corner["name"], bench, MODES.get(mode, ""), run_name, name, value])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable); the doc is not written")
    args = parser.parse_args()

    crossings = load(CONFIG)
    check_same_benches(crossings, load(SIGNOFF_CONFIG))
    corners = crossings["corner"]
    if args.corner:
        corners = [c for c in corners if c["name"] in args.corner]

    # runs, two at a time
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    (ROOT / OUT).mkdir(parents=True)
    jobs = [(corner, bench, conditions, mode)
            for corner in corners
            for bench, conditions in (ABSENT_RUNS if is_absent(corner) else POWERED_RUNS)
            for mode in (MODES if bench in MODED_BENCHES and not is_absent(corner) else [None])]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(run, jobs))
    minutes = (time.monotonic() - started) / 60

    write_figures(results)
    if not args.corner:
        write_doc(corners, results, crossings, minutes)
    print(f"crossings: {len(jobs)} runs in {minutes:.1f} minutes, "
          f"{sum(1 for r in results if r['problems'])} failed; see {DOC}")


if __name__ == "__main__":
    main()
