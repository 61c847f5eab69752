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
BENCH_COMMAND = "signoff sim signoff/kadwakebuffer.toml psrr --at fast=0,1 --out bench_runs"
EXTRACTED = "core extracted, gate and shifters schematic"
DRAWN = "core, gate and shifters extracted"
SCHEMATIC = "core, gate and shifters schematic"
WAKE_DECK = """kadwakebuffer wake-up
.param fast=0
.param wait_bias = {fast ? 25 : 15}
.param wait_gate = {fast ? 20 : 30}
.end
"""


# synthetic runs

def write_table(path, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def write_log(path, figures, name="run.log"):
    path.mkdir(parents=True, exist_ok=True)
    lines = ["Note: Simulation executed from .control section"]
    lines += [f"{figure} = {value:.10e}" for figure, value in figures.items()]
    (path / name).write_text("\n".join(lines) + "\n")


def fill_runs(project):
    spec = project / "run" / "spec"
    time = np.linspace(0, 8e-6, 8001)
    frequency = np.logspace(0, 9, 361)
    wake_time = np.linspace(0, 18e-6, 1801)
    step = lambda at: np.where(wake_time > at, 1.2, 0.0)  # noqa: E731
    for corner, tau in zip(CORNERS, [0.2e-6, 0.25e-6]):
        for mode, speed in [("0", 1.0), ("1", 2.0)]:
            vin = np.where(time < 1e-6, 0.5, 1.7)
            vout = 1.7 - 1.2 * np.exp(-np.clip(time - 1e-6, 0, None) * speed / tau)
            write_table(spec / "settle" / f"{corner}_fast_{mode}" / "settle.txt", time, vout, time, vin)

            sweep = np.linspace(0.5, 1.7, 241)
            write_table(spec / "inl" / f"{corner}_fast_{mode}" / "inl.txt", sweep, sweep + 1e-3 * (sweep - 1.1) ** 3)

            wake = spec / "wake" / f"{corner}_fast_{mode}"
            gate = 1.75e-6 + 1e-6 * float(mode)
            write_log(wake, {"pd_low_us": 1.0, "bias_en_us": 1.25, "bias_lines_up_us": 2.0 + float(mode),
                             "gate_en_us": 1.0 + gate * 1e6, "ready_us": 7.25,
                             "in_band_before_rdy_us": 1.5 + float(mode), "wake_us": 6.25})
            (wake / "run.sp").write_text(WAKE_DECK)
            load = np.where(wake_time > gate, 1.7 * (1 - np.exp(-(wake_time - gate) / 0.3e-6)), 0.0)
            write_table(wake / "wake.txt", wake_time, 1.2 - step(1e-6), step(1.25e-6), step(gate + 1e-6),
                        step(7.25e-6), np.maximum(load, 0.25), load, np.abs(load - 1.7))

            for level, sleep in [("0.5", -0.1), ("1.7", 0.05)]:
                write_log(spec / "supply" / f"{corner}_fast_{mode}_level_{level}",
                          {"active_ua": 50.0 * (1 + float(mode)) + (corner == "slow_hot"),
                           "powerdown_na": 32.5 + float(mode), "buffers_na": 30.0 + 2 * float(mode),
                           "sleep_step_mv": sleep})

            rejection = 69.0 - 11 * (corner == "slow_hot") + float(mode)
            psrr = project / "bench_runs" / "spec" / "psrr" / f"{corner}_fast_{mode}.0"
            write_log(psrr, {"psrr_1k_db": rejection, "psrr_100k_db": rejection - 9, "psrr_1m_db": rejection - 27})
            write_table(psrr / "psrr.txt", frequency, rejection - 10 * np.log10(1 + (frequency / 1e5) ** 2))

    gain = 1e4 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e7)
    for folder in ["typical_cload_15p_temp_-40", "typical_gate_0_temp_-40", "slow_hot_gate_0_temp_-40"]:
        for mode in ["0", "1"]:
            write_table(spec / "loop" / f"{folder}_fast_{mode}" / "loop.txt", frequency,
                        20 * np.log10(np.abs(gain)), frequency, np.degrees(np.unwrap(np.angle(gain))))


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASES, root)
    fill_runs(root)
    (root / "doc").mkdir()
    shutil.copy(LAYOUT, root / "doc" / "core_layout.png")
    return root


