# ==============================================================================
# test_crosscheck_sizing.py  Sizing bench figures against second simulations
# ==============================================================================

import math
from pathlib import Path

import pytest

from dapper.simulation.ngspice import SpiceError
from dapper.studies import crosscheck, sizing
from dapper.studies.crosscheck import CrosscheckError, ladder_failing, sum_gate
from dapper.studies.sizing import Result, Variant
from dapper.views import liberty

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
CAPACITANCE_FF = liberty.read_cell(TYPICAL, "dapper_to_dual_1").pin("A").number("capacitance") * 1e3
DRAWN = Variant(0.64, 0.42, 0.64, 0.42)


def row(input_fj, corner="tt_025C_1v80", ratio=1, run="grid"):
    found = Result(Variant(*DRAWN.converter, ratio=ratio), corner, 5.0, run)
    found.energy = {"dc": 0.0, "dp": 0.0, "dk": 0.0, "dx": 0.0, "cin": 0.0, "a": input_fj, "b": input_fj}
    found.delay = {"p_v0_e0": 0.2}
    found.settle = {"p_v0_e0": 0.3}
    found.fall = {"pn_v0_e0": 0.0}
    return found


@pytest.fixture
def records(tmp_path, check_context):
    def make(rows):
        folder = tmp_path / "runs"
        folder.mkdir(exist_ok=True)
        (folder / crosscheck.SIZING_RECORD).write_text(sizing.report("test", rows))
        return check_context(records=folder, library=TYPICAL)
    return make


def test_input_energy_is_the_pin_capacitance_times_vdd_squared(records):
    second = CAPACITANCE_FF * 1.8 ** 2
    found = crosscheck.sizing_input(records([row(second * 1.01), row(1.0, "ss_100C_1v60"), row(1.0, ratio=2)]))

    assert found[0].agrees
    assert found[0].second == pytest.approx(second)
    assert found[0].project == pytest.approx(second * 1.01, abs=1e-3)


# The bound is a share of the project's figure, so it ends at 1/1.1 and 1/0.9 times the second. The record keeps
# three decimals of a fJ, so each case stands about 0.2% inside or past its end.
@pytest.mark.parametrize("share, agrees", [(1.110, True), (1.113, False), (0.910, True), (0.908, False)])
def test_input_energy_just_inside_and_past(records, share, agrees):
    second = CAPACITANCE_FF * 1.8 ** 2
    assert crosscheck.sizing_input(records([row(second * share)]))[0].agrees is agrees


def test_input_energy_counted_per_edge_differs(records):
    second = CAPACITANCE_FF * 1.8 ** 2
    assert not crosscheck.sizing_input(records([row(second * 2)]))[0].agrees
    assert not crosscheck.sizing_input(records([row(second / 2)]))[0].agrees


def test_input_energy_without_the_record_fails(check_context, tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.sizing_input(check_context(records=tmp_path / "none", library=TYPICAL))


def test_input_energy_without_a_row_at_the_corner_fails(records):
    with pytest.raises(CrosscheckError, match="0 rows of the drawn point"):
        crosscheck.sizing_input(records([row(5.0, "ss_100C_1v60")]))


def test_input_energy_with_two_rows_fails(records):
    with pytest.raises(CrosscheckError, match="2 rows of the drawn point"):
        crosscheck.sizing_input(records([row(5.0), row(5.1)]))


def test_input_energy_garbled_fails(records):
    context = records([row(5.0)])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text().replace(" 5.000 ", " 5.0x0 "))
    with pytest.raises(CrosscheckError, match="cannot read input_fj"):
        crosscheck.sizing_input(context)


def test_input_energy_of_a_short_row_fails(records):
    context = records([row(5.0)])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text() + "grid tt_025C_1v80 0.64\n")
    with pytest.raises(CrosscheckError, match="cannot read row"):
        crosscheck.sizing_input(context)


# ------------------------------------------------------------------------------
# Supply energies
# ------------------------------------------------------------------------------

CONVERTER = sizing.drawn(REPOSITORY)
KEEPER    = sizing.drawn_keeper(REPOSITORY)
OTHER     = (0.84, 0.42, 0.64, 0.42)

