# ==============================================================================
# crosscheck.py  Reported figures against second simulations
# ==============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from dapper.datasheets import DatasheetError, sources
from dapper.simulation import harness, ngspice, records
from dapper.simulation.ngspice import SpiceError
from dapper.studies import single, sizing, windows
from dapper.studies.windows import addition_window_ns
from dapper.views import liberty, logic

CORNER         = "tt_025C_1v80"
PENDING_PREFIX = "crosscheck:"
DECKS          = Path(__file__).resolve().parents[2] / "benches" / "crosscheck"

# Leakage of a pass cell

# The inputs carry about a sixth of the pass cell's leakage in the state compared, so 5% catches a figure without them.
LEAKAGE_CELL      = "dapper_xor2_1"
LEAKAGE_FIXTURE   = "dapper_keeper_1"
LEAKAGE_STATE     = {"A": 1, "B": 0}
LEAKAGE_TOLERANCE = 0.05

# Threshold of the pass device
# The fixed current lies below the model's own threshold, by about one decade of subthreshold current.
VTH_TOLERANCE     = 0.20

# Liberty point of a pass cell driven by kit buffers
POINT_CELL        = "dapper_xor2_1"
POINT_FIXTURE     = "dapper_keeper_1"
POINT_RELATED     = "A"
POINT_WHEN        = "!B"
POINT_OUTPUTS     = ("X", "X_N")
POINT_LOAD_PF     = 0.004
POINT_DRIVERS     = ("sky130_fd_sc_hd__buf_1",)
POINT_KIT_SPICE   = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Rails that cross 50% more than a tenth of the fall delay apart no longer switch together as in the Liberty.
POINT_SKEW_PS     = 5.0

# A real edge has tails that a straight ramp of the same slew lacks. Rise is twice fall here, so 25% catches a swap.
POINT_DELAY_TOLERANCE  = 0.25

# Rise and fall energy of this arc lie within 5% of each other, too close to tell apart, but 20% catches a factor of 2.
POINT_ENERGY_TOLERANCE = 0.20

# Restorer margin
# No tolerance, since a ratio one finger off in either direction is already a different margin.
MARGIN_LOW_V        = 0.02
MARGIN_KEEPER       = "dapper_keeper_1"
MARGIN_BUFFER       = "dapper_carry_buf_1"
MARGIN_CELLS        = (MARGIN_KEEPER, "dapper_to_dual_1", MARGIN_BUFFER, "dapper_xor2_1", "dapper_carry_pass_1")
MARGIN_PFET         = "sky130_fd_pr__pfet_01v8"
MARGIN_SIDES        = {"A": "A_N", "A_N": "A"}
MARGIN_BUFFER_SIDES = {"CI": "CI_N", "CI_N": "CI"}
MARGIN_BOUND        = "falls at N-1, fails at N"
MARGIN_SLICES       = {
    "carry_chain_margin":        ("carry_chain_margin", "chain_ratio", ("kept", "kept_n", "carry", "carry_n"),
                                  "carry keeper behind three stages from the carry buffer"),
    "carry_buffer_chain_margin": ("carry_buffer_chain_margin", "buffer_ratio", ("buffer", "buffer_n"),
                                  "carry buffer pair behind four stages from the carry buffer"),
    "p_margin":                  ("p_margin", "p_ratio", ("data_p", "data_p_n", "gate_p", "gate_p_n"),
                                  "P keeper"),
}

# Carry pairs behind the other two drivers
DRIVER_CELLS        = MARGIN_CELLS + ("dapper_maj3_1",)
DRIVER_SLICES       = {
    "carry_operand_margin":         ("carry_operand_margin", "operand_ratio",
                                     ("operand_kept", "operand_kept_n", "operand_carry", "operand_carry_n"),
                                     "carry keeper behind three stages from an operand on G"),
    "carry_majority_margin":        ("carry_majority_margin", "majority_ratio",
                                     ("majority_kept", "majority_kept_n", "majority_carry", "majority_carry_n"),
                                     "carry keeper behind three stages from the majority gate"),
    "carry_buffer_operand_margin":  ("carry_buffer_operand_margin", "operand_buffer_ratio",
                                     ("operand_buffer", "operand_buffer_n"),
                                     "carry buffer pair behind four stages from an operand on G"),
    "carry_buffer_majority_margin": ("carry_buffer_majority_margin", "majority_buffer_ratio",
                                     ("majority_buffer", "majority_buffer_n"),
                                     "carry buffer pair behind four stages from the majority gate"),
}

# Loads of the majority gate
DCVS_CELL           = "dapper_maj3_1"
DCVS_CELLS          = ("dapper_to_dual_1",)
DCVS_COPY           = "maj3_loaded.spice"
DCVS_PORTS          = ("A", "A_N", "B", "B_N", "C", "C_N", "X", "X_N", "VGND", "VNB", "VPB", "VPWR")
DCVS_TRUE_GATES     = {"A", "B", "C"}
DCVS_COMPLEMENT     = {"A_N", "B_N", "C_N"}
DCVS_NFET           = "sky130_fd_pr__nfet_01v8"

# The bench prints the load width to 0.01 um, so a difference of more than half of that is another device.
DCVS_WIDTH_UM       = 0.005
DCVS_SLICES         = {
    "dcvs_maj3_margin": ("dcvs_maj3_margin", "dcvs_ratio", ("ab", "an_bn", "cn_an", "cb", "ca", "cn_bn"),
                         "loads of dapper_maj3_1 against the six tree paths"),
}

# Keeper input capacitance
# The small signal samples the gate capacitance at the two held states and the swing bench's charge takes it over
# the whole swing; they lie 7 and 10% apart at tt, so 15% still catches a factor of 2.
KEEPER_PINS          = ("a", "an")
KEEPER_TOLERANCE     = 0.15

# Input energy of the sizing bench
# The bench's input charge and the Liberty's pin capacitance come from different runs of the same extracted
# converter; they lie within 1%, so 10% catches a factor of 2 in either or an energy counted per edge.
SIZING_CELL          = "dapper_to_dual_1"
SIZING_RECORD        = "sizing_extracted.txt"
SIZING_TOLERANCE     = 0.10

