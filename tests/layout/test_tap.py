# ==============================================================================
# test_tap.py  Well tap drawn by the generator
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from dapper.layout import generate, tap, template
from dapper.layout.template import um
from dapper.netlist import InputError

ROOT   = Path(__file__).resolve().parents[2]
CDL    = ROOT / "cells" / "dapper_tap_1.cdl"
PARAMS = ROOT / "cells" / "dapper_tap_1.toml"

GOOD_CDL    = ".SUBCKT dapper_tap_1 VGND VNB VPB VPWR\n.ENDS\n"
GOOD_PARAMS = '[cell]\nname = "dapper_tap_1"\n'


def run(tmp_path, cdl=GOOD_CDL, params=GOOD_PARAMS):
    """Generate from the given texts; None leaves that file out."""
    cdl_path, params_path = tmp_path / "tap.cdl", tmp_path / "tap.toml"
    if cdl is not None:
        cdl_path.write_text(cdl)
    if params is not None:
        params_path.write_text(params)
    mag, lef = tmp_path / "out" / "tap.mag", tmp_path / "out" / "tap.lef"
    code = generate.main([str(cdl_path), str(params_path), "--mag", str(mag), "--lef", str(lef)])
    return code, mag, lef


def rects(mag_text, layer):
    block = re.search(rf"^<< {layer} >>\n(.*?)(?=^<<)", mag_text, re.S | re.M)
    assert block, f"no {layer} in the layout"
    return [tuple(int(v) for v in line.split()[1:]) for line in block[1].splitlines()]


def bounds(pieces):
    return (min(r[0] for r in pieces), min(r[1] for r in pieces),
            max(r[2] for r in pieces), max(r[3] for r in pieces))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    mag, lef = folder / "tap.mag", folder / "tap.lef"
    assert generate.main([str(CDL), str(PARAMS), "--mag", str(mag), "--lef", str(lef)]) == 0
    return mag.read_text(), lef.read_text()


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_width_is_two_sites(drawn):
    mag, lef = drawn
    assert "string FIXED_BBOX 0 0 184 544" in mag
    assert "SIZE 0.920 BY 2.720 ;" in lef
    assert tap.WIDTH == 2 * template.SITE_WIDTH


def test_rails_keep_the_template(drawn):
    mag, _ = drawn
    half = template.RAIL_MET1_WIDTH // 2
    metal = rects(mag, "metal1")
    assert bounds([r for r in metal if r[3] <= half]) == (0, -half, tap.WIDTH, half)
    top = template.CELL_HEIGHT
    assert bounds([r for r in metal if r[1] >= top - half]) == (0, top - half, tap.WIDTH, top + half)

    # li1 rail under each met1 rail, one mcon a site
    li_half = template.RAIL_LI_WIDTH // 2
    assert len(rects(mag, "viali")) == 4
    for y in (0, template.CELL_HEIGHT):
        row = [r for r in rects(mag, "locali") + rects(mag, "viali") if r[1] >= y - li_half and r[3] <= y + li_half]
        assert bounds(row) == (0, y - li_half, tap.WIDTH, y + li_half)


def test_wells_and_taps_keep_their_spacings(drawn):
    mag, _ = drawn
    assert rects(mag, "nwell") == [(-38, 261, tap.WIDTH + 38, 582)]
    ptap = bounds(rects(mag, "psubdiff") + rects(mag, "psubdiffcont"))
    ntap = bounds(rects(mag, "nsubdiff") + rects(mag, "nsubdiffcont"))
    assert ptap == (um(0.135), um(0.32), um(0.785), um(0.845))
    assert ntap == (um(0.135), um(1.525), um(0.785), um(2.40))
    assert ntap[1] - template.NWELL_BOTTOM >= um(0.18)
    assert template.NWELL_BOTTOM - ptap[3] >= um(0.13)
    assert ptap[0] >= template.RULES["edge_diff_space"]
    assert tap.WIDTH - ptap[2] >= template.RULES["edge_diff_space"]
    assert len(rects(mag, "psubdiffcont")) == 2
    assert len(rects(mag, "nsubdiffcont")) == 4


