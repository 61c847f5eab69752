"""Figures read from small copies of the stock flow's metric files."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(SCRIPTS))

import flow_report  # noqa: E402


def run_cli(folder):
    result = subprocess.run([sys.executable, str(SCRIPTS / "flow_report.py"), str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# known values

def test_met_flow():
    result, figures = run_cli(CASES / "met")
    assert result.returncode == 0, result.stderr
    assert figures == {"setup_slack_ns": 8.60652, "hold_slack_ns": 0.123801, "route_violations": 0}


def test_missed_flow_keeps_signs_and_final_count():
    # the first iteration's count is 0 and the last one's 3, so a wrong key shows
    result, figures = run_cli(CASES / "missed")
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(-0.4125)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0375)
    assert figures["route_violations"] == 3


def test_violations_are_a_count():
    figures = flow_report.flow_figures(CASES / "met")
    assert isinstance(figures["route_violations"], int)


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("missing_key", "no finish__timing__hold__ws"),
    ("garbled", "not a metrics file"),
    ("no_route", "5_2_route.json: no such file"),
    ("untimed", "no path was timed"),
    ("text_value", "not a number"),
])
def test_bad_report_fails(case, message):
    result, figures = run_cli(CASES / case)
    assert result.returncode == 1
    assert figures == {}
    assert message in result.stderr


def test_missing_folder_fails(tmp_path):
    result, figures = run_cli(tmp_path / "logs")
    assert result.returncode == 1
    assert figures == {}
    assert "6_report.json: no such file" in result.stderr
