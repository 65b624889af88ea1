# ============================================================================
# picture.py               small PNG of a drawn cell, from its GDS
# ============================================================================

import os
import sys
from pathlib import Path

from klayout import db, lay

PIXELS = 640
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main(arguments):
    if len(arguments) != 2:
        print("usage: picture.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        print(f"picture: {source} does not exist", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"picture: no layer properties at {LAYERS}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Keep the picture's shape that of the cell, within PIXELS on its long side.
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = PIXELS / max(box.width(), box.height())
    width, height = max(int(box.width() * scale), 64), max(int(box.height() * scale), 64)
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(str(target), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
