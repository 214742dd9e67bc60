# ==============================================================================
# test_tracks.py  In-cell routing on the li1, poly and met1 grid
# ==============================================================================

import re
from pathlib import Path

import pytest

from dapper.layout import order, template, tracks
from dapper.layout.geometry import Rect, gate_column
from dapper.layout.order import Placed, Placement
from dapper.layout.template import RULES, um
from dapper.netlist import SUPPLIES, load, read_cdl

CELLS = Path(__file__).resolve().parents[2] / "cells"
CASES = Path(__file__).resolve().parents[1] / "cases"

NFET_ONLY = """\
.SUBCKT one A X VGND VNB VPB VPWR
XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""

PFET_ONLY = """\
.SUBCKT one A X VGND VNB VPB VPWR
XM1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
"""

SHARED_GATE = """\
.SUBCKT shared A X VGND VNB VPB VPWR
XM1 X A n1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
"""

APART = """\
.SUBCKT apart P X Y VGND VNB VPB VPWR
XM1 X P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 Y P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def cell_of(tmp_path, text):
    path = tmp_path / "case.cdl"
    path.write_text(text)
    return read_cdl(path)


def placed(cell, **rows):
    """A placement drawn by hand, each row as (device, slot, flip) from the left."""
    devices = {device.name: device for device in cell.devices}
    drawn = {kind: [Placed(devices[name], slot, flip) for name, slot, flip in rows.get(kind, [])]
             for kind in ("nfet", "pfet")}
    slots = max(p.last for row in drawn.values() for p in row) + 1
    return Placement(drawn, slots, 0)


def grid_of(cell, placement):
    return tracks.Grid(cell, tracks.build_frame(cell, placement))


def option(grid, net, pad, level):
    return next(number for number, found in enumerate(grid.options)
                if (found.net, found.pad, found.level) == (net, pad, level))


def plain_price(number):
    return tracks.CONTACT_COST


def candidate(net, li=(), met1=(), land=(), access=(), contacts=(), cost=1):
    return tracks.Candidate(net, frozenset(li), frozenset(met1), frozenset(land), frozenset(contacts),
                            tuple(access), cost)


@pytest.fixture
def pass_device(tmp_path):
    cell = cell_of(tmp_path, NFET_ONLY)
    return cell, placed(cell, nfet=[("XM1", 0, False)])


# ------------------------------------------------------------------------------
# Nets that must cross
# ------------------------------------------------------------------------------

def test_alternating_terminals_cross_on_met1(crossing):
    # A single li1 trunk a net, as the old track model drew, cannot join these. Whichever trunk runs lower, the
    # middle stub of the other net must cross it, and no li1 passes below the stubs, which keep only the li1
    # spacing from the VGND rail. One of the two nets has to leave li1 for met1.
    cell, placement = crossing

    routed = tracks.route(cell, placement)

    stubs = sorted(routed.frame.stubs, key=lambda stub: stub.column)
    assert [stub.net for stub in stubs] == ["P", "Q", "P", "Q"]
    assert sorted(routed.nets) == ["A", "B", "C", "P", "Q"]
    assert routed.jumpers >= 1
    assert {shape.net for shape in routed.shapes if shape.layer in ("met1", "mcon")} <= {"P", "Q"}
    assert routed.rounds <= tracks.ROUTING_ROUNDS


# ------------------------------------------------------------------------------
# Poly contacts beside diffusion
# ------------------------------------------------------------------------------

def gate_contact(tmp_path, text, kind, y):
    """A contact on the gate's own column at height y, and the grid whose fixed shapes it must clear."""
    cell = cell_of(tmp_path, text)
    grid = grid_of(cell, placed(cell, **{kind: [("XM1", 0, False)]}))
    group = grid.frame.groups[0]
    anchor = next(iter(group.columns))
    return tracks.pad_shapes(group, anchor, anchor, y), grid


def gate_levels(grid):
    anchor = next(iter(grid.frame.groups[0].columns))
    return sorted(found.level for found in grid.options if found.pad == anchor)


