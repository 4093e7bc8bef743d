#!/usr/bin/env python3
"""Draws the ladder core's layout as a PNG, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 700
HEIGHT = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
