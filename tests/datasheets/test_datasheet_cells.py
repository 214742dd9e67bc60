# ==============================================================================
# test_datasheet_cells.py  Figures of the cell pages from Liberty
# ==============================================================================

import os
from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, cells
from dapper.datasheets.cells import Arc
from dapper.views import liberty

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
KIT_TYPICAL = Path(os.environ.get("PDK_ROOT", "/nokit"), cells.KIT_LIBRARY.format(corner="tt_025C_1v80"))
BARE = 'library (bare) {\n  slew_lower_threshold_pct_rise : 20;\n  cell ("bare_1") { area : 1; }\n}\n'


@pytest.fixture(scope="module")
def carry():
    return liberty.read_cell(TYPICAL, "dapper_carry_pass_1")


@pytest.fixture(scope="module")
def kit_xor():
    return liberty.read_cell(KIT_TYPICAL, "sky130_fd_sc_hd__xor2_1")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_energy_sums_both_outputs_rise_and_fall(carry):
    arc = Arc("CO", "CI", "!G&P", "positive_unate")
    slew, load = 1, 1
    assert carry.templates["energy_table_1"]["index_1"][0].split(", ")[slew] == str(cells.SLEW_NS)
    assert carry.templates["energy_table_1"]["index_2"][0].split(", ")[load] == str(cells.LOADS_PF[0])

    by_hand = 0.0
    for pin in ("CO", "CO_N"):
        for group in carry.pin(pin).each("internal_power"):
            if group.attributes["related_pin"] == "CI" and group.attributes["when"] == "!G&P":
                by_hand += sum(carry.table(group.each(kind)[0]).values[slew, load]
                               for kind in ("rise_power", "fall_power"))

    assert cells.energy(carry, arc, ["CO", "CO_N"], cells.LOADS_PF[0]) == pytest.approx(by_hand)


def test_energy_with_a_missing_table_fails(carry):
    with pytest.raises(DatasheetError, match="has 0 energy tables from CI when G&!P"):
        cells.energy(carry, Arc("CO", "CI", "G&!P", "positive_unate"), ["CO", "CO_N"], 0.002)


def test_timing_picks_the_unate_group_of_the_kit(kit_xor):
    positive = cells.timing(kit_xor, Arc("X", "A", None, "positive_unate"))
    negative = cells.timing(kit_xor, Arc("X", "A", None, "negative_unate"))

    assert positive is not negative


def test_timing_that_matches_nothing_fails(kit_xor):
    with pytest.raises(DatasheetError, match="has 0 timing groups for X from A when None"):
        cells.timing(kit_xor, Arc("X", "A", None, "non_unate"))


@pytest.mark.parametrize("slew, fails", [(0.6, False), (0.6 * (1 + 1e-6), True)])
def test_figures_at_the_edge_of_the_grid(carry, monkeypatch, slew, fails):
    monkeypatch.setattr(cells, "SLEW_NS", slew)
    arc = Arc("CO", "CI", "!G&P", "positive_unate")

    if fails:
        with pytest.raises(ValueError, match="outside the table's grid"):
            cells.figures(carry, arc, ["CO", "CO_N"])
    else:
        assert cells.figures(carry, arc, ["CO", "CO_N"])[("cell_rise", 0.002)] > 0


def test_conventions_differing_fail(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text(BARE)

    with pytest.raises(DatasheetError, match="input_threshold_pct_rise is None, not 50"):
        cells.check_conventions(liberty.read_cell(path, "bare_1"))


def test_conditions_in_words():
    assert cells.condition("!G&P") == "G low and P high"
    assert cells.condition("1") == "no side condition"
