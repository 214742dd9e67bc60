# ==============================================================================
# generate.py  Netlist to Magic layout and LEF
# ==============================================================================

import argparse
import sys
from pathlib import Path

from dapper import netlist, order, tracks
from dapper.mag import write_lef, write_mag

GENERATOR     = "dapper.generate"
EXTRA_SLOTS   = 4
TRIES_A_WIDTH = 16


class GenerationError(RuntimeError):
    pass


def generate(cell):
    """Place and route one cell, widening it until every net gets a track."""
    base = order.place(cell)
    if base is None:
        raise GenerationError(f"{cell.name}: no legal device order")
    routed = tracks.route(cell, base)
    if routed is not None:
        return base, routed
    for extra in range(EXTRA_SLOTS + 1):
        refused = [base.key]
        for _ in range(TRIES_A_WIDTH):
            placement = order.place(cell, exclude=refused, slots=base.slots + extra,
                                    breaks_at_most=base.breaks + extra)
            if placement is None:
                break
            routed = tracks.route(cell, placement)
            if routed is not None:
                return placement, routed
            refused.append(placement.key)
    raise GenerationError(f"{cell.name}: no track assignment within {EXTRA_SLOTS} extra slots "
                          f"and {TRIES_A_WIDTH} orders a width")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cdl")
    parser.add_argument("params")
    parser.add_argument("--mag", required=True)
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)

    try:
        cell = netlist.load(args.cdl, args.params)
        placement, routed = generate(cell)
    except (netlist.InputError, GenerationError, tracks.RoutingError, order.PlacementError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    Path(args.mag).parent.mkdir(parents=True, exist_ok=True)
    Path(args.lef).parent.mkdir(parents=True, exist_ok=True)
    Path(args.mag).write_text(write_mag(routed, cell, GENERATOR))
    Path(args.lef).write_text(write_lef(routed, cell, GENERATOR))
    proven = "" if placement.proven else ", order not proven least"
    print(f"{cell.name}: {placement.slots} slots, {placement.breaks} breaks, {routed.used} tracks, "
          f"{routed.jumpers} met1 jumpers{proven}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
