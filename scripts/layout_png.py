#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS as a small PNG with the kit's colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()

    # Inputs
    gds = Path(arguments.gds)
    if not gds.is_file():
        sys.exit(f"error: {gds} is missing")
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        sys.exit(f"error: {layers} is missing")

    # View
    print(f"drawing {gds}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
