"""The crossings script's reading and judging of bench figures."""

import math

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
