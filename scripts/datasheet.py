#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last sign-off of the buffer."""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

GENERATOR = "scripts/datasheet.py (make datasheet)"
CONFIG = "signoff/kadwakebuffer.toml"
SIGNOFF_DIR = "build/signoff/kadwakebuffer"
BENCH_RUNS = "build/datasheet"
LINEARITY_DIR = "build/linearity"
LINEARITY_CORNERS = ["typical", "slow_hot"]
LINEARITY_KEYS = ["corner", "command", "levels", "seed", "sampled_inl_mv", "worst_step_error_mv", "wall_seconds"]
PENDING = "signoff/pending"
DOC_DIR = "doc"
LAYOUT_PNG = "core_layout.png"
WAKE_FIGURES = ["pd_low_us", "bias_en_us", "bias_lines_up_us", "gate_en_us", "ready_us", "in_band_before_rdy_us"]
PSRR_FIGURES = ["psrr_1k_db", "psrr_100k_db", "psrr_1m_db"]

BAND_MV = 0.24
FIGURE_SIZE = (8, 5)
DPI = 100

# words for the cells and conditions in the netlist labels and the tables
CELL_WORDS = {"core": "core", "tgate": "gate", "lvlshift": "shifters"}
CONDITION_WORDS = {
    "cload": lambda value: f"{value.rstrip('p')} pF",
    "temp": lambda value: f"{value} C",
    "gate": lambda value: "gate open" if value == "0" else "gate closed",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PENDING_LINE = re.compile(r"^(\S+)\s+(.+)$")


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


@dataclass
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    stretch: bool


# configuration

def load_config(path, root):
    """The configuration with its included files, whose tables add up as signoff's do."""
    path = Path(root) / path
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include, root).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            elif isinstance(value, dict) and isinstance(config.get(key), dict):
                config[key] = {**value, **config[key]}
            else:
                config.setdefault(key, value)
    return config


def own_rows(path, root):
    """Rows written in the configuration itself rather than in the locked limits that it includes."""
    with open(Path(root) / path, "rb") as handle:
        return {row["name"] for row in tomllib.load(handle).get("spec", [])}


def corner_names(config):
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise DatasheetError("the configuration has no corners")
    return names


def benches(config):
    return {bench["name"]: bench for bench in config.get("bench", [])}


def spec_rows(config):
    return {row["name"]: row for row in config.get("spec", [])}


def netlist_label(config, bench_name):
    """What a bench simulates, from the configuration.

    The values file says schematic whenever one cell of a bench has no layout, so the label is
    built from the cells that have a layout key. A command bench with a cell is the model bench,
    and one without is logic. Every deck bench simulates the whole buffer, so it holds every cell.
    """
    bench = benches(config).get(bench_name)
    if bench is None:
        return "no bench yet"
    if "command" in bench:
        return "model" if bench.get("cell") else "logic"

    cells = list(config.get("library", {}).get("cells", []))
    if not cells:
        raise DatasheetError("the configuration lists no cells")
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return f"{join_words(extracted)} extracted, {join_words(schematic)} schematic"


def join_words(cells):
    words = [CELL_WORDS.get(cell, cell) for cell in cells]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def row_bench(row):
    return row["figure"].split(".", 1)[0]


# sign-off outputs

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}: line {line_number} is not a row, a place, a value, a unit and a netlist")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number} has no number ({fields[2]!r})") from None
        values.append(Value(fields[0], fields[1], value, fields[3]))
    return values


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not the sign-off's table")

    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {line_number} is not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, _, _, status = cells
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{path}: line {line_number} has an unknown status ({status!r})")
        if about in rows:
            raise DatasheetError(f"{path}: line {line_number} repeats the row {about!r}")
        rows[about] = TableRow(about, limit, worst, unit, where, match.group(1), bool(match.group(3)))
    return rows


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "version", "not_run", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PENDING_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: line {line_number} has no reason")
        pending[match.group(1)] = match.group(2).strip()
    return pending


