#!/usr/bin/env python3
"""Draws a built layout to a PNG with the kit's layer colours: plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1400, 640


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no layout at {gds}; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(*sys.argv[1:])
