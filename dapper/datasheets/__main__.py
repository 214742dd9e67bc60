# ==============================================================================
# __main__.py  Command that writes the datasheet pages
# ==============================================================================

import argparse
import sys
from pathlib import Path

from dapper.datasheets import GENERATOR, DatasheetError, carry_buffer, cells, converter, keeper, output_buffer, tap
from dapper.datasheets.sources import RUNS, Sources
from dapper.simulation import ngspice
from dapper.simulation.ngspice import SpiceError

MODULES = (cells, converter, keeper, carry_buffer, output_buffer, tap)
SHEETS  = {name: sheet for module in MODULES for name, sheet in module.SHEETS.items()}
WRITERS = {cells.Sheet: cells.page, converter.ConverterSheet: converter.page, keeper.KeeperSheet: keeper.page,
           carry_buffer.BufferSheet: carry_buffer.page, output_buffer.SingleSheet: output_buffer.page,
           tap.TapSheet: tap.page}


def write(names, limits, out, runs=RUNS):
    corners = ngspice.read_corners(limits)
    unknown = [name for name in names if name not in SHEETS]
    if unknown:
        raise DatasheetError(f"no datasheet is described for {unknown[0]}")
    sources = Sources(corners, cells.kit_libraries(corners), Path(limits), Path(runs))
    pages = [(Path(out, f"{name}.rst"), WRITERS[type(SHEETS[name])](name, SHEETS[name], sources)) for name in names]

    # every page is made before any is written
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, page in pages:
        path.write_text(page)
    return [path for path, _ in pages]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--runs", default=RUNS, help="records of the sizing, capacitance and margin runs")
    args = parser.parse_args(argv)

    try:
        paths = write(args.cells, args.limits, args.out, args.runs)
    except (DatasheetError, SpiceError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
