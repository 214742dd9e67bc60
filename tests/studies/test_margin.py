# ==============================================================================
# test_margin.py  Keeper margin bisection, deck and whole bench
# ==============================================================================

import itertools
import math
import re
from collections import Counter
from pathlib import Path

import pytest

from dapper.simulation.ngspice import SpiceError
from dapper.studies import margin
from dapper.studies.margin import MarginError, Search, first_failing

# Pairs as Magic extracts them, X0 with its source on the node and X1 with its drain there.
KEEPER = """\
.subckt dapper_keeper_1 A A_N VGND VNB VPB VPWR
X0 VPWR A_N A VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X1 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
Cw0 A A_N 1.6324e-16
Cw1 A VNB 2.5099e-16
.ends dapper_keeper_1
"""

CONVERTER = """\
.subckt dapper_to_dual_1 A X X_N VGND VNB VPB VPWR
X0 VGND A X_N VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X1 VPWR A X_N VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.192 ps=1.88 w=0.64 l=0.15
X2 VGND X_N X VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X3 VPWR X_N X VPB sky130_fd_pr__pfet_01v8 ad=0.192 pd=1.88 as=0.192 ps=1.88 w=0.64 l=0.15
.ends dapper_to_dual_1
"""

# The buffer's pair as Magic extracts it, X3 with its drain on CI and X0 with its source on CI_N, beside the
# pfets of the output inverters, which also join VPWR and take CI or CI_N as gate.
BUFFER = """\
.subckt dapper_carry_buf_1 CI CI_N CO CO_N VGND VNB VPB VPWR
X0 VPWR CI CI_N VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X1 VPWR CI_N CO VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X2 CO_N CI VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X3 CI CI_N VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X4 VGND CI_N CO VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
X5 CO_N CI VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.15
Cw0 CI CI_N 1.4799e-16
.ends dapper_carry_buf_1
"""

XOR2 = """\
.subckt dapper_xor2_1 A A_N B B_N X X_N VGND VNB VPB VPWR
X0 X_N B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X B A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 A_N B_N X_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 A B_N X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

CARRY = """\
.subckt dapper_carry_pass_1 P P_N CI CI_N G G_N CO CO_N VGND VNB VPB VPWR
X0 G P_N CO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 CO_N P_N G_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 CO P CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 CI_N P CO_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

# Inner nets as Magic names them, a_27_47# for Y_N and a_300_47# for Y, with the ports in another order than the
# schematic's.
MAJ3 = """\
.subckt dapper_maj3_1 A B C A_N B_N C_N X X_N VGND VNB VPB VPWR
X0 a_27_47# A a_110_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 a_110_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 a_27_47# C a_190_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 VGND A a_190_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 a_190_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X5 a_300_47# A_N a_400_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X6 a_400_47# B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X7 a_480_47# C_N a_300_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X8 a_480_47# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X9 VGND B_N a_480_47# VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X10 a_27_47# a_300_47# VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X11 VPWR a_27_47# a_300_47# VPB sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X12 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 VPWR a_300_47# X_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 X_N a_300_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 a_27_47# a_300_47# 1.21e-16
Cw1 a_27_47# VGND 8.4e-17
.ends dapper_maj3_1
"""
TRUE_LOAD       = next(line for line in MAJ3.splitlines(True) if line.startswith("X10 "))
COMPLEMENT_LOAD = next(line for line in MAJ3.splitlines(True) if line.startswith("X11 "))


def limit_at(first, edges=("edge",)):
    """A response whose every edge fails from ratio first on."""
    return lambda ratio: {edge: ratio < first for edge in edges}


def counted(response):
    probes = []

    def probe(ratio):
        probes.append(ratio)
        return response(ratio)

    return probe, probes


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first", range(1, 65))
def test_every_limit_in_range_is_found(first):
    assert first_failing(limit_at(first)) == first


def test_limit_just_inside_the_range_is_found():
    probe, probes = counted(limit_at(64))

    assert first_failing(probe) == 64
    assert 63 in probes


def test_limit_just_past_the_first_range_is_found_after_one_doubling():
    probe, probes = counted(limit_at(65))

    assert first_failing(probe) == 65
    assert probes[:3] == [1, 64, 128]
    assert 256 not in probes


@pytest.mark.parametrize("first", [127, 128, 129, 256, 257, 511, 512, 513, 1000, 1023])
def test_limit_past_64_is_found_within_the_doublings(first):
    assert first_failing(limit_at(first)) == first


def test_limit_at_exactly_the_last_doubling_is_found():
    probe, probes = counted(limit_at(1024))

    assert first_failing(probe) == 1024
    assert probes[:6] == [1, 64, 128, 256, 512, 1024]
    assert 1023 in probes


def test_limit_just_past_the_last_doubling_fails():
    probe, probes = counted(limit_at(1025))

    with pytest.raises(MarginError, match="no keeper width up to 1024 times the drawn one fails"):
        first_failing(probe)
    assert probes == [1, 64, 128, 256, 512, 1024]


def test_response_that_never_fails_fails_after_the_stated_count_of_doublings():
    probe, probes = counted(lambda ratio: {"edge": True})

    with pytest.raises(MarginError, match="found no limit"):
        first_failing(probe)
    assert len(probes) == 2 + margin.DOUBLINGS


def test_search_without_doublings_stops_at_its_top():
    with pytest.raises(MarginError, match="no keeper width up to 64 times"):
        first_failing(limit_at(65), doublings=0)


@pytest.mark.parametrize("doublings", [-1, 1.5])
def test_count_of_doublings_must_be_whole(doublings):
    with pytest.raises(ValueError, match="whole count of doublings"):
        Search(doublings=doublings)


def test_drawn_width_failing_gives_one_after_one_probe():
    probe, probes = counted(limit_at(1))

    assert first_failing(probe) == 1
    assert probes == [1]


def test_limit_just_past_the_drawn_width_is_two():
    assert first_failing(limit_at(2)) == 2


def test_bisection_takes_at_most_six_probes_after_the_ends():
    probe, probes = counted(limit_at(37))

    first_failing(probe)

    assert probes[:2] == [1, 64]
    assert len(probes) <= 2 + math.ceil(math.log2(63))


@pytest.mark.parametrize("order", [("data", "gate"), ("gate", "data")])
def test_least_failing_edge_decides_in_either_order(order):
    limits = {"data": 23, "gate": 9}

    def probe(ratio):
        return {edge: ratio < limits[edge] for edge in order}

    assert first_failing(probe) == 9


def test_edge_that_holds_above_its_failure_is_refused():
    def probe(ratio):
        return {"data": ratio not in (16, 64), "gate": ratio < 20}

    with pytest.raises(MarginError, match="data: fails at ratio 16 but holds at the wider ratio 32"):
        first_failing(probe)


def test_probe_that_judges_no_edge_fails():
    with pytest.raises(MarginError, match="judged no edge"):
        first_failing(lambda ratio: {})