# The extracted record's drawn row, column by column, whose sum is the total.
COLUMNS   = {"converter": 54.087, "p_keeper": 25.166, "carry_keeper": 7.352, "sum_gate": 44.585,
             "carry_in": -0.005, "input": 5.668}
PROJECT   = {"sizing_total": 136.853, "sizing_converter": 54.087, "sizing_p_keeper": 25.166,
             "sizing_carry_keeper": 7.352}
FIGURE    = {name: figure for name, (_, figure, _) in crosscheck.SIZING_SUPPLIES.items()}

EXTRACTED_KEEPER = """\
* dapper_keeper_1, extracted by Magic
.subckt dapper_keeper_1 A A_N VGND VNB VPB VPWR
X0 VPWR A_N A VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
.ends dapper_keeper_1
"""


def bench_row(ratio=1, corner="tt_025C_1v80", converter=CONVERTER, low=0.0, **changes):
    """One row of the extracted record, its columns those of the drawn row unless changed."""
    columns = COLUMNS | changes
    found = Result(Variant(*converter, *KEEPER, ratio=ratio), corner, 5.0)
    found.energy = {"dc": 2 * columns["converter"], "dp": 2 * columns["p_keeper"], "dk": 2 * columns["carry_keeper"],
                    "dx": 2 * columns["sum_gate"], "cin": 2 * columns["carry_in"], "a": columns["input"],
                    "b": columns["input"]}
    found.delay = {"p_v0_e0": 0.3}
    found.settle = {"p_v0_e0": 0.4}
    found.fall = {"pn_v0_e0": low}
    return found


def ladder_rows(first_failing=48, corner="tt_025C_1v80"):
    """The drawn keeper's ladder, falling to nothing below first_failing and to 0.0414 V from it on."""
    return [bench_row(ratio, corner, low=0.0414 if first_failing and ratio >= first_failing else 0.0)
            for ratio in sizing.LADDER]


@pytest.fixture
def bench(tmp_path, check_context):
    def make(rows):
        folder = tmp_path / "runs"
        folder.mkdir(exist_ok=True)
        (folder / crosscheck.SIZING_RECORD).write_text(sizing.report("test", rows))
        (tmp_path / "extracted").mkdir(exist_ok=True)
        (tmp_path / "extracted" / "dapper_keeper_1.spice").write_text(EXTRACTED_KEEPER)
        return check_context(records=folder, library=TYPICAL, root=REPOSITORY)
    return make


def deck_prints(stand_in, by_ratio):
    """A stand-in for ngspice that prints, for the keeper multiple in the deck's parameters, its figures."""
    body = []
    for ratio, figures in by_ratio.items():
        text = "".join(f"{name} = {value!r}\n" for name, value in figures.items())
        body.append(f"if grep -q ' ratio={ratio} ' deck.sp; then cat <<'EOF'\n{text}EOF\nfi")
    stand_in("\n".join(body))


def supplies(changes=None):
    """The deck's energies, each the record's unless changed by comparison name."""
    found = {FIGURE[name]: value for name, value in PROJECT.items()}
    return found | {FIGURE[name]: value for name, value in (changes or {}).items()}


def by_name(comparisons):
    return {comparison.name: comparison for comparison in comparisons}


def test_supplies_agree_with_the_drawn_row(bench, stand_in):
    context = bench([bench_row(2, p_keeper=35.0), bench_row(), bench_row(converter=OTHER, p_keeper=9.0),
                     bench_row(corner="ss_100C_1v60", carry_keeper=1.0)])
    deck_prints(stand_in, {1: supplies({name: value * 1.01 for name, value in PROJECT.items()})})

    found = by_name(crosscheck.sizing_supplies(context))

    assert sorted(found) == sorted(PROJECT)
    for name, value in PROJECT.items():
        assert found[name].agrees
        assert found[name].project == pytest.approx(value)
        assert found[name].second == pytest.approx(value * 1.01)
        assert found[name].bound == "within 5%"


