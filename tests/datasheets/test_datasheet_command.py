# ==============================================================================
# test_datasheet_command.py  Pages written by python -m dapper.datasheets
# ==============================================================================

from dataclasses import replace
from pathlib import Path

import pytest

import dapper.datasheets.__main__ as command
from dapper.datasheets import DatasheetError, cells

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
SHEETS = REPOSITORY / "doc" / "datasheets"
PAGES = sorted(command.SHEETS)


def test_every_committed_page_has_a_sheet_and_a_writer():
    assert PAGES == sorted(path.stem for path in SHEETS.glob("*.rst"))
    assert all(type(sheet) in command.WRITERS for sheet in command.SHEETS.values())


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no datasheet is described for dapper_nothing_1"):
        command.write(["dapper_nothing_1"], LIMITS, tmp_path)


def test_main_with_a_wrong_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    assert command.main(["--cells", "dapper_restore_1", "--out", str(tmp_path)]) == 1
    assert "/nokit/" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_kit_cell_missing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setitem(command.SHEETS, "dapper_restore_1",
                        replace(command.SHEETS["dapper_restore_1"], kit="sky130_fd_sc_hd__nothing_1"))

    with pytest.raises(ValueError, match="no cell sky130_fd_sc_hd__nothing_1"):
        command.write(["dapper_restore_1"], LIMITS, tmp_path)


@pytest.mark.parametrize("name", PAGES)
def test_committed_pages_are_rebuilt(tmp_path, monkeypatch, name):
    monkeypatch.chdir(REPOSITORY)

    command.write([name], LIMITS, tmp_path)

    assert (tmp_path / f"{name}.rst").read_text() == (SHEETS / f"{name}.rst").read_text(), name
    assert (SHEETS / f"{name}.png").stat().st_size < 100_000


@pytest.mark.parametrize("name", PAGES)
def test_pass_pages_say_they_include_the_keeper(name):
    sheet = command.SHEETS[name]
    text = " ".join((SHEETS / f"{name}.rst").read_text().split())
    kept = isinstance(sheet, cells.Sheet) and sheet.kept
    assert ("include the dapper_keeper_1 that every pass output carries in the slice" in text) == kept
