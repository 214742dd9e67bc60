# ==============================================================================
# test_crosscheck.py  Second simulations and their judgement
# ==============================================================================

from pathlib import Path

import pytest

from dapper.simulation.ngspice import SpiceError
from dapper.studies import crosscheck
from dapper.studies.crosscheck import Comparison, CrosscheckError

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL    = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"


@pytest.fixture
def context(tmp_path, check_context):
    def make(library=TYPICAL):
        return check_context(extracted=REPOSITORY / "build" / "extracted", library=library,
                             folder=tmp_path / "runs" / "check")
    return make


def comparison(name, agrees):
    return Comparison(name, "a figure", 1.0, 1.0 if agrees else 3.0, "V", "within 10%", agrees)


# ------------------------------------------------------------------------------
# Relative comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second, agrees", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_relative_just_inside_and_past(second, agrees):
    assert crosscheck.relative("x", "x", 1.0, second, "V", 0.10).agrees is agrees


@pytest.mark.parametrize("second, agrees", [(-1.0999, True), (-1.1001, False)])
def test_relative_of_a_negative_figure(second, agrees):
    assert crosscheck.relative("x", "x", -1.0, second, "V", 0.10).agrees is agrees


def test_relative_factor_of_two_differs_both_ways():
    assert not crosscheck.relative("x", "x", 1.0, 2.0, "V", 0.20).agrees
    assert not crosscheck.relative("x", "x", 1.0, 0.5, "V", 0.20).agrees


