# ==============================================================================
# test_crosscheck_margin.py  Second simulation of the restorer margin
# ==============================================================================

import math
import re

import pytest

from dapper.studies import crosscheck
from dapper.studies.crosscheck import (CrosscheckError, dcvs_loads, fell, first_failing, keeper_copies, loaded_copy,
                               reported_ratio)
from dapper.simulation.ngspice import Corner, SpiceError

CORNER   = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")
REPORTED = {"window_ns": "5", "p_margin": "50", "carry_chain_margin": "25", "carry_operand_margin": "25",
            "carry_majority_margin": "27", "carry_buffer_chain_margin": "23", "carry_buffer_operand_margin": "22",
            "carry_buffer_majority_margin": "21", "carry_margin": "21", "dcvs_maj3_margin": "4",
            "dcvs_margin": "4", "dcvs_load_width_um": "0.42"}
EDGES    = {"carry_chain_margin":        ("kept", "kept_n", "carry", "carry_n"),
            "carry_buffer_chain_margin": ("buffer", "buffer_n"),
            "p_margin":                  ("data_p", "data_p_n", "gate_p", "gate_p_n")}
DRIVER_EDGES = {
    "carry_operand_margin":         ("operand_kept", "operand_kept_n", "operand_carry", "operand_carry_n"),
    "carry_majority_margin":        ("majority_kept", "majority_kept_n", "majority_carry", "majority_carry_n"),
    "carry_buffer_operand_margin":  ("operand_buffer", "operand_buffer_n"),
    "carry_buffer_majority_margin": ("majority_buffer", "majority_buffer_n")}
DCVS_EDGES = {"dcvs_maj3_margin": ("ab", "an_bn", "cn_an", "cb", "ca", "cn_bn")}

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


# The majority gate as Magic extracts it, with its inner nets renamed: the true tree pulls a_27_47# down and the
# complement tree a_27_297#, and the output inverters' pfets also join VPWR to X and X_N.
TRUE_NODE       = "a_27_47#"
COMPLEMENT_NODE = "a_27_297#"
DEVICE          = "VNB sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15"
LOAD_TRUE       = ("X20 VPWR a_27_297# a_27_47# VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 "
                   "w=0.42 l=0.15")
LOAD_COMPLEMENT = ("X21 a_27_297# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 "
                   "w=0.42 l=0.15")
MAJ3     = f"""\
* dapper_maj3_1, extracted by Magic
.subckt dapper_maj3_1 A A_N B B_N C C_N X X_N VGND VNB VPB VPWR
X0 a_27_47# A a_112_47# {DEVICE}
X1 a_112_47# B VGND {DEVICE}
X2 a_27_47# C a_200_47# {DEVICE}
X3 VGND A a_200_47# {DEVICE}
X4 a_200_47# B VGND {DEVICE}
X5 a_27_297# A_N a_112_297# {DEVICE}
X6 a_112_297# B_N VGND {DEVICE}
X7 a_200_297# C_N a_27_297# {DEVICE}
X8 a_200_297# A_N VGND {DEVICE}
X9 VGND B_N a_200_297# {DEVICE}
{LOAD_TRUE}
{LOAD_COMPLEMENT}
X22 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X23 X a_27_47# VGND {DEVICE}
X24 VPWR a_27_297# X_N VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X25 VGND a_27_297# X_N {DEVICE}
C0 a_27_47# VGND 1.1e-16
.ends dapper_maj3_1
"""

def bench_log(folder, figures=REPORTED, corner=CORNER):
    """The restorer bench's command log as signoff leaves it."""
    log = folder / "spec" / "restorer" / corner.name / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(f"{name:<21}= {value}\n" for name, value in figures.items()))
    return log


def levels(below=0.01, at=0.03, slices=EDGES, **changes):
    """Every level that the deck prints, the same on each edge unless changed."""
    found = {}
    for edges in slices.values():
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
    extracted(tmp_path / "extracted", MAJ3, crosscheck.DCVS_CELL)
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


# ------------------------------------------------------------------------------
# Highest level in the figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_figure_gives_the_highest_level_in_either_order(context, stand_in, first, second):
    bench_log(context.signoff)
    deck_prints(stand_in, levels(below_kept_v=first, below_carry_n_v=second, at_kept_v=second + 0.1,
                                 at_carry_n_v=first + 0.1))

    figure = by_name(crosscheck.margin(context))["carry_chain_margin"].figure

    assert "highest level 0.012 V at N-1 and 0.112 V at N" in figure


