# ==============================================================================
# test_crosscheck_margin.py  Second simulation of the restorer margin
# ==============================================================================

import math

import pytest

from dapper import crosscheck
from dapper.crosscheck import CrosscheckError, fell, first_failing, keeper_copies, reported_ratio
from dapper.ngspice import Corner, SpiceError

CORNER   = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")
REPORTED = {"window_ns": "5", "p_margin": "50", "carry_chain_margin": "25", "carry_operand_margin": "25",
            "carry_buffer_chain_margin": "23", "carry_margin": "23"}
EDGES    = {"carry_chain_margin":        ("kept", "kept_n", "carry", "carry_n"),
            "carry_buffer_chain_margin": ("buffer", "buffer_n"),
            "p_margin":                  ("data_p", "data_p_n", "gate_p", "gate_p_n")}

ON_A     = "X0 A A_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15"
ON_A_N   = "X1 VPWR A A_N VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15"
KEEPER   = f"""\
* dapper_keeper_1, extracted by Magic
.subckt dapper_keeper_1 A A_N VGND VNB VPB VPWR
{ON_A}
{ON_A_N}
Cw0 A A_N 1.6324e-16
Cw1 A VNB 2.5099e-16
.ends dapper_keeper_1
"""

# The buffer's pair as Magic extracts it, beside the pfets of its output inverters.
ON_CI    = "X3 CI CI_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15"
ON_CI_N  = "X0 VPWR CI CI_N VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15"
BUFFER   = f"""\
* dapper_carry_buf_1, extracted by Magic
.subckt dapper_carry_buf_1 CI CI_N CO CO_N VGND VNB VPB VPWR
{ON_CI_N}
X1 VPWR CI_N CO VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X2 CO_N CI VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
{ON_CI}
X4 VGND CI_N CO VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X5 CO_N CI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
.ends dapper_carry_buf_1
"""


def bench_log(folder, figures=REPORTED, corner=CORNER):
    """The restorer bench's command log as signoff leaves it."""
    log = folder / "spec" / "restorer" / corner.name / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(f"{name:<21}= {value}\n" for name, value in figures.items()))
    return log


def levels(below=0.01, at=0.03, **changes):
    """Every level that the deck prints, the same on each edge unless changed."""
    found = {}
    for edges in EDGES.values():
        for edge in edges:
            found[f"below_{edge}_v"] = below
            found[f"at_{edge}_v"] = at
    return found | changes


def deck_prints(stand_in, found):
    stand_in("cat <<'EOF'\n" + "".join(f"{name} = {value}\n" for name, value in found.items()) + "EOF")


def extracted(folder, text=KEEPER, cell="dapper_keeper_1"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path


@pytest.fixture
def context(tmp_path, check_context):
    extracted(tmp_path / "extracted")
    extracted(tmp_path / "extracted", BUFFER, crosscheck.MARGIN_BUFFER)
    return check_context()


def by_name(comparisons):
    return {comparison.name: comparison for comparison in comparisons}


# ------------------------------------------------------------------------------
# First failing ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("falls_below, falls_at, expected", [
    (True,  False, 25),
    (False, False, 24),
    (False, True,  24),
    (True,  True,  26),
])
def test_first_failing_ratio(falls_below, falls_at, expected):
    assert first_failing(25, falls_below, falls_at) == expected


def test_level_at_the_limit_falls():
    assert fell([crosscheck.MARGIN_LOW_V])


def test_level_just_inside_falls():
    assert fell([0.0199, 0.0199])


def test_level_just_past_fails():
    assert not fell([0.0201])


@pytest.mark.parametrize("found", [[0.01, 0.0201], [0.0201, 0.01]])
def test_one_edge_failing_fails_the_ratio_in_either_order(found):
    assert not fell(found)


def test_level_that_is_not_a_number_fails():
    with pytest.raises(CrosscheckError, match="not a number"):
        fell([0.01, math.nan])


# ------------------------------------------------------------------------------
# Reported ratio
# ------------------------------------------------------------------------------

def test_reported_ratio_is_read_as_whole():
    assert reported_ratio({"p_margin": 50.0}, "p_margin") == 50


def test_least_ratio_with_one_below_it():
    assert reported_ratio({"p_margin": 2.0}, "p_margin") == 2


def test_ratio_with_none_below_it_fails():
    with pytest.raises(CrosscheckError, match="p_margin = 1 leaves no ratio one drawn width below it"):
        reported_ratio({"p_margin": 1.0}, "p_margin")


@pytest.mark.parametrize("ratio", [25.5, math.nan, math.inf])
def test_ratio_that_is_not_whole_fails(ratio):
    with pytest.raises(CrosscheckError, match="is not a whole ratio"):
        reported_ratio({"p_margin": ratio}, "p_margin")


