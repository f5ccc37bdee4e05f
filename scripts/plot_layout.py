#!/usr/bin/env python3
"""Layout pictures for the datasheet"""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = pathlib.Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
PIXELS_PER_UM = 12


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a drawn block with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("plot_layout: set PDK_ROOT to the folder that holds sky130A")
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / LAYERS

    # Fit the whole top cell at a fixed scale
    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(str(layers))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    width, height = (max(64, round(size * PIXELS_PER_UM)) for size in (box.width(), box.height()))
    view.save_image(arguments.png, width, height)
    print(f"plot_layout: wrote {arguments.png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
