# ==============================================================================
# tracks.py  In-cell li1 and poly track assignment by z3
# ==============================================================================

import itertools
from dataclasses import dataclass, field

import z3

from dapper import template
from dapper.geometry import (DIFF_PAST, LI_HALF, LICON_HALF, PAD_LI_HALF, PAD_POLY_X, PAD_POLY_Y,
                             POLY_HALF, RAIL_HALF, TRACKS, Rect, clash, clashes, column_x,
                             cut_rows, diff_span, gate_column)
from dapper.netlist import SUPPLIES
from dapper.template import RULES

SEED        = 0
PAD_REACH   = 8
LI_SPACE    = RULES["li_space"]
ENDCAP      = RULES["poly_endcap"]
POLY_CLEAR  = RULES["poly_diff_space"]
RAIL_OF     = {"nfet": "VGND", "pfet": "VPWR"}
MET1_SPACE  = template.RULES["met1_space"]
JUMPER_END  = LICON_HALF + template.RULES["met1_mcon_end"]
JUMPER_SIDE = LICON_HALF + template.RULES["met1_mcon_side"]


class RoutingError(RuntimeError):
    pass


@dataclass
class Group:
    net:     str
    columns: dict
    options: list = field(default_factory=list)


@dataclass
class Frame:
    """Everything fixed by the placement: diffusion, gates, contacts and rails."""
    width_columns: int
    shapes:        list
    stubs:         list
    groups:        list
    nets:          list


@dataclass
class Routed:
    frame:   Frame
    tracks:  dict
    shapes:  list
    used:    int
    jumpers: int = 0


# ------------------------------------------------------------------------------
# Frame from the placement
# ------------------------------------------------------------------------------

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


def build_frame(cell, placement):
    shapes, stubs = [], []
    terminals = {}
    for row in placement.rows.values():
        for placed in row:
            device = placed.device
            for net in (device.drain, device.gate, device.source):
                terminals[net] = terminals.get(net, 0) + 1

    last = max(gate_column(p.slot) + 1 for row in placement.rows.values() for p in row)
    width = column_x(last + 2)
    shapes.append(Rect("li", 0, -RAIL_HALF, width, RAIL_HALF, "VGND"))
    shapes.append(Rect("li", 0, template.CELL_HEIGHT - RAIL_HALF, width,
                       template.CELL_HEIGHT + RAIL_HALF, "VPWR"))

    # diffusion chains and their contacts, finger by finger
    gate_rows = {}
    fingers = {kind: _fingers(row) for kind, row in placement.rows.items()}
    for kind, row in fingers.items():
        chains = []
        for finger in row:
            if chains and finger.slot == chains[-1][-1].slot + 1:
                chains[-1].append(finger)
            else:
                chains.append([finger])
        for chain in chains:
            device_width = chain[0].width
            bottom, top = diff_span(kind, device_width)
            first = gate_column(chain[0].slot) - 1
            final = gate_column(chain[-1].slot) + 1
            shapes.append(Rect("ndiff" if kind == "nfet" else "pdiff", column_x(first) - DIFF_PAST, bottom,
                               column_x(final) + DIFF_PAST, top))
            nodes = [(first, chain[0].left)] + [(gate_column(f.slot) + 1, f.right) for f in chain]
            for column, net in nodes:
                shared = column not in (first, final)
                if net not in cell.ports and terminals[net] <= 1 + shared:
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
                    shapes.append(Rect("li", x - LI_HALF, low, x + LI_HALF,
                                       template.CELL_HEIGHT, net))
                else:
                    stubs.append((net, kind, x, low, high))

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

    nets = sorted({g.net for g in groups} | {s[0] for s in stubs})
    return Frame(last + 2, shapes, stubs, groups, nets)


# ------------------------------------------------------------------------------
# Candidate shapes
# ------------------------------------------------------------------------------

def stub_shape(stub, y):
    net, kind, x, low, high = stub
    if kind == "nfet":
        return Rect("li", x - LI_HALF, low, x + LI_HALF, max(high, y + LI_HALF), net)
    return Rect("li", x - LI_HALF, min(low, y - LI_HALF), x + LI_HALF, high, net)


