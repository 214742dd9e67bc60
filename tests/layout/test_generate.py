# ==============================================================================
# test_generate.py  Whole cells, from netlist to Magic layout and LEF
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from dapper.layout import generate, tracks
from dapper.layout.mag import write_lef, write_mag
from dapper.layout.template import um
from dapper.netlist import load, read_cdl

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
NAMES = ["dapper_xor2_1", "dapper_restore_1"]

# two generations in one fresh process, so that earlier tests leave no z3 state
TWICE = """
import sys
from pathlib import Path
from dapper.layout import generate
from dapper.layout.mag import write_lef, write_mag
from dapper.netlist import load
cell = load(sys.argv[1], sys.argv[2])
for run in ("first", "second"):
    _, routed = generate.generate(cell)
    Path(sys.argv[3], run + ".mag").write_text(write_mag(routed, cell, generate.GENERATOR))
    Path(sys.argv[3], run + ".lef").write_text(write_lef(routed, cell, generate.GENERATOR))
"""


def inputs(name):
    return CELLS / f"{name}.cdl", CELLS / f"{name}.toml"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Each cell's (mag, LEF) text from its first and second generation."""
    texts = {}
    for name in NAMES:
        folder = tmp_path_factory.mktemp(name)
        subprocess.run([sys.executable, "-c", TWICE, *map(str, inputs(name)), str(folder)],
                       cwd=ROOT, check=True)
        texts[name] = [((folder / f"{run}.mag").read_text(), (folder / f"{run}.lef").read_text())
                       for run in ("first", "second")]
    return texts


def pin_block(lef, pin):
    return re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}$", lef, re.S | re.M)[1]


# ------------------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_mag_is_deterministic(written, name):
    (first, _), (second, _) = written[name]

    assert first == second


@pytest.mark.parametrize("name", NAMES)
def test_lef_is_deterministic(written, name):
    (_, first), (_, second) = written[name]

    assert first == second


@pytest.mark.parametrize("name", NAMES)
def test_mag_header(written, name):
    (mag, _), _ = written[name]

    assert mag.startswith("magic\n")
    assert "string GENERATOR dapper.layout.generate\n" in mag


@pytest.mark.parametrize("name", NAMES)
def test_lef_site_and_rails(written, name):
    (_, lef), _ = written[name]

    assert f"MACRO {name}\n" in lef
    assert "  SITE unithd ;\n" in lef
    assert "  CLASS CORE ;\n" in lef
    for rail in ("VPWR", "VGND"):
        assert "SHAPE ABUTMENT ;" in pin_block(lef, rail)


def test_main_writes_both_files(tmp_path, capsys):
    mag, lef = tmp_path / "mag" / "cell.mag", tmp_path / "lef" / "cell.lef"

    status = generate.main([*map(str, inputs("dapper_xor2_1")), "--mag", str(mag), "--lef", str(lef)])

    assert status == 0
    assert mag.read_text().startswith("magic\n")
    assert "MACRO dapper_xor2_1\n" in lef.read_text()
    assert capsys.readouterr().out.startswith("dapper_xor2_1: ")


def test_main_names_the_missing_file(tmp_path, capsys):
    missing = tmp_path / "absent.cdl"
    _, params = inputs("dapper_xor2_1")

    status = generate.main([str(missing), str(params), "--mag", str(tmp_path / "a.mag"),
                            "--lef", str(tmp_path / "a.lef")])

    assert status == 1
    assert f"{missing}:0: file not found" in capsys.readouterr().err
    assert not (tmp_path / "a.mag").exists()


# ------------------------------------------------------------------------------
# Failure to route
# ------------------------------------------------------------------------------

def test_every_width_fails(monkeypatch):
    cell = load(*inputs("dapper_xor2_1"))
    widths = set()

    def refuse(cell, placement, seed=0):
        widths.add(placement.slots)
        raise tracks.Unroutable(cell.name, ["X"], "refused here")

    monkeypatch.setattr(tracks, "route", refuse)

    with pytest.raises(generate.GenerationError, match=rf"^dapper_xor2_1: refused here for net X, and in every "
                                                       rf"order tried within {generate.EXTRA_SLOTS} extra slots"):
        generate.generate(cell)
    assert min(widths) == 4 and len(widths) > 1