# ------------------------------------------------------------------------------
# Carry cases behind an operand and the majority gate
# ------------------------------------------------------------------------------

def driver_levels(below=0.01, at=0.03, **changes):
    return levels(below, at, DRIVER_EDGES, **changes)


def test_driver_check_is_registered():
    assert crosscheck.CHECKS["margin_drivers"] is crosscheck.margin_drivers


def test_drivers_agree_where_the_nodes_fall_below_and_fail_at(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels())

    found = by_name(crosscheck.margin_drivers(context))

    assert [(name, comparison.project, comparison.second) for name, comparison in found.items()] == [
        ("carry_operand_margin", 25, 25), ("carry_majority_margin", 27, 27),
        ("carry_buffer_operand_margin", 22, 22), ("carry_buffer_majority_margin", 21, 21)]
    assert all(comparison.agrees for comparison in found.values())
    assert all(comparison.bound == "falls at N-1, fails at N" for comparison in found.values())
    assert "from the majority gate, highest level 0.01 V at N-1 and 0.03 V at N" in (
        found["carry_buffer_majority_margin"].figure)


def test_driver_deck_takes_the_reported_ratios_and_both_pairs(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels())

    crosscheck.margin_drivers(context)

    deck = (context.folder / "deck.sp").read_text()
    assert ".param vdd=1.8 window_ns=5 a_w=0.42 a_l=0.15 a_node_area=0.126 " in deck
    assert " ci_n_supply_perim=0.73 operand_ratio=25 majority_ratio=27 operand_buffer_ratio=22 " \
           "majority_buffer_ratio=21\n" in deck
    for cell in crosscheck.DRIVER_CELLS:
        assert f'{context.extracted / cell}.spice"' in deck
    assert f'.include "{crosscheck.DECKS / "margin_drivers.sp"}"' in deck


@pytest.mark.parametrize("edge, name, second", [
    ("operand_kept_n",    "carry_operand_margin",         24),
    ("majority_carry",    "carry_majority_margin",        26),
    ("operand_buffer",    "carry_buffer_operand_margin",  21),
    ("majority_buffer_n", "carry_buffer_majority_margin", 20),
])
def test_driver_node_failing_one_below_gives_the_lower_ratio(context, stand_in, edge, name, second):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels(**{f"below_{edge}_v": 0.0201}))

    found = by_name(crosscheck.margin_drivers(context))

    assert (found[name].second, found[name].agrees) == (second, False)
    assert all(comparison.agrees for other, comparison in found.items() if other != name)


def test_driver_nodes_falling_at_the_ratio_give_the_higher_ratio(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels(at=0.02))

    found = by_name(crosscheck.margin_drivers(context))

    assert [comparison.second for comparison in found.values()] == [26, 28, 23, 22]
    assert not any(comparison.agrees for comparison in found.values())


@pytest.mark.parametrize("first, second", [(0.0201, 0.0199), (0.0199, 0.0201)])
def test_one_failing_driver_edge_at_the_ratio_is_enough_in_either_order(context, stand_in, first, second):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels(at=0.0199, at_majority_buffer_v=first, at_majority_buffer_n_v=second))

    found = by_name(crosscheck.margin_drivers(context))

    assert found["carry_buffer_majority_margin"].agrees
    assert not found["carry_majority_margin"].agrees


@pytest.mark.parametrize("figure", list(DRIVER_EDGES) + ["window_ns"])
def test_bench_log_without_a_driver_figure_fails(context, stand_in, figure):
    bench_log(context.signoff, {name: value for name, value in REPORTED.items() if name != figure})
    deck_prints(stand_in, driver_levels())

    with pytest.raises(CrosscheckError, match=f"no figure {figure}"):
        crosscheck.margin_drivers(context)


def test_garbled_driver_figure_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"carry_buffer_majority_margin": "24x"})
    deck_prints(stand_in, driver_levels())

    with pytest.raises(CrosscheckError, match="cannot read 'carry_buffer_majority_margin= 24x'"):
        crosscheck.margin_drivers(context)


