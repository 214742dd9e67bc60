# ==============================================================================
# test_antenna.py  Pin antenna areas and the routed block's antenna count
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from dapper.layout import generate
from dapper.layout.geometry import DIFF_PAST, POLY_HALF, Rect
from dapper.layout.mag import antenna_areas, regions, square_um, write_lef
from dapper.layout.order import Placed, Placement
from dapper.layout.template import COLUMN_PITCH, RULES, um
from dapper.layout.tracks import Routed, build_frame
from dapper.netlist import load, read_cdl

ROOT  = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"

# Source and drain lengths between the template's contact and gate columns. A source or
# drain at the end of a chain runs from the diffusion's edge, past its contact column, to
# the gate poly; a shared one lies between two gates.
WIDTH  = um(0.42)
LENGTH = RULES["poly_width"]                    # 0.15 um
END    = DIFF_PAST + COLUMN_PITCH - POLY_HALF   # 0.145 + 0.23 - 0.075 = 0.30 um
SHARED = 2 * COLUMN_PITCH - 2 * POLY_HALF       # 0.46 - 0.15 = 0.31 um


def pin_block(lef, pin):
    return re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef, re.S | re.M)[1]


def figure(block, keyword):
    return re.findall(rf"^    {keyword} (\S+) ;$", block, re.M)


# ------------------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    """Each cell's routed layout and LEF text."""
    built = {}
    for name in ("dapper_xor2_1", "dapper_restore_1"):
        cell = load(CELLS / f"{name}.cdl", CELLS / f"{name}.toml")
        placement, routed = generate.generate(cell)
        built[name] = (placement, routed, write_lef(routed, cell, generate.GENERATOR))
    return built