def generate(project, config="signoff/kadwakebuffer.toml"):
    args = ["--root", str(project), "--config", config, "--signoff", "run", "--bench-runs", "bench_runs",
            "--bench-command", BENCH_COMMAND, "--linearity", "linearity", "--doc", "doc"]
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def generated(project, config="signoff/kadwakebuffer.toml"):
    result = generate(project, config)
    assert result.returncode == 0, result.stderr
    return (project / "doc" / "datasheet.md").read_text()


def table_row(text, first, second=None):
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith(f"| {first} |")]
    rows = [row for row in rows if second is None or row[1] == second]
    assert len(rows) == 1, (first, second)
    return rows[0]


def add_model_runs(project, pairs):
    """Model-bench values for both corners and modes, and logs that print the given pairs at each."""
    lines = []
    for corner in CORNERS:
        for mode in ["0", "1"]:
            lines.append(f"model_agreement,{corner} fast={mode},1.0,%,model")
            write_log(project / "run" / "spec" / "model" / f"{corner}_fast_{mode}", pairs(corner, mode),
                      "command.log")
    with open(project / "run" / "spec" / "values.csv", "a") as handle:
        handle.write("\n".join(lines) + "\n")


# netlist labels

def test_label_comes_from_the_configuration_not_the_values_file():
    settle = [line for line in (CASES / "run" / "spec" / "values.csv").read_text().splitlines()
              if line.startswith("settle,")]
    assert settle and all(line.endswith(",schematic") for line in settle)

    extracted = datasheet.load_config("signoff/kadwakebuffer.toml", CASES)
    assert datasheet.netlist_label(extracted, "settle") == EXTRACTED
    assert datasheet.netlist_label(extracted, "model") == "model"
    assert datasheet.netlist_label(extracted, "sequencer_sim") == "logic"
    assert datasheet.netlist_label(extracted, "sequencer_flow") == "no bench yet"

    assert datasheet.netlist_label(datasheet.load_config("signoff/schematic.toml", CASES), "settle") == SCHEMATIC
    assert datasheet.netlist_label(datasheet.load_config("signoff/drawn.toml", CASES), "settle") == DRAWN


@pytest.mark.parametrize("config, label", [("signoff/kadwakebuffer.toml", EXTRACTED),
                                           ("signoff/drawn.toml", DRAWN),
                                           ("signoff/schematic.toml", SCHEMATIC)])
def test_datasheet_labels_rows_and_figures_from_the_configuration(project, config, label):
    text = generated(project, config)
    assert table_row(text, "Settling of a 0.5 to 1.7 V step to within 0.24 mV")[6] == label
    assert table_row(text, "Settling time of the model against the transistors")[6] == "model"
    assert f'for the transistor benches is "{label}"' in text
    assert text.count(f", {label})") == 7
    for other in {EXTRACTED, DRAWN, SCHEMATIC} - {label}:
        assert other not in text


# the generated files

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), data


def test_datasheet_and_plots_say_they_are_generated(project):
    text = generated(project)
    assert text.startswith("<!-- Generated by scripts/datasheet.py")
    assert "`signoff run signoff/kadwakebuffer.toml --only spec` (signoff 1.6c, verdict PARTIAL)" in text
    assert f"(`{BENCH_COMMAND}`, {EXTRACTED})." in text
    assert "$" not in text

    for name in ["settle", "loop", "inl", "wake", "psrr"]:
        (width, height), data = png_size(project / "doc" / f"datasheet_{name}.png")
        assert (width, height) == (800, 500)
        assert len(data) < 150_000
        assert b"Generated by scripts/datasheet.py" in data


