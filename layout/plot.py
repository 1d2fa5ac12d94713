"""Layout picture"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(arguments):
    if len(arguments) not in (3, 4):
        print("usage: plot.py LAYOUT.gds TOPCELL PICTURE.png [WIDTH]", file=sys.stderr)
        return 2
    path, cell_name, picture = arguments[:3]
    width = int(arguments[3]) if len(arguments) == 4 else 1600
    if not os.path.isfile(path):
        print(f"plot: no layout file {path}", file=sys.stderr)
        return 2

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(path, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        print(f"plot: {path} has no cell {cell_name}", file=sys.stderr)
        return 2
    view.cellview(0).cell = cell

    # Draw every level of the hierarchy
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(picture, width, height)
    print(f"plot: wrote {picture} ({width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