@pytest.mark.parametrize("ratio", [0, 65, 2.5])
def test_ratio_off_the_range_is_refused(ratio):
    with pytest.raises(MarginError, match="outside"):
        Search().record(ratio, {"edge": True})


def test_ratio_past_a_doubled_top_is_refused():
    search = Search()
    search.record(1, {"edge": True})
    search.record(64, {"edge": True})

    assert search.next_ratio() == 128
    with pytest.raises(MarginError, match="ratio 129 lies outside 1 to 128"):
        search.record(129, {"edge": True})


def test_probe_after_the_end_is_refused():
    search = Search()
    search.record(1, {"edge": False})

    with pytest.raises(MarginError, match="after the search had ended"):
        search.record(2, {"edge": False})


def test_edges_after_a_failed_one_are_not_judged():
    found = {"first": 0.001, "second": 0.5, "third": 0.0}

    assert margin.verdicts(found) == {"first": True, "second": False}


def test_level_at_the_bound_passes_and_just_above_fails():
    found = {"on the bound": margin.LOW_LEVEL_V, "just above": margin.LOW_LEVEL_V + 1e-6}

    assert margin.verdicts(found) == {"on the bound": True, "just above": False}


def test_drawn_width_uses_a_vanishing_bank():
    assert margin.finger_count(1) == margin.NO_FINGER
    assert margin.finger_count(2) == 1
    assert margin.finger_count(64) == 63


# ------------------------------------------------------------------------------
# Window and figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("process, vdd, temp, window", [
    ("tt", 1.8, 25, 5), ("ss", 1.6, 100, 10), ("fs", 1.6, 100, 10), ("ss", 1.6, -40, 12), ("ff", 1.95, -40, 5)])
def test_addition_window_is_looked_up_by_process_supply_and_temperature(process, vdd, temp, window):
    assert margin.window_ns(process, vdd, temp) == window


@pytest.mark.parametrize("process, vdd, temp", [("ss", 1.8, 25), ("tt", 1.6, 100), ("nokit", 1.8, 25)])
def test_corner_with_no_window_fails(process, vdd, temp):
    with pytest.raises(MarginError, match=f"no addition window for process {process} at {vdd:g} V"):
        margin.window_ns(process, vdd, temp)


KEEPER_CASES = ("chain", "operand", "majority")
BUFFER_CASES = ("chain_buffer", "operand_buffer", "majority_buffer")
CARRY_CASES  = KEEPER_CASES + BUFFER_CASES
WIDTHS       = {name: 0.42 for name in ("p", "maj3") + CARRY_CASES}


def results_of(**cases):
    """Results of every slice at a margin of 20 and a drawn level of 1 uV, but for the given slices."""
    return {name: (20, {"edge": 1e-6}) for name in ("p", "maj3") + CARRY_CASES} | cases


def report_figures(results, **widths):
    text = margin.report(results, WIDTHS | widths, 5)
    return dict(line.replace(" ", "").split("=") for line in text.split("\n"))


@pytest.mark.parametrize("margins", list(itertools.permutations((25, 19, 31))))
def test_carry_margin_is_the_least_keeper_case(margins):
    results = results_of(p=(50, {"edge": 1e-6}),
                         **{name: (ratio, {"edge": 2e-6}) for name, ratio in zip(KEEPER_CASES, margins)},
                         **{name: (40, {"edge": 2e-6}) for name in BUFFER_CASES})

    figures = report_figures(results)

    assert figures["window_ns"] == "5"
    assert figures["carry_margin"] == "19"
    assert figures["carry_buffer_margin"] == "40"
    assert figures["carry_fail_width_um"] == "7.98"
    assert figures["p_fail_width_um"] == "21.00"


@pytest.mark.parametrize("margins", list(itertools.permutations((7, 8, 9))))
def test_carry_margin_one_apart_is_the_least_keeper_case(margins):
    results = results_of(**{name: (ratio, {"edge": 1e-6}) for name, ratio in zip(KEEPER_CASES, margins)})

    figures = report_figures(results)

    reported = (figures["carry_chain_margin"], figures["carry_operand_margin"], figures["carry_majority_margin"])
    assert reported == tuple(map(str, margins))
    assert figures["carry_margin"] == "7"
    assert figures["carry_fail_width_um"] == "2.94"


@pytest.mark.parametrize("margins", list(itertools.permutations((12, 11, 13))))
def test_carry_margin_is_the_least_buffer_case(margins):
    results = results_of(**{name: (ratio, {"edge": 1e-6}) for name, ratio in zip(BUFFER_CASES, margins)})

    figures = report_figures(results)

    reported = tuple(figures[f"carry_buffer_{name}_margin"] for name in KEEPER_CASES)
    assert reported == tuple(map(str, margins))
    assert (figures["carry_buffer_margin"], figures["carry_margin"]) == ("11", "11")
    assert figures["carry_fail_width_um"] == "4.62"


@pytest.mark.parametrize("keeper, buffer, least", [(14, 15, "14"), (15, 14, "14")])
def test_carry_margin_takes_a_keeper_or_a_buffer_case_one_apart(keeper, buffer, least):
    results = results_of(operand=(keeper, {"edge": 1e-6}), majority_buffer=(buffer, {"edge": 1e-6}))

    figures = report_figures(results)

    assert figures["carry_margin"] == least
    assert (figures["carry_operand_margin"], figures["carry_buffer_majority_margin"]) == (str(keeper), str(buffer))


@pytest.mark.parametrize("keeper, buffer, width", [(0.42, 0.64, "5.04"), (0.64, 0.42, "5.04")])
def test_carry_fail_width_of_a_tie_is_the_narrower_pair(keeper, buffer, width):
    results = results_of(chain=(12, {"edge": 1e-6}), chain_buffer=(12, {"edge": 1e-6}))
    widths = {name: keeper for name in KEEPER_CASES} | {name: buffer for name in BUFFER_CASES}

    figures = report_figures(results, **widths)

    assert figures["carry_margin"] == "12"
    assert figures["carry_fail_width_um"] == width


def test_carry_fail_width_follows_the_pair_of_the_least_case():
    results = results_of(chain=(13, {"edge": 1e-6}), chain_buffer=(12, {"edge": 1e-6}))
    widths = {name: 0.42 for name in KEEPER_CASES} | {name: 0.64 for name in BUFFER_CASES}

    assert report_figures(results, **widths)["carry_fail_width_um"] == "7.68"


def test_margin_past_64_is_reported():
    figures = report_figures(results_of(p=(700, {"edge": 1e-6}), chain_buffer=(129, {"edge": 1e-6})))

    assert (figures["p_margin"], figures["p_fail_width_um"]) == ("700", "294.00")
    assert figures["carry_buffer_chain_margin"] == "129"


@pytest.mark.parametrize("levels", [(4e-3, 9e-3), (9e-3, 4e-3)])
def test_p_drawn_level_is_the_highest_edge(levels):
    results = results_of(p=(50, {"data": levels[0], "gate": levels[1]}))

    assert float(report_figures(results)["p_drawn_level_v"]) == 9e-3