def read_printed(path):
    """Figures printed as name = number in an ngspice log, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def printed_figure(path, name):
    figures = read_printed(path)
    if name not in figures:
        raise DatasheetError(f"{path}: {name} is not printed")
    value = figures[name]
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {name} is {value}")
    return value


def read_linearity(folder, corners):
    """The linearity records that exist, by corner; None where a corner has none."""
    records = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        if not path.exists():
            records[corner] = None
            continue
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        missing = [key for key in LINEARITY_KEYS if key not in record]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        if record["corner"] != corner:
            raise DatasheetError(f"{path}: the record is for {record['corner']}")
        # A failed run has no figures, and its error is shown in their place.
        failed = record.get("error")
        if failed is not None and not isinstance(failed, str):
            raise DatasheetError(f"{path}: error is not text")
        keys = ("levels", "seed", "wall_seconds") if failed else LINEARITY_KEYS[2:]
        for key in keys:
            if not isinstance(record[key], (int, float)) or isinstance(record[key], bool):
                raise DatasheetError(f"{path}: {key} is not a number")
        records[corner] = record
    return records


def read_columns(path, count):
    try:
        return measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def run_folder(where):
    """A run's folder from its place in the values file (typical cload=10p temp=-40)."""
    return re.sub(r"[ =]", "_", where)


# figures

def margin(value, minimum=None, maximum=None):
    """Distance inside the limits, negative outside."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    if not distances:
        raise DatasheetError("a row with no limit has no worst value")
    return min(distances)


def worst(values, minimum=None, maximum=None):
    """The value with the least margin; NaN counts as the worst."""
    if not values:
        raise DatasheetError("no values to pick from")
    for value in values:
        if math.isnan(value.value):
            return value
    return min(values, key=lambda value: margin(value.value, minimum, maximum))


def largest_magnitude(figures):
    """The key of the figure farthest from zero."""
    if not figures:
        raise DatasheetError("no figures to pick from")
    return max(figures, key=lambda key: abs(figures[key]))


def number(value):
    if math.isnan(value):
        return "nan"
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) < 1e-3:
        return f"{value:.3g}"
    return f"{value:#.3g}".rstrip(".")


def place(where):
    """typical cload=10p temp=-40 as typical, 10 pF, -40 C."""
    corner, _, rest = where.partition(" ")
    if corner.endswith(","):
        return where
    words = [corner]
    for token in rest.split():
        name, _, value = token.partition("=")
        words.append(CONDITION_WORDS[name](value) if name in CONDITION_WORDS and value else token)
    return ", ".join(words)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return "none"


# sign-off run

def signoff_command(config_path, report):
    """The command that left the report, from the checks that it ran."""
    command = f"signoff run {config_path}"
    not_run = list(report["not_run"])
    if not_run:
        ran = [check for check in report["checks"] if check not in not_run]
        command += " --only " + ",".join(ran)
    return command


def provenance(command, report):
    return f"`{command}` (signoff {report['version']}, verdict {report['verdict']})"


# plots

def new_figure(rows=1, height_ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)
    return figure, np.atleast_1d(axes)


def save(figure, path, source):
    figure.text(0.01, 0.01, textwrap.fill(source, 150), fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    metadata = {"Software": GENERATOR, "Description": f"Generated by {GENERATOR}. {source}"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def plot_settle(spec_dir, corners, path, source):
    figure, (response, error) = new_figure(2, [1, 1.3])
    for corner in corners:
        time, vout, vin = measure.read_settle(spec_dir / "settle" / corner / "settle.txt")
        start = measure.step_instant(time, vin)
        settled = measure.settling_time(time, vout, vin)
        elapsed = (time - start) * 1e6
        line, = response.plot(elapsed, vout, label=f"{corner}, {settled * 1e6:.2f} us")
        error.semilogy(elapsed, np.maximum(np.abs(vout - vout[-1]) * 1e3, 1e-4), color=line.get_color())
        error.axvline(settled * 1e6, color=line.get_color(), linestyle=":")
    response.plot(elapsed, vin, color="0.6", linewidth=0.8, label="VIN")
    error.axhline(BAND_MV, color="black", linestyle="--", linewidth=0.8, label=f"{BAND_MV} mV band")
    response.set_ylabel("VOUT (V)")
    response.legend(loc="lower right", fontsize=8)
    error.set_ylabel("|VOUT - final| (mV)")
    error.set_xlabel("time from the input step (us)")
    error.set_xlim(-0.5, 5)
    error.set_ylim(1e-3, 2e3)
    error.legend(loc="upper right", fontsize=8)
    response.set_title("Settling of the 0.5 to 1.7 V step into 15 pF")
    save(figure, path, source)


def plot_loop(spec_dir, cases, path, source):
    figure, (gain, phase) = new_figure(2)
    for folder, label in cases:
        frequency, gain_db, frequency_phase, phase_deg = read_columns(spec_dir / "loop" / folder / "loop.txt", 4)
        if not np.allclose(frequency, frequency_phase):
            raise DatasheetError(f"{folder}/loop.txt: the frequency columns differ")
        phase_deg = phase_deg - 360 * np.round(phase_deg[0] / 360)
        line, = gain.semilogx(frequency, gain_db, label=label)
        phase.semilogx(frequency, phase_deg, color=line.get_color())
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.legend(loc="lower left", fontsize=8)
    phase.set_ylabel("loop phase (deg)")
    phase.set_ylim(-270, 10)
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain, broken at the inverting input")
    save(figure, path, source)


def plot_inl(spec_dir, corners, path, source):
    figure, (axis,) = new_figure()
    for corner in corners:
        vin, vout = read_columns(spec_dir / "inl" / corner / "inl.txt", 2)
        try:
            residual = measure.inl_residual(vin, vout)
        except measure.MeasureError as error:
            raise DatasheetError(f"inl {corner}: {error}") from None
        axis.plot(vin, residual * 1e6, label=f"{corner}, {np.max(np.abs(residual)) * 1e3:.3g} mV")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT from the best-fit line (uV)")
    axis.legend(fontsize=8)
    axis.set_title("INL of the DC sweep from 0.5 to 1.7 V")
    save(figure, path, source)


def plot_wake(wake_file, timing, path, source):
    time, pd, bias_en, gate_en, rdy, outa, vout, band_error = read_columns(wake_file, 8)
    time = time * 1e6
    vddd = max(np.max(pd), 1e-3)
    figure, (logic, analog, error) = new_figure(3, [1, 1.2, 1.2])
    for offset, (name, signal) in enumerate([("RDY", rdy), ("GATE_EN", gate_en), ("BIAS_EN", bias_en), ("PD", pd)]):
        logic.plot(time, offset * 1.5 + signal / vddd, linewidth=1)
        logic.text(-0.1, offset * 1.5 + 0.3, name, fontsize=7, ha="right")
    logic.set_yticks([])
    analog.plot(time, outa, label="OUTA")
    analog.plot(time, vout, label="VOUT")
    analog.set_ylabel("V")
    analog.legend(loc="lower right", fontsize=8)
    error.semilogy(time, np.maximum(band_error * 1e3, 1e-4), color="tab:green")
    error.axhline(BAND_MV, color="black", linestyle="--", linewidth=0.8)
    error.set_ylim(1e-3, 3e3)
    error.set_ylabel("|VOUT - final| (mV)")
    for axis in (logic, analog, error):
        axis.axvline(timing["ready_us"], color="0.5", linestyle=":")
    error.annotate("", xy=(timing["ready_us"], 0.03), xytext=(timing["band_us"], 0.03),
                   arrowprops={"arrowstyle": "<->", "color": "black"})
    error.text(timing["ready_us"] + 0.1, 0.01,
               f"{timing['ready_us'] - timing['band_us']:.2f} us in band before RDY", ha="left", fontsize=8)
    error.set_xlabel("time (us)")
    error.set_xlim(0, timing["ready_us"] + 2.5)
    logic.set_title("Wake-up into 15 pF at 0 V with VIN at 1.7 V")
    save(figure, path, source)


def plot_psrr(bench_spec_dir, corners, path, source):
    figure, (axis,) = new_figure()
    for corner in corners:
        frequency, rejection = read_columns(bench_spec_dir / "psrr" / corner / "psrr.txt", 2)
        axis.semilogx(frequency, rejection, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VDDA to VOUT rejection (dB)")
    axis.legend(fontsize=8)
    axis.set_title("Supply rejection, follower at 1.1 V into 15 pF")
    save(figure, path, source)


# document

class Datasheet:
    def __init__(self, root, config_path, signoff_dir, bench_runs, bench_command, linearity_dir, pending_path,
                 doc_dir):
        self.root = Path(root)
        self.config_path = config_path
        self.config = load_config(config_path, root)
        self.corners = corner_names(self.config)
        self.rows = spec_rows(self.config)
        self.own = own_rows(config_path, root)
        self.name = Path(config_path).stem

        signoff_dir = self.root / signoff_dir
        self.report = read_report(signoff_dir / "report.json")
        self.table = read_table(signoff_dir / "spec" / "table.md")
        self.values = read_values(signoff_dir / "spec" / "values.csv")
        self.spec_dir = signoff_dir / "spec"
        self.command = signoff_command(config_path, self.report)
        self.source = provenance(self.command, self.report)

        self.bench_dir = self.root / bench_runs / "spec"
        self.bench_command = bench_command
        self.linearity = read_linearity(self.root / linearity_dir, LINEARITY_CORNERS)
        self.pending = read_pending(self.root / pending_path)
        self.doc_dir = self.root / doc_dir
        self.check_rows()

    def check_rows(self):
        abouts = {row.get("about", name): name for name, row in self.rows.items()}
        missing = sorted(set(abouts) - set(self.table))
        stale = sorted(set(self.table) - set(abouts))
        if missing or stale:
            raise DatasheetError("the sign-off's table does not match the configuration "
                                 f"(missing {missing}, not configured {stale}); run the sign-off again")
        known = set(self.rows)
        for value in self.values:
            if value.row not in known:
                raise DatasheetError(f"values.csv: {value.row} is no row of the configuration")

    def row_values(self, name):
        return [value for value in self.values if value.row == name]

    def row_label(self, name):
        return netlist_label(self.config, row_bench(self.rows[name]))

    def table_row(self, name):
        row = self.rows[name]
        return self.table[row.get("about", name)]

    def status(self, name):
        entry = self.table_row(name)
        words = {"met": "met", "missed": "missed", "measured": "measured", "not measured": "not run"}[entry.status]
        if entry.stretch:
            words += " (stretch)"
        key = f"{self.name}:spec:{name}"
        if key in self.pending:
            words += f", open: {self.pending[key]}"
        return words

    def typical(self, name):
        row = self.rows[name]
        values = [value for value in self.row_values(name) if value.corner == "typical"]
        if not values:
            return ""
        unit = f" {row['unit']}" if row.get("unit") else ""
        return number(worst(values, row.get("min"), row.get("max")).value) + unit

    def worst_text(self, entry):
        try:
            value = float(entry.worst)
        except ValueError:
            raise DatasheetError(f"table.md: the worst value of {entry.about!r} is not a number") from None
        return f"{number(value)} {entry.unit}".strip()

    def bench_label(self, bench):
        return netlist_label(self.config, bench)

    def caption(self, what, command, label):
        return f"{what} ({command}, {label})."

    # sections

    def performance(self):
        lines = ["| Row | Limit | Typical | Worst | At | Netlist | Status |", "|---|---|---|---|---|---|---|"]
        for name, row in self.rows.items():
            entry = self.table_row(name)
            measured = entry.status != "not measured"
            about = row.get("about", name) + (" (our own row)" if name in self.own else "")
            lines.append("| " + " | ".join([
                about,
                limit_text(row),
                self.typical(name) if measured else "",
                self.worst_text(entry) if measured else "",
                place(entry.where) if measured else "",
                self.row_label(name),
                self.status(name),
            ]) + " |")
        return lines

    def corner_table(self):
        lines = ["| Corner | Process | VDDA | VDDD | Temperature |", "|---|---|---|---|---|"]
        for corner in self.config["corner"]:
            vddd = corner.get("params", {}).get("vddd", "")
            lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} V | {vddd:g} V | "
                         f"{corner['temp']:g} C |")
        return lines

    def wake_timing(self):
        timing = {}
        for corner in self.corners:
            log = self.spec_dir / "wake" / corner / "run.log"
            figures = {name: printed_figure(log, name) for name in WAKE_FIGURES}
            figures["band_us"] = figures["ready_us"] - figures["in_band_before_rdy_us"]
            timing[corner] = figures
        return timing

    def psrr(self):
        figures = {}
        for corner in self.corners:
            log = self.bench_dir / "psrr" / corner / "run.log"
            figures[corner] = [printed_figure(log, name) for name in PSRR_FIGURES]
        return figures

    def sleep_steps(self):
        return {corner: printed_figure(self.bench_dir / "supply" / corner / "run.log", "sleep_step_mv")
                for corner in self.corners}

    def write(self):
        layout = self.doc_dir / LAYOUT_PNG
        if not layout.is_file():
            raise DatasheetError(f"{layout}: no such file (make layout-png)")
        transistors = self.bench_label("settle")
        bench_command = f"`{self.bench_command}`"
        timing = self.wake_timing()
        psrr = self.psrr()
        sleep_steps = self.sleep_steps()

        # plots
        self.settle_worst = self.table_row("settle").where.split()[0]
        settle_corners = ["typical"] + ([self.settle_worst] if self.settle_worst != "typical" else [])
        plot_settle(self.spec_dir, settle_corners, self.doc_dir / "datasheet_settle.png",
                    f"{self.command}, {transistors}")

        loop_values = self.row_values("phase_margin") + self.row_values("phase_margin_open")
        margins = {value.where: value.value for value in loop_values}
        open_worst = self.table_row("phase_margin_open").where
        loop_cases = []
        for where in ["typical cload=15p temp=-40", "typical gate=0 temp=-40", open_worst]:
            if where in margins and where not in [case[2] for case in loop_cases]:
                loop_cases.append((run_folder(where), f"{place(where)}, {margins[where]:.1f} deg margin", where))
        if not loop_cases:
            raise DatasheetError("values.csv holds none of the phase margins that the loop plot shows")
        plot_loop(self.spec_dir, [case[:2] for case in loop_cases], self.doc_dir / "datasheet_loop.png",
                  f"{self.command}, {transistors}")

        plot_inl(self.spec_dir, self.corners, self.doc_dir / "datasheet_inl.png", f"{self.command}, {transistors}")

        plot_wake(self.spec_dir / "wake" / "typical" / "wake.txt", timing["typical"],
                  self.doc_dir / "datasheet_wake.png", f"{self.command}, typical, {transistors}")

        plot_psrr(self.bench_dir, self.corners, self.doc_dir / "datasheet_psrr.png",
                  f"{self.bench_command}, {self.bench_label('psrr')}")

        text = self.text(transistors, bench_command, timing, psrr, sleep_steps)
        (self.doc_dir / "datasheet.md").write_text("\n".join(text) + "\n")

    def text(self, transistors, bench_command, timing, psrr, sleep_steps):
        typical = timing["typical"]
        lines = [
            f"<!-- Generated by {GENERATOR} from the last sign-off of {self.config_path}. "
            "Edit the generator, not this file. -->",
            "",
            "# kadwakebuffer datasheet",
            "",
            "kadwakebuffer is a power-gated input buffer for the SAR converter of a 3.3 V microcontroller on IHP "
            "SG13G2. A PMOS-input folded-cascode OTA runs as a unity-gain follower and drives the 15 pF sampling "
            "array through a transmission gate. Between conversions every branch is off, the reference included. "
            "A small sequencer on the 1.2 V logic supply wakes the buffer: it enables the bias, closes the gate "
            "after WAIT_BIAS clock cycles and raises RDY after another WAIT_GATE cycles.",
            "",
            f"Unless a figure says otherwise, the figures come from {self.source}. Each figure names its netlist, "
            f"which for the transistor benches is \"{transistors}\". An extracted cell carries the capacitance of "
            "its layout, and the schematics carry estimated wire loads.",
            "",
            "## Pins",
            "",
            "| Pin | Direction | Domain | Function |",
            "|---|---|---|---|",
            "| VDDA | supply | 3.0 to 3.6 V | analog supply |",
            "| VDDD | supply | 1.08 to 1.32 V | input side of the level shifters |",
            "| VSS | ground | | the one ground, shared with the logic |",
            "| IBIAS | input | VDDA | 5 uA reference current, sunk into the bias diode |",
            "| VIN | input | 0.5 to 1.7 V | non-inverting input |",
            "| VOUT | output | 0.5 to 1.7 V | to the sampling array |",
            "| BIAS_EN | input | VDDD | high turns the bias and the OTA on |",
            "| GATE_EN | input | VDDD | high closes the output gate |",
            "",
            "The sequencer sits in the 1.2 V logic and drives BIAS_EN and GATE_EN.",
            "",
            "| Sequencer pin | Direction | Function |",
            "|---|---|---|",
            "| CLK | input | clock, up to 50 MHz |",
            "| RST_N | input | asynchronous reset, active low |",
            "| PD | input | power-down request, asynchronous, active high |",
            "| WAIT_BIAS[7:0], WAIT_GATE[7:0] | input | static cycle counts, a count of 0 waits one cycle |",
            "| BIAS_EN, GATE_EN, RDY | output | registered, low in reset and power-down |",
            "",
            "## Operating conditions",
            "",
            "| Quantity | Range |",
            "|---|---|",
            "| VDDA | 3.0 to 3.6 V |",
            "| VDDD | 1.08 to 1.32 V |",
            "| Temperature | -40 to 105 C |",
            "| IBIAS | 5 uA |",
            "| VIN and VOUT | 0.5 to 1.7 V |",
            "| Load on VOUT | 10 to 15 pF |",
            "",
            "The sign-off runs these corners:",
            "",
            *self.corner_table(),
            "",
            "## Performance",
            "",
            "Each row is the specification's unless it says otherwise. The typical value is the worst at the "
            "typical corner where a row has several conditions, and the worst value covers every corner and "
            "condition that the row names. A row marked open stands on the sign-off's pending list, with its "
            "reason, and a stretch row gates nothing.",
            "",
            *self.performance(),
            "",
            "## Settling",
            "",
            "![settling](datasheet_settle.png)",
            "",
            self.caption("The 0.5 to 1.7 V step into 15 pF through the gate, at typical and at the worst corner "
                         f"({self.settle_worst})", f"`{self.command}`", transistors),
            "",
            "## Loop gain",
            "",
            "The feedback is taken at OUTA, ahead of the gate, and the 2 pF MIM on OUTA keeps the loop stable "
            "with the gate open. Cold is the worst temperature for the open gate, because the crossover is "
            "highest there.",
            "",
            "![loop gain and phase](datasheet_loop.png)",
            "",
            self.caption("Loop gain and phase with the gate closed into 15 pF and with the gate open",
                         f"`{self.command}`", transistors),
            "",
            "## Linearity",
            "",
            "![INL](datasheet_inl.png)",
            "",
            self.caption("VOUT against its best-fit line over the DC sweep, at every corner", f"`{self.command}`",
                         transistors),
            "",
            *self.linearity_text(),
            "",
            "## Wake-up",
            "",
            *self.wake_text(timing, typical),
            "",
            "![wake-up](datasheet_wake.png)",
            "",
            self.caption("Wake-up at typical, with the load's distance from its final value", f"`{self.command}`",
                         transistors),
            "",
            "## Supply rejection",
            "",
            "A small-signal source on VDDA is compared with VOUT while the buffer follows 1.1 V through the gate "
            "into 15 pF. The bench reference and VDDD stay quiet, so the figure is the buffer's own rejection.",
            "",
            "| Corner | 1 kHz | 100 kHz | 1 MHz |",
            "|---|---|---|---|",
            *[f"| {corner} | " + " | ".join(f"{number(value)} dB" for value in psrr[corner]) + " |"
              for corner in self.corners],
            "",
            "![supply rejection](datasheet_psrr.png)",
            "",
            self.caption("Rejection of VDDA ripple at VOUT", bench_command, self.bench_label("psrr")),
            "",
            "## Sleep entry",
            "",
            *self.sleep_text(sleep_steps, bench_command),
            "",
            "## Layout",
            "",
            f"![core layout]({LAYOUT_PNG})",
            "",
            "The drawn core holds the OTA, its 2 pF MIM and the bias generator (`make layout-png` from "
            "`build/layout/core.gds`).",
        ]
        return lines

    def sleep_text(self, sleep_steps, bench_command):
        largest = sleep_steps[largest_magnitude(sleep_steps)]
        lines = [
            "PD opens the gate and turns the bias off on one edge, and the gate's off state releases the clamp "
            "on OUTA. The table gives the step that this leaves on 15 pF held at 1.7 V, from 0.1 us before "
            "both enables fall to 3.9 us after.",
            "",
            "| Corner | Step on the load |",
            "|---|---|",
            *[f"| {corner} | {number(sleep_steps[corner])} mV |" for corner in self.corners],
            "",
            self.caption("Sleep entry with the load held at 1.7 V", bench_command, self.bench_label("supply")),
        ]
        if abs(largest) > BAND_MV:
            lines += ["", f"The step reaches {number(largest)} mV, more than the {BAND_MV} mV band, so PD should "
                      "rise only after the array has opened its own sampling switches."]
        return lines

    def wake_text(self, timing, typical):
        pd = typical["pd_low_us"]
        lines = [
            "After PD falls, the sequencer passes the release through two flops, holds BIAS_EN for WAIT_BIAS "
            "cycles and then GATE_EN for WAIT_GATE cycles before RDY. The benches run a 10 MHz clock with "
            "WAIT_BIAS of 25 and WAIT_GATE of 35 (2.5 us and 3.5 us), and at another clock frequency the counts "
            "should keep at least these times. The load starts at 0 V and VIN is at 1.7 V, so the gate shares "
            "the charge of OUTA with the array and the OTA then slews up.",
            "",
            "| Event at typical | Time after PD falls |",
            "|---|---|",
            f"| BIAS_EN rises | {typical['bias_en_us'] - pd:.2f} us |",
            f"| bias lines up (VBNC at 95%) | {typical['bias_lines_up_us'] - pd:.2f} us |",
            f"| GATE_EN rises | {typical['gate_en_us'] - pd:.2f} us |",
            f"| load within {BAND_MV} mV of final | {typical['band_us'] - pd:.2f} us |",
            f"| RDY rises | {typical['ready_us'] - pd:.2f} us |",
            "",
            f"The time that the load spends within {BAND_MV} mV of its final value before RDY is the margin in "
            "WAIT_GATE. A negative time would mean that RDY rose before the load was in the band.",
            "",
            "| Corner | PD low to RDY | In band before RDY |",
            "|---|---|---|",
        ]
        for corner in self.corners:
            figures = timing[corner]
            lines.append(f"| {corner} | {figures['ready_us'] - figures['pd_low_us']:.2f} us | "
                         f"{figures['in_band_before_rdy_us']:.2f} us |")
        return lines

    def linearity_text(self):
        if all(record is None for record in self.linearity.values()):
            return ["The long linearity record on the model (1024 sampled levels, `make linearity`) was not run, "
                    "so it has no figures here."]
        lines = [
            "The long linearity record runs 1024 levels from 0.5 to 1.7 V on the Verilog-A model in a shuffled "
            "order, each sampled at the end of a 5 us track window.",
            "",
            "| Corner | Levels | Seed | Sampled INL | Worst step error | Run time | Command | Netlist |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for corner, record in self.linearity.items():
            if record is None:
                lines.append(f"| {corner} | not run | | | | | | |")
                continue
            if record.get("error"):
                lines.append(f"| {corner} | {record['levels']} | {record['seed']} | failed: {record['error']} | | "
                             f"{record['wall_seconds']:.0f} s | `{record['command']}` | model |")
                continue
            lines.append(f"| {corner} | {record['levels']} | {record['seed']} | "
                         f"{number(record['sampled_inl_mv'])} mV | {number(record['worst_step_error_mv'])} mV | "
                         f"{record['wall_seconds']:.0f} s | `{record['command']}` | model |")
        return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--signoff", default=SIGNOFF_DIR, help="folder of the last signoff run")
    parser.add_argument("--bench-runs", default=BENCH_RUNS,
                        help="folder of the signoff sim of the benches with no row")
    parser.add_argument("--bench-command", required=True, help="the signoff sim command that filled --bench-runs")
    parser.add_argument("--linearity", default=LINEARITY_DIR)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--doc", default=DOC_DIR)
    args = parser.parse_args(argv)

    try:
        datasheet = Datasheet(args.root, args.config, args.signoff, args.bench_runs, args.bench_command,
                              args.linearity, args.pending, args.doc)
        datasheet.write()
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{Path(args.doc) / 'datasheet.md'}: from {datasheet.command}, verdict {datasheet.report['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