@pytest.mark.parametrize("project, second", [(0.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_relative_refuses_zero_and_non_numbers(project, second):
    with pytest.raises(CrosscheckError):
        crosscheck.relative("x", "x", project, second, "V", 0.10)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_run_deck_writes_header_and_includes(tmp_path, stand_in, context):
    stand_in("echo 'leakage_nw = 1.0'")

    log = crosscheck.run_deck(context(), "leakage", {"source_v": 1.1}, ["dapper_xor2_1"])

    deck = (tmp_path / "runs" / "check" / "deck.sp").read_text()
    assert f'.lib "{tmp_path / "models.lib"}" tt' in deck
    assert ".param vdd=1.8 source_v=1.1" in deck
    assert f'.include "{REPOSITORY / "build" / "extracted" / "dapper_xor2_1.spice"}"' in deck
    assert f'.include "{crosscheck.DECKS / "leakage.sp"}"' in deck
    assert crosscheck.printed(log, ["leakage_nw"]) == {"leakage_nw": 1.0}


def test_run_deck_unknown_deck(context):
    with pytest.raises(CrosscheckError, match="nothing.sp: file not found"):
        crosscheck.run_deck(context(), "nothing", {})


def test_run_deck_ngspice_fails(stand_in, context):
    stand_in("exit 1")

    with pytest.raises(SpiceError, match="ngspice exited 1"):
        crosscheck.run_deck(context(), "leakage", {})


def test_run_deck_whose_log_reports_an_error_fails(stand_in, context):
    stand_in("echo 'leakage_nw = 1.0'; echo 'Error: unknown subckt: xdut dapper_xor2_1'")

    with pytest.raises(SpiceError, match="leakage deck: ngspice reported 'Error: unknown subckt"):
        crosscheck.run_deck(context(), "leakage", {})


# ------------------------------------------------------------------------------
# Leakage and threshold with a stand-in ngspice
# ------------------------------------------------------------------------------

def leakage_of(state):
    text = TYPICAL.read_text()
    body = text[text.index("cell (dapper_xor2_1)"):]
    block = body[body.index(f'when : "{state}";'):]
    return float(block.split("value : ")[1].split(";")[0])


@pytest.mark.parametrize("share, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_leakage_against_liberty(tmp_path, stand_in, share, agrees, context):
    written = leakage_of("A&!B")
    stand_in(f"echo 'leakage_nw = {written * share:.8g}'")

    found = crosscheck.leakage(context())

    assert [(c.name, c.project, c.agrees) for c in found] == [("leakage", written, agrees)]
    assert ".param vdd=1.8 a_level=1 b_level=0" in (tmp_path / "runs" / "check" / "deck.sp").read_text()


def test_leakage_without_its_inputs_differs(tmp_path, stand_in, context):
    # the supplies alone, 0.0618 nW, against 0.0683 nW with the inputs, from the operating point at tt
    stand_in("echo 'leakage_nw = 0.068290'")
    text = TYPICAL.read_text()
    library = tmp_path / "supplies_only.lib"
    library.write_text(text.replace(f"value : {leakage_of('A&!B'):.5g};", "value : 0.061755;"))

    assert not crosscheck.leakage(context(library))[0].agrees


def test_leakage_state_missing_from_liberty(tmp_path, stand_in, context):
    stand_in("echo 'leakage_nw = 1'")
    library = tmp_path / "no_state.lib"
    library.write_text(TYPICAL.read_text().replace('when : "A&!B";', 'when : "A&B&!B";'))

    with pytest.raises(CrosscheckError, match="0 leakage states when A&!B"):
        crosscheck.leakage(context(library))


def test_threshold_reads_the_swing_bench(tmp_path, stand_in, context):
    log = tmp_path / "signoff" / "spec" / "swing" / "tt_025C_1v80" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("xor2_high_v = 1.095\npass_vth_v = 0.93\n")
    stand_in("echo 'vth_v = 0.75'")

    found = crosscheck.threshold(context())

    assert (found[0].project, found[0].second, found[0].agrees) == (0.93, 0.75, True)
    assert ".param vdd=1.8 source_v=1.095" in (tmp_path / "runs" / "check" / "deck.sp").read_text()


def test_threshold_without_signoff_run(context):
    with pytest.raises(CrosscheckError, match="run.log: file not found"):
        crosscheck.threshold(context())


# ------------------------------------------------------------------------------
# Judgement against the pending list
# ------------------------------------------------------------------------------

def test_judge_each_verdict():
    found = [comparison("one", True), comparison("two", False), comparison("three", False)]

    verdicts, faults = crosscheck.judge(found, {"three": "both figures"})

    assert verdicts == ["agrees", "differs", "differs, listed"]
    assert len(faults) == 1 and faults[0].startswith("two: 3 V against 1 V")


def test_judge_listed_row_that_agrees_must_go():
    verdicts, faults = crosscheck.judge([comparison("one", True)], {"one": "reason"})

    assert verdicts == ["agrees, yet listed"]
    assert faults == ["one: agrees, so its pending row must go"]


def test_judge_listed_row_with_no_comparison():
    _, faults = crosscheck.judge([comparison("one", True)], {"gone": "reason"})

    assert faults == ["gone: listed on the pending list, but no comparison has this name"]


def test_judge_refuses_two_comparisons_of_one_name():
    _, faults = crosscheck.judge([comparison("one", True), comparison("one", True)], {})

    assert faults == ["one: more than one comparison has this name"]


def test_report_lines_up_names_longer_than_the_column():
    found = [comparison("carry_buffer_majority_margin", True), comparison("one", False)]

    lines = crosscheck.report(found, ["agrees", "differs"]).splitlines()

    assert [line[:29].rstrip() for line in lines] == ["name", "carry_buffer_majority_margin", "one"]
    assert [line[29:39].strip() for line in lines] == ["project", "1", "1"]


def test_listed_reads_only_crosscheck_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("dapper:spec:x   reason\ncrosscheck:vth     0.8 V against 0.93 V.\ncrosscheck:leakage\n")

    assert crosscheck.listed(path) == {"vth": "0.8 V against 0.93 V.", "leakage": ""}


def test_listed_missing_file(tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.listed(tmp_path / "pending")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_fails_on_a_check_that_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)

    status = crosscheck.main(["--only", "threshold", "--signoff", str(tmp_path / "signoff"),
                              "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "report.txt")])

    assert status == 1
    assert "threshold:" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


def test_main_with_a_wrong_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    assert crosscheck.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "report.txt")]) == 1
    assert "/nokit/sky130A/libs.tech/combined/sky130.lib.spice: file not found" in capsys.readouterr().err


def test_main_fails_on_an_unlisted_difference(tmp_path, monkeypatch, capsys, stand_in):
    monkeypatch.chdir(REPOSITORY)
    stand_in("echo 'leakage_nw = 1000'")
    pending = tmp_path / "pending"
    pending.write_text("")

    status = crosscheck.main(["--only", "leakage", "--pending", str(pending), "--runs", str(tmp_path / "runs"),
                              "--out", str(tmp_path / "report.txt")])

    assert status == 1
    assert "differs" in (tmp_path / "report.txt").read_text()
    assert "leakage: 1000 nW against" in capsys.readouterr().err