@pytest.mark.parametrize("highest", CARRY_CASES)
@pytest.mark.parametrize("edge", ["falls", "complement falls"])
def test_carry_drawn_level_is_the_highest_edge_of_any_case(highest, edge):
    results = results_of(**{name: (20 + number, {"falls": 2e-3, "complement falls": 1e-3})
                            for number, name in enumerate(CARRY_CASES)})
    results[highest][1][edge] = 6e-3

    assert float(report_figures(results)["carry_drawn_level_v"]) == 6e-3


@pytest.mark.parametrize("levels", [(-2e-3, -5e-3), (-5e-3, -2e-3)])
def test_drawn_level_below_ground_keeps_its_sign(levels):
    results = results_of(p=(50, {"data": levels[0], "gate": levels[1]}),
                         **{name: (20, {"edge": levels[number % 2]}) for number, name in enumerate(CARRY_CASES)},
                         maj3=(5, {"first": levels[1], "second": levels[0]}))

    figures = report_figures(results)

    assert float(figures["p_drawn_level_v"]) == -2e-3
    assert float(figures["carry_drawn_level_v"]) == -2e-3
    assert float(figures["dcvs_drawn_level_v"]) == -2e-3


@pytest.mark.parametrize("levels", [(3e-5, 8e-5), (8e-5, 3e-5)])
def test_dcvs_figures_come_from_the_majority_gate(levels):
    results = results_of(maj3=(6, {"true tree A.B": levels[0], "complement tree A_N.B_N": levels[1]}))

    figures = report_figures(results, maj3=0.84)

    assert (figures["dcvs_maj3_margin"], figures["dcvs_margin"]) == ("6", "6")
    assert figures["dcvs_load_width_um"] == "0.84"
    assert figures["dcvs_fail_width_um"] == "5.04"
    assert float(figures["dcvs_drawn_level_v"]) == 8e-5
    assert figures["carry_margin"] == "20"


def test_dcvs_margin_does_not_enter_the_carry_margin():
    results = results_of(**{name: (25, {"edge": 1e-6}) for name in CARRY_CASES}, maj3=(3, {"edge": 1e-6}))

    figures = report_figures(results)

    assert (figures["carry_margin"], figures["dcvs_margin"]) == ("25", "3")


# ------------------------------------------------------------------------------
# Cells and deck
# ------------------------------------------------------------------------------

CELL_TEXTS = {"dapper_keeper_1": KEEPER, "dapper_to_dual_1": CONVERTER, "dapper_carry_buf_1": BUFFER,
              "dapper_xor2_1": XOR2, "dapper_carry_pass_1": CARRY, "dapper_maj3_1": MAJ3}


def netlist(**changed):
    """Every cell that the bench needs, with the given cells' text changed or, where None, left out."""
    changed = {f"dapper_{name}": value for name, value in changed.items()}
    if set(changed) - set(CELL_TEXTS):
        raise KeyError(f"no cell {' '.join(sorted(set(changed) - set(CELL_TEXTS)))}")
    texts = CELL_TEXTS | changed
    return "".join(value for value in texts.values() if value is not None)


def cells(**changed):
    return margin.read_subckts(netlist(**changed))


def keeper_cell(text):
    return margin.read_subckts(text)["dapper_keeper_1"]


def circuits_of(**changed):
    """The bench's circuits on the test cells, by name, and the time at which each transient stops."""
    circuits, stop = margin.build(cells(**changed), 5.0, "header.spice", "cells.spice")
    return {circuit.name: circuit for circuit in circuits}, stop


def deck_of(name, **changed):
    return circuits_of(**changed)[0][name].deck


def every_line():
    return [line for circuit in circuits_of()[0].values() for line in circuit.deck.lines]


def test_keeper_pair_is_found_with_its_terminals():
    devices = margin.keeper_devices(keeper_cell(KEEPER))

    assert [device.terminals for device in devices["A"]] == [("VPWR", "A_N", "A", "VPB")]
    assert [device.terminals for device in devices["A_N"]] == [("A_N", "A", "VPWR", "VPB")]
    assert margin.drawn_width_um(devices) == pytest.approx(0.42)


