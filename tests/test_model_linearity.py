"""The linearity record's sequence, sampling and step error on signals with known answers."""

import json
import re

import numpy as np
import pytest

import linearity
import measure
from linearity import RecordError


def pwl_points(text):
    numbers = [float(value) for value in re.findall(r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?", text.split("pwl(", 1)[1].split(")", 1)[0])]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_sequence_holds_every_level_once_in_a_fixed_shuffle():
    levels = linearity.sequence()
    assert levels.size == 1024
    assert np.sort(levels) == pytest.approx(np.linspace(0.5, 1.7, 1024))
    assert np.diff(np.sort(levels)) == pytest.approx(np.full(1023, 1.2 / 1023))
    assert not np.all(np.diff(levels) > 0)
    assert linearity.sequence() == pytest.approx(levels)
    assert not np.allclose(linearity.sequence(seed=2), levels)


def test_each_sample_falls_at_the_end_of_its_own_window():
    levels = np.array([0.5, 1.7, 1.1, 0.9])
    text, instants = linearity.pwl_source(levels, window=5e-6, edge=10e-9, lead=1.1)
    time, value = pwl_points(text)
    assert instants == pytest.approx([10e-6, 15e-6, 20e-6, 25e-6])
    assert np.interp(instants, time, value) == pytest.approx(levels)
    # the level holds over the whole window after its edge
    assert np.interp(instants - 4.9e-6, time, value) == pytest.approx(levels)
    assert np.interp(instants[:-1] + 5e-9, time, value) != pytest.approx(levels[:-1])
    assert time[-1] == pytest.approx(instants[-1]) and np.all(np.diff(time) >= 0)


@pytest.mark.parametrize("fast, window", [(0, 2e-6), (1, 1e-6)])
def test_each_mode_tracks_for_its_settling_time_and_the_record_ends_at_the_last_sample(fast, window):
    assert linearity.WINDOWS_S[fast] == window
    levels = linearity.sequence()
    text, instants = linearity.pwl_source(levels, linearity.WINDOWS_S[fast])
    assert np.diff(instants) == pytest.approx(np.full(1023, window))
    assert instants[-1] == pytest.approx(1025 * window)
    (end,) = re.findall(r"^\.csparam record_end=(\S+)$", text, re.MULTILINE)
    assert float(end) == pytest.approx(instants[-1], rel=1e-9)
    time, _ = pwl_points(text)
    assert time[-1] == pytest.approx(float(end))


def test_sample_reads_between_points():
    time = np.array([0.0, 1.0, 2.0])
    assert linearity.sample(time, np.array([0.0, 2.0, 3.0]), [0.5, 2.0]) == pytest.approx([1.0, 3.0])


def test_sample_past_the_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(RecordError, match="before the last sample"):
        linearity.sample(time, time, [5e-6, 12e-6])


def test_wrong_sample_instants_fail_the_level_check():
    levels = np.array([0.5, 1.7, 1.1])
    linearity.check_levels(levels, levels + 0.5e-6)
    with pytest.raises(RecordError, match="instants"):
        linearity.check_levels(levels, np.roll(levels, 1))


@pytest.mark.parametrize("a", [5e-3, -1e-2])
def test_sampled_inl_of_a_known_cubic_in_shuffled_order(a):
    levels = linearity.sequence()
    samples = levels + 0.01 + a * (levels - 1.1) ** 3
    assert measure.inl(levels, samples) == pytest.approx(0.4 * abs(a) * 0.6**3, rel=0.01)


def test_step_error_against_the_dc_curve():
    dc_vin = np.linspace(0.5, 1.7, 241)
    dc_vout = dc_vin - 2e-4 + 1e-5 * (dc_vin - 1.1) ** 2
    levels = np.array([0.5, 0.7025, 1.1, 1.7])
    settled = np.interp(levels, dc_vin, dc_vout)
    errors = linearity.step_errors(levels, settled + [0, 3e-6, -1e-6, 0], dc_vin, dc_vout)
    assert errors == pytest.approx([0, 3e-6, -1e-6, 0], abs=1e-12)


@pytest.mark.parametrize("errors, expected", [([-4e-6, 1e-6, 3e-6], -4e-6), ([3e-6, 1e-6, -4e-6], -4e-6),
                                              ([4e-6, -1e-6, -3e-6], 4e-6), ([-3e-6, -1e-6, 4e-6], 4e-6)])
def test_worst_keeps_the_sign_of_the_largest(errors, expected):
    assert linearity.worst(errors) == expected


def test_step_error_fails_outside_the_dc_sweep():
    dc_vin = np.linspace(0.6, 1.7, 221)
    with pytest.raises(RecordError, match="outside"):
        linearity.step_errors([0.5, 1.1], [0.5, 1.1], dc_vin, dc_vin)


def test_step_error_fails_on_a_garbled_dc_sweep():
    dc_vin = np.linspace(0.5, 1.7, 241)[::-1]
    with pytest.raises(RecordError, match="does not rise"):
        linearity.step_errors([0.5, 1.1], [0.5, 1.1], dc_vin, dc_vin)


def test_failed_run_is_recorded(tmp_path, monkeypatch):
    def no_fit(corner, fast, runs, schematic):
        raise RecordError(f"the model bench left no fit at {corner} fast={fast}")

    monkeypatch.setattr(linearity, "fit_folder", no_fit)
    out = tmp_path / "typical_1us.json"
    assert linearity.main(["typical", "--fast", "1", "--out", str(out)]) == 1
    record = json.loads(out.read_text())
    assert record["corner"] == "typical" and "no fit at typical fast=1" in record["error"]
    assert record["fast"] == 1 and record["window_us"] == pytest.approx(1)
    assert record["sampled_inl_mv"] is None and record["worst_step_error_mv"] is None
    assert set(record) >= {"corner", "command", "levels", "seed", "sampled_inl_mv", "worst_step_error_mv", "wall_seconds"}


@pytest.mark.parametrize("settings", [{"fast": "0.0"}, {}])
def test_a_fit_from_the_other_mode_fails(tmp_path, monkeypatch, settings):
    folder = tmp_path / "fit"
    folder.mkdir()
    (folder / "fit.json").write_text(json.dumps({"corner": "slow_hot", "settings": settings}))
    monkeypatch.setattr(linearity, "fit_folder", lambda corner, fast, runs, schematic: folder)
    with pytest.raises(RecordError, match="not fast=1"):
        linearity.run("slow_hot", 1, tmp_path / "work")


def test_the_mode_must_be_named():
    with pytest.raises(SystemExit):
        linearity.main(["typical"])


# the sign-off's own fits

def write_fit(folder, corner, mode):
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(json.dumps({"corner": corner, "mode": mode}))


def test_signoff_fit_picks_the_corner_and_mode(tmp_path):
    model = tmp_path / "spec" / "model"
    write_fit(model / "run_a", "typical", "1us")
    write_fit(model / "run_b", "typical", "2us")
    write_fit(model / "run_c", "slow_hot", "2us")
    assert linearity.signoff_fit(tmp_path, "typical", 0) == model / "run_b"
    assert linearity.signoff_fit(tmp_path, "typical", 1) == model / "run_a"
    assert linearity.signoff_fit(tmp_path, "slow_hot", 0) == model / "run_c"


def test_signoff_fit_fails_without_one_or_with_two(tmp_path):
    model = tmp_path / "spec" / "model"
    write_fit(model / "run_a", "typical", "2us")
    with pytest.raises(RecordError, match="no fit at slow_hot fast=0"):
        linearity.signoff_fit(tmp_path, "slow_hot", 0)
    with pytest.raises(RecordError, match="no fit at typical fast=1"):
        linearity.signoff_fit(tmp_path, "typical", 1)
    write_fit(model / "run_b", "typical", "2us")
    with pytest.raises(RecordError, match="two fits"):
        linearity.signoff_fit(tmp_path, "typical", 0)


def test_signoff_fit_fails_on_a_garbled_fit(tmp_path):
    folder = tmp_path / "spec" / "model" / "run_a"
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text("{\"corner\": \"typical\"")
    with pytest.raises(RecordError, match="no corner and mode"):
        linearity.signoff_fit(tmp_path, "typical", 0)


def test_fits_and_schematic_together_are_refused():
    with pytest.raises(SystemExit):
        linearity.main(["typical", "--fast", "0", "--fits", "build/signoff/kadwakebuffer", "--schematic"])