@pytest.mark.parametrize("y, clear", [(um(0.93), True), (um(0.925), False)])
def test_contact_keeps_licon_14_from_n_diffusion(tmp_path, y, clear):
    # n diffusion 0.42 um wide tops out at 0.655 um; a contact of 0.17 um at 0.19 um above it is centred at 0.93 um.
    # The gate's end cap stops 0.01 um under the pad there, with the stub between them.
    shapes, grid = gate_contact(tmp_path, NFET_ONLY, "nfet", y)
    assert max(shape.y2 for shape in grid.fixed if shape.layer == "ndiff") == um(0.655)
    assert RULES["polycon_diff_space"] == um(0.19)

    assert tracks.contact_clear(shapes, grid.fixed) is clear
    assert not tracks.notched(shapes, grid.fixed)


@pytest.mark.parametrize("y, clear", [(um(1.61), True), (um(1.615), False)])
def test_contact_keeps_licon_9_from_p_diffusion(tmp_path, y, clear):
    # p diffusion 0.42 um wide starts at 1.93 um; a contact of 0.17 um at 0.235 um below it is centred at 1.61 um
    shapes, grid = gate_contact(tmp_path, PFET_ONLY, "pfet", y)
    assert min(shape.y1 for shape in grid.fixed if shape.layer == "pdiff") == um(1.93)
    assert RULES["polycon_pdiff_space"] == um(0.235)

    assert tracks.contact_clear(shapes, grid.fixed) is clear
    assert not tracks.notched(shapes, grid.fixed)


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("gap, clear", [(RULES["licon_space"], True), (RULES["licon_space"] - 1, False)])
def test_contact_keeps_licon_2_from_another_licon(tmp_path, axis, gap, clear):
    # A licon without poly of its own, so that no poly rule decides the case.
    shapes, grid = gate_contact(tmp_path, NFET_ONLY, "nfet", um(1.19))
    licon = shapes[0]
    side = licon.x2 - licon.x1
    if axis == "x":
        other = Rect("polycon", licon.x2 + gap, licon.y1, licon.x2 + gap + side, licon.y2, "B")
    else:
        other = Rect("polycon", licon.x1, licon.y2 + gap, licon.x2, licon.y2 + gap + side, "B")
    assert RULES["licon_space"] == um(0.17)

    assert tracks.contact_clear(shapes, grid.fixed + [other]) is clear


def test_grid_offers_the_first_level_past_licon_14(tmp_path):
    # The licon's centre must stand at 0.655 + 0.19 + 0.085 = 0.93 um at least, so 1.02 um, level 6, is the
    # first of the 0.17 um levels. The gate's end cap lies under the stub there.
    cell = cell_of(tmp_path, NFET_ONLY)
    grid = grid_of(cell, placed(cell, nfet=[("XM1", 0, False)]))

    assert gate_levels(grid)[0] == 6
    assert tracks.level_y(6) == um(1.02)


def test_grid_offers_the_last_level_short_of_licon_9(tmp_path):
    # The licon's centre must stand at 1.93 - 0.235 - 0.085 = 1.61 um at most, so 1.53 um, level 9, is the
    # last of the 0.17 um levels. The gate's end cap lies over the stub there.
    cell = cell_of(tmp_path, PFET_ONLY)
    grid = grid_of(cell, placed(cell, pfet=[("XM1", 0, False)]))

    assert gate_levels(grid)[-1] == 9
    assert tracks.level_y(9) == um(1.53)


# ------------------------------------------------------------------------------
# Routes that fail
# ------------------------------------------------------------------------------

