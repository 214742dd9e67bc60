# ==============================================================================
# test_order.py  Device order and diffusion breaks by CP-SAT
# ==============================================================================

from pathlib import Path

from dapper import order
from dapper.netlist import load, read_cdl

CELLS = Path(__file__).resolve().parent.parent / "cells"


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
