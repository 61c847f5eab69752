#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the last sign-off of the buffer."""

import argparse
import csv
import json
import math
import re
import string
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
TEMPLATE = Path(__file__).resolve().with_name("datasheet.md.in")
CONFIG = "signoff/kadwakebuffer.toml"
SIGNOFF_DIR = "build/signoff/kadwakebuffer"
BENCH_RUNS = "build/datasheet"
LINEARITY_DIR = "build/linearity"
LINEARITY_CORNERS = ["typical", "slow_hot"]
LINEARITY_KEYS = ["corner", "fast", "window_us", "command", "levels", "seed", "sampled_inl_mv", "worst_step_error_mv",
                  "wall_seconds"]
PENDING = "signoff/pending"
DOC_DIR = "doc"
LAYOUT_PNG = "core_layout.png"

MODES = {"0": "2 us", "1": "1 us"}
MODE_LINES = {"0": "-", "1": "--"}
SETTLE_ROWS = {"0": "settle_mode_2us", "1": "settle_mode_1us"}
SLEEP_ROW = "sleep_step"
# The supply bench holds FAST_EN through sleep entry, which the sequencer does not.
CONDITIONAL_MET = {(SLEEP_ROW, "1"): "with FAST_EN held high through sleep entry, fails with FAST_EN falling on PD's edge"}
# the supply deck's default level, the one that the current rows run at
CURRENT_LEVEL = "1.7"
WAKE_FIGURES = ["pd_low_us", "bias_en_us", "bias_lines_up_us", "gate_en_us", "ready_us", "in_band_before_rdy_us"]
PSRR_FIGURES = ["psrr_1k_db", "psrr_100k_db", "psrr_1m_db"]
BAND_MV = 0.24
FIGURE_SIZE = (8, 5)
DPI = 100

CELL_WORDS = {"core": "core", "tgate": "gate", "lvlshift": "shifters"}
CONDITION_WORDS = {
    "cload": lambda value: f"{value.rstrip('p')} pF",
    "temp": lambda value: f"{value} C",
    "gate": lambda value: "gate open" if value == "0" else "gate closed",
    "fast": lambda value: f"{MODES[value]} mode",
    "level": lambda value: f"load at {value} V",
}
PAIR_WORDS = {"settle": "settling time", "slew": "slew rate", "tau": "linear time constant", "inl": "INL"}
UNIT_WORDS = {"us": "us", "ns": "ns", "mv": "mV", "uv": "uV", "ua": "uA", "na": "nA", "pct": "%", "mhz": "MHz",
              "deg": "deg", "db": "dB", "v": "V", "pf": "pF", "v_per_us": "V/us"}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")
PRINTED = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PENDING_LINE = re.compile(r"^(\S+)\s+(.+)$")
PAIR = re.compile(r"^(\w+?)_transistor_(\w+)$")
WAIT_COUNT = re.compile(r"^\.param\s+(wait_bias|wait_gate)\s*=\s*\{\s*fast\s*\?\s*(\d+)\s*:\s*(\d+)\s*\}", re.M)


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


# configuration

def load_config(path, root):
    """The configuration with its included files, whose tables add up as signoff's do."""
    path = existing(Path(root) / path)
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


def netlist_label(config, bench_name):
    """What a bench simulates, from the cells with a layout key, since the values file says schematic
    whenever one cell has none. Every deck bench holds every cell, and a command bench is the model or logic."""
    bench = {bench["name"]: bench for bench in config.get("bench", [])}.get(bench_name)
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
    parts = [f"{join_words(extracted)} extracted"] if extracted else []
    if schematic:
        parts.append(f"{join_words(schematic)} schematic")
    return ", ".join(parts)


def join_words(cells):
    words = [CELL_WORDS.get(cell, cell) for cell in cells]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# sign-off outputs

