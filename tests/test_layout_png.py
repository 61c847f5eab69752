"""Layout picture on a small drawn layout."""

import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_png.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_picture_of_a_small_layout(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("core")
    for layer, box in [((1, 0), (0, 0, 40, 4)), ((14, 0), (0, 0, 2, 4)), ((8, 0), (0, 1, 40, 3))]:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "core.gds"))

    result = run(tmp_path / "core.gds", tmp_path / "core.png")
    assert result.returncode == 0, result.stderr
    data = (tmp_path / "core.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == 800
    assert 50 < height < 200
    assert len(data) < 200_000


def test_missing_layout(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "core.png")
    assert result.returncode == 2
    assert not (tmp_path / "core.png").exists()
