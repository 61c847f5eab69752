"""The crossings script's reading and judging of bench figures."""

import math

import pytest

import crossings

CORNER = {"name": "slow_cold_high", "vdd": 3.6, "temp": -40}
SETTLE = ("settle", "settle_us", None, "max", 5.0, "us", None)
MARGIN = ("loop", "pm_deg", "gate_0", "min", 45.0, "deg", None)
POWERDOWN = ("supply", "powerdown_na", None, "max", 100.0, "nA", "fast_hot")
OUT_LOW = ("lvlshift", "out_absent", None, "max", 0.1, "V", "vdd")


def test_judge_max_and_min_both_ways():
    assert crossings.judge(SETTLE, CORNER, 4.9)[1] == "met"
    assert crossings.judge(SETTLE, CORNER, 5.1)[1] == "MISSED"
    assert crossings.judge(MARGIN, CORNER, 46.0)[1] == "met"
    assert crossings.judge(MARGIN, CORNER, 44.0)[1] == "MISSED"


def test_judge_scales_by_vdda_and_keeps_single_corner_limits_apart():
    assert crossings.judge(OUT_LOW, CORNER, 0.35)[1] == "met"
    assert crossings.judge(OUT_LOW, CORNER, 0.37)[1] == "MISSED"
    assert crossings.judge(POWERDOWN, CORNER, 150.0)[1] == "above, not binding here"


def test_judge_fails_missing_and_nan():
    assert crossings.judge(SETTLE, CORNER, None)[1].startswith("FAILED")
    assert crossings.judge(SETTLE, CORNER, math.nan)[1].startswith("MISSED")


def test_read_figures_skips_garbled_lines(tmp_path):
    run = tmp_path / "spec" / "settle" / "slow_cold_high"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vout_start = 0.5\nsettle_us = failed\nnoise line\n")
    (run / "post.log").write_text("settle_us = 1.6\n")
    figures = crossings.read_figures(tmp_path, "settle")
    assert figures == {"slow_cold_high": {"vout_start": 0.5, "settle_us": 1.6}}


def test_read_figures_of_a_missing_run_is_empty(tmp_path):
    assert crossings.read_figures(tmp_path, "settle") == {}


SLEEP = ("supply", "sleep_step_mv", None, "abs", 0.24, "mV", "own")


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_band_around_zero_both_signs(sign):
    assert crossings.judge(SLEEP, CORNER, 0.2 * sign)[1] == "met"
    assert crossings.judge(SLEEP, CORNER, 0.3 * sign)[1] == "MISSED"
    assert crossings.judge(SLEEP, CORNER, 0.2)[0] == "-0.24 to 0.24 mV, own target"


def result(corner, bench, mode, figures, problems=()):
    return {"job": (corner, bench, [], mode), "figures": {f"{corner['name']}_fast_{mode}": figures},
            "problems": list(problems), "seconds": 1.0}


def settle_rows(rows):
    return [(row[2], row[6], row[7]) for row in rows if row[1] == "settle_us"]


@pytest.mark.parametrize("order", [1, -1])
def test_each_mode_is_judged_against_its_own_limit(order):
    results = [result(CORNER, "settle", "0", {"settle_us": 1.5}), result(CORNER, "settle", "1", {"settle_us": 1.2})]
    rows = settle_rows(crossings.rows_for(CORNER, results[::order]))
    assert sorted(rows) == sorted([
        ("2 us", "at most 5 us", "met"), ("1 us", "at most 5 us", "met"),
        ("2 us", "at most 2 us", "met"), ("1 us", "at most 1 us", "MISSED")])


def test_a_mode_that_did_not_run_fails():
    rows = settle_rows(crossings.rows_for(CORNER, [result(CORNER, "settle", "0", {"settle_us": 1.5})]))
    assert ("1 us", "at most 1 us", "FAILED, run failed") in rows
    assert ("2 us", "at most 2 us", "met") in rows


def test_a_run_with_a_problem_fails_in_its_mode_only():
    results = [result(CORNER, "settle", "0", {"settle_us": 1.5}),
               result(CORNER, "settle", "1", {"settle_us": 0.9}, ["exit 1: timestep too small"])]
    rows = settle_rows(crossings.rows_for(CORNER, results))
    assert ("1 us", "at most 1 us", "FAILED, run failed") in rows
    assert ("2 us", "at most 2 us", "met") in rows


def test_commands_name_the_mode():
    command = crossings.command_for(CORNER, "loop", ["gate=0"], "1")
    assert command[command.index("--at", command.index("gate=0")):][:2] == ["--at", "fast=1"]
    assert command[-1].endswith("slow_cold_high/loop_gate_fast_1")
    assert "fast=0" not in " ".join(crossings.command_for(CORNER, "lvlshift", [], None))
