# ==============================================================================
# test_logic.py  Liberty functions, dual-rail pins and when strings
# ==============================================================================

import itertools
from pathlib import Path

import pytest

from dapper import netlist
from dapper.views.logic import (Function, FunctionError, condition, driving_rails, legal, levels_of, primaries, rails,
                          states)
from dapper.netlist import Cell, Device

REPOSITORY = Path(__file__).resolve().parents[2]


def truth_table(function, pins):
    return {values: function(dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))}


# ------------------------------------------------------------------------------
# Parsing and evaluation
# ------------------------------------------------------------------------------

def test_xor_truth_table():
    assert truth_table(Function("A^B"), "AB") == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}


def test_inverted_xor_truth_table():
    assert truth_table(Function("!(A^B)"), "AB") == {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}


def test_and_binds_before_or_and_not_before_and():
    # (A & !B) | C; read as A & !(B | C) it would differ at (1, 0, 1), as A & (!B | C) at (0, 0, 1)
    assert truth_table(Function("A&!B|C"), "ABC") == {
        (0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 1, (1, 0, 1): 1, (1, 1, 0): 0, (1, 1, 1): 1,
    }


def test_star_and_plus_spellings():
    spelled = truth_table(Function("A*!B+C"), "ABC")

    assert spelled == truth_table(Function("A&!B|C"), "ABC")


def test_constants():
    assert Function("1")({}) == 1
    assert Function("0|A")({"A": 1}) == 1
    assert Function("!1")({}) == 0


def test_xor_binds_before_and_as_in_liberty():
    assert truth_table(Function("A&B^C"), "ABC") == truth_table(Function("A&(B^C)"), "ABC")


def test_pins():
    assert Function("A&!B|C").pins() == {"A", "B", "C"}
    assert Function("1").pins() == set()


def test_missing_level_refused():
    with pytest.raises(FunctionError, match="reads B"):
        Function("A^B")({"A": 1})


@pytest.mark.parametrize("text, message", [
    ("A^", "ends too soon"),
    ("(A", "ends too soon"),
    ("A $ B", "cannot read"),
    ("A)", "unexpected '\\)'"),
    ("A B", "unexpected 'B'"),
    ("&A", "unexpected '&'"),
    ("", "ends too soon"),
])
def test_malformed_function_refused(text, message):
    with pytest.raises(FunctionError, match=message):
        Function(text)


# ------------------------------------------------------------------------------
# Verilog text
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("A^B", "(A ^ B)"),
    ("!(A^B)", "~(A ^ B)"),
    ("A&!B|C", "((A & ~B) | C)"),
    ("A", "A"),
    ("!A", "~A"),
    ("1", "1'b1"),
])
def test_verilog(text, expected):
    assert Function(text).verilog() == expected


# ------------------------------------------------------------------------------
# Dual-rail pins
# ------------------------------------------------------------------------------

def test_rails_pair_each_pin_with_its_complement():
    assert rails(["A", "A_N", "B", "B_N"]) == {"A": "A_N", "B": "B_N"}


def test_rails_order_does_not_matter():
    assert rails(["A_N", "B_N", "B", "A"]) == {"A": "A_N", "B": "B_N"}


def test_rails_single_and_lone_complement():
    assert rails(["A", "B_N", "C"]) == {"A": None, "B_N": None, "C": None}


def test_levels_of_drives_complement_opposite():
    pins = {"A": "A_N", "B": None}

    assert levels_of(pins, {"A": 1, "B": 0}) == {"A": 1, "A_N": 0, "B": 0}
    assert levels_of(pins, {"A": 0, "B": 1}) == {"A": 0, "A_N": 1, "B": 1}


def test_states_count_up_in_name_order():
    assert list(states({"B": None, "A": "A_N"})) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert list(states({})) == [{}]


# ------------------------------------------------------------------------------
# When strings
# ------------------------------------------------------------------------------

def test_condition():
    assert condition({"B": 0, "A": 1}) == "A&!B"
    assert condition({"A": 0}) == "!A"
    assert condition({}) == "1"


def test_legal():
    assert legal({"B": "B_N", "A": "A_N"}) == "(A ^ A_N) & (B ^ B_N)"
    assert legal({"A": "A_N", "C": None}) == "(A ^ A_N)"
    assert legal({"C": None}) == "1"


# ------------------------------------------------------------------------------
# Rails that drive an output
# ------------------------------------------------------------------------------

def load_cell(name):
    return netlist.load(REPOSITORY / "cells" / f"{name}.cdl", REPOSITORY / "cells" / f"{name}.toml")


def drivers(cell, related, side, pin):
    pins = primaries(cell)
    before = levels_of(pins, side | {related: 0})
    after = levels_of(pins, side | {related: 1})
    moved = {related, pins[related]} - {None}
    return driving_rails(cell, moved, before, after, pin)


@pytest.mark.parametrize("b, x, x_n", [(0, {"A"}, {"A_N"}), (1, {"A_N"}, {"A"})])
def test_xor_data_edge_driven_through_the_device_that_is_on(b, x, x_n):
    cell = load_cell("dapper_xor2_1")

    assert drivers(cell, "A", {"B": b}, "X") == x
    assert drivers(cell, "A", {"B": b}, "X_N") == x_n


def test_xor_gate_edge_driven_by_both_rails():
    cell = load_cell("dapper_xor2_1")

    assert drivers(cell, "B", {"A": 1}, "X") == {"B", "B_N"}


def test_restore_output_driven_by_its_inverter_input():
    cell = load_cell("dapper_restore_1")

    assert drivers(cell, "A", {}, "X") == {"A_N"}
    assert drivers(cell, "A", {}, "X_N") == {"A"}


def test_carry_pass_data_edge_and_idle_select():
    cell = load_cell("dapper_carry_pass_1")

    assert drivers(cell, "CI", {"P": 1, "G": 0}, "CO") == {"CI"}
    assert drivers(cell, "CI", {"P": 0, "G": 0}, "CO") == set()


def test_inner_gate_followed_to_both_trees():
    # DCVS: the output inverter reads an inner node that both trees and the cross-coupled loads set
    cell = load_cell("dapper_maj3_1")

    assert drivers(cell, "A", {"B": 1, "C": 0}, "X") == {"A", "A_N"}


def test_feedback_loop_of_inner_nets_ends():
    devices = [Device("M1", "pfet", "Y", "Z", "VPWR", 84, 30), Device("M2", "pfet", "Z", "Y", "VPWR", 84, 30),
               Device("M3", "nfet", "Y", "A", "VGND", 84, 30), Device("M4", "nfet", "X", "Y", "VGND", 84, 30)]
    cell = Cell("loop", ["A", "X", "VPWR", "VGND", "VPB", "VNB"], devices, directions={"A": "input", "X": "output"})

    assert driving_rails(cell, {"A"}, {"A": 0}, {"A": 1}, "X") == {"A"}

