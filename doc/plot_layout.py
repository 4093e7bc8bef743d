#!/usr/bin/env python3
"""Draws a layout as a PNG with the kit's layer colours, and titles it."""

import os
import sys
from pathlib import Path

WIDTH = 700
HEIGHT = 1200


def draw(gds, png):
    # KLayout's module lives in the kit tools' Python, matplotlib in the project's, so the two steps run apart
    import klayout.lay as lay

    if not Path(gds).is_file():
        sys.exit(f"{gds} does not exist")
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


def title(raw, png, text):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not Path(raw).is_file():
        sys.exit(f"{raw} does not exist")
    image = plt.imread(str(raw))
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / 100, height / 100 + 0.5), dpi=100)
    axes = figure.add_axes([0, 0, 1, height / (height + 50)])
    axes.imshow(image)
    axes.set_axis_off()
    figure.suptitle(text, fontsize=9, y=0.995, va="top")
    figure.savefig(str(png), dpi=100, metadata={"Software": "doc/plot_layout.py", "Source": text})
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "draw":
        draw(Path(sys.argv[2]), Path(sys.argv[3]))
    elif len(sys.argv) == 5 and sys.argv[1] == "title":
        title(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4])
    else:
        sys.exit("usage: plot_layout.py draw LAYOUT.gds RAW.png | plot_layout.py title RAW.png OUT.png TITLE")