def test_supplies_deck_runs_the_drawn_keeper_and_the_sum_gate_with_diffusion(bench, stand_in):
    context = bench([bench_row()])
    deck_prints(stand_in, {1: supplies()})

    crosscheck.sizing_supplies(context)

    deck = (context.folder / "deck.sp").read_text()
    assert " window_ns=5 ratio=1 " in deck
    assert " a_node_area=0.126 " in deck and " a_n_supply_area=0.0651 " in deck
    assert "ad=0.252 as=0.252 pd=2.28 ps=2.28" in (context.folder / "sum_gate.spice").read_text()


# The bound is a share of the project's figure. Each deck figure stands 0.1% of it inside or past the end.
@pytest.mark.parametrize("name", sorted(PROJECT))
@pytest.mark.parametrize("share, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_supply_just_inside_and_past(bench, stand_in, name, share, agrees):
    context = bench([bench_row()])
    deck_prints(stand_in, {1: supplies({name: PROJECT[name] * share})})

    found = by_name(crosscheck.sizing_supplies(context))

    assert found[name].agrees is agrees
    assert all(comparison.agrees for other, comparison in found.items() if other != name)


@pytest.mark.parametrize("one, two", [("sizing_p_keeper", "sizing_carry_keeper"),
                                      ("sizing_converter", "sizing_total"),
                                      ("sizing_converter", "sizing_p_keeper")])
def test_swapped_supplies_differ(bench, stand_in, one, two):
    context = bench([bench_row()])
    deck_prints(stand_in, {1: supplies({one: PROJECT[two], two: PROJECT[one]})})

    found = by_name(crosscheck.sizing_supplies(context))

    assert not found[one].agrees
    assert not found[two].agrees


def test_converter_taken_for_the_sum_gate_differs(bench, stand_in):
    context = bench([bench_row()])
    deck_prints(stand_in, {1: supplies({"sizing_converter": COLUMNS["sum_gate"]})})

    assert not by_name(crosscheck.sizing_supplies(context))["sizing_converter"].agrees


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_supplies_counted_per_edge_differ(bench, stand_in, factor):
    context = bench([bench_row()])
    deck_prints(stand_in, {1: supplies({name: value * factor for name, value in PROJECT.items()})})

    assert not any(comparison.agrees for comparison in crosscheck.sizing_supplies(context))


def test_supplies_without_the_record_fail(bench, stand_in):
    context = bench([bench_row()])
    (context.records / crosscheck.SIZING_RECORD).unlink()
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.sizing_supplies(context)


@pytest.mark.parametrize("rows", [[bench_row(2)], [bench_row(corner="ss_100C_1v60")], [bench_row(converter=OTHER)],
                                  []])
def test_supplies_without_the_drawn_row_fail(bench, stand_in, rows):
    context = bench(rows)
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="0 rows of the drawn converter and keeper at ratio 1"):
        crosscheck.sizing_supplies(context)


def test_supplies_with_two_drawn_rows_fail(bench, stand_in):
    context = bench([bench_row(), bench_row()])
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="2 rows of the drawn converter and keeper"):
        crosscheck.sizing_supplies(context)


def test_supplies_garbled_record_fails(bench, stand_in):
    context = bench([bench_row()])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text().replace(" 54.087 ", " 54.0x7 "))
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="cannot read converter_fj '54.0x7'"):
        crosscheck.sizing_supplies(context)


def test_supplies_short_row_fails(bench, stand_in):
    context = bench([bench_row()])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text() + "grid tt_025C_1v80 0.64\n")
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="cannot read row"):
        crosscheck.sizing_supplies(context)


@pytest.mark.parametrize("name", sorted(PROJECT))
def test_supplies_without_a_deck_figure_fail(bench, stand_in, name):
    context = bench([bench_row()])
    figures = supplies()
    del figures[FIGURE[name]]
    deck_prints(stand_in, {1: figures})

    with pytest.raises(CrosscheckError, match=f"no figure {FIGURE[name]}"):
        crosscheck.sizing_supplies(context)


