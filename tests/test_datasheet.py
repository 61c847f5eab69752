"""Datasheet generator on a sample sign-off with synthetic waveforms."""

import json
import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet.py"
LAYOUT = Path(__file__).resolve().parent.parent / "doc" / "core_layout.png"
CORNERS = ["typical", "slow_hot"]
BENCH_COMMAND = "signoff sim signoff/kadwakebuffer.toml psrr supply --out bench_runs"
EXTRACTED = "core extracted, gate and shifters schematic"


# synthetic runs

def write_table(path, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Note: Simulation executed from .control section"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def fill_runs(project):
    spec = project / "run" / "spec"
    time = np.linspace(0, 8e-6, 8001)
    for corner, tau in zip(CORNERS, [0.2e-6, 0.25e-6]):
        vin = np.where(time < 1e-6, 0.5, 1.7)
        vout = 1.7 - 1.2 * np.exp(-np.clip(time - 1e-6, 0, None) / tau)
        write_table(spec / "settle" / corner / "settle.txt", time, vout, time, vin)

        sweep = np.linspace(0.5, 1.7, 241)
        write_table(spec / "inl" / corner / "inl.txt", sweep, sweep + 1e-3 * (sweep - 1.1) ** 3)

        ready = 7.25
        write_log(spec / "wake" / corner / "run.log", {
            "pd_low_us": 1.0, "bias_en_us": 1.25, "bias_lines_up_us": 2.0, "gate_en_us": 3.75,
            "ready_us": ready, "in_band_before_rdy_us": 1.5, "wake_us": 6.25})

    frequency = np.logspace(0, 9, 361)
    for folder in ["typical_cload_15p_temp_-40", "typical_gate_0_temp_-40", "slow_hot_gate_0_temp_-40"]:
        gain = 1e4 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e7)
        write_table(spec / "loop" / folder / "loop.txt", frequency, 20 * np.log10(np.abs(gain)),
                    frequency, np.degrees(np.unwrap(np.angle(gain))))

    wake_time = np.linspace(0, 18e-6, 1801)
    step = lambda at: np.where(wake_time > at, 1.2, 0.0)  # noqa: E731
    vout = np.where(wake_time > 3.75e-6, 1.7 * (1 - np.exp(-(wake_time - 3.75e-6) / 0.3e-6)), 0.0)
    write_table(spec / "wake" / "typical" / "wake.txt", wake_time, 1.2 - step(1e-6), step(1.25e-6),
                step(3.75e-6), step(7.25e-6), np.maximum(vout, 0.25), vout, np.abs(vout - 1.7))

    benches = project / "bench_runs" / "spec"
    for corner, rejection in zip(CORNERS, [69.0, 58.0]):
        write_log(benches / "psrr" / corner / "run.log",
                  {"psrr_1k_db": rejection, "psrr_100k_db": rejection - 9, "psrr_1m_db": rejection - 27})
        rolloff = rejection - 10 * np.log10(1 + (frequency / 1e5) ** 2)
        write_table(benches / "psrr" / corner / "psrr.txt", frequency, rolloff)
        write_log(benches / "supply" / corner / "run.log", {"sleep_step_mv": -1.35})


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASES, root)
    fill_runs(root)
    (root / "doc").mkdir()
    shutil.copy(LAYOUT, root / "doc" / "core_layout.png")
    return root


def generate(project, config="signoff/kadwakebuffer.toml", *extra):
    args = ["--root", str(project), "--config", config, "--signoff", "run", "--bench-runs", "bench_runs",
            "--bench-command", BENCH_COMMAND, "--linearity", "linearity", "--doc", "doc", *extra]
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def performance_row(text, about):
    rows = [line for line in text.splitlines() if line.startswith(f"| {about} |")]
    assert len(rows) == 1, about
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# netlist labels

def test_label_comes_from_the_configuration_not_the_values_file():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    settle = [line for line in (CASES / "run" / "spec" / "values.csv").read_text().splitlines()
              if line.startswith("settle,")]
    assert settle and all(line.endswith(",schematic") for line in settle)
    assert [value.row for value in values].count("settle") == len(settle)

    extracted = datasheet.load_config("signoff/kadwakebuffer.toml", CASES)
    assert datasheet.netlist_label(extracted, "settle") == EXTRACTED
    assert datasheet.netlist_label(extracted, "model") == "model"
    assert datasheet.netlist_label(extracted, "sequencer_sim") == "logic"
    assert datasheet.netlist_label(extracted, "sequencer_flow") == "no bench yet"

    schematic = datasheet.load_config("signoff/schematic.toml", CASES)
    assert datasheet.netlist_label(schematic, "settle") == "schematic"
    assert datasheet.netlist_label(schematic, "model") == "model"


