# ==============================================================================
# test_tracks.py  Track assignment by z3
# ==============================================================================

import re
from pathlib import Path

import pytest

from dapper import order, tracks
from dapper.netlist import load, read_cdl
from dapper.order import Placed, Placement

CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture
def pass_device(tmp_path):
    path = tmp_path / "one.cdl"
    path.write_text(".SUBCKT one A X VGND VNB VPB VPWR\n"
                    "XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    ".ENDS\n")
    cell = read_cdl(path)
    return cell, order.place(cell)


# ------------------------------------------------------------------------------
# Nets without a track
# ------------------------------------------------------------------------------

def test_track_on_the_ground_rail(monkeypatch, pass_device):
    # the X stub rises from its contacts and keeps clear of the rail, the A pad cannot
    cell, placement = pass_device
    monkeypatch.setattr(tracks, "TRACKS", (0,))

    with pytest.raises(tracks.RoutingError, match=r"one: no legal track for net A$"):
        tracks.route(cell, placement)


def test_no_tracks_at_all(monkeypatch, pass_device):
    cell, placement = pass_device
    monkeypatch.setattr(tracks, "TRACKS", ())

    with pytest.raises(tracks.RoutingError, match=r"no legal track for net A, X$"):
        tracks.route(cell, placement)


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

def test_track_count_ignores_net_names(tmp_path):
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
    rows = {kind: [Placed(twin[placed.device.name], placed.slot, placed.flip)
                   for placed in row]
            for kind, row in placement.rows.items()}
    same_placement = Placement(rows, placement.slots, placement.breaks, placement.key)

    first = tracks.route(cell, placement)
    second = tracks.route(renamed, same_placement)

    assert first is not None and second is not None
    assert first.used == second.used
