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


def static_sweep(coefficients_mv, a0=A0):
    """The inl bench's input levels and a follower output with that error, by fixed-point iteration."""
    vin = np.linspace(0.5, 1.7, 241)
    vout = vin.copy()
    for _ in range(20):
        level = (vout - 1.1) / 0.6
        vout = vin - np.polynomial.polynomial.polyval(level, np.array(coefficients_mv) * 1e-3) - vout / a0
    return vin, vout


def test_static_error_recovers_a_known_cubic():
    vin, vout = static_sweep(ERROR_MV)
    fit = model_fit.fit_static(vin, vout, A0)
    assert fit["vmid"] == pytest.approx(1.1)
    assert fit["vhalf"] == pytest.approx(0.6)
    assert fit["error_mv"] == pytest.approx(ERROR_MV, abs=1e-7)
    assert fit["residual_v"] < 1e-9


def test_static_error_keeps_the_sign_of_each_term():
    vin, vout = static_sweep([-value for value in ERROR_MV])
    fit = model_fit.fit_static(vin, vout, A0)
    assert fit["error_mv"] == pytest.approx([-value for value in ERROR_MV], abs=1e-7)


def test_static_error_leaves_the_finite_gain_out():
    # With the gain term left in, vout / a0 would show as 0.11 mV of offset and a slope.
    vin, vout = static_sweep([0, 0, 0, 0])
    fit = model_fit.fit_static(vin, vout, A0)
    assert np.max(np.abs(fit["error_mv"])) < 1e-7
    assert np.max(np.abs(model_fit.static_error(fit, vout))) < 1e-10


def test_static_error_takes_out_the_drop_of_other_parts():
    vin, vout = static_sweep(ERROR_MV)
    drop = 2e-6 * np.exp((0.5 - vout) / 0.05)
    fit = model_fit.fit_static(vin + drop, vout, A0, drop)
    assert fit["error_mv"] == pytest.approx(ERROR_MV, abs=1e-7)


def test_static_error_is_fitted_over_the_input_range_only():
    vin, vout = static_sweep(ERROR_MV)
    # points beyond the range that no cubic follows
    vin = np.concatenate([[0.2, 0.3], vin, [2.0, 2.5]])
    vout = np.concatenate([[0.25, 0.3], vout, [1.9, 2.2]])
    fit = model_fit.fit_static(vin, vout, A0)
    assert fit["error_mv"] == pytest.approx(ERROR_MV, abs=1e-7)


def test_static_error_holds_its_end_values_outside_the_range():
    fit = {"vmid": 1.1, "vhalf": 0.6, "error_mv": ERROR_MV}
    ends = model_fit.static_error(fit, [0.5, 1.7])
    assert model_fit.static_error(fit, [0.0, 0.3, 2.2, 3.3]) == pytest.approx([ends[0], ends[0], ends[1], ends[1]])
    assert ends[0] != pytest.approx(ends[1])
    assert model_fit.static_error(fit, [1.4]) == pytest.approx(np.polynomial.polynomial.polyval(0.5, np.array(ERROR_MV) * 1e-3))


def test_static_error_fails_on_too_few_points():
    vin, vout = static_sweep(ERROR_MV)
    with pytest.raises(FitError, match="too few"):
        model_fit.fit_static(vin[:10], vout[:10], A0)


def test_static_error_fails_on_a_flat_output():
    vin, _ = static_sweep(ERROR_MV)
    with pytest.raises(FitError, match="does not move"):
        model_fit.fit_static(vin, np.full_like(vin, 1.1), A0)


# follower's limits

GM, ISLEW = 285e-6, 40e-6
STATIC = {"vmid": 1.1, "vhalf": 0.6, "error_mv": [-0.175, -0.0002, -0.0035, 0.0025]}


def follower_sweep(limits, top=3.0):
    vin = np.concatenate([np.arange(0, 0.5, 0.01), np.linspace(0.5, 1.7, 241), np.arange(1.71, top, 0.01)])
    return vin, model_fit.follower_output(vin, STATIC, limits, GM, ISLEW, A0)


@pytest.mark.parametrize("soft_low, soft_high", [(0.045, 0.015), (0.015, 0.045)])
def test_follower_fit_recovers_both_limits_and_the_static_error(soft_low, soft_high):
    limits = {"vlo": 0.015, "vsoft_lo": soft_low, "vhi": 2.66, "vsoft_hi": soft_high}
    static, fitted = model_fit.fit_follower(*follower_sweep(limits), GM, ISLEW, A0)
    assert fitted["vlo"] == pytest.approx(0.015, abs=1e-4)
    assert fitted["vhi"] == pytest.approx(2.66, abs=1e-4)
    assert fitted["vsoft_lo"] == pytest.approx(soft_low, rel=0.01)
    assert fitted["vsoft_hi"] == pytest.approx(soft_high, rel=0.01)
    assert static["error_mv"] == pytest.approx(STATIC["error_mv"], abs=2e-6)


def test_follower_output_follows_the_input_and_stops_at_the_limits():
    limits = {"vlo": 0.015, "vsoft_lo": 0.045, "vhi": 2.66, "vsoft_hi": 0.015}
    vin, vout = follower_sweep(limits)
    inside = (vin >= 0.5) & (vin <= 1.7)
    assert vout[inside] == pytest.approx(vin[inside], abs=0.5e-3)
    assert vout[-1] == pytest.approx(2.66, abs=0.03) and vin[-1] - vout[-1] > 0.3
    assert vout[0] > 0.01 and np.all(np.diff(vout) > 0)