def test_performance_rows_in_each_mode(project):
    text = generated(project)
    settle = table_row(text, "Settling of a 0.5 to 1.7 V step to within 0.24 mV")
    assert settle[1:6] == ["", "at most 5 us", "1.72 us", "2.00 us", "slow_hot"]
    fast = table_row(text, "Settling in the 1 us mode", "1 us")
    assert fast[2:6] + fast[7:] == ["at most 1 us", "0.810 us", "1.05 us", "slow_hot, 1 us mode", "missed"]
    margin = table_row(text, "Phase margin with the gate open at -40 C", "2 us")
    assert margin[3:6] == ["78.2 deg", "76.5 deg", "slow_hot, gate open, -40 C, 2 us mode"]
    margin = table_row(text, "Phase margin with the gate open at -40 C", "1 us")
    assert margin[3:6] == ["80.0 deg", "79.0 deg", "slow_hot, gate open, -40 C, 1 us mode"]
    assert table_row(text, "Offset at 1.1 V with no mismatch (our own row)")[1:3] == ["", "-1 to 1 mV"]
    sleep = table_row(text, "Step left on the held load by sleep entry (our own row)", "1 us")
    assert sleep[4:] == ["-0.150 mV", "slow_hot, 1 us mode, load at 0.5 V", EXTRACTED,
                         "met with FAST_EN held high through sleep entry, fails with FAST_EN falling on PD's edge"]
    assert table_row(text, "Step left on the held load by sleep entry (our own row)", "2 us")[7] == "missed"
    assert "(our own row) (our own row)" not in text


def test_missed_sleep_step_in_the_1us_mode_reads_missed(project):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("slow_hot fast=1 level=0.5,-0.15,", "slow_hot fast=1 level=0.5,-0.35,"))
    sleep = table_row(generated(project), "Step left on the held load by sleep entry (our own row)", "1 us")
    assert sleep[4:] == ["-0.350 mV", "slow_hot, 1 us mode, load at 0.5 V", EXTRACTED, "missed"]


def test_tables_in_both_modes(project):
    text = generated(project)
    assert "| typical | 1 us | 70.0 dB | 61.0 dB | 43.0 dB |" in text
    assert "| slow_hot | 2 us | 58.0 dB | 49.0 dB | 31.0 dB |" in text
    assert "| slow_hot | 51.0 uA | 101 uA | 32.5 nA | 33.5 nA | 30.0 nA | 32.0 nA |" in text
    assert "| slow_hot | -1.35 mV | 0.0700 mV | -0.150 mV | 0.0800 mV |" in text
    assert "| slow_hot | 2 us | 6.25 us | 1.50 us |" in text
    assert "| slow_hot | 1 us | 6.25 us | 2.50 us |" in text
    assert "| 2 us | 15 (1.50 us) | 30 (4.50 us) |" in text
    assert "| 1 us | 25 (2.50 us) | 20 (3.50 us) |" in text
    assert "| GATE_EN rises | 1.75 us | 2.75 us |" in text
    assert "| load within 0.24 mV of final | 4.75 us | 3.75 us |" in text
    assert "| bias lines up (VBNC at 95%) | 1.00 us | 2.00 us |" in text
    assert "The step reaches -1.35 mV, more than the 0.24 mV band" in text


def test_pending_and_unmeasured_rows_are_marked(project):
    text = generated(project)
    row = table_row(text, "Settling time of the model against the transistors")
    assert row[3:6] == ["", "", ""]
    assert row[7] == "not measured, open: the model is not built yet"
    assert table_row(text, "Sequencer bench, failed checks")[1] == ""
    assert table_row(text, "Sequencer bench, failed checks")[7] == "met"
    assert "The model bench did not run in this sign-off." in text


# the model against the transistors

def test_model_pairs_show_what_the_bench_printed(project):
    gaps = {("typical", "0"): 2.0, ("slow_hot", "0"): -3.0, ("typical", "1"): 4.0, ("slow_hot", "1"): 2.0}

    def pairs(corner, mode):
        transistors = 1.5 / (1 + float(mode))
        return {"settle_transistor_us": transistors, "settle_model_us": transistors * (1 + gaps[corner, mode] / 100),
                "slew_transistor_v_per_us": 1.1, "gbw_open_model_mhz": 13.0, "settle_error_pct": 1.0}

    add_model_runs(project, pairs)
    text = generated(project)
    assert table_row(text, "settling time", "2 us")[2:] == ["1.50 us", "1.53 us", "-3.00 %", "slow_hot"]
    assert table_row(text, "settling time", "1 us")[2:] == ["0.750 us", "0.780 us", "+4.00 %", "typical"]
    assert "| slew rate |" not in text and "gbw" not in text


