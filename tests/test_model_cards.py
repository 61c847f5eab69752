"""The committed model cards against the fits of a sign-off run, and the cards themselves."""

import json
import re
from pathlib import Path

import pytest

import model_bench
import model_cards
from model_cards import CardError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_hot"]


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n' + "".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\n' for name in CORNERS))
    return path


def fitted_run(folder, corners=CORNERS, modes=model_cards.MODES):
    """A run folder as the sign-off leaves it, with a fit and a card for each corner and mode."""
    for corner in corners:
        for fast, mode in enumerate(modes):
            point = folder / "spec" / "model" / f"{corner}_fast_{fast}.0"
            point.mkdir(parents=True)
            (point / "fit.json").write_text(json.dumps({"corner": corner, "mode": mode}))
            (point / model_cards.CARD).write_text(f"* card {corner} {mode}\n.model core_fit kadwakebuffer_core islew={fast + 1}e-05\n")
    return folder


def test_cards_are_written_for_every_corner_and_mode_and_then_match(tmp_path, limits):
    run, cards = fitted_run(tmp_path / "run"), tmp_path / "cards"
    corners = model_cards.corners(limits)
    assert model_cards.write(run, cards, corners) == ["typical_2us.spice", "typical_1us.spice", "slow_hot_2us.spice", "slow_hot_1us.spice"]
    assert (cards / "slow_hot_1us.spice").read_text() == (run / "spec/model/slow_hot_fast_1.0/core_fit.spice").read_text()
    assert model_cards.differences(run, cards, corners) == []


def test_a_changed_card_fails_the_check(tmp_path, limits):
    run, cards = fitted_run(tmp_path / "run"), tmp_path / "cards"
    corners = model_cards.corners(limits)
    model_cards.write(run, cards, corners)
    path = cards / "typical_2us.spice"
    path.write_text(path.read_text().replace("islew=1e-05", "islew=1.01e-05"))
    assert model_cards.differences(run, cards, corners) == [f"typical_2us.spice: differs from the fit in {run}"]


def test_a_card_missing_on_either_side_fails_the_check(tmp_path, limits):
    run, cards = fitted_run(tmp_path / "run"), tmp_path / "cards"
    corners = model_cards.corners(limits)
    model_cards.write(run, cards, corners)
    (cards / "slow_hot_2us.spice").unlink()
    for path in (run / "spec" / "model" / "typical_fast_1.0").iterdir():
        path.unlink()
    assert model_cards.differences(run, cards, corners) == [
        f"typical_1us.spice: not fitted in {run}", f"slow_hot_2us.spice: not committed in {cards}"]


def test_a_card_of_no_corner_fails_the_check(tmp_path, limits):
    run, cards = fitted_run(tmp_path / "run"), tmp_path / "cards"
    corners = model_cards.corners(limits)
    model_cards.write(run, cards, corners)
    (cards / "nokit_2us.spice").write_text("* stale\n")
    assert model_cards.differences(run, cards, corners) == ["nokit_2us.spice: no such corner and mode"]


def test_writing_from_a_run_that_lacks_a_mode_fails(tmp_path, limits):
    run = fitted_run(tmp_path / "run", modes=("2us",))
    with pytest.raises(CardError, match="typical_1us.spice, slow_hot_1us.spice"):
        model_cards.write(run, tmp_path / "cards", model_cards.corners(limits))


def test_an_empty_run_fails_the_check(tmp_path, limits):
    problems = model_cards.differences(tmp_path / "run", tmp_path / "cards", model_cards.corners(limits))
    assert len(problems) == 8 and all("not fitted" in line or "not committed" in line for line in problems)


def test_two_fits_of_one_corner_and_mode_fail(tmp_path, limits):
    run = fitted_run(tmp_path / "run")
    copy = run / "spec" / "model" / "typical_fast_0.0_again"
    copy.mkdir()
    for path in (run / "spec" / "model" / "typical_fast_0.0").iterdir():
        (copy / path.name).write_text(path.read_text())
    with pytest.raises(CardError, match="two fits"):
        model_cards.fitted_cards(run)


def test_a_garbled_fit_fails(tmp_path):
    run = fitted_run(tmp_path / "run")
    (run / "spec" / "model" / "typical_fast_0.0" / "fit.json").write_text('{"corner": "typical"')
    with pytest.raises(CardError, match="no corner and mode"):
        model_cards.fitted_cards(run)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(CardError, match="no corners"):
        model_cards.corners(path)


# the committed cards

def test_every_corner_of_the_specification_has_a_card_in_each_mode():
    names = sorted(path.name for path in model_cards.CARDS.glob("*.spice"))
    assert names == sorted(model_cards.card_names(model_cards.corners()))


@pytest.mark.parametrize("name", model_cards.card_names(model_cards.corners()))
def test_each_card_names_its_corner_and_mode_and_sets_every_fitted_parameter(name):
    corner, mode = re.fullmatch(r"(\w+)_(2us|1us)\.spice", name).groups()
    text = (model_cards.CARDS / name).read_text()
    fast = {"2us": 0, "1us": 1}[mode]
    assert text.splitlines()[0] == f"* kadwakebuffer core model card, {corner} corner, {model_bench.MODE_TITLES[fast]}"
    assert "Generated by scripts/model_bench.py" in text
    values = dict(line[2:].split("=") for line in text.splitlines() if line.startswith("+ "))
    assert list(values) == ["islew", "ctail", "gm", "a0", "fp2", "c", "vmid", "vhalf", "e0", "e1", "e2", "e3",
                            "vlo", "vsoft_lo", "vhi", "vsoft_hi", "isupply", "tau_bias", "wbias"]
    assert model_bench.card_text({key: float(value) for key, value in values.items()}, corner, fast) == text


def test_every_card_parameter_is_one_of_the_model():
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model" / "kadwakebuffer.va").read_text()))
    for path in model_cards.CARDS.glob("*.spice"):
        names = {line[2:].split("=")[0] for line in path.read_text().splitlines() if line.startswith("+ ")}
        assert names <= declared, path.name
