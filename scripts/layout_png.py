#!/usr/bin/env python3
"""Small PNG picture of a layout in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 800
MAX_HEIGHT_PX = 1200
MAX_BYTES = 200_000


def layer_properties():
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    found = sorted(tech.glob("*.lyp"))
    return found[0] if found else None


def draw(gds, top, png, width=WIDTH_PX):
    gds = Path(gds)
    if not gds.is_file():
        raise RuntimeError(f"{gds}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    cell = cellview.layout().cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no cell {top}")
    cellview.cell = cell

    properties = layer_properties()
    if properties:
        view.load_layer_props(str(properties))
    view.max_hier()

    # Margin of 2% keeps the outermost ring off the picture's edge.
    box = cell.dbbox().enlarged(0.02 * max(cell.dbbox().width(), cell.dbbox().height()))
    height = min(MAX_HEIGHT_PX, max(1, round(width * box.height() / box.width())))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)

    # Oversampling smooths thin lines but dense stipples then compress badly, so drop it on a large file.
    for oversampling in (2, 1):
        view.save_image_with_options(str(png), width, height, 0, oversampling, 0, box, False)
        if png.stat().st_size <= MAX_BYTES:
            break
    return png


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/core.gds")
    parser.add_argument("png", nargs="?", default="doc/core_layout.png")
    parser.add_argument("--top", default="core", help="top cell name")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="width in pixels")
    args = parser.parse_args()

    try:
        png = draw(args.gds, args.top, args.png, args.width)
    except RuntimeError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 2
    print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