def test_driver_ratio_that_is_not_whole_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"carry_majority_margin": "27.5"})
    deck_prints(stand_in, driver_levels())

    with pytest.raises(CrosscheckError, match="carry_majority_margin = 27.5 is not a whole ratio"):
        crosscheck.margin_drivers(context)


def test_driver_deck_missing_a_level_fails(context, stand_in):
    bench_log(context.signoff)
    found = driver_levels()
    del found["below_majority_kept_n_v"]
    deck_prints(stand_in, found)

    with pytest.raises(CrosscheckError, match="no figure below_majority_kept_n_v"):
        crosscheck.margin_drivers(context)


@pytest.mark.parametrize("cell", ["dapper_keeper_1", "dapper_carry_buf_1"])
def test_driver_check_without_an_extracted_pair_fails(context, stand_in, cell):
    bench_log(context.signoff)
    deck_prints(stand_in, driver_levels())
    (context.extracted / f"{cell}.spice").unlink()

    with pytest.raises(CrosscheckError, match=f"{cell}.spice: file not found"):
        crosscheck.margin_drivers(context)


def test_driver_check_with_another_window_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"window_ns": "10"})
    deck_prints(stand_in, driver_levels())

    with pytest.raises(CrosscheckError, match="the bench ran with a window of 10 ns, and tt_025C_1v80 has 5"):
        crosscheck.margin_drivers(context)


def test_driver_ngspice_failing_fails(context, stand_in):
    bench_log(context.signoff)
    stand_in("echo 'Error: Could not find include file'\nexit 1")

    with pytest.raises(SpiceError, match="ngspice exited 1"):
        crosscheck.margin_drivers(context)


# ------------------------------------------------------------------------------
# Structure of the driver deck
# ------------------------------------------------------------------------------

def instances(deck):
    """{instance: (nets, cell or finger subcircuit, parameter)} of a deck's X lines, continuations joined."""
    found = {}
    text = re.sub(r"\n\+", " ", (crosscheck.DECKS / deck).read_text())
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[0] == "XFINGER":
            continue
        parameter = words[-1] if "=" in words[-1] else ""
        cell = words[-2] if parameter else words[-1]
        found[words[0]] = (words[1:words.index(cell)], cell, parameter)
    return found


def sources(deck):
    """{node: PULSE arguments} of a deck's V lines."""
    found = {}
    for line in (crosscheck.DECKS / deck).read_text().splitlines():
        match = re.match(r"^V\w+\s+(\w+)\s+0\s+PULSE\((.*)\)\s*$", line)
        if match:
            found[match.group(1)] = re.findall(r"\{[^}]*\}|\S+", match.group(2))
    return found


TIMING = {"vdd": 1.8, "lead": 1e-9, "edge": 20e-12, "window": 5e-9, "period": 40e-9, "after": 11e-9}


def level(arguments, time):
    """The logic level of a PULSE source at a time away from its edges."""
    low, high, delay, rise, fall, width, period = (eval(word.strip("{}"), {"__builtins__": {}}, TIMING)
                                                   for word in arguments)
    value = low
    if time >= delay:
        phase = (time - delay) % period
        assert not (phase < rise or rise + width <= phase < rise + width + fall), f"{time:g} s lies on an edge"
        value = high if phase < rise + width else low
    return round(value / TIMING["vdd"])


