# ==============================================================================
# picture.py  Layout picture of one cell drawn by KLayout
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

SCRIPT     = "picture"
WIDTH_PX   = 640
MARGIN     = 0.04
BACKGROUND = "#ffffff"


class PictureError(RuntimeError):
    pass


def draw(gds, cell_name, layers, output, width):
    if not Path(gds).is_file():
        raise PictureError(f"{gds}: file not found")
    if not Path(layers).is_file():
        raise PictureError(f"{layers}: file not found")
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise PictureError(f"{gds} has no cell {cell_name}")
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(layers))
    view.max_hier()

    # cell box with a margin, height to its shape
    box = cell.dbbox()
    if box.empty():
        raise PictureError(f"{cell_name} in {gds} is empty")
    grown = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    view.zoom_box(grown)
    height = round(width * grown.height() / grown.width())
    view.save_image(str(output), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to draw, by default the file's name")
    parser.add_argument("--layers", required=True, help="KLayout layer properties")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    args = parser.parse_args(argv)

    try:
        draw(args.gds, args.cell or Path(args.gds).stem, args.layers, args.output, args.width)
    except PictureError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
