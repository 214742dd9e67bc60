# ==============================================================================
# test_model_delays.py  Verilog models switch at their Liberty delays
# ==============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from dapper import netlist
from dapper.views import liberty, logic, verilog

REPOSITORY    = Path(__file__).resolve().parents[2]
TYPICAL       = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
TRUE_RAIL_BUG = REPOSITORY / "tests" / "faults" / "true_rail_assign.sed"
PERIOD_PS     = 10000
SWITCH_PS     = 5000
LEAD_PS       = 1
TOLERANCE_PS  = 2
EVENT         = re.compile(r"(\d+) (\w+) ([01xz])")
FINISH        = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")


def load_cell(name):
    return netlist.load(REPOSITORY / "cells" / f"{name}.cdl", REPOSITORY / "cells" / f"{name}.toml", empty=True)


CELLS = [path.stem for path in sorted((REPOSITORY / "cells").glob("*.toml")) if logic.outputs(load_cell(path.stem))]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    related: str
    side:    tuple
    edge:    int
    order:   tuple

    def levels(self, pins, edge):
        return logic.levels_of(pins, dict(self.side) | {self.related: edge})

    def __str__(self):
        side = logic.condition(dict(self.side))
        return f"{self.related} {'rising' if self.edge else 'falling'} when {side}, {' then '.join(self.order)}"


def plan(cell):
    """Each input pair switched both ways under every side state, with either rail first."""
    pins = logic.primaries(cell)
    cases = []
    for related in sorted(pins):
        complement = pins[related]
        orders = [(related, complement), (complement, related)] if complement else [(related,)]
        others = {pin: pair for pin, pair in pins.items() if pin != related}
        for side in logic.states(others):
            for edge in (1, 0):
                cases += [Case(related, tuple(sorted(side.items())), edge, order) for order in orders]
    return cases


# ------------------------------------------------------------------------------
# Bench and simulation
# ------------------------------------------------------------------------------

