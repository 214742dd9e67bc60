# ==============================================================================
# test_datasheet_single.py  Output buffer datasheet from its sizing records
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import datasheet
from dapper.datasheets.datasheet import DatasheetError
from dapper.simulation.ngspice import Corner
from dapper.studies import single
from dapper.studies.single import Result, Variant

REPOSITORY = Path(__file__).resolve().parents[2]
RUNS = REPOSITORY / "doc" / "datasheets" / "runs"
CORNERS = [Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib"),
           Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")]
GATES = Variant(0.42, 0.42, "gates", 0.47, 0.47)


def row(variant=GATES, corner="tt_025C_1v80", settle=0.4, window=5.0):
    found = Result(variant, corner, window)
    found.energy = {"cell": 20.0, "keeper": 10.0, "driver": 20.0, "input": 4.0, "held": 0.0, "load": 2.0}
    found.delay = {"rise": 0.1, "fall": 0.05}
    found.slew = {"rise": 0.05, "fall": 0.1}
    found.settle = {"rise": settle, "fall": settle / 2}
    found.cap_a, found.cap_an = 1.1, 1.1
    return found


def test_rows_read_back_by_run_and_corner(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(single.report("test", [row(), row(corner="ss_100C_1v60", window=10.0)]))
    found = datasheet.single_rows(path, CORNERS)

    assert set(found) == {("grid", "tt_025C_1v80"), ("grid", "ss_100C_1v60")}
    assert found[("grid", "tt_025C_1v80")][0].variant == GATES


def test_rows_without_the_record_fail(tmp_path):
    with pytest.raises(DatasheetError, match="file not found"):
        datasheet.single_rows(tmp_path / "single.txt", CORNERS)


def test_rows_at_a_corner_without_a_window_fail(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(single.report("test", [row(corner="nokit_ff")]))
    with pytest.raises(DatasheetError, match="no sign-off corner"):
        datasheet.single_rows(path, CORNERS)


def test_rows_that_settle_past_the_corner_s_window_fail(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(single.report("test", [row(settle=6.0, window=10.0)]))
    with pytest.raises(DatasheetError, match="settled is yes"):
        datasheet.single_rows(path, CORNERS)


def test_garbled_rows_fail(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(single.report("test", [row()]).replace(" gates ", " gaets "))
    with pytest.raises(DatasheetError, match="no dummy form"):
        datasheet.single_rows(path, CORNERS)


def test_empty_record_fails(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(single.report("test", []))
    with pytest.raises(DatasheetError, match="no rows"):
        datasheet.single_rows(path, CORNERS)


def test_capacitance_of_no_device_prints_as_zero():
    assert datasheet._farads(-0.00001) == "0.000 fF"
    assert datasheet._farads(1.6446) == "1.645 fF"


def test_sizing_accepts_the_records_as_they_stand(monkeypatch):
    monkeypatch.chdir(REPOSITORY)

    text = "\n".join(datasheet.single_sizing(single.CELL, CORNERS, RUNS))

    assert "gate loads 0.56, 0.56, drawn" in text


def test_sizing_refuses_a_drawn_dummy_that_is_not_the_nearest(monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setattr(single, "drawn", lambda root: Variant(0.42, 0.42, "gates", 0.55, 0.55))
    with pytest.raises(DatasheetError, match="not the drawn"):
        datasheet.single_sizing(single.CELL, CORNERS, RUNS)


def test_sizing_refuses_records_without_a_confirmation_run(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    text = (RUNS / "single.txt").read_text()
    (tmp_path / "single.txt").write_text("\n".join(line for line in text.splitlines()
                                                   if not line.startswith("confirm ")) + "\n")
    (tmp_path / "single_extracted.txt").write_text((RUNS / "single_extracted.txt").read_text())
    with pytest.raises(DatasheetError, match="no confirm rows"):
        datasheet.single_sizing(single.CELL, CORNERS, tmp_path)
