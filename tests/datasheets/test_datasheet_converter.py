# ==============================================================================
# test_datasheet_converter.py  Converter page against the sizing record
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, converter
from dapper.datasheets.sources import RUNS

REPOSITORY = Path(__file__).resolve().parents[2]
CHEAPER = "confirm tt_025C_1v80 0.64 0.42 0.42 0.42 0.42 0.15 1 "
DRAWN = "confirm tt_025C_1v80 0.64 0.42 0.64 0.42 0.42 0.15 1 "


def test_sizing_accepts_the_records_as_they_stand(monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)

    lines = converter.sizing_section("dapper_to_dual_1", corners, RUNS)
    assert any("0.64, 0.42, 0.64, 0.42, drawn" in line for line in lines)


def test_sizing_refuses_a_cheaper_point_than_the_drawn(monkeypatch, corners, edited_runs, set_energy):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("sizing.txt", set_energy(CHEAPER, 100.0, 9, 10))

    with pytest.raises(DatasheetError, match="least energy that settles is at 0.64/0.42/0.42/0.42"):
        converter.sizing_section("dapper_to_dual_1", corners, runs)


@pytest.mark.parametrize("energy, fails", [(106.695, False), (106.693, True)])
def test_sizing_between_the_drawn_point_and_one_just_cheaper(monkeypatch, corners, edited_runs, set_energy, energy,
                                                             fails):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("sizing.txt", set_energy(CHEAPER, energy, 9, 10))

    if fails:
        with pytest.raises(DatasheetError, match="least energy that settles is at 0.64/0.42/0.42/0.42"):
            converter.sizing_section("dapper_to_dual_1", corners, runs)
    else:
        assert converter.sizing_section("dapper_to_dual_1", corners, runs)


def test_sizing_of_a_record_whose_row_does_not_sum_fails(monkeypatch, corners, edited_runs):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("sizing.txt", lambda line: line.replace(DRAWN + "106.694 ", DRAWN + "100.000 "))

    with pytest.raises(DatasheetError, match="not the sum of its parts"):
        converter.sizing_section("dapper_to_dual_1", corners, runs)


def test_sizing_without_the_record_fails(monkeypatch, corners, tmp_path):
    monkeypatch.chdir(REPOSITORY)
    with pytest.raises(DatasheetError, match="file not found"):
        converter.sizing_section("dapper_to_dual_1", corners, tmp_path)
