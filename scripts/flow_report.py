#!/usr/bin/env python3
"""Worst slacks and routing violations from the stock flow's metric files."""

import argparse
import json
import math
import sys
from pathlib import Path

# figure name, metric file, metric key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]

UNTIMED_SLACK_NS = 1e20


class ReportError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not a metrics file ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics file")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    return value


def flow_figures(logs):
    logs = Path(logs)
    files = {}
    figures = {}
    for name, filename, key in FIGURES:
        if filename not in files:
            files[filename] = read_metrics(logs / filename)
        figures[name] = metric(files[filename], key, logs / filename)

    # With no constrained path the flow writes a slack of 1e+39, which would pass any row.
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= UNTIMED_SLACK_NS:
            raise ReportError(f"{logs / '6_report.json'}: {name} of {figures[name]:g}, so no path was timed")

    violations = figures["route_violations"]
    if violations < 0 or violations != int(violations):
        raise ReportError(f"{logs / '5_2_route.json'}: {violations} is no count of violations")
    figures["route_violations"] = int(violations)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's logs folder for the design, e.g. logs/ihp-sg13g2/wake_sequencer/base")
    args = parser.parse_args()
    try:
        figures = flow_figures(args.logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
