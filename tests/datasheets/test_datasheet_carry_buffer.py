# ==============================================================================
# test_datasheet_carry_buffer.py  Carry buffer page against its sizing records
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, carry_buffer
from dapper.datasheets.sources import RUNS
from dapper.studies import buffer_sizing
from dapper.studies.buffer_sizing import Result, Variant

REPOSITORY = Path(__file__).resolve().parents[2]
NAME = "dapper_carry_buf_1"
SMALL = Variant(0.42, 0.42)


def result(stages):
    found = Result(SMALL, "tt_025C_1v80", stages, 5.0)
    found.energy = {"da": 0.0, "dk1": 0.0, "db": 10.0, "dk2": 0.0, "de": 0.0}
    found.delay = {"s_v0_e0": 0.2}
    found.settle = {"s_v0_e0": 1.0}
    return found


def written(tmp_path, rows):
    path = tmp_path / "buffer_sizing.txt"
    path.write_text(buffer_sizing.report("test", rows))
    return path


def test_buffer_rows_read_back_by_run_corner_length_and_point(tmp_path):
    rows = carry_buffer.buffer_rows(written(tmp_path, [result(4), result(8)]))

    assert set(rows) == {("grid", "tt_025C_1v80", stages, SMALL) for stages in (4, 8)}


def test_buffer_rows_of_a_garbled_report_fail(tmp_path):
    path = written(tmp_path, [result(4)])
    path.write_text(path.read_text().replace("0.42 0.42", "0.42 x", 1))

    with pytest.raises(DatasheetError, match="could not convert|cannot read"):
        carry_buffer.buffer_rows(path)


def test_buffer_rows_of_a_missing_report_fail(tmp_path):
    with pytest.raises(DatasheetError, match="file not found"):
        carry_buffer.buffer_rows(tmp_path / "none.txt")


def test_buffer_rows_of_an_empty_report_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no rows"):
        carry_buffer.buffer_rows(written(tmp_path, []))


def test_sizing_accepts_the_records_as_they_stand(monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)

    lines = carry_buffer.sizing_section(NAME, corners, RUNS)
    assert any("0.84, 0.42, drawn" in line for line in lines)


@pytest.mark.parametrize("energy, fails", [(102.945, False), (102.943, True)])
def test_sizing_between_the_drawn_point_and_one_just_cheaper(monkeypatch, corners, edited_runs, set_energy, energy,
                                                             fails):
    monkeypatch.chdir(REPOSITORY)
    cheaper = set_energy("confirm tt_025C_1v80 4 0.64 0.42 ", energy, 5, 6)
    longer = set_energy("confirm tt_025C_1v80 8 0.64 0.42 ", 200.410, 5, 6)
    runs = edited_runs("buffer_sizing.txt", lambda line: longer(cheaper(line)))

    if fails:
        with pytest.raises(DatasheetError, match="least energy that settles is at inverters 0.64/0.42"):
            carry_buffer.sizing_section(NAME, corners, runs)
    else:
        assert carry_buffer.sizing_section(NAME, corners, runs)


def test_sizing_without_a_confirmation_run_fails(monkeypatch, corners, edited_runs):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("buffer_sizing.txt", lambda line: "" if line.startswith("confirm ") else line)

    with pytest.raises(DatasheetError, match="no confirm run at tt_025C_1v80"):
        carry_buffer.sizing_section(NAME, corners, runs)


def test_sizing_without_the_slow_corner_fails(monkeypatch, corners, edited_runs):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("buffer_sizing.txt", lambda line: "" if line.startswith("grid ss_100C_1v60 ") else line)

    with pytest.raises(DatasheetError, match="no variant settles"):
        carry_buffer.sizing_section(NAME, corners, runs)