def test_supplies_deck_that_fails_fails(bench, stand_in):
    context = bench([bench_row()])
    stand_in("exit 1")

    with pytest.raises(SpiceError, match="exited 1"):
        crosscheck.sizing_supplies(context)


def test_supplies_without_the_extracted_keeper_fail(bench, stand_in):
    context = bench([bench_row()])
    (context.extracted / "dapper_keeper_1.spice").unlink()
    deck_prints(stand_in, {1: supplies()})

    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.sizing_supplies(context)


# ------------------------------------------------------------------------------
# Sum gate
# ------------------------------------------------------------------------------

def test_sum_gate_takes_the_bench_diffusion_on_every_device():
    text = sum_gate(REPOSITORY / crosscheck.SIZING_SUM_GATE)
    devices = [line for line in text.splitlines() if line.startswith("X")]

    assert len(devices) == 14
    assert "XP1  Y_N  Y   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.126 as=0.126 pd=1.44 ps=1.44" in devices
    assert text.count(".SUBCKT dapper_xor3_trial ") == 1


def test_sum_gate_with_an_unsized_device_fails(tmp_path):
    path = tmp_path / "gate.cdl"
    path.write_text(".SUBCKT gate A X VGND VNB\nXM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4x l=0.15\n.ENDS\n")

    with pytest.raises(CrosscheckError, match="cannot read the size of 'XM1"):
        sum_gate(path)


def test_sum_gate_without_devices_fails(tmp_path):
    path = tmp_path / "gate.cdl"
    path.write_text(".SUBCKT gate A X VGND VNB\n.ENDS\n")

    with pytest.raises(CrosscheckError, match="no sized device"):
        sum_gate(path)


def test_sum_gate_missing_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        sum_gate(tmp_path / "none.cdl")


# ------------------------------------------------------------------------------
# Keeper ladder
# ------------------------------------------------------------------------------

def levels(e0=0.0, e1=0.0, e2=0.0, e3=0.0):
    return {"fall_e0_v": e0, "fall_e1_v": e1, "fall_e2_v": e2, "fall_e3_v": e3}


def test_ladder_agrees_where_the_node_falls_below_and_fails_at_the_step(bench, stand_in):
    context = bench(ladder_rows(48) + ladder_rows(32, "ss_100C_1v60"))
    deck_prints(stand_in, {32: levels(e1=0.00001), 48: levels(0.0193, 0.0414, 0.0023, 0.0032)})

    found = crosscheck.sizing_ladder(context)

    assert len(found) == 1 and found[0].name == "sizing_ladder"
    assert (found[0].project, found[0].second, found[0].agrees) == (48, 48, True)
    assert "1e-05 V at 32 and 0.0414 V at 48" in found[0].figure
    assert " ratio=32 " in (context.folder / "ratio32" / "deck.sp").read_text()
    assert " ratio=48 " in (context.folder / "ratio48" / "deck.sp").read_text()


def test_ladder_runs_the_step_below_the_records_failing_step(bench, stand_in):
    context = bench(ladder_rows(64))
    deck_prints(stand_in, {48: levels(), 64: levels(e2=0.5)})

    found = crosscheck.sizing_ladder(context)[0]

    assert (found.project, found.second, found.agrees) == (64, 64, True)


def test_ladder_failing_one_step_below_differs(bench, stand_in):
    context = bench(ladder_rows(48))
    deck_prints(stand_in, {32: levels(e3=0.0201), 48: levels(e1=0.0414)})

    found = crosscheck.sizing_ladder(context)[0]

    assert (found.second, found.agrees) == (32, False)


def test_ladder_falling_at_the_step_differs(bench, stand_in):
    context = bench(ladder_rows(48))
    deck_prints(stand_in, {32: levels(), 48: levels(0.02, 0.02, 0.02, 0.02)})

    found = crosscheck.sizing_ladder(context)[0]

    assert (found.second, found.agrees) == (64, False)