def test_one_round_too_few_names_the_cell_and_nets(monkeypatch):
    # The xor2's least order needs more than one round, so one round fewer than it needs is too few.
    cell = load(CELLS / "dapper_xor2_1.cdl", CELLS / "dapper_xor2_1.toml")
    placement = order.place(cell)
    needed = tracks.route(cell, placement).rounds
    assert needed > 1
    monkeypatch.setattr(tracks, "ROUTING_ROUNDS", needed - 1)

    with pytest.raises(tracks.Unroutable) as failure:
        tracks.route(cell, placement)

    named = re.fullmatch(rf"dapper_xor2_1: no routing within {needed - 1} rounds joins every terminal "
                         r"for net (.+)", str(failure.value))
    assert named is not None
    assert named[1].split(", ") == failure.value.nets
    assert failure.value.nets and set(failure.value.nets) <= cell.nets() - set(SUPPLIES)


def test_grid_below_the_contact_height_leaves_the_gate_unroutable(monkeypatch, pass_device):
    # Levels cut to the lowest 0.85 um, one level short of the first where licon.14 leaves the gate of an nfet
    # a contact.
    cell, placement = pass_device
    monkeypatch.setattr(tracks, "LEVELS", 5)

    with pytest.raises(tracks.Unroutable, match=r"^one: no legal poly contact for net A$") as failure:
        tracks.route(cell, placement)
    assert failure.value.nets == ["A"]


# ------------------------------------------------------------------------------
# Access points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crowded", [0, 1])
def test_access_points_leave_a_crowded_track(pass_device, crowded):
    # Another net's met1 along one whole track, in either of the two lowest.
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    held = {("met1", (column, crowded)): 1 for column in range(-1, router.grid.frame.width_columns + 2)}

    found = router.build("X", held, plain_price)

    assert found is not None
    assert len(found.access) == tracks.ACCESS_POINTS
    assert found.access[0] != found.access[1]
    for column, track in found.access:
        assert (column, tracks.level_of(track)) in found.li
        assert track != crowded
        assert router._crowd(column, track, held) == 0


def test_access_points_without_a_free_track(pass_device):
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    held = {("met1", (column, track)): 1 for column in range(-1, router.grid.frame.width_columns + 2)
            for track in range(len(template.MET1_TRACKS))}

    found = router.build("X", held, plain_price)

    assert found is not None
    assert len(set(found.access)) == tracks.ACCESS_POINTS
    assert all((column, tracks.level_of(track)) in found.li for column, track in found.access)


# ------------------------------------------------------------------------------
# Conflicts between candidates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, clash", [
    (dict(li=[(5, 5)]),   dict(li=[(6, 6)]),   True),
    (dict(li=[(5, 5)]),   dict(li=[(5, 6)]),   True),
    (dict(li=[(5, 5)]),   dict(li=[(7, 5)]),   False),
    (dict(li=[(5, 5)]),   dict(li=[(5, 7)]),   False),
    (dict(li=[(5, 5)]),   dict(li=[(6, 7)]),   False),
    (dict(met1=[(5, 2)]), dict(met1=[(6, 2)]), True),
    (dict(met1=[(5, 2)]), dict(met1=[(7, 2)]), False),
    (dict(met1=[(5, 2)]), dict(met1=[(5, 3)]), False),
    (dict(land=[(5, 2)]), dict(land=[(6, 3)]), True),
    (dict(land=[(5, 2)]), dict(land=[(5, 3)]), True),
    (dict(land=[(5, 2)]), dict(land=[(7, 3)]), False),
    (dict(land=[(5, 2)]), dict(land=[(5, 4)]), False),
    (dict(met1=[(6, 2)]), dict(access=[(5, 2)]), True),
    (dict(met1=[(7, 2)]), dict(access=[(5, 2)]), False),
    (dict(land=[(6, 3)]), dict(access=[(5, 2)]), True),
    (dict(land=[(7, 3)]), dict(access=[(5, 2)]), False),
])
def test_conflict_by_layer(pass_device, first, second, clash):
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    a, b = candidate("P", **first), candidate("Q", **second)

    assert tracks.conflict(router, a, b) is clash
    assert tracks.conflict(router, b, a) is clash


