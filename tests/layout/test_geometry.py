# ==============================================================================
# test_geometry.py  Spacing tests between shapes and diffusion contact rows
# ==============================================================================

import pytest

from dapper.layout import template
from dapper.layout.geometry import (CONNECTED, LICON, N_CUT_FLOOR, P_CUT_ROOF, SPACING, Rect, clash, clashes, covered,
                             cut_rows, facing)
from dapper.layout.template import RULES, um

SIDE  = 40
PAIRS = list(SPACING.items())
NAMES = [f"{first}-{second}" for (first, second), _ in PAIRS]


def square(layer, x, y, net=""):
    return Rect(layer, x, y, x + SIDE, y + SIDE, net)


def apart(layers, gap, axis, nets=("one", "two")):
    """Two squares, the second gap units to the right of the first or above it."""
    offset = SIDE + gap
    first = square(layers[0], 0, 0, nets[0])
    second = square(layers[1], offset, 0, nets[1]) if axis == "x" else square(layers[1], 0, offset, nets[1])
    return first, second


def both_orders(first, second):
    return {clash(first, second), clash(second, first)}


# ------------------------------------------------------------------------------
# One pair of shapes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("layers, space", PAIRS, ids=NAMES)
@pytest.mark.parametrize("step, expected", [(-1, True), (0, False), (1, False)], ids=["inside", "on", "past"])
def test_gap_around_each_rule(layers, space, axis, step, expected):
    for order in (layers, layers[::-1]):
        first, second = apart(order, space + step, axis)

        assert both_orders(first, second) == {expected}


@pytest.mark.parametrize("layers, space", PAIRS, ids=NAMES)
@pytest.mark.parametrize("dx, dy, expected", [
    (-1, -1, True),
    (-1,  0, False),
    ( 0, -1, False),
])
def test_diagonal_gap_is_measured_square(layers, space, dx, dy, expected):
    first = square(layers[0], 0, 0, "one")
    second = square(layers[1], SIDE + space + dx, SIDE + space + dy, "two")

    assert both_orders(first, second) == {expected}


