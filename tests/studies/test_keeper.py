# ==============================================================================
# test_keeper.py  Keeper input capacitance and its second simulation
# ==============================================================================

import pytest

from dapper.simulation.ngspice import Corner, SpiceError
from dapper.studies import crosscheck, keeper
from dapper.studies.crosscheck import CrosscheckError
from dapper.studies.keeper import KeeperError

TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")

LOG = """\
 Reference value :  1.00000e+08
cin_a_high_ff = 1.775048e+00
cin_an_high_ff = 1.64538e+00
 Reference value :  1.00000e+08
cin_a_low_ff = 1.857085e+00
cin_an_low_ff = 1.73644e+00
"""


@pytest.fixture
def log(tmp_path):
    """The log of a keeper run, with the given text."""
    def write(text=LOG):
        path = tmp_path / "ngspice.log"
        path.write_text(text)
        return path
    return write


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

def test_deck_drives_the_pins_in_antiphase_in_both_states():
    text = keeper.deck(TYPICAL, "/models.lib", "/cells/dapper_keeper_1.spice")

    assert "va  a  0 dc 1.8 ac 1" in text
    assert "van an 0 dc 0 ac 1 180" in text
    assert "xkeeper a an 0 0 vdd vdd dapper_keeper_1" in text
    assert text.count("ac lin 1 1e+08 1e+08") == 2
    assert "alter va dc = 0" in text and "alter van dc = 1.8" in text
    assert "-imag(i(van) / v(an)) / omega" in text


def test_log_gives_four_capacitances(log):
    found = keeper.read_log(log())

    assert found["cin_a_high_ff"] == pytest.approx(1.775048)
    assert found["cin_an_low_ff"] == pytest.approx(1.73644)


def test_figures_take_the_mean_of_the_states(log):
    values = keeper.figures(TYPICAL, keeper.read_log(log()))

    assert values["tt_025C_1v80.keeper_cin_a_ff"] == pytest.approx((1.775048 + 1.857085) / 2)
    assert values["tt_025C_1v80.keeper_cin_an_ff"] == pytest.approx((1.64538 + 1.73644) / 2)


def test_log_missing_a_state_fails(log):
    with pytest.raises(KeeperError, match="no figure cin_an_low_ff"):
        keeper.read_log(log(LOG.replace("cin_an_low_ff = 1.73644e+00\n", "")))


@pytest.mark.parametrize("value", ["-1.64538e+00", "0", "nan"])
def test_log_with_a_capacitance_not_positive_fails(log, value):
    with pytest.raises(KeeperError, match="not a positive capacitance"):
        keeper.read_log(log(LOG.replace("1.64538e+00", value)))


def test_smallest_positive_capacitance_passes(log):
    assert keeper.read_log(log(LOG.replace("1.64538e+00", "1e-300")))["cin_an_high_ff"] == 1e-300


def test_log_with_a_garbled_value_fails(log):
    with pytest.raises(KeeperError, match="cannot read"):
        keeper.read_log(log(LOG.replace("1.64538e+00", "1.6x")))


def test_run_whose_log_reports_an_ngspice_error_fails(tmp_path, stand_in):
    stand_in("echo 'Error: unknown subckt: xkeeper a an 0 0 vdd vdd dapper_keeper_1'")

    with pytest.raises(SpiceError, match="unknown subckt"):
        keeper.measure(TYPICAL, "/models.lib", "/cells/dapper_keeper_1.spice", tmp_path / "run")


def test_run_reads_the_figures_of_its_log(tmp_path, stand_in, log):
    stand_in(f"cat '{log()}'")

    values = keeper.measure(TYPICAL, "/models.lib", "/cells/dapper_keeper_1.spice", tmp_path / "run")

    assert values["tt_025C_1v80.keeper_cin_a_high_ff"] == pytest.approx(1.775048)


def test_main_without_the_extracted_keeper_fails(tmp_path, capsys):
    assert keeper.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out.txt")]) == 1
    assert "file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_report_reads_back_through_the_cross_check(tmp_path, log):
    path = tmp_path / "keeper_cin.txt"
    path.write_text(keeper.report(keeper.figures(TYPICAL, keeper.read_log(log()))))

    found = crosscheck.printed(path, ["keeper_cin_a_ff"], "tt_025C_1v80.")
    assert found["keeper_cin_a_ff"] == pytest.approx(1.816, abs=1e-3)


# ------------------------------------------------------------------------------
# Comparison with the swing bench
# ------------------------------------------------------------------------------

@pytest.fixture
def records(tmp_path, check_context):
    def make(project=(1.816, 1.691), second=(1.703, 1.536)):
        report = tmp_path / "keeper_cin.txt"
        report.write_text(f"tt_025C_1v80.keeper_cin_a_ff = {project[0]}\n"
                          f"tt_025C_1v80.keeper_cin_an_ff = {project[1]}\n"
                          f"ss_100C_1v60.keeper_cin_a_ff = 9.9\n")
        log = tmp_path / "signoff" / "spec" / "swing" / "tt_025C_1v80" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"keeper_cin_a_ff = {second[0]}\nkeeper_cin_an_ff = {second[1]}\n")
        return check_context(keeper=report)
    return make