@pytest.mark.parametrize("pad, clash", [(5, True), (7, False)])
def test_conflict_between_poly_contacts(crossing, pad, clash):
    # B's contact 0.46 um from A's leaves their pads 0.13 um apart. At 0.92 um the nearest poly of B is its gate
    # stub, 0.22 um from A's pad.
    cell, placement = crossing
    grid = grid_of(cell, placement)
    router = tracks.Router(grid)
    a = candidate("A", contacts=[option(grid, "A", 3, 9)])
    b = candidate("B", contacts=[option(grid, "B", pad, 9)])

    assert tracks.conflict(router, a, b) is clash
    assert tracks.conflict(router, b, a) is clash


# ------------------------------------------------------------------------------
# Notches in one net's poly
# ------------------------------------------------------------------------------

def pad_of(cell, placement):
    frame = tracks.build_frame(cell, placement)
    group = frame.groups[0]
    anchor = next(iter(group.columns))
    return tracks.pad_shapes(group, anchor, anchor, um(1.19))


@pytest.mark.parametrize("gap, notch", [(RULES["poly_space"] - 1, True), (RULES["poly_space"], False)])
def test_notch_beside_the_pad(pass_device, gap, notch):
    shapes = pad_of(*pass_device)
    pad = shapes[1]
    other = Rect("poly", pad.x2 + gap, pad.y1, pad.x2 + gap + RULES["poly_width"], pad.y2, "A")

    assert tracks.notched(shapes, [other]) is notch


@pytest.mark.parametrize("gap, notch", [(RULES["poly_space"] - 1, True), (RULES["poly_space"], False)])
def test_notch_above_the_pad(pass_device, gap, notch):
    shapes = pad_of(*pass_device)
    pad = shapes[1]
    other = Rect("poly", pad.x1, pad.y2 + gap, pad.x2, pad.y2 + gap + RULES["poly_width"], "A")

    assert tracks.notched(shapes, [other]) is notch


def test_poly_of_another_net_or_touching_is_no_notch(pass_device):
    shapes = pad_of(*pass_device)
    pad = shapes[1]
    near = Rect("poly", pad.x2 + 1, pad.y1, pad.x2 + 1 + RULES["poly_width"], pad.y2, "B")
    touching = Rect("poly", pad.x2, pad.y1, pad.x2 + RULES["poly_width"], pad.y2, "A")

    assert RULES["poly_space"] == um(0.21)
    assert not tracks.notched(shapes, [near])
    assert not tracks.notched(shapes, [touching])


@pytest.mark.parametrize("left, right, notch", [(0, 0, False), (1, 0, True), (0, 1, True)])
def test_poly_under_the_pad_is_a_notch_where_it_passes_the_stub(pass_device, left, right, notch):
    # A bar of the net across the stub, 0.05 um under the pad. The stub fills the space between them only as
    # wide as itself.
    shapes = pad_of(*pass_device)
    pad, stub = shapes[1], shapes[3]
    other = Rect("poly", stub.x1 - left, pad.y1 - 10 - RULES["poly_width"], stub.x2 + right, pad.y1 - 10, "A")
    assert stub.y1 < other.y1 and other.y2 < stub.y2

    assert tracks.notched(shapes, [other]) is notch


@pytest.mark.parametrize("short, notch", [(0, False), (1, True)])
def test_poly_below_the_stub_is_a_notch_where_the_stub_stops_short(tmp_path, short, notch):
    # At 0.93 um the stub reaches 0.065 um below the pad. Poly of the net in line with it further down faces
    # the pad across the stub, or across the stub and a gap of one unit.
    shapes, _ = gate_contact(tmp_path, NFET_ONLY, "nfet", um(0.93))
    pad, stub = shapes[1], shapes[3]
    other = Rect("poly", stub.x1, stub.y1 - short - RULES["poly_width"], stub.x2, stub.y1 - short, "A")
    assert pad.y1 - stub.y1 == um(0.065)

    assert tracks.notched(shapes, [other]) is notch