def measured(deck, probe="below"):
    """{level name: (node, time variable)} of one probe's transient."""
    found = {}
    for line in (crosscheck.DECKS / deck).read_text().splitlines():
        match = re.match(rf"^meas tran {probe}_(\w+)_v\s+find v\((\w+)\)\s+at=\$&(\w+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2, 3)
    return found


PROPAGATE = ["vdd", "0"], ["0", "vdd"]


@pytest.mark.parametrize("tag, first", [("OK", "operand"), ("OB", "operand"), ("MK", "majority"),
                                        ("MB", "majority")])
def test_driver_deck_runs_four_stages_to_a_carry_buffer(tag, first):
    found = instances("margin_drivers.sp")
    prefix = tag.lower()

    stages = [found[f"X{tag}S{stage}"] for stage in range(1, 6)]
    assert all(cell == "dapper_carry_pass_1" for _, cell, _ in stages)
    for stage, (nets, _, _) in enumerate(stages[1:4], 2):
        assert (nets[:2], nets[4:6]) == PROPAGATE
        assert nets[2:4] + nets[6:8] == [f"{prefix}{stage - 1}", f"{prefix}{stage - 1}_n", f"{prefix}{stage}",
                                         f"{prefix}{stage}_n"]
    keepers = sorted(nets[0] for nets, cell, _ in found.values() if cell == "dapper_keeper_1" and
                     nets[0].startswith(prefix))
    assert keepers == sorted([f"{prefix}1", f"{prefix}2", f"{prefix}3", f"{prefix}e"] +
                             ([f"{prefix}_p"] if first == "operand" else []))
    assert found[f"X{tag}E"] == ([f"{prefix}4", f"{prefix}4_n", f"{prefix}d", f"{prefix}d_n", "0", "0", "vdd",
                                  "vdd"], "dapper_carry_buf_1", "")
    assert stages[4][0][2:8] == [f"{prefix}d", f"{prefix}d_n", "0", "vdd", f"{prefix}e", f"{prefix}e_n"]


def test_operand_drives_g_of_a_first_stage_with_p_low_and_an_xor2_with_its_keeper():
    found = instances("margin_drivers.sp")

    for tag in ("OK", "OB"):
        prefix = tag.lower()
        assert found[f"X{tag}S1"][0][:8] == ["0", "vdd", "vdd", "0", f"{prefix}_a", f"{prefix}_a_n", f"{prefix}1",
                                             f"{prefix}1_n"]
        assert found[f"X{tag}A"] == (["op_in", f"{prefix}_a", f"{prefix}_a_n", "0", "0", "vdd", "vdd"],
                                     "dapper_to_dual_1", "")
        assert found[f"X{tag}B"][0][:3] == ["op_in", f"{prefix}_b", f"{prefix}_b_n"]
        assert found[f"X{tag}X"][0][:6] == [f"{prefix}_a", f"{prefix}_a_n", f"{prefix}_b", f"{prefix}_b_n",
                                            f"{prefix}_p", f"{prefix}_p_n"]


def test_majority_gate_drives_the_first_node_with_a_high_and_the_carry_in_low():
    found = instances("margin_drivers.sp")

    for tag in ("MK", "MB"):
        prefix = tag.lower()
        assert [found[f"X{tag}{pin}"][0][0] for pin in "ABC"] == ["vdd", "maj_in", "0"]
        assert found[f"X{tag}G"] == ([f"{prefix}_a", f"{prefix}_a_n", f"{prefix}_b", f"{prefix}_b_n",
                                      f"{prefix}_c", f"{prefix}_c_n", f"{prefix}0", f"{prefix}0_n", "0", "0",
                                      "vdd", "vdd"], "dapper_maj3_1", "")
        assert found[f"X{tag}S1"][0][2:4] == [f"{prefix}0", f"{prefix}0_n"]


def test_driver_deck_widens_the_keeper_of_node_3_and_the_pair_of_the_buffer_on_node_4():
    fingers = {name: (nets, cell, parameter) for name, (nets, cell, parameter) in
               instances("margin_drivers.sp").items() if "F" in name[3:]}

    assert fingers == {
        "XOKF":   (["ok3", "ok3_n", "vdd", "vdd"], "keeper_a",    "count={operand_fingers}"),
        "XOKF_N": (["ok3_n", "ok3", "vdd", "vdd"], "keeper_a_n",  "count={operand_fingers}"),
        "XOBF":   (["ob4", "ob4_n", "vdd", "vdd"], "buffer_ci",   "count={operand_buffer_fingers}"),
        "XOBF_N": (["ob4_n", "ob4", "vdd", "vdd"], "buffer_ci_n", "count={operand_buffer_fingers}"),
        "XMKF":   (["mk3", "mk3_n", "vdd", "vdd"], "keeper_a",    "count={majority_fingers}"),
        "XMKF_N": (["mk3_n", "mk3", "vdd", "vdd"], "keeper_a_n",  "count={majority_fingers}"),
        "XMBF":   (["mb4", "mb4_n", "vdd", "vdd"], "buffer_ci",   "count={majority_buffer_fingers}"),
        "XMBF_N": (["mb4_n", "mb4", "vdd", "vdd"], "buffer_ci_n", "count={majority_buffer_fingers}")}


def test_driver_sources_fall_at_lead_and_rise_two_windows_later():
    found = sources("margin_drivers.sp")

    for node in ("op_in", "maj_in"):
        assert [level(found[node], time * 1e-9) for time in (0.5, 6, 12, 16)] == [1, 0, 1, 1]


def test_driver_deck_reads_each_node_one_window_after_its_edge():
    assert measured("margin_drivers.sp") == {
        "operand_kept":     ("ok3", "carry_s"), "operand_kept_n":     ("ok3_n", "carry_n_s"),
        "operand_carry":    ("ok4", "carry_s"), "operand_carry_n":    ("ok4_n", "carry_n_s"),
        "operand_buffer":   ("ob4", "carry_s"), "operand_buffer_n":   ("ob4_n", "carry_n_s"),
        "majority_kept":    ("mk3", "carry_s"), "majority_kept_n":    ("mk3_n", "carry_n_s"),
        "majority_carry":   ("mk4", "carry_s"), "majority_carry_n":   ("mk4_n", "carry_n_s"),
        "majority_buffer":  ("mb4", "carry_s"), "majority_buffer_n":  ("mb4_n", "carry_n_s")}
    assert {edge for edges in DRIVER_EDGES.values() for edge in edges} == set(measured("margin_drivers.sp"))
    assert measured("margin_drivers.sp", "at") == measured("margin_drivers.sp")


# ------------------------------------------------------------------------------
# Loads of the majority gate found by structure
# ------------------------------------------------------------------------------

def maj3(tmp_path, text=MAJ3):
    return extracted(tmp_path, text, crosscheck.DCVS_CELL)


def test_loads_are_found_by_structure(tmp_path):
    loads = dcvs_loads(maj3(tmp_path))

    assert (loads.true, loads.complement) == (TRUE_NODE, COMPLEMENT_NODE)
    assert [device.name for device in loads.devices] == ["X20", "X21"]
    assert loads.width_um == 0.42


def test_true_node_is_the_one_a_b_and_c_pull_down_in_either_name_order(tmp_path):
    text = MAJ3.replace(TRUE_NODE, "swap").replace(COMPLEMENT_NODE, TRUE_NODE).replace("swap", COMPLEMENT_NODE)

    loads = dcvs_loads(maj3(tmp_path, text))

    assert (loads.true, loads.complement) == (COMPLEMENT_NODE, TRUE_NODE)
    assert [device.name for device in loads.devices] == ["X20", "X21"]


def test_fingered_loads_are_found_with_their_whole_width(tmp_path):
    halves = {load: load.replace("w=0.42", "w=0.21") for load in (LOAD_TRUE, LOAD_COMPLEMENT)}
    text = MAJ3
    for load, half in halves.items():
        text = text.replace(load, half + "\n" + half.replace("X2", "X3", 1))

    loads = dcvs_loads(maj3(tmp_path, text))

    assert len(loads.devices) == 4
    assert loads.width_um == pytest.approx(0.42)


@pytest.mark.parametrize("removed", [LOAD_TRUE, LOAD_COMPLEMENT])
def test_gate_without_a_load_pair_fails(tmp_path, removed):
    with pytest.raises(CrosscheckError, match="has 0 cross-coupled pairs of pfets from VPWR"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(removed + "\n", "")))


