"""Latch-up distance check on small drawn layouts with known answers."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "latchup.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)),
            (CONT, (x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def write_gds(path, shapes, top="core", child_shapes=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(path))
    return path


def run(path, *args):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *args],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result, figures


def check(tmp_path, shapes, **kwargs):
    return run(write_gds(tmp_path / "core.gds", shapes, **kwargs))


# strips in line with a 1 um tie

def test_strip_just_inside_passes(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 20.5, 1))
    assert result.returncode == 0, result.stderr
    assert figures["latchup_worst_um"] == pytest.approx(19.5, abs=0.02)
    assert figures["latchup_violations"] == 0


def test_strip_just_outside_fails(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 21.5, 1))
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(20.5, abs=0.02)
    assert figures["latchup_violations"] == 1


def test_long_strip_tied_at_one_end_fails(tmp_path):
    # butted tie: pSD over the first micrometre of an 80 um Activ strip
    shapes = [(ACTIV, (0, 0, 80, 1)), (PSD, (0, 0, 1, 1)), (CONT, (0.1, 0.1, 0.26, 0.26))]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(79.0, rel=0.01)
    assert figures["latchup_violations"] == 1


def test_hv_strip_is_measured_too(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 21.5, 1) + [(THICK_GATE_OX, (-1, -1, 23, 2))]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(20.5, abs=0.02)


# diagonal distances, where a square sizing would be wrong

def test_diagonal_just_inside_passes(tmp_path):
    reach = 19.5 / math.sqrt(2)
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(2, 2, 1 + reach, 1 + reach))
    assert result.returncode == 0
    assert figures["latchup_worst_um"] == pytest.approx(19.5, abs=0.02)


def test_diagonal_just_outside_fails(tmp_path):
    reach = 20.5 / math.sqrt(2)
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(2, 2, 1 + reach, 1 + reach))
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(20.5, abs=0.02)


# what is and is not an N+ area or a tie

def test_nplus_in_nwell_is_ignored(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 10, 1) + nplus(100, 0, 110, 1) + [(NWELL, (99, -1, 111, 2))]
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 0
    assert figures["latchup_worst_um"] == pytest.approx(9.0, abs=0.02)


def test_tie_in_a_child_cell(tmp_path):
    result, figures = check(tmp_path, nplus(2, 0, 20.5, 1), child_shapes=tie(0, 0, 1, 1))
    assert result.returncode == 0
    assert figures["latchup_worst_um"] == pytest.approx(19.5, abs=0.02)


def test_uncontacted_pplus_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (20, 0, 21, 1)), (PSD, (20, 0, 21, 1))] + nplus(2, 0, 30, 1)
    result, figures = check(tmp_path, shapes)
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(29.0, abs=0.02)


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_of_two_areas_in_either_order(tmp_path, near_first):
    near = nplus(2, 0, 6, 1)
    far = nplus(-13, 0, -2, 1)
    areas = near + far if near_first else far + near
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + areas)
    assert result.returncode == 0
    assert figures["latchup_worst_um"] == pytest.approx(13.0, abs=0.02)


@pytest.mark.parametrize("near_first", [True, False])
def test_two_violations_in_either_order(tmp_path, near_first):
    near = nplus(2, 0, 26, 1)
    far = nplus(-31, 0, -2, 1)
    areas = near + far if near_first else far + near
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + areas)
    assert result.returncode == 1
    assert figures["latchup_worst_um"] == pytest.approx(31.0, abs=0.02)
    assert figures["latchup_violations"] == 2


# inputs on which the check cannot run

def test_missing_file(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert figures == {}


def test_garbled_file(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a layout")
    result, figures = run(path)
    assert result.returncode == 2
    assert figures == {}


def test_no_tie(tmp_path):
    result, figures = check(tmp_path, nplus(2, 0, 10, 1))
    assert result.returncode == 2
    assert figures == {}


def test_no_nplus(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1))
    assert result.returncode == 2
    assert figures == {}


def test_no_such_top_cell(tmp_path):
    result, figures = check(tmp_path, tie(0, 0, 1, 1) + nplus(2, 0, 10, 1), top="other")
    assert result.returncode == 2
    assert figures == {}