# Supply energies of the sizing bench
# The deck runs the bench's netlists and stimulus through supplies and sums of its own and meets the record within
# 1%. Of the record's columns the sum gate's lies closest to one of the four, 18% below the converters', so 5%
# catches any exchange of two supplies and a factor of 2.
SIZING_ROW_CELLS        = ("dapper_to_dual_1", "dapper_xor2_1", "dapper_keeper_1", "dapper_carry_pass_1")
SIZING_SUM_GATE         = Path("tests/cases/dapper_xor3_trial.cdl")
SIZING_SUPPLY_TOLERANCE = 0.05
SIZING_SUPPLIES         = {
    "sizing_total":        ("energy_fj",       "total_fj",        "whole bit row and its inputs"),
    "sizing_converter":    ("converter_fj",    "converter_fj",    "supply of both converters"),
    "sizing_p_keeper":     ("p_keeper_fj",     "p_keeper_fj",     "supply of the XOR2 and P keeper"),
    "sizing_carry_keeper": ("carry_keeper_fj", "carry_keeper_fj", "supply of the carry pass and carry keeper"),
}

# The CDL gives no diffusion, so the bench draws each schematic device with an unshared contacted diffusion 0.3 um
# long, and the deck's sum gate takes the same.
SIZING_DIFFUSION_UM     = 0.3

# Keeper ladder of the sizing bench
# No tolerance, since the figure is a step on the ladder and the next step is another margin.
LADDER_EDGES            = ("e0", "e1", "e2", "e3")
LADDER_BOUND            = "falls below N, fails at N"

# Output buffer bench
# The bench's rail charge and the Liberty's pin capacitance come from different runs of the same extracted cell,
# with different loads on X, so 10% still catches a factor of 2.
SINGLE_CELL          = single.CELL
SINGLE_RECORD        = "single_extracted.txt"
SINGLE_KIT_LIBRARY   = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
SINGLE_CAP_TOLERANCE = 0.10

# The bench's rails come from a pass stage and a keeper, whose edges have tails that a straight ramp of the same
# slew lacks. The Liberty's rise stands 1.3 times its fall at the bench's slews, so 25% catches a swap on the
# rising edge, and a factor of 2 on either.
SINGLE_DELAY_TOLERANCE  = 0.25

# The hand sum takes the kit inverter's Liberty capacitance, an average over its swing; 15% catches a factor of 2
# and an energy counted per edge.
SINGLE_ENERGY_TOLERANCE = 0.15

# Carry delay of the kit full adder behind the addition windows
CARRY_STAGE       = "stage 4 of a ripple of 6, A high and B low"
CARRY_KIT_FILE    = "kit_adders.spice"
CARRY_LAYOUT      = "_layout"
CARRY_FORMS       = {"": "the kit's SPICE", "layout": "the kit's layout extracted by Magic"}

# The kit's SPICE carries no layout parasitics, and Magic's extraction of the layout wiring capacitance alone, while
# the kit does not say how its Liberty was made, so the figures may part by some tens of percent. 30% still catches
# a factor of 2 either way, and a swapped edge, since the Liberty's fall is 2.6 times its rise at ss_100C_1v60.
CARRY_TOLERANCE   = 0.30

# Pass resistance study
RESISTANCE_CELLS  = ("dapper_carry_pass_1", "dapper_restore_1")
SEGMENTS          = range(1, 5)
ELMORE_SHARE      = 0.69

# The study's R counts displacement current that a stage charging 100 fF lacks, some 5%; 15% catches a factor of 2.
RESISTANCE_TOLERANCE = 0.15

# Rise and fall lie 27% either side of their mean, so 10% catches one edge taken for the mean, and a factor of 2.
BUFFER_TOLERANCE     = 0.10

# The notes' delay is a first-order Elmore estimate with a mean buffer delay; 25% still catches a factor of 2.
CHAIN_TOLERANCE      = 0.25


class CrosscheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    name:    str
    figure:  str
    project: float
    second:  float
    unit:    str
    bound:   str
    agrees:  bool


@dataclass(frozen=True)
class Context:
    corner:     ngspice.Corner
    models:     Path
    extracted:  Path
    library:    Path
    signoff:    Path
    resistance: Path
    folder:     Path
    keeper:     Path = Path("build/keeper_cin.txt")
    records:    Path = Path("doc/datasheets/runs")
    root:       Path = Path(".")
    limits:     Path = Path("signoff/dapper.limits.toml")


def relative(name, figure, project, second, unit, tolerance):
    """A comparison that agrees where the second figure lies within a share of the project's."""
    for value in (project, second):
        if not math.isfinite(value):
            raise CrosscheckError(f"{name}: {value} is not a number")
    if project == 0:
        raise CrosscheckError(f"{name}: the project's figure is zero, so no share of it can be taken")
    agrees = abs(second - project) <= tolerance * abs(project)
    return Comparison(name, figure, project, second, unit, f"within {tolerance:.0%}", agrees)


# ------------------------------------------------------------------------------
# Figures printed by runs
# ------------------------------------------------------------------------------

printed = partial(records.printed, error=CrosscheckError)


def signoff_log(context, bench, name):
    """The log of one of signoff's bench runs at the checked corner."""
    return context.signoff / "spec" / bench / context.corner.name / name


def run_deck(context, name, params, cells=()):
    """One of the hand-written decks in the check's own folder, and every figure that it printed."""
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise CrosscheckError(f"{deck}: file not found")
    lines = [f"* {name} at {context.corner.name}",
             f'.lib "{context.models}" {context.corner.process}',
             f".temp {context.corner.temp:g}",
             ".param " + " ".join(f"{key}={value:g}" for key, value in ({"vdd": context.corner.vdd} | params).items())]
    lines += [f'.include "{context.extracted / f"{cell}.spice"}"' for cell in cells]
    lines += [f'.include "{deck}"', ".end"]
    return harness.run(context.folder, "\n".join(lines) + "\n", f"{name} deck")


# ------------------------------------------------------------------------------
# Leakage of a pass cell
# ------------------------------------------------------------------------------