def bench(cell, cases):
    pins = logic.primaries(cell)
    inputs, outputs = logic.driven(cell), logic.outputs(cell)
    ports = ", ".join(f".{pin}({pin})" for pin in inputs + outputs)
    lines = ["`timescale 1ps / 1ps", "module bench;", f"    reg  {', '.join(inputs)};",
             f"    wire {', '.join(outputs)};", f"    {cell.name} dut ({ports});"]
    lines += [f'    always @({pin}) $display("%0t {pin} %b", $time, {pin});' for pin in outputs]

    # every case settles for SWITCH_PS, then its pair switches one rail at a time
    schedule = {}
    for number, case in enumerate(cases):
        start = number * PERIOD_PS
        schedule.setdefault(start, []).extend(sorted(case.levels(pins, 1 - case.edge).items()))
        after = case.levels(pins, case.edge)
        for rank, pin in enumerate(case.order):
            schedule.setdefault(start + SWITCH_PS + rank * LEAD_PS, []).append((pin, after[pin]))
    lines.append("    initial begin")
    now = 0
    for time in sorted(schedule):
        settings = " ".join(f"{pin} = 1'b{level};" for pin, level in schedule[time])
        lines.append(f"        #{time - now} {settings}")
        now = time
    lines += [f"        #{len(cases) * PERIOD_PS - now} $display(\"done\");", "        $finish;", "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def read_events(text):
    """(time in ps, pin, value) of each output change; any other line but the end's is refused."""
    events, done = [], False
    for line in text.splitlines():
        match = EVENT.fullmatch(line.strip())
        if match and not done:
            events.append((int(match.group(1)), match.group(2), match.group(3)))
        elif line.strip() == "done" and not done:
            done = True
        elif not (done and FINISH.fullmatch(line.strip())):
            raise ValueError(f"cannot read the simulator's line '{line}'")
    if not done:
        raise ValueError("the bench stopped before its last case")
    return events


def simulate(cell, model, cases, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise FileNotFoundError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench(cell, cases))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"),
                               str(model)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise RuntimeError(f"iverilog on {model}: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True, timeout=120)
    if ran.returncode != 0 or ran.stderr.strip():
        raise RuntimeError(f"vvp on {model}: {ran.stderr.strip()}")
    return read_events(ran.stdout)


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def expected(arcs, pin, case, pins, rising):
    """Times at which pin may move: each rail's switch plus the delay of its arc that holds in the side state."""
    side = logic.levels_of({p: c for p, c in pins.items() if p != case.related}, dict(case.side))
    switched = {rail: SWITCH_PS + rank * LEAD_PS for rank, rail in enumerate(case.order)}
    kind = "cell_rise" if rising else "cell_fall"
    return sorted(switched[related] + 1000 * verilog.middle(arc.tables[kind])
                  for (out, related, when), arc in arcs.items()
                  if out == pin and related in switched and logic.Function(when)(side))


def judge(cell, arcs, cases, events):
    """Every output change held to its arc's delay, with no change where the function stays."""
    pins = logic.primaries(cell)
    functions = {pin: logic.Function(cell.functions[pin]) for pin in logic.outputs(cell)}
    misses, changes = [], 0
    for number, case in enumerate(cases):
        start = number * PERIOD_PS
        for pin, function in functions.items():
            old, new = function(case.levels(pins, 1 - case.edge)), function(case.levels(pins, case.edge))
            held = [value for time, name, value in events if name == pin and time < start + SWITCH_PS]
            moves = [(time - start, value) for time, name, value in events
                     if name == pin and start + SWITCH_PS <= time < start + PERIOD_PS]
            if not held or held[-1] != str(old):
                misses.append(f"{cell.name} {pin}, {case}: holds {held[-1] if held else 'nothing'} before the "
                              f"switch, not {old}")
                continue
            if old == new:
                if moves:
                    misses.append(f"{cell.name} {pin}, {case}: moves at {moves[0][0] - SWITCH_PS} ps though its "
                                  f"function stays {old}")
                continue
            changes += 1
            if [value for _, value in moves] != [str(new)]:
                misses.append(f"{cell.name} {pin}, {case}: moves through {[value for _, value in moves]}, not once "
                              f"to {new}")
                continue
            times = expected(arcs, pin, case, pins, bool(new))
            seen = moves[0][0]
            if not times or min(abs(seen - time) for time in times) > TOLERANCE_PS:
                misses.append(f"{cell.name} {pin}, {case}: moves {seen - SWITCH_PS} ps after the first rail, "
                              f"against {', '.join(f'{time - SWITCH_PS:.1f}' for time in times) or 'no arc'} ps")
    return misses, changes


def run_model(name, model, folder):
    cell = load_cell(name)
    cases = plan(cell)
    return judge(cell, liberty.read_arcs(TYPICAL, name), cases, simulate(cell, model, cases, folder))


# ------------------------------------------------------------------------------
# Committed models
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_model_output_moves_at_its_liberty_delay(name, tmp_path):
    misses, changes = run_model(name, REPOSITORY / "verilog" / f"{name}.v", tmp_path)

    assert changes > 0
    assert not misses, "\n".join(misses)


def test_true_rail_assignment_is_caught(tmp_path):
    model = tmp_path / "dapper_restore_1.v"
    source = REPOSITORY / "verilog" / "dapper_restore_1.v"
    model.write_text(subprocess.run(["sed", "-f", str(TRUE_RAIL_BUG), str(source)],
                                    capture_output=True, text=True, check=True).stdout)
    assert model.read_text() != source.read_text()

    misses, _ = run_model("dapper_restore_1", model, tmp_path / "run")

    assert len(misses) == 2
    assert all(miss.startswith("dapper_restore_1 X, A ") and "A then A_N" in miss and "moves 0 ps" in miss
               for miss in misses)


# ------------------------------------------------------------------------------
# The judgement on made-up events
# ------------------------------------------------------------------------------

def flat(value):
    return np.full((5, 5), value)


@pytest.fixture
def restore():
    cell = load_cell("dapper_restore_1")
    arcs = {("X", "A_N", "1"): liberty.Arc("X", "A_N", "1", "negative_unate",
                                           {"cell_rise": flat(0.100), "cell_fall": flat(0.050)}),
            ("X_N", "A", "1"): liberty.Arc("X_N", "A", "1", "negative_unate",
                                           {"cell_rise": flat(0.100), "cell_fall": flat(0.050)})}
    return cell, arcs


def rising_case():
    return Case("A", (), 1, ("A_N", "A"))


def settled(x, x_n):
    return [(10, "X", str(x)), (10, "X_N", str(x_n))]


@pytest.mark.parametrize("late, passes", [(TOLERANCE_PS, True), (TOLERANCE_PS + 1, False),
                                          (-TOLERANCE_PS, True), (-TOLERANCE_PS - 1, False)])
def test_change_just_inside_and_past_the_tolerance(restore, late, passes):
    cell, arcs = restore
    events = settled(0, 1) + [(SWITCH_PS + 100 + late, "X", "1"), (SWITCH_PS + 1 + 50, "X_N", "0")]

    misses, changes = judge(cell, arcs, [rising_case()], events)

    assert changes == 2
    assert (misses == []) == passes


@pytest.mark.parametrize("complement, true", [(0.103, 0.112), (0.093, 0.102)])
def test_nearest_of_two_arcs_in_either_order(restore, complement, true):
    cell, arcs = restore
    arcs[("X", "A", "1")] = liberty.Arc("X", "A", "1", "positive_unate",
                                        {"cell_rise": flat(true), "cell_fall": flat(0.050)})
    arcs[("X", "A_N", "1")].tables["cell_rise"] = flat(complement)
    events = settled(0, 1) + [(SWITCH_PS + 103, "X", "1"), (SWITCH_PS + 51, "X_N", "0")]

    misses, _ = judge(cell, arcs, [rising_case()], events)

    assert misses == []


def test_change_with_no_arc_fails(restore):
    cell, arcs = restore
    del arcs[("X", "A_N", "1")]
    events = settled(0, 1) + [(SWITCH_PS + 100, "X", "1"), (SWITCH_PS + 51, "X_N", "0")]

    misses, _ = judge(cell, arcs, [rising_case()], events)

    assert misses == ["dapper_restore_1 X, A rising when 1, A_N then A: moves 100 ps after the first rail, "
                      "against no arc ps"]


def test_glitch_and_missing_change_fail(restore):
    cell, arcs = restore
    events = settled(0, 1) + [(SWITCH_PS + 100, "X", "1"), (SWITCH_PS + 120, "X", "0"), (SWITCH_PS + 120, "X", "1")]

    misses, _ = judge(cell, arcs, [rising_case()], events)

    assert [miss.split(": ")[1] for miss in misses] == ["moves through ['1', '0', '1'], not once to 1",
                                                         "moves through [], not once to 0"]


def test_wrong_level_before_the_switch_fails(restore):
    cell, arcs = restore

    misses, _ = judge(cell, arcs, [rising_case()], settled(1, 1))

    assert misses[0].endswith("holds 1 before the switch, not 0")


@pytest.mark.parametrize("text, message", [
    ("5 X 1\n", "stopped before its last case"),
    ("5 X 1\n5 X\ndone\n", "cannot read the simulator's line '5 X'"),
    ("5 X 1\ndone\nVCD warning\n", "cannot read the simulator's line 'VCD warning'"),
])
def test_garbled_or_short_log_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_events(text)


def test_log_with_finish_line_reads():
    text = "5 X 1\n7 X_N 0\ndone\nbench.v:12: $finish called at 10000 (1ps)\n"

    assert read_events(text) == [(5, "X", "1"), (7, "X_N", "0")]


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    cell = load_cell("dapper_restore_1")

    with pytest.raises(FileNotFoundError, match="iverilog is not on PATH"):
        simulate(cell, REPOSITORY / "verilog" / "dapper_restore_1.v", plan(cell), tmp_path / "run")


def test_plan_switches_each_pair_both_ways_with_either_rail_first():
    cases = plan(load_cell("dapper_xor2_1"))

    assert len(cases) == 2 * 2 * 2 * 2
    assert Case("A", (("B", 1),), 0, ("A_N", "A")) in cases
    assert len(plan(load_cell("dapper_to_dual_1"))) == 2
