# ==============================================================================
# tracks.py  In-cell routing on a li1, poly and met1 grid by z3
# ==============================================================================

import heapq
import math
import itertools
from dataclasses import dataclass, field

import z3

from dapper.layout import template
from dapper.layout.frame import Frame, RoutingError, build_frame
from dapper.layout.geometry import (LI_HALF, LICON_HALF, PAD_LI_HALF, PAD_POLY_X, PAD_POLY_Y, POLY_HALF, Rect,
                             clashes, column_x, covered, facing)
from dapper.layout.template import RULES

__all__ = ["Frame", "Routed", "RoutingError", "Unroutable", "build_frame", "route"]

SEED           = 0
LEVEL_PITCH    = RULES["li_width"]
LEVELS         = template.CELL_HEIGHT // LEVEL_PITCH
PAD_REACH      = 4
NET_REACH      = 3
ACCESS_POINTS  = 2
TRACK_ACCESS   = 1
ROUTING_ROUNDS = 100
PRESSURE_FIRST  = 0.5
PRESSURE_GROWTH = 1.5
PRESSURE_MAX    = 64
HISTORY_STEP    = 1

LI_COST        = 1
MET1_COST      = 4
MCON_COST      = 3
CONTACT_COST   = 2

MET1_HALF      = RULES["met1_width"] // 2
LAND_X         = LICON_HALF + RULES["met1_mcon_end"]
LAND_Y         = LICON_HALF + RULES["met1_mcon_side"]
POLY_CLEAR     = RULES["poly_diff_space"]
TRACK_LEVELS   = {y // LEVEL_PITCH: number for number, y in enumerate(template.MET1_TRACKS)}

# In-cell met1 may use every track height, because the DCVS gates need the tracks over the diffusion rows
# to cross their nets. A pin's access points keep clear of it.
STRAP_TRACKS   = range(0, len(template.MET1_TRACKS))

assert LEVELS * LEVEL_PITCH == template.CELL_HEIGHT
assert all(y % LEVEL_PITCH == 0 for y in template.MET1_TRACKS)


class Unroutable(RoutingError):
    """No routing joins the named nets on this placement."""

    def __init__(self, cell, nets, why):
        self.nets = sorted(nets)
        super().__init__(f"{cell}: {why} for net {', '.join(self.nets)}")


@dataclass
class Routed:
    frame:    Frame
    shapes:   list
    nodes:    int = 0
    jumpers:  int = 0
    contacts: int = 0
    rounds:   int = 0
    cost:     int = 0
    nets:     dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Grid shapes
# ------------------------------------------------------------------------------

def level_y(level):
    return level * LEVEL_PITCH


def li_square(column, level, net=""):
    x, y = column_x(column), level_y(level)
    return Rect("li", x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF, net)


def li_bridge(column, level, net):
    """li1 from one node to its right-hand neighbour."""
    x, y = column_x(column), level_y(level)
    return Rect("li", x, y - LI_HALF, column_x(column + 1), y + LI_HALF, net)


def met1_square(column, track, net):
    x, y = column_x(column), template.MET1_TRACKS[track]
    return Rect("met1", x - MET1_HALF, y - MET1_HALF, x + MET1_HALF, y + MET1_HALF, net)


def met1_bridge(column, track, net):
    x, y = column_x(column), template.MET1_TRACKS[track]
    return Rect("met1", x, y - MET1_HALF, column_x(column + 1), y + MET1_HALF, net)


def landing(column, track, net):
    """An mcon and its met1 enclosure, wider along the track."""
    x, y = column_x(column), template.MET1_TRACKS[track]
    return [Rect("met1", x - LAND_X, y - LAND_Y, x + LAND_X, y + LAND_Y, net),
            Rect("mcon", x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF, net)]


def pad_shapes(group, anchor, pad, y):
    """A poly contact at column pad and height y, joined to the group's gate at column anchor."""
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


def _overlap(a, b):
    return min(a.x2, b.x2) > max(a.x1, b.x1) and min(a.y2, b.y2) > max(a.y1, b.y1)


def _li_clash(a, b):
    """True where two li1 shapes of different nets come closer than the spacing (square metric)."""
    dx, dy = a.gap(b)
    return dx < RULES["li_space"] and dy < RULES["li_space"]


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass
class Option:
    group:  int
    net:    str
    pad:    int
    level:  int
    shapes: list


class Grid:
    """Nodes, the nets that each may carry, and the legal poly contacts."""

    def __init__(self, cell, frame):
        self.cell    = cell
        self.frame   = frame
        self.columns = range(1, frame.width_columns)
        self.nets    = list(frame.nets)
        fixed_li = [s for s in frame.shapes if s.layer == "li"]

        # nodes under a stub or rail belong to its net
        self.forced = {}
        for column in self.columns:
            for level in range(LEVELS + 1):
                square = li_square(column, level)
                owners = {s.net for s in fixed_li if _overlap(square, s)}
                if len(owners) > 1:
                    raise RoutingError(f"{cell.name}: li1 of {', '.join(sorted(owners))} meet at column "
                                       f"{column}, level {level}")
                if owners:
                    self.forced[(column, level)] = owners.pop()
        blockers = fixed_li + [li_square(c, l, net) for (c, l), net in self.forced.items()]

        # reach of each net
        spans = {net: [] for net in self.nets}
        for stub in frame.stubs:
            spans[stub.net].append(stub.column)
        for group in frame.groups:
            spans[group.net] += list(group.columns)
        self.reach = {net: (min(columns) - NET_REACH, max(columns) + NET_REACH) for net, columns in spans.items()}

        # a pin on a met2 track reaches the track's column
        self.track_columns = {}
        for net, track in sorted(cell.tracks.items()):
            column = track_column(track)
            if column not in self.columns:
                raise Unroutable(cell.name, [net], f"met2 track {track} lies outside the cell's "
                                 f"{frame.width_columns // 2} tracks")
            if net in self.reach:
                low, high = self.reach[net]
                self.reach[net] = (min(low, column - NET_REACH), max(high, column + NET_REACH))
            self.track_columns[net] = column

        # Nets are taken in an order fixed by where their terminals lie, so that names never change a routing.
        def place(net):
            stubs = sorted((stub.column, stub.kind) for stub in frame.stubs if stub.net == net)
            gates = sorted(sorted(group.columns) for group in frame.groups if group.net == net)
            return min(spans[net]), max(spans[net]), stubs, gates
        self.nets = sorted(self.nets, key=place)

        # li1 nodes
        self.li = {}
        for column in self.columns:
            for level in range(LEVELS + 1):
                key = (column, level)
                if key in self.forced:
                    if self.forced[key] in self.reach:
                        self.li[key] = [self.forced[key]]
                    continue
                square = li_square(column, level)
                near = {s.net for s in blockers if _li_clash(square, s)}
                self.li[key] = [net for net in self.nets if near <= {net} and self._within(net, column)]
        self.li = {key: nets for key, nets in self.li.items() if nets}

        # met1 nodes, whose mcons land on li1 nodes at track height
        self.met1 = {}
        for column in self.columns:
            for level, track in TRACK_LEVELS.items():
                if track not in STRAP_TRACKS:
                    continue
                nets = [net for net in self.nets if self._within(net, column)]
                if nets:
                    self.met1[(column, track)] = nets
        self.landable = {(c, t): [n for n in nets if n in self.li.get((c, level_of(t)), [])]
                         for (c, t), nets in self.met1.items()}

        # poly contacts
        self.fixed = list(frame.shapes) + [li_square(c, l, net) for (c, l), net in self.forced.items()]
        self.options = []
        for index, group in enumerate(frame.groups):
            for anchor in group.columns:
                for pad in range(anchor - PAD_REACH, anchor + PAD_REACH + 1, 2):
                    if pad < 3 or pad > frame.width_columns - 3:
                        continue
                    for level in range(LEVELS + 1):
                        if group.net not in self.li.get((pad, level), []) or (pad, level) in self.forced:
                            continue
                        shapes = pad_shapes(group, anchor, pad, level_y(level))
                        if contact_clear(shapes, self.fixed):
                            self.options.append(Option(index, group.net, pad, level, shapes))

    def _within(self, net, column):
        low, high = self.reach[net]
        return low <= column <= high


def notched(shapes, others):
    """True where a contact's poly stands closer than the poly spacing to poly of its own net that it does not
    touch, which leaves a notch in the one polygon that both belong to.

    The pad, the strap to a pad beside its gate and the stub from the gate's end cap are each tested, because
    each is joined to the gate and so passes the spacing test against the net's other poly. Where the net's poly
    fills the whole space that two pieces face across, as the stub from a gate's end cap up to its pad does, the
    polygon has no notch there.
    """
    net = shapes[1].net
    poly = [shape for shape in shapes if shape.layer == "poly"]
    own = poly + [shape for shape in others if shape.layer == "poly" and shape.net == net]
    for piece in poly:
        for other in others:
            if other.layer != "poly" or other.net != net or other in poly or piece.touches(other):
                continue
            dx, dy = piece.gap(other)
            if dx >= RULES["poly_space"] or dy >= RULES["poly_space"]:
                continue
            space = facing(piece, other)
            if space is None or not covered(space, own):
                return True
    return False


def contact_clear(shapes, others):
    """True where a poly contact's shapes keep every spacing rule against the others and leave no notch in the
    poly of their net."""
    return not clashes(shapes, others) and not notched(shapes, others)


def level_of(track):
    return template.MET1_TRACKS[track] // LEVEL_PITCH


def track_column(track):
    """The grid column under a met2 track."""
    x = template.met2_track_x(track)
    assert x % template.COLUMN_PITCH == 0
    return x // template.COLUMN_PITCH


# ------------------------------------------------------------------------------
# Candidate trees
# ------------------------------------------------------------------------------

AROUND = [(dc, dl) for dc in (-1, 0, 1) for dl in (-1, 0, 1)]


@dataclass
class Candidate:
    """One way to join every terminal of a net, with the space it keeps from other nets."""
    net:         str
    li:          frozenset
    met1:        frozenset
    land:        frozenset
    contacts:    frozenset
    access:      tuple
    cost:        int
    li_halo:     frozenset = frozenset()
    met1_halo:   frozenset = frozenset()
    land_halo:   frozenset = frozenset()
    met1_keep:   frozenset = frozenset()
    land_keep:   frozenset = frozenset()

    def __post_init__(self):
        self.li_halo = frozenset((c + dc, l + dl) for c, l in self.li for dc, dl in AROUND)
        self.met1_halo = frozenset((c + dc, t) for c, t in self.met1 for dc in (-1, 0, 1))
        self.land_halo = frozenset((c + dc, t + dt) for c, t in self.land for dc in (-1, 0, 1) for dt in (-1, 0, 1))
        self.met1_keep = frozenset((c + dc, t) for c, t in self.access for dc in (-1, 0, 1))
        self.land_keep = frozenset((c + dc, t + dt) for c, t in self.access for dc in (-1, 0, 1) for dt in (-1, 1))

    @property
    def key(self):
        return (self.li, self.met1, self.land, self.contacts, self.access)


class Router:
    """Trees for each net by least-cost search, with a cost on space that other nets hold."""

    def __init__(self, grid):
        self.grid     = grid
        self.graphs   = {net: self._graph(net) for net in grid.nets}
        self.clashing = {}
        self.history  = {}
        self.pressure = PRESSURE_FIRST

    def _graph(self, net):
        grid, edges = self.grid, {}

        def join(a, b, price, via=None):
            edges.setdefault(a, []).append((b, price, via))
            edges.setdefault(b, []).append((a, price, via))

        li = {key for key, nets in grid.li.items() if net in nets}
        met1 = {key for key, nets in grid.met1.items() if net in nets}
        for key in sorted(li):
            edges.setdefault(("li", key), [])
            for dc, dl in ((1, 0), (0, 1)):
                other = (key[0] + dc, key[1] + dl)
                if other in li:
                    join(("li", key), ("li", other), 0)
        for key in sorted(met1):
            edges.setdefault(("met1", key), [])
            if (key[0] + 1, key[1]) in met1:
                join(("met1", key), ("met1", (key[0] + 1, key[1])), 0)
        for key, nets in sorted(grid.landable.items()):
            if net in nets:
                join(("li", (key[0], level_of(key[1]))), ("met1", key), MCON_COST, ("land", key))
        for number, option in enumerate(grid.options):
            if option.net == net:
                join(("group", option.group), ("li", (option.pad, option.level)), CONTACT_COST, ("contact", number))
        for index, group in enumerate(grid.frame.groups):
            if group.net == net:
                edges.setdefault(("group", index), [])
        return edges

    def terminals(self, net):
        """Each stub's nodes and each gate group, as vertex sets."""
        found = []
        for stub in self.grid.frame.stubs:
            if stub.net == net:
                found.append(frozenset(("li", key) for key, owner in self.grid.forced.items()
                                       if owner == net and key[0] == stub.column
                                       and stub.low < level_y(key[1]) + LI_HALF
                                       and level_y(key[1]) - LI_HALF < stub.high))
        for index, group in enumerate(self.grid.frame.groups):
            if group.net == net:
                found.append(frozenset({("group", index)}))
        return sorted(found, key=sorted)

    def clash(self, first, second):
        key = (min(first, second), max(first, second))
        if key not in self.clashing:
            a, b = self.grid.options[first], self.grid.options[second]
            self.clashing[key] = not (contact_clear(a.shapes, b.shapes) and contact_clear(b.shapes, a.shapes))
        return self.clashing[key]

    # --------------------------------------------------------------------------
    # Search
    # --------------------------------------------------------------------------

    def _price(self, vertex, net, held):
        kind, key = vertex
        if kind == "group":
            return 0
        if kind == "li":
            base = 0 if self.grid.forced.get(key) == net else LI_COST
        else:
            base = MET1_COST
        return (base + self.history.get(vertex, 0)) * (1 + self.pressure * held.get(vertex, 0))

    def _search(self, net, tree, targets, held, contact_price, layers=("li", "met1", "group"), taken=()):
        """Least-cost path from the tree to any target vertex, as a list of (vertex, via).

        A poly contact that would break a rule against one of the tree's own contacts, or against one taken
        earlier on the same path, is not taken.
        """
        edges = self.graphs[net]
        best = {vertex: 0 for vertex in tree}
        before = {}
        carried = {vertex: () for vertex in tree}
        queue = [(0, vertex) for vertex in sorted(tree)]
        heapq.heapify(queue)
        while queue:
            cost, vertex = heapq.heappop(queue)
            if cost > best.get(vertex, cost):
                continue
            if vertex in targets:
                path = []
                while vertex not in tree:
                    vertex, via, came = before[vertex]
                    path.append((came, via))
                return path
            for other, price, via in edges.get(vertex, ()):
                if other[0] not in layers or (other[0] == "li" and self._pinched(net, other[1], tree)):
                    continue
                step = price + self._price(other, net, held)
                contacts = carried[vertex]
                if via is not None and via[0] == "contact":
                    number = via[1]
                    earlier = [n for n in list(taken) + list(contacts) if n != number]
                    if any(self.clash(number, n) for n in earlier):
                        continue
                    step += contact_price(number)
                    contacts = contacts + (number,)
                total = cost + step
                if total < best.get(other, math.inf):
                    best[other] = total
                    before[other] = (vertex, via, other)
                    carried[other] = contacts
                    heapq.heappush(queue, (total, other))
        return None

    def build(self, net, held, contact_price):
        grid = self.grid
        self.why = "no path"
        terminals = self.terminals(net)
        tree = set(terminals[0])
        vias = set()
        waiting = [set(t) for t in terminals[1:]]
        while waiting:
            targets = set().union(*waiting)
            taken = {data for kind, data in vias if kind == "contact"}
            path = self._search(net, tree, targets, held, contact_price, taken=taken)
            if path is None:
                return None
            for vertex, via in path:
                tree.add(vertex)
                if via is not None:
                    vias.add(via)
            reached = next(t for t in waiting if path[0][0] in t)
            tree |= reached
            waiting.remove(reached)

        # pin access points on the net's own li1 at met1 track height
        access = []
        if net in grid.cell.ports:
            # A pin on a met2 track takes its first spot under the track and its second wherever the search finds
            # one. With both required under the track, the carry buffer's generator ran 15 minutes without a routing.
            on_track = grid.track_columns.get(net)
            for _ in range(2 * ACCESS_POINTS):
                access = self._access(tree, vias, held, on_track)
                if len(access) >= ACCESS_POINTS and not any(self._crowd(c, t, held) for c, t in access):
                    break
                columns = [on_track] if on_track is not None and not access else grid.columns
                spots = {(c, level): self._crowd(c, t, held) for c in columns for level, t in TRACK_LEVELS.items()
                         if ("li", (c, level)) in self.graphs[net] and ("li", (c, level)) not in tree
                         and self._spot(c, t, tree, vias) and (c, t) not in access}
                clear = {key for key, crowd in spots.items() if not crowd} or set(spots)
                taken = {data for kind, data in vias if kind == "contact"}
                path = self._search(net, tree, {("li", key) for key in clear}, held, contact_price, ("li",),
                                    taken)
                if path is None:
                    break
                for vertex, via in path:
                    tree.add(vertex)
                    if via is not None:
                        vias.add(via)
            access = self._access(tree, vias, held, on_track)
            if len(access) < ACCESS_POINTS:
                self.why = "access"
                return None

        contacts = sorted(data for kind, data in vias if kind == "contact")
        if any(self.clash(a, b) for a, b in itertools.combinations(contacts, 2)):
            self.why = "contacts"
            return None
        li = {key for kind, key in tree if kind == "li"}
        if not self._fill_corners(net, li):
            self.why = "corner"
            return None
        met1 = frozenset(key for kind, key in tree if kind == "met1")
        land = frozenset(data for kind, data in vias if kind == "land")
        contacts = frozenset(data for kind, data in vias if kind == "contact")
        cost = (LI_COST * sum(1 for key in li if grid.forced.get(key) != net) + MET1_COST * len(met1)
                + MCON_COST * len(land) + CONTACT_COST * len(contacts))
        return Candidate(net, frozenset(li), met1, land, contacts, tuple(access[:ACCESS_POINTS]), cost)

    def _spot(self, column, track, tree, vias):
        """True where a router's mcon at (column, track) lands clear of the net's own met1 and mcons."""
        if any(("met1", (column + dc, track)) in tree for dc in (-1, 0, 1)):
            return False
        return not any(("land", (column + dc, track + dt)) in vias for dc in (-1, 0, 1) for dt in (-1, 1))

    def _crowd(self, column, track, held):
        return sum(held.get(("met1", (column + dc, track)), 0) for dc in (-1, 0, 1))

    def _access(self, tree, vias, held, column=None):
        """Two places where a router's mcon lands on the net's li1, least crowded by other nets' met1 first.

        Where the pin is on a met2 track, the first lies under the track and the second does too where it can.
        """
        found = sorted((column not in (None, key[0]), self._crowd(key[0], TRACK_LEVELS[key[1]], held), key[0],
                        TRACK_LEVELS[key[1]])
                       for kind, key in tree if kind == "li" and key[1] in TRACK_LEVELS
                       and self._spot(key[0], TRACK_LEVELS[key[1]], tree, vias))
        if not found or found[0][0]:
            return []
        first = found[0][2:]
        rest = sorted(found[1:], key=lambda spot: (spot[0], spot[1], -abs(spot[2] - first[0])))
        return [first, rest[0][2:]] if rest else [first]

    def _pinched(self, net, key, tree):
        """True where a node would stand diagonal to the tree with neither corner free for the net."""
        column, level = key
        for dc in (-1, 1):
            for dl in (-1, 1):
                if ("li", (column + dc, level + dl)) not in tree:
                    continue
                corners = [("li", (column + dc, level)), ("li", (column, level + dl))]
                if not any(corner in tree or net in self.grid.li.get(corner[1], ()) for corner in corners):
                    return True
        return False

    def _fill_corners(self, net, li):
        """Join each pair of diagonal neighbours through a node beside both, where none does yet."""
        allowed = {key for key, nets in self.grid.li.items() if net in nets}
        changed = True
        while changed:
            changed = False
            for column, level in sorted(li):
                for dl in (-1, 1):
                    if (column + 1, level + dl) not in li:
                        continue
                    corners = [(column + 1, level), (column, level + dl)]
                    if any(corner in li for corner in corners):
                        continue
                    usable = [corner for corner in corners if corner in allowed]
                    if not usable:
                        return False
                    li.add(usable[0])
                    changed = True
        return True


def conflict(router, a, b):
    """True where two nets' candidates cannot both be drawn."""
    if a.li & b.li_halo or a.met1 & b.met1_halo or a.land & b.land_halo:
        return True
    if a.met1 & b.met1_keep or b.met1 & a.met1_keep or a.land & b.land_keep or b.land & a.land_keep:
        return True
    return any(router.clash(first, second) for first in a.contacts for second in b.contacts)


# ------------------------------------------------------------------------------
# Pins on met2 tracks
# ------------------------------------------------------------------------------

def track_places(shapes, net, track):
    """The met1 track heights where a router's mcon under the met2 track lands on the net's li1, with its met1
    clear of every other met1 shape."""
    x = template.met2_track_x(track)
    half = RULES["mcon_size"] // 2 + RULES["mcon_size"] % 2
    li = [shape for shape in shapes if shape.layer == "li" and shape.net == net]
    metal = [shape for shape in shapes if shape.layer == "met1"]
    places = []
    for y in template.MET1_TRACKS:
        cut = Rect("mcon", x - half, y - half, x + half, y + half, net)
        land = Rect("met1", x - LAND_X, y - LAND_Y, x + LAND_X, y + LAND_Y, net)
        if covered(cut, li) and all(max(land.gap(other)) >= RULES["met1_space"] for other in metal):
            places.append(y)
    return places


def check_tracks(cell, shapes):
    """Every pin on a met2 track offers an access point under that track."""
    for net, track in sorted(cell.tracks.items()):
        places = track_places(shapes, net, track)
        if len(places) < TRACK_ACCESS:
            raise RoutingError(f"{cell.name}: pin {net} offers no access point under met2 track {track} at "
                               f"x = {template.to_um(template.met2_track_x(track)):g} um")
    return cell


# ------------------------------------------------------------------------------
# Selection by z3
# ------------------------------------------------------------------------------

def select(router, pools, seed):
    """One candidate a net, no two in conflict, least cost first; or the nets of an unsat core."""
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    context = z3.Context()
    index = {net: number for number, net in enumerate(pools)}
    need = {net: z3.Bool(f"need_{index[net]}", context) for net in pools}
    chosen = {(net, number): z3.Bool(f"pick_{index[net]}_{number}", context)
              for net, pool in pools.items() for number in range(len(pool))}
    rules = []
    for net, pool in pools.items():
        literals = [chosen[(net, number)] for number in range(len(pool))]
        rules.append(z3.Implies(need[net], z3.Or(literals)))
        if len(literals) > 1:
            rules.append(z3.AtMost(*literals, 1))
    for first, second in itertools.combinations(pools, 2):
        for i, a in enumerate(pools[first]):
            for j, b in enumerate(pools[second]):
                if conflict(router, a, b):
                    rules.append(z3.Not(z3.And(chosen[(first, i)], chosen[(second, j)])))

    solver = z3.Solver(ctx=context)
    solver.set("random_seed", seed)
    solver.add(rules)
    if solver.check(*need.values()) != z3.sat:
        core = {literal.decl().name() for literal in solver.unsat_core()}
        return None, sorted(net for net, literal in need.items() if literal.decl().name() in core)

    optimiser = z3.Optimize(ctx=context)
    optimiser.add(rules)
    optimiser.add(list(need.values()))
    optimiser.minimize(z3.Sum([z3.If(chosen[(net, number)], candidate.cost, 0)
                               for net, pool in pools.items() for number, candidate in enumerate(pool)]))
    if optimiser.check() != z3.sat:
        raise RoutingError(f"{router.grid.cell.name}: z3 found no least routing after finding one")
    model = optimiser.model()
    return {net: next(candidate for number, candidate in enumerate(pool)
                      if z3.is_true(model.eval(chosen[(net, number)], model_completion=True)))
            for net, pool in pools.items()}, []


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route(cell, placement, seed=SEED):
    frame = build_frame(cell, placement)
    grid = Grid(cell, frame)
    dead = sorted({frame.groups[index].net for index in range(len(frame.groups))
                   if not any(option.group == index for option in grid.options)})
    if dead:
        raise Unroutable(cell.name, dead, "no legal poly contact")

    router = Router(grid)
    pools = {net: [] for net in grid.nets}
    seen = {net: set() for net in grid.nets}
    current = {}
    core = grid.nets
    for round_number in range(ROUTING_ROUNDS):
        turn = round_number % len(grid.nets)
        for net in grid.nets[turn:] + grid.nets[:turn]:
            held, contacts = {}, []
            for other, candidate in current.items():
                if other == net:
                    continue
                for key in candidate.li_halo:
                    held[("li", key)] = held.get(("li", key), 0) + 1
                for key in candidate.met1_halo | candidate.met1_keep | candidate.land_halo:
                    held[("met1", key)] = held.get(("met1", key), 0) + 1
                contacts += candidate.contacts
            price = lambda number: (CONTACT_COST + router.history.get(("contact", number), 0)) * (
                1 + router.pressure * sum(router.clash(number, other) for other in contacts))
            candidate = router.build(net, held, price)
            if candidate is None:
                raise Unroutable(cell.name, [net], f"no tree joins every terminal ({router.why})")
            current[net] = candidate
            if candidate.key not in seen[net]:
                seen[net].add(candidate.key)
                pools[net].append(candidate)

        picked, core = select(router, pools, seed)
        if picked is not None:
            return draw(grid, picked, round_number + 1)

        # history on the space that the current trees share
        for first, second in itertools.combinations(grid.nets, 2):
            a, b = current[first], current[second]
            if not conflict(router, a, b):
                continue
            for key in (a.li & b.li_halo) | (b.li & a.li_halo):
                router.history[("li", key)] = router.history.get(("li", key), 0) + HISTORY_STEP
            for key in (a.met1 & (b.met1_halo | b.met1_keep)) | (b.met1 & (a.met1_halo | a.met1_keep)):
                router.history[("met1", key)] = router.history.get(("met1", key), 0) + HISTORY_STEP
            for first_contact in a.contacts:
                for second_contact in b.contacts:
                    if router.clash(first_contact, second_contact):
                        for number in (first_contact, second_contact):
                            router.history[("contact", number)] = router.history.get(("contact", number), 0) + HISTORY_STEP
        router.pressure = min(router.pressure * PRESSURE_GROWTH, PRESSURE_MAX)
    raise Unroutable(cell.name, core, f"no routing within {ROUTING_ROUNDS} rounds joins every terminal")


def draw(grid, picked, rounds):
    shapes = list(grid.frame.shapes)
    li = {(net, key) for net, candidate in picked.items() for key in candidate.li}
    met1 = {(net, key) for net, candidate in picked.items() for key in candidate.met1}
    for net, (column, level) in sorted(li):
        shapes.append(li_square(column, level, net))
        if (net, (column + 1, level)) in li:
            shapes.append(li_bridge(column, level, net))
    for net, candidate in sorted(picked.items()):
        for number in sorted(candidate.contacts):
            shapes += grid.options[number].shapes
        for column, track in sorted(candidate.land):
            shapes += landing(column, track, net)
    for net, (column, track) in sorted(met1):
        shapes.append(met1_square(column, track, net))
        if (net, (column + 1, track)) in met1:
            shapes.append(met1_bridge(column, track, net))

    strips = sum(1 for net, (column, track) in met1 if (net, (column - 1, track)) not in met1)
    return Routed(grid.frame, shapes, len(li), strips, sum(len(c.contacts) for c in picked.values()), rounds,
                  sum(c.cost for c in picked.values()),
                  {net: sorted(candidate.li) for net, candidate in picked.items()})
