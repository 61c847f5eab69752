"""EKV relations on a synthetic device, and the fitted parameters against the ngspice sweeps."""

import functools
import json
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

import ekv_fit  # noqa: E402

# Worst figures seen over all corners, devices and lengths were 3.4 % on gm/ID for IC 0.1 to 10,
# 6.1 % for IC 0.05 to 20, and 2.3 % on ID, so the limits below leave a small margin only.
GM_ID_LIMIT = 0.05
GM_ID_LIMIT_WIDE = 0.08
ID_LIMIT = 0.03

CORNERS = [corner["name"] for corner in ekv_fit.read_corners()]


# synthetic device

def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


@pytest.mark.parametrize("n, ispec, vth, temp_c", [
    (1.22, 0.32e-6, 0.56, 27),
    (1.41, 0.27e-6, 0.57, 105),
    (1.15, 1.5e-6, 0.70, -40),
])
def test_fit_recovers_a_synthetic_device(n, ispec, vth, temp_c):
    ut = thermal_voltage(temp_c)
    assert ekv_fit.thermal_voltage(temp_c) == pytest.approx(ut, rel=1e-6)
    vgs = np.arange(0.0, 2.5 + 1e-9, 2e-3)
    current = ispec * np.log1p(np.exp((vgs - vth) / (2 * n * ut))) ** 2 + 1e-13
    fitted_n, fitted_ispec, fitted_vth = ekv_fit.fit_device(vgs, current, ut)
    assert fitted_n == pytest.approx(n, rel=5e-3)
    assert fitted_ispec == pytest.approx(ispec, rel=1e-2)
    assert fitted_vth == pytest.approx(vth, abs=1e-3)


def test_specific_current():
    # 2 x 1.25 x 100 uA/V2 x 4 x (25 mV)^2
    assert ekv_fit.specific_current(1.25, 100e-6, 4.0, 0.025) == pytest.approx(0.625e-6, rel=1e-12)


def test_gm_is_the_slope_of_the_current():
    n, ispec, vth, ut = 1.3, 2e-6, 0.6, ekv_fit.thermal_voltage(27)
    step = 1e-5
    for ic in (0.05, 0.3, 1.0, 5.0, 20.0):
        vgs = vth + ekv_fit.overdrive(ic, n, ut)
        assert ekv_fit.ekv_current(vgs, n, ispec, vth, ut) == pytest.approx(ic * ispec, rel=1e-9)
        slope = (ekv_fit.ekv_current(vgs + step, n, ispec, vth, ut)
                 - ekv_fit.ekv_current(vgs - step, n, ispec, vth, ut)) / (2 * step)
        assert ekv_fit.transconductance(ic * ispec, ic, n, ut) == pytest.approx(slope, rel=1e-6)


def test_gm_over_id_limits():
    ut = ekv_fit.thermal_voltage(27)
    assert ekv_fit.gm_over_id(1e-6, 1.3, ut) == pytest.approx(1 / (1.3 * ut), rel=1e-3)
    assert ekv_fit.gm_over_id(1e4, 1.3, ut) == pytest.approx(1 / (1.3 * ut * 100), rel=1e-3)


def test_saturation_voltage_limits():
    ut = ekv_fit.thermal_voltage(27)
    assert ekv_fit.saturation_voltage(0.0, ut) == pytest.approx(4 * ut)
    assert ekv_fit.saturation_voltage(1e4, ut) == pytest.approx(2 * ut * 100, rel=0.02)


def test_width_over_length_gives_back_the_inversion_coefficient():
    n, kp, temp_c = 1.25, 80e-6, 105
    ut = ekv_fit.thermal_voltage(temp_c)
    fit = {"corners": {"slow_hot": {"ut_v": ut, "sg13_hv_nmos": {"2": {"n": n, "kp_a_per_v2": kp, "vth_v": 0.5}}}}}
    current, ic = 25e-6, 4.0
    aspect = ekv_fit.width_over_length(current, ic, "slow_hot", "sg13_hv_nmos", 2.0, fit)
    assert current / ekv_fit.specific_current(n, kp, aspect, ut) == pytest.approx(ic, rel=1e-12)
    with pytest.raises(KeyError):
        ekv_fit.width_over_length(current, ic, "slow_hot", "sg13_hv_nmos", 3.0, fit)


# fit against the sweeps