def pad_shapes(group, anchor, pad, y):
    net = group.net
    xa, xp = column_x(anchor), column_x(pad)
    shapes = [
        Rect("polycon", xp - LICON_HALF, y - LICON_HALF, xp + LICON_HALF, y + LICON_HALF, net),
        Rect("poly", xp - PAD_POLY_X, y - PAD_POLY_Y, xp + PAD_POLY_X, y + PAD_POLY_Y, net),
        Rect("li", xp - PAD_LI_HALF, y - LI_HALF, xp + PAD_LI_HALF, y + LI_HALF, net),
    ]
    if anchor != pad:
        shapes.append(Rect("poly", min(xa, xp) - POLY_HALF, y - POLY_HALF,
                           max(xa, xp) + POLY_HALF, y + POLY_HALF, net))
    rows = group.columns[anchor]
    if "pfet" not in rows:
        top = rows["nfet"][2]
        shapes.append(Rect("poly", xa - POLY_HALF, top + POLY_CLEAR, xa + POLY_HALF,
                           max(y, top + POLY_CLEAR + POLY_HALF), net))
    elif "nfet" not in rows:
        bottom = rows["pfet"][1]
        shapes.append(Rect("poly", xa - POLY_HALF, min(y, bottom - POLY_CLEAR - POLY_HALF),
                           xa + POLY_HALF, bottom - POLY_CLEAR, net))
    return shapes


def _segment(net, low, high, y):
    return Rect("li", low - LI_HALF, y - LI_HALF, high + LI_HALF, y + LI_HALF, net)


# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

