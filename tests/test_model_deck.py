"""The model's decks simulate the model, and its wrapper is the product top level with the core swapped."""

from pathlib import Path

import numpy as np
import pytest

import measure
import model_bench
from netlist import instances

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = "/run/cells.spice"
CARD, OSDI = Path("/run/core_fit.spice"), Path("/build/model/kadwakebuffer.osdi")


@pytest.fixture
def header(tmp_path):
    """A corner's header as the sign-off writes it for a row in the 1 us mode."""
    path = tmp_path / "header.spice"
    path.write_text("* typical fast=1.0\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n.param fast=1.0\n")
    return str(path)


def deck_lines(name, header, model=None):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return model_bench.localize(text, header, NETLIST, model).splitlines()


def includes(lines):
    return [line.split(None, 1)[1] for line in lines if line.lower().startswith(".include")]


def subckt_bodies(path):
    """Every subcircuit of a file, as its name and a list of (name, nodes, model) instances."""
    bodies = {}
    for subckt, name, nodes, model, _ in instances(path):
        bodies.setdefault(subckt, []).append((name, nodes, model))
    return bodies


def device_lines(path, subckt):
    inside, lines = False, []
    for raw in Path(path).read_text().splitlines():
        words = raw.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    return lines


MODEL_DECKS = ["settle", "inl", "model_loop", "model_follower", "model_step", "model_wake"]
TRANSISTOR_DECKS = MODEL_DECKS + ["model_drive"]


@pytest.mark.parametrize("name", MODEL_DECKS)
def test_model_deck_runs_the_wrapper_on_the_compiled_model(name, header):
    lines = deck_lines(name, header, (CARD, OSDI))
    assert f"pre_osdi {OSDI}" in lines
    assert includes(lines) == [header, NETLIST, str(model_bench.WRAPPER), str(CARD)] + [
        path for path in includes(deck_lines(name, header)) if path not in (header, NETLIST, str(model_bench.TOP))]
    duts = [line.split() for line in lines if line.lower().startswith("xdut")]
    assert len(duts) == 1 and duts[0][-1] in ("kadwakebuffer_model", "kadwakebuffer_model_open")


@pytest.mark.parametrize("name", TRANSISTOR_DECKS)
def test_transistor_deck_runs_the_product_top_level(name, header):
    lines = deck_lines(name, header)
    assert str(model_bench.TOP) in includes(lines) and str(model_bench.WRAPPER) not in includes(lines)
    assert not any("pre_osdi" in line for line in lines)
    duts = [line.split() for line in lines if line.lower().startswith("xdut")]
    assert len(duts) == 1 and duts[0][-1] in ("kadwakebuffer", "kadwakebuffer_open")


def test_model_settle_deck_instantiates_core_model_and_no_kit_device_in_its_place():
    wrapper = subckt_bodies(MODEL / "kadwakebuffer_model.spice")
    cores = [item for body in wrapper.values() for item in body if item[2] in ("core", "core_model")]
    assert [item[2] for item in cores] == ["core_model"]

    # core_model expands to the one compiled device and nothing from the kit
    devices = device_lines(MODEL / "core_model.spice", "core_model")
    assert [words[0][0].lower() for words in devices] == ["n"]
    assert devices[0][-1] == "core_fit"
    assert not any("sg13_" in word for words in devices for word in words)
    assert "core" not in subckt_bodies(MODEL / "core_model.spice")