@functools.cache
def sweep_file(name):
    """The corner's sweep in build/size, rerun when it is missing or its deck has changed."""
    corner = next(corner for corner in ekv_fit.read_corners() if corner["name"] == name)
    folder = ekv_fit.SWEEP_DIR / name
    path = folder / "sweep.txt"
    deck = folder / "sweep.cir"
    if not path.exists() or not deck.exists() or deck.read_text() != ekv_fit.sweep_deck(corner):
        path = ekv_fit.run_sweep(corner)
    return path


@functools.cache
def fit_document():
    return json.loads(ekv_fit.FIT_FILE.read_text())


def test_fit_file_covers_every_corner_device_and_length():
    document = fit_document()
    assert "generated_by" in document
    assert sorted(document["corners"]) == sorted(CORNERS)
    for entry in document["corners"].values():
        for device, lengths in ekv_fit.DEVICES.items():
            assert sorted(entry[device]) == sorted(ekv_fit.length_key(length) for length in lengths)


@pytest.mark.parametrize("device", list(ekv_fit.DEVICES))
@pytest.mark.parametrize("corner", CORNERS)
def test_fit_reproduces_the_sweeps(corner, device):
    vgs, currents = ekv_fit.read_sweep(sweep_file(corner))
    entry = fit_document()["corners"][corner]
    ut = ekv_fit.thermal_voltage(entry["temp_c"])
    assert entry["ut_v"] == pytest.approx(ut, rel=5e-4)

    failures = []
    for length in ekv_fit.DEVICES[device]:
        values = entry[device][ekv_fit.length_key(length)]
        n, vth = values["n"], values["vth_v"]
        ispec = ekv_fit.specific_current(n, values["kp_a_per_v2"], ekv_fit.WIDTH_UM / length, ut)
        current = currents[(device, length)]
        ic = current / ispec
        measured = np.gradient(current, vgs) / current

        core = (ic >= 0.1) & (ic <= 10)
        wide = (ic >= 0.05) & (ic <= 20)
        gm_error = np.abs(ekv_fit.gm_over_id(ic, n, ut) / measured - 1)
        id_error = np.abs(ekv_fit.ekv_current(vgs, n, ispec, vth, ut) / current - 1)
        vgs_ic1 = np.interp(0.0, np.log(ic[wide]), vgs[wide])
        id_error_ic1 = abs(ekv_fit.ekv_current(vgs_ic1, n, ispec, vth, ut) / ispec - 1)

        label = f"{device} L = {length:g} um"
        if core.sum() < 50:
            failures.append(f"{label}: only {core.sum()} points in IC 0.1 to 10")
            continue
        if gm_error[core].max() > GM_ID_LIMIT:
            failures.append(f"{label}: gm/ID off by {100 * gm_error[core].max():.1f} % in IC 0.1 to 10")
        if gm_error[wide].max() > GM_ID_LIMIT_WIDE:
            failures.append(f"{label}: gm/ID off by {100 * gm_error[wide].max():.1f} % in IC 0.05 to 20")
        if id_error[core].max() > ID_LIMIT:
            failures.append(f"{label}: ID off by {100 * id_error[core].max():.1f} % in IC 0.1 to 10")
        if id_error_ic1 > ID_LIMIT:
            failures.append(f"{label}: ID off by {100 * id_error_ic1:.1f} % at IC 1")
    assert not failures, "\n".join(failures)


# The fit file's rounding: parameters at four significant digits, error figures at two.

def test_rounding_keeps_four_digits_and_errors_two():
    fit = {"n": 1.18137, "vth_v": 0.586912,
           "errors": {"ic_0.1_to_10": {"id_error_pct": 1.8063, "id_error_ic1_pct": 1.7921}}}
    out = ekv_fit.rounded(fit)
    assert out["n"] == 1.181
    assert out["vth_v"] == 0.5869
    assert out["errors"]["ic_0.1_to_10"] == {"id_error_pct": 1.8, "id_error_ic1_pct": 1.8}


def test_rounding_of_error_figures_on_either_side_of_a_third_digit_agree():
    # 2.255 and 2.256 came out of the same fit on two machines
    assert ekv_fit.rounded({"errors": {"e": 2.255}}) == ekv_fit.rounded({"errors": {"e": 2.256}})


def test_rounding_passes_integers_and_zero_through():
    assert ekv_fit.rounded({"errors": {"count": 3, "zero": 0.0}}) == {"errors": {"count": 3, "zero": 0.0}}