def test_every_cell_drawn_is_extracted():
    config = datasheet.load_config("signoff/kadwakebuffer.toml", CASES)
    config["cell"] = [{"name": name, "layout": f"{name}.gds"} for name in config["library"]["cells"]]
    assert datasheet.netlist_label(config, "settle") == "extracted"


def test_datasheet_labels_rows_from_the_configuration(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    assert performance_row(text, "Settling of a 0.5 to 1.7 V step to within 0.24 mV")[5] == EXTRACTED
    assert performance_row(text, "Settling time of the model against the transistors")[5] == "model"

    result = generate(project, "signoff/schematic.toml")
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    assert performance_row(text, "Settling of a 0.5 to 1.7 V step to within 0.24 mV")[5] == "schematic"
    assert EXTRACTED not in text


# the generated files

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), data


def test_datasheet_and_plots_say_they_are_generated(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    assert text.startswith("<!-- Generated by scripts/datasheet.py")
    assert "`signoff run signoff/kadwakebuffer.toml --only spec` (signoff 1.6c, verdict PARTIAL)" in text
    assert BENCH_COMMAND in text

    for name in ["settle", "loop", "inl", "wake", "psrr"]:
        (width, height), data = png_size(project / "doc" / f"datasheet_{name}.png")
        assert (width, height) == (800, 500)
        assert len(data) < 100_000
        assert b"Generated by scripts/datasheet.py" in data


def test_figures_land_in_their_tables(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()

    settle = performance_row(text, "Settling of a 0.5 to 1.7 V step to within 0.24 mV")
    assert settle[1:5] == ["at most 5 us", "1.72 us", "2.00 us", "slow_hot"]
    margin = performance_row(text, "Phase margin with the gate open at -40 C")
    assert margin[2:5] == ["78.2 deg", "76.5 deg", "slow_hot, gate open, -40 C"]
    offset = performance_row(text, "Offset at 1.1 V with no mismatch (our own row)")
    assert offset[1] == "-1 to 1 mV"

    assert "| typical | 69.0 dB | 60.0 dB | 42.0 dB |" in text
    assert "| slow_hot | 58.0 dB | 49.0 dB | 31.0 dB |" in text
    assert "| slow_hot | -1.35 mV |" in text
    assert "| slow_hot | 6.25 us | 1.50 us |" in text
    assert "| load within 0.24 mV of final | 4.75 us |" in text


def test_pending_and_unmeasured_rows_are_marked(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    row = performance_row(text, "Settling time of the model against the transistors")
    assert row[2:5] == ["", "", ""]
    assert row[6] == "not run, open: the model is not built yet"
    assert performance_row(text, "Sequencer bench, failed checks")[6] == "met"


# the linearity record

def write_record(folder, name, **changes):
    record = {"corner": name, "command": f"make linearity CORNER={name}", "levels": 1024, "seed": 7,
              "sampled_inl_mv": 0.012, "worst_step_error_mv": 0.03, "wall_seconds": 95.0, **changes}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(record))


def test_linearity_record_absent_says_not_run(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    assert "`make linearity`) was not run" in (project / "doc" / "datasheet.md").read_text()


def test_linearity_record_present(project):
    write_record(project / "linearity", "typical")
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    assert "| typical | 1024 | 7 | 0.0120 mV | 0.0300 mV | 95 s | `make linearity CORNER=typical` | model |" in text
    assert "| slow_hot | not run |" in text


def test_failed_linearity_record_is_shown_as_failed(project):
    write_record(project / "linearity", "slow_hot", sampled_inl_mv=None, worst_step_error_mv=None,
                 error="ngspice stopped")
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text = (project / "doc" / "datasheet.md").read_text()
    assert "| slow_hot | 1024 | 7 | failed: ngspice stopped | | 95 s |" in text


@pytest.mark.parametrize("changes", [{"sampled_inl_mv": "small"}, {"corner": "slow"},
                                     {"sampled_inl_mv": None}, {"error": 3}])
def test_garbled_linearity_record_fails(project, changes):
    write_record(project / "linearity", "typical", **changes)
    result = generate(project)
    assert result.returncode != 0
    assert "typical.json" in result.stderr


def test_linearity_record_without_a_key_fails(project):
    write_record(project / "linearity", "typical")
    path = project / "linearity" / "typical.json"
    record = json.loads(path.read_text())
    del record["worst_step_error_mv"]
    path.write_text(json.dumps(record))
    result = generate(project)
    assert result.returncode != 0 and "worst_step_error_mv" in result.stderr


# missing or garbled inputs

def test_missing_report_fails(project):
    (project / "run" / "report.json").unlink()
    result = generate(project)
    assert result.returncode != 0
    assert "report.json: no such file" in result.stderr
    assert not (project / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("line", [
    "settle,slow,1.7x,us,schematic",
    "settle,slow,1.7,us",
    "settle,,1.7,us,schematic",
])
def test_garbled_values_line_fails(project, line):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    result = generate(project)
    assert result.returncode != 0
    assert "values.csv: line 15" in result.stderr


def test_values_of_an_unknown_row_fail(project):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + "gain,typical,80,dB,schematic\n")
    result = generate(project)
    assert result.returncode != 0 and "gain is no row" in result.stderr


def test_unknown_status_in_the_table_fails(project):
    path = project / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met |", "| fine |"))
    result = generate(project)
    assert result.returncode != 0 and "unknown status" in result.stderr


def test_table_of_another_configuration_fails(project):
    path = project / "run" / "spec" / "table.md"
    path.write_text(path.read_text().replace("PD low to RDY", "PD low to RDY, old wording"))
    result = generate(project)
    assert result.returncode != 0 and "does not match the configuration" in result.stderr


def test_figure_missing_from_a_log_fails(project):
    write_log(project / "bench_runs" / "spec" / "psrr" / "slow_hot" / "run.log", {"psrr_1k_db": 58.0})
    result = generate(project)
    assert result.returncode != 0 and "psrr_100k_db is not printed" in result.stderr


def test_missing_waveform_fails(project):
    (project / "run" / "spec" / "wake" / "typical" / "wake.txt").unlink()
    result = generate(project)
    assert result.returncode != 0 and "wake.txt: no such file" in result.stderr


def test_missing_layout_picture_fails(project):
    (project / "doc" / "core_layout.png").unlink()
    result = generate(project)
    assert result.returncode != 0 and "core_layout.png: no such file" in result.stderr


def test_nan_figure_fails(project):
    write_log(project / "run" / "spec" / "wake" / "slow_hot" / "run.log", {
        "pd_low_us": 1.0, "bias_en_us": 1.25, "bias_lines_up_us": 2.0, "gate_en_us": 3.75,
        "ready_us": 7.25, "in_band_before_rdy_us": math.nan})
    result = generate(project)
    assert result.returncode != 0 and "in_band_before_rdy_us is nan" in result.stderr


# small parts

def value(where, number):
    return datasheet.Value("row", where, number, "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_either_order(order):
    low, high = value("typical", 1.2), value("slow_hot", 2.0)
    assert datasheet.worst([low, high][::order], maximum=5).where == "slow_hot"
    assert datasheet.worst([low, high][::order], minimum=0).where == "typical"

    inside, near_low = value("typical", 0.5), value("slow_hot", -0.9)
    assert datasheet.worst([inside, near_low][::order], minimum=-1, maximum=1).where == "slow_hot"


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_step_in_either_order_and_sign(order, sign):
    steps = [("typical", -1.39 * sign), ("skewed_cold", 1.95 * sign), ("slow_hot", -0.7 * sign)][::order]
    assert datasheet.largest_magnitude(dict(steps)) == "skewed_cold"


def test_worst_takes_nan_first():
    assert datasheet.worst([value("typical", 1.0), value("slow", math.nan)], maximum=5).where == "slow"


def test_signoff_command_names_the_checks_of_a_partial_run():
    report = {"not_run": ["lock", "faults"], "checks": {"lock": {}, "spec": {}, "goals": {}, "faults": {}}}
    assert datasheet.signoff_command("signoff/x.toml", report) == "signoff run signoff/x.toml --only spec,goals"
    report["not_run"] = []
    assert datasheet.signoff_command("signoff/x.toml", report) == "signoff run signoff/x.toml"


def test_place_and_run_folder():
    assert datasheet.place("fast_hot cload=10p temp=-40") == "fast_hot, 10 pF, -40 C"
    assert datasheet.place("typical gate=0 temp=105") == "typical, gate open, 105 C"
    assert datasheet.place("typical, sigma of 30 samples") == "typical, sigma of 30 samples"
    assert datasheet.run_folder("fast_hot gate=0 temp=-40") == "fast_hot_gate_0_temp_-40"


def test_printed_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psrr_1k_db          =  6.907524e+01\npsrr_1k_db = 6.9075240000e+01\n"
                   "v(vout) = 1.1\nin_band_before_rdy_us = -2.5e-01\n")
    assert datasheet.read_printed(log) == {"psrr_1k_db": 69.07524, "in_band_before_rdy_us": -0.25}