def test_gate_with_two_load_pairs_fails(tmp_path):
    second = (LOAD_TRUE.replace("X20", "X30").replace("a_27", "a_300") + "\n" +
              LOAD_COMPLEMENT.replace("X21", "X31").replace("a_27", "a_300") + "\n")

    with pytest.raises(CrosscheckError, match="has 2 cross-coupled pairs of pfets from VPWR, and the deck widens "
                                              "exactly one"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(".ends", second + ".ends")))


@pytest.mark.parametrize("load", [LOAD_TRUE, LOAD_COMPLEMENT])
def test_loads_of_unequal_width_fail_on_either_side(tmp_path, load):
    with pytest.raises(CrosscheckError, match="has loads of unequal size"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(load, load.replace("w=0.42", "w=0.84"))))


def test_loads_of_unequal_length_fail(tmp_path):
    with pytest.raises(CrosscheckError, match=r"\[\(0.42, 0.15\)\] on a_27_297# and \[\(0.42, 0.18\)\] on a_27_47#"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(LOAD_TRUE, LOAD_TRUE.replace("l=0.15", "l=0.18"))))


def test_one_side_in_two_fingers_fails(tmp_path):
    half = LOAD_TRUE.replace("w=0.42", "w=0.21")

    with pytest.raises(CrosscheckError, match="has loads of unequal size"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(LOAD_TRUE, half + "\n" + half.replace("X20", "X30"))))


