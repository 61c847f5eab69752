"""The compiled model keeps its bias as the core's bias hold does, and drives awake and awake_b to match."""

import re
import subprocess

import pytest

import model_bench

VDDA = 3.3

# en_b, opened, then awake as NAND(en_b, opened)
STATES = [(0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 0)]


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pins")
    osdi = folder / "kadwakebuffer.osdi"
    subprocess.run(["openvaf", str(model_bench.SOURCE), "-o", str(osdi)], check=True, capture_output=True)

    # Each state has a follower of its own, with its input at 1.1 V.
    lines = ["model pins in the four states of en_b and opened", ".control", f"pre_osdi {osdi}", ".endc",
             ".model core_fit kadwakebuffer_core", f"vdda vdda 0 {VDDA}", "vinp vinp 0 1.1"]
    for index, (en_b, opened, _) in enumerate(STATES):
        lines += [f"ven_b{index} en_b{index} 0 {en_b * VDDA}",
                  f"vopened{index} opened{index} 0 {opened * VDDA}",
                  f"n{index} vdda 0 ibias{index} vinp outa{index} outa{index} en_b{index} 0 vdda opened{index} "
                  f"awake{index} awake_b{index} core_fit"]
    lines += [".control", "op"]
    lines += [f"print v(awake{index}) v(awake_b{index}) v(outa{index})" for index in range(len(STATES))]
    lines += [".endc", ".end"]
    deck = folder / "pins.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert len(values) == 3 * len(STATES), result.stdout
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("index, state", list(enumerate(STATES)))
def test_awake_is_the_nand_of_en_b_and_opened(levels, index, state):
    awake = state[2]
    assert levels[f"awake{index}"] == pytest.approx(awake * VDDA, abs=1e-3)
    assert levels[f"awake_b{index}"] == pytest.approx((1 - awake) * VDDA, abs=1e-3)


@pytest.mark.parametrize("index, state", list(enumerate(STATES)))
def test_the_follower_holds_its_input_while_awake_and_is_clamped_asleep(levels, index, state):
    expected = 1.1 if state[2] else 0
    assert levels[f"outa{index}"] == pytest.approx(expected, abs=1e-3)
