# ==============================================================================
# test_records.py  Printed figures of runs
# ==============================================================================

import pytest

from dapper.datasheets.datasheet import DatasheetError
from dapper.simulation import records
from dapper.simulation.records import RecordError, printed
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
    from dapper.datasheets import datasheet
    from dapper.studies import crosscheck

    assert crosscheck.printed.func is records.printed and crosscheck.printed.keywords == {"error": CrosscheckError}
    assert datasheet.named.func is records.printed and datasheet.named.keywords == {"error": DatasheetError}
