# ==============================================================================
# test_datasheet_cells.py  Converter, keeper and tap datasheet figures
# ==============================================================================

import os
from pathlib import Path

import pytest

from dapper.datasheets import datasheet
from dapper.datasheets.datasheet import DatasheetError
from dapper.simulation.ngspice import Corner
from dapper.studies import sizing
from dapper.studies.sizing import Result, Variant

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
CORNERS = [Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib"),
           Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")]
KIT_MAG = Path(os.environ.get("PDK_ROOT", "/nokit"),
               datasheet.KIT_MAG.format(cell="sky130_fd_sc_hd__tapvpwrvgnd_1"))
DRAWN = Variant(0.64, 0.42, 0.64, 0.42)
OTHER = Variant(0.42, 0.42, 0.64, 0.42)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def result(variant, corner, energy, settle=0.3, low=0.0, run="grid"):
    found = Result(variant, corner, 5.0, run)
    found.energy = {"dc": 2 * energy, "dp": 0.0, "dk": 0.0, "dx": 0.0, "cin": 0.0, "a": 0.0, "b": 0.0}
    found.delay = {"p_v0_e0": 0.2}
    found.settle = {"p_v0_e0": settle}
    found.fall = {"pn_v0_e0": low}
    return found


def write_report(tmp_path, results):
    path = tmp_path / "sizing.txt"
    path.write_text(sizing.report("test", results))
    return path


def grid_of(drawn_energy, other_energy, other_settle=0.3):
    results = []
    for corner in CORNERS:
        results += [result(DRAWN, corner.name, drawn_energy), result(OTHER, corner.name, other_energy,
                                                                     other_settle)]
    results += [result(DRAWN, "tt_025C_1v80", drawn_energy, run="confirm"),
                result(OTHER, "tt_025C_1v80", other_energy, run="confirm")]
    return results


@pytest.mark.parametrize("drawn, other, least", [(10.0, 11.0, DRAWN), (11.0, 10.0, OTHER)])
def test_least_converter_in_either_order(tmp_path, drawn, other, least):
    rows = datasheet.sizing_rows(write_report(tmp_path, grid_of(drawn, other)))

    assert datasheet.least_converter(rows, CORNERS, (0.42, 0.15)) == least


def test_least_converter_passes_over_a_point_that_settles_late(tmp_path):
    rows = datasheet.sizing_rows(write_report(tmp_path, grid_of(11.0, 10.0, other_settle=5.001)))

    assert datasheet.least_converter(rows, CORNERS, (0.42, 0.15)) == DRAWN


def test_least_converter_takes_only_the_confirmation_run(tmp_path):
    results = [row for row in grid_of(10.0, 11.0) if row.run == "grid"]
    rows = datasheet.sizing_rows(write_report(tmp_path, results))

    with pytest.raises(DatasheetError, match="no confirmed converter point"):
        datasheet.least_converter(rows, CORNERS, (0.42, 0.15))


def test_sizing_rows_garbled_fails(tmp_path):
    path = write_report(tmp_path, grid_of(10.0, 11.0))
    path.write_text(path.read_text().replace("0.64 0.42 0.64", "0.64 x 0.64", 1))
    with pytest.raises(DatasheetError, match="could not convert|cannot read"):
        datasheet.sizing_rows(path)


def test_sizing_rows_without_rows_fails(tmp_path):
    path = write_report(tmp_path, [])
    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.sizing_rows(path)


def test_pick_missing_row_fails(tmp_path):
    rows = datasheet.sizing_rows(write_report(tmp_path, grid_of(10.0, 11.0)))
    with pytest.raises(DatasheetError, match="no confirm row"):
        datasheet.pick(rows, "ss_100C_1v60", DRAWN, "sizing.txt", "confirm")


def ladder(first_failing):
    return [result(Variant(*DRAWN.converter, ratio=ratio), "tt_025C_1v80", 10.0,
                   low=0.0201 if ratio >= first_failing else 0.0199) for ratio in sizing.LADDER]


def test_ladder_margin_reads_the_first_failing_ratio(tmp_path):
    rows = datasheet.sizing_rows(write_report(tmp_path, ladder(48)))

    assert datasheet.ladder_margin(rows, "tt_025C_1v80", DRAWN.converter, (0.42, 0.15), "sizing.txt") == 48


def test_ladder_margin_with_a_missing_ratio_fails(tmp_path):
    rows = datasheet.sizing_rows(write_report(tmp_path, ladder(48)[:-1]))
    with pytest.raises(DatasheetError, match="no grid row"):
        datasheet.ladder_margin(rows, "tt_025C_1v80", DRAWN.converter, (0.42, 0.15), "sizing.txt")


# ------------------------------------------------------------------------------
# Keeper margin records
# ------------------------------------------------------------------------------

def margin_records(folder, samples, tt=49, ss=31):
    folder.mkdir(exist_ok=True)
    for name, (p, carry) in (("tt_025C_1v80", (tt, 25)), ("ss_100C_1v60", (ss, 14))):
        (folder / f"margin_{name}.txt").write_text(f"p_margin              = {p}\ncarry_margin          = {carry}\n")
    for number, (p, carry) in enumerate(samples, 1):
        (folder / f"margin_tt_025C_1v80_sample_{number}.txt").write_text(f"p_margin = {p}\ncarry_margin = {carry}\n")
    return folder


def margin_table(lines):
    text = "\n".join(lines)
    return [row for row in text.split("   * - ")[1:]]


@pytest.mark.parametrize("samples", [[(41, 22), (24, 17)], [(24, 17), (41, 22)]])
def test_keeper_margin_takes_the_least_sample_in_either_order(tmp_path, samples):
    lines = datasheet.keeper_margin(CORNERS, LIMITS, margin_records(tmp_path / "runs", samples))
    rows = margin_table(lines)

    assert rows[1].split("\n     - ")[1:4] == ["49", "31", "24"]
    assert rows[2].split("\n     - ")[1:4] == ["25", "14", "17"]
    assert "at least 2" in rows[1] and "at least 1.5" in rows[1]


def test_keeper_margin_without_samples_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no record of a mismatch sample"):
        datasheet.keeper_margin(CORNERS, LIMITS, margin_records(tmp_path / "runs", []))


def test_keeper_margin_without_a_corner_fails(tmp_path):
    folder = margin_records(tmp_path / "runs", [(41, 22)])
    (folder / "margin_ss_100C_1v60.txt").unlink()
    with pytest.raises(DatasheetError, match="file not found"):
        datasheet.keeper_margin(CORNERS, LIMITS, folder)


def test_limit_of_a_missing_row_fails():
    with pytest.raises(DatasheetError, match="no single spec row nothing"):
        datasheet.limit(LIMITS, "nothing", "min")


# ------------------------------------------------------------------------------
# Tap
# ------------------------------------------------------------------------------

LEF = """\
MACRO small_1
  SIZE 0.920 BY 2.720 ;
END small_1
MACRO twice_1
  SIZE 0.460 BY 2.720 ;
  SIZE 0.920 BY 2.720 ;
END twice_1
"""


def test_lef_size_of_a_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)

    assert datasheet.lef_size(path, "small_1") == (0.92, 2.72)