@pytest.mark.parametrize("gap, clear", [(RULES["poly_space"] - 1, False), (RULES["poly_space"], True)])
def test_strap_under_the_bar_of_its_own_gate(tmp_path, gap, clear):
    # The strap to a pad two gates to the right runs under the bar that joins the gate to its neighbour, and the
    # pad stands clear of both. The stub up from the strap fills the space between them only as wide as itself.
    cell = cell_of(tmp_path, SHARED_GATE)
    grid = grid_of(cell, placed(cell, pfet=[("XM1", 0, False), ("XM2", 1, False)]))
    group = grid.frame.groups[0]
    bar = next(shape for shape in grid.fixed if shape.layer == "poly" and shape.y2 - shape.y1 == RULES["poly_width"])
    shapes = tracks.pad_shapes(group, 3, 7, bar.y1 - gap - tracks.POLY_HALF)
    pad, strap = shapes[1], shapes[3]
    assert strap.y2 == bar.y1 - gap and strap.x1 < bar.x2
    assert pad.gap(bar)[0] >= RULES["poly_space"]

    assert tracks.contact_clear(shapes, grid.fixed) is clear


# ------------------------------------------------------------------------------
# Selection by z3
# ------------------------------------------------------------------------------

CHEAP  = dict(li=[(5, 5)], cost=1)
COSTLY = dict(li=[(9, 5)], cost=3)


@pytest.mark.parametrize("pool", [[CHEAP, COSTLY], [COSTLY, CHEAP]])
def test_selection_takes_the_cheaper(pass_device, pool):
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    pools = {"P": [candidate("P", **given) for given in pool], "Q": [candidate("Q", li=[(13, 5)])]}

    picked, core = tracks.select(router, pools, tracks.SEED)

    assert core == []
    assert picked["P"].cost == 1
    assert picked["Q"] is pools["Q"][0]


@pytest.mark.parametrize("pool", [[CHEAP, COSTLY], [COSTLY, CHEAP]])
def test_selection_pays_more_to_keep_clear(pass_device, pool):
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    pools = {"P": [candidate("P", **given) for given in pool], "Q": [candidate("Q", li=[(6, 5)])]}

    picked, core = tracks.select(router, pools, tracks.SEED)

    assert core == []
    assert picked["P"].cost == 3


def test_selection_without_an_answer_names_the_nets(pass_device):
    cell, placement = pass_device
    router = tracks.Router(grid_of(cell, placement))
    pools = {"P": [candidate("P", li=[(5, 5)])], "Q": [candidate("Q", li=[(6, 5)])],
             "R": [candidate("R", li=[(13, 5)])]}

    picked, core = tracks.select(router, pools, tracks.SEED)

    assert picked is None
    assert core == ["P", "Q"]


# ------------------------------------------------------------------------------
# Poly contacts taken by the search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, refused", [(9, True), (10, False)])
def test_search_refuses_a_contact_against_the_trees_own(pass_device, level, refused):
    # The free search takes the contact at level 7; one at level 9 of the tree clashes with it, one at 10 does not.
    cell, placement = pass_device
    grid = grid_of(cell, placement)
    router = tracks.Router(grid)
    free, own = option(grid, "A", 3, 7), option(grid, "A", 3, level)
    assert router.clash(free, own) is refused

    path = router._search("A", {("group", 0)}, {("li", (2, 7))}, {}, plain_price, taken={own})

    used = [via[1] for _, via in path if via and via[0] == "contact"]
    assert (free in used) is not refused
    assert not any(router.clash(number, own) for number in used if number != own)


def test_one_path_takes_no_two_clashing_contacts(tmp_path):
    # Two gates of P ten columns apart. The path between them is cheapest with both contacts drawn close to
    # the middle, at columns 7 and 9, where their poly clashes.
    cell = cell_of(tmp_path, APART)
    placement = placed(cell, nfet=[("XM1", 0, False), ("XM2", 5, False)])
    router = tracks.Router(grid_of(cell, placement))

    found = router.build("P", {}, plain_price)

    assert found is not None, f"no tree for P ({router.why})"
    assert not any(router.clash(a, b) for a in found.contacts for b in found.contacts if a < b)