def test_load_with_a_multiplier_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="load X21 already has a multiplier"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(LOAD_COMPLEMENT, LOAD_COMPLEMENT + " m=2")))


def test_load_without_a_readable_width_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="load X20 has no readable w and l"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(LOAD_TRUE, LOAD_TRUE.replace("w=0.42", "w=wide"))))


def test_loads_on_the_ports_fail(tmp_path):
    text = MAJ3.replace(TRUE_NODE, "X").replace(COMPLEMENT_NODE, "X_N")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X22 ", "X23 ", "X24 ", "X25 ")))

    with pytest.raises(CrosscheckError, match="holds its port X and X_N with a cross-coupled pfet"):
        dcvs_loads(maj3(tmp_path, text + "\n"))


def test_gate_whose_trees_cannot_be_told_apart_fails(tmp_path):
    text = MAJ3.replace(f"X5 {COMPLEMENT_NODE} A_N", f"X5 {COMPLEMENT_NODE} A")

    with pytest.raises(CrosscheckError, match="no true and complement tree, its inner nodes are pulled down "
                                              "a_27_297# by A C_N and a_27_47# by A C"):
        dcvs_loads(maj3(tmp_path, text))


def test_gate_with_other_ports_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="has ports A A_N B B_N C C_N X VGND VNB VPB VPWR, and the deck joins"):
        dcvs_loads(maj3(tmp_path, MAJ3.replace(" X X_N ", " X ", 1)))


def test_netlist_without_the_gate_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="no subcircuit dapper_maj3_1"):
        dcvs_loads(maj3(tmp_path, KEEPER))


def test_gate_defined_twice_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="dapper_maj3_1 is defined twice"):
        dcvs_loads(maj3(tmp_path, MAJ3 + MAJ3))


def test_missing_extracted_gate_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="dapper_maj3_1.spice: file not found"):
        dcvs_loads(tmp_path / "dapper_maj3_1.spice")


def test_copy_holds_the_body_a_bank_beside_each_load_and_the_inner_nodes_as_ports(tmp_path):
    lines = loaded_copy(dcvs_loads(maj3(tmp_path))).splitlines()

    assert lines[0].startswith("* dapper_maj3_1_loaded, written by dapper.studies.crosscheck")
    assert lines[1] == (".subckt dapper_maj3_1_loaded A A_N B B_N C C_N X X_N VGND VNB VPB VPWR a_27_47# "
                        "a_27_297# fingers=1")
    body = MAJ3.splitlines()[2:-1]
    assert lines[2:2 + len(body)] == body
    assert lines[2 + len(body):] == [LOAD_TRUE.replace("X20", "XLOADBANK0") + " m={fingers}",
                                     LOAD_COMPLEMENT.replace("X21", "XLOADBANK1") + " m={fingers}",
                                     ".ends dapper_maj3_1_loaded"]


# ------------------------------------------------------------------------------
# Load margin of the majority gate
# ------------------------------------------------------------------------------

def dcvs_levels(below=0.01, at=0.03, **changes):
    return levels(below, at, DCVS_EDGES, **changes)


def test_dcvs_check_is_registered():
    assert crosscheck.CHECKS["margin_dcvs"] is crosscheck.margin_dcvs


def test_dcvs_agrees_where_the_nodes_fall_below_and_fail_at(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels())

    found = crosscheck.margin_dcvs(context)

    assert [(comparison.name, comparison.project, comparison.second, comparison.agrees) for comparison in found] == [
        ("dcvs_maj3_margin", 4, 4, True)]
    assert found[0].figure == ("loads of dapper_maj3_1 against the six tree paths, highest level 0.01 V at N-1 "
                               "and 0.03 V at N")


