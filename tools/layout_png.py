#!/usr/bin/env python3
"""Picture of a drawn cell for the docs, by KLayout with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: needs the klayout module, run it with $PYTHON_EXE")

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def draw(gds, out, width, height):
    if not Path(gds).is_file():
        raise SystemExit(f"layout_png: no layout {gds}")
    if not LAYERS.is_file():
        raise SystemExit(f"layout_png: no layer properties {LAYERS}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/chargepump.gds")
    parser.add_argument("--out", default="doc/chargepump_layout.png")
    parser.add_argument("--width", type=int, default=300)
    parser.add_argument("--height", type=int, default=1100)
    args = parser.parse_args()
    draw(args.gds, args.out, args.width, args.height)
    print(f"layout_png: {args.out}")


if __name__ == "__main__":
    main()