def test_implant_hints_enclose_each_tap(drawn):
    mag, _ = drawn

    # like implants of a row cell beside the tap start at 1.355 um (psdm) and end at 1.015 um (nsdm)
    assert template.PSDM_BOTTOM - um(0.975) == um(0.38)
    assert um(1.395) - template.NSDM_TOP == um(0.38)
    assert "string MASKHINTS_NSDM 0 -38 184 38 0 279 184 506" in mag
    assert "string MASKHINTS_PSDM 0 38 184 195 0 506 184 582" in mag
    assert "string MASKHINTS_HVTP 0 250 184 582" in mag


def test_ports_in_schematic_order(drawn):
    mag, lef = drawn
    labels = re.findall(r"^flabel (\S+) .* (\S+)\nport (\d+)", mag, re.M)
    assert labels == [("metal1", "VGND", "1"), ("pwell", "VNB", "2"), ("nwell", "VPB", "3"),
                      ("metal1", "VPWR", "4")]
    assert re.findall(r"^  PIN (\S+)", lef, re.M) == ["VGND", "VNB", "VPB", "VPWR"]
    assert "CLASS CORE ;" in lef and "SITE unithd ;" in lef
    obs = re.search(r"^  OBS\n(.*?)^  END$", lef, re.S | re.M)[1]
    assert "LAYER li1 ;" in obs and "RECT 0.085 0.085 0.835 0.690 ;" in obs


# ------------------------------------------------------------------------------
# Rebuilds
# ------------------------------------------------------------------------------

def test_rebuild_is_byte_equal(tmp_path, drawn):
    command = [sys.executable, "-m", "dapper.layout.generate", str(CDL), str(PARAMS),
               "--mag", str(tmp_path / "tap.mag"), "--lef", str(tmp_path / "tap.lef")]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    assert (tmp_path / "tap.mag").read_text() == drawn[0]
    assert (tmp_path / "tap.lef").read_text() == drawn[1]


def test_cell_with_devices_takes_the_placer():
    xor2 = ROOT / "cells" / "dapper_xor2_1.cdl"
    assert not tap.holds_no_devices(xor2)
    assert tap.holds_no_devices(CDL)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cdl, message", [
    (".SUBCKT dapper_tap_1 VGND VNB VPB VPWR\nR1 VGND VNB 0\n.ENDS\n", "cannot read line"),
    (".SUBCKT dapper_tap_1 VGND VNB VPB VPWR\n.ENDS garbage\nextra words\n", "cannot read line"),
    (".SUBCKT dapper_tap_1 VGND VNB VPB\n.ENDS\n", "supply ports missing: VPWR"),
    (".SUBCKT dapper_tap_1 VGND VNB VPB VPWR A\n.ENDS\n", "a tap's ports"),
    (".SUBCKT dapper_tap_1 VGND VGND VPB VPWR\n.ENDS\n", "supply ports missing: VNB"),
    (".SUBCKT dapper_tap_1 VGND VNB VPB VPWR\n", "no .ENDS"),
    (".SUBCKT dapper_tap_1 VGND VNB VPB VPWR\n.ENDS\n.SUBCKT other VGND VNB VPB VPWR\n.ENDS\n",
     "a second .SUBCKT"),
])
def test_garbled_schematic_fails(tmp_path, capsys, cdl, message):
    code, mag, lef = run(tmp_path, cdl=cdl)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not mag.exists() and not lef.exists()


def test_missing_schematic_fails(tmp_path, capsys):
    code, mag, _ = run(tmp_path, cdl=None)
    assert code == 1
    assert "file not found" in capsys.readouterr().err
    assert not mag.exists()


@pytest.mark.parametrize("params, message", [
    (None, "file not found"),
    ('[cell]\nname = "dapper_tap_2"\n', "is not 'dapper_tap_1'"),
    ('[cell\nname = "dapper_tap_1"\n', "cannot parse"),
    ('[cell]\nname = "dapper_tap_1"\n[pins]\nVPWR = { direction = "input" }\n', "not a signal port"),
    ('[cell]\nname = "dapper_tap_1"\n[sizes]\nXM1 = { w = 0.42, l = 0.15 }\n', "device XM1 is not in"),
])
def test_garbled_parameters_fail(tmp_path, capsys, params, message):
    code, mag, _ = run(tmp_path, params=params)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not mag.exists()


