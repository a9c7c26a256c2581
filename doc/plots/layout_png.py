"""Draws doc/plots/CELL_layout.png from build/layout/CELL.gds (make plots; generated, not hand-made)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(150, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)


def main(cells):
    root = Path(__file__).resolve().parents[2]
    for cell in cells:
        gds = root / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"layout_png: missing {gds} (run make layout)")
        draw(gds, root / "doc" / "plots" / f"{cell}_layout.png")


if __name__ == "__main__":
    main(sys.argv[1:])