def test_dcvs_deck_takes_the_ratio_and_the_copy(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels())

    crosscheck.margin_dcvs(context)

    deck = (context.folder / "deck.sp").read_text()
    assert ".param vdd=1.8 window_ns=5 dcvs_ratio=4\n" in deck
    assert f'.include "{context.extracted / "dapper_to_dual_1.spice"}"' in deck
    assert f'.include "{crosscheck.DECKS / "margin_dcvs.sp"}"' in deck
    copy = (context.folder / "maj3_loaded.spice").read_text()
    assert "VPB VPWR a_27_47# a_27_297# fingers=1\n" in copy


@pytest.mark.parametrize("edge", list(DCVS_EDGES["dcvs_maj3_margin"]))
def test_dcvs_path_failing_one_below_gives_the_lower_ratio(context, stand_in, edge):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels(**{f"below_{edge}_v": 0.0201}))

    found = crosscheck.margin_dcvs(context)[0]

    assert (found.second, found.agrees) == (3, False)


def test_dcvs_paths_falling_at_the_ratio_give_the_higher_ratio(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels(at=0.02))

    found = crosscheck.margin_dcvs(context)[0]

    assert (found.second, found.agrees) == (5, False)


@pytest.mark.parametrize("first, second", [(0.0201, 0.0199), (0.0199, 0.0201)])
def test_one_failing_dcvs_path_at_the_ratio_is_enough_in_either_order(context, stand_in, first, second):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels(at=0.0199, at_ab_v=first, at_cn_bn_v=second))

    assert crosscheck.margin_dcvs(context)[0].agrees


@pytest.mark.parametrize("width", ["0.424", "0.416"])
def test_bench_load_width_within_its_rounding_is_taken(context, stand_in, width):
    bench_log(context.signoff, REPORTED | {"dcvs_load_width_um": width})
    deck_prints(stand_in, dcvs_levels())

    assert crosscheck.margin_dcvs(context)[0].agrees


@pytest.mark.parametrize("width", ["0.426", "0.414", "0.84"])
def test_bench_load_width_past_its_rounding_fails(context, stand_in, width):
    bench_log(context.signoff, REPORTED | {"dcvs_load_width_um": width})
    deck_prints(stand_in, dcvs_levels())

    with pytest.raises(CrosscheckError, match=f"the bench widened loads of {width} um, and the extracted "
                                              f"dapper_maj3_1 has loads of 0.42 um"):
        crosscheck.margin_dcvs(context)


@pytest.mark.parametrize("figure", ["dcvs_maj3_margin", "dcvs_load_width_um"])
def test_bench_log_without_a_dcvs_figure_fails(context, stand_in, figure):
    bench_log(context.signoff, {name: value for name, value in REPORTED.items() if name != figure})
    deck_prints(stand_in, dcvs_levels())

    with pytest.raises(CrosscheckError, match=f"no figure {figure}"):
        crosscheck.margin_dcvs(context)


def test_garbled_dcvs_figure_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"dcvs_maj3_margin": "four"})
    deck_prints(stand_in, dcvs_levels())

    with pytest.raises(CrosscheckError, match="cannot read 'dcvs_maj3_margin     = four'"):
        crosscheck.margin_dcvs(context)


def test_dcvs_ratio_of_one_fails(context, stand_in):
    bench_log(context.signoff, REPORTED | {"dcvs_maj3_margin": "1"})
    deck_prints(stand_in, dcvs_levels())

    with pytest.raises(CrosscheckError, match="dcvs_maj3_margin = 1 leaves no ratio one drawn width below it"):
        crosscheck.margin_dcvs(context)


def test_dcvs_deck_level_that_is_not_a_number_fails(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels(at_cb_v="nan"))

    with pytest.raises(CrosscheckError, match="not a number"):
        crosscheck.margin_dcvs(context)


def test_dcvs_deck_missing_a_level_fails(context, stand_in):
    bench_log(context.signoff)
    found = dcvs_levels()
    del found["at_cn_bn_v"]
    deck_prints(stand_in, found)

    with pytest.raises(CrosscheckError, match="no figure at_cn_bn_v"):
        crosscheck.margin_dcvs(context)