def test_inverter(tmp_path):
    path = tmp_path / "inverter.cdl"
    path.write_text(".SUBCKT inverter A Y VGND VNB VPB VPWR\n"
                    "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                    ".ENDS\n")
    cell = read_cdl(path)
    cell.directions = {"A": "input", "Y": "output"}

    _, routed = generate.generate(cell)

    assert sorted(routed.nets) == ["A", "Y"]
    assert routed.contacts >= 1


# ------------------------------------------------------------------------------
# Fingers and met1 jumpers
# ------------------------------------------------------------------------------

def met1_sections(lef):
    """Each pin's and the obstruction's met1 rectangles, in internal units."""
    found = {}
    for pin, body in re.findall(r"^  (PIN \S+|OBS)\n(.*?)^  END", lef, re.S | re.M):
        name = pin.removeprefix("PIN ")
        found[name] = []
        for layer, rects in re.findall(r"LAYER (\S+) ;\n((?: +RECT .*\n)*)", body):
            if layer == "met1":
                found[name] += [tuple(um(float(value)) for value in line.split()[1:5])
                                for line in rects.splitlines()]
    return found


def covered(shape, rects):
    """True where disjoint rects cover the shape's whole area."""
    area = 0
    for x1, y1, x2, y2 in rects:
        width, height = min(x2, shape.x2) - max(x1, shape.x1), min(y2, shape.y2) - max(y1, shape.y1)
        if width > 0 and height > 0:
            area += width * height
    return area == (shape.x2 - shape.x1) * (shape.y2 - shape.y1)


def check_met1(routed, cell, lef):
    """In-cell met1 lies under the obstruction and never in a signal pin."""
    sections = met1_sections(lef)
    inside = [shape for shape in routed.shapes if shape.layer == "met1" and shape.net not in ("VPWR", "VGND")]
    for port in cell.ports:
        if port not in ("VPWR", "VGND"):
            assert sections[port] == [], port
    assert bool(sections["OBS"]) == bool(inside)
    for shape in inside:
        assert covered(shape, sections["OBS"]), shape


def test_wide_keeper_gets_fingers_and_covers_its_met1(tmp_path):
    # The strong restorer fault's netlist has pfets wide enough for fingers, so it serves as the case here.
    for name in ("dapper_keeper_1.cdl", "dapper_keeper_1.toml"):
        (tmp_path / name).write_text((CELLS / name).read_text())
    subprocess.run(["patch", "-p2", "-s", "-d", str(tmp_path)],
                   input=(ROOT / "tests/faults/strong_restorer.patch").read_text(), text=True, check=True)
    cell = load(tmp_path / "dapper_keeper_1.cdl", tmp_path / "dapper_keeper_1.toml")

    placement, routed = generate.generate(cell)
    lef = write_lef(routed, cell, generate.GENERATOR)

    pfets = [device for device in cell.devices if device.kind == "pfet"]
    assert max(device.fingers for device in pfets) > 1
    assert sum(len(placed.fingers()) for placed in placement.rows["pfet"]) == sum(device.fingers for device in pfets)
    check_met1(routed, cell, lef)


def test_crossing_nets_get_a_covered_jumper(crossing):
    # terminals P, Q, P, Q along one diffusion, which li1 alone cannot join
    cell, placement = crossing

    routed = tracks.route(cell, placement)
    lef = write_lef(routed, cell, generate.GENERATOR)

    assert routed.jumpers >= 1
    check_met1(routed, cell, lef)


# ------------------------------------------------------------------------------
# Pins both held and sensed
# ------------------------------------------------------------------------------

def test_inout_pins_are_bidirectional_in_both_views(tmp_path):
    path = tmp_path / "pair.cdl"
    path.write_text(".SUBCKT pair A A_N VGND VNB VPB VPWR\n"
                    "XP1 A   A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                    "XP2 A_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                    ".ENDS\n")
    cell = read_cdl(path)
    cell.directions = {"A": "inout", "A_N": "inout"}

    _, routed = generate.generate(cell)
    mag = write_mag(routed, cell, generate.GENERATOR)
    lef = write_lef(routed, cell, generate.GENERATOR)

    assert re.findall(r"^port \d+ nsew signal (\S+)$", mag, re.M) == ["bidirectional", "bidirectional"]
    assert "    DIRECTION INOUT ;" in pin_block(lef, "A")
    assert "    DIRECTION INOUT ;" in pin_block(lef, "A_N")