@pytest.mark.parametrize("edge", crosscheck.LADDER_EDGES)
def test_ladder_one_failing_edge_fails_the_step(bench, stand_in, edge):
    context = bench(ladder_rows(48))
    deck_prints(stand_in, {32: levels(), 48: levels(0.001, 0.001, 0.001, 0.001) | {f"fall_{edge}_v": 0.0201}})

    found = crosscheck.sizing_ladder(context)[0]

    assert (found.second, found.agrees) == (48, True)


@pytest.mark.parametrize("below", [levels(e0=0.0201, e1=0.001), levels(e0=0.001, e1=0.0201)])
def test_ladder_one_failing_edge_below_in_either_order_differs(bench, stand_in, below):
    context = bench(ladder_rows(48))
    deck_prints(stand_in, {32: below, 48: levels(e1=0.0414)})

    assert crosscheck.sizing_ladder(context)[0].second == 32


@pytest.mark.parametrize("falls_below, falls_at, expected", [
    (True,  False, 48),
    (False, False, 32),
    (False, True,  32),
    (True,  True,  64),
])
def test_ladder_first_failing_step(falls_below, falls_at, expected):
    assert ladder_failing(32, 48, falls_below, falls_at) == expected


def test_ladder_falling_at_its_last_step_has_no_failing_step():
    assert ladder_failing(48, 64, True, True) == math.inf


def test_ladder_without_the_record_fails(bench, stand_in):
    context = bench(ladder_rows(48))
    (context.records / crosscheck.SIZING_RECORD).unlink()
    deck_prints(stand_in, {32: levels(), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.sizing_ladder(context)


def test_ladder_without_a_step_in_the_record_fails(bench, stand_in):
    context = bench([row for row in ladder_rows(48) if row.variant.ratio != 16])
    deck_prints(stand_in, {32: levels(), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="no grid row for .* x16 at tt_025C_1v80"):
        crosscheck.sizing_ladder(context)


def test_ladder_of_another_keeper_is_not_taken(bench, stand_in):
    context = bench([bench_row(ratio, converter=OTHER) for ratio in sizing.LADDER])
    deck_prints(stand_in, {32: levels(), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="no grid row for 0.64/0.42/0.64/0.42 keeper 0.42/0.15 x1"):
        crosscheck.sizing_ladder(context)


def test_ladder_garbled_record_fails(bench, stand_in):
    context = bench(ladder_rows(48))
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text().replace(" 0.0414\n", " 0.04x4\n", 1))
    deck_prints(stand_in, {32: levels(), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="0.04x4"):
        crosscheck.sizing_ladder(context)


def test_ladder_that_holds_throughout_fails(bench, stand_in):
    context = bench(ladder_rows(None))
    deck_prints(stand_in, {32: levels(), 48: levels()})

    with pytest.raises(CrosscheckError, match="holds throughout"):
        crosscheck.sizing_ladder(context)


def test_ladder_failing_at_its_first_step_fails(bench, stand_in):
    context = bench(ladder_rows(1))
    deck_prints(stand_in, {1: levels(e0=0.5)})

    with pytest.raises(CrosscheckError, match="no step lies below"):
        crosscheck.sizing_ladder(context)


def test_ladder_that_fails_and_holds_again_fails(bench, stand_in):
    rows = ladder_rows(48)
    rows[-1].fall = {"pn_v0_e0": 0.0}
    context = bench(rows)
    deck_prints(stand_in, {32: levels(), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="not monotonic"):
        crosscheck.sizing_ladder(context)


@pytest.mark.parametrize("step", [32, 48])
def test_ladder_without_a_level_in_the_deck_fails(bench, stand_in, step):
    context = bench(ladder_rows(48))
    found = {32: levels(), 48: levels(e1=0.0414)}
    del found[step]["fall_e2_v"]
    deck_prints(stand_in, found)

    with pytest.raises(CrosscheckError, match="no figure fall_e2_v"):
        crosscheck.sizing_ladder(context)


def test_ladder_level_that_is_not_a_number_fails(bench, stand_in):
    context = bench(ladder_rows(48))
    deck_prints(stand_in, {32: levels(e0=math.nan), 48: levels(e1=0.0414)})

    with pytest.raises(CrosscheckError, match="not a number"):
        crosscheck.sizing_ladder(context)