def test_missing_extracted_gate_fails_the_dcvs_check(context, stand_in):
    bench_log(context.signoff)
    deck_prints(stand_in, dcvs_levels())
    (context.extracted / "dapper_maj3_1.spice").unlink()

    with pytest.raises(CrosscheckError, match="dapper_maj3_1.spice: file not found"):
        crosscheck.margin_dcvs(context)


def test_dcvs_check_on_a_gate_without_loads_fails_before_ngspice(context, stand_in):
    bench_log(context.signoff)
    stand_in("exit 1")
    extracted(context.extracted, MAJ3.replace(LOAD_TRUE + "\n", ""), crosscheck.DCVS_CELL)

    with pytest.raises(CrosscheckError, match="has 0 cross-coupled pairs"):
        crosscheck.margin_dcvs(context)


def test_dcvs_ngspice_failing_fails(context, stand_in):
    bench_log(context.signoff)
    stand_in("echo 'Error: Could not find include file maj3_loaded.spice'\nexit 1")

    with pytest.raises(SpiceError, match="ngspice exited 1"):
        crosscheck.margin_dcvs(context)


# ------------------------------------------------------------------------------
# Structure of the DCVS deck
# ------------------------------------------------------------------------------

# Each gate's A B C at the start and after each edge, and the path that each edge turns on.
MAJ3_STATES = {
    1: [(0, 0, 0), (1, 1, 0), (0, 0, 1)],
    2: [(1, 1, 1), (0, 1, 0), (0, 1, 1)],
    3: [(0, 0, 0), (1, 0, 1), (1, 0, 0)],
}
MAJ3_PATHS = {"ab": (1, "true", "first_s"), "an_bn": (1, "complement", "second_s"),
              "cn_an": (2, "complement", "first_s"), "cb": (2, "true", "second_s"),
              "ca": (3, "true", "first_s"), "cn_bn": (3, "complement", "second_s")}


def test_dcvs_deck_runs_three_copies_of_the_loaded_gate_on_converters():
    found = instances("margin_dcvs.sp")

    for copy in (1, 2, 3):
        prefix = f"d{copy}"
        assert found[f"XD{copy}"] == ([f"{prefix}_a", f"{prefix}_a_n", f"{prefix}_b", f"{prefix}_b_n",
                                       f"{prefix}_c", f"{prefix}_c_n", f"{prefix}_x", f"{prefix}_x_n", "0", "0",
                                       "vdd", "vdd", f"{prefix}_true", f"{prefix}_complement"],
                                      "dapper_maj3_1_loaded", "fingers={dcvs_fingers}")
        for pin in "abc":
            nets, cell, _ = found[f"XD{copy}{pin.upper()}"]
            assert (nets[1:3], cell) == ([f"{prefix}_{pin}", f"{prefix}_{pin}_n"], "dapper_to_dual_1")
    assert {cell for _, cell, _ in found.values()} == {"dapper_maj3_1_loaded", "dapper_to_dual_1"}


def test_dcvs_sources_step_each_gate_through_its_states():
    found, pins = sources("margin_dcvs.sp"), instances("margin_dcvs.sp")

    for copy, states in MAJ3_STATES.items():
        inputs = [pins[f"XD{copy}{pin}"][0][0] for pin in "ABC"]
        steps = [tuple(int(net == "vdd") if net in ("vdd", "0") else level(found[net], time * 1e-9)
                       for net in inputs) for time in (0.5, 6, 16)]
        assert steps == states


@pytest.mark.parametrize("path", list(MAJ3_PATHS))
def test_each_path_pulls_down_a_node_that_its_load_held_high(path):
    copy, tree, time = MAJ3_PATHS[path]
    before, after = MAJ3_STATES[copy][(0, 1)[time == "second_s"]:][:2]

    assert measured("margin_dcvs.sp")[path] == (f"d{copy}_{tree}", time)
    assert (sum(after) >= 2) == (tree == "true")
    assert (sum(before) >= 2) != (sum(after) >= 2)
    ones = {pin for pin, bit in zip("ABC", after) if bit == (tree == "true")}
    assert ones == {letter.upper() for letter in path if letter in "abc"}
    assert set(measured("margin_dcvs.sp")) == set(MAJ3_PATHS)
    assert measured("margin_dcvs.sp", "at") == measured("margin_dcvs.sp")