def test_model_run_with_no_pairs_says_so(project):
    add_model_runs(project, lambda corner, mode: {"settle_error_pct": 1.0})
    assert "The model bench printed no such pair in this sign-off." in generated(project)


def test_missing_model_log_fails(project):
    add_model_runs(project, lambda corner, mode: {"settle_error_pct": 1.0})
    (project / "run" / "spec" / "model" / "slow_hot_fast_1" / "command.log").unlink()
    result = generate(project)
    assert result.returncode != 0 and "slow_hot_fast_1/command.log: no such file" in result.stderr


# the linearity record

def write_record(folder, name, mode="2us", **changes):
    fast = {"2us": 0, "1us": 1}[mode]
    record = {"corner": name, "fast": fast, "window_us": 2.0 - fast, "command": f"make linearity CORNER={name}",
              "levels": 1024, "seed": 7, "sampled_inl_mv": 0.012, "worst_step_error_mv": 0.03, "wall_seconds": 95.0,
              **changes}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}_{mode}.json").write_text(json.dumps(record))


def test_linearity_record_absent_says_not_run(project):
    assert "It was not run for this datasheet" in generated(project)


def test_linearity_record_present(project):
    write_record(project / "linearity", "typical")
    write_record(project / "linearity", "typical", "1us", sampled_inl_mv=0.05)
    text = generated(project)
    assert ("| typical | 2 us | 2 us | 1024 | 7 | 0.0120 mV | 0.0300 mV | 95 s | `make linearity CORNER=typical` "
            "| model |") in text
    assert "| typical | 1 us | 1 us | 1024 | 7 | 0.0500 mV | 0.0300 mV |" in text
    assert "| slow_hot | 2 us | not run |" in text


def test_failed_linearity_record_is_shown_as_failed(project):
    write_record(project / "linearity", "slow_hot", sampled_inl_mv=None, worst_step_error_mv=None,
                 error="ngspice stopped")
    text = generated(project)
    assert "| slow_hot | 2 us | 2 us | 1024 | 7 | failed: ngspice stopped |  | 95 s |" in text


@pytest.mark.parametrize("changes", [{"sampled_inl_mv": "small"}, {"corner": "slow"}, {"fast": 1},
                                     {"sampled_inl_mv": None}, {"error": 3}])
def test_garbled_linearity_record_fails(project, changes):
    write_record(project / "linearity", "typical", **changes)
    result = generate(project)
    assert result.returncode != 0
    assert "typical_2us.json" in result.stderr


def test_linearity_record_without_a_key_fails(project):
    write_record(project / "linearity", "typical")
    path = project / "linearity" / "typical_2us.json"
    record = json.loads(path.read_text())
    del record["worst_step_error_mv"]
    path.write_text(json.dumps(record))
    result = generate(project)
    assert result.returncode != 0 and "worst_step_error_mv" in result.stderr


# missing or garbled inputs

@pytest.mark.parametrize("path", ["run/report.json", "run/spec/values.csv", "run/spec/table.md"])
def test_missing_signoff_output_fails(project, path):
    (project / path).unlink()
    result = generate(project)
    assert result.returncode != 0
    assert f"{Path(path).name}: no such file" in result.stderr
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
    assert "values.csv: line 35" in result.stderr


def test_values_file_with_another_header_fails(project):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value,unit,netlist", "row,where,value"))
    result = generate(project)
    assert result.returncode != 0 and "values.csv: the header is not" in result.stderr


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
    write_log(project / "bench_runs" / "spec" / "psrr" / "slow_hot_fast_1.0", {"psrr_1k_db": 58.0})
    result = generate(project)
    assert result.returncode != 0 and "psrr_100k_db is not printed" in result.stderr


def test_psrr_run_missing_in_one_mode_fails(project):
    shutil.rmtree(project / "bench_runs" / "spec" / "psrr" / "slow_hot_fast_1.0")
    result = generate(project)
    assert result.returncode != 0 and "no run at slow_hot fast=1" in result.stderr


def test_current_run_missing_fails(project):
    shutil.rmtree(project / "run" / "spec" / "supply" / "typical_fast_1_level_1.7")
    result = generate(project)
    assert result.returncode != 0 and "typical_fast_1_level_1.7/run.log: no such file" in result.stderr


