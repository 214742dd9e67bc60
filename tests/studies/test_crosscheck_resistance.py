# ==============================================================================
# test_crosscheck_resistance.py  Second simulations of the pass resistance study
# ==============================================================================

import math

import pytest

from dapper.simulation.ngspice import SpiceError
from dapper.studies import crosscheck
from dapper.studies.crosscheck import CrosscheckError, segment_delay, stages, study

REPORTED = {"r_high_kohm": 40.0, "r_low_kohm": 8.0, "ratio": 5.0, "high_start_v": 0.08, "low_start_v": 1.75,
            "c_node_ff": 5.0, "t_pbuf_ps": 90.0, "m_opt_low": 2.861, "m_opt_high": 1.266}

# 0.69 * 8 kohm * 5 fF * 6 + 90 ps and 0.69 * 40 kohm * 5 fF * 1 + 90 ps
CHAIN_LOW_PS  = 255.6
CHAIN_HIGH_PS = 228.0


def report_file(path, figures=REPORTED, corner="tt_025C_1v80"):
    """The study's report as make resistance leaves it, with the other corner's figures after it."""
    lines = [f"{corner}.{name} = {value:.4g}" for name, value in figures.items()]
    lines += [f"ss_100C_1v60.{name} = {3 * value:.4g}" for name, value in REPORTED.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def agreeing(**changes):
    """Every figure the deck prints, each segment and edge distinct, agreeing with REPORTED."""
    found = {"r_high_kohm": 40.0, "r_low_kohm": 8.0, "t_pbuf_ps": 90.0}
    for count in crosscheck.SEGMENTS:
        found[f"segment{count}_rise_ps"] = 1000.0 + count
        found[f"segment{count}_fall_ps"] = 2000.0 + count
    found["segment3_rise_ps"] = CHAIN_LOW_PS
    found["segment1_fall_ps"] = CHAIN_HIGH_PS
    return found | changes


def deck_prints(stand_in, found):
    stand_in("cat <<'EOF'\n" + "".join(f"{name} = {value:.10g}\n" for name, value in found.items()) + "EOF")


@pytest.fixture
def context(tmp_path, check_context):
    report_file(tmp_path / "resistance.txt")
    return check_context()


def by_name(comparisons):
    return {comparison.name: comparison for comparison in comparisons}


# ------------------------------------------------------------------------------
# Study report
# ------------------------------------------------------------------------------

def test_study_reads_the_checked_corner_only(tmp_path):
    found = study(report_file(tmp_path / "report.txt"), "tt_025C_1v80", ["r_high_kohm", "m_opt_low"])

    assert found == {"r_high_kohm": 40.0, "m_opt_low": 2.861}


def test_study_without_a_report_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        study(tmp_path / "absent.txt", "tt_025C_1v80", ["r_high_kohm"])


def test_study_without_the_corner_fails(tmp_path):
    path = report_file(tmp_path / "report.txt", corner="nokit_corner")

    with pytest.raises(CrosscheckError, match="no figure tt_025C_1v80.r_high_kohm"):
        study(path, "tt_025C_1v80", ["r_high_kohm"])


def test_study_without_a_figure_fails(tmp_path):
    figures = {name: value for name, value in REPORTED.items() if name != "t_pbuf_ps"}

    with pytest.raises(CrosscheckError, match="no figure tt_025C_1v80.t_pbuf_ps"):
        study(report_file(tmp_path / "report.txt", figures), "tt_025C_1v80", ["r_low_kohm", "t_pbuf_ps"])


def test_study_with_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("tt_025C_1v80.r_high_kohm = 38.6x\n")

    with pytest.raises(CrosscheckError, match="cannot read"):
        study(path, "tt_025C_1v80", ["r_high_kohm"])


# ------------------------------------------------------------------------------
# Stages and the notes' segment delay
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("m_opt, expected", [(2.861, 3), (2.499, 2), (2.5, 3), (1.266, 1), (0.5, 1), (4.499, 4)])
def test_stages_round_to_the_nearest_segment(m_opt, expected):
    assert stages(m_opt) == expected


@pytest.mark.parametrize("m_opt", [0.499, 4.5, 0.0, -3.0])
def test_stages_outside_the_deck_fail(m_opt):
    with pytest.raises(CrosscheckError, match="segments of 1 to 4"):
        stages(m_opt)


@pytest.mark.parametrize("m_opt", [math.nan, math.inf])
def test_stages_of_no_number_fail(m_opt):
    with pytest.raises(CrosscheckError, match="not a number"):
        stages(m_opt)


def test_segment_delay_by_hand():
    assert segment_delay(7.568, 4.166, 3, 89.32) == pytest.approx(0.69 * 7.568 * 4.166 * 6 + 89.32)
    assert segment_delay(8.0, 5.0, 3, 90.0) == pytest.approx(CHAIN_LOW_PS)
    assert segment_delay(40.0, 5.0, 1, 90.0) == pytest.approx(CHAIN_HIGH_PS)


# ------------------------------------------------------------------------------
# Whole check on a stand-in ngspice
# ------------------------------------------------------------------------------

def test_agreeing_run(stand_in, context):
    deck_prints(stand_in, agreeing())

    found = by_name(crosscheck.pass_resistance(context))

    assert list(found) == ["r_high", "r_low", "t_pbuf", "chain_low", "chain_high"]
    assert all(comparison.agrees for comparison in found.values())
    assert found["chain_low"].project == pytest.approx(CHAIN_LOW_PS)
    assert found["chain_high"].project == pytest.approx(CHAIN_HIGH_PS)
    assert found["r_high"].project == 40.0


def test_deck_gets_the_study_swing_and_load(stand_in, context):
    deck_prints(stand_in, agreeing())

    crosscheck.pass_resistance(context)

    deck = (context.folder / "deck.sp").read_text()
    assert "start_high_v=0.08 start_low_v=1.75 c_node=5e-15" in deck
    assert "dapper_carry_pass_1.spice" in deck and "dapper_restore_1.spice" in deck


@pytest.mark.parametrize("name, printed, project, tolerance", [
    ("r_high",     "r_high_kohm",      40.0,          crosscheck.RESISTANCE_TOLERANCE),
    ("r_low",      "r_low_kohm",       8.0,           crosscheck.RESISTANCE_TOLERANCE),
    ("t_pbuf",     "t_pbuf_ps",        90.0,          crosscheck.BUFFER_TOLERANCE),
    ("chain_low",  "segment3_rise_ps", CHAIN_LOW_PS,  crosscheck.CHAIN_TOLERANCE),
    ("chain_high", "segment1_fall_ps", CHAIN_HIGH_PS, crosscheck.CHAIN_TOLERANCE),
])
@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("past, agrees", [(-0.001, True), (0.001, False)])
def test_each_tolerance_just_inside_and_just_past(stand_in, context, name, printed, project, tolerance, sense,
                                                  past, agrees):
    deck_prints(stand_in, agreeing(**{printed: project * (1 + sense * (tolerance + past))}))

    assert by_name(crosscheck.pass_resistance(context))[name].agrees is agrees


def test_chain_low_takes_the_rising_segment_of_m_opt_low(stand_in, context):
    deck_prints(stand_in, agreeing(segment3_rise_ps=CHAIN_LOW_PS, segment3_fall_ps=2 * CHAIN_LOW_PS,
                                   segment2_rise_ps=2 * CHAIN_LOW_PS))

    assert by_name(crosscheck.pass_resistance(context))["chain_low"].second == CHAIN_LOW_PS


def test_chain_high_takes_the_falling_segment_of_m_opt_high(stand_in, context):
    deck_prints(stand_in, agreeing(segment1_fall_ps=CHAIN_HIGH_PS, segment1_rise_ps=2 * CHAIN_HIGH_PS,
                                   segment2_fall_ps=2 * CHAIN_HIGH_PS))

    assert by_name(crosscheck.pass_resistance(context))["chain_high"].second == CHAIN_HIGH_PS


def test_other_m_opt_picks_another_segment(stand_in, context):
    report_file(context.resistance, REPORTED | {"m_opt_low": 2.2})
    deck_prints(stand_in, agreeing(segment2_rise_ps=0.69 * 8 * 5 * 3 + 90))

    found = by_name(crosscheck.pass_resistance(context))["chain_low"]

    assert found.agrees
    assert "segment of 2" in found.figure


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_in_each_figure_differs(stand_in, context, scale):
    figures = {"r_high_kohm": 40.0 * scale, "r_low_kohm": 8.0 * scale, "t_pbuf_ps": 90.0 * scale,
               "segment3_rise_ps": CHAIN_LOW_PS * scale, "segment1_fall_ps": CHAIN_HIGH_PS * scale}
    deck_prints(stand_in, agreeing(**figures))

    assert not any(comparison.agrees for comparison in crosscheck.pass_resistance(context))


def test_swap_of_high_and_low_differs(stand_in, context):
    report_file(context.resistance, REPORTED | {"r_high_kohm": 8.0, "r_low_kohm": 40.0})
    deck_prints(stand_in, agreeing())

    found = by_name(crosscheck.pass_resistance(context))

    assert not found["r_high"].agrees
    assert not found["r_low"].agrees


def test_run_without_a_figure_fails(stand_in, context):
    found = agreeing()
    del found["segment3_rise_ps"]
    deck_prints(stand_in, found)

    with pytest.raises(CrosscheckError, match="no figure segment3_rise_ps"):
        crosscheck.pass_resistance(context)


def test_run_with_a_garbled_figure_fails(stand_in, context):
    stand_in("echo 'r_high_kohm = 4.07e+01x'")

    with pytest.raises(CrosscheckError, match="cannot read"):
        crosscheck.pass_resistance(context)


def test_failing_ngspice_fails(stand_in, context):
    stand_in("exit 1")

    with pytest.raises(SpiceError, match="exited 1"):
        crosscheck.pass_resistance(context)


def test_missing_report_fails_before_any_run(stand_in, context):
    context.resistance.unlink()
    stand_in("touch ran; exit 0")

    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.run_check("resistance", context)
    assert not (context.folder / "ran").exists()