def leakage(context):
    """Liberty leakage of one state against an operating point of the same netlist and fixture."""
    when = logic.condition(LEAKAGE_STATE)
    cell = liberty.read_cell(context.library, LEAKAGE_CELL)
    values = [group.number("value") for group in cell.group.each("leakage_power")
              if group.attributes.get("when") == when]
    if len(values) != 1:
        raise CrosscheckError(f"{context.library}: {LEAKAGE_CELL} has {len(values)} leakage states when {when}")
    levels = {f"{pin.lower()}_level": level for pin, level in LEAKAGE_STATE.items()}
    log = run_deck(context, "leakage", levels, (LEAKAGE_CELL, LEAKAGE_FIXTURE))
    second = printed(log, ["leakage_nw"])["leakage_nw"]
    return [relative("leakage", f"{LEAKAGE_CELL} leakage when {when}, with its fixture", values[0],
                     second, "nW", LEAKAGE_TOLERANCE)]


# ------------------------------------------------------------------------------
# Threshold of the pass device
# ------------------------------------------------------------------------------

def threshold(context):
    """The swing bench's vth against the gate voltage at a fixed current a square, at the same bias."""
    figures = printed(signoff_log(context, "swing", "run.log"), ["pass_vth_v", "xor2_high_v"])
    log = run_deck(context, "threshold", {"source_v": figures["xor2_high_v"]})
    second = printed(log, ["vth_v"])["vth_v"]
    return [relative("vth", "vth of a lone pass device at the XOR2's high level", figures["pass_vth_v"], second,
                     "V", VTH_TOLERANCE)]


# ------------------------------------------------------------------------------
# One Liberty point of a pass cell
# ------------------------------------------------------------------------------

kit_subcircuits = partial(harness.subcircuits, error=CrosscheckError)


def arc_table(cell, pin, group_kind, kind, related, when):
    """One table of a pin's timing or internal_power group from one related pin in one state."""
    groups = [group for group in cell.pin(pin).each(group_kind)
              if group.attributes.get("related_pin") == related and group.attributes.get("when") == when]
    if len(groups) != 1:
        raise CrosscheckError(f"{cell.path}: {pin} has {len(groups)} {group_kind} groups from {related} "
                              f"when {when}")
    tables = [table for table in groups[0].groups if table.kind == kind]
    if len(tables) != 1:
        raise CrosscheckError(f"{cell.path}: {pin} has {len(tables)} {kind} tables from {related} when {when}")
    return cell.table(tables[0])


def liberty_point(context):
    """Liberty delay and energy of the XOR2 arc from A against a deck whose rails kit buffers drive."""
    # tables of both edges
    cell = liberty.read_cell(context.library, POINT_CELL)
    output, other = POINT_OUTPUTS
    edges = {}
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        edges[edge] = (opposite, arc_table(cell, output, "timing", f"cell_{edge}", POINT_RELATED, POINT_WHEN),
                       [arc_table(cell, output, "internal_power", f"{edge}_power", POINT_RELATED, POINT_WHEN),
                        arc_table(cell, other, "internal_power", f"{opposite}_power", POINT_RELATED, POINT_WHEN)])

    # deck with the kit's buffers
    kit = Path(context.models).parents[2] / POINT_KIT_SPICE
    context.folder.mkdir(parents=True, exist_ok=True)
    (context.folder / "kit_drivers.spice").write_text(kit_subcircuits(kit, POINT_DRIVERS))
    log = run_deck(context, "liberty", {"load": POINT_LOAD_PF * 1e-12}, (POINT_CELL, POINT_FIXTURE))
    figures = printed(log, [f"{edge}_{name}" for edge in edges
                            for name in ("skew_ps", "slew_ps", "slew_n_ps", "delay_ps", "energy_fj")])
    for edge in edges:
        if not abs(figures[f"{edge}_skew_ps"]) <= POINT_SKEW_PS:
            raise CrosscheckError(f"{log}: the rails cross 50% {figures[f'{edge}_skew_ps']:.3g} ps apart on the "
                                  f"{edge}, more than {POINT_SKEW_PS:g} ps")

    # lookup at the measured slew
    comparisons = []
    for edge, (opposite, delay, powers) in edges.items():
        slew = figures[f"{edge}_slew_ps"] / 1e3
        arc = (f"from {POINT_RELATED} when {POINT_WHEN}, A {figures[f'{edge}_slew_ps']:.0f} ps "
               f"(A_N {figures[f'{edge}_slew_n_ps']:.0f} ps) into {POINT_LOAD_PF * 1e3:g} fF")
        comparisons += [
            relative(f"point_delay_{edge}", f"{POINT_CELL} {output} cell_{edge} {arc}",
                     delay.at(slew, POINT_LOAD_PF) * 1e3, figures[f"{edge}_delay_ps"], "ps", POINT_DELAY_TOLERANCE),
            relative(f"point_energy_{edge}", f"{POINT_CELL} {output} {edge}_power and {other} {opposite}_power {arc}",
                     sum(table.at(slew, POINT_LOAD_PF) for table in powers) * 1e3, figures[f"{edge}_energy_fj"],
                     "fJ", POINT_ENERGY_TOLERANCE)]
    return comparisons


# ------------------------------------------------------------------------------
# Restorer margin
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    params: dict
    words:  tuple


@dataclass(frozen=True)
class Loads:
    true:       str
    complement: str
    devices:    tuple
    width_um:   float
    body:       tuple


def devices(body, model):
    """The devices of one model in a subcircuit's body, each as drain, gate, source and bulk."""
    found = []
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5] != model:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append(Device(words[0], *words[1:6], params, tuple(words)))
    return found


def keeper_copies(path, cell=MARGIN_KEEPER, sides=MARGIN_SIDES):
    """Deck parameters that copy each pfet of a cell's cross-coupled pair, its diffusion named by side.

    The deck draws every finger with its drain on the node, so a drawn device with its source on the node
    gives its source diffusion to the finger's drain.
    """
    _, body = harness.subcircuit(path, cell, CrosscheckError)
    found = {side: [] for side in sides}
    for device in devices(body, MARGIN_PFET):
        for side, other in sides.items():
            if device.gate == other and {device.drain, device.source} == {side, "VPWR"}:
                found[side].append(device)

    params = {}
    for side, pfets in found.items():
        if len(pfets) != 1:
            raise CrosscheckError(f"{path}: {cell} has {len(pfets)} keeper pfets on {side}, "
                                  f"and the deck copies exactly one")
        device = pfets[0]
        if {"m", "mult", "nf"} & {key.lower() for key in device.params}:
            raise CrosscheckError(f"{path}: keeper {device.name} already has a multiplier")
        node, supply = ("d", "s") if device.drain == side else ("s", "d")
        prefix = side.lower()
        try:
            for key, value in (("w", "w"), ("l", "l"), ("node_area", f"a{node}"), ("node_perim", f"p{node}"),
                               ("supply_area", f"a{supply}"), ("supply_perim", f"p{supply}")):
                params[f"{prefix}_{key}"] = float(device.params[value])
        except (KeyError, ValueError):
            raise CrosscheckError(f"{path}: keeper {device.name} has no readable w, l, areas and perimeters") from None
    return params