def test_access_search_takes_no_contact_against_the_trees_own(pass_device):
    # Another net holds every li1 node of A at the highest pressure, except the four contact places at track
    # height on the gate's column, so the second access point is cheapest through a second contact.
    cell, placement = pass_device
    grid = grid_of(cell, placement)
    router = tracks.Router(grid)
    router.pressure = tracks.PRESSURE_MAX
    places = {(3, 7), (3, 9), (3, 11), (3, 13)}
    held = {("li", key): 1 for key, nets in grid.li.items() if "A" in nets and key not in places}

    found = router.build("A", held, plain_price)

    assert found is not None, f"no tree for A ({router.why})"
    assert not any(router.clash(a, b) for a in found.contacts for b in found.contacts if a < b)


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def test_routing_ignores_net_names(tmp_path):
    # new names sort in the opposite order to the old ones
    names = {"A": "n6", "A_N": "n5", "B": "n4", "B_N": "n3", "X": "n2", "X_N": "n1"}
    pattern = re.compile(r"\b(A_N|A|B_N|B|X_N|X)\b")
    for suffix in ("cdl", "toml"):
        text = (CELLS / f"dapper_xor2_1.{suffix}").read_text()
        (tmp_path / f"renamed.{suffix}").write_text(pattern.sub(lambda match: names[match[1]], text))

    cell = load(CELLS / "dapper_xor2_1.cdl", CELLS / "dapper_xor2_1.toml")
    renamed = load(tmp_path / "renamed.cdl", tmp_path / "renamed.toml")
    assert sorted(renamed.nets() - cell.nets()) == sorted(names.values())

    placement = order.place(cell)
    twin = {device.name: device for device in renamed.devices}
    rows = {kind: [Placed(twin[device.device.name], device.slot, device.flip)
                   for device in row]
            for kind, row in placement.rows.items()}
    same_placement = Placement(rows, placement.slots, placement.breaks, placement.key)

    first = tracks.route(cell, placement)
    second = tracks.route(renamed, same_placement)

    figures = ("cost", "nodes", "jumpers", "contacts", "rounds")
    assert [getattr(second, name) for name in figures] == [getattr(first, name) for name in figures]


# ------------------------------------------------------------------------------
# Trial DCVS XOR3
# ------------------------------------------------------------------------------

def junctions(placement, net):
    """Each source or drain of net in the placement, as (row, column)."""
    found = set()
    for kind, row in placement.rows.items():
        for device in row:
            for slot, left, right in device.fingers():
                found |= {(kind, gate_column(slot) + side) for side, end in ((-1, left), (1, right)) if end == net}
    return found


TRIAL_ROUNDS = 20
TRIAL_ROW    = "tests:xor3_trial_routes_every_net"
PENDING      = Path(__file__).resolve().parents[2] / "signoff" / "pending"


@pytest.mark.xfail(strict=True, raises=tracks.Unroutable,
                   reason="on the least order of the trial, the test's 20 rounds of negotiation end with nine "
                          "nets in conflict; signoff/pending lists the miss")
def test_xor3_trial_routes_every_net(monkeypatch):
    # The limit is a count of negotiation rounds, kept below the generator's so that the miss stays short.
    monkeypatch.setattr(tracks, "ROUTING_ROUNDS", TRIAL_ROUNDS)
    cell = load(CASES / "dapper_xor3_trial.cdl", CASES / "dapper_xor3_trial.toml")
    placement = order.place(cell)

    routed = tracks.route(cell, placement)

    assert routed.rounds <= TRIAL_ROUNDS
    gates = {device.gate for device in cell.devices}
    for net in sorted(cell.nets() - set(SUPPLIES)):
        if net in routed.nets:
            continue

        # an inner node on one shared diffusion and nothing else needs no routing
        assert net not in cell.ports and net not in gates, net
        assert len(junctions(placement, net)) == 1, net


def test_xor3_trial_miss_stands_on_the_pending_list():
    rows = [line for line in PENDING.read_text().splitlines() if line.split()[:1] == [TRIAL_ROW]]

    assert len(rows) == 1
    assert "20" in rows[0] and "nine nets" in rows[0]
