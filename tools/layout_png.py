#!/usr/bin/env python3
# ==============================================================================
# layout_png.py             renders the drawn core to a PNG
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))


def main():
    parser = argparse.ArgumentParser(description="renders a GDS to a PNG")
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "gds" / "busq_core.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "figures" / "busq_core_layout.png")
    parser.add_argument("--size", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: {args.gds} is missing; run make layout first")

    view = klayout.lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(args.size * box.height() / box.width())
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.size, height)
    print(f"layout_png: {args.out}")


if __name__ == "__main__":
    main()
