# ==============================================================================
# test_order.py  Device order and diffusion breaks by CP-SAT
# ==============================================================================

from pathlib import Path

import pytest

from dapper.layout import order
from dapper.layout.template import um
from dapper.netlist import InputError, load, read_cdl

CELLS = Path(__file__).resolve().parents[2] / "cells"


def pfets(tmp_path, name, pairs):
    """A cell of pfets, one a (drain, source) pair, each on a gate of its own."""
    lines = [f".SUBCKT {name} VGND VNB VPB VPWR"]
    for index, (drain, source) in enumerate(pairs, 1):
        lines.append(f"XP{index} {drain} g{index} {source} VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
    lines.append(".ENDS")
    path = tmp_path / f"{name}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return read_cdl(path)


# ------------------------------------------------------------------------------
# Break counts worked by hand
# ------------------------------------------------------------------------------

def test_series_nfets_share(tmp_path):
    # a -N1- b -N2- c -N3- d is one path through every device: 0 breaks, 3 slots
    path = tmp_path / "series.cdl"
    path.write_text(".SUBCKT series VGND VNB VPB VPWR\n"
                    "XN1 a g1 b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "XN2 b g2 c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "XN3 c g3 d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    ".ENDS\n")

    placement = order.place(read_cdl(path))

    assert (placement.breaks, placement.slots) == (0, 3)


def test_star_of_pfets_needs_one_break(tmp_path):
    # Diffusion graph: nets are nodes, devices are edges c-a, c-b, c-d.
    # Degrees c 3, a 1, b 1, d 1: four odd nodes. An unbroken row is a
    # trail through every edge, which allows at most two odd nodes, so the
    # row needs 4 / 2 = 2 trails, one break. a-c-b then c-d achieves it.
    cell = pfets(tmp_path, "star", [("a", "c"), ("b", "c"), ("d", "c")])

    assert order.place(cell).breaks == 1


# ------------------------------------------------------------------------------
# Listing order
# ------------------------------------------------------------------------------

def test_xor2_in_either_order(tmp_path):
    source = CELLS / "dapper_xor2_1.cdl"
    params = CELLS / "dapper_xor2_1.toml"
    lines = source.read_text().splitlines()
    backwards = iter([line for line in lines if line.startswith("XM")][::-1])
    copy = tmp_path / "dapper_xor2_1.cdl"
    copy.write_text("\n".join(next(backwards) if line.startswith("XM") else line
                              for line in lines) + "\n")
    reversed_cell = load(copy, params)

    forward = order.place(load(source, params))
    backward = order.place(reversed_cell)

    assert [device.name for device in reversed_cell.devices] == ["XM4", "XM3", "XM2", "XM1"]
    assert (forward.breaks, backward.breaks) == (0, 0)
    assert forward.slots == backward.slots


def test_scrambled_chain_in_either_order(tmp_path):
    # The chain a-b-c-d-e listed as ab, cd, bc, de. Kept in that order, or
    # reversed, the best flips still leave two breaks; reordered it has none.
    pairs = [("a", "b"), ("c", "d"), ("b", "c"), ("d", "e")]

    listed = order.place(pfets(tmp_path, "listed", pairs))
    reversed_order = order.place(pfets(tmp_path, "reversed", pairs[::-1]))

    assert (listed.breaks, reversed_order.breaks) == (0, 0)
    assert listed.slots == reversed_order.slots == 4


# ------------------------------------------------------------------------------
# Fingered devices
# ------------------------------------------------------------------------------

FINGERED = """\
.SUBCKT wide A X VGND VNB VPB VPWR
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w={width} l=0.15
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""

FINGERED_TOML = """\
[cell]
name = "wide"

[pins]
A = {{ direction = "input" }}
X = {{ direction = "output", function = "!A" }}

[sizes]
XP1 = {{ w = {width}, l = 0.15, fingers = {fingers} }}
XN1 = {{ w = 0.42, l = 0.15 }}
"""


def fingered(tmp_path, width, fingers):
    (tmp_path / "wide.cdl").write_text(FINGERED.format(width=width))
    (tmp_path / "wide.toml").write_text(FINGERED_TOML.format(width=width, fingers=fingers))
    return load(tmp_path / "wide.cdl", tmp_path / "wide.toml")


def test_fingers_take_one_slot_each(tmp_path):
    cell = fingered(tmp_path, 2.4, 4)
    placement = order.place(cell)
    pfet = placement.rows["pfet"][0]

    # four fingers of 0.6 um from X: X VPWR X VPWR X, so both ends are X
    assert [slot - pfet.slot for slot, _, _ in pfet.fingers()] == [0, 1, 2, 3]
    assert pfet.left == pfet.right == "X"
    assert placement.slots == 4


def test_odd_fingers_end_on_the_other_net(tmp_path):
    cell = fingered(tmp_path, 1.8, 3)
    pfet = order.place(cell).rows["pfet"][0]

    assert {pfet.left, pfet.right} == {"X", "VPWR"}


def test_finger_width_limits(tmp_path):
    with pytest.raises(InputError, match="a finger"):
        fingered(tmp_path, 3.48, 4)
    assert fingered(tmp_path, 3.44, 4).devices[0].finger_width == um(0.86)


def test_fingers_off_the_grid_are_refused(tmp_path):
    with pytest.raises(InputError, match="grid"):
        fingered(tmp_path, 2.405, 4)


def test_fingers_must_be_whole(tmp_path):
    with pytest.raises(InputError, match="whole number"):
        fingered(tmp_path, 2.4, 0)