def test_read_cdl_names_the_line(tmp_path):
    path = tmp_path / "tap.cdl"
    path.write_text("* tap\n.SUBCKT dapper_tap_1 VGND VNB VPB VPWR\n+ VDD\n.ENDS\n")
    with pytest.raises(InputError) as error:
        tap.read_cdl(path)
    assert error.value.line == 3


# ------------------------------------------------------------------------------
# Kit cells without devices
# ------------------------------------------------------------------------------

# signoff's original check compares no cell without devices, so this comparison stands in for the tap. Like that
# check it compares diffusion, poly and first metal. Diffusion is diff and tap merged, and first metal is taken
# once as li1 and once as met1, so that a match under either reading counts.
KIT_GDS    = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
TAP_GDS    = ROOT / "build" / "gds" / "dapper_tap_1.gds"
LAYERS     = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
DIFFUSION  = ("diff", "tap")
READINGS   = (("diffusion", "poly", "li1"), ("diffusion", "poly", "met1"))
TURNS      = [(rotation, mirror) for rotation in range(4) for mirror in (False, True)]


def kit_gds(environment=None):
    environment = os.environ if environment is None else environment
    if not environment.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's layouts cannot be found")
    path = Path(environment["PDK_ROOT"]) / KIT_GDS
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def compared_layers(layout, cell):
    """Merged regions of the compared layers in the cell's own frame, diffusion as one."""
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    found["diffusion"] = (found["diff"] + found["tap"]).merged()
    return found


def moved_alike(first, second, reading):
    """True when some turn or mirror and a move make every layer of the reading equal in the two."""
    def placed(regions, transform):
        turned = {name: regions[name].transformed(transform) for name in reading}
        box = db.Box()
        for region in turned.values():
            box += region.bbox()
        shift = db.Trans(-box.left, -box.bottom)
        return {name: region.transformed(shift) for name, region in turned.items()}

    target = placed(second, db.Trans())
    for rotation, mirror in TURNS:
        candidate = placed(first, db.Trans(rotation, mirror, 0, 0))
        if all((candidate[name] ^ target[name]).is_empty() for name in reading):
            return True
    return False


def alike(first, second):
    return any(moved_alike(first, second, reading) for reading in READINGS)


def kit_cells_without_devices():
    layout = db.Layout()
    layout.read(str(kit_gds()))
    found = {}
    for cell in layout.each_cell():
        regions = compared_layers(layout, cell)
        if regions["poly"].is_empty():
            found[cell.name] = regions
    return found


def tap_regions():
    if not TAP_GDS.is_file():
        pytest.fail(f"{TAP_GDS} is missing; make gds builds it")
    layout = db.Layout()
    layout.read(str(TAP_GDS))
    return compared_layers(layout, layout.top_cell())


def test_no_kit_cell_without_devices_equals_the_tap():
    kit = kit_cells_without_devices()
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in kit
    ours = tap_regions()
    assert not ours["tap"].is_empty()
    assert [name for name, regions in kit.items() if alike(ours, regions)] == []