def dcvs_loads(path, cell=DCVS_CELL):
    """The cross-coupled loads of a DCVS gate, found by structure, since Magic renames the inner nets.

    Each load joins VPWR to one inner node and takes the other as gate, and a load may be drawn as several
    fingers. The true node is the one that the nfets gated by A, B and C pull down.
    """
    ports, body = harness.subcircuit(path, cell, CrosscheckError)
    if sorted(ports) != sorted(DCVS_PORTS):
        raise CrosscheckError(f"{path}: {cell} has ports {' '.join(ports)}, and the deck joins "
                              f"{' '.join(DCVS_PORTS)}")

    # pfets from VPWR by held node and gate
    held = {}
    for device in devices(body, MARGIN_PFET):
        if "VPWR" in (device.drain, device.source) and device.drain != device.source:
            node = device.source if device.drain == "VPWR" else device.drain
            held.setdefault((node, device.gate), []).append(device)
    pairs = sorted({tuple(sorted(key)) for key in held if key[0] != key[1] and key[::-1] in held})
    if len(pairs) != 1:
        raise CrosscheckError(f"{path}: {cell} has {len(pairs)} cross-coupled pairs of pfets from VPWR, "
                              f"and the deck widens exactly one")
    first, second = pairs[0]
    sides = {first: held[first, second], second: held[second, first]}
    if set(sides) & set(ports):
        raise CrosscheckError(f"{path}: {cell} holds its port {' and '.join(sorted(set(sides) & set(ports)))} "
                              f"with a cross-coupled pfet, where an inner node was expected")

    # both sides alike
    sizes = {}
    for node, loads in sides.items():
        for device in loads:
            if {"m", "mult", "nf"} & {key.lower() for key in device.params}:
                raise CrosscheckError(f"{path}: load {device.name} already has a multiplier")
            try:
                sizes.setdefault(node, []).append((float(device.params["w"]), float(device.params["l"])))
            except (KeyError, ValueError):
                raise CrosscheckError(f"{path}: load {device.name} has no readable w and l") from None
    if sorted(sizes[first]) != sorted(sizes[second]):
        raise CrosscheckError(f"{path}: {cell} has loads of unequal size, {sorted(sizes[first])} on {first} "
                              f"and {sorted(sizes[second])} on {second}")

    # trees
    gates = {node: {device.gate for device in devices(body, DCVS_NFET) if node in (device.drain, device.source)}
             for node in sides}
    true = [node for node, found in gates.items() if found and found <= DCVS_TRUE_GATES]
    complement = [node for node, found in gates.items() if found and found <= DCVS_COMPLEMENT]
    if len(true) != 1 or len(complement) != 1:
        described = " and ".join(f"{node} by {' '.join(sorted(found)) or 'no nfet'}" for node, found in gates.items())
        raise CrosscheckError(f"{path}: {cell} has no true and complement tree, its inner nodes are pulled down "
                              f"{described}")
    width = sum(size[0] for size in sizes[first])
    return Loads(true[0], complement[0], tuple(sides[true[0]] + sides[complement[0]]), width, tuple(body))


