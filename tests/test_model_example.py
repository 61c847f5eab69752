"""The example deck runs the top level on the model and a card alone, and settles as the datasheet says."""

import os
import re
import subprocess
from pathlib import Path

import pytest

import measure
import model_bench

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
EXAMPLE = MODEL / "example.sp"
DATASHEET = ROOT / "doc" / "datasheet.md"

# the datasheet's settling rows of each mode, whose typical column the example must meet within 10%
ROWS = {0: ("in the 2 us mode (FAST_EN low)", "2 us"), 1: ("in the 1 us mode (FAST_EN high)", "1 us")}
TOLERANCE = 0.10


def datasheet_typical(fast):
    """Typical settling time of the mode, in seconds, from the datasheet's performance table."""
    ending, mode = ROWS[fast]
    lines = DATASHEET.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| Row | Mode |")), None)
    assert header, f"{DATASHEET} has no performance table"
    column = [cell.strip() for cell in header.strip("|").split("|")].index("Typical")
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith("Settling of a 0.5 to 1.7 V step") and cells[0].endswith(ending) and cells[1] == mode:
            match = re.fullmatch(r"([0-9.]+) us", cells[column])
            assert match, f"{DATASHEET}: the typical settling in the {mode} mode reads {cells[column]!r}"
            return float(match.group(1)) * 1e-6
    pytest.fail(f"{DATASHEET} has no settling row {ending!r}")


def runnable(fast):
    """The example deck in the given mode, with its paths made absolute so that it runs from any folder."""
    lines = []
    for line in EXAMPLE.read_text().splitlines():
        if line == ".param fast=0":
            line = f".param fast={fast}"
        words = line.split()
        if len(words) == 2 and words[0] in (".include", "pre_osdi") and not words[1].startswith(("/", "$")):
            line = f"{words[0]} {(MODEL / words[1]).resolve()}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    assert f".param fast={fast}" in text
    return text


@pytest.fixture(scope="module")
def compiled():
    osdi = model_bench.OSDI
    if not osdi.is_file() or osdi.stat().st_mtime < model_bench.SOURCE.stat().st_mtime:
        pytest.fail(f"{osdi} is missing or older than {model_bench.SOURCE}; run make model")
    return osdi


@pytest.mark.parametrize("fast", [0, 1])
def test_example_settles_as_the_datasheet_says_at_typical(fast, compiled, tmp_path):
    deck = tmp_path / "example.sp"
    deck.write_text(runnable(fast))
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"\berror\b", output, re.IGNORECASE), output[-2000:]

    settle = measure.settling_time(*measure.read_settle(tmp_path / "example.txt"))
    typical = datasheet_typical(fast)
    assert abs(settle - typical) <= TOLERANCE * typical, f"{settle * 1e6:.3f} us against {typical * 1e6:.3f} us"

    # The supply current tells the cards apart. The datasheet gives 49.5 and 92.8 uA at typical.
    supply = float(re.search(r"supply_ua\s*=\s*(\S+)", output).group(1))
    assert supply == pytest.approx({0: 49.5, 1: 92.8}[fast], rel=0.15)


def test_the_example_picks_the_card_of_its_mode():
    text = EXAMPLE.read_text()
    assert ".param fast=0" in text.splitlines()
    assert re.search(r"\.if \(fast == 1\)\n\.include cards/typical_1us\.spice\n\.else\n\.include cards/typical_2us\.spice\n\.endif", text)


def test_the_example_needs_no_signoff_file():
    text = EXAMPLE.read_text()
    assert "SIGNOFF" not in text and "header.spice" not in text and "cells.spice" not in text
    assert "xbuffer vdda vddd 0 ibias vin vout bias_en gate_en fast_en kadwakebuffer_model" in text
