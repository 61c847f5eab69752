"""Settling and INL measurements on signals with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402

BAND = 0.24e-3
STEP = 1.2


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPTS / "measure.py"), *args],
                          capture_output=True, text=True)


def write_settle(path, time, vout, vin):
    columns = np.column_stack([time, vout, time, vin])
    np.savetxt(path, columns, fmt="%.8e")
    return path


def step_input(time, start, edge, low, high):
    """Input step with a linear edge starting at start."""
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def exponential_output(time, start, tau, low, high):
    elapsed = np.clip(time - start, 0.0, None)
    return high - (high - low) * np.exp(-elapsed / tau)


# settling

@pytest.mark.parametrize("tau", [0.2e-6, 0.4e-6])
def test_exponential_settles_at_tau_log_step_over_band(tau):
    time = np.linspace(0, 10e-6, 20001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, tau, 0.5, 1.7)
    expected = tau * math.log(STEP / BAND)
    assert measure.settling_time(time, vout, vin, BAND) == pytest.approx(expected, rel=0.01)


def test_time_counts_from_the_vin_edge_not_the_vout_departure():
    time = np.linspace(0, 10e-6, 20001)
    tau, delay, edge = 0.3e-6, 0.5e-6, 20e-9
    vin = step_input(time, 1e-6, edge, 0.5, 1.7)
    vout = exponential_output(time, 1e-6 + edge / 2 + delay, tau, 0.5, 1.7)
    expected = delay + tau * math.log(STEP / BAND)
    assert measure.settling_time(time, vout, vin, BAND) == pytest.approx(expected, rel=0.01)


def test_falling_step():
    time = np.linspace(0, 10e-6, 20001)
    tau = 0.25e-6
    vin = step_input(time, 2e-6, 1e-12, 1.7, 0.5)
    vout = exponential_output(time, 2e-6, tau, 1.7, 0.5)
    expected = tau * math.log(STEP / BAND)
    assert measure.settling_time(time, vout, vin, BAND) == pytest.approx(expected, rel=0.01)


def test_ringing_counts_the_last_band_crossing():
    # The cosine peaks exactly where the envelope meets the band, so that peak is the last exit.
    tau = 0.3e-6
    envelope_time = tau * math.log(STEP / BAND)
    omega = 6 * math.pi / envelope_time
    time = np.linspace(0, 10e-6, 200001)
    elapsed = np.clip(time - 1e-6, 0.0, None)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = 1.7 - STEP * np.exp(-elapsed / tau) * np.cos(omega * elapsed)
    first_entry = 0.5 * math.pi / omega
    result = measure.settling_time(time, vout, vin, BAND)
    assert result == pytest.approx(envelope_time, rel=0.01)
    assert result > 5 * first_entry


def test_late_disturbance_counts():
    time = np.linspace(0, 10e-6, 100001)
    tau, bump, centre, width = 0.2e-6, 3 * BAND, 5e-6, 0.2e-6
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, tau, 0.5, 1.7) + bump * np.exp(-(((time - centre) / width) ** 2))
    expected = centre + width * math.sqrt(math.log(bump / BAND)) - 1e-6
    assert measure.settling_time(time, vout, vin, BAND) == pytest.approx(expected, rel=0.01)


def test_settle_cli_prints_microseconds(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, 0.2e-6, 0.5, 1.7)
    path = write_settle(tmp_path / "settle.txt", time, vout, vin)
    result = run_cli("settle", str(path), "--band", "0.24e-3")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(0.2 * math.log(STEP / BAND), rel=0.01)


def test_settle_reads_a_header_line(tmp_path):
    time = np.linspace(0, 10e-6, 20001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, 0.2e-6, 0.5, 1.7)
    path = write_settle(tmp_path / "settle.txt", time, vout, vin)
    path.write_text(" time v(vout) time v(vin)\n" + path.read_text())
    assert run_cli("settle", str(path)).returncode == 0


# settling failures

def test_settle_fails_without_a_vin_step(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    vout = exponential_output(time, 1e-6, 0.2e-6, 0.5, 1.7)
    path = write_settle(tmp_path / "settle.txt", time, vout, np.full_like(time, 0.5))
    result = run_cli("settle", str(path))
    assert result.returncode != 0 and "step" in result.stderr and not result.stdout


def test_settle_fails_without_a_response(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    path = write_settle(tmp_path / "settle.txt", time, np.full_like(time, 1.1), vin)
    result = run_cli("settle", str(path))
    assert result.returncode != 0 and "response" in result.stderr and not result.stdout


def test_settle_fails_on_a_short_tail(tmp_path):
    # settles about 3.55 us into a 4.2 us record
    time = np.linspace(0, 4.2e-6, 8401)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, 0.3e-6, 0.5, 1.7)
    path = write_settle(tmp_path / "settle.txt", time, vout, vin)
    result = run_cli("settle", str(path))
    assert result.returncode != 0 and "short" in result.stderr and not result.stdout


def test_settle_fails_when_the_time_columns_differ(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, 0.2e-6, 0.5, 1.7)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, vout, time * 1.01, vin]), fmt="%.8e")
    result = run_cli("settle", str(path))
    assert result.returncode != 0 and not result.stdout


def test_settle_fails_on_the_wrong_column_count(tmp_path):
    time = np.linspace(0, 10e-6, 2001)
    vin = step_input(time, 1e-6, 1e-12, 0.5, 1.7)
    vout = exponential_output(time, 1e-6, 0.2e-6, 0.5, 1.7)
    path = tmp_path / "settle.txt"
    np.savetxt(path, np.column_stack([time, vout, vin]), fmt="%.8e")
    result = run_cli("settle", str(path))
    assert result.returncode != 0 and "columns" in result.stderr and not result.stdout


# INL

def cubic_sweep(gain_error, a, points=1201, low=0.5, high=1.7):
    vin = np.linspace(low, high, points)
    middle = 0.5 * (low + high)
    return vin, (1 + gain_error) * vin + 0.01 + a * (vin - middle) ** 3


@pytest.mark.parametrize("a", [5e-3, 1e-2])
def test_cubic_peaks_at_four_tenths_a_h_cubed(a):
    vin, vout = cubic_sweep(0.0, a)
    half_width = 0.6
    assert measure.inl(vin, vout) == pytest.approx(0.4 * a * half_width**3, rel=0.01)


def test_cubic_with_gain_error_and_negative_sign():
    vin, vout = cubic_sweep(-2e-3, -1e-2)
    assert measure.inl(vin, vout) == pytest.approx(0.4 * 1e-2 * 0.6**3, rel=0.01)


def test_gain_error_alone_has_no_inl():
    vin = np.linspace(0.5, 1.7, 121)
    assert measure.inl(vin, 0.998 * vin + 3e-3) < 1e-9


# The residual pattern sums to zero and has no first moment on the grid, so the best-fit
# line of vin + pattern is vin itself and the INL is the largest entry.
PATTERN = {-40: 3e-4, 20: -12e-4, 40: 9e-4}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("mirror", [1, -1])
def test_inl_picks_the_worst_excursion(sign, mirror):
    offsets = np.arange(-50, 51)
    vin = 1.1 + 0.012 * offsets
    vout = vin.copy()
    for offset, value in PATTERN.items():
        vout[offsets == mirror * offset] += sign * value
    assert measure.inl(vin, vout) == pytest.approx(12e-4, rel=1e-6)


def test_residual_keeps_the_sign_and_place_of_each_excursion():
    offsets = np.arange(-50, 51)
    vin = 1.1 + 0.012 * offsets
    vout = 0.999 * vin + 2e-3
    for offset, value in PATTERN.items():
        vout[offsets == offset] += 0.999 * value
    residual = measure.inl_residual(vin, vout)
    expected = np.zeros_like(vin)
    for offset, value in PATTERN.items():
        expected[offsets == offset] = 0.999 * value
    assert np.allclose(residual, expected, rtol=0, atol=1e-12)


def test_inl_cli_prints_millivolts(tmp_path):
    vin, vout = cubic_sweep(0.0, 1e-2, points=121)
    path = tmp_path / "inl.txt"
    np.savetxt(path, np.column_stack([vin, vout]), fmt="%.8e")
    result = run_cli("inl", str(path))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "inl_mv"
    assert float(value) == pytest.approx(1e3 * measure.inl(vin, vout), rel=1e-4)


def test_inl_fails_on_too_few_points(tmp_path):
    vin = np.linspace(0.5, 1.7, 9)
    path = tmp_path / "inl.txt"
    np.savetxt(path, np.column_stack([vin, vin]), fmt="%.8e")
    result = run_cli("inl", str(path))
    assert result.returncode != 0 and not result.stdout


# bad files, for both measurements

GARBLED = " 0.00000000e+00  5.00000000e-01  0.00000000e+00  5.00000000e-01\n 2.0000e-11  5.0000#@!\n"


@pytest.mark.parametrize("command", ["settle", "inl"])
@pytest.mark.parametrize("content", [None, "", "\n\n", GARBLED, "nan nan\n" * 20])
def test_bad_file_fails(tmp_path, command, content):
    path = tmp_path / "wave.txt"
    if content is not None:
        path.write_text(content)
    result = run_cli(command, str(path))
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not result.stdout.strip()


@pytest.mark.parametrize("command, count", [("settle", 4), ("inl", 2)])
def test_garbled_number_fails(tmp_path, command, count):
    rows = [" ".join(f"{0.01 * (row + column):.8e}" for column in range(count)) for row in range(40)]
    rows[17] = rows[17].replace("e-0", "e-0x", 1)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(rows) + "\n")
    result = run_cli(command, str(path))
    assert result.returncode != 0 and "numeric" in result.stderr and not result.stdout