def loaded_copy(loads, cell=DCVS_CELL):
    """The gate's body with a bank of fingers beside each load, and its inner nodes as ports after the cell's."""
    name = f"{cell}_loaded"
    lines = [f"* {name}, written by dapper.studies.crosscheck from the extracted {cell}",
             f".subckt {name} {' '.join(DCVS_PORTS)} {loads.true} {loads.complement} fingers=1"]
    lines += loads.body
    for number, device in enumerate(loads.devices):
        lines.append(f"XLOADBANK{number} {' '.join(device.words[1:])} m={{fingers}}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reported_ratio(figures, figure):
    """A margin that the bench reported, which must be a whole ratio with one drawn width below it."""
    ratio = figures[figure]
    if not (math.isfinite(ratio) and ratio == int(ratio)):
        raise CrosscheckError(f"{figure} = {ratio:g} is not a whole ratio")
    if ratio < 2:
        raise CrosscheckError(f"{figure} = {ratio:g} leaves no ratio one drawn width below it")
    return int(ratio)


def fell(levels):
    """Whether every falling node of a slice reached the low level one window after its edge."""
    for level in levels:
        if not math.isfinite(level):
            raise CrosscheckError(f"a node level of {level} is not a number")
    return all(level <= MARGIN_LOW_V for level in levels)


def first_failing(ratio, falls_below, falls_at):
    """The first failing ratio among ratio - 1 and ratio, or ratio + 1 where the node falls at both."""
    if not falls_below:
        return ratio - 1
    if not falls_at:
        return ratio
    return ratio + 1


def bench_margins(context, names):
    """The margin bench's printed figures at the checked corner, and the window, which must be the corner's."""
    corner = context.corner
    try:
        window = addition_window_ns(corner.process, corner.vdd, corner.temp)
    except ValueError as error:
        raise CrosscheckError(str(error)) from None
    figures = printed(signoff_log(context, "restorer", "command.log"), ["window_ns"] + list(names))
    if figures["window_ns"] != window:
        raise CrosscheckError(f"the bench ran with a window of {figures['window_ns']:g} ns, and {corner.name} "
                              f"has {window:g} ns")
    return window, figures


def slice_ratios(slices, figures):
    """Each slice's reported ratio, the deck's ratio parameters and the name of every level the deck prints."""
    ratios, params, names = {}, {}, []
    for name, (figure, parameter, edges, _) in slices.items():
        ratios[name] = params[parameter] = reported_ratio(figures, figure)
        names += [f"{probe}_{edge}_v" for probe in ("below", "at") for edge in edges]
    return ratios, params, names


def judged(slices, ratios, levels):
    """One comparison a slice, which agrees where every node falls one below the ratio and one fails at it."""
    comparisons = []
    for name, (_, _, edges, label) in slices.items():
        below = [levels[f"below_{edge}_v"] for edge in edges]
        at = [levels[f"at_{edge}_v"] for edge in edges]
        second = first_failing(ratios[name], fell(below), fell(at))
        text = f"{label}, highest level {max(below):.3g} V at N-1 and {max(at):.3g} V at N"
        comparisons.append(Comparison(name, text, ratios[name], second, "", MARGIN_BOUND,
                                      second == ratios[name]))
    return comparisons


def pair_copies(context):
    """Deck parameters that copy the keeper's pair and the carry buffer's pair."""
    params = keeper_copies(context.extracted / f"{MARGIN_KEEPER}.spice")
    params |= keeper_copies(context.extracted / f"{MARGIN_BUFFER}.spice", MARGIN_BUFFER, MARGIN_BUFFER_SIDES)
    return params


def pair_margins(context, slices, deck, cells):
    """The named slices' failing ratios against a deck with the pairs one drawn width below and at them."""
    window, figures = bench_margins(context, [figure for figure, _, _, _ in slices.values()])
    ratios, params, names = slice_ratios(slices, figures)
    levels = printed(run_deck(context, deck, {"window_ns": window} | pair_copies(context) | params, cells), names)
    return judged(slices, ratios, levels)


def margin(context):
    """The chain's keeper and buffer cases and the P slice."""
    return pair_margins(context, MARGIN_SLICES, "margin", MARGIN_CELLS)


def margin_drivers(context):
    """The carry cases behind an operand and behind the majority gate."""
    return pair_margins(context, DRIVER_SLICES, "margin_drivers", DRIVER_CELLS)


def margin_dcvs(context):
    """The majority gate's load margin against a copy of the gate with its loads one below and at the ratio."""
    window, figures = bench_margins(context, [figure for figure, _, _, _ in DCVS_SLICES.values()] +
                                    ["dcvs_load_width_um"])
    loads = dcvs_loads(context.extracted / f"{DCVS_CELL}.spice")
    if abs(figures["dcvs_load_width_um"] - loads.width_um) > DCVS_WIDTH_UM:
        raise CrosscheckError(f"the bench widened loads of {figures['dcvs_load_width_um']:g} um, and the "
                              f"extracted {DCVS_CELL} has loads of {loads.width_um:g} um")
    ratios, params, names = slice_ratios(DCVS_SLICES, figures)
    context.folder.mkdir(parents=True, exist_ok=True)
    (context.folder / DCVS_COPY).write_text(loaded_copy(loads))
    levels = printed(run_deck(context, "margin_dcvs", {"window_ns": window} | params, DCVS_CELLS), names)
    return judged(DCVS_SLICES, ratios, levels)


# ------------------------------------------------------------------------------
# Keeper input capacitance
# ------------------------------------------------------------------------------

def keeper_capacitance(context):
    """The keeper's small-signal input capacitance against the swing bench's charge over a full swing."""
    names = [f"keeper_cin_{pin}_ff" for pin in KEEPER_PINS]
    project = printed(context.keeper, names, f"{context.corner.name}.")
    second = printed(signoff_log(context, "swing", "run.log"), names)
    return [relative(f"keeper_cin_{pin}", f"dapper_keeper_1 input capacitance of {label}, small signal against "
                     f"charge over a swing", project[name], second[name], "fF", KEEPER_TOLERANCE)
            for pin, label, name in zip(KEEPER_PINS, ("A", "A_N"), names)]


def keeper_liberty(context):
    """The keeper's Liberty pin capacitance, which no arc check simulates again, against the small signal."""
    names = [f"keeper_cin_{pin}_ff" for pin in KEEPER_PINS]
    second = printed(context.keeper, names, f"{context.corner.name}.")
    cell = liberty.read_cell(context.library, MARGIN_KEEPER)
    return [relative(f"keeper_liberty_{pin}", f"{MARGIN_KEEPER} Liberty capacitance of {label}, largest charge over "
                     f"a swing, against the small signal", cell.pin(label).number("capacitance") * 1e3,
                     second[name], "fF", KEEPER_TOLERANCE)
            for pin, label, name in zip(KEEPER_PINS, ("A", "A_N"), names)]


# ------------------------------------------------------------------------------
# Input energy of the sizing bench
# ------------------------------------------------------------------------------

def sizing_record(context):
    """The rows of the extracted sizing record at the checked corner."""
    path = context.records / SIZING_RECORD
    if not path.is_file():
        raise CrosscheckError(f"{path}: file not found")
    try:
        return [row for row in sizing.read_rows(path.read_text())
                if row["run"] == "grid" and row["corner"] == context.corner.name]
    except sizing.SizingError as error:
        raise CrosscheckError(f"{path}: {error}") from None


def record_figure(path, row, column):
    try:
        return float(row[column])
    except ValueError:
        raise CrosscheckError(f"{path}: cannot read {column} '{row[column]}'") from None


def sizing_input(context):
    """The sizing bench's input energy a cycle on the extracted converter against C V squared from Liberty."""
    path = context.records / SIZING_RECORD
    rows = [row for row in sizing_record(context) if row["ratio"] == "1"]
    if len(rows) != 1:
        raise CrosscheckError(f"{path}: {len(rows)} rows of the drawn point at {context.corner.name}, not one")
    project = record_figure(path, rows[0], "input_fj")
    capacitance = liberty.read_cell(context.library, SIZING_CELL).pin("A").number("capacitance")
    second = capacitance * 1e3 * context.corner.vdd ** 2
    return [relative("sizing_input", f"{SIZING_CELL} input energy a cycle in the sizing bench, against the "
                     f"Liberty capacitance of A times VDD squared", project, second, "fJ", SIZING_TOLERANCE)]


# ------------------------------------------------------------------------------
# Supply energies and keeper ladder of the sizing bench
# ------------------------------------------------------------------------------

_SIZED = re.compile(r"^(X\w+\s.*\s)w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def sum_gate(path):
    """The sum gate's schematic with an unshared contacted diffusion on every device."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: file not found")
    lines, devices = [], 0
    for line in path.read_text().splitlines():
        if line.strip()[:1].upper() != "X":
            lines.append(line)
            continue
        match = _SIZED.match(line.strip())
        if not match:
            raise CrosscheckError(f"{path}: cannot read the size of '{line.strip()}'")
        width = float(match.group(2))
        area, perimeter = SIZING_DIFFUSION_UM * width, 2 * (width + SIZING_DIFFUSION_UM)
        lines.append(f"{line.strip()} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
        devices += 1
    if not devices:
        raise CrosscheckError(f"{path}: no sized device")
    return "\n".join(lines) + "\n"


def drawn_point(context):
    """The drawn converter's four widths and the keeper's width and length, from their schematics."""
    try:
        return sizing.drawn(context.root), sizing.drawn_keeper(context.root)
    except (OSError, KeyError, sizing.SizingError) as error:
        raise CrosscheckError(f"drawn sizes: {error}") from None


def drawn_sizing_row(context, ratio=1):
    """The extracted record's row of the drawn converter and keeper at one multiple of the keeper."""
    path = context.records / SIZING_RECORD
    rows = sizing_record(context)
    converter, keeper = drawn_point(context)
    point = converter + keeper
    columns = ("xp1", "xn1", "xp2", "xn2", "keeper_w", "keeper_l")
    found = []
    for row in rows:
        sizes = [record_figure(path, row, column) for column in columns]
        if all(math.isclose(size, drawn) for size, drawn in zip(sizes, point)) and row["ratio"] == str(ratio):
            found.append(row)
    if len(found) != 1:
        raise CrosscheckError(f"{path}: {len(found)} rows of the drawn converter and keeper at ratio {ratio} at "
                              f"{context.corner.name}, not one")
    return found[0]


def run_row(context, ratio, folder):
    """The hand deck of one bit row, with the P keeper at a multiple of its drawn width."""
    corner = context.corner
    try:
        window = addition_window_ns(corner.process, corner.vdd, corner.temp)
    except ValueError as error:
        raise CrosscheckError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sum_gate.spice").write_text(sum_gate(context.root / SIZING_SUM_GATE))
    params = {"window_ns": window, "ratio": ratio} | keeper_copies(context.extracted / f"{MARGIN_KEEPER}.spice")
    return run_deck(replace(context, folder=folder), "sizing", params, SIZING_ROW_CELLS)


def sizing_supplies(context):
    """The sizing bench's supply energies a cycle at the drawn point against a deck of the same bit row."""
    path = context.records / SIZING_RECORD
    row = drawn_sizing_row(context)
    project = {name: record_figure(path, row, column) for name, (column, _, _) in SIZING_SUPPLIES.items()}
    log = run_row(context, 1, context.folder)
    second = printed(log, [figure for _, figure, _ in SIZING_SUPPLIES.values()])
    return [relative(name, f"{label} a cycle, sizing bench on the extracted cells, drawn keeper", project[name],
                     second[figure], "fJ", SIZING_SUPPLY_TOLERANCE)
            for name, (_, figure, label) in SIZING_SUPPLIES.items()]


def ladder_steps(context):
    """The datasheet's first failing step of the drawn keeper's ladder on the extracted record, and the one below."""
    path = context.records / SIZING_RECORD
    converter, keeper = drawn_point(context)
    try:
        failing = sources.ladder_margin(sources.sizing_rows(path), context.corner.name, converter, keeper, path)
    except DatasheetError as error:
        raise CrosscheckError(str(error)) from None
    except ValueError as error:
        raise CrosscheckError(f"{path}: {error}") from None
    if failing is None:
        raise CrosscheckError(f"{path}: the drawn keeper's ladder holds throughout, so no step fails")
    index = sizing.LADDER.index(failing)
    if index == 0:
        raise CrosscheckError(f"{path}: the ladder fails at its first step, {failing}, so no step lies below")
    return sizing.LADDER[index - 1], failing


def ladder_failing(below, at, falls_below, falls_at):
    """The first failing step among below and at, or the step after at where the node falls at both."""
    if not falls_below:
        return below
    if not falls_at:
        return at
    later = [step for step in sizing.LADDER if step > at]
    return later[0] if later else math.inf


def sizing_ladder(context):
    """The datasheet's first failing keeper multiple against a deck of the bit row at that step and the one below."""
    below, at = ladder_steps(context)
    names = [f"fall_{edge}_v" for edge in LADDER_EDGES]
    levels = {step: printed(run_row(context, step, context.folder / f"ratio{step}"), names) for step in (below, at)}
    second = ladder_failing(below, at, fell(levels[below].values()), fell(levels[at].values()))
    text = (f"first failing multiple of the P keeper, sizing bench on the extracted cells, highest level "
            f"{max(levels[below].values()):.3g} V at {below} and {max(levels[at].values()):.3g} V at {at}")
    return [Comparison("sizing_ladder", text, at, second, "", LADDER_BOUND, second == at)]


# ------------------------------------------------------------------------------
# Output buffer bench
# ------------------------------------------------------------------------------

def single_drawn_row(context):
    """The drawn cell's extracted row of the output buffer bench at the checked corner."""
    path = context.records / SINGLE_RECORD
    if not path.is_file():
        raise CrosscheckError(f"{path}: file not found")
    try:
        window = addition_window_ns(context.corner.process, context.corner.vdd, context.corner.temp)
    except ValueError as error:
        raise CrosscheckError(str(error)) from None
    try:
        drawn = single.drawn(context.root)
        rows = [single.from_row(row, window) for row in single.read_rows(path.read_text())
                if row["corner"] == context.corner.name and row["run"] == "extracted"]
    except sizing.SizingError as error:
        raise CrosscheckError(f"{path}: {error}") from None
    found = [row for row in rows if row.variant == drawn]
    if len(found) != 1:
        raise CrosscheckError(f"{path}: {len(found)} rows of the drawn {drawn.label()} at {context.corner.name}, "
                              f"not one")
    return found[0]


def single_point(context):
    """The output buffer bench's rails, delays and cell energy against Liberty and a hand sum of C V squared."""
    found = single_drawn_row(context)
    cell = liberty.read_cell(context.library, SINGLE_CELL)
    kit = Path(context.models).parents[2] / SINGLE_KIT_LIBRARY.format(corner=context.corner.name)
    if not kit.is_file():
        raise CrosscheckError(f"{kit}: file not found")
    load_pf = single.WIRE_FF * 1e-3 + liberty.read_cell(kit, single.LOAD_CELL).pin("A").number("capacitance")
    vdd = context.corner.vdd

    comparisons = [relative(f"single_cap_{key}", f"{SINGLE_CELL} capacitance of {pin}, bench rail charge against "
                            f"the Liberty", value, cell.pin(pin).number("capacitance") * 1e3, "fF",
                            SINGLE_CAP_TOLERANCE)
                   for key, pin, value in (("a", "A", found.cap_a), ("an", "A_N", found.cap_an))]

    # X rises when A_N falls, so each edge is looked up at the slew of A_N on that edge
    internal = 0.0
    for edge in single.EDGES:
        slew = found.slew[edge]
        delay = arc_table(cell, "X", "timing", f"cell_{edge}", "A_N", "1").at(slew, load_pf)
        internal += arc_table(cell, "X", "internal_power", f"{edge}_power", "A", "1").at(slew, load_pf)
        comparisons.append(relative(f"single_delay_{edge}", f"{SINGLE_CELL} X {edge}s from A_N at "
                                    f"{slew * 1e3:.0f} ps into {load_pf * 1e3:.2f} fF, bench against cell_{edge}",
                                    found.delay[edge] * 1e3, delay * 1e3, "ps", SINGLE_DELAY_TOLERANCE))
    hand = internal * 1e3 + load_pf * 1e3 * vdd ** 2
    comparisons.append(relative("single_energy", f"{SINGLE_CELL} supply a cycle in the bench, against its Liberty "
                                f"internal energy and the load's C V squared", found.energy["cell"] / single.CYCLES,
                                hand, "fJ", SINGLE_ENERGY_TOLERANCE))
    return comparisons


# ------------------------------------------------------------------------------
# Carry delay of the kit full adder
# ------------------------------------------------------------------------------

def slow_corner(path):
    """The corner of the limits file on which the window rule rests."""
    found = [corner for corner in ngspice.read_corners(path)
             if (corner.process, corner.vdd, corner.temp) == windows.SLOW_CORNER]
    if len(found) != 1:
        raise CrosscheckError(f"{path}: {len(found)} corners at {windows.label(windows.SLOW_CORNER)}, the window "
                              f"rule's slow corner, and the check takes one")
    return found[0]


def layout_copy(path, cell=None):
    """The extracted subcircuit of the kit's full adder under a name of its own, beside the kit's SPICE one."""
    cell = cell or windows.CARRY_CELL
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: file not found")
    text = kit_subcircuits(path, (cell,))
    text = re.sub(rf"^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{cell}{CARRY_LAYOUT}", text, flags=re.M | re.I)
    return re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{cell}{CARRY_LAYOUT}", text, flags=re.M | re.I)


def carry_delay(context):
    """The window rule's carry delay of the kit full adder at the slow corner against ripples of its SPICE and of
    its extracted layout."""
    corner = slow_corner(context.limits)
    try:
        path = windows.kit_corners(windows.kit_folder())[windows.SLOW_CORNER]
        tables, load = windows.corner_carry(path)
        edges = windows.ripple_edges_ns(tables, load)
        mean = windows.ripple_delay_ns(tables, load)
    except windows.WindowError as error:
        raise CrosscheckError(str(error)) from None

    # deck with both forms of the kit's full adder
    kit = Path(context.models).parents[2] / POINT_KIT_SPICE
    adders = kit_subcircuits(kit, (windows.CARRY_CELL,))
    adders += "\n" + layout_copy(context.extracted / f"{windows.CARRY_CELL}.spice")
    context.folder.mkdir(parents=True, exist_ok=True)
    (context.folder / CARRY_KIT_FILE).write_text(adders)
    log = run_deck(replace(context, corner=corner), "windows", {})
    prefixes = [f"{form}_" if form else "" for form in CARRY_FORMS]
    figures = printed(log, [f"{prefix}{edge}_{name}" for prefix in prefixes for edge in edges
                            for name in ("slew_ps", "delay_ps")])

    comparisons = []
    for (form, label), prefix in zip(CARRY_FORMS.items(), prefixes):
        name = "carry_delay" + (f"_{form}" if form else "")
        for edge, (slew, delay) in edges.items():
            text = (f"{windows.CARRY_CELL} CIN to COUT {edge} at {corner.name}, {label}, {CARRY_STAGE}, CIN at "
                    f"{figures[f'{prefix}{edge}_slew_ps']:.0f} ps in the ripple and {slew * 1e3:.0f} ps in the "
                    f"Liberty")
            comparisons.append(relative(f"{name}_{edge}", text, delay * 1e3, figures[f"{prefix}{edge}_delay_ps"],
                                        "ps", CARRY_TOLERANCE))
        second = sum(figures[f"{prefix}{edge}_delay_ps"] for edge in edges) / len(edges)
        comparisons.append(relative(name, f"{windows.CARRY_CELL} CIN to COUT at {corner.name}, {label}, mean of "
                                    f"rise and fall as the window rule takes it, {CARRY_STAGE}", mean * 1e3, second,
                                    "ps", CARRY_TOLERANCE))
    return comparisons


# ------------------------------------------------------------------------------
# Pass resistance study
# ------------------------------------------------------------------------------

def study(path, corner, names):
    """The named figures of one corner in the resistance study's report of corner.name = value lines."""
    return printed(path, names, f"{corner}.")


def stages(m_opt):
    """The whole number of stages nearest m_opt, which must be one of the deck's segments."""
    if not math.isfinite(m_opt):
        raise CrosscheckError(f"m_opt {m_opt} is not a number")
    count = math.floor(m_opt + 0.5)
    if count not in SEGMENTS:
        raise CrosscheckError(f"m_opt {m_opt:g} rounds to {count} stages, and the deck has segments of "
                              f"{SEGMENTS[0]} to {SEGMENTS[-1]}")
    return count


def segment_delay(resistance_kohm, capacitance_ff, count, buffer_ps):
    """The notes' delay of count pass stages and one buffer, in ps (kohm times fF is ps)."""
    return ELMORE_SHARE * resistance_kohm * capacitance_ff * count * (count + 1) / 2 + buffer_ps


def pass_resistance(context):
    """The study's R, t_pbuf and segment delay against a lone stage, a lone restore cell and buffered segments."""
    reported = study(context.resistance, context.corner.name,
                     ["r_high_kohm", "r_low_kohm", "high_start_v", "low_start_v", "c_node_ff", "t_pbuf_ps",
                      "m_opt_low", "m_opt_high"])
    low, high = stages(reported["m_opt_low"]), stages(reported["m_opt_high"])
    params = {"start_high_v": reported["high_start_v"], "start_low_v": reported["low_start_v"],
              "c_node": reported["c_node_ff"] * 1e-15}
    second = printed(run_deck(context, "resistance", params, RESISTANCE_CELLS),
                     ["r_high_kohm", "r_low_kohm", "t_pbuf_ps", f"segment{low}_rise_ps", f"segment{high}_fall_ps"])

    # X follows A_N, so a rising carry reaches X through the rail that passes a low, a falling one the other.
    capacitance, buffer = reported["c_node_ff"], reported["t_pbuf_ps"]
    return [
        relative("r_high", "R_eq passing a high, lone stage charging 100 fF", reported["r_high_kohm"],
                 second["r_high_kohm"], "kohm", RESISTANCE_TOLERANCE),
        relative("r_low", "R_eq passing a low, lone stage discharging 100 fF", reported["r_low_kohm"],
                 second["r_low_kohm"], "kohm", RESISTANCE_TOLERANCE),
        relative("t_pbuf", "restore cell from A_N to X at 100 ps and C, mean of both edges", buffer,
                 second["t_pbuf_ps"], "ps", BUFFER_TOLERANCE),
        relative("chain_low", f"segment of {low} (m_opt_low rounded), rising carry, notes' delay with R_eq low",
                 segment_delay(reported["r_low_kohm"], capacitance, low, buffer), second[f"segment{low}_rise_ps"],
                 "ps", CHAIN_TOLERANCE),
        relative("chain_high", f"segment of {high} (m_opt_high rounded), falling carry, notes' delay with R_eq high",
                 segment_delay(reported["r_high_kohm"], capacitance, high, buffer), second[f"segment{high}_fall_ps"],
                 "ps", CHAIN_TOLERANCE),
    ]


# ------------------------------------------------------------------------------
# Judgement against the pending list
# ------------------------------------------------------------------------------

CHECKS = {
    "leakage":         leakage,
    "threshold":       threshold,
    "liberty_point":   liberty_point,
    "margin":          margin,
    "margin_drivers":  margin_drivers,
    "margin_dcvs":     margin_dcvs,
    "resistance":      pass_resistance,
    "keeper":          keeper_capacitance,
    "keeper_liberty":  keeper_liberty,
    "sizing":          sizing_input,
    "sizing_supplies": sizing_supplies,
    "sizing_ladder":   sizing_ladder,
    "single":          single_point,
    "windows":         carry_delay,
}


def listed(path):
    """{name: reason} of the pending list's cross-check rows."""
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: file not found")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(PENDING_PREFIX):
            rows[words[0][len(PENDING_PREFIX):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def judge(comparisons, rows):
    """Each comparison's verdict, and the faults: an unlisted difference, or a listed row that nothing fails."""
    verdicts, faults = [], []
    names = [comparison.name for comparison in comparisons]
    for name in sorted({name for name in names if names.count(name) > 1}):
        faults.append(f"{name}: more than one comparison has this name")
    for comparison in comparisons:
        if comparison.agrees and comparison.name in rows:
            verdicts.append("agrees, yet listed")
            faults.append(f"{comparison.name}: agrees, so its pending row must go")
        elif comparison.agrees:
            verdicts.append("agrees")
        elif comparison.name in rows:
            verdicts.append("differs, listed")
        else:
            verdicts.append("differs")
            faults.append(f"{comparison.name}: {comparison.second:.4g} {comparison.unit} against "
                          f"{comparison.project:.4g} {comparison.unit}, not {comparison.bound}")
    for name in sorted(set(rows) - set(names)):
        faults.append(f"{name}: listed on the pending list, but no comparison has this name")
    return verdicts, faults


def report(comparisons, verdicts):
    width = max([18] + [len(comparison.name) for comparison in comparisons])
    lines = [f"{'name':<{width}} {'project':>10} {'second':>10} {'unit':<5} {'bound':<25} {'verdict':<19} figure"]
    for comparison, verdict in zip(comparisons, verdicts):
        lines.append(f"{comparison.name:<{width}} {comparison.project:>10.5g} {comparison.second:>10.5g} "
                     f"{comparison.unit:<5} {comparison.bound:<25} {verdict:<19} {comparison.figure}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_check(name, context):
    try:
        return CHECKS[name](context)
    except (CrosscheckError, SpiceError, ValueError) as error:
        raise CrosscheckError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapper.studies.crosscheck")
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--signoff", default="build/signoff/dapper")
    parser.add_argument("--resistance", default="build/pass_resistance.txt")
    parser.add_argument("--keeper", default="build/keeper_cin.txt")
    parser.add_argument("--records", default="doc/datasheets/runs")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--runs", default="build/crosscheck")
    parser.add_argument("--out", default="build/crosscheck/report.txt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="+", choices=sorted(CHECKS))
    args = parser.parse_args(argv)

    try:
        corners = {corner.name: corner for corner in ngspice.read_corners(args.limits)}
        if CORNER not in corners:
            raise CrosscheckError(f"{args.limits}: no corner {CORNER}")
        corner = corners[CORNER]
        names = args.only or list(CHECKS)
        contexts = [Context(corner, ngspice.models(), Path(args.extracted).resolve(), Path(corner.lib).resolve(),
                            Path(args.signoff).resolve(), Path(args.resistance).resolve(),
                            Path(args.runs, name).resolve(), Path(args.keeper).resolve(),
                            Path(args.records).resolve(), Path(".").resolve(), Path(args.limits).resolve())
                    for name in names]
        rows = listed(args.pending)
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            found = list(pool.map(run_check, names, contexts))
    except (CrosscheckError, SpiceError) as error:
        print(f"dapper.studies.crosscheck: {error}", file=sys.stderr)
        return 1

    comparisons = [comparison for group in found for comparison in group]
    if args.only:
        rows = {name: reason for name, reason in rows.items() if name in {c.name for c in comparisons}}
    verdicts, faults = judge(comparisons, rows)
    text = report(comparisons, verdicts)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    for fault in faults:
        print(f"dapper.studies.crosscheck: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