def test_keeper_capacitance_agrees_within_its_tolerance(records):
    found = crosscheck.keeper_capacitance(records())

    assert [c.name for c in found] == ["keeper_cin_a", "keeper_cin_an"]
    assert all(c.agrees for c in found)
    assert found[1].project == pytest.approx(1.691)
    assert found[1].second == pytest.approx(1.536)


@pytest.mark.parametrize("factor, agrees", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_keeper_capacitance_just_inside_and_past(records, factor, agrees):
    found = crosscheck.keeper_capacitance(records(project=(1.0, 1.0), second=(factor, 1.0)))

    assert found[0].agrees is agrees
    assert found[1].agrees


def test_keeper_capacitance_catches_a_factor_of_two_either_way(records):
    assert not crosscheck.keeper_capacitance(records(second=(1.816 * 2, 1.536)))[0].agrees
    assert not crosscheck.keeper_capacitance(records(second=(1.703, 1.691 / 2)))[1].agrees


def test_keeper_capacitance_catches_swapped_pins_of_unequal_figures(records):
    found = crosscheck.keeper_capacitance(records(project=(1.0, 2.0), second=(2.0, 1.0)))

    assert not any(c.agrees for c in found)


def test_keeper_capacitance_without_the_report_fails(records):
    context = records()
    context.keeper.unlink()
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.keeper_capacitance(context)


def test_keeper_capacitance_without_the_swing_figure_fails(records, tmp_path):
    context = records()
    log = tmp_path / "signoff" / "spec" / "swing" / "tt_025C_1v80" / "run.log"
    log.write_text("keeper_cin_a_ff = 1.7\n")
    with pytest.raises(CrosscheckError, match="no figure keeper_cin_an_ff"):
        crosscheck.keeper_capacitance(context)


def test_keeper_capacitance_of_another_corner_is_not_taken(records):
    context = records()
    context.keeper.write_text("ss_100C_1v60.keeper_cin_a_ff = 1.8\nss_100C_1v60.keeper_cin_an_ff = 1.7\n")
    with pytest.raises(CrosscheckError, match="no figure tt_025C_1v80.keeper_cin_a_ff"):
        crosscheck.keeper_capacitance(context)


def test_keeper_capacitance_garbled_fails(records):
    context = records()
    context.keeper.write_text("tt_025C_1v80.keeper_cin_a_ff = 1.8fF\ntt_025C_1v80.keeper_cin_an_ff = 1.7\n")
    with pytest.raises(CrosscheckError, match="cannot read"):
        crosscheck.keeper_capacitance(context)


# ------------------------------------------------------------------------------
# Liberty capacitance against the small signal
# ------------------------------------------------------------------------------

LIBERTY_KEEPER = """\
library (corner) {
  cell (dapper_keeper_1) {
    area : 5.0048;
    pin (A) {
      direction : input;
      capacitance : %s;
    }
    pin (A_N) {
      direction : input;
      capacitance : %s;
    }
  }
}
"""


@pytest.fixture
def liberty_records(tmp_path, check_context):
    def make(liberty=(0.0017726, 0.0016052), small=(1.816, 1.691)):
        report = tmp_path / "keeper_cin.txt"
        report.write_text(f"tt_025C_1v80.keeper_cin_a_ff = {small[0]}\n"
                          f"tt_025C_1v80.keeper_cin_an_ff = {small[1]}\n")
        library = tmp_path / "corner.lib"
        library.write_text(LIBERTY_KEEPER % liberty)
        return check_context(keeper=report, library=library)
    return make


def test_keeper_liberty_agrees_with_the_small_signal(liberty_records):
    found = crosscheck.keeper_liberty(liberty_records())

    assert [c.name for c in found] == ["keeper_liberty_a", "keeper_liberty_an"]
    assert all(c.agrees for c in found)
    assert found[0].project == pytest.approx(1.7726)
    assert found[1].second == pytest.approx(1.691)


@pytest.mark.parametrize("small, agrees", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_keeper_liberty_just_inside_and_past(liberty_records, small, agrees):
    found = crosscheck.keeper_liberty(liberty_records(liberty=(0.001, 0.001), small=(1.0, small)))

    assert found[0].agrees
    assert found[1].agrees is agrees


def test_keeper_liberty_catches_swapped_pins_of_unequal_figures(liberty_records):
    found = crosscheck.keeper_liberty(liberty_records(liberty=(0.002, 0.001), small=(1.0, 2.0)))

    assert not any(c.agrees for c in found)


def test_keeper_liberty_without_the_cell_fails(liberty_records, tmp_path):
    context = liberty_records()
    context.library.write_text("library (corner) {\n}\n")
    with pytest.raises(Exception, match="dapper_keeper_1"):
        crosscheck.keeper_liberty(context)
