# ==============================================================================
# test_datasheet_buffer.py  Carry buffer datasheet figures
# ==============================================================================

import pytest

from dapper.datasheets import datasheet
from dapper.datasheets.datasheet import DatasheetError
from dapper.simulation.ngspice import Corner
from dapper.studies import buffer_sizing
from dapper.studies.buffer_sizing import Result, Variant

CORNERS = [Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib"),
           Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")]
SMALL = Variant(0.42, 0.42)
LARGE = Variant(0.84, 0.42)


def result(variant, corner, stages, energy, settle=1.0, run="grid"):
    window = 5.0 if corner.startswith("tt") else 10.0
    found = Result(variant, corner, stages, window, run)
    found.energy = {"da": 0.0, "dk1": 0.0, "db": energy, "dk2": 0.0, "de": 0.0}
    found.delay = {"s_v0_e0": 0.2}
    found.settle = {"s_v0_e0": settle}
    return found


def everywhere(variant, energy, late=None):
    found = [result(variant, corner.name, stages, energy, 99.0 if (corner.name, stages) == late else 1.0)
             for corner in CORNERS for stages in buffer_sizing.STAGES]
    return found + [result(variant, CORNERS[0].name, stages, energy, run="confirm") for stages in buffer_sizing.STAGES]


def written(tmp_path, rows):
    path = tmp_path / "buffer_sizing.txt"
    path.write_text(buffer_sizing.report("test", rows))
    return datasheet.buffer_rows(path), path


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_least_buffer_takes_the_smaller_energy_in_either_order(tmp_path, first, second):
    rows, path = written(tmp_path, everywhere(first, 20.0) + everywhere(second, 19.0))

    assert datasheet.least_buffer(rows, CORNERS, path) == second


@pytest.mark.parametrize("late", [("ss_100C_1v60", 8), ("tt_025C_1v80", 4)])
def test_least_buffer_passes_over_a_late_point(tmp_path, late):
    rows, path = written(tmp_path, everywhere(SMALL, 10.0, late) + everywhere(LARGE, 19.0))

    assert datasheet.least_buffer(rows, CORNERS, path) == LARGE


def test_least_buffer_without_a_slow_row_fails(tmp_path):
    rows, path = written(tmp_path, [row for row in everywhere(SMALL, 10.0) if row.corner != "ss_100C_1v60"])

    with pytest.raises(DatasheetError, match="no grid row for inverters 0.42/0.42 at ss_100C_1v60"):
        datasheet.least_buffer(rows, CORNERS, path)


def test_buffer_rows_of_a_garbled_report_fail(tmp_path):
    path = tmp_path / "buffer_sizing.txt"
    path.write_text(buffer_sizing.report("test", everywhere(SMALL, 10.0)).replace("0.42 0.42", "0.42 x", 1))

    with pytest.raises(DatasheetError, match="could not convert|cannot read"):
        datasheet.buffer_rows(path)


def test_buffer_rows_of_a_missing_report_fail(tmp_path):
    with pytest.raises(DatasheetError, match="file not found"):
        datasheet.buffer_rows(tmp_path / "none.txt")


def test_buffer_rows_of_an_empty_report_fail(tmp_path):
    path = tmp_path / "buffer_sizing.txt"
    path.write_text(buffer_sizing.report("test", []))

    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.buffer_rows(path)