def test_current_without_the_buffers_share_fails(project):
    write_log(project / "run" / "spec" / "supply" / "typical_fast_0_level_1.7",
              {"active_ua": 50.0, "powerdown_na": 32.5, "sleep_step_mv": 0.05})
    result = generate(project)
    assert result.returncode != 0 and "buffers_na is not printed" in result.stderr


def test_missing_waveform_fails(project):
    (project / "run" / "spec" / "wake" / "typical_fast_1" / "wake.txt").unlink()
    result = generate(project)
    assert result.returncode != 0 and "wake.txt: no such file" in result.stderr


def test_wake_deck_without_counts_fails(project):
    (project / "run" / "spec" / "wake" / "typical_fast_0" / "run.sp").write_text("kadwakebuffer wake-up\n.end\n")
    result = generate(project)
    assert result.returncode != 0 and "no wait_bias and wait_gate" in result.stderr


def test_missing_layout_picture_fails(project):
    (project / "doc" / "core_layout.png").unlink()
    result = generate(project)
    assert result.returncode != 0 and "core_layout.png: no such file" in result.stderr


def test_nan_figure_fails(project):
    write_log(project / "run" / "spec" / "wake" / "slow_hot_fast_1", {
        "pd_low_us": 1.0, "bias_en_us": 1.25, "bias_lines_up_us": 2.0, "gate_en_us": 3.75,
        "ready_us": 7.25, "in_band_before_rdy_us": math.nan})
    result = generate(project)
    assert result.returncode != 0 and "in_band_before_rdy_us is nan" in result.stderr


# the template

def test_template_and_generator_agree_on_placeholders(tmp_path):
    template = tmp_path / "datasheet.md.in"
    template.write_text("# $title\n\n$table\n\n\n\n$note\n")
    assert datasheet.fill(template, {"title": "T", "table": "| a |", "note": ""}) == "# T\n\n| a |\n\n"
    with pytest.raises(datasheet.DatasheetError, match="'note'"):
        datasheet.fill(template, {"title": "T", "table": "| a |"})
    with pytest.raises(datasheet.DatasheetError, match="'extra'"):
        datasheet.fill(template, {"title": "T", "table": "| a |", "note": "", "extra": "x"})


def test_table_renders_a_header_and_rows():
    assert datasheet.table(["A", "B"], [["1", 2], ["", "x"]]) == "| A | B |\n|---|---|\n| 1 | 2 |\n|  | x |"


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
    assert datasheet.place("slow fast=1 level=0.5") == "slow, 1 us mode, load at 0.5 V"
    assert datasheet.conditions("slow fast=1 level=0.5") == {"fast": "1", "level": "0.5"}
    assert [datasheet.mode_of(where) for where in ["slow fast=1", "slow fast=0", "slow"]] == ["1", "0", "0"]
    # a sampled row notes its sample count after a comma
    assert datasheet.place("typical fast=1, sigma of 30 samples") == "typical, 1 us mode, sigma of 30 samples"
    assert datasheet.conditions("typical fast=1, sigma of 30 samples") == {"fast": "1"}
    assert [datasheet.mode_of(where) for where in ["typical fast=0, sigma of 30 samples",
                                                   "typical fast=1, sigma of 30 samples"]] == ["0", "1"]


def test_mode_runs_take_either_spelling_of_the_mode(tmp_path):
    for name in ["typical_fast_0.0", "typical_fast_1", "slow_hot_fast_0", "slow_hot_fast_1.0"]:
        (tmp_path / name).mkdir()
    runs = datasheet.mode_runs(tmp_path, CORNERS)
    assert runs["typical", "1"].name == "typical_fast_1" and runs["slow_hot", "1"].name == "slow_hot_fast_1.0"
    with pytest.raises(datasheet.DatasheetError, match="no run at skewed_cold fast=0, skewed_cold fast=1"):
        datasheet.mode_runs(tmp_path, ["skewed_cold"])


def test_printed_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psrr_1k_db          =  6.907524e+01\npsrr_1k_db = 6.9075240000e+01\n"
                   "v(vout) = 1.1\nin_band_before_rdy_us = -2.5e-01\n")
    assert datasheet.read_printed(log) == {"psrr_1k_db": 69.07524, "in_band_before_rdy_us": -0.25}
