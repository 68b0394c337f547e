#!/usr/bin/env python3
"""PNG of a built cell, drawn with the kit's layer colours (needs the klayout module)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--hide", default="", help="layer numbers to leave out, with commas between them")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"layout_plot: {arguments.gds} is not built (make layout)", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    hidden = {int(number) for number in arguments.hide.split(",") if number}
    for properties in view.each_layer():
        if properties.source_layer in hidden:
            properties.visible = False
            view.set_layer_properties(properties)
    view.max_hier()
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
