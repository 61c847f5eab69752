"""The netlist carries the sizes that make size writes, and every stacked pair keeps its headroom."""

from pathlib import Path

import pytest

import ekv_fit
import size
from netlist import instances, number, CIRCUITS

ROOT = Path(__file__).resolve().parent.parent

# least VDS - VDSsat of each stacked device, in mV
HEADROOM_FLOOR = {"slow": 100, "slow_hot": 50, "fast_hot": 50}


def committed(path):
    return [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]


def netlist_devices():
    found = {}
    for block in ("ota", "bias"):
        for subckt, name, nodes, model, params in instances(CIRCUITS / f"{block}.spice"):
            found[f"{block}.{name}"] = (model, params)
    return found


def test_sizing_file_is_current():
    devices, _ = size.sized_devices()
    rows = {row[0]: row for row in committed(size.SIZING_FILE)}
    assert set(rows) == {device[0] for device in devices}
    for name, model, w, length, fingers, *rest in devices:
        row = rows[name]
        assert row[1] == model
        assert float(row[2]) == pytest.approx(w * 1e6, abs=0.05)
        assert float(row[3]) == pytest.approx(length * 1e6, abs=0.005)
        assert int(row[4]) == fingers


def test_netlist_carries_the_sizing():
    netlist = netlist_devices()
    for name, model, w, length, fingers, *rest in committed(size.SIZING_FILE):
        assert name in netlist, f"{name} is sized but not in the netlist"
        netlist_model, params = netlist[name]
        assert netlist_model == model, name
        assert number(params["w"]) == pytest.approx(float(w) * 1e-6, rel=1e-6), name
        assert number(params["l"]) == pytest.approx(float(length) * 1e-6, rel=1e-6), name
        assert int(params["ng"]) == int(fingers), name


def test_units_make_the_ratios():
    netlist = netlist_devices()
    width = {name: number(params["w"]) for name, (model, params) in netlist.items()}

    # tail halves 20 uA each from the 2 uA diode, sink halves 22 uA from the 5 uA reference
    assert width["ota.xm11"] == pytest.approx(10 * width["bias.xmb3"])
    assert width["ota.xm11a"] == pytest.approx(width["ota.xm11"])
    assert width["ota.xm3"] == pytest.approx(4.4 * width["bias.xmb0"])
    assert width["ota.xm3a"] == pytest.approx(width["ota.xm3"])
    assert width["bias.xmb2"] == pytest.approx(0.4 * width["bias.xmb0"])

    # each cascode half carries 12 uA against the replica's 2 uA
    assert width["ota.xm5"] == pytest.approx(6 * width["bias.xmb9"])
    assert width["ota.xm5a"] == pytest.approx(width["ota.xm5"])


def test_budget_figures():
    assert size.slew_time("2us") == pytest.approx(17.5e-12 * 1.2 / 20e-6)
    assert size.slew_time("1us") == pytest.approx(0.525e-6)
    assert size.settling_gm("2us") == pytest.approx(96e-6, rel=0.01)
    assert size.settling_gm("1us") == pytest.approx(278e-6, rel=0.01)
    assert size.pelgrom_area(4.5e-9, 0.8e-3) == pytest.approx(63.3e-12, rel=0.01)


def test_ic_search_inverts_gm_over_id():
    ic = size.ic_for_gm_over_id(10.0, 1.4, 0.0326)
    assert ekv_fit.gm_over_id(ic, 1.4, 0.0326) == pytest.approx(10.0, rel=1e-3)
    assert size.ic_for_gm_over_id(20.0, 1.4, 0.0326) < ic


def test_headroom_covers_every_corner():
    rows = committed(size.HEADROOM_FILE)
    header, table = rows[0], rows[1:]
    assert header[3:] == list(size.STACK)
    corners = {corner["name"] for corner in ekv_fit.read_corners()}
    seen = {(row[0], int(row[1]), float(row[2])) for row in table}
    assert seen == {(corner, fast, vin) for corner in corners for fast in (0, 1) for vin in (0.5, 1.7)}
    short = []
    for row in table:
        floor = HEADROOM_FLOOR.get(row[0], 0)
        for device, margin in zip(header[3:], row[3:]):
            if float(margin) < floor:
                short.append(f"{row[0]} fast {row[1]} at {row[2]} V: {device} {margin} mV")
    assert not short, short


def test_headroom_lists_both_mirror_cascodes():
    assert {"mirror_cascode", "diode_cascode"} <= set(size.STACK)
