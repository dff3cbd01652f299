#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's KLayout layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout {args.gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot_layout: no layer properties {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
