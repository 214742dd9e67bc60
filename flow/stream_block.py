# ==============================================================================
# stream_block.py  Routed block and its cells' layouts as GDS
# ==============================================================================

import argparse
import sys

import klayout.db as db

SCRIPT = "stream_block"


class StreamError(RuntimeError):
    pass


def read(path, options=None):
    layout = db.Layout()
    try:
        layout.read(path, options or db.LoadLayoutOptions())
    except RuntimeError as error:
        raise StreamError(f"cannot read {path}: {error}") from None
    return layout


def stream(routed, top_name, layer_map, lefs, gds):
    cells = [read(path) for path in gds]

    # Take every macro from the GDS and never from its LEF abstract, so that a cell no GDS holds is left
    # empty and refused below, rather than drawn as pin and obstruction shapes.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file              = layer_map
    config.lef_files             = lefs
    config.read_lef_with_def     = False
    config.paths_relative_to_cwd = True
    config.macro_resolution_mode = 2
    config.macro_layouts         = cells
    block = read(routed, options)

    # checks
    top = block.cell(top_name)
    if top is None:
        raise StreamError(f"{routed} has no design {top_name}")
    used = {block.cell(instance.cell_index) for instance in top.each_inst()}
    empty = sorted(cell.name for cell in used if cell.is_empty())
    if empty:
        raise StreamError(f"no GDS given holds {' '.join(empty)}")
    return block, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT)
    parser.add_argument("routed")
    parser.add_argument("--top", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        block, top = stream(args.routed, args.top, args.map, args.lef, args.gds)
    except StreamError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1

    save = db.SaveLayoutOptions()
    save.select_cell(top.cell_index())
    block.write(args.output, save)
    print(f"{args.top}: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
