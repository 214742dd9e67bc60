# ==============================================================================
# generate.py  Netlist to Magic layout and LEF
# ==============================================================================

import argparse
import sys
from pathlib import Path

from dapper import netlist
from dapper.layout import order, tap, tracks
from dapper.layout.geometry import column_x
from dapper.layout.mag import rails, write_lef, write_mag

GENERATOR     = "dapper.layout.generate"
EXTRA_SLOTS   = 4
TRIES_A_WIDTH = 16


class GenerationError(RuntimeError):
    pass


def generate(cell):
    """Place and route one cell, widening it until every net is joined.

    After a failed route the next order must move or flip a device that carries one of the nets
    that could not be joined, so that no order repeats the arrangement that failed.
    """
    base = order.place(cell)
    if base is None:
        raise GenerationError(f"{cell.name}: no legal device order")
    failures = []
    try:
        return base, checked(cell, tracks.route(cell, base))
    except tracks.Unroutable as error:
        failures.append((base.key, set(error.nets)))
        last = error
    for extra in range(EXTRA_SLOTS + 1):
        for _ in range(TRIES_A_WIDTH):
            try:
                placement = order.place(cell, exclude=failures, slots=base.slots + extra,
                                        breaks_at_most=base.breaks + extra)
            except order.PlacementError as error:
                last = f"{last}; {error}"
                break
            if placement is None:
                break
            try:
                return placement, checked(cell, tracks.route(cell, placement))
            except tracks.Unroutable as error:
                failures.append((placement.key, set(error.nets)))
                last = error
    raise GenerationError(f"{last}, and in every order tried within {EXTRA_SLOTS} extra slots "
                          f"and {TRIES_A_WIDTH} orders a width")


def checked(cell, routed):
    """The routing, once every pin on a met2 track is found under it."""
    width = column_x(routed.frame.width_columns)
    tracks.check_tracks(cell, routed.shapes + rails(width))
    return routed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cdl")
    parser.add_argument("params")
    parser.add_argument("--mag", required=True)
    parser.add_argument("--lef", required=True)
    args = parser.parse_args(argv)
    if tap.holds_no_devices(args.cdl):
        return tap.main(args.cdl, args.params, args.mag, args.lef, GENERATOR)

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
    print(f"{cell.name}: {placement.slots} slots, {placement.breaks} breaks, {routed.nodes} li1 nodes, "
          f"{routed.contacts} poly contacts, {routed.jumpers} met1 straps, {routed.rounds} routing rounds{proven}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
