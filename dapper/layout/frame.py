# ==============================================================================
# frame.py  Fixed cell frame from a device placement
# ==============================================================================

from dataclasses import dataclass

from dapper.layout import template
from dapper.layout.geometry import (DIFF_PAST, LI_HALF, LICON_HALF, POLY_HALF, RAIL_HALF, Rect, column_x,
                             cut_rows, diff_span, gate_column)
from dapper.layout.template import RULES
from dapper.netlist import SUPPLIES

ENDCAP     = RULES["poly_endcap"]
POLY_CLEAR = RULES["poly_diff_space"]
RAIL_OF    = {"nfet": "VGND", "pfet": "VPWR"}


class RoutingError(RuntimeError):
    pass


@dataclass
class Group:
    """Gate poly joined into one piece, by column: {column: {kind: (net, bottom, top)}}."""
    net:     str
    columns: dict


@dataclass
class Stub:
    """The li1 over one source or drain contact."""
    net:    str
    kind:   str
    column: int
    low:    int
    high:   int


@dataclass
class Frame:
    """Everything fixed by the placement: diffusion, gates, contacts, stubs and rails."""
    width_columns: int
    shapes:        list
    stubs:         list
    groups:        list
    nets:          list


@dataclass(frozen=True)
class Finger:
    slot:  int
    gate:  str
    left:  str
    right: str
    width: int


def _fingers(row):
    """A row's fingers from the left, each device's split as the order drew it."""
    found = []
    for placed in row:
        for slot, left, right in placed.fingers():
            found.append(Finger(slot, placed.device.gate, left, right, placed.device.finger_width))
    return sorted(found, key=lambda finger: finger.slot)


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def build_frame(cell, placement):
    shapes, stubs = [], []

    last = max(gate_column(p.last) + 1 for row in placement.rows.values() for p in row)
    width = column_x(last + 2)
    shapes.append(Rect("li", 0, -RAIL_HALF, width, RAIL_HALF, "VGND"))
    shapes.append(Rect("li", 0, template.CELL_HEIGHT - RAIL_HALF, width,
                       template.CELL_HEIGHT + RAIL_HALF, "VPWR"))

    # diffusion chains, finger by finger
    gate_rows = {}
    fingers = {kind: _fingers(row) for kind, row in placement.rows.items()}
    chained = {}
    for kind, row in fingers.items():
        chains = []
        for finger in row:
            if chains and finger.slot == chains[-1][-1].slot + 1:
                chains[-1].append(finger)
            else:
                chains.append([finger])
        chained[kind] = chains

    # A net needs a contact unless it is an inner node that lies on one diffusion and nothing else.
    places = {}
    for kind, chains in chained.items():
        for chain in chains:
            first = gate_column(chain[0].slot) - 1
            for column, net in [(first, chain[0].left)] + [(gate_column(f.slot) + 1, f.right) for f in chain]:
                places.setdefault(net, set()).add((kind, column))
            for finger in chain:
                places.setdefault(finger.gate, set()).add(("gate", finger.slot))

    # diffusion and contacts
    for kind, chains in chained.items():
        for chain in chains:
            device_width = chain[0].width
            bottom, top = diff_span(kind, device_width)
            first = gate_column(chain[0].slot) - 1
            final = gate_column(chain[-1].slot) + 1
            shapes.append(Rect("ndiff" if kind == "nfet" else "pdiff", column_x(first) - DIFF_PAST, bottom,
                               column_x(final) + DIFF_PAST, top))
            nodes = [(first, chain[0].left)] + [(gate_column(f.slot) + 1, f.right) for f in chain]
            for column, net in nodes:
                if net not in cell.ports and len(places[net]) == 1:
                    continue
                if net in SUPPLIES and net != RAIL_OF[kind]:
                    raise RoutingError(f"{cell.name}: {net} reaches a {kind} diffusion, "
                                       f"which only {RAIL_OF[kind]} may")
                x = column_x(column)
                cuts = cut_rows(kind, device_width)
                for cut in cuts:
                    shapes.append(Rect("diffcon", x - LICON_HALF, cut, x + LICON_HALF,
                                       cut + 2 * LICON_HALF, net))
                low = cuts[0] - RULES["li_licon_end"]
                high = cuts[-1] + 2 * LICON_HALF + RULES["li_licon_end"]
                if net == "VGND":
                    shapes.append(Rect("li", x - LI_HALF, 0, x + LI_HALF, high, net))
                elif net == "VPWR":
                    shapes.append(Rect("li", x - LI_HALF, low, x + LI_HALF, template.CELL_HEIGHT, net))
                else:
                    shapes.append(Rect("li", x - LI_HALF, low, x + LI_HALF, high, net))
                    stubs.append(Stub(net, kind, column, low, high))

            # gates, with a bar between neighbours on one gate net
            for index, finger in enumerate(chain):
                column = gate_column(finger.slot)
                gate_rows.setdefault(column, {})[kind] = (finger.gate, bottom, top)
                if index and chain[index - 1].gate == finger.gate:
                    left = column_x(column - 2) - POLY_HALF
                    right = column_x(column) + POLY_HALF
                    if kind == "nfet":
                        bar = (top + POLY_CLEAR, top + POLY_CLEAR + RULES["poly_width"])
                    else:
                        bar = (bottom - POLY_CLEAR - RULES["poly_width"], bottom - POLY_CLEAR)
                    shapes.append(Rect("poly", left, bar[0], right, bar[1], finger.gate))

    # gate poly, through the channel where both rows share the net, and the groups that it joins
    parent = {}

    def find(key):
        while parent[key] != key:
            key = parent[key]
        return key

    pieces = {}
    for column, rows in sorted(gate_rows.items()):
        for kind, (net, bottom, top) in rows.items():
            pieces.setdefault((column, net), {})[kind] = (net, bottom, top)
    for (column, net), rows in sorted(pieces.items()):
        parent[(column, net)] = (column, net)
        low = min(bottom for _, bottom, _ in rows.values()) - ENDCAP
        high = max(top for _, _, top in rows.values()) + ENDCAP
        x = column_x(column)
        shapes.append(Rect("poly", x - POLY_HALF, low, x + POLY_HALF, high, net))
    for row in fingers.values():
        for left, right in zip(row, row[1:]):
            if right.slot == left.slot + 1 and left.gate == right.gate:
                parent[find((gate_column(right.slot), left.gate))] = find((gate_column(left.slot), left.gate))

    members = {}
    for key in pieces:
        members.setdefault(find(key), []).append(key)
    groups = []
    for (_, net), keys in sorted(members.items()):
        groups.append(Group(net, {column: pieces[(column, net)] for column, _ in sorted(keys)}))

    nets = sorted({g.net for g in groups} | {s.net for s in stubs})
    return Frame(last + 2, shapes, stubs, groups, nets)
