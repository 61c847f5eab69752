"""Rules every hand-written block keeps."""

import pytest

from netlist import all_instances, instances, number, subckt_names, CIRCUITS

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# fitted range of the kit's hv MOS models
L_MODEL = {"sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6}
# VGS of 3.3 V is rated from these lengths, and every hv device here may see VDDA
L_RATED = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}


def mos_devices():
    return [item for item in all_instances() if item[4] in MOS]


def test_blocks_have_devices():
    assert len(mos_devices()) > 30


def test_hv_lengths_rated_for_vdda():
    short = [
        f"{file}:{subckt}.{name} l={params['l']}"
        for file, subckt, name, nodes, model, params in mos_devices()
        if model in L_RATED and number(params["l"]) < L_RATED[model] - 1e-12
    ]
    assert not short, "hv devices below the rated length: " + ", ".join(short)


def test_geometry_inside_model_range():
    bad = []
    for file, subckt, name, nodes, model, params in mos_devices():
        assert "ng" in params, f"{file}:{name} has no finger count"
        length = number(params["l"])
        finger = number(params["w"]) / int(params["ng"])
        if model in L_MODEL and not L_MODEL[model] - 1e-12 <= length <= 10e-6:
            bad.append(f"{name} l")
        if not 0.3e-6 - 1e-12 <= finger <= 10e-6 + 1e-12:
            bad.append(f"{file}:{name} finger {finger * 1e6:.2f} um")
    assert not bad, bad


def test_no_multiplier_on_own_subcircuits():
    own = subckt_names()
    bad = [f"{file}:{name}" for file, subckt, name, nodes, model, params in all_instances()
           if model in own and "m" in params]
    assert not bad, bad


def test_lv_devices_stay_off_vdda():
    bad = [f"{file}:{name}" for file, subckt, name, nodes, model, params in mos_devices()
           if model.startswith("sg13_lv") and "vdda" in nodes]
    assert not bad, bad


def test_reader_sees_a_short_device(tmp_path):
    deck = tmp_path / "short.spice"
    deck.write_text(".subckt short a b vss\nxm1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; too short\n.ends\n")
    ((_, _, _, model, params),) = list(instances(deck))
    assert model == "sg13_hv_nmos" and number(params["l"]) < L_RATED[model]


def test_number_rejects_garbage():
    with pytest.raises(ValueError):
        number("abc")
    assert number("2.5u") == pytest.approx(2.5e-6)
    assert number("10meg") == pytest.approx(1e7)