def test_keeper_drawn_as_fingers_counts_every_finger():
    keeper = KEEPER.replace("Cw0", "X2 A A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                                   "X3 VPWR A A_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nCw0")
    devices = margin.keeper_devices(keeper_cell(keeper))

    assert margin.drawn_width_um(devices) == pytest.approx(0.84)
    assert sum(line.startswith("XPKF") for line in deck_of("p", keeper_1=keeper).lines) == 4


@pytest.mark.parametrize("broken, counts", [
    ("X0 VPWR A_N X_N VPB", "0 on A, 1 on A_N"),
    ("X1 A_N VGND VPWR VPB", "1 on A, 0 on A_N"),
])
def test_missing_keeper_pfet_fails(broken, counts):
    keeper = re.sub(rf"^{broken.split()[0]} \S+ \S+ \S+ \S+", broken, KEEPER, flags=re.M)

    with pytest.raises(MarginError, match=counts):
        margin.keeper_devices(keeper_cell(keeper))


def test_keeper_pfet_on_ground_is_not_taken_for_the_pair():
    keeper = KEEPER.replace("X0 VPWR A_N A", "X0 VGND A_N A")

    with pytest.raises(MarginError, match="expected a keeper pfet on each pin, found 0 on A, 1 on A_N"):
        margin.keeper_devices(keeper_cell(keeper))


def with_keeper_width(width, names="01"):
    """The named keeper pfets drawn at the given width."""
    return re.sub(rf"^(X[{names}] .*) w=0\.42 ", rf"\1 w={width} ", KEEPER, flags=re.M)


def test_keeper_wider_than_a_finger_fails():
    with pytest.raises(MarginError, match="more than one finger"):
        margin.keeper_devices(keeper_cell(with_keeper_width("1.05")))


@pytest.mark.parametrize("width, microns", [("1.0", 1.0), ("1e-06", 1.0)])
def test_keeper_of_one_whole_finger_passes(width, microns):
    devices = margin.keeper_devices(keeper_cell(with_keeper_width(width)))

    assert margin.drawn_width_um(devices) == pytest.approx(microns)


@pytest.mark.parametrize("width", ["1.005", "1.005e-06"])
def test_keeper_one_grid_step_past_a_finger_fails(width):
    with pytest.raises(MarginError, match="is 1.005 um wide, more than one finger of 1 um"):
        margin.keeper_devices(keeper_cell(with_keeper_width(width)))


@pytest.mark.parametrize("widened", ["0", "1"])
def test_unequal_keeper_pfets_fail_either_way_round(widened):
    with pytest.raises(MarginError, match="the two keepers differ in size"):
        margin.keeper_devices(keeper_cell(with_keeper_width("0.84", widened)))


def test_keeper_with_a_multiplier_fails():
    with pytest.raises(MarginError, match="keeper X1 already has a multiplier"):
        margin.keeper_devices(keeper_cell(KEEPER.replace("l=0.15\nCw0", "l=0.15 m=2\nCw0")))


def test_keeper_on_an_inner_well_fails():
    keeper = KEEPER.replace("X1 A_N A VPWR VPB", "X1 A_N A VPWR a_5_9#")

    with pytest.raises(MarginError, match="keeper X1 reaches the inner node 'a_5_9#'"):
        margin.build(cells(keeper_1=keeper), 5.0, "header.spice", "cells.spice")


def test_subckt_without_ends_fails():
    with pytest.raises(MarginError, match="no .ends"):
        margin.read_subckts(KEEPER.replace(".ends dapper_keeper_1\n", ""))


def buffer_cell(text=BUFFER):
    return margin.read_subckts(text)["dapper_carry_buf_1"]


def test_buffer_pair_is_found_apart_from_its_inverters():
    devices = margin.keeper_devices(buffer_cell(), margin.BUFFER_SIDES)

    assert [device.name for device in devices["CI"]] == ["X3"]
    assert [device.name for device in devices["CI_N"]] == ["X0"]
    assert margin.drawn_width_um(devices) == pytest.approx(0.42)


@pytest.mark.parametrize("pfet, counts", [("X3", "0 on CI, 1 on CI_N"), ("X0", "1 on CI, 0 on CI_N")])
def test_buffer_without_one_pfet_of_its_pair_fails_before_any_deck(pfet, counts):
    text = re.sub(rf"^{pfet} .*\n", "", BUFFER, flags=re.M)

    with pytest.raises(MarginError, match=f"dapper_carry_buf_1: expected a keeper pfet on each pin, found {counts}"):
        margin.build(cells(carry_buf_1=text), 5.0, "header.spice", "cells.spice")


@pytest.mark.parametrize("pfet", ["X3", "X0"])
def test_unequal_buffer_pair_fails_either_way_round(pfet):
    text = re.sub(rf"^({pfet} .*) w=0\.42 ", r"\1 w=0.64 ", BUFFER, flags=re.M)

    with pytest.raises(MarginError, match="dapper_carry_buf_1: the two keepers differ in size"):
        margin.build(cells(carry_buf_1=text), 5.0, "header.spice", "cells.spice")


def test_buffer_pair_one_grid_step_past_a_finger_fails():
    text = re.sub(r"^(X[03] .*) w=0\.42 ", r"\1 w=1.005 ", BUFFER, flags=re.M)

    with pytest.raises(MarginError, match="is 1.005 um wide, more than one finger of 1 um"):
        margin.keeper_devices(buffer_cell(text), margin.BUFFER_SIDES)


def test_buffer_pair_on_an_inner_node_fails():
    text = BUFFER.replace("X3 CI CI_N VPWR VPB", "X3 CI CI_N VPWR a_5_9#")

    with pytest.raises(MarginError, match="buffer X3 reaches the inner node 'a_5_9#'"):
        margin.build(cells(carry_buf_1=text), 5.0, "header.spice", "cells.spice")


def test_circuits_hold_p_the_carry_cases_and_the_dcvs_gate_apart():
    circuits, stop = circuits_of()

    assert {name: [item.name for item in circuit.slices] for name, circuit in circuits.items()} == {
        "p": ["p"], "carry": list(CARRY_CASES), "dcvs": ["maj3"]}
    for name, circuit in circuits.items():
        lines = circuit.deck.lines
        assert lines[0] == f"* restorer ratio margin, {name} circuit"
        assert lines[1:3] == ['.include "header.spice"', '.include "cells.spice"']
        assert lines[3] == ".param " + " ".join(f"{item.parameter}=1e-06" for item in circuit.slices)
        assert lines[4] == "VDD vdd 0 {vdd}"
        assert lines[-1] == ".end"
    assert not any("keeper_bank" in line for line in circuits["dcvs"].deck.lines)
    assert not any("buffer_bank" in line for name in ("p", "dcvs") for line in circuits[name].deck.lines)

    # every slice switches twice, two windows apart, and is read one window after its last edge
    assert stop == pytest.approx(margin.LEAD_NS + 10.0 + 5.0 + margin.LEAD_NS)


def test_deck_puts_banks_only_beside_the_pairs_under_test():
    lines = every_line()
    text = "\n".join(lines)

    banks = [line for line in lines if "keeper_bank_" in line and line.startswith("X")]
    assert sorted(line.split()[0] for line in banks) == ["XCK3F0", "XCK3F1", "XGK3F0", "XGK3F1", "XMK3F0",
                                                         "XMK3F1", "XPKF0", "XPKF1", "XPLF0", "XPLF1"]
    assert "XPKF0 vdd p_x_n p_x vdd keeper_bank_0 count={p_fingers}" in text
    assert "XPKF1 p_x_n p_x vdd vdd keeper_bank_1 count={p_fingers}" in text
    assert "XPLF0 vdd p_y_n p_y vdd keeper_bank_0 count={p_fingers}" in text
    assert "XCK3F0 vdd c_c3_n c_c3 vdd keeper_bank_0 count={chain_fingers}" in text
    assert "XGK3F1 g_c3_n g_c3 vdd vdd keeper_bank_1 count={operand_fingers}" in text
    assert "XMK3F0 vdd m_c3_n m_c3 vdd keeper_bank_0 count={majority_fingers}" in text


def test_deck_puts_banks_beside_the_end_buffers_pair_in_the_buffer_cases():
    lines = every_line()
    text = "\n".join(lines)

    banks = [line for line in lines if "buffer_bank_" in line and line.startswith("X")]
    assert sorted(line.split()[0] for line in banks) == ["XCBEF0", "XCBEF1", "XGBEF0", "XGBEF1", "XMBEF0",
                                                         "XMBEF1"]
    assert "XCBEF0 cb_c4 cb_c4_n vdd vdd buffer_bank_0 count={chain_buffer_fingers}" in text
    assert "XCBEF1 vdd cb_c4 cb_c4_n vdd buffer_bank_1 count={chain_buffer_fingers}" in text
    assert "XGBEF0 gb_c4 gb_c4_n vdd vdd buffer_bank_0 count={operand_buffer_fingers}" in text
    assert "XMBEF1 vdd mb_c4 mb_c4_n vdd buffer_bank_1 count={majority_buffer_fingers}" in text


def test_buffer_bank_fingers_copy_the_buffers_own_pair():
    lines = deck_of("carry").lines

    assert lines.count(".subckt buffer_bank_0 d g s b count=1") == 1
    assert lines[lines.index(".subckt buffer_bank_0 d g s b count=1") + 1] == (
        "X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15 "
        "m={count} mult={max(count,1)}")
    assert lines[lines.index(".subckt buffer_bank_1 d g s b count=1") + 1] == (
        "X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15 "
        "m={count} mult={max(count,1)}")


def instances_of(lines, cell):
    return [line for line in lines if line.startswith("X") and line.split()[-1] == cell]


def test_every_p_node_and_every_carry_node_but_the_first_and_the_last_carries_a_keeper():
    lines = every_line()

    kept = sorted(line.split()[1] for line in instances_of(lines, "dapper_keeper_1"))
    carry = [f"{prefix}_c{stage}" for prefix in ("c", "g", "m", "cb", "gb", "mb") for stage in range(1, 4)]
    following = [f"{prefix}_e" for prefix in ("c", "g", "m", "cb", "gb", "mb")]
    assert kept == sorted(["p_x", "p_y", "g_p", "gb_p"] + carry + following)
    assert "XCK1 c_c1 c_c1_n 0 0 vdd vdd dapper_keeper_1" in lines
    for first in ("c_c0", "m_c0", "cb_c0", "mb_c0", "c_c4", "gb_c4"):
        assert not any(line.split()[1] == first for line in instances_of(lines, "dapper_keeper_1"))


def test_every_segment_ends_in_a_carry_buffer_that_drives_the_next_stage():
    lines = deck_of("carry").lines

    buffers = instances_of(lines, "dapper_carry_buf_1")
    for prefix in ("c", "g", "m", "cb", "gb", "mb"):
        tag = prefix.upper()
        assert f"X{tag}E {prefix}_c4 {prefix}_c4_n {prefix}_d {prefix}_d_n 0 0 vdd vdd dapper_carry_buf_1" in buffers
        assert (f"X{tag}S5 vdd 0 {prefix}_d {prefix}_d_n 0 vdd {prefix}_e {prefix}_e_n 0 0 vdd vdd "
                f"dapper_carry_pass_1") in lines
    assert not instances_of(every_line(), "dapper_restore_1")


def test_chain_segments_start_from_a_carry_buffer_on_ideal_sources():
    lines = deck_of("carry").lines

    drivers = [line for line in instances_of(lines, "dapper_carry_buf_1") if line.split()[0].endswith("D")]
    assert drivers == ["XCD c_c0_in c_c0_in_n c_c0 c_c0_n 0 0 vdd vdd dapper_carry_buf_1",
                       "XCBD cb_c0_in cb_c0_in_n cb_c0 cb_c0_n 0 0 vdd vdd dapper_carry_buf_1"]
    assert "VCD  c_c0_in    0  PWL(0n {vdd} 0.99n {vdd} 1.01n 0 10.99n 0 11.01n {vdd})" in lines
    assert "VCDN c_c0_in_n  0  PWL(0n 0 0.99n 0 1.01n {vdd} 10.99n {vdd} 11.01n 0)" in lines
    assert "XCS1 vdd 0 c_c0 c_c0_n 0 vdd c_c1 c_c1_n 0 0 vdd vdd dapper_carry_pass_1" in lines


@pytest.mark.parametrize("name, judged", [
    ("chain",           ["c_c3", "c_c4"]),
    ("operand",         ["g_c3", "g_c4"]),
    ("majority",        ["m_c3", "m_c4"]),
    ("chain_buffer",    ["cb_c4"]),
    ("operand_buffer",  ["gb_c4"]),
    ("majority_buffer", ["mb_c4"]),
])
def test_carry_cases_judge_the_widened_pairs_node_and_the_segments_last(name, judged):
    slices = {item.name: item for item in circuits_of()[0]["carry"].slices}

    edges = [(edge.time_ns, edge.node) for edge in slices[name].edges]
    assert edges == [(1.0, node) for node in judged] + [(11.0, f"{node}_n") for node in judged]
    assert slices[name].parameter == f"{name}_fingers"


@pytest.mark.parametrize("driver, widened", [("nokit", "keeper"), ("chain", "converter")])
def test_carry_case_that_does_not_exist_fails(driver, widened):
    with pytest.raises(MarginError, match=f"no carry case of driver {driver} with the {widened} widened"):
        margin.carry_case(driver, widened)


def test_deck_without_a_buffer_pair_cannot_widen_one():
    deck = margin.Deck(cells(), margin.keeper_devices(keeper_cell(KEEPER)))

    with pytest.raises(MarginError, match="the deck has no buffer pair to widen"):
        deck.buffer("XCE", "c_c4", "c_d", "chain_buffer_fingers")


def test_every_instance_and_source_of_a_circuit_has_its_own_name():
    for circuit in circuits_of()[0].values():
        names = [line.split()[0] for line in circuit.deck.lines if line[:1] in ("X", "V")]
        outside = [name for name, count in Counter(names).items() if count > 1 and name != "X1"]
        assert outside == [], circuit.name


def test_every_operand_comes_from_a_converter_on_an_ideal_source():
    lines = every_line()

    converters = instances_of(lines, "dapper_to_dual_1")
    names = sorted(line.split()[0] for line in converters)
    assert names == sorted(["XPA", "XPB", "XPC", "XPD", "XGA", "XGB", "XMA", "XMB", "XMC", "XGBA", "XGBB",
                            "XMBA", "XMBB", "XMBC"] + [f"XD{copy}{pin}" for copy in (1, 2, 3) for pin in "ABC"])
    sources = {line.split()[1] for line in lines if line.startswith("V")}
    for line in converters:
        name, source, true, complement = line.split()[:4]
        assert (source, complement) == (f"{true}_in", f"{true}_n")
        assert source in sources


def test_p_slice_takes_data_edges_in_one_copy_and_gate_edges_in_the_other():
    circuit = circuits_of()[0]["p"]
    deck = circuit.deck

    assert [(edge.name, edge.time_ns, edge.node) for edge in circuit.slices[0].edges] == [
        ("data edge, X falls", 1.0, "p_x"), ("gate edge, X falls", 1.0, "p_y"),
        ("data edge, X_N falls", 11.0, "p_x_n"), ("gate edge, X_N falls", 11.0, "p_y_n")]
    assert "VPA  p_a_in  0  PWL(0n {vdd} 0.99n {vdd} 1.01n 0 10.99n 0 11.01n {vdd})" in deck.lines
    assert "VPB  p_b_in  0  PWL(0n 0)" in deck.lines
    assert "VPC  p_c_in  0  PWL(0n {vdd})" in deck.lines
    assert "VPD  p_d_in  0  PWL(0n 0 0.99n 0 1.01n {vdd} 10.99n {vdd} 11.01n 0)" in deck.lines
    assert "XPA p_a_in p_a p_a_n 0 0 vdd vdd dapper_to_dual_1" in deck.lines
    assert "XPX p_a p_a_n p_b p_b_n p_x p_x_n 0 0 vdd vdd dapper_xor2_1" in deck.lines
    assert "XPK p_x p_x_n 0 0 vdd vdd dapper_keeper_1" in deck.lines


@pytest.mark.parametrize("circuit", ["p", "carry"])
def test_bank_fingers_copy_the_drawn_device(circuit):
    lines = deck_of(circuit).lines

    assert lines.count(".subckt keeper_bank_0 d g s b count=1") == 1
    bank = lines[lines.index(".subckt keeper_bank_0 d g s b count=1") + 1]
    assert bank == ("X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15 "
                    "m={count} mult={max(count,1)}")


def test_carry_stage_one_of_the_operand_case_selects_g():
    deck = deck_of("carry")

    assert "VGA  g_a_in  0  PWL(0n {vdd} 0.99n {vdd} 1.01n 0 10.99n 0 11.01n {vdd})" in deck.lines
    assert "XGS1 0 vdd vdd 0 g_a g_a_n g_c1 g_c1_n 0 0 vdd vdd dapper_carry_pass_1" in deck.lines
    assert "XGS2 vdd 0 g_c1 g_c1_n 0 vdd g_c2 g_c2_n 0 0 vdd vdd dapper_carry_pass_1" in deck.lines
    assert "XGX g_a g_a_n g_b g_b_n g_p g_p_n 0 0 vdd vdd dapper_xor2_1" in deck.lines
    assert "XGXK g_p g_p_n 0 0 vdd vdd dapper_keeper_1" in deck.lines


@pytest.mark.parametrize("missing", margin.NEEDED)
def test_netlist_without_a_needed_cell_fails(missing):
    with pytest.raises(MarginError, match=f"the netlist holds no {missing}$"):
        margin.build(cells(**{missing.removeprefix("dapper_"): None}), 5.0, "header.spice", "cells.spice")


def test_netlist_without_two_cells_names_both():
    with pytest.raises(MarginError, match="holds no dapper_keeper_1 and no dapper_to_dual_1"):
        margin.build(cells(keeper_1=None, to_dual_1=None), 5.0, "header.spice", "cells.spice")


# ------------------------------------------------------------------------------
# DCVS loads
# ------------------------------------------------------------------------------

def maj3_cell(text=MAJ3):
    return margin.read_subckts(text)["dapper_maj3_1"]


@pytest.mark.parametrize("first, second", [(TRUE_LOAD, COMPLEMENT_LOAD), (COMPLEMENT_LOAD, TRUE_LOAD)])
def test_loads_are_found_with_the_pair_in_either_order(first, second):
    loads = margin.dcvs_loads(maj3_cell(MAJ3.replace(TRUE_LOAD + COMPLEMENT_LOAD, first + second)))

    assert (loads.true_node, loads.complement_node) == ("a_27_47#", "a_300_47#")
    assert [device.name for device in loads.devices["a_27_47#"]] == ["X10"]
    assert [device.name for device in loads.devices["a_300_47#"]] == ["X11"]
    assert margin.drawn_width_um(loads.devices) == pytest.approx(0.42)


def test_loads_do_not_depend_on_the_schematic_names():
    renamed = MAJ3.replace("a_27_47#", "Y").replace("a_300_47#", "Y_N")

    loads = margin.dcvs_loads(maj3_cell(renamed))

    assert (loads.true_node, loads.complement_node) == ("Y", "Y_N")


def test_output_inverter_pfets_are_not_taken_for_loads():
    loads = margin.dcvs_loads(maj3_cell())

    names = {device.name for devices in loads.devices.values() for device in devices}
    assert names == {"X10", "X11"}


def test_loads_drawn_as_fingers_count_every_finger():
    fingers = (TRUE_LOAD + COMPLEMENT_LOAD
               + "X16 a_27_47# a_300_47# VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
               + "X17 a_300_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n")

    loads = margin.dcvs_loads(maj3_cell(MAJ3.replace(TRUE_LOAD + COMPLEMENT_LOAD, fingers)))

    assert margin.drawn_width_um(loads.devices) == pytest.approx(0.84)


@pytest.mark.parametrize("missing", [TRUE_LOAD, COMPLEMENT_LOAD])
def test_missing_load_fails(missing):
    with pytest.raises(MarginError, match="expected one pair of cross-coupled load pfets from VPWR, found 0"):
        margin.dcvs_loads(maj3_cell(MAJ3.replace(missing, "")))


@pytest.mark.parametrize("widened", [TRUE_LOAD, COMPLEMENT_LOAD])
def test_unequal_loads_fail(widened):
    text = MAJ3.replace(widened, widened.replace("w=0.42", "w=0.84"))

    with pytest.raises(MarginError, match="the two loads differ in size"):
        margin.dcvs_loads(maj3_cell(text))


def test_load_with_an_extra_finger_on_one_side_fails():
    text = MAJ3.replace(TRUE_LOAD, TRUE_LOAD + "X16 a_27_47# a_300_47# VPWR VPB sky130_fd_pr__pfet_01v8 "
                                              "w=0.42 l=0.15\n")

    with pytest.raises(MarginError, match="the two loads differ in size"):
        margin.dcvs_loads(maj3_cell(text))


def test_load_one_grid_step_past_a_finger_fails():
    text = MAJ3.replace(TRUE_LOAD, TRUE_LOAD.replace("w=0.42", "w=1.005")).replace(
        COMPLEMENT_LOAD, COMPLEMENT_LOAD.replace("w=0.42", "w=1.005"))

    with pytest.raises(MarginError, match="load X1[01] is 1.005 um wide, more than one finger"):
        margin.dcvs_loads(maj3_cell(text))


def test_second_cross_coupled_pair_fails():
    text = MAJ3.replace(TRUE_LOAD, TRUE_LOAD
                        + "X16 X X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                        + "X17 X_N X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n")

    with pytest.raises(MarginError, match="found 2"):
        margin.dcvs_loads(maj3_cell(text))


def test_tree_gated_by_both_rails_fails():
    text = MAJ3.replace("X5 a_300_47# A_N a_400_47#", "X5 a_300_47# A a_400_47#")

    with pytest.raises(MarginError, match="cannot tell the true tree from its complement"):
        margin.dcvs_loads(maj3_cell(text))


def test_load_on_a_port_fails():
    inverter = [line for line in MAJ3.splitlines(True) if line.startswith(("X14 ", "X15 "))]
    text = MAJ3.replace("".join(inverter), "").replace("a_300_47#", "X_N")
    deck = margin.Deck(cells(maj3_1=text), {})

    with pytest.raises(MarginError, match="a load holds a port"):
        deck.probed("dapper_maj3_1")


# ------------------------------------------------------------------------------
# Majority and DCVS slices
# ------------------------------------------------------------------------------

def conducting(state):
    """The paths of each tree of the majority gate that conduct with A, B and C at the given levels."""
    a, b, c = state
    true = {"A.B": a and b, "C.A": c and a, "C.B": c and b}
    complement = {"A_N.B_N": not a and not b, "C_N.A_N": not c and not a, "C_N.B_N": not c and not b}
    return {"true": {path for path, on in true.items() if on},
            "complement": {path for path, on in complement.items() if on}}


def test_maj3_states_turn_on_each_path_alone_once():
    seen = []
    for states in margin.MAJ3_PATHS:
        for (before, tree_before, _), (state, tree, path) in zip(states, states[1:]):
            paths = conducting(state)
            assert paths[tree] == {path}
            assert paths[{"true": "complement", "complement": "true"}[tree]] == set()
            assert tree != tree_before
            seen.append(path)
        first = conducting(states[0][0])
        assert not first[states[1][1]]
    assert sorted(seen) == ["A.B", "A_N.B_N", "C.A", "C.B", "C_N.A_N", "C_N.B_N"]


def test_majority_gate_drives_the_segment_with_ports_as_the_cell_declares():
    circuit = circuits_of()[0]["carry"]
    deck, slices = circuit.deck, circuit.slices

    assert "XMG m_a m_b m_cin m_a_n m_b_n m_cin_n m_c0 m_c0_n 0 0 vdd vdd dapper_maj3_1" in deck.lines
    assert "XMS1 vdd 0 m_c0 m_c0_n 0 vdd m_c1 m_c1_n 0 0 vdd vdd dapper_carry_pass_1" in deck.lines
    assert "VMB  m_b_in  0  PWL(0n {vdd} 0.99n {vdd} 1.01n 0 10.99n 0 11.01n {vdd})" in deck.lines
    assert "VMA  m_a_in  0  PWL(0n {vdd})" in deck.lines
    assert "VMC  m_cin_in  0  PWL(0n 0)" in deck.lines
    majority = slices[[item.name for item in slices].index("majority")]
    assert [(edge.time_ns, edge.node) for edge in majority.edges] == [
        (1.0, "m_c3"), (1.0, "m_c4"), (11.0, "m_c3_n"), (11.0, "m_c4_n")]


def probed_copy(lines):
    start = lines.index(next(line for line in lines if line.startswith(".subckt dapper_maj3_1_probed ")))
    return lines[start:lines.index(".ends", start) + 1]


def test_probed_copy_holds_the_cell_and_the_banks_inside_it():
    deck = deck_of("dcvs")

    copy = probed_copy(deck.lines)
    assert copy[0] == (".subckt dapper_maj3_1_probed A B C A_N B_N C_N X X_N VGND VNB VPB VPWR a_27_47# a_300_47# "
                       "count=1")
    assert copy[1:-3] == [line for line in MAJ3.splitlines()[1:-1]]
    assert copy[-3:] == [
        "XLOADBANK0 a_27_47# a_300_47# VPWR VPB dapper_maj3_1_load_bank_0 count={count}",
        "XLOADBANK1 VPWR a_27_47# a_300_47# VPB dapper_maj3_1_load_bank_1 count={count}",
        ".ends",
    ]
    bank = deck.lines[deck.lines.index(".subckt dapper_maj3_1_load_bank_1 d g s b count=1") + 1]
    assert bank == ("X1 d g s b sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15 "
                    "m={count} mult={max(count,1)}")


def test_probed_copies_are_joined_as_the_copy_declares():
    deck = deck_of("dcvs")

    assert ("XD1 d1_a d1_b d1_c d1_a_n d1_b_n d1_c_n d1_x d1_x_n 0 0 vdd vdd d1_y_n d1_y dapper_maj3_1_probed "
            "count={dcvs_fingers}") in deck.lines
    assert ("XD2 d2_a d2_b d2_c d2_a_n d2_b_n d2_c_n d2_x d2_x_n 0 0 vdd vdd d2_y_n d2_y dapper_maj3_1_probed "
            "count={dcvs_fingers}") in deck.lines
    assert "dcvs_fingers=1e-06" in next(line for line in deck.lines if line.startswith(".param "))


def test_maj3_edges_probe_the_node_that_each_tree_pulls_down():
    circuits, stop = circuits_of()
    deck, maj3 = circuits["dcvs"].deck, circuits["dcvs"].slices[0]

    assert (maj3.name, maj3.parameter) == ("maj3", "dcvs_fingers")
    assert [(edge.time_ns, edge.node) for edge in maj3.edges] == [
        (1.0, "d1_y_n"), (1.0, "d2_y"), (1.0, "d3_y_n"), (11.0, "d1_y"), (11.0, "d2_y_n"), (11.0, "d3_y")]
    assert "VD1A  d1_a_in  0  PWL(0n 0 0.99n 0 1.01n {vdd} 10.99n {vdd} 11.01n 0)" in deck.lines
    assert "VD2B  d2_b_in  0  PWL(0n {vdd})" in deck.lines
    assert "VD3C  d3_c_in  0  PWL(0n 0 0.99n 0 1.01n {vdd} 10.99n {vdd} 11.01n 0)" in deck.lines
    assert stop == pytest.approx(margin.LEAD_NS + 10.0 + 5.0 + margin.LEAD_NS)


def test_deck_does_not_change_the_cells_it_was_given():
    given = cells()

    margin.build(given, 5.0, "header.spice", "cells.spice")

    assert "dapper_maj3_1_probed" not in given


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_level_is_interpolated():
    assert margin.level_at([0.0, 1.0, 2.0], [1.8, 1.0, 0.0], 1.5) == pytest.approx(0.5)


def test_level_after_the_run_fails():
    with pytest.raises(MarginError, match="outside the run"):
        margin.level_at([0.0, 1.0], [1.8, 0.0], 1.5)


def test_time_that_does_not_rise_fails():
    with pytest.raises(MarginError, match="does not rise"):
        margin.level_at([0.0, 1.0, 1.0], [1.8, 0.5, 0.0], 0.5)


@pytest.mark.parametrize("values, length, message", [
    ([0.1], None, "1 points"),
    ([0.1, math.nan, 0.0], None, "not a number"),
    ([0.1, 0.0], 3, "against 3"),
])
def test_garbled_vector_fails(values, length, message):
    with pytest.raises(MarginError, match=message):
        margin.check_wave("p_x", values, length)


class FakeSpice:
    """Vectors as ngspice would hand them over, or not."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise SpiceError(f"ngspice has no vector {name}")
        return self.vectors[name]


def slice_of_one_edge():
    return margin.Slice("p", "p_fingers", [margin.Edge("data edge, X falls", 1.0, "p_x")])


def test_levels_read_one_window_after_the_edge():
    spice = FakeSpice({"time": [0.0, 4e-9, 8e-9], "p_x": [1.8, 0.5, 0.0]})

    assert margin.levels(spice, slice_of_one_edge(), 5.0, 8.0) == {"data edge, X falls": pytest.approx(0.25)}


def test_missing_node_vector_fails():
    spice = FakeSpice({"time": [0.0, 4e-9, 8e-9]})

    with pytest.raises(SpiceError, match="no vector p_x"):
        margin.levels(spice, slice_of_one_edge(), 5.0, 8.0)


def test_transient_that_ends_early_fails():
    spice = FakeSpice({"time": [0.0, 4e-9, 7e-9], "p_x": [1.8, 0.5, 0.0]})

    with pytest.raises(MarginError, match="ended at"):
        margin.levels(spice, slice_of_one_edge(), 5.0, 8.0)


class SteppedSpice:
    """Answers each transient as a slice whose node falls in time below its own limit."""

    def __init__(self, limits, nodes, stop_ns):
        self.limits, self.nodes, self.stop_ns = limits, nodes, stop_ns
        self.counts, self.transients = {}, 0
        self.circuit, self.rounds, self.commands = None, {}, []

    def command(self, text):
        self.commands.append(text.split()[0])
        if text.startswith("alterparam"):
            name, value = text.split()[1].split("=")
            self.counts[name] = float(value)
        elif text.startswith("tran"):
            self.transients += 1
            self.rounds[self.circuit] = self.rounds.get(self.circuit, 0) + 1
        elif text.startswith("source"):
            self.circuit = Path(text.split()[1]).stem
        elif text == "remcirc":
            self.circuit = None

    def vector(self, name):
        points = int(self.stop_ns * 2) + 1
        if name == "time":
            return [index * 0.5e-9 for index in range(points)]
        parameter = self.nodes[name]
        ratio = round(self.counts[parameter]) + 1
        return [0.0 if ratio < self.limits[parameter] else 1.8] * points


def limits_of(p, keepers, buffers, dcvs):
    """Finger parameters' limits, the carry cases in the order chain, operand and majority."""
    return ({"p_fingers": p, "dcvs_fingers": dcvs}
            | {f"{name}_fingers": limit for name, limit in zip(KEEPER_CASES, keepers)}
            | {f"{name}_fingers": limit for name, limit in zip(BUFFER_CASES, buffers)})


@pytest.mark.parametrize("limits", [
    limits_of(9,  (30, 17, 21), (25, 26, 27), 5),
    limits_of(30, (17, 9, 12),  (14, 13, 15), 40),
    limits_of(30, (17, 19, 8),  (12, 7, 30),  2),
])
def test_slices_are_bisected_in_step_each_to_its_own_limit(tmp_path, limits):
    circuits, stop = margin.build(cells(), 5.0, "header.spice", "cells.spice")
    slices = [item for circuit in circuits for item in circuit.slices]
    nodes = {edge.node: item.parameter for item in slices for edge in item.edges}
    spice = SteppedSpice(limits, nodes, stop)

    results = margin.run(spice, circuits, 5.0, stop, tmp_path)

    assert {name: ratio for name, (ratio, _) in results.items()} == {
        item.name: limits[item.parameter] for item in slices}
    assert set(spice.rounds) == {"margin_p", "margin_carry", "margin_dcvs"}
    assert all(rounds <= 2 + math.ceil(math.log2(63)) for rounds in spice.rounds.values())
    assert spice.commands.count("source") == spice.commands.count("remcirc") == 3
    figures = report_figures(results)
    assert figures["carry_margin"] == str(min(limits[f"{name}_fingers"] for name in CARRY_CASES))
    assert figures["carry_buffer_margin"] == str(min(limits[f"{name}_fingers"] for name in BUFFER_CASES))
    assert figures["dcvs_margin"] == str(limits["dcvs_fingers"])


def test_slice_past_64_goes_on_in_step_after_the_others_are_decided(tmp_path):
    limits = limits_of(300, (17, 19, 18), (20, 70, 16), 4)
    circuits, stop = margin.build(cells(), 5.0, "header.spice", "cells.spice")
    slices = [item for circuit in circuits for item in circuit.slices]
    nodes = {edge.node: item.parameter for item in slices for edge in item.edges}
    spice = SteppedSpice(limits, nodes, stop)

    results = margin.run(spice, circuits, 5.0, stop, tmp_path)

    assert results["p"][0] == 300
    assert results["operand_buffer"][0] == 70
    assert report_figures(results)["carry_margin"] == "16"


def test_circuit_whose_drawn_keepers_fail_takes_one_transient(tmp_path):
    limits = limits_of(2, (1, 1, 1), (1, 1, 1), 4)
    circuits, stop = margin.build(cells(), 5.0, "header.spice", "cells.spice")
    nodes = {edge.node: item.parameter for circuit in circuits for item in circuit.slices for edge in item.edges}
    spice = SteppedSpice(limits, nodes, stop)

    results = margin.run(spice, circuits, 5.0, stop, tmp_path)

    assert spice.rounds["margin_carry"] == 1
    assert spice.rounds["margin_p"] == 7
    assert report_figures(results)["carry_margin"] == "1"


def test_each_circuit_is_written_beside_the_log(tmp_path):
    circuits, stop = margin.build(cells(), 5.0, "header.spice", "cells.spice")
    limits = limits_of(9, (9, 9, 9), (9, 9, 9), 9)
    nodes = {edge.node: item.parameter for circuit in circuits for item in circuit.slices for edge in item.edges}

    margin.run(SteppedSpice(limits, nodes, stop), circuits, 5.0, stop, tmp_path)

    for circuit in circuits:
        written = (tmp_path / f"margin_{circuit.name}.sp").read_text()
        assert written == "\n".join(circuit.deck.lines) + "\n"


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def environment(tmp_path, header_text, netlist_text=netlist(), process="tt", vdd="1.8", temp="25"):
    header, cells_path = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(header_text)
    cells_path.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells_path), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temp, "SIGNOFF_SEED": ""}


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_TEMP"])
def test_missing_setting_fails(tmp_path, capsys, name):
    settings = environment(tmp_path, ".temp 25\n")
    del settings[name]

    assert margin.main(settings) == 1
    assert f"{name} is not set" in capsys.readouterr().err


