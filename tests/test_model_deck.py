"""The model's decks simulate the model, and its wrapper is the product top level with the core swapped."""

from pathlib import Path

import pytest

import model_bench
from netlist import instances

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
HEADER, NETLIST = "/run/header.spice", "/run/cells.spice"
CARD, OSDI = Path("/run/core_fit.spice"), Path("/build/model/kadwakebuffer.osdi")


def deck_lines(name, model=None):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return model_bench.localize(text, HEADER, NETLIST, model).splitlines()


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


@pytest.mark.parametrize("name", ["settle", "inl", "model_loop"])
def test_model_deck_runs_the_wrapper_on_the_compiled_model(name):
    lines = deck_lines(name, (CARD, OSDI))
    assert f"pre_osdi {OSDI}" in lines
    assert includes(lines) == [HEADER, NETLIST, str(model_bench.WRAPPER), str(CARD)] + [
        path for path in includes(deck_lines(name)) if path not in (HEADER, NETLIST, str(model_bench.TOP))]
    duts = [line.split() for line in lines if line.lower().startswith("xdut")]
    assert len(duts) == 1 and duts[0][-1] in ("kadwakebuffer_model", "kadwakebuffer_model_open")


@pytest.mark.parametrize("name", ["settle", "inl", "model_loop", "model_swing"])
def test_transistor_deck_runs_the_product_top_level(name):
    lines = deck_lines(name)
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


def test_deck_without_the_top_level_include_fails():
    text = (ROOT / "benches" / "inl.sp").read_text().replace(model_bench.TOP_INCLUDE, "")
    with pytest.raises(model_bench.BenchError, match="include the top level"):
        model_bench.localize(text, HEADER, NETLIST)


def test_model_deck_without_a_device_under_test_fails():
    text = (ROOT / "benches" / "inl.sp").read_text().replace("xdut ", "xother ")
    with pytest.raises(model_bench.BenchError, match="xdut"):
        model_bench.localize(text, HEADER, NETLIST, (CARD, OSDI))