def test_model_name_differs_from_the_cell():
    names = [line.split()[1] for path in MODEL.glob("*.spice")
             for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert "core" not in names and "kadwakebuffer" not in names and "core_model" in names


def test_wrapper_matches_the_product_top_level_apart_from_the_core():
    product = subckt_bodies(ROOT / "circuits" / "kadwakebuffer.spice")
    wrapper = subckt_bodies(MODEL / "kadwakebuffer_model.spice")
    swap = {"core": "core_model", "kadwakebuffer_open": "kadwakebuffer_model_open"}
    expected = {model_bench.MODEL_NAMES[name]: [(item, nodes, swap.get(model, model)) for item, nodes, model in body]
                for name, body in product.items()}
    assert wrapper == expected

    def capacitors(path, subckt):
        return [words for words in device_lines(path, subckt) if words[0].lower().startswith("c")]

    assert capacitors(MODEL / "kadwakebuffer_model.spice", "kadwakebuffer_model_open") == capacitors(
        ROOT / "circuits" / "kadwakebuffer.spice", "kadwakebuffer_open")


def test_deck_without_the_top_level_include_fails(header):
    text = (ROOT / "benches" / "inl.sp").read_text().replace(model_bench.TOP_INCLUDE, "")
    with pytest.raises(model_bench.BenchError, match="include the top level"):
        model_bench.localize(text, header, NETLIST)


def test_model_deck_without_a_device_under_test_fails(header):
    text = (ROOT / "benches" / "inl.sp").read_text().replace("xdut ", "xother ")
    with pytest.raises(model_bench.BenchError, match="xdut"):
        model_bench.localize(text, header, NETLIST, (CARD, OSDI))


def test_deck_without_its_header_fails(tmp_path):
    text = (ROOT / "benches" / "inl.sp").read_text()
    with pytest.raises(model_bench.BenchError, match="header"):
        model_bench.localize(text, str(tmp_path / "header.spice"), NETLIST)


# The header comes first in the deck, and ngspice keeps a parameter's last definition.
@pytest.mark.parametrize("name", TRANSISTOR_DECKS + ["linearity"])
@pytest.mark.parametrize("model", [None, (CARD, OSDI)])
def test_the_header_sets_the_mode_and_the_deck_keeps_its_other_defaults(name, model, header):
    lines = deck_lines(name, header, model)
    own = model_bench.parameters_of((ROOT / "benches" / f"{name}.sp").read_text().splitlines())
    assert "fast" in own
    assert model_bench.parameters_of(lines) == {key: value for key, value in own.items() if key != "fast"}


def test_defaults_the_header_does_not_set_stay(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=3.3 vddd=1.2\n")
    lines = deck_lines("model_loop", str(path))
    assert model_bench.parameters_of(lines) == {"gate": "1", "fast": "0"}


@pytest.mark.parametrize("mode", ["1", "1.0"])
def test_the_row_mode_agrees_with_the_header(header, monkeypatch, mode):
    monkeypatch.setenv("SIGNOFF_FAST", mode)
    assert model_bench.header_mode(header) == 1


def test_a_row_mode_the_header_does_not_carry_fails(header, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FAST", "0")
    with pytest.raises(model_bench.BenchError, match="fast=0"):
        model_bench.header_mode(header)


def test_a_header_without_a_mode_is_the_2us_mode(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FAST", raising=False)
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=3.3 vddd=1.2\n")
    assert model_bench.header_mode(str(path)) == 0


def test_a_header_with_no_settling_mode_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FAST", raising=False)
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=3.3 vddd=1.2 fast=0.5\n")
    with pytest.raises(model_bench.BenchError, match="no settling mode"):
        model_bench.header_mode(str(path))


def test_given_values_replace_the_deck_defaults(header):
    values = {"initial": 0.5, "final": 1.7, "load": "10p", "record_end": 3.1e-06}
    lines = deck_lines_with("model_step", header, values)
    assert model_bench.parameters_of(lines) == {"initial": "0.5", "final": "1.7", "load": "10p", "record_end": "3.1e-06"}


def test_a_value_for_no_parameter_of_the_deck_fails(header):
    with pytest.raises(model_bench.BenchError, match="no parameter swing"):
        deck_lines_with("model_step", header, {"swing": 1.2})


def test_a_value_that_the_header_sets_fails(header):
    with pytest.raises(model_bench.BenchError, match="already sets fast"):
        deck_lines_with("model_step", header, {"fast": 0})


def deck_lines_with(name, header, values):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return model_bench.localize(text, header, NETLIST, None, values).splitlines()


# card

PARAMETERS = {"islew": 4.11836e-05, "ctail": 1.453561e-12, "e0": -0.000175491919, "e3": 2.5165877e-06, "vlo": 0.0131378,
              "vhi": 2.66241, "tau_bias": 2.2447133e-06}


def card_values(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("+ "):
            name, value = line[2:].split("=")
            values[name] = float(value)
    return values


def test_card_names_its_corner_and_mode_and_says_it_is_generated():
    text = model_bench.card_text(PARAMETERS, "slow_hot", 1)
    lines = text.splitlines()
    assert lines[0] == "* kadwakebuffer core model card, slow_hot corner, 1 us mode (FAST_EN high)"
    assert "Generated by scripts/model_bench.py" in lines[1]
    assert ".model core_fit kadwakebuffer_core" in lines
    assert "2 us mode (FAST_EN low)" in model_bench.card_text(PARAMETERS, "typical", 0).splitlines()[0]


def test_card_rounds_each_value_to_the_digits_that_the_fit_repeats_to():
    values = card_values(model_bench.card_text(PARAMETERS, "typical", 0))
    assert values == {"islew": 4.12e-05, "ctail": 1.45e-12, "e0": -0.0001755, "e3": 2.5e-06, "vlo": 0.013, "vhi": 2.662,
                      "tau_bias": 2.24e-06}


def test_card_of_rounded_values_is_unchanged_by_rounding_again():
    text = model_bench.card_text(PARAMETERS, "typical", 0)
    assert model_bench.card_text(card_values(text), "typical", 0) == text


# swept files

def test_swept_file_gives_the_sweep_and_each_vector(tmp_path):
    path = tmp_path / "drive.txt"
    sweep = np.linspace(0.7, 1.5, 5)
    np.savetxt(path, np.column_stack([sweep, sweep * 2, sweep, sweep * 3]))
    read_sweep, double, triple = model_bench.swept(path, 2)
    assert read_sweep == pytest.approx(sweep) and double == pytest.approx(2 * sweep) and triple == pytest.approx(3 * sweep)


def test_swept_file_whose_sweeps_differ_fails(tmp_path):
    path = tmp_path / "drive.txt"
    sweep = np.linspace(0.7, 1.5, 5)
    np.savetxt(path, np.column_stack([sweep, sweep, sweep[::-1], sweep]))
    with pytest.raises(model_bench.FitError, match="sweep columns differ"):
        model_bench.swept(path, 2)


def test_swept_file_with_garbled_row_fails():
    with pytest.raises(measure.MeasureError, match="not numeric"):
        model_bench.swept(CASES / "model_wake_garbled.txt", 3)
