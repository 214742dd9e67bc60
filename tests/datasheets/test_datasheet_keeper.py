# ==============================================================================
# test_datasheet_keeper.py  Keeper page against the margin and sizing records
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, keeper
from dapper.datasheets.sources import RUNS, drawn_sizes

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
LONGER = "confirm tt_025C_1v80 0.64 0.42 0.64 0.42 0.42 0.3 1 "


# ------------------------------------------------------------------------------
# Margin records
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
def test_margin_takes_the_least_sample_in_either_order(tmp_path, corners, samples):
    lines = keeper.margin_section(corners, LIMITS, margin_records(tmp_path / "runs", samples))
    rows = margin_table(lines)

    assert rows[1].split("\n     - ")[1:4] == ["49", "31", "24"]
    assert rows[2].split("\n     - ")[1:4] == ["25", "14", "17"]
    assert "at least 2" in rows[1] and "at least 1.5" in rows[1]


def test_margin_without_samples_fails(tmp_path, corners):
    with pytest.raises(DatasheetError, match="no record of a mismatch sample"):
        keeper.margin_section(corners, LIMITS, margin_records(tmp_path / "runs", []))


def test_margin_without_a_corner_fails(tmp_path, corners):
    folder = margin_records(tmp_path / "runs", [(41, 22)])
    (folder / "margin_ss_100C_1v60.txt").unlink()
    with pytest.raises(DatasheetError, match="file not found"):
        keeper.margin_section(corners, LIMITS, folder)


# ------------------------------------------------------------------------------
# Sizing record
# ------------------------------------------------------------------------------

def test_sizing_accepts_the_records_as_they_stand(monkeypatch, corners):
    monkeypatch.chdir(REPOSITORY)

    lines = keeper.sizing_section(corners, RUNS, drawn_sizes("dapper_keeper_1"))
    assert any("0.42/0.15, drawn" in line for line in lines)


def test_sizing_refuses_a_cheaper_keeper_than_the_drawn(monkeypatch, corners, edited_runs, set_energy):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("sizing.txt", set_energy(LONGER, 100.0, 9, 10))

    with pytest.raises(DatasheetError, match="is not the least energy"):
        keeper.sizing_section(corners, runs, drawn_sizes("dapper_keeper_1"))


def test_sizing_passes_over_a_cheaper_keeper_without_margin(monkeypatch, corners, edited_runs, set_energy):
    monkeypatch.chdir(REPOSITORY)
    cheaper = set_energy(LONGER, 100.0, 9, 10)

    def edit(line):
        line = cheaper(line)
        if line.startswith("grid ss_100C_1v60 0.64 0.42 0.64 0.42 0.42 0.3 "):
            words = line.split()
            words[-1] = "0.0201"
            line = " ".join(words)
        return line
    runs = edited_runs("sizing.txt", edit)

    lines = keeper.sizing_section(corners, runs, drawn_sizes("dapper_keeper_1"))
    assert any(line.strip() == "- 1" for line in lines)


def test_sizing_without_a_step_of_a_ladder_fails(monkeypatch, corners, edited_runs):
    monkeypatch.chdir(REPOSITORY)
    runs = edited_runs("sizing.txt", lambda line: "" if line.startswith(
        "grid ss_100C_1v60 0.64 0.42 0.64 0.42 0.55 0.15 64 ") else line)

    with pytest.raises(DatasheetError, match="has no step 64|no grid row"):
        keeper.sizing_section(corners, runs, drawn_sizes("dapper_keeper_1"))