def test_lef_size_missing_macro_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    with pytest.raises(DatasheetError, match="no macro small_2"):
        datasheet.lef_size(path, "small_2")


def test_lef_size_with_two_sizes_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    with pytest.raises(DatasheetError, match="2 SIZE lines"):
        datasheet.lef_size(path, "twice_1")


def test_tap_contacts_of_the_drawn_tap_and_the_kit_tap():
    assert datasheet.tap_contacts(REPOSITORY / "mag" / "dapper_tap_1.mag") == (4, 2)
    assert datasheet.tap_contacts(KIT_MAG) == (2, 1)


def test_tap_contacts_refuse_an_area_of_several_cuts(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< nsubdiffcont >>\nrect 29 354 63 388\nrect 29 422 97 456\n<< end >>\n")
    with pytest.raises(DatasheetError, match="68 by 34 units is not one cut"):
        datasheet.tap_contacts(path)


def test_tap_contacts_garbled_rect_fails(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< psubdiffcont >>\nrect 29 88 x 122\n<< end >>\n")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.tap_contacts(path)


def test_tap_contacts_count_only_contact_layers(tmp_path):
    path = tmp_path / "tap.mag"
    path.write_text("magic\n<< psubdiff >>\nrect 29 64 155 88\n<< psubdiffcont >>\nrect 29 88 63 122\n"
                    "<< nsubdiffcont >>\nrect 29 354 63 388\nrect 121 354 155 388\n<< locali >>\nrect 0 0 34 34\n")

    assert datasheet.tap_contacts(path) == (2, 1)


# ------------------------------------------------------------------------------
# The drawn sizes against the records
# ------------------------------------------------------------------------------

def edited_runs(tmp_path, edit):
    folder = tmp_path / "runs"
    folder.mkdir()
    for path in (REPOSITORY / datasheet.RUNS).glob("*.txt"):
        (folder / path.name).write_text(path.read_text())
    path = folder / "sizing.txt"
    path.write_text("\n".join(edit(line) for line in path.read_text().splitlines()) + "\n")
    return folder


def set_energy(prefix, energy):
    def edit(line):
        if not line.startswith(prefix):
            return line
        words = line.split()
        words[9] = f"{energy:.3f}"
        return " ".join(words)
    return edit


def test_converter_sizing_refuses_a_cheaper_point_than_the_drawn(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs(tmp_path, set_energy("confirm tt_025C_1v80 0.64 0.42 0.42 0.42 0.42 0.15 1 ", 100.0))

    with pytest.raises(DatasheetError, match="least energy that settles is at 0.64/0.42/0.42/0.42"):
        datasheet.converter_sizing("dapper_to_dual_1", CORNERS, runs)


def test_converter_sizing_accepts_the_records_as_they_stand(monkeypatch):
    monkeypatch.chdir(REPOSITORY)

    lines = datasheet.converter_sizing("dapper_to_dual_1", CORNERS, datasheet.RUNS)
    assert any("0.64, 0.42, 0.64, 0.42, drawn" in line for line in lines)


def test_keeper_sizing_refuses_a_cheaper_keeper_than_the_drawn(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs(tmp_path, set_energy("confirm tt_025C_1v80 0.64 0.42 0.64 0.42 0.42 0.3 1 ", 100.0))

    with pytest.raises(DatasheetError, match="is not the least energy"):
        datasheet.keeper_sizing(CORNERS, runs, datasheet.drawn_sizes("dapper_keeper_1"))


def test_keeper_sizing_passes_over_a_cheaper_keeper_without_margin(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    cheaper = set_energy("confirm tt_025C_1v80 0.64 0.42 0.64 0.42 0.42 0.3 1 ", 100.0)

    def edit(line):
        line = cheaper(line)
        if line.startswith("grid ss_100C_1v60 0.64 0.42 0.64 0.42 0.42 0.3 "):
            words = line.split()
            words[-1] = "0.0201"
            line = " ".join(words)
        return line
    runs = edited_runs(tmp_path, edit)

    lines = datasheet.keeper_sizing(CORNERS, runs, datasheet.drawn_sizes("dapper_keeper_1"))
    assert any(line.strip() == "- 1" for line in lines)