# ------------------------------------------------------------------------------
# Copies of the keeper pfets
# ------------------------------------------------------------------------------

def test_copies_take_each_side_of_the_drawn_device(tmp_path):
    params = keeper_copies(extracted(tmp_path))

    for side in ("a", "a_n"):
        assert params[f"{side}_w"] == 0.42
        assert params[f"{side}_l"] == 0.15
        assert (params[f"{side}_node_area"], params[f"{side}_node_perim"]) == (0.126, 1.44)
        assert (params[f"{side}_supply_area"], params[f"{side}_supply_perim"]) == (0.0651, 0.73)
    assert len(params) == 12


@pytest.mark.parametrize("drawn, node_area, supply_area", [
    ("X0 A A_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.1 ps=1 w=0.42 l=0.15", 0.2, 0.1),
    ("X0 VPWR A_N A VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.1 ps=1 w=0.42 l=0.15", 0.1, 0.2),
])
def test_copies_follow_the_node_in_either_terminal_order(tmp_path, drawn, node_area, supply_area):
    params = keeper_copies(extracted(tmp_path, KEEPER.replace(ON_A, drawn)))

    assert (params["a_node_area"], params["a_supply_area"]) == (node_area, supply_area)


def test_copies_read_continuation_lines(tmp_path):
    drawn = ON_A.replace(" w=0.42", "\n+ w=0.5")

    assert keeper_copies(extracted(tmp_path, KEEPER.replace(ON_A, drawn)))["a_w"] == 0.5


def test_buffer_copies_take_its_pair_and_not_its_inverters(tmp_path):
    path = extracted(tmp_path, BUFFER, crosscheck.MARGIN_BUFFER)

    params = keeper_copies(path, crosscheck.MARGIN_BUFFER, crosscheck.MARGIN_BUFFER_SIDES)

    for side in ("ci", "ci_n"):
        assert (params[f"{side}_w"], params[f"{side}_l"]) == (0.42, 0.15)
        assert (params[f"{side}_node_area"], params[f"{side}_node_perim"]) == (0.126, 1.44)
        assert (params[f"{side}_supply_area"], params[f"{side}_supply_perim"]) == (0.0651, 0.73)
    assert len(params) == 12


def test_buffer_without_one_pfet_of_its_pair_fails(tmp_path):
    path = extracted(tmp_path, BUFFER.replace(ON_CI + "\n", ""), crosscheck.MARGIN_BUFFER)

    with pytest.raises(CrosscheckError, match="dapper_carry_buf_1 has 0 keeper pfets on CI,"):
        keeper_copies(path, crosscheck.MARGIN_BUFFER, crosscheck.MARGIN_BUFFER_SIDES)


def test_copies_ignore_other_subcircuits(tmp_path):
    other = ".subckt other A A_N VPWR VPB\n" + ON_A.replace("w=0.42", "w=5") + "\n.ends other\n"

    assert keeper_copies(extracted(tmp_path, other + KEEPER))["a_w"] == 0.42


def test_missing_extracted_cell_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="dapper_keeper_1.spice: file not found"):
        keeper_copies(tmp_path / "dapper_keeper_1.spice")


def test_fingered_keeper_fails(tmp_path):
    text = KEEPER.replace(ON_A, ON_A + "\n" + ON_A.replace("X0", "X6"))

    with pytest.raises(CrosscheckError, match="has 2 keeper pfets on A, and the deck copies exactly one"):
        keeper_copies(extracted(tmp_path, text))


def test_cell_without_a_keeper_pfet_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="has 0 keeper pfets on A_N"):
        keeper_copies(extracted(tmp_path, KEEPER.replace(ON_A_N + "\n", "")))


def test_keeper_with_a_multiplier_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="keeper X0 already has a multiplier"):
        keeper_copies(extracted(tmp_path, KEEPER.replace(ON_A, ON_A + " m=2")))


@pytest.mark.parametrize("drawn", [ON_A.replace(" as=0.0651", ""), ON_A.replace("w=0.42", "w=wide")])
def test_keeper_without_readable_sizes_fails(tmp_path, drawn):
    with pytest.raises(CrosscheckError, match="keeper X0 has no readable w, l, areas and perimeters"):
        keeper_copies(extracted(tmp_path, KEEPER.replace(ON_A, drawn)))


# ------------------------------------------------------------------------------
# Check against a stand-in ngspice
# ------------------------------------------------------------------------------

