# ==============================================================================
# test_liberty.py  Liberty tables, cell views, the writer and reader
# ==============================================================================

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dapper import netlist
from dapper.simulation import ngspice
from dapper.views import characterise, liberty, verilog
from dapper.views.characterise import Case

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
SLOW = REPOSITORY / "lib" / "dapper_ss_100C_1v60.lib"
SLEWS = [0.01, 0.04, 0.1, 0.25, 0.6]
LOADS = [0.0005, 0.002, 0.005, 0.01, 0.02]


def load_cell(name):
    return netlist.load(REPOSITORY / "cells" / f"{name}.cdl", REPOSITORY / "cells" / f"{name}.toml")


@pytest.fixture(scope="module")
def corner():
    corners = ngspice.read_corners(REPOSITORY / "signoff" / "dapper.limits.toml")
    return next(corner for corner in corners if corner.name == "tt_025C_1v80")


@pytest.fixture
def restore_job(corner, tmp_path):
    return characterise.make_job(load_cell("dapper_restore_1"), corner, REPOSITORY / "build" / "extracted", tmp_path)


def plane(slope_slew=1.0, slope_load=10.0, offset=0.5):
    return np.array([[offset + slope_slew * slew + slope_load * load for load in LOADS] for slew in SLEWS])


# ------------------------------------------------------------------------------
# Lookup at the grid's edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slew_index, load_index", [(0, 0), (0, -1), (-1, 0), (-1, -1)])
def test_lookup_at_grid_corners(slew_index, load_index):
    table = plane()

    found = liberty.lookup(table, SLEWS, LOADS, SLEWS[slew_index], LOADS[load_index])

    assert found == pytest.approx(table[slew_index, load_index], rel=1e-12)


@pytest.mark.parametrize("slew", [SLEWS[0] * (1 - 1e-9), SLEWS[-1] * (1 + 1e-9)])
def test_lookup_just_outside_slew_grid_fails(slew):
    with pytest.raises(ValueError, match="outside the table's grid"):
        liberty.lookup(plane(), SLEWS, LOADS, slew, LOADS[2])


@pytest.mark.parametrize("load", [LOADS[0] * (1 - 1e-9), LOADS[-1] * (1 + 1e-9)])
def test_lookup_just_outside_load_grid_fails(load):
    with pytest.raises(ValueError, match="outside the table's grid"):
        liberty.lookup(plane(), SLEWS, LOADS, SLEWS[2], load)


def test_lookup_inside_is_bilinear():
    # a plane is bilinear, so any point inside comes back exact
    slew, load = 0.3, 0.0137

    found = liberty.lookup(plane(), SLEWS, LOADS, slew, load)

    assert found == pytest.approx(0.5 + slew + 10 * load, rel=1e-12)


# ------------------------------------------------------------------------------
# Delay rising with load
# ------------------------------------------------------------------------------

def test_check_rising_accepts_flat_table():
    liberty.check_rising(np.full((5, 5), 0.1), "flat")


def test_check_rising_refuses_a_hair_of_fall_along_load():
    table = plane()
    table[3, 2] = table[3, 1] - 1e-12

    with pytest.raises(ValueError, match="slew index 3, load index 2"):
        liberty.check_rising(table, "falling")


def test_check_rising_allows_fall_along_slew():
    # only the load axis is held; a faster input may still give a later output
    liberty.check_rising(plane(slope_slew=-1.0), "slew falls")


# ------------------------------------------------------------------------------
# Worst value
# ------------------------------------------------------------------------------

def test_largest_with_larger_first():
    assert liberty.largest([3.0, 1.0, 2.0]) == 3.0


def test_largest_with_larger_last():
    assert liberty.largest([1.0, 2.0, 3.0]) == 3.0


def test_largest_of_nothing_refused():
    with pytest.raises(ValueError):
        liberty.largest([])


# ------------------------------------------------------------------------------
# Cell view from results
# ------------------------------------------------------------------------------

def synthetic_results(job, rising_charge, falling_charge):
    """Results for every case of the restore cell; A moves rising_charge on a rising edge at the
    lightest point and falling_charge on a falling one, and far more at every heavier point."""
    results = {}
    for case in job.cases:
        lightest = case.slew == 0 and case.load == 0
        rising = bool(case.edge)
        if lightest:
            moved = rising_charge if rising else -falling_charge
        else:
            moved = 1e-13 if rising else -1e-13
        delay = (10 + case.slew + 2 * case.load) * 1e-12
        results[case] = {
            "outputs": {"X": {"rising": rising, "delay": delay, "slew": 2 * delay},
                        "X_N": {"rising": not rising, "delay": 1.5 * delay, "slew": 3 * delay}},
            "charges": {"A": moved, "A_N": -moved},
            "energy": (4e-15 if rising else 6e-15) * (1 + case.slew),
            "window": 4e-9,
        }
    return results


LEAKAGES = [({"A": 0}, 5e-11), ({"A": 1}, 7e-11)]


@pytest.mark.parametrize("rising_charge, falling_charge", [(9e-15, 5.4e-15), (5.4e-15, 9e-15)])
def test_input_capacitance_is_largest_charge(restore_job, monkeypatch, rising_charge, falling_charge):
    monkeypatch.chdir(REPOSITORY)

    view = liberty.CellView.build(restore_job, synthetic_results(restore_job, rising_charge, falling_charge), LEAKAGES)

    # 9e-15 C over 1.8 V
    assert view.inputs["A"] == pytest.approx(0.005, rel=1e-9)
    assert view.inputs["A_N"] == pytest.approx(0.005, rel=1e-9)


def test_build_arcs_energy_and_leakage(restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)

    view = liberty.CellView.build(restore_job, synthetic_results(restore_job, 9e-15, 9e-15), LEAKAGES)
    arcs = {(arc.pin, arc.related, arc.when): arc for arc in view.arcs}
    energies = dict(view.energies)

    # each output from the inverter input that drives it
    assert set(arcs) == {("X", "A_N", "1"), ("X_N", "A", "1")}
    assert arcs[("X", "A_N", "1")].sense == "negative_unate"
    assert arcs[("X_N", "A", "1")].sense == "negative_unate"

    # ns from seconds
    assert arcs[("X", "A_N", "1")].tables["cell_rise"][4, 3] == pytest.approx((10 + 4 + 6) * 1e-3)
    assert arcs[("X", "A_N", "1")].tables["fall_transition"][4, 3] == pytest.approx(2 * (10 + 4 + 6) * 1e-3)

    # half an edge's energy, pJ, on the primary pin
    assert energies[("X", "A", "1")]["rise_power"][0, 0] == pytest.approx(2e-3)
    assert energies[("X", "A", "1")]["fall_power"][0, 0] == pytest.approx(3e-3)
    assert energies[("X_N", "A", "1")]["fall_power"][0, 0] == pytest.approx(2e-3)

    # nW
    assert view.leakages == [("!A", pytest.approx(0.05)), ("A", pytest.approx(0.07))]
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", (REPOSITORY / "lef/dapper_restore_1.lef").read_text())
    assert view.area == pytest.approx(float(size[1]) * float(size[2]))


def xor_results(job):
    """Results for every case of the XOR2, each output switching as the function says."""
    pins = {"A": "A_N", "B": "B_N"}
    results = {}
    for case in job.cases:
        side = dict(case.side)
        before = side | {case.related: 1 - case.edge}
        after = side | {case.related: case.edge}
        outputs = {}
        for pin, invert in (("X", 0), ("X_N", 1)):
            old, new = (before["A"] ^ before["B"] ^ invert), (after["A"] ^ after["B"] ^ invert)
            if old != new:
                delay = (20 + case.slew + case.load) * 1e-12
                outputs[pin] = {"rising": bool(new), "delay": delay, "slew": delay}
        results[case] = {"outputs": outputs, "charges": {pin: 1e-15 for pin in list(pins) + list(pins.values())},
                         "energy": 1e-15, "window": 4e-9}
    return results


def test_build_xor_arcs_from_the_rails_that_drive(corner, monkeypatch, tmp_path):
    monkeypatch.chdir(REPOSITORY)
    job = characterise.make_job(load_cell("dapper_xor2_1"), corner, REPOSITORY / "build" / "extracted", tmp_path)

    view = liberty.CellView.build(job, xor_results(job), [])
    arcs = {(arc.pin, arc.related, arc.when): arc.sense for arc in view.arcs}

    # data edges through the device that B or B_N holds on
    assert arcs[("X", "A", "!B")] == "positive_unate"
    assert arcs[("X", "A_N", "B")] == "positive_unate"
    assert ("X", "A", "B") not in arcs and ("X", "A_N", "!B") not in arcs

    # gate edges from both rails, in opposite senses
    assert arcs[("X", "B", "A")] == "negative_unate"
    assert arcs[("X", "B_N", "A")] == "positive_unate"
    assert arcs[("X_N", "B", "A")] == "positive_unate"
    assert arcs[("X_N", "B_N", "A")] == "negative_unate"
    assert len(arcs) == 12


def test_build_refuses_output_that_no_rail_drives(restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    cell = replace(restore_job.cell, devices=[d for d in restore_job.cell.devices if d.drain != "X"])
    job = replace(restore_job, cell=cell)

    with pytest.raises(ValueError, match="no input rail drives X from A when 1"):
        liberty.CellView.build(job, synthetic_results(job, 9e-15, 9e-15), LEAKAGES)


def test_build_refuses_gap(restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    results = synthetic_results(restore_job, 9e-15, 9e-15)
    del results[Case("A", (), 1, 4, 4)]

    with pytest.raises(ValueError, match="has gaps"):
        liberty.CellView.build(restore_job, results, LEAKAGES)


def test_build_refuses_delay_falling_with_load(restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    results = synthetic_results(restore_job, 9e-15, 9e-15)
    results[Case("A", (), 1, 2, 3)]["outputs"]["X"]["delay"] = 1e-15

    with pytest.raises(ValueError, match="cell_rise of X from A_N when 1 falls with load"):
        liberty.CellView.build(restore_job, results, LEAKAGES)


def test_build_refuses_input_no_run_moves(restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    results = synthetic_results(restore_job, 9e-15, 9e-15)
    results = {case: result for case, result in results.items() if not (case.slew == 0 and case.load == 0)}

    with pytest.raises(ValueError, match="no run moves A"):
        liberty.CellView.build(restore_job, results, LEAKAGES)


# ------------------------------------------------------------------------------
# Writer and reader
# ------------------------------------------------------------------------------

def test_written_tables_read_back(restore_job, corner, monkeypatch, tmp_path):
    monkeypatch.chdir(REPOSITORY)
    view = liberty.CellView.build(restore_job, synthetic_results(restore_job, 9e-15, 9e-15), LEAKAGES)
    path = tmp_path / "written.lib"
    path.write_text(liberty.write(corner, [view]))

    found = liberty.read_arcs(path, "dapper_restore_1")

    assert set(found) == {(arc.pin, arc.related, arc.when) for arc in view.arcs}
    for arc in view.arcs:
        read = found[(arc.pin, arc.related, arc.when)]
        assert read.sense == arc.sense
        assert set(read.tables) == set(arc.tables)
        for kind, table in arc.tables.items():
            np.testing.assert_allclose(read.tables[kind], table, rtol=1e-4)


def test_written_library_header(restore_job, corner, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    view = liberty.CellView.build(restore_job, synthetic_results(restore_job, 9e-15, 9e-15), LEAKAGES)

    text = liberty.write(corner, [view])

    assert "library (dapper_tt_025C_1v80) {" in text
    assert "nom_voltage : 1.8;" in text
    assert "cell_leakage_power : 0.06;" in text
    assert 'index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");' in text
    assert "max_capacitance : 0.02;" in text
    assert text.count("{") == text.count("}")


def test_read_arcs_unknown_cell_refused():
    with pytest.raises(ValueError, match="no cell dapper_nothing_1"):
        liberty.read_arcs(TYPICAL, "dapper_nothing_1")


def test_committed_arcs_of_each_cell():
    restore = liberty.read_arcs(TYPICAL, "dapper_restore_1")
    xor = liberty.read_arcs(TYPICAL, "dapper_xor2_1")

    assert set(restore) == {("X", "A_N", "1"), ("X_N", "A", "1")}
    assert {key[2] for key in xor} == {"!A", "A", "!B", "B"}
    assert {key[1] for key in xor} == {"A", "A_N", "B", "B_N"}
    assert len(xor) == 12
    tables = [table for arc in [*restore.values(), *xor.values()] for table in arc.tables.values()]
    assert len(tables) == 4 * 14 and all(table.shape == (5, 5) for table in tables)

    # grid corners, against the first cell_rise table's text
    text = TYPICAL.read_text()
    body = text[text.index("cell (dapper_restore_1)"):]
    rows = re.search(r"cell_rise \(\w+\) \{\s*values \( \\\n(.*?)\);", body, re.S)[1]
    first = [float(v) for v in re.findall(r'"([^"]*)"', rows)[0].split(",")]
    last = [float(v) for v in re.findall(r'"([^"]*)"', rows)[-1].split(",")]
    assert restore[("X", "A_N", "1")].tables["cell_rise"][0, 0] == first[0]
    assert restore[("X", "A_N", "1")].tables["cell_rise"][4, 4] == last[-1]


@pytest.mark.parametrize("path", [TYPICAL, SLOW])
def test_committed_delays_rise_with_load(path):
    for name in ("dapper_restore_1", "dapper_xor2_1"):
        for key, arc in liberty.read_arcs(path, name).items():
            for kind in ("cell_rise", "cell_fall"):
                liberty.check_rising(arc.tables[kind], f"{path.name} {name} {key} {kind}")


def test_restore_slower_at_slow_corner():
    typical = liberty.read_arcs(TYPICAL, "dapper_restore_1")
    slow = liberty.read_arcs(SLOW, "dapper_restore_1")

    for key, arc in typical.items():
        for kind, table in arc.tables.items():
            assert (slow[key].tables[kind] > table).all(), (key, kind)


# ------------------------------------------------------------------------------
# Reading one cell
# ------------------------------------------------------------------------------

SMALL = """\
library (small) {
  slew_lower_threshold_pct_rise : 20;
  lu_table_template (delay_two) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.002, 0.004");
  }
  cell ("small_1") {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_two) {
          values ( \\
            "1, 2, 4", \\
            "3, 4, 6" );
        }
        cell_fall ("own") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    return path


def test_read_cell_takes_indices_from_template(small):
    cell = liberty.read_cell(small, "small_1")
    group = cell.pin("Y").each("timing")[0]
    rise = cell.table(group.each("cell_rise")[0])

    assert rise.index_1 == [0.1, 0.2]
    assert rise.index_2 == [0.001, 0.002, 0.004]
    assert rise.at(0.15, 0.003) == pytest.approx(4.0)
    assert cell.library["slew_lower_threshold_pct_rise"] == "20"


def test_read_cell_takes_a_table_s_own_indices(small):
    cell = liberty.read_cell(small, "small_1")
    fall = cell.table(cell.pin("Y").each("timing")[0].each("cell_fall")[0])

    assert fall.at(0.2, 0.002) == pytest.approx(2.5)


def test_read_cell_missing_cell_fails(small):
    with pytest.raises(ValueError, match="no cell small_2"):
        liberty.read_cell(small, "small_2")


def test_read_cell_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="file not found"):
        liberty.read_cell(tmp_path / "none.lib", "small_1")


def test_read_cell_unbalanced_fails(small):
    small.write_text(SMALL.replace("      }\n    }\n  }\n}\n", "      }\n"))

    with pytest.raises(ValueError, match="unbalanced braces"):
        liberty.read_cell(small, "small_1")


def test_table_with_values_off_its_grid_fails(small):
    small.write_text(SMALL.replace('"3, 4, 6"', '"3, 4"'))
    cell = liberty.read_cell(small, "small_1")

    with pytest.raises(ValueError, match=r"rows of \[3, 2\] values for a 2 by 3 grid"):
        cell.table(cell.pin("Y").each("timing")[0].each("cell_rise")[0])


def test_missing_pin_fails(small):
    with pytest.raises(ValueError, match="small_1 has no pin Z"):
        liberty.read_cell(small, "small_1").pin("Z")


# ------------------------------------------------------------------------------
# Verilog model from Liberty arcs
# ------------------------------------------------------------------------------

def specify_lines(text):
    block = text.split("    specify\n")[1].split("    endspecify")[0]
    return [line.strip() for line in block.splitlines() if line.strip()]


def middle(arc, kind):
    return f"{arc.tables[kind][2, 2]:.4f}"


def test_restore_model_has_no_conditions_and_right_senses():
    cell = load_cell("dapper_restore_1")
    arcs = liberty.read_arcs(TYPICAL, "dapper_restore_1")

    text = verilog.model(cell, arcs, TYPICAL.name)

    # middle entries
    x, x_n = arcs[("X", "A_N", "1")], arcs[("X_N", "A", "1")]
    assert specify_lines(text) == [
        f"(A_N -=> X) = ({middle(x, 'cell_rise')}, {middle(x, 'cell_fall')});",
        f"(A -=> X_N) = ({middle(x_n, 'cell_rise')}, {middle(x_n, 'cell_fall')});"]
    assert "assign X = ~A_N;" in text
    assert "assign X_N = ~A;" in text


def test_xor_model_conditions_every_arc():
    cell = load_cell("dapper_xor2_1")
    arcs = liberty.read_arcs(TYPICAL, "dapper_xor2_1")

    lines = specify_lines(verilog.model(cell, arcs, TYPICAL.name))

    assert len(lines) == 12
    assert all(line.startswith("if (") for line in lines)
    assert any(line.startswith("if (B == 1'b0) (A +=> X) = ") for line in lines)
    assert any(line.startswith("if (B == 1'b1) (A_N +=> X) = ") for line in lines)
    assert any(line.startswith("if (A == 1'b1) (B_N +=> X) = ") for line in lines)


@pytest.mark.parametrize("name", ["dapper_restore_1", "dapper_xor2_1", "dapper_carry_pass_1"])
def test_committed_verilog_matches_model(name):
    cell = load_cell(name)

    text = verilog.model(cell, liberty.read_arcs(TYPICAL, name), TYPICAL.name)

    assert text == (REPOSITORY / "verilog" / f"{name}.v").read_text()


@pytest.mark.parametrize("sense, mark", [("positive_unate", "+"), ("negative_unate", "-")])
def test_model_sense_follows_liberty(sense, mark):
    cell = load_cell("dapper_restore_1")
    arcs = liberty.read_arcs(TYPICAL, "dapper_restore_1")
    arcs[("X", "A_N", "1")] = replace(arcs[("X", "A_N", "1")], sense=sense)

    lines = specify_lines(verilog.model(cell, arcs, TYPICAL.name))

    assert lines[0].startswith(f"(A_N {mark}=> X)")


def test_model_refuses_arc_without_fall_table():
    cell = load_cell("dapper_restore_1")
    arcs = liberty.read_arcs(TYPICAL, "dapper_restore_1")
    arc = arcs[("X", "A_N", "1")]
    arcs[("X", "A_N", "1")] = replace(arc, tables={kind: table for kind, table in arc.tables.items()
                                                   if kind != "cell_fall"})

    with pytest.raises(ValueError, match="dapper_restore_1: the arc from A_N to X when 1 has no cell_fall table"):
        verilog.model(cell, arcs, TYPICAL.name)


def test_model_refuses_arc_without_sense():
    cell = load_cell("dapper_restore_1")
    arcs = liberty.read_arcs(TYPICAL, "dapper_restore_1")
    arcs[("X", "A_N", "1")] = replace(arcs[("X", "A_N", "1")], sense="")

    with pytest.raises(ValueError, match="has timing_sense ''"):
        verilog.model(cell, arcs, TYPICAL.name)


def test_main_stops_on_library_without_cell_fall(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    text = TYPICAL.read_text()
    start = text.index("cell (dapper_restore_1)")
    fall = text.index("        cell_fall (", start)
    close = text.index("        }\n", fall) + len("        }\n")
    library = tmp_path / "no_fall.lib"
    library.write_text(text[:fall] + text[close:])

    status = verilog.main(["--lib", str(library), "--cells", "dapper_restore_1", "--out", str(tmp_path / "out")])

    assert status == 1
    assert "dapper_restore_1: the arc from A_N to X when 1 has no cell_fall table" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Cells without outputs
# ------------------------------------------------------------------------------

@pytest.fixture
def keeper_job(corner, tmp_path):
    return characterise.make_job(load_cell("dapper_keeper_1"), corner, REPOSITORY / "build" / "extracted", tmp_path)


def keeper_results(job, rising_charge, falling_charge):
    return {case: {"outputs": {}, "charges": {"A": rising_charge if case.edge else -falling_charge,
                                              "A_N": -falling_charge if case.edge else rising_charge},
                   "energy": 1e-15, "window": 4e-9} for case in job.cases}


def test_keeper_runs_only_the_sharpest_edges(keeper_job):
    assert [(case.related, case.edge, case.slew, case.load) for case in keeper_job.cases] == [
        ("A", 1, 0, 0), ("A", 0, 0, 0)]
    assert keeper_job.leakages == [{"A": 0}, {"A": 1}]


@pytest.mark.parametrize("rising_charge, falling_charge", [(3.6e-15, 1.8e-15), (1.8e-15, 3.6e-15)])
def test_keeper_pins_are_inputs_with_largest_charge(keeper_job, corner, monkeypatch, rising_charge, falling_charge):
    monkeypatch.chdir(REPOSITORY)

    view = liberty.CellView.build(keeper_job, keeper_results(keeper_job, rising_charge, falling_charge), LEAKAGES)
    text = liberty.write(corner, [view])

    # 3.6e-15 C over 1.8 V
    assert view.inputs == pytest.approx({"A": 0.002, "A_N": 0.002}, rel=1e-9)
    assert view.arcs == [] and view.energies == []
    assert text.count("direction : input;") == 2
    assert "direction : inout;" not in text and "timing ()" not in text


def test_keeper_without_a_run_has_no_capacitance(keeper_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)

    with pytest.raises(ValueError, match="no run moves A"):
        liberty.CellView.build(keeper_job, {}, LEAKAGES)


@pytest.mark.parametrize("name, ports", [
    ("dapper_keeper_1", ["    input  A;", "    input  A_N;"]),
    ("dapper_tap_1", []),
])
def test_model_of_a_cell_without_outputs(name, ports):
    cell = netlist.load(REPOSITORY / "cells" / f"{name}.cdl", REPOSITORY / "cells" / f"{name}.toml", empty=True)

    text = verilog.model(cell, {}, f"{name}.cdl")

    assert [line for line in text.splitlines() if line.startswith(("    inout  A", "    input  A"))] == ports
    assert "specify" not in text and "assign" not in text
    assert text == (REPOSITORY / "verilog" / f"{name}.v").read_text()


# ------------------------------------------------------------------------------
# A cell with no signal pin
# ------------------------------------------------------------------------------

def tap_cell():
    return netlist.load(REPOSITORY / "cells" / "dapper_tap_1.cdl", REPOSITORY / "cells" / "dapper_tap_1.toml",
                        empty=True)


def test_tap_has_its_area_and_supply_pins_alone(corner, restore_job, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    restore = liberty.CellView.build(restore_job, synthetic_results(restore_job, 9e-15, 9e-15), LEAKAGES)

    text = liberty.write(corner, [liberty.CellView.supplies_only(tap_cell()), restore])

    tap = text[text.index("cell (dapper_tap_1)"):text.index("cell (dapper_restore_1)")]
    assert "area : 2.5024;" in tap
    assert re.findall(r"pg_pin \((\w+)\)", tap) == ["VPWR", "VGND", "VPB", "VNB"]
    assert "pin (" not in tap.replace("pg_pin (", "") and "leakage" not in tap
    assert text.count("lu_table_template") == 1 and "default_cell_leakage_power : 0;" in text
    assert text.count("{") == text.count("}")


def test_tap_alone_writes_no_table_template(corner):
    text = liberty.write(corner, [liberty.CellView.supplies_only(tap_cell())])

    assert "lu_table_template" not in text and "power_lut_template" not in text


def test_cell_with_signal_pins_is_refused_a_bare_view():
    with pytest.raises(ValueError, match="has signal pins"):
        liberty.CellView.supplies_only(load_cell("dapper_keeper_1"))


def test_bare_view_without_its_abstract_fails(tmp_path):
    cell = tap_cell()
    cell.path = str(tmp_path / "cells" / "dapper_tap_1.toml")

    with pytest.raises(ValueError, match="dapper_tap_1.lef: file not found"):
        liberty.CellView.supplies_only(cell)


@pytest.mark.parametrize("path", [TYPICAL, SLOW])
def test_committed_tap_is_in_each_corner(path):
    cell = liberty.read_cell(path, "dapper_tap_1")

    assert cell.group.number("area") == pytest.approx(0.92 * 2.72, abs=1e-4)
    assert [group.kind for group in cell.group.groups] == ["pg_pin"] * 4


def test_characteriser_refuses_signal_pins_without_devices(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "dapper_empty_1.cdl").write_text(".SUBCKT dapper_empty_1 A X VGND VNB VPB VPWR\n.ENDS\n")
    (tmp_path / "cells" / "dapper_empty_1.toml").write_text(
        '[cell]\nname = "dapper_empty_1"\n[pins]\nA = { direction = "input" }\n'
        'X = { direction = "output", function = "A" }\n')

    code = characterise.main(["--limits", str(REPOSITORY / "signoff" / "dapper.limits.toml"),
                              "--cells", "dapper_empty_1", "--out", str(tmp_path / "lib")])

    assert code == 1
    assert "dapper_empty_1 has signal pins and no devices" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()
