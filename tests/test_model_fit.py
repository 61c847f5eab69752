"""Model fitting on signals with known parameters."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
import model_fit
from model_fit import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# large step

def slewed_step(time, start, low, high, slew, tau):
    """A ramp at the slew rate that hands over, with a continuous slope, to an exponential."""
    step = high - low
    linear = slew * tau
    ramp_end = start + (abs(step) - linear) / slew
    direction = math.copysign(1, step)
    ramp = low + direction * slew * np.clip(time - start, 0, ramp_end - start)
    tail = high - direction * linear * np.exp(-(time - ramp_end) / tau)
    return np.where(time <= ramp_end, ramp, tail)


def step_record(low, high, slew, tau):
    time = np.linspace(0, 12e-6, 24001)
    vin = np.where(time < 1e-6, low, high)
    return time, slewed_step(time, 1e-6, low, high, slew, tau), vin


@pytest.mark.parametrize("slew, tau", [(1.2e6, 120e-9), (0.6e6, 250e-9)])
def test_step_recovers_slew_and_time_constant(slew, tau):
    result = model_fit.fit_step(*step_record(0.5, 1.7, slew, tau))
    assert result["slew"] == pytest.approx(slew, rel=0.01)
    assert result["tau"] == pytest.approx(tau, rel=0.02)
    assert result["step"] == pytest.approx(1.2, abs=1e-6)


def test_falling_step_gives_a_positive_slew():
    result = model_fit.fit_step(*step_record(1.7, 0.5, 1.2e6, 120e-9))
    assert result["slew"] == pytest.approx(1.2e6, rel=0.01)
    assert result["tau"] == pytest.approx(120e-9, rel=0.02)
    assert result["step"] == pytest.approx(-1.2, abs=1e-6)


def test_step_fails_without_a_response():
    time, _, vin = step_record(0.5, 1.7, 1.2e6, 120e-9)
    with pytest.raises(FitError, match="moves only"):
        model_fit.fit_step(time, np.full_like(time, 0.5), vin)


def test_step_fails_when_the_tail_never_reaches_the_band():
    time, vout, vin = step_record(0.5, 1.7, 1.2e6, 120e-9)
    # a step that stops 20 mV short and holds there
    vout = np.minimum(vout, 1.68)
    vout[-1] = 1.7
    with pytest.raises(FitError):
        model_fit.fit_step(time, vout, vin)


def test_step_file_with_garbled_row_fails():
    with pytest.raises(measure.MeasureError, match="not numeric"):
        model_fit.read_step(CASES / "model_step_garbled.txt")


def test_step_file_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        model_fit.read_step(tmp_path / "settle.txt")


# static error

A0 = 1e4
ERROR_MV = [-0.25, 0.002, -0.004, 0.003]


def static_sweep(coefficients_mv, a0=A0, middle=1.1, half=0.6):
    vout = np.linspace(middle - half, middle + half, 241)
    level = (vout - middle) / half
    error = np.polynomial.polynomial.polyval(level, np.array(coefficients_mv) * 1e-3)
    return vout + error + vout / a0, vout


def test_static_error_recovers_a_known_cubic():
    vin, vout = static_sweep(ERROR_MV)
    fit = model_fit.fit_static(vin, vout, A0)
    assert fit["vmid"] == pytest.approx(1.1)
    assert fit["vhalf"] == pytest.approx(0.6)
    assert fit["error_mv"][:4] == pytest.approx(ERROR_MV, abs=1e-7)
    assert fit["error_mv"][4:] == pytest.approx([0] * (len(fit["error_mv"]) - 4), abs=1e-7)
    assert fit["residual_v"] < 1e-9


def test_static_error_keeps_the_sign_of_each_term():
    vin, vout = static_sweep([-value for value in ERROR_MV])
    fit = model_fit.fit_static(vin, vout, A0)
    assert fit["error_mv"][:4] == pytest.approx([-value for value in ERROR_MV], abs=1e-7)


def test_static_error_leaves_the_finite_gain_out():
    # With the gain term left in, vout / a0 would show as 0.11 mV of offset and a slope.
    vin, vout = static_sweep([0, 0, 0, 0])
    fit = model_fit.fit_static(vin, vout, A0)
    assert np.max(np.abs(fit["error_mv"])) < 1e-7
    assert np.max(np.abs(model_fit.static_error(fit, vout))) < 1e-10


def test_static_error_evaluates_at_the_sweep():
    vin, vout = static_sweep(ERROR_MV)
    fit = model_fit.fit_static(vin, vout, A0)
    assert model_fit.static_error(fit, vout) == pytest.approx(vin - vout - vout / A0, abs=1e-10)


def test_static_error_fails_on_too_few_points():
    vin, vout = static_sweep(ERROR_MV)
    with pytest.raises(FitError, match="too few"):
        model_fit.fit_static(vin[:10], vout[:10], A0)


def test_static_error_fails_on_a_flat_output():
    vin, _ = static_sweep(ERROR_MV)
    with pytest.raises(FitError, match="does not move"):
        model_fit.fit_static(vin, np.full_like(vin, 1.1), A0)


# loop gain

GM, C_OPEN, LOAD, FP2 = 150e-6, 2.4e-12, 15.05e-12, 50e6


def two_pole(frequency, a0, gm, capacitance, fp2):
    fp1 = gm / (2 * math.pi * a0 * capacitance)
    return a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


def loop_pair(a0=A0, gm=GM, c_open=C_OPEN, fp2=FP2):
    frequency = np.logspace(0, 9, 181)
    closed = two_pole(frequency, a0, gm, c_open + LOAD, fp2)
    opened = two_pole(frequency, a0, gm, c_open, fp2)
    return frequency, closed, opened


@pytest.mark.parametrize("gm, c_open, fp2", [(150e-6, 2.4e-12, 50e6), (75e-6, 1.2e-12, 25e6)])
def test_loop_recovers_gm_capacitance_and_second_pole(gm, c_open, fp2):
    fit = model_fit.fit_loop(*loop_pair(gm=gm, c_open=c_open, fp2=fp2), LOAD)
    assert fit["a0"] == pytest.approx(A0, rel=1e-3)
    assert fit["gm"] == pytest.approx(gm, rel=0.01)
    assert fit["c_open"] == pytest.approx(c_open, rel=0.01)
    assert fit["c_closed"] == pytest.approx(c_open + LOAD, rel=0.01)
    assert fit["fp2"] == pytest.approx(fp2, rel=0.01)
    assert fit["gbw_open"] == pytest.approx(gm / (2 * math.pi * c_open), rel=0.01)


def test_loop_fails_with_the_runs_swapped():
    frequency, closed, opened = loop_pair()
    with pytest.raises(FitError, match="does not raise"):
        model_fit.fit_loop(frequency, opened, closed, LOAD)


def test_loop_fails_without_a_crossover():
    frequency, closed, opened = loop_pair()
    with pytest.raises(FitError, match="unity"):
        model_fit.fit_loop(frequency[:100], closed[:100], opened[:100], LOAD)


def test_loop_fails_on_an_inverted_gain():
    frequency, closed, opened = loop_pair()
    with pytest.raises(FitError, match="no DC gain"):
        model_fit.fit_loop(frequency, -closed, -opened, LOAD)


def test_loop_file_reads_real_and_imaginary_columns(tmp_path):
    frequency, closed, _ = loop_pair()
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([frequency, closed.real, closed.imag]), fmt="%.10e")
    read_frequency, gain = model_fit.read_loop(path)
    assert read_frequency == pytest.approx(frequency)
    assert gain == pytest.approx(closed, rel=1e-8)


def test_loop_file_with_two_columns_fails():
    with pytest.raises(measure.MeasureError, match="columns"):
        model_fit.read_loop(CASES / "model_loop_magnitude_only.txt")


def test_loop_file_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        model_fit.read_loop(tmp_path / "loop_open.txt")


# output swing

def test_swing_takes_both_ends():
    vinn = np.linspace(0.9, 1.3, 201)
    outa = 1.65 - 1.6 * np.tanh((vinn - 1.1) / 0.01)
    swing = model_fit.fit_swing(vinn, outa)
    assert swing["vlo"] == pytest.approx(0.05, abs=1e-3)
    assert swing["vhi"] == pytest.approx(3.25, abs=1e-3)


def test_swing_fails_on_a_rising_output():
    vinn = np.linspace(0.9, 1.3, 201)
    with pytest.raises(FitError):
        model_fit.fit_swing(vinn, 1.65 + 1.6 * np.tanh((vinn - 1.1) / 0.01))


# the bench itself

def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout
