# ==============================================================================
# test_records.py  Printed figures and tables of runs
# ==============================================================================

import pytest

from dapper.datasheets import DatasheetError
from dapper.simulation import records
from dapper.simulation.records import RecordError, merged, printed, read_rows, table
from dapper.studies.crosscheck import CrosscheckError


def test_takes_the_last_of_each(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vth_v = 1.0\nnoise\nxor2_high_v = 1.1e+00\nvth_v = 9.3e-01\n")

    assert printed(path, ["vth_v", "xor2_high_v"]) == {"vth_v": 0.93, "xor2_high_v": 1.1}


def test_aligned_record_with_a_comment(tmp_path):
    path = tmp_path / "margin.txt"
    path.write_text("# copied\np_margin              = 49\nnoise\np_margin              = 50\ncarry_margin = 25\n")

    assert printed(path, ["p_margin", "carry_margin"]) == {"p_margin": 50.0, "carry_margin": 25.0}


def test_prefix_picks_one_corner(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("tt_025C_1v80.r_low_kohm = 7.6\nss_100C_1v60.r_low_kohm = 9.1\n")

    assert printed(path, ["r_low_kohm"], "ss_100C_1v60.") == {"r_low_kohm": 9.1}
    assert printed(path, ["r_low_kohm"], "tt_025C_1v80.") == {"r_low_kohm": 7.6}


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("xor2_high_v = 1.1\n")

    with pytest.raises(RecordError, match="no figure vth_v"):
        printed(path, ["vth_v"])


def test_missing_figure_under_its_prefix_fails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("tt_025C_1v80.r_low_kohm = 7.6\n")

    with pytest.raises(RecordError, match="no figure ss_100C_1v60.r_low_kohm"):
        printed(path, ["r_low_kohm"], "ss_100C_1v60.")


@pytest.mark.parametrize("text", ["vth_v = 0.9x\n", "vth_v = 4x9\n"])
def test_garbled_value_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)

    with pytest.raises(RecordError, match="cannot read 'vth_v = "):
        printed(path, ["vth_v"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        printed(tmp_path / "run.log", ["vth_v"])


@pytest.mark.parametrize("error", [CrosscheckError, DatasheetError])
def test_caller_takes_its_own_error(tmp_path, error):
    with pytest.raises(error, match="file not found"):
        printed(tmp_path / "run.log", ["vth_v"], error=error)


def test_cross_checks_and_datasheets_read_through_it():
    from dapper.datasheets import sources
    from dapper.studies import crosscheck

    assert crosscheck.printed.func is records.printed and crosscheck.printed.keywords == {"error": CrosscheckError}
    assert sources.named.func is records.printed and sources.named.keywords == {"error": DatasheetError}


# ------------------------------------------------------------------------------
# Tables of runs
# ------------------------------------------------------------------------------

COLUMNS = ("run", "corner", "energy_fj")


def test_table_reads_back():
    text = table("grid", "dapper.studies.bench", COLUMNS, ["grid tt 1.000", "grid ss 2.000"])

    assert text.splitlines()[:2] == ["# grid, written by dapper.studies.bench", "run corner energy_fj"]
    assert read_rows(text, COLUMNS) == [{"run": "grid", "corner": "tt", "energy_fj": "1.000"},
                                        {"run": "grid", "corner": "ss", "energy_fj": "2.000"}]


def test_table_without_rows_reads_back_empty():
    assert read_rows(table("grid", "bench", COLUMNS, []), COLUMNS) == []


def test_blank_lines_and_comments_are_passed_over():
    assert read_rows("# one\n\nrun corner energy_fj\n# two\ngrid tt 1.0\n\n", COLUMNS) == [
        {"run": "grid", "corner": "tt", "energy_fj": "1.0"}]


@pytest.mark.parametrize("row", ["grid tt", "grid tt 1.0 2.0"])
def test_row_short_or_long_by_one_fails(row):
    with pytest.raises(RecordError, match=f"cannot read row '{row}'"):
        read_rows(f"run corner energy_fj\n{row}\n", COLUMNS)


@pytest.mark.parametrize("header", ["run corner", "run corner energy_fj delay_ns", "corner run energy_fj"])
def test_another_header_fails(header):
    with pytest.raises(RecordError, match="unexpected header"):
        read_rows(f"{header}\ngrid tt 1.0\n", COLUMNS)


@pytest.mark.parametrize("text", ["", "# title only\n", "\n\n"])
def test_record_without_a_header_fails(text):
    with pytest.raises(RecordError, match="no header"):
        read_rows(text, COLUMNS)


def test_rows_fail_in_the_caller_s_terms():
    with pytest.raises(CrosscheckError, match="no header"):
        read_rows("", COLUMNS, CrosscheckError)


def test_merged_keeps_the_first_line_and_rows_not_replaced(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(table("first", "dapper.old", COLUMNS, ["grid tt 1.000", "grid ss 2.000", "confirm tt 3.000"]))

    text = merged(path, "second", "dapper.new", COLUMNS, ["grid tt 4.000"],
                  lambda row: (row["run"], row["corner"]) == ("grid", "tt"))

    assert text == ("# first, written by dapper.old\nrun corner energy_fj\ngrid ss 2.000\nconfirm tt 3.000\n"
                    "grid tt 4.000\n")


def test_merged_without_a_record_starts_one(tmp_path):
    text = merged(tmp_path / "none.txt", "first", "dapper.new", COLUMNS, ["grid tt 1.000"], lambda row: True)

    assert text == table("first", "dapper.new", COLUMNS, ["grid tt 1.000"])


def test_merged_into_a_record_without_a_title_gives_it_one(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("run corner energy_fj\ngrid ss 2.000\n")

    text = merged(path, "second", "dapper.new", COLUMNS, [], lambda row: False)

    assert text == "# second, written by dapper.new\nrun corner energy_fj\ngrid ss 2.000\n"


def test_merged_into_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("run corner energy_fj\ngrid tt\n")

    with pytest.raises(CrosscheckError, match="cannot read row"):
        merged(path, "second", "dapper.new", COLUMNS, [], lambda row: False, CrosscheckError)


def test_save_makes_the_folder_and_echoes(tmp_path, capsys):
    path = tmp_path / "new" / "record.txt"

    records.save(path, "a = 1\n")

    assert path.read_text() == "a = 1\n"
    assert capsys.readouterr().out == "a = 1\n"
