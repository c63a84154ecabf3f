#!/usr/bin/env python3
"""Draws a GDS as a PNG with the PDK's layer colours. Run with $PYTHON_EXE, which has the klayout module."""
import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("plot: the klayout Python module is missing, run with $PYTHON_EXE")

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=680)
    args = parser.parse_args()

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    for path in (Path(args.gds), properties):
        if not path.is_file():
            sys.exit(f"plot: {path} not found")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"plot: {args.gds}: {error}")
    if layout.top_cell() is None:
        sys.exit(f"plot: {args.gds} has no single top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