def test_follower_fit_fails_without_a_limit_at_the_top():
    limits = {"vlo": 0.015, "vsoft_lo": 0.045, "vhi": 2.66, "vsoft_hi": 0.015}
    vin, vout = follower_sweep(limits, top=2.3)
    with pytest.raises(FitError, match="limit at the top"):
        model_fit.fit_follower(vin, vout, GM, ISLEW, A0)


def test_follower_fit_fails_on_an_unsorted_sweep():
    vin, vout = follower_sweep({"vlo": 0.015, "vsoft_lo": 0.045, "vhi": 2.66, "vsoft_hi": 0.015})
    with pytest.raises(FitError, match="does not rise"):
        model_fit.fit_follower(vin[::-1], vout[::-1], GM, ISLEW, A0)


# output current

def drive_sweep(sink, source, span=0.4):
    difference = np.linspace(-span, span, 161)
    output = np.where(difference < 0, sink * np.tanh(GM * difference / sink), source * np.tanh(GM * difference / source))
    return difference, output, 93e-6 + output


@pytest.mark.parametrize("sink, source", [(40e-6, 42e-6), (42e-6, 40e-6)])
def test_drive_gives_each_side_and_their_mean(sink, source):
    drive = model_fit.fit_drive(*drive_sweep(sink, source))
    # the current at each end of the sweep, which the tanh has not quite reached
    ends = [value * math.tanh(GM * 0.4 / value) for value in (sink, source)]
    assert drive["islew_sink"] == pytest.approx(ends[0], rel=1e-6)
    assert drive["islew_source"] == pytest.approx(ends[1], rel=1e-6)
    assert drive["islew"] == pytest.approx(0.5 * sum(ends), rel=1e-6)
    assert drive["gm"] == pytest.approx(GM, rel=0.01)
    assert drive["supply"] == pytest.approx(93e-6, rel=1e-6)


def test_drive_fails_when_the_current_does_not_level_off():
    with pytest.raises(FitError, match="level off"):
        model_fit.fit_drive(*drive_sweep(40e-6, 40e-6, span=0.1))


def test_drive_fails_on_an_inverted_output():
    difference, output, supply = drive_sweep(40e-6, 40e-6)
    with pytest.raises(FitError, match="not from sinking to sourcing"):
        model_fit.fit_drive(difference, -output, supply)


def test_drive_fails_without_zero_difference():
    difference, output, supply = drive_sweep(40e-6, 40e-6)
    with pytest.raises(FitError, match="zero"):
        model_fit.fit_drive(difference[100:], output[100:], supply[100:])


# tail capacitance

def test_tail_capacitance_from_the_current_at_outa():
    frequency = np.logspace(3, 5, 21)
    current = -2j * math.pi * frequency * 1.45e-12 + 1e-9
    assert model_fit.fit_tail(frequency, current) == pytest.approx(1.45e-12, rel=1e-6)


def test_tail_capacitance_fails_with_the_wrong_sign():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(FitError, match="does not fall"):
        model_fit.fit_tail(frequency, 2j * math.pi * frequency * 1.45e-12)


def test_tail_capacitance_fails_when_it_is_no_capacitance():
    frequency = np.logspace(3, 5, 21)
    current = -2j * math.pi * frequency * 1.45e-12 / (1 + 1j * frequency / 2e4)
    with pytest.raises(FitError, match="runs from"):
        model_fit.fit_tail(frequency, current)


# bias start-up

def wake_supply(tau, quiescent=93e-6, islew=41e-6, load=17.5e-12, spike=True):
    """The model's supply current in a wake: b times the quiescent current, plus b times islew while the load slews."""
    time = np.linspace(0, 8e-6, 8001)
    enable = np.where(time < 1e-6, 0.0, 1.2)
    lag = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / tau))
    width = model_fit.BIAS_WIDTH
    span = math.tanh(0.5 / width)
    bias = (np.tanh((lag - 0.5) / width) + span) / (2 * span)
    charge = np.concatenate([[0], np.cumsum(0.5 * (bias[1:] + bias[:-1]) * np.diff(time))]) * islew
    slewing = charge < 1.7 * load
    supply = bias * quiescent + np.where(slewing, bias * islew, 0.0)
    if spike:
        supply[(time >= 1e-6) & (time < 1.004e-6)] = 3 * quiescent
    return time, supply, enable


@pytest.mark.parametrize("tau", [1.5e-6, 2.5e-6])
def test_bias_lag_recovers_the_time_constant_past_the_shifter_spike(tau):
    lag = model_fit.bias_lag(*wake_supply(tau), 41e-6)
    assert lag["tau_bias"] == pytest.approx(tau, rel=2e-3)
    assert lag["awake"] == pytest.approx(93e-6, rel=1e-6)


def test_bias_lag_fails_when_the_supply_never_carries_the_slew_current():
    time, supply, enable = wake_supply(2e-6, islew=0.0, spike=False)
    with pytest.raises(FitError, match="never stays above"):
        model_fit.bias_lag(time, supply, enable, 41e-6)


def test_bias_lag_fails_without_an_enable_edge():
    time, supply, _ = wake_supply(2e-6)
    with pytest.raises(measure.MeasureError, match="no step"):
        model_fit.bias_lag(time, supply, np.zeros_like(time), 41e-6)


# loop gain

GM_LOOP, C_OPEN, LOAD, FP2 = 150e-6, 2.4e-12, 15.05e-12, 50e6


def two_pole(frequency, a0, gm, capacitance, fp2):
    fp1 = gm / (2 * math.pi * a0 * capacitance)
    return a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


def loop_pair(a0=A0, gm=GM_LOOP, c_open=C_OPEN, fp2=FP2):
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


# the bench itself

def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout


def test_drive_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--drive"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and not result.stdout


def test_bench_with_an_unknown_argument_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), "--drives"],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr and not result.stdout