def existing(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def read_values(path):
    with existing(path).open(newline="") as handle:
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
    lines = [line for line in existing(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not the sign-off's table")

    rows = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {line_number} is not a row of {len(TABLE_HEADER)} cells")
        about, status = cells[0], cells[-1]
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{path}: line {line_number} has an unknown status ({status!r})")
        if about in rows:
            raise DatasheetError(f"{path}: line {line_number} repeats the row {about!r}")
        rows[about] = (match.group(1), bool(match.group(3)))
    return rows


def split_cells(line):
    line = line.strip()
    return [cell.strip() for cell in line[1:-1].split("|")] if line[:1] == line[-1:] == "|" else None


def read_report(path):
    try:
        report = json.loads(existing(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "version", "not_run", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def read_pending(path):
    pending = {}
    for line_number, line in enumerate(existing(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PENDING_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}: line {line_number} has no reason")
        pending[match.group(1)] = match.group(2).strip()
    return pending


def read_printed(path):
    """Figures printed as name = number in an ngspice log, the last value of each name."""
    figures = {}
    for line in existing(path).read_text(errors="replace").splitlines():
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
    if not math.isfinite(figures[name]):
        raise DatasheetError(f"{path}: {name} is {figures[name]}")
    return figures[name]


def read_wait_counts(deck):
    """WAIT_BIAS and WAIT_GATE of each mode, from the wake deck that the sign-off ran."""
    counts = {name: {"1": int(fast), "0": int(slow)} for name, fast, slow in WAIT_COUNT.findall(
        existing(deck).read_text())}
    if set(counts) != {"wait_bias", "wait_gate"}:
        raise DatasheetError(f"{deck}: no wait_bias and wait_gate set by fast")
    return counts


def read_linearity(folder, corners):
    """The linearity records that exist, by corner and mode; None where a run has none."""
    records = {}
    for corner, mode in [(corner, mode) for corner in corners for mode in MODES]:
        path = Path(folder) / f"{corner}_{MODES[mode].replace(' ', '')}.json"
        if not path.exists():
            records[corner, mode] = None
            continue
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        missing = [key for key in LINEARITY_KEYS if key not in record]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        if record["corner"] != corner or str(record["fast"]) != mode:
            raise DatasheetError(f"{path}: the record is for {record['corner']} at fast = {record['fast']}")
        # A failed run has no figures, and its error is shown in their place.
        failed = record.get("error")
        if failed is not None and not isinstance(failed, str):
            raise DatasheetError(f"{path}: error is not text")
        keys = ("window_us", "levels", "seed", "wall_seconds") if failed else LINEARITY_KEYS[4:] + ["window_us"]
        wrong = [key for key in keys if type(record[key]) not in (int, float)]
        if wrong:
            raise DatasheetError(f"{path}: {wrong[0]} is not a number")
        records[corner, mode] = record
    return records


def mode_runs(folder, corners):
    """A bench's run folders by corner and mode, from a signoff sim at --at fast=0,1."""
    runs = {}
    for path in Path(folder).glob("*_fast_*"):
        corner, _, fast = path.name.rpartition("_fast_")
        if re.fullmatch(r"\d+(\.0*)?", fast):
            runs[corner, str(int(float(fast)))] = path
    missing = [f"{corner} fast={mode}" for corner in corners for mode in MODES if (corner, mode) not in runs]
    if missing:
        raise DatasheetError(f"{folder}: no run at {', '.join(missing)}")
    return runs


# places and numbers

def run_folder(where):
    """A run's folder from its place in the values file (typical cload=10p temp=-40)."""
    return re.sub(r"[ =]", "_", where.split(",")[0].strip())


def conditions(where):
    """The conditions of a place in the values file, typical fast=1 level=0.5 as {fast: 1, level: 0.5}.
    What follows a comma, as in "typical fast=1, sigma of 30 samples", is a note and not a condition."""
    place = where.split(",")[0]
    return dict(token.partition("=")[::2] for token in place.split()[1:] if "=" in token)


def mode_of(where):
    """The settling mode of a place; a run that sets none is in the 2 us mode, the decks' default."""
    return conditions(where).get("fast", "0")


def place(where):
    """typical cload=10p temp=-40 as typical, 10 pF, -40 C; a note after a comma is kept as it is."""
    place, comma, note = where.partition(",")
    corner, _, rest = place.partition(" ")
    words = [corner]
    for token in rest.split():
        name, _, value = token.partition("=")
        words.append(CONDITION_WORDS[name](value) if name in CONDITION_WORDS and value else token)
    if comma:
        words.append(note.strip())
    return ", ".join(words)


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


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def signoff_command(config_path, report):
    """The command that left the report, from the checks that it ran."""
    command = f"signoff run {config_path}"
    not_run = list(report["not_run"])
    if not_run:
        ran = [check for check in report["checks"] if check not in not_run]
        command += " --only " + ",".join(ran)
    return command


# the sign-off run

class Signoff:
    """The configuration and the outputs of its last run."""

    def __init__(self, root, config_path, signoff_dir, pending_path):
        self.root = Path(root)
        self.config_path = config_path
        self.config = load_config(config_path, root)
        self.corners = [corner["name"] for corner in self.config.get("corner", [])]
        if not self.corners:
            raise DatasheetError("the configuration has no corners")
        self.rows = {row["name"]: row for row in self.config.get("spec", [])}
        # rows of the configuration itself, not of the locked limits that it includes
        self.own = {row["name"] for row in tomllib.loads((self.root / config_path).read_text()).get("spec", [])}
        self.name = Path(config_path).stem

        folder = self.root / signoff_dir
        self.report = read_report(folder / "report.json")
        self.table = read_table(folder / "spec" / "table.md")
        self.values = read_values(folder / "spec" / "values.csv")
        self.spec_dir = folder / "spec"
        self.command = signoff_command(config_path, self.report)
        self.pending = read_pending(self.root / pending_path)
        self.check_rows()

    def check_rows(self):
        abouts = {row.get("about", name) for name, row in self.rows.items()}
        missing, stale = sorted(abouts - set(self.table)), sorted(set(self.table) - abouts)
        if missing or stale:
            raise DatasheetError("the sign-off's table does not match the configuration "
                                 f"(missing {missing}, not configured {stale}); run the sign-off again")
        for value in self.values:
            if value.row not in self.rows:
                raise DatasheetError(f"values.csv: {value.row} is no row of the configuration")

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the configuration has no {name} row")
        return self.rows[name]

    def bench_of(self, name):
        return self.row(name)["figure"].split(".", 1)[0]

    def label(self, bench):
        return netlist_label(self.config, bench)

    def entry(self, name):
        return self.table[self.row(name).get("about", name)]

    def values_of(self, name):
        return [value for value in self.values if value.row == name]

    def worst_of(self, name, values=None):
        row = self.row(name)
        return worst(self.values_of(name) if values is None else values, row.get("min"), row.get("max"))

    def by_mode(self, name):
        """The row's values by settling mode, in the order of MODES."""
        groups = {}
        for value in self.values_of(name):
            groups.setdefault(mode_of(value.where), []).append(value)
        return {mode: groups[mode] for mode in MODES if mode in groups}

    def where(self, name, corner, **wanted):
        """The place of the row's value at a corner under the given conditions."""
        for value in self.values_of(name):
            found = conditions(value.where)
            if value.corner == corner and all(found.get(key) == str(item) for key, item in wanted.items()):
                return value.where
        raise DatasheetError(f"values.csv: {name} has no value at {corner} with {wanted}")

    def run_dir(self, name, where):
        return self.spec_dir / self.bench_of(name) / run_folder(where)

    def status(self, name, values=None):
        """The row's status, or that of the values of one mode where they are given."""
        status, stretch = self.entry(name)
        words = {"met": "met", "missed": "missed", "measured": "measured", "not measured": "not measured"}[status]
        if values and status in ("met", "missed"):
            row = self.rows[name]
            picked = self.worst_of(name, values)
            fails = math.isnan(picked.value) or margin(picked.value, row.get("min"), row.get("max")) < 0
            words = "missed" if fails else "met"
        if stretch:
            words += " (stretch)"
        key = f"{self.name}:spec:{name}"
        if key in self.pending:
            words += f", open: {self.pending[key]}"
        return words

    def typical(self, name, values):
        values = [value for value in values if value.corner == "typical"]
        return self.with_unit(name, self.worst_of(name, values).value) if values else ""

    def with_unit(self, name, value):
        unit = self.rows[name].get("unit")
        return f"{number(value)} {unit}" if unit else number(value)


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


def plot_settle(cases, path, source):
    figure, (response, error) = new_figure(2, [1, 1.3])
    for folder, label in cases:
        time, vout, vin = measure.read_settle(folder / "settle.txt")
        start = measure.step_instant(time, vin)
        settled = measure.settling_time(time, vout, vin)
        elapsed = (time - start) * 1e6
        line, = response.plot(elapsed, vout, label=f"{label}, {settled * 1e6:.2f} us")
        error.semilogy(elapsed, np.maximum(np.abs(vout - vout[-1]) * 1e3, 1e-4), color=line.get_color())
        error.axvline(settled * 1e6, color=line.get_color(), linestyle=":")
    response.plot(elapsed, vin, color="0.6", linewidth=0.8, label="VIN")
    error.axhline(BAND_MV, color="black", linestyle="--", linewidth=0.8, label=f"{BAND_MV} mV band")
    response.set(ylabel="VOUT (V)", title="Settling of the 0.5 to 1.7 V step into 15 pF")
    response.legend(loc="lower right", fontsize=8)
    error.set(ylabel="|VOUT - final| (mV)", xlabel="time from the input step (us)", xlim=(-0.5, 3), ylim=(1e-3, 2e3))
    error.legend(loc="upper right", fontsize=8)
    save(figure, path, source)


def plot_loop(cases, path, source):
    """Each case is a mode, a colour index, a run folder and a label."""
    figure, (gain, phase) = new_figure(2)
    for mode, colour, folder, label in cases:
        frequency, gain_db, frequency_phase, phase_deg = measure.read_columns(folder / "loop.txt", 4)
        if not np.allclose(frequency, frequency_phase):
            raise DatasheetError(f"{folder}/loop.txt: the frequency columns differ")
        phase_deg = phase_deg - 360 * np.round(phase_deg[0] / 360)
        style = {"color": f"C{colour}", "linestyle": MODE_LINES[mode]}
        gain.semilogx(frequency, gain_db, label=label, **style)
        phase.semilogx(frequency, phase_deg, **style)
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    gain.set(ylabel="loop gain (dB)", ylim=(-60, 100), title="Loop gain, broken at the inverting input")
    gain.legend(loc="lower left", fontsize=7)
    phase.set(ylabel="loop phase (deg)", ylim=(-270, 10), xlabel="frequency (Hz)")
    save(figure, path, source)


def plot_lines(curves, path, source, log_x=False, **labels):
    """Each curve is x, y, a colour index, a mode and a label."""
    figure, (axis,) = new_figure()
    for x, y, colour, mode, label in curves:
        (axis.semilogx if log_x else axis.plot)(x, y, color=f"C{colour}", linestyle=MODE_LINES[mode], label=label)
    axis.set(**labels)
    axis.legend(fontsize=7, ncol=2)
    save(figure, path, source)


def plot_wake(timing, path, source):
    figure, (logic, analog, error) = new_figure(3, [1.2, 1.2, 1.2])
    signals = ["PD", "BIAS_EN", "GATE_EN", "RDY"]
    for mode in MODES:
        figures = timing["typical", mode]
        columns = measure.read_columns(figures["folder"] / "wake.txt", 8)
        time, traces, outa, vout, band_error = columns[0] * 1e6, columns[1:5], columns[5], columns[6], columns[7]
        vddd = max(np.max(traces[0]), 1e-3)
        style = {"color": f"C{int(mode)}", "linestyle": MODE_LINES[mode], "linewidth": 1}
        for offset, signal in enumerate(traces[::-1]):
            logic.plot(time, offset * 1.5 + signal / vddd, **style)
        analog.plot(time, outa, alpha=0.4, label=f"OUTA, {MODES[mode]} mode", **style)
        analog.plot(time, vout, label=f"VOUT, {MODES[mode]} mode", **style)
        error.semilogy(time, np.maximum(band_error * 1e3, 1e-4), **style)
        error.axvline(figures["ready_us"], color="0.5", linestyle=":")
        error.text(figures["ready_us"] + 0.1, 0.01 * 10 ** (2 * int(mode)),
                   f"{MODES[mode]} mode, {figures['ready_us'] - figures['band_us']:.2f} us in band before RDY",
                   ha="left", fontsize=7, color=style["color"])
    for offset, name in enumerate(signals[::-1]):
        logic.text(-0.1, offset * 1.5 + 0.3, name, fontsize=7, ha="right")
    logic.set(yticks=[], title="Wake-up at typical into 15 pF from 0 V, VIN at 1.7 V")
    analog.set(ylabel="V")
    analog.legend(loc="lower right", fontsize=7, ncol=2)
    error.axhline(BAND_MV, color="black", linestyle="--", linewidth=0.8)
    error.set(ylim=(1e-3, 3e3), ylabel="|VOUT - final| (mV)", xlabel="time (us)",
              xlim=(0, max(timing["typical", mode]["ready_us"] for mode in MODES) + 3))
    save(figure, path, source)


# sections

def performance_section(signoff):
    """One line for each row and settling mode; the logic rows have no mode."""
    rows = []
    for name, row in signoff.rows.items():
        about = row.get("about", name)
        if name in signoff.own and "our own row" not in about:
            about += " (our own row)"
        label = signoff.label(signoff.bench_of(name))
        groups = signoff.by_mode(name) if signoff.entry(name)[0] != "not measured" else {}
        if not groups:
            rows.append([about, "", limit_text(row), "", "", "", label, signoff.status(name)])
        for mode, values in groups.items():
            picked = signoff.worst_of(name, values)
            named = any("fast" in conditions(value.where) for value in values)
            status = signoff.status(name, values)
            if status == "met" and (name, mode) in CONDITIONAL_MET:
                status = f"met {CONDITIONAL_MET[name, mode]}"
            rows.append([about, MODES[mode] if named else "", limit_text(row),
                         signoff.typical(name, values), signoff.with_unit(name, picked.value), place(picked.where),
                         label, status])
    header = ["Row", "Mode", "Limit", "Typical", "Worst", "At", "Netlist", "Status"]
    return {"performance_table": table(header, rows)}


def corner_section(signoff):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:.1f} V",
             f"{corner.get('params', {}).get('vddd', 0):g} V", f"{corner['temp']:g} C"]
            for corner in signoff.config["corner"]]
    return {"corner_table": table(["Corner", "Process", "VDDA", "VDDD", "Temperature"], rows)}


def current_section(signoff):
    figures = {"Active": ("active_ua", "uA"), "Power-down": ("powerdown_na", "nA"),
               "Enable buffers asleep": ("buffers_na", "nA")}
    header = ["Corner"] + [f"{state}, {MODES[mode]} mode" for state in figures for mode in MODES]
    rows = []
    for corner in signoff.corners:
        cells = [corner]
        for figure, unit in figures.values():
            for mode in MODES:
                where = signoff.where(SLEEP_ROW, corner, fast=mode, level=CURRENT_LEVEL)
                cells.append(f"{number(printed_figure(signoff.run_dir(SLEEP_ROW, where) / 'run.log', figure))} {unit}")
        rows.append(cells)
    return {"current_table": table(header, rows), "current_level": CURRENT_LEVEL}


def settle_section(signoff, doc_dir):
    cases, worst_corners = [], []
    for mode, name in SETTLE_ROWS.items():
        worst_where = signoff.worst_of(name).where
        worst_corners.append(f"{worst_where.split()[0]} in the {MODES[mode]} mode")
        for where in dict.fromkeys([signoff.where(name, "typical"), worst_where]):
            cases.append((signoff.run_dir(name, where), place(where)))
    plot_settle(cases, doc_dir / "datasheet_settle.png", f"{signoff.command}, {signoff.label('settle')}")
    return {"settle_worst": " and ".join(worst_corners)}


def draw_loop(signoff, doc_dir):
    margins = {value.where: value.value for name in ("phase_margin", "phase_margin_open")
               for value in signoff.values_of(name)}
    cases = []
    for mode in MODES:
        wheres = [signoff.where("phase_margin", "typical", cload="15p", temp=-40, fast=mode),
                  signoff.where("phase_margin_open", "typical", temp=-40, fast=mode),
                  signoff.worst_of("phase_margin_open", signoff.by_mode("phase_margin_open")[mode]).where]
        for colour, where in enumerate(dict.fromkeys(wheres)):
            cases.append((mode, colour, signoff.run_dir("phase_margin", where),
                          f"{place(where)}, {margins[where]:.1f} deg margin"))
    plot_loop(cases, doc_dir / "datasheet_loop.png", f"{signoff.command}, {signoff.label('loop')}")


def draw_inl(signoff, doc_dir):
    curves = []
    for colour, corner in enumerate(signoff.corners):
        for mode in MODES:
            folder = signoff.run_dir("inl", signoff.where("inl", corner, fast=mode))
            vin, vout = measure.read_columns(folder / "inl.txt", 2)
            residual = measure.inl_residual(vin, vout)
            label = f"{corner}, {MODES[mode]}, {np.max(np.abs(residual)) * 1e3:.3g} mV"
            curves.append((vin, residual * 1e6, colour, mode, label))
    plot_lines(curves, doc_dir / "datasheet_inl.png", f"{signoff.command}, {signoff.label('inl')}", xlabel="VIN (V)",
               ylabel="VOUT from the best-fit line (uV)", title="INL of the DC sweep from 0.5 to 1.7 V")


def linearity_section(records):
    if all(record is None for record in records.values()):
        return {"linearity_table": "It was not run for this datasheet, so it has no figures here."}
    rows = []
    for (corner, mode), record in records.items():
        if record is None:
            rows.append([corner, MODES[mode], "not run"] + [""] * 7)
            continue
        if record.get("error"):
            figures = [f"failed: {record['error']}", ""]
        else:
            figures = [f"{number(record[key])} mV" for key in ("sampled_inl_mv", "worst_step_error_mv")]
        rows.append([corner, MODES[mode], f"{record['window_us']:g} us", record["levels"], record["seed"], *figures,
                     f"{record['wall_seconds']:.0f} s", f"`{record['command']}`", "model"])
    header = ["Corner", "Mode", "Window", "Levels", "Seed", "Sampled INL", "Worst step error", "Run time", "Command",
              "Netlist"]
    return {"linearity_table": table(header, rows)}


def wake_timing(signoff):
    """The wake bench's events by corner and mode, from the runs of the wake row."""
    timing = {}
    for corner in signoff.corners:
        for mode in MODES:
            folder = signoff.run_dir("wake_time", signoff.where("wake_time", corner, fast=mode))
            figures = {name: printed_figure(folder / "run.log", name) for name in WAKE_FIGURES}
            figures["band_us"] = figures["ready_us"] - figures["in_band_before_rdy_us"]
            figures["folder"] = folder
            timing[corner, mode] = figures
    return timing


def wake_section(signoff, doc_dir):
    timing = wake_timing(signoff)
    counts = read_wait_counts(timing["typical", "0"]["folder"] / "run.sp")
    typical = {mode: timing["typical", mode] for mode in MODES}
    waits = [[MODES[mode], f"{counts['wait_bias'][mode]} ({figures['gate_en_us'] - figures['bias_en_us']:.2f} us)",
              f"{counts['wait_gate'][mode]} ({figures['ready_us'] - figures['gate_en_us']:.2f} us)"]
             for mode, figures in typical.items()]

    events = [("BIAS_EN rises", "bias_en_us"), ("bias lines up (VBNC at 95%)", "bias_lines_up_us"),
              ("GATE_EN rises", "gate_en_us"), (f"load within {BAND_MV} mV of final", "band_us"),
              ("RDY rises", "ready_us")]
    event_rows = [[event] + [f"{figures[key] - figures['pd_low_us']:.2f} us" for figures in typical.values()]
                  for event, key in events]
    corner_rows = [[corner, MODES[mode], f"{figures['ready_us'] - figures['pd_low_us']:.2f} us",
                    f"{figures['in_band_before_rdy_us']:.2f} us"]
                   for (corner, mode), figures in timing.items()]

    plot_wake(timing, doc_dir / "datasheet_wake.png", f"{signoff.command}, typical, {signoff.label('wake')}")
    return {
        "wait_table": table(["Mode", "WAIT_BIAS", "WAIT_GATE"], waits),
        "event_table": table(["Event at typical"] + [f"{MODES[mode]} mode" for mode in MODES], event_rows),
        "wake_table": table(["Corner", "Mode", "PD low to RDY", "In band before RDY"], corner_rows),
    }


def psrr_section(signoff, bench_dir, bench_command, doc_dir):
    runs = mode_runs(bench_dir / "psrr", signoff.corners)
    rows = [[corner, MODES[mode]] + [f"{number(printed_figure(runs[corner, mode] / 'run.log', name))} dB"
                                     for name in PSRR_FIGURES]
            for corner in signoff.corners for mode in MODES]
    curves = [(*measure.read_columns(runs[corner, mode] / "psrr.txt", 2), colour, mode, f"{corner}, {MODES[mode]}")
              for colour, corner in enumerate(signoff.corners) for mode in MODES]
    plot_lines(curves, doc_dir / "datasheet_psrr.png", f"{bench_command}, {signoff.label('psrr')}", log_x=True,
               xlabel="frequency (Hz)", ylabel="VDDA to VOUT rejection (dB)",
               title="Supply rejection, follower at 1.1 V into 15 pF")
    return {"psrr_table": table(["Corner", "Mode", "1 kHz", "100 kHz", "1 MHz"], rows), "bench_command": bench_command}


def sleep_section(signoff):
    steps = {(value.corner, mode_of(value.where), conditions(value.where).get("level")): value.value
             for value in signoff.values_of(SLEEP_ROW)}
    if not steps:
        raise DatasheetError(f"values.csv has no value of {SLEEP_ROW}")
    levels = sorted({level for _, _, level in steps}, key=float)
    columns = [(mode, level) for mode in MODES for level in levels]
    rows = [[corner] + ["" if (corner, *column) not in steps else f"{number(steps[corner, *column])} mV"
                        for column in columns] for corner in signoff.corners]
    header = ["Corner"] + [f"{MODES[mode]} mode, {level} V" for mode, level in columns]
    largest = steps[largest_magnitude(steps)]
    warning = ""
    if abs(largest) > BAND_MV:
        warning = (f"The step reaches {number(largest)} mV, more than the {BAND_MV} mV band, so PD should rise only "
                   "after the array has opened its own sampling switches.")
    return {"sleep_table": table(header, rows), "sleep_warning": warning}


def model_pairs(signoff):
    """Figures that the model bench printed on the transistors and on the model, as
    {(stem, unit): {mode: {corner: (transistors, model)}}}, and whether the bench ran at all."""
    wheres = [value.where for name in signoff.rows if signoff.bench_of(name) == "model"
              for value in signoff.values_of(name)]
    pairs = {}
    for where in dict.fromkeys(wheres):
        figures = read_printed(signoff.spec_dir / "model" / run_folder(where) / "command.log")
        for match in filter(None, map(PAIR.match, figures)):
            model = f"{match.group(1)}_model_{match.group(2)}"
            if model in figures:
                runs = pairs.setdefault(match.groups(), {}).setdefault(mode_of(where), {})
                runs[where.split()[0]] = (figures[match.group(0)], figures[model])
    return pairs, bool(wheres)


def model_section(signoff):
    pairs, ran = model_pairs(signoff)
    if not pairs:
        return {"model_table": "The model bench printed no such pair in this sign-off." if ran else
                               "The model bench did not run in this sign-off."}
    rows = []
    for (stem, unit), modes in pairs.items():
        unit = UNIT_WORDS.get(unit, unit)
        for mode, corners in modes.items():
            gaps = {corner: (model - transistors) / abs(transistors) * 100 if transistors else math.inf
                    for corner, (transistors, model) in corners.items()}
            largest = largest_magnitude(gaps)
            typical = [f"{number(figure)} {unit}" for figure in corners.get("typical", ())] or ["", ""]
            rows.append([PAIR_WORDS.get(stem, stem.replace("_", " ")), MODES[mode], *typical,
                         f"{gaps[largest]:+.2f} %", largest])
    header = ["Figure", "Mode", "Transistors at typical", "Model at typical", "Largest difference", "At"]
    source = f"Figures of the model bench (`{signoff.command}`, {signoff.label('settle')} against the model)."
    return {"model_table": f"{table(header, rows)}\n\n{source}"}


# document

def fill(template_path, fields):
    template = string.Template(existing(template_path).read_text())
    names = set(template.get_identifiers())
    if not template.is_valid() or names != set(fields):
        raise DatasheetError(f"{template_path}: the placeholders {sorted(names ^ set(fields))} do not match the "
                             "generator")
    return re.sub(r"\n{3,}", "\n\n", template.substitute(fields))


def write_datasheet(signoff, bench_dir, bench_command, linearity, doc_dir):
    layout = doc_dir / LAYOUT_PNG
    if not layout.is_file():
        raise DatasheetError(f"{layout}: no such file (make layout-png)")
    draw_loop(signoff, doc_dir)
    draw_inl(signoff, doc_dir)
    fields = {
        "generator": GENERATOR,
        "config": signoff.config_path,
        "command": signoff.command,
        "source": f"`{signoff.command}` (signoff {signoff.report['version']}, verdict {signoff.report['verdict']})",
        "transistors": signoff.label("settle"),
        **corner_section(signoff),
        **performance_section(signoff),
        **current_section(signoff),
        **settle_section(signoff, doc_dir),
        **linearity_section(linearity),
        **wake_section(signoff, doc_dir),
        **psrr_section(signoff, bench_dir, bench_command, doc_dir),
        **sleep_section(signoff),
        **model_section(signoff),
    }
    (doc_dir / "datasheet.md").write_text(fill(TEMPLATE, fields))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--signoff", default=SIGNOFF_DIR, help="folder of the last signoff run")
    parser.add_argument("--bench-runs", default=BENCH_RUNS,
                        help="folder of the signoff sim of the benches with no row, at fast=0,1")
    parser.add_argument("--bench-command", required=True, help="the signoff sim command that filled --bench-runs")
    parser.add_argument("--linearity", default=LINEARITY_DIR)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--doc", default=DOC_DIR)
    args = parser.parse_args(argv)

    root = Path(args.root)
    try:
        signoff = Signoff(root, args.config, args.signoff, args.pending)
        linearity = read_linearity(root / args.linearity, LINEARITY_CORNERS)
        write_datasheet(signoff, root / args.bench_runs / "spec", args.bench_command, linearity, root / args.doc)
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{Path(args.doc) / 'datasheet.md'}: from {signoff.command}, verdict {signoff.report['verdict']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