def route(cell, placement, seed=SEED):
    frame = build_frame(cell, placement)
    fixed = frame.shapes
    tracks = range(len(TRACKS))
    last_pad = frame.width_columns - 3

    # legal options against the fixed frame
    for group in frame.groups:
        for anchor in group.columns:
            for pad in range(max(3, anchor - PAD_REACH), min(last_pad, anchor + PAD_REACH) + 1, 2):
                for track in tracks:
                    shapes = pad_shapes(group, anchor, pad, TRACKS[track])
                    if not clashes(shapes, fixed):
                        group.options.append((anchor, pad, track, shapes))
    stub_options = {}
    for index, stub in enumerate(frame.stubs):
        stub_options[index] = {t: stub_shape(stub, TRACKS[t]) for t in tracks
                               if not clashes([stub_shape(stub, TRACKS[t])], fixed)}

    dead = sorted({g.net for g in frame.groups if not g.options} |
                  {frame.stubs[i][0] for i, options in stub_options.items() if not options})
    if dead:
        raise RoutingError(f"{cell.name}: no legal track for net {', '.join(dead)}")

    # A context of its own keeps one call's answer free of any earlier call's state.
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    context = z3.Context()
    solver = z3.Optimize(ctx=context)
    solver.set("maxsat_engine", "wmax")
    track_of = {net: z3.Int(f"track_{net}", context) for net in frame.nets}
    low = {net: z3.Int(f"low_{net}", context) for net in frame.nets}
    high = {net: z3.Int(f"high_{net}", context) for net in frame.nets}
    for net in frame.nets:
        solver.add(track_of[net] >= 0, track_of[net] < len(TRACKS))

    # parts: (net, list of (condition, shapes, centre x))
    parts = []
    for index, group in enumerate(frame.groups):
        choice = z3.Int(f"option_{index}", context)
        solver.add(choice >= 0, choice < len(group.options))
        alternatives = []
        for number, (anchor, pad, track, shapes) in enumerate(group.options):
            alternatives.append((choice == number, track, shapes, column_x(pad)))
            solver.add(z3.Implies(choice == number, track_of[group.net] == track))
        parts.append((group.net, alternatives))
    for index, stub in enumerate(frame.stubs):
        net = stub[0]
        allowed = stub_options[index]
        solver.add(z3.Or([track_of[net] == t for t in allowed]))
        parts.append((net, [(track_of[net] == t, t, [shape], stub[2]) for t, shape in allowed.items()]))

    # segment ends cover every part's centre
    for net in frame.nets:
        for part_net, alternatives in parts:
            if part_net != net:
                continue
            for condition, _, _, x in alternatives:
                solver.add(z3.Implies(condition, z3.And(low[net] <= x, high[net] >= x)))

    # parts against parts
    for (net_a, alts_a), (net_b, alts_b) in itertools.combinations(parts, 2):
        for cond_a, track_a, shapes_a, _ in alts_a:
            for cond_b, track_b, shapes_b, _ in alts_b:
                if net_a == net_b and track_a != track_b:
                    continue
                if clashes(shapes_a, shapes_b):
                    solver.add(z3.Not(z3.And(cond_a, cond_b)))

    # A segment runs on li1, or on met1 as a jumper over li1 that it could not cross. A jumper
    # lands on each of its net's stubs and pads through an mcon at the track's height.
    metal = {net: z3.Bool(f"metal_{net}", context) for net in frame.nets}

    # li1 segments against parts, segments and the frame
    for net in frame.nets:
        for track in tracks:
            y = TRACKS[track]
            on_track = z3.And(track_of[net] == track, z3.Not(metal[net]))
            probe = _segment(net, 0, 0, y)
            for part_net, alternatives in parts:
                if part_net == net:
                    continue
                for condition, _, shapes, _ in alternatives:
                    for shape in shapes:
                        if shape.layer != "li" or probe.gap(shape)[1] >= LI_SPACE:
                            continue
                        solver.add(z3.Implies(z3.And(on_track, condition),
                                              z3.Or(high[net] + LI_HALF + LI_SPACE <= shape.x1,
                                                    low[net] - LI_HALF - LI_SPACE >= shape.x2)))
            for shape in fixed:
                if shape.layer != "li" or shape.net == net or probe.gap(shape)[1] >= LI_SPACE:
                    continue
                solver.add(z3.Implies(on_track, z3.Or(high[net] + LI_HALF + LI_SPACE <= shape.x1,
                                                      low[net] - LI_HALF - LI_SPACE >= shape.x2)))
    for net_a, net_b in itertools.combinations(frame.nets, 2):
        both_li = z3.And(z3.Not(metal[net_a]), z3.Not(metal[net_b]))
        solver.add(z3.Implies(z3.And(both_li, track_of[net_a] == track_of[net_b]),
                              z3.Or(high[net_a] + 2 * LI_HALF + LI_SPACE <= low[net_b],
                                    high[net_b] + 2 * LI_HALF + LI_SPACE <= low[net_a])))

        # met1 jumpers on the same or neighbouring tracks keep met1 spacing
        close = z3.And(track_of[net_a] - track_of[net_b] <= 1, track_of[net_b] - track_of[net_a] <= 1)
        solver.add(z3.Implies(z3.And(metal[net_a], metal[net_b], close),
                              z3.Or(high[net_a] + 2 * JUMPER_END + MET1_SPACE <= low[net_b],
                                    high[net_b] + 2 * JUMPER_END + MET1_SPACE <= low[net_a])))

    # Each pin offers a router two places on met1 track heights to drop an mcon. An nfet stub
    # always does, at y = 0.51 um and at its own track; any other pin's segment spans two columns.
    reached = {stub[0] for stub in frame.stubs if stub[1] == "nfet"}
    for net in frame.nets:
        if net in cell.ports and net not in reached:
            solver.add(high[net] - low[net] >= column_x(2))

    # fewest jumpers, then fewest tracks, then shortest segments
    span = z3.Int("span", context)
    for net in frame.nets:
        solver.add(span >= track_of[net])
    solver.minimize(z3.Sum([z3.If(metal[net], 1, 0) for net in frame.nets]))
    solver.minimize(span)
    solver.minimize(z3.Sum([high[net] - low[net] for net in frame.nets]))

    verdict = solver.check()
    if verdict == z3.unknown:
        raise RoutingError(f"{cell.name}: z3 gave no answer ({solver.reason_unknown()})")
    if verdict == z3.unsat:
        return None

    model = solver.model()
    chosen = list(fixed)
    assigned = {net: model.eval(track_of[net]).as_long() for net in frame.nets}
    for net_part, alternatives in parts:
        for condition, _, shapes, _ in alternatives:
            if z3.is_true(model.eval(condition)):
                chosen.extend(shapes)
    jumpers = 0
    for net in frame.nets:
        y = TRACKS[assigned[net]]
        left, right = model.eval(low[net]).as_long(), model.eval(high[net]).as_long()
        if not z3.is_true(model.eval(metal[net])):
            chosen.append(_segment(net, left, right, y))
            continue
        jumpers += 1
        chosen.append(Rect("met1", left - JUMPER_END, y - JUMPER_SIDE, right + JUMPER_END, y + JUMPER_SIDE, net))
        landings = sorted({x for part_net, alternatives in parts if part_net == net
                           for condition, _, _, x in alternatives if z3.is_true(model.eval(condition))})
        chosen.extend(Rect("mcon", x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF, net)
                      for x in landings)
    return Routed(frame, assigned, chosen, model.eval(span).as_long() + 1, jumpers)