def test_garbled_temperature_fails(tmp_path, capsys):
    settings = environment(tmp_path, ".temp 25\n", temp="hot")

    assert margin.main(settings) == 1
    assert "SIGNOFF_TEMP is not a number: hot" in capsys.readouterr().err


@pytest.mark.parametrize("process, vdd, temp", [("ss", "1.6", "27"), ("ff", "1.8", "25"), ("nokit", "1.8", "25")])
def test_corner_with_no_window_fails_before_ngspice(tmp_path, capsys, process, vdd, temp):
    settings = environment(tmp_path, ".temp 25\n", process=process, vdd=vdd, temp=temp)

    assert margin.main(settings) == 1
    assert f"dapper.studies.margin: no addition window for process {process} at {vdd} V and {temp} C" in \
        capsys.readouterr().err
    assert not (tmp_path / "ngspice.log").exists()


@pytest.mark.parametrize("missing", margin.NEEDED)
def test_missing_cell_fails_before_ngspice(tmp_path, capsys, missing):
    settings = environment(tmp_path, ".temp 25\n", netlist(**{missing.removeprefix("dapper_"): None}))

    assert margin.main(settings) == 1
    captured = capsys.readouterr()
    assert f"dapper.studies.margin: the netlist holds no {missing}\n" in captured.err
    assert "margin" not in captured.out
    assert not (tmp_path / "ngspice.log").exists()


def test_models_that_cannot_be_read_fail_the_run(tmp_path, capsys):
    settings = environment(tmp_path, f".lib {tmp_path}/nokit.lib.spice tt\n.temp 25\n.param vdd=1.8\n")

    assert margin.main(settings) == 1
    captured = capsys.readouterr()
    assert "dapper.studies.margin: ngspice failed" in captured.err
    assert "margin =" not in captured.out
