# ==============================================================================
# test_datasheet_sources.py  Records, schematics, layouts and limits read by pages
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets import DatasheetError, sources
from dapper.studies import buffer_sizing, single, sizing

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
GATES = single.Variant(0.42, 0.42, "gates", 0.47, 0.47)
DRAWN = sizing.Variant(0.64, 0.42, 0.64, 0.42)


def single_row(variant=GATES, corner="tt_025C_1v80", settle=0.4, window=5.0):
    found = single.Result(variant, corner, window)
    found.energy = {"cell": 20.0, "keeper": 10.0, "driver": 20.0, "input": 4.0, "held": 0.0, "load": 2.0}
    found.delay = {"rise": 0.1, "fall": 0.05}
    found.slew = {"rise": 0.05, "fall": 0.1}
    found.settle = {"rise": settle, "fall": settle / 2}
    found.cap_a, found.cap_an = 1.1, 1.1
    return found


def sizing_row(variant, corner, energy=10.0, low=0.0, run="grid"):
    found = sizing.Result(variant, corner, 5.0 if corner.startswith("tt") else 10.0, run)
    found.energy = {"dc": 2 * energy, "dp": 0.0, "dk": 0.0, "dx": 0.0, "cin": 0.0, "a": 0.0, "b": 0.0}
    found.delay = {"p_v0_e0": 0.2}
    found.settle = {"p_v0_e0": 0.3}
    found.fall = {"pn_v0_e0": low}
    return found


def buffer_row(corner):
    found = buffer_sizing.Result(buffer_sizing.Variant(0.42, 0.42), corner, 4, 5.0 if corner.startswith("tt") else 10.0)
    found.energy = {"da": 0.0, "dk1": 0.0, "db": 10.0, "dk2": 0.0, "de": 0.0}
    found.delay = {"s_v0_e0": 0.2}
    found.settle = {"s_v0_e0": 1.0}
    return found


def written(tmp_path, bench, rows):
    path = tmp_path / "record.txt"
    path.write_text(bench.report("test", rows))
    return path


# ------------------------------------------------------------------------------
# Records as the benches' own results
# ------------------------------------------------------------------------------

def test_records_read_back_by_run_and_corner(tmp_path, corners):
    path = written(tmp_path, single, [single_row(), single_row(corner="ss_100C_1v60", window=10.0)])
    found = sources.recorded(path, corners, single)

    assert [(result.run, result.corner) for result in found] == [("grid", "tt_025C_1v80"), ("grid", "ss_100C_1v60")]
    assert found[0].variant == GATES
    assert sources.runs_at(found, "grid", "ss_100C_1v60", path) == found[1:]


@pytest.mark.parametrize("bench, rows", [
    (single, [single_row()]),
    (sizing, [sizing_row(DRAWN, "tt_025C_1v80")]),
    (buffer_sizing, [buffer_row("tt_025C_1v80"), buffer_row("ss_100C_1v60")])])
def test_each_bench_s_record_reads_back(tmp_path, corners, bench, rows):
    found = sources.recorded(written(tmp_path, bench, rows), corners, bench)

    assert [(result.variant, result.corner, result.settled) for result in found] == \
        [(row.variant, row.corner, True) for row in rows]


def test_records_without_the_file_fail(tmp_path, corners):
    with pytest.raises(DatasheetError, match="file not found"):
        sources.recorded(tmp_path / "single.txt", corners, single)


def test_records_at_a_corner_without_a_window_fail(tmp_path, corners):
    path = written(tmp_path, single, [single_row(corner="nokit_ff")])
    with pytest.raises(DatasheetError, match="no sign-off corner"):
        sources.recorded(path, corners, single)


def test_records_that_settle_past_the_corner_s_window_fail(tmp_path, corners):
    path = written(tmp_path, single, [single_row(settle=6.0, window=10.0)])
    with pytest.raises(DatasheetError, match="settled is yes"):
        sources.recorded(path, corners, single)


@pytest.mark.parametrize("bench, rows, old, new", [
    (single, [single_row()], " gates ", " gaets "),
    (sizing, [sizing_row(DRAWN, "tt_025C_1v80")], " 10.000 ", " 10.0x0 "),
    (buffer_sizing, [buffer_row("tt_025C_1v80")], " 10.000 ", " 11.000 ")])
def test_garbled_records_fail(tmp_path, corners, bench, rows, old, new):
    path = written(tmp_path, bench, rows)
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError, match="no dummy form|cannot read|not the sum of its parts"):
        sources.recorded(path, corners, bench)


@pytest.mark.parametrize("bench", [single, sizing, buffer_sizing])
def test_empty_records_fail(tmp_path, corners, bench):
    with pytest.raises(DatasheetError, match="no rows"):
        sources.recorded(written(tmp_path, bench, []), corners, bench)


def test_a_run_that_the_record_lacks_fails(tmp_path, corners):
    path = written(tmp_path, single, [single_row()])
    with pytest.raises(DatasheetError, match="no confirm rows at tt_025C_1v80"):
        sources.runs_at(sources.recorded(path, corners, single), "confirm", "tt_025C_1v80", path)


# ------------------------------------------------------------------------------
# Sizing rows as written
# ------------------------------------------------------------------------------

def ladder(first_failing):
    return [sizing_row(sizing.Variant(*DRAWN.converter, ratio=ratio), "tt_025C_1v80",
                       low=0.0201 if ratio >= first_failing else 0.0199) for ratio in sizing.LADDER]


def test_sizing_rows_garbled_fails(tmp_path):
    path = written(tmp_path, sizing, [sizing_row(DRAWN, "tt_025C_1v80")])
    path.write_text(path.read_text().replace("0.64 0.42 0.64", "0.64 x 0.64", 1))
    with pytest.raises(DatasheetError, match="could not convert|cannot read"):
        sources.sizing_rows(path)


def test_sizing_rows_without_rows_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no rows"):
        sources.sizing_rows(written(tmp_path, sizing, []))


def test_pick_missing_row_fails(tmp_path):
    rows = sources.sizing_rows(written(tmp_path, sizing, [sizing_row(DRAWN, "tt_025C_1v80")]))
    with pytest.raises(DatasheetError, match="no confirm row"):
        sources.pick(rows, "tt_025C_1v80", DRAWN, "sizing.txt", "confirm")


def test_ladder_margin_reads_the_first_failing_ratio(tmp_path):
    rows = sources.sizing_rows(written(tmp_path, sizing, ladder(48)))

    assert sources.ladder_margin(rows, "tt_025C_1v80", DRAWN.converter, (0.42, 0.15), "sizing.txt") == 48


def test_ladder_margin_with_a_missing_ratio_fails(tmp_path):
    rows = sources.sizing_rows(written(tmp_path, sizing, ladder(48)[:-1]))
    with pytest.raises(DatasheetError, match="no grid row"):
        sources.ladder_margin(rows, "tt_025C_1v80", DRAWN.converter, (0.42, 0.15), "sizing.txt")


# ------------------------------------------------------------------------------
# Layouts and limits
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

    assert sources.lef_size(path, "small_1") == (0.92, 2.72)


def test_lef_size_missing_macro_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    with pytest.raises(DatasheetError, match="no macro small_2"):
        sources.lef_size(path, "small_2")


def test_lef_size_with_two_sizes_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF)
    with pytest.raises(DatasheetError, match="2 SIZE lines"):
        sources.lef_size(path, "twice_1")


def test_limit_of_a_missing_row_fails():
    with pytest.raises(DatasheetError, match="no single spec row nothing"):
        sources.limit(LIMITS, "nothing", "min")