def deck_lines():
    instances, fingers = {}, {}
    for line in (crosscheck.DECKS / "margin.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("dapper_"):
            instances.setdefault(words[-1], []).append(words[1:-1])
        if words and words[0].startswith("X") and words[-1].startswith("count="):
            fingers[words[0]] = words[1:]
    return instances, fingers


def test_deck_runs_each_chain_between_two_carry_buffers():
    instances, _ = deck_lines()

    assert sorted(nets[0] for nets in instances["dapper_keeper_1"]) == [
        "b1", "b2", "b3", "be", "c1", "c2", "c3", "ce", "p"]
    assert [nets[:4] for nets in instances["dapper_carry_buf_1"]] == [
        ["cin", "cin_n", "c0", "c0_n"], ["c4", "c4_n", "cd", "cd_n"],
        ["cin", "cin_n", "b0", "b0_n"], ["b4", "b4_n", "bd", "bd_n"]]
    assert [nets[:3] for nets in instances["dapper_to_dual_1"]] == [["ain", "a", "a_n"], ["bin", "b", "b_n"]]
    assert set(instances) == set(crosscheck.MARGIN_CELLS)


def test_deck_widens_the_keeper_of_c3_and_the_pair_of_the_buffer_on_b4():
    _, fingers = deck_lines()

    assert fingers == {
        "XCF":   ["c3", "c3_n", "vdd", "vdd", "keeper_a", "count={chain_fingers}"],
        "XCF_N": ["c3_n", "c3", "vdd", "vdd", "keeper_a_n", "count={chain_fingers}"],
        "XBF":   ["b4", "b4_n", "vdd", "vdd", "buffer_ci", "count={buffer_fingers}"],
        "XBF_N": ["b4_n", "b4", "vdd", "vdd", "buffer_ci_n", "count={buffer_fingers}"],
        "XPF":   ["p", "p_n", "vdd", "vdd", "keeper_a", "count={p_fingers}"],
        "XPF_N": ["p_n", "p", "vdd", "vdd", "keeper_a_n", "count={p_fingers}"]}


def test_check_is_registered():
    assert crosscheck.CHECKS["margin"] is crosscheck.margin


def test_agrees_where_the_node_falls_below_and_fails_at(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels())

    found = by_name(crosscheck.margin(context))

    assert sorted(found) == ["carry_buffer_chain_margin", "carry_chain_margin", "p_margin"]
    assert (found["carry_chain_margin"].project, found["carry_chain_margin"].second) == (25, 25)
    assert (found["carry_buffer_chain_margin"].project, found["carry_buffer_chain_margin"].second) == (23, 23)
    assert (found["p_margin"].project, found["p_margin"].second) == (50, 50)
    assert all(comparison.agrees for comparison in found.values())
    assert found["carry_chain_margin"].bound == "falls at N-1, fails at N"
    assert "0.01 V at N-1 and 0.03 V at N" in found["carry_chain_margin"].figure


def test_deck_takes_the_reported_ratios_and_the_window(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels())

    crosscheck.margin(context)

    deck = (context.folder / "deck.sp").read_text()
    assert ".param vdd=1.8 window_ns=5 a_w=0.42 a_l=0.15 a_node_area=0.126 " in deck
    assert " a_n_supply_perim=0.73 ci_w=0.42 " in deck
    assert " ci_n_supply_perim=0.73 chain_ratio=25 buffer_ratio=23 p_ratio=50\n" in deck
    for cell in crosscheck.MARGIN_CELLS:
        assert f'{context.extracted / cell}.spice"' in deck
    assert f'.include "{crosscheck.DECKS / "margin.sp"}"' in deck


def test_node_failing_one_below_gives_the_lower_ratio(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(below_carry_n_v=0.0201))

    found = by_name(crosscheck.margin(context))

    assert found["carry_chain_margin"].second == 24
    assert not found["carry_chain_margin"].agrees
    assert found["p_margin"].agrees
    assert found["carry_buffer_chain_margin"].agrees


@pytest.mark.parametrize("edge", ["kept", "kept_n", "carry"])
def test_kept_node_or_segment_end_failing_one_below_gives_the_lower_ratio(context, stand_in, edge):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(**{f"below_{edge}_v": 0.0201}))

    found = by_name(crosscheck.margin(context))

    assert found["carry_chain_margin"].second == 24
    assert found["carry_buffer_chain_margin"].agrees


def test_buffer_node_falling_at_the_ratio_gives_the_higher_ratio(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(at_buffer_v=0.0199, at_buffer_n_v=0.0199))

    found = by_name(crosscheck.margin(context))

    assert found["carry_buffer_chain_margin"].second == 24
    assert not found["carry_buffer_chain_margin"].agrees
    assert found["carry_chain_margin"].agrees


@pytest.mark.parametrize("first, second", [(0.0201, 0.0199), (0.0199, 0.0201)])
def test_one_failing_buffer_edge_at_the_ratio_is_enough_in_either_order(context, stand_in, first, second):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(at_buffer_v=first, at_buffer_n_v=second))

    assert by_name(crosscheck.margin(context))["carry_buffer_chain_margin"].agrees