@pytest.mark.parametrize("layers, space", PAIRS, ids=NAMES)
def test_touching_shapes_of_two_nets_clash(layers, space):
    abutting = apart(layers, 0, "x")
    overlapping = (square(layers[0], 0, 0, "one"), square(layers[1], SIDE // 2, SIDE // 2, "two"))

    assert both_orders(*abutting) == {True}
    assert both_orders(*overlapping) == {True}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("layers", sorted(CONNECTED))
def test_touching_shapes_of_one_net_on_connected_layers_pass(layers, axis):
    abutting = apart(layers, 0, axis, ("A", "A"))
    overlapping = (square(layers[0], 0, 0, "A"), square(layers[1], SIDE // 2, SIDE // 2, "A"))

    assert both_orders(*abutting) == {False}
    assert both_orders(*overlapping) == {False}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("layers", sorted(CONNECTED))
def test_shapes_of_one_net_that_do_not_touch_keep_the_rule(layers, axis):
    space = SPACING[layers]

    assert both_orders(*apart(layers, 1, axis, ("A", "A"))) == {True}
    assert both_orders(*apart(layers, space - 1, axis, ("A", "A"))) == {True}
    assert both_orders(*apart(layers, space, axis, ("A", "A"))) == {False}


@pytest.mark.parametrize("layers", [layers for layers in SPACING if layers not in CONNECTED])
def test_touching_shapes_of_one_net_on_layers_that_do_not_connect_clash(layers):
    assert both_orders(*apart(layers, 0, "x", ("A", "A"))) == {True}


def test_touching_shapes_without_a_net_clash():
    assert both_orders(*apart(("li", "li"), 0, "x", ("", ""))) == {True}


def test_layers_without_a_rule_never_clash():
    assert both_orders(square("li", 0, 0, "one"), square("poly", 0, 0, "two")) == {False}
    assert both_orders(square("ndiff", 0, 0, "one"), square("pdiff", 0, 0, "two")) == {False}


# ------------------------------------------------------------------------------
# Lists of shapes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("layers, space", PAIRS, ids=NAMES)
@pytest.mark.parametrize("step, expected", [(-1, True), (0, False), (1, False)], ids=["inside", "on", "past"])
def test_lists_around_each_rule(layers, space, axis, step, expected):
    first, second = apart(layers, space + step, axis)
    far = square("li", 1000, 1000, "three")

    assert clashes([far, first], [second, far]) is expected
    assert clashes([second], [first]) is expected


# same-net li pieces 10 units apart, and pieces that bridge them
LEFT       = Rect("li", 0, 0, 40, 40, "A")
RIGHT      = Rect("li", 50, 0, 90, 40, "A")
BRIDGE     = Rect("li", 30, 30, 60, 70, "A")
HALF_LEFT  = Rect("li", 30, 30, 45, 70, "A")
HALF_RIGHT = Rect("li", 45, 30, 60, 70, "A")


def test_pieces_of_one_net_too_close_clash():
    assert clash(LEFT, RIGHT)
    assert clashes([LEFT], [RIGHT]) is True


@pytest.mark.parametrize("shapes, others", [
    ([LEFT, BRIDGE], [RIGHT]),
    ([LEFT], [BRIDGE, RIGHT]),
    ([LEFT], [RIGHT, BRIDGE]),
    ([BRIDGE, RIGHT], [LEFT]),
])
def test_pieces_joined_through_a_third_pass(shapes, others):
    assert clashes(shapes, others) is False


def test_pieces_joined_through_a_chain_of_two_pass():
    assert clashes([LEFT, HALF_LEFT], [HALF_RIGHT, RIGHT]) is False


@pytest.mark.parametrize("bridge", [
    Rect("li", 30, 30, 48, 70, "A"),
    Rect("li", 42, 30, 60, 70, "A"),
], ids=["left only", "right only"])
def test_third_piece_that_touches_one_side_only_does_not_join(bridge):
    assert clashes([LEFT, bridge], [RIGHT]) is True


def test_third_piece_on_another_layer_does_not_join():
    bridge = Rect("poly", 30, 30, 60, 70, "A")

    assert clashes([LEFT, bridge], [RIGHT]) is True


def test_chain_of_one_net_does_not_excuse_another():
    stranger = Rect("li", 50, -60, 90, -20, "B")

    assert clashes([LEFT, BRIDGE, RIGHT], [stranger]) is True


# ------------------------------------------------------------------------------
# Space between two shapes
# ------------------------------------------------------------------------------

LOWER = Rect("poly", 0, 0, 40, 40, "A")


@pytest.mark.parametrize("upper, space", [
    (Rect("poly", 10, 50, 30, 90, "A"),  (10, 40, 30, 50)),
    (Rect("poly", -20, 50, 10, 90, "A"), (0, 40, 10, 50)),
    (Rect("poly", 50, 10, 90, 30, "A"),  (40, 10, 50, 30)),
    (Rect("poly", 50, 30, 90, 70, "A"),  (40, 30, 50, 40)),
], ids=["above", "above and left", "right", "right and up"])
def test_facing_space_in_either_order(upper, space):
    for first, second in ((LOWER, upper), (upper, LOWER)):
        found = facing(first, second)

        assert (found.x1, found.y1, found.x2, found.y2) == space


@pytest.mark.parametrize("other", [
    Rect("poly", 40, 0, 80, 40, "A"),
    Rect("poly", 20, 20, 60, 60, "A"),
    Rect("poly", 50, 50, 90, 90, "A"),
    Rect("poly", 40, 50, 80, 90, "A"),
    Rect("poly", 50, 40, 90, 80, "A"),
], ids=["abutting", "overlapping", "diagonal", "corner in line across x", "corner in line across y"])
def test_shapes_that_touch_or_stand_diagonal_face_no_space(other):
    assert facing(LOWER, other) is None
    assert facing(other, LOWER) is None


REGION = Rect("poly", 0, 0, 40, 20)


@pytest.mark.parametrize("piece", [
    Rect("poly", 1, 0, 40, 20),
    Rect("poly", 0, 0, 39, 20),
    Rect("poly", 0, 1, 40, 20),
    Rect("poly", 0, 0, 40, 19),
], ids=["left", "right", "bottom", "top"])
def test_piece_one_unit_short_of_the_region_leaves_it_open(piece):
    assert not covered(REGION, [piece])
    assert covered(REGION, [Rect("poly", -5, -5, 45, 25)])


@pytest.mark.parametrize("order", [1, -1])
def test_pieces_cover_together_in_either_order(order):
    halves = [Rect("poly", 0, -5, 20, 25), Rect("poly", 20, 0, 45, 20)][::order]
    apart = [Rect("poly", 0, -5, 20, 25), Rect("poly", 21, 0, 45, 20)][::order]
    across = [Rect("poly", 0, 0, 40, 10), Rect("poly", 0, 10, 40, 20), Rect("poly", 10, 5, 30, 15)][::order]

    assert covered(REGION, halves)
    assert not covered(REGION, apart)
    assert covered(REGION, across)


def test_hole_of_one_unit_inside_the_pieces_leaves_the_region_open():
    ring = [Rect("poly", 0, 0, 40, 5), Rect("poly", 0, 15, 40, 20), Rect("poly", 0, 0, 15, 20),
            Rect("poly", 16, 0, 40, 20)]

    assert covered(REGION, ring) is False
    assert covered(REGION, ring + [Rect("poly", 15, 5, 16, 15)]) is True


@pytest.mark.parametrize("region", [
    Rect("poly", 0, 0, 0, 20),
    Rect("poly", 0, 20, 40, 20),
    Rect("poly", 40, 0, 0, 20),
], ids=["no width", "no height", "reversed"])
def test_region_without_area_is_never_covered(region):
    assert not covered(region, [Rect("poly", -100, -100, 100, 100)])


def test_region_without_pieces_is_open():
    assert not covered(REGION, [])


# ------------------------------------------------------------------------------
# Contact rows
# ------------------------------------------------------------------------------

# The nfet's first cut sits on the floor kept from the VGND rail, and the pfet's
# first cut under its diffusion's top edge.
@pytest.mark.parametrize("kind, width, rows", [
    ("nfet", um(0.33), [um(0.335)]),
    ("nfet", um(0.665), [um(0.335)]),
    ("nfet", um(0.67), [um(0.335), um(0.675)]),
    ("pfet", um(0.29), [um(2.12)]),
    ("pfet", um(0.625), [um(2.12)]),
    ("pfet", um(0.63), [um(1.78), um(2.12)]),
])
def test_rows_at_the_widths_that_hold_one_and_two_contacts(kind, width, rows):
    assert cut_rows(kind, width) == rows


@pytest.mark.parametrize("kind, width", [("nfet", um(0.325)), ("pfet", um(0.285)), ("nfet", 0), ("pfet", 0)])
def test_width_one_unit_short_of_a_contact_fails(kind, width):
    with pytest.raises(ValueError, match="holds no contact"):
        cut_rows(kind, width)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_every_row_is_enclosed_and_spaced(kind):
    enclose = RULES["licon_diff_enclose"]
    low_width = um(0.33) if kind == "nfet" else um(0.29)
    high_width = template.NMOS_MAX_WIDTH if kind == "nfet" else template.PMOS_MAX_WIDTH
    for width in range(low_width, high_width + 1):
        if kind == "nfet":
            low, high = template.NDIFF_BOTTOM, template.NDIFF_BOTTOM + width
        else:
            low, high = template.PDIFF_TOP - width, template.PDIFF_TOP
        rows = cut_rows(kind, width)

        assert rows == sorted(rows)
        assert all(low + enclose <= row and row + LICON <= high - enclose for row in rows)
        assert all(later - earlier >= LICON + RULES["licon_space"] for earlier, later in zip(rows, rows[1:]))
        assert all(N_CUT_FLOOR <= row and row + LICON <= P_CUT_ROOF for row in rows)


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError, match="kind nfet_01v8"):
        cut_rows("nfet_01v8", um(0.42))
