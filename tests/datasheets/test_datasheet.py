# ==============================================================================
# test_datasheet.py  Datasheet figures, the Liberty reader and rebuilt pages
# ==============================================================================

import os
from dataclasses import replace
from pathlib import Path

import pytest

from dapper.datasheets import datasheet
from dapper.datasheets.datasheet import Arc, DatasheetError
from dapper.views import liberty

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
SHEETS = REPOSITORY / "doc" / "datasheets"
KIT_TYPICAL = Path(os.environ.get("PDK_ROOT", "/nokit"), datasheet.KIT_LIBRARY.format(corner="tt_025C_1v80"))


@pytest.fixture(scope="module")
def carry():
    return liberty.read_cell(TYPICAL, "dapper_carry_pass_1")


@pytest.fixture(scope="module")
def kit_xor():
    return liberty.read_cell(KIT_TYPICAL, "sky130_fd_sc_hd__xor2_1")


# ------------------------------------------------------------------------------
# Reader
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
# Figures
# ------------------------------------------------------------------------------

def test_energy_sums_both_outputs_rise_and_fall(carry):
    arc = Arc("CO", "CI", "!G&P", "positive_unate")
    slew, load = 1, 1
    assert carry.templates["energy_table_1"]["index_1"][0].split(", ")[slew] == str(datasheet.SLEW_NS)
    assert carry.templates["energy_table_1"]["index_2"][0].split(", ")[load] == str(datasheet.LOADS_PF[0])

    by_hand = 0.0
    for pin in ("CO", "CO_N"):
        for group in carry.pin(pin).each("internal_power"):
            if group.attributes["related_pin"] == "CI" and group.attributes["when"] == "!G&P":
                by_hand += sum(carry.table(group.each(kind)[0]).values[slew, load]
                               for kind in ("rise_power", "fall_power"))

    assert datasheet.energy(carry, arc, ["CO", "CO_N"], datasheet.LOADS_PF[0]) == pytest.approx(by_hand)


def test_energy_with_a_missing_table_fails(carry):
    with pytest.raises(DatasheetError, match="has 0 energy tables from CI when G&!P"):
        datasheet.energy(carry, Arc("CO", "CI", "G&!P", "positive_unate"), ["CO", "CO_N"], 0.002)


def test_timing_picks_the_unate_group_of_the_kit(kit_xor):
    positive = datasheet.timing(kit_xor, Arc("X", "A", None, "positive_unate"))
    negative = datasheet.timing(kit_xor, Arc("X", "A", None, "negative_unate"))

    assert positive is not negative


def test_timing_that_matches_nothing_fails(kit_xor):
    with pytest.raises(DatasheetError, match="has 0 timing groups for X from A when None"):
        datasheet.timing(kit_xor, Arc("X", "A", None, "non_unate"))


@pytest.mark.parametrize("slew, fails", [(0.6, False), (0.6 * (1 + 1e-6), True)])
def test_figures_at_the_edge_of_the_grid(carry, monkeypatch, slew, fails):
    monkeypatch.setattr(datasheet, "SLEW_NS", slew)
    arc = Arc("CO", "CI", "!G&P", "positive_unate")

    if fails:
        with pytest.raises(ValueError, match="outside the table's grid"):
            datasheet.figures(carry, arc, ["CO", "CO_N"])
    else:
        assert datasheet.figures(carry, arc, ["CO", "CO_N"])[("cell_rise", 0.002)] > 0


def test_conventions_differing_fail(small):
    cell = liberty.read_cell(small, "small_1")

    with pytest.raises(DatasheetError, match="input_threshold_pct_rise is None, not 50"):
        datasheet.check_conventions(cell)


def test_conditions_in_words():
    assert datasheet._condition("!G&P") == "G low and P high"
    assert datasheet._condition("1") == "no side condition"


# ------------------------------------------------------------------------------
# Pages
# ------------------------------------------------------------------------------

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no datasheet is described for dapper_nothing_1"):
        datasheet.write(["dapper_nothing_1"], LIMITS, tmp_path)


def test_main_with_a_wrong_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    assert datasheet.main(["--cells", "dapper_restore_1", "--out", str(tmp_path)]) == 1
    assert "/nokit/" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_kit_cell_missing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setitem(datasheet.SHEETS, "dapper_restore_1",
                        replace(datasheet.SHEETS["dapper_restore_1"], kit="sky130_fd_sc_hd__nothing_1"))

    with pytest.raises(ValueError, match="no cell sky130_fd_sc_hd__nothing_1"):
        datasheet.write(["dapper_restore_1"], LIMITS, tmp_path)


# The keeper's page needs margin records of the keeper itself, and the margin bench of this tree still bisects
# the restore cell's pair.
PAGES = sorted(datasheet.SHEETS)


@pytest.mark.parametrize("name", PAGES)
def test_committed_pages_are_rebuilt(tmp_path, monkeypatch, name):
    monkeypatch.chdir(REPOSITORY)

    datasheet.write([name], LIMITS, tmp_path)

    assert (tmp_path / f"{name}.rst").read_text() == (SHEETS / f"{name}.rst").read_text(), name
    assert (SHEETS / f"{name}.png").stat().st_size < 100_000


@pytest.mark.parametrize("name", PAGES)
def test_pass_pages_say_they_include_the_keeper(name):
    sheet = datasheet.SHEETS[name]
    text = " ".join((SHEETS / f"{name}.rst").read_text().split())
    kept = isinstance(sheet, datasheet.Sheet) and sheet.kept
    assert ("include the dapper_keeper_1 that every pass output carries in the slice" in text) == kept
