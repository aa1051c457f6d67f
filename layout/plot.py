#!/usr/bin/env python3
"""Renders each drawn cell to doc/plots/CELL_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("tolmir_core", "tolmir_m4", "tolmir_r3_array", "tolmir_ovp_clamp")
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640
MIN_HEIGHT = 160


def render(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    png = ROOT / "doc" / "plots" / f"{cell}_layout.png"
    if not gds.exists():
        print(f"plot: {gds.relative_to(ROOT)} is missing, run make layout first", file=sys.stderr)
        return False
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()

    # long arrays keep their aspect, within a square
    height = max(MIN_HEIGHT, min(WIDTH, round(WIDTH * box.height() / box.width())))
    width = WIDTH if height < WIDTH else max(MIN_HEIGHT, round(WIDTH * box.width() / box.height()))
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"plot: wrote {png.relative_to(ROOT)}")
    return True


def main():
    done = [render(cell) for cell in CELLS]
    return 0 if all(done) else 1


if __name__ == "__main__":
    sys.exit(main())
