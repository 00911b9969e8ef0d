# Generates the layout plots doc/CELL.png from build/gds/CELL.gds; `make layout` runs it.
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), WIDTH, min(height, 1400))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: layout_png.py CELL.gds CELL.png")
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing")
    plot(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"no image written to {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