def test_kit_tap_turned_and_moved_equals_itself():
    regions = kit_cells_without_devices()["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    moved = {name: region.transformed(db.Trans(2, True, 700, -300)) for name, region in regions.items()}
    assert alike(moved, regions)
    assert alike(regions, moved)


@pytest.mark.parametrize("layer", ["diffusion", "poly", "li1"])
def test_one_shape_more_on_a_compared_layer_tells_the_kit_tap_apart(layer):
    regions = kit_cells_without_devices()["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    changed = dict(regions)
    changed[layer] = regions[layer] + db.Region(db.Box(0, 1000, 170, 1170))
    assert not moved_alike(changed, regions, READINGS[0])
    assert not moved_alike(regions, changed, READINGS[0])


def test_first_metal_read_either_way_finds_a_match():
    regions = kit_cells_without_devices()["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    other_met1 = dict(regions)
    other_met1["met1"] = regions["met1"] + db.Region(db.Box(0, 1000, 170, 1170))
    other_li1 = dict(regions)
    other_li1["li1"] = regions["li1"] + db.Region(db.Box(0, 1000, 170, 1170))

    assert alike(other_met1, regions) and alike(other_li1, regions)


def test_contacts_are_not_compared():
    regions = kit_cells_without_devices()["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert not {"licon", "mcon"} & set(LAYERS)
    assert alike(dict(regions), regions)


def test_kit_without_pdk_root_fails():
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_gds({})


def test_kit_under_a_wrong_root_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="sky130_fd_sc_hd.gds is missing"):
        kit_gds({"PDK_ROOT": str(tmp_path / "nokit")})


# ------------------------------------------------------------------------------
# The tap in a gate-level netlist
# ------------------------------------------------------------------------------

LIBERTY     = ROOT / "lib" / "dapper_tt_025C_1v80.lib"
BLOCK       = ROOT / "build" / "block" / "dapper_block.v"
NO_LIBERTY  = ROOT / "tests" / "faults" / "tap_without_liberty.sed"
KIT_TECHLEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def block_netlist():
    if not BLOCK.is_file():
        pytest.fail(f"{BLOCK} is missing; make block builds it")
    assert "dapper_tap_1 " in BLOCK.read_text()
    return BLOCK


def yosys_reads(library, folder):
    script = folder / "read.ys"
    script.write_text(f"read_liberty -lib {library}\nread_verilog {block_netlist()}\n"
                      f"hierarchy -check -top dapper_block\n")
    return subprocess.run([tool("yosys"), "-q", "-s", str(script)], cwd=folder, capture_output=True, text=True,
                          timeout=120)


def planted_library(folder):
    planted = folder / "no_tap.lib"
    with open(planted, "w") as out:
        subprocess.run([tool("sed"), "-f", str(NO_LIBERTY), str(LIBERTY)], stdout=out, check=True)
    assert "cell (dapper_tap_1)" not in planted.read_text()
    return planted


def test_yosys_reads_a_netlist_that_places_the_tap(tmp_path):
    run = yosys_reads(LIBERTY, tmp_path)

    assert run.returncode == 0, run.stdout + run.stderr


def test_yosys_stops_on_the_tap_without_its_liberty(tmp_path):
    run = yosys_reads(planted_library(tmp_path), tmp_path)

    assert run.returncode != 0
    assert "dapper_tap_1" in run.stdout + run.stderr and "is not part of the design" in run.stdout + run.stderr


def openroad_links(library, folder):
    script = folder / "link.tcl"
    lefs = " ".join(str(path) for path in sorted((ROOT / "lef").glob("*.lef")))
    script.write_text(f"read_lef {Path(os.environ.get('PDK_ROOT', '')) / KIT_TECHLEF}\n"
                      f"foreach lef {{{lefs}}} {{ read_lef $lef }}\n"
                      f"read_liberty {library}\nread_verilog {block_netlist()}\nlink_design dapper_block\n"
                      f"puts \"linked [llength [get_cells *]] instances\"\n")
    return subprocess.run([tool("openroad"), "-no_init", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True, timeout=120)


def test_openroad_links_the_tap_with_its_liberty_cell(tmp_path):
    kit_gds()
    run = openroad_links(LIBERTY, tmp_path)

    assert run.returncode == 0, run.stdout + run.stderr
    assert "linked" in run.stdout
    assert "ORD-2011" not in run.stdout + run.stderr and "no liberty cell" not in run.stdout + run.stderr


def test_openroad_warns_of_the_tap_without_its_liberty(tmp_path):
    kit_gds()
    run = openroad_links(planted_library(tmp_path), tmp_path)

    assert "dapper_tap_1" in run.stdout + run.stderr
    assert "ORD-2011" in run.stdout + run.stderr or "no liberty cell" in run.stdout + run.stderr