@pytest.mark.parametrize("edge", ["data_p", "gate_p_n"])
def test_node_falling_at_the_ratio_gives_the_higher_ratio(context, stand_in, edge):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(at=0.0199, **{f"at_{edge}_v": 0.02}))

    found = by_name(crosscheck.margin(context))

    assert found["p_margin"].second == 51
    assert found["carry_chain_margin"].second == 26
    assert found["carry_buffer_chain_margin"].second == 24
    assert not any(comparison.agrees for comparison in found.values())


@pytest.mark.parametrize("first, second", [(0.0201, 0.0199), (0.0199, 0.0201)])
def test_one_failing_edge_at_the_ratio_is_enough_in_either_order(context, stand_in, first, second):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(at=0.0199, at_carry_v=first, at_carry_n_v=second))

    assert by_name(crosscheck.margin(context))["carry_chain_margin"].agrees


def test_judged_as_a_difference(context, stand_in):
    bench_log(context.signoff, REPORTED | {"carry_chain_margin": "50"})
    deck_prints(stand_in, levels(below=1.7, at=1.7))

    comparisons = crosscheck.margin(context)
    verdicts, faults = crosscheck.judge(comparisons, {})

    assert verdicts == ["differs", "differs", "differs"]
    assert faults[0] == "carry_chain_margin: 49  against 50 , not falls at N-1, fails at N"


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_bench_log_fails(context, stand_in):
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match="command.log: file not found"):
        crosscheck.margin(context)


def test_bench_log_without_the_figure_fails(context, stand_in):
    bench_log(context.signoff, {name: value for name, value in REPORTED.items() if name != "p_margin"})
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match="no figure p_margin"):
        crosscheck.margin(context)


def test_garbled_bench_log_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"carry_chain_margin": "twenty-five"})
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match="cannot read 'carry_chain_margin   = twenty-five'"):
        crosscheck.margin(context)


def test_deck_missing_a_level_fails(context, stand_in):
    bench_log(context.signoff)
    found = levels()
    del found["at_gate_p_n_v"]
    deck_prints(stand_in, found)

    with pytest.raises(CrosscheckError, match="no figure at_gate_p_n_v"):
        crosscheck.margin(context)


def test_deck_printing_a_failed_measurement_fails(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(below_carry_v="failed"))

    with pytest.raises(CrosscheckError, match="cannot read 'below_carry_v = failed'"):
        crosscheck.margin(context)


def test_deck_level_that_is_not_a_number_fails(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(at_carry_v="nan"))

    with pytest.raises(CrosscheckError, match="not a number"):
        crosscheck.margin(context)


def test_ngspice_failing_fails(context, stand_in):
    bench_log(context.signoff)
    stand_in("echo 'Error: unknown subckt'\nexit 1")

    with pytest.raises(SpiceError, match="ngspice exited 1"):
        crosscheck.margin(context)


def test_failure_is_named_by_the_check(context, stand_in):
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match="^margin: .*command.log: file not found"):
        crosscheck.run_check("margin", context)


def test_missing_extracted_cell_fails_the_check(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels())
    (context.extracted / "dapper_keeper_1.spice").unlink()

    with pytest.raises(CrosscheckError, match="dapper_keeper_1.spice: file not found"):
        crosscheck.margin(context)


def test_corner_without_a_window_fails(stand_in, check_context):
    corner = Corner("nokit_corner", "nokit", 1.8, 25.0, "lib/none.lib")
    context = check_context(corner=corner)
    bench_log(context.signoff, corner=corner)
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match="no addition window for process nokit at 1.8 V and 25 C"):
        crosscheck.margin(context)


def test_slow_corner_takes_its_own_window(tmp_path, stand_in, check_context):
    corner = Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")
    context = check_context(corner=corner)
    extracted(context.extracted)
    extracted(context.extracted, BUFFER, crosscheck.MARGIN_BUFFER)
    bench_log(context.signoff, REPORTED | {"window_ns": "10"}, corner=corner)
    deck_prints(stand_in, levels())

    crosscheck.margin(context)

    assert ".param vdd=1.6 window_ns=10 " in (context.folder / "deck.sp").read_text()


@pytest.mark.parametrize("window", ["10", "6"])
def test_bench_run_with_another_window_fails(context, stand_in, window):
    bench_log(context.signoff, REPORTED | {"window_ns": window})
    deck_prints(stand_in, levels())

    with pytest.raises(CrosscheckError, match=f"the bench ran with a window of {window} ns, and tt_025C_1v80 has 5"):
        crosscheck.margin(context)


def test_missing_extracted_buffer_fails_the_check(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, levels())
    (context.extracted / "dapper_carry_buf_1.spice").unlink()

    with pytest.raises(CrosscheckError, match="dapper_carry_buf_1.spice: file not found"):
        crosscheck.margin(context)
