# ==============================================================================
# test_datasheet_output_buffer.py  Output buffer page against its sizing records
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, output_buffer
from dapper.studies import single
from dapper.studies.single import Variant

REPOSITORY = Path(__file__).resolve().parents[2]
RUNS = REPOSITORY / "doc" / "datasheets" / "runs"


def test_capacitance_of_no_device_prints_as_zero():
    assert output_buffer.farads(-0.00001) == "0.000 fF"
    assert output_buffer.farads(1.6446) == "1.645 fF"


def test_sizing_accepts_the_records_as_they_stand(monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)

    text = "\n".join(output_buffer.sizing_section(corners, RUNS))

    assert "gate loads 0.56, 0.56, drawn" in text


def test_sizing_refuses_a_drawn_dummy_that_is_not_the_nearest(monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setattr(single, "drawn", lambda root: Variant(0.42, 0.42, "gates", 0.55, 0.55))
    with pytest.raises(DatasheetError, match="not the drawn"):
        output_buffer.sizing_section(corners, RUNS)


def test_sizing_refuses_records_without_a_confirmation_run(tmp_path, monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)
    text = (RUNS / "single.txt").read_text()
    (tmp_path / "single.txt").write_text("\n".join(line for line in text.splitlines()
                                                   if not line.startswith("confirm ")) + "\n")
    (tmp_path / "single_extracted.txt").write_text((RUNS / "single_extracted.txt").read_text())
    with pytest.raises(DatasheetError, match="no confirm rows"):
        output_buffer.sizing_section(corners, tmp_path)