def chain_end(routed, net):
    """True where a contact of net stands at an end of its diffusion."""
    diff = [s for s in routed.shapes if s.layer in ("ndiff", "pdiff")]
    centres = {(c.x1 + c.x2) // 2 for c in routed.shapes if c.layer == "diffcon" and c.net == net}
    return {x: any(x - DIFF_PAST == d.x1 or x + DIFF_PAST == d.x2 for d in diff) for x in centres}


def test_restore_input_has_gate_and_diffusion(cells):
    _, routed, lef = cells["dapper_restore_1"]
    assert list(chain_end(routed, "A").values()) == [True]

    # XP2, XP4 and XN4 take A on their gates: 3 x 0.42 x 0.15 = 0.189 um2
    gate = 3 * WIDTH * LENGTH
    # XP1's drain ends its chain: 0.42 x 0.30 = 0.126 um2
    diff = WIDTH * END

    block = pin_block(lef, "A")
    assert square_um(gate) == pytest.approx(0.189)
    assert square_um(diff) == pytest.approx(0.126)
    assert figure(block, "ANTENNAGATEAREA") == [f"{square_um(gate):.6f}"]
    assert figure(block, "ANTENNADIFFAREA") == [f"{square_um(diff):.6f}"]


def test_xor2_data_pin_shares_one_diffusion(cells):
    _, routed, lef = cells["dapper_xor2_1"]
    assert list(chain_end(routed, "A").values()) == [False]

    # XM1 and XM4 share one source between their gates: 0.42 x 0.31 = 0.1302 um2, once
    diff = WIDTH * SHARED

    block = pin_block(lef, "A")
    assert square_um(diff) == pytest.approx(0.1302)
    assert figure(block, "ANTENNADIFFAREA") == ["0.130200"]
    assert figure(block, "ANTENNAGATEAREA") == []


def test_xor2_gate_pin_has_no_diffusion(cells):
    _, _, lef = cells["dapper_xor2_1"]

    # XM2 and XM4 take B on their gates: 2 x 0.42 x 0.15 = 0.126 um2
    gate = 2 * WIDTH * LENGTH

    block = pin_block(lef, "B")
    assert figure(block, "ANTENNAGATEAREA") == [f"{square_um(gate):.6f}"] == ["0.126000"]
    assert figure(block, "ANTENNADIFFAREA") == []


def test_statements_stand_as_in_the_kit(cells):
    _, _, lef = cells["dapper_restore_1"]

    lines = pin_block(lef, "A").splitlines()
    assert lines[:5] == ["    DIRECTION INPUT ;", "    USE SIGNAL ;", "    ANTENNAGATEAREA 0.189000 ;",
                         "    ANTENNADIFFAREA 0.126000 ;", "    PORT"]
    for supply in ("VPWR", "VGND", "VPB", "VNB"):
        assert "ANTENNA" not in pin_block(lef, supply)


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

def frame_of(tmp_path, text, rows, fingers=None):
    path = tmp_path / "case.cdl"
    path.write_text(text)
    cell = read_cdl(path)
    cell.directions = {port: "input" for port in cell.ports}
    devices = {device.name: device for device in cell.devices}
    for name, count in (fingers or {}).items():
        devices[name].fingers = count
    placed = {kind: [Placed(devices[name], slot, flip) for name, slot, flip in row]
              for kind, row in rows.items()}
    slots = max(p.last for row in placed.values() for p in row) + 1
    return cell, build_frame(cell, Placement(placed, slots, 0))


def areas_um(shapes):
    gate, diff = antenna_areas(shapes)
    return ({net: square_um(value) for net, value in gate.items()},
            {net: square_um(value) for net, value in diff.items()})


WIDE = """\
.SUBCKT wide A X VGND VNB VPB VPWR
XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ENDS
"""


def test_two_fingers_with_the_pin_at_both_ends(tmp_path):
    _, frame = frame_of(tmp_path, WIDE, {"nfet": [("XM1", 0, False)], "pfet": []}, {"XM1": 2})

    gate, diff = areas_um(frame.shapes)

    # X | VGND | X: two gates of 0.42 x 0.15, two drain ends of 0.42 x 0.30, one shared source
    assert gate == {"A": pytest.approx(square_um(2 * WIDTH * LENGTH))} == {"A": pytest.approx(0.126)}
    assert diff["X"] == pytest.approx(square_um(2 * WIDTH * END)) == pytest.approx(0.252)
    assert diff["VGND"] == pytest.approx(square_um(WIDTH * SHARED)) == pytest.approx(0.1302)


def test_two_fingers_with_the_pin_between_them(tmp_path):
    _, frame = frame_of(tmp_path, WIDE, {"nfet": [("XM1", 0, True)], "pfet": []}, {"XM1": 2})

    gate, diff = areas_um(frame.shapes)

    # VGND | X | VGND: the drain between the fingers counts once
    assert gate["A"] == pytest.approx(0.126)
    assert diff["X"] == pytest.approx(square_um(WIDTH * SHARED)) == pytest.approx(0.1302)
    assert diff["VGND"] == pytest.approx(square_um(2 * WIDTH * END)) == pytest.approx(0.252)


def test_diffusion_shared_by_two_devices_counts_once(tmp_path):
    text = (".SUBCKT pair A B X VGND VNB VPB VPWR\n"
            "XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XM2 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".ENDS\n")
    _, frame = frame_of(tmp_path, text, {"nfet": [("XM1", 0, True), ("XM2", 1, False)], "pfet": []})

    gate, diff = areas_um(frame.shapes)

    # VGND | X | VGND
    assert gate == {"A": pytest.approx(0.063), "B": pytest.approx(0.063)}
    assert diff["X"] == pytest.approx(square_um(WIDTH * SHARED)) == pytest.approx(0.1302)


def test_inner_node_belongs_to_no_pin(tmp_path):
    text = (".SUBCKT stack A B X VGND VNB VPB VPWR\n"
            "XM1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "XM2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".ENDS\n")
    _, frame = frame_of(tmp_path, text, {"nfet": [("XM1", 0, False), ("XM2", 1, False)], "pfet": []})

    _, diff = areas_um(frame.shapes)

    assert set(diff) == {"X", "VGND"}
    assert diff["X"] == pytest.approx(0.126)


def test_pin_on_no_device(tmp_path):
    text = (".SUBCKT spare A P X VGND VNB VPB VPWR\n"
            "XM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            ".ENDS\n")
    cell, frame = frame_of(tmp_path, text, {"nfet": [("XM1", 0, False)], "pfet": []})
    shapes = frame.shapes + [Rect("li", 0, um(1.445), um(0.46), um(1.615), "P")]

    gate, diff = antenna_areas(shapes)
    lef = write_lef(Routed(frame, shapes), cell, "test")

    assert "P" not in gate and "P" not in diff
    assert "ANTENNA" not in pin_block(lef, "P")
    assert figure(pin_block(lef, "A"), "ANTENNAGATEAREA") == ["0.063000"]
    assert figure(pin_block(lef, "X"), "ANTENNADIFFAREA") == ["0.126000"]


def test_overlapping_poly_of_one_gate_counts_once():
    diff = Rect("ndiff", 0, 0, 100, 84)
    poly = [Rect("poly", 40, -20, 70, 104, "A"), Rect("poly", 50, -20, 70, 104, "A")]

    gate, _ = antenna_areas([diff] + poly)

    assert gate == {"A": 30 * 84}


def test_nothing_drawn_gives_no_areas():
    assert antenna_areas([]) == ({}, {})


def test_contacts_of_two_nets_on_one_diffusion_fail():
    diff = Rect("ndiff", 0, 0, 100, 84)
    contacts = [Rect("diffcon", 10, 20, 44, 54, "X"), Rect("diffcon", 60, 20, 94, 54, "Y")]

    with pytest.raises(ValueError, match="one diffusion joins nets X, Y"):
        antenna_areas([diff] + contacts)


def test_square_units_to_square_microns():
    # 84 x 30 units of 5 nm is 0.42 um x 0.15 um
    assert f"{square_um(84 * 30):.6f}" == "0.063000"


# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [((0, 0, 2, 2), (2, 1, 4, 3)), ((2, 1, 4, 3), (0, 0, 2, 2))])
def test_shared_edge_joins(first, second):
    assert regions([first, second]) == [sorted([first, second])]


@pytest.mark.parametrize("first, second", [((0, 0, 2, 2), (2, 2, 4, 4)), ((2, 2, 4, 4), (0, 0, 2, 2))])
def test_shared_corner_does_not_join(first, second):
    assert regions([first, second]) == [[(0, 0, 2, 2)], [(2, 2, 4, 4)]]


def test_chain_joins_through_its_middle():
    pieces = [(0, 0, 1, 1), (4, 0, 5, 1), (1, 0, 4, 1)]

    assert regions(pieces) == [sorted(pieces)]


# ------------------------------------------------------------------------------
# Antenna count of the routed block
# ------------------------------------------------------------------------------

ROW = "dapper_block:antenna"


def check(tmp_path, log=None, pending=None):
    """Run the Makefile's antenna check on a log and a pending list written here."""
    log_path, pending_path = tmp_path / "route.log", tmp_path / "pending"
    if log is not None:
        log_path.write_text(log)
    if pending is not None:
        pending_path.write_text(pending)
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "antennas",
                             f"ROUTE_LOG={log_path}", f"PENDING={pending_path}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


LOG = "[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found {0} net violations.\nantenna violations = {0}\n"
OTHER = "plan:dapper_add8                             the routed adder macro comes with release 2\n"


def test_zero_without_a_row_passes(tmp_path):
    status, out = check(tmp_path, LOG.format(0), OTHER)

    assert status == 0
    assert out.strip() == "antenna violations = 0"


def test_zero_with_a_row_fails(tmp_path):
    status, out = check(tmp_path, LOG.format(0), OTHER + f"{ROW}   2 nets over the side area ratio\n")

    assert status != 0
    assert "remove the dapper_block:antenna row" in out


def test_count_without_a_row_fails(tmp_path):
    status, out = check(tmp_path, LOG.format(1), OTHER + f"{ROW}:met3   1 net on met3\n")

    assert status != 0
    assert "1 antenna violations and no dapper_block:antenna row" in out


def test_count_with_its_row_passes(tmp_path):
    status, out = check(tmp_path, LOG.format(2), OTHER + f"{ROW}   2 nets over the side area ratio on met3\n")

    assert status == 0
    assert out.strip() == "antenna violations = 2"


@pytest.mark.parametrize("found, listed", [(2, 3), (3, 2), (12, 2), (2, 12)])
def test_row_with_another_count_fails(tmp_path, found, listed):
    status, out = check(tmp_path, LOG.format(found), f"{ROW}   {listed} nets over the side area ratio\n")

    assert status != 0
    assert "row gives another count" in out


@pytest.mark.parametrize("log", [
    "[INFO DRT-0198] Complete detail routing.\n",
    "antenna violations = two\n",
    "antenna violations = \n",
    "antenna violations = 0\nantenna violations = 0\n",
    "",
])
def test_log_without_one_count_fails(tmp_path, log):
    status, out = check(tmp_path, log, OTHER)

    assert status != 0
    assert "gives no single antenna count" in out


def test_missing_log_fails(tmp_path):
    status, out = check(tmp_path, None, OTHER)

    assert status != 0
    assert "route.log is missing" in out


def test_missing_pending_list_fails(tmp_path):
    status, out = check(tmp_path, LOG.format(0), None)

    assert status != 0
    assert "pending is missing" in out
