"""Layout picture of a GDS cell."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH_PX = 900


def main(argv):
    if len(argv) != 2:
        print("usage: plot.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"plot: {gds} is missing", file=sys.stderr)
        return 1

    # Load the cell with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if not LAYER_PROPERTIES.is_file():
        print(f"plot: the kit's layer properties {LAYER_PROPERTIES} are missing", file=sys.stderr)
        return 1
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Save at a width that keeps the file small
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), WIDTH_PX, height)
    print(f"plot: {png} from {gds}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
