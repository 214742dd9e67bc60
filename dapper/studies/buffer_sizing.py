# ==============================================================================
# buffer_sizing.py  Carry buffer inverter sizing on a carry segment
# ==============================================================================

import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dapper.simulation import harness, ngspice, records
from dapper.simulation.harness import EDGE_NS, LEAD_NS, edge_ns
from dapper.simulation.ngspice import SpiceError
from dapper.studies import sizing
from dapper.studies.sizing import SizingError, parameterised

GENERATOR  = "dapper.studies.buffer_sizing"
BUFFER     = "dapper_carry_buf_1"
CARRY      = "dapper_carry_pass_1"
KEEPER     = "dapper_keeper_1"
SCHEMATICS = {BUFFER: "cells/dapper_carry_buf_1.cdl", CARRY: "cells/dapper_carry_pass_1.cdl",
              KEEPER: "cells/dapper_keeper_1.cdl"}

PFET_UM    = (0.42, 0.55, 0.64, 0.84, 1.26, 1.68)
NFET_UM    = (0.42, 0.55, 0.64, 0.84)
STAGES     = (4, 8)
CONFIRMED  = 4

# The carry rises at the first edge and falls one window later, so one run is one carry cycle.
EDGES      = ("rise", "fall")

# The second segment's buffer reads a kept node, so its energy is measured there; the first segment's buffer
# reads ideal sources, so its segment gives the settling from a clean edge.
MEASURED   = ("db", "dk2")
SUPPLIES   = ("da", "dk1", "db", "dk2", "de")


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    pfet: float
    nfet: float

    def label(self):
        return f"inverters {self.pfet:g}/{self.nfet:g}"

    def parameters(self):
        return (f"xp3_w={self.pfet:g} xp4_w={self.pfet:g} xn3_w={self.nfet:g} xn4_w={self.nfet:g}")


@dataclass
class Result(harness.Timing):
    variant: Variant
    corner:  str
    stages:  int
    window:  float
    run:     str = "grid"
    energy:  dict = field(default_factory=dict)
    delay:   dict = field(default_factory=dict)
    settle:  dict = field(default_factory=dict)

    @property
    def energy_fj(self):
        return sum(self.energy[source] for source in MEASURED)


def grid():
    return [Variant(pfet, nfet) for pfet, nfet in itertools.product(PFET_UM, NFET_UM)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(vdd, window, high_first=False):
    """The carry input over one cycle, or its complement."""
    return harness.pwl(vdd, window, range(len(EDGES)), high_first)


def segment(name, first, stages, supply, lines):
    """Carry pass stages that all propagate, each output node with its keeper; the last node's name."""
    node = first
    for stage in range(1, stages + 1):
        out = f"{name}{stage}"
        lines.append(f"x{out} p_hi 0 {node} {node}n 0 p_hi {out} {out}n 0 0 {supply} {supply} {CARRY}")
        lines.append(f"xk{out} {out} {out}n 0 0 {supply} {supply} {KEEPER}")
        node = out
    return node


def bench(number, variant, stages, vdd, window, sized):
    """Ideal carry, a buffer, one segment, the buffer under measure, a second segment, the end buffer and the
    first stage of the next segment, each part on a supply of its own."""
    n = f"v{number}"
    sizes = f" {variant.parameters()}" if sized else ""
    lines = [f"* {variant.label()}, {stages} stages"]
    lines += [f"v{source}_{n} {source}_{n} 0 {vdd:g}" for source in SUPPLIES]
    lines += [f"vci_{n} ci_{n} 0 {pwl(vdd, window)}", f"vcin_{n} ci_{n}n 0 {pwl(vdd, window, True)}"]
    lines.append(f"xa_{n} ci_{n} ci_{n}n s_{n}0 s_{n}0n 0 0 da_{n} da_{n} {BUFFER}{sizes}")
    first = segment(f"s_{n}_", f"s_{n}0", stages, f"dk1_{n}", lines)
    lines.append(f"xb_{n} {first} {first}n t_{n}0 t_{n}0n 0 0 db_{n} db_{n} {BUFFER}{sizes}")
    second = segment(f"t_{n}_", f"t_{n}0", stages, f"dk2_{n}", lines)
    lines.append(f"xe_{n} {second} {second}n u_{n}0 u_{n}0n 0 0 de_{n} de_{n} {BUFFER}{sizes}")
    segment(f"u_{n}_", f"u_{n}0", 1, f"de_{n}", lines)
    return lines, first, second


def measures(number, vdd, window, first, second):
    """Each supply's charge, and both segments' last nodes on each edge.

    The first segment is timed from the ideal edge. The second is timed from the first segment's last node
    crossing half the supply, which is when its buffer switches.
    """
    n = f"v{number}"
    start, stop = LEAD_NS / 2, edge_ns(window, len(EDGES))
    lines = [harness.save((first, first + "n", second, second + "n"), [f"v{source}_{n}" for source in SUPPLIES])]
    lines += [harness.charge(f"q_{source}_{n}", f"v{source}_{n}", start, stop) for source in SUPPLIES]
    for index, edge in enumerate(EDGES):
        at = edge_ns(window, index)
        for segment_name, node in (("s", first), ("t", second)):
            rising, falling = (node, node + "n") if edge == "rise" else (node + "n", node)
            tag = f"{segment_name}_{n}_e{index}"
            lines += [harness.delay(f"h_{tag}", node, vdd, edge, at),
                      harness.settling(f"r_{tag}", rising, vdd, "rise", at),
                      harness.settling(f"f_{tag}", falling, vdd, "fall", at)]
    return lines


def deck(corner, variants, stages, models, cells, sized=True, run="grid"):
    """Every variant at one corner and segment length; cells maps a subcircuit name to its netlist text."""
    if not variants:
        raise SizingError("no variant to simulate")
    if not sized and len(variants) != 1:
        raise SizingError("extracted cells take their drawn sizes, so only the drawn variant runs")
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise SizingError(f"a segment needs a whole number of stages, not {stages!r}")
    window = sizing.corner_window(corner)
    lines = harness.opening(f"carry buffer sizing at {corner.name}, segments of {stages} stages", corner, models, run,
                            cells, (BUFFER, CARRY, KEEPER))
    lines.append(f"vp_hi p_hi 0 {corner.vdd:g}")
    for number, variant in enumerate(variants):
        body, first, second = bench(number, variant, stages, corner.vdd, window, sized)
        lines += body + measures(number, corner.vdd, window, first, second) + [""]
    lines += harness.closing(edge_ns(window, len(EDGES)), run)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def result(number, variant, corner, stages, window, values, run="grid"):
    n, label = f"v{number}", f"{variant.label()} at {corner.name}"
    found = Result(variant, corner.name, stages, window, run)

    # per carry cycle, from the supply into the circuit
    for source in SUPPLIES:
        found.energy[source] = harness.energy_fj(values, [f"q_{source}_{n}"], corner.vdd, label)

    for index in range(len(EDGES)):
        edge = edge_ns(window, index) + EDGE_NS / 2
        half = harness.measured(values, f"h_s_{n}_e{index}", label) * 1e9
        for segment_name, start in (("s", edge), ("t", half)):
            tag = f"{segment_name}_{n}_e{index}"
            found.delay[tag] = harness.measured(values, f"h_{tag}", label) * 1e9 - start
            found.settle[tag] = max(harness.time_ns(values, f"{kind}_{tag}", label) for kind in ("r", "f")) - start
    return found


def simulate(corner, variants, stages, models, cells, folder, sized=True, run="grid"):
    """Every variant at one corner and segment length, in one ngspice run."""
    window = sizing.corner_window(corner)
    log = harness.run(folder, deck(corner, variants, stages, models, cells, sized, run),
                      f"carry buffer sizing at {corner.name}, {stages} stages")
    values = harness.read_log(log.read_text(errors="replace"))
    return [result(number, variant, corner, stages, window, values, run) for number, variant in enumerate(variants)]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def fitting(results, run="grid"):
    """Variants whose segments settle in every run of that kind, at every corner and length."""
    keys = {(row.corner, row.stages) for row in results if row.run == run}

    # The bench runs two corners, so a run that holds fewer shows no variant that settles at both.
    if len({corner for corner, _ in keys}) < 2:
        return []
    verdicts = {}
    for row in results:
        if row.run == run:
            verdicts.setdefault(row.variant, {})[(row.corner, row.stages)] = row.settled
    return [variant for variant, found in verdicts.items() if set(found) == keys and all(found.values())]


def ranked(results, corner, run):
    """Fitting variants by their energy at one corner summed over the segment lengths, least first."""
    fit = set(fitting(results))
    if not fit:
        raise SizingError("no variant settles within the window at every corner and length")
    totals = {}
    for row in results:
        if row.run == run and row.corner == corner and row.variant in fit:
            totals.setdefault(row.variant, {})[row.stages] = row.energy_fj
    lengths = {row.stages for row in results if row.run == run and row.corner == corner}
    if not lengths:
        raise SizingError(f"no {run} run at {corner}")
    complete = {variant: found for variant, found in totals.items() if set(found) == lengths}
    if not complete:
        raise SizingError(f"no fitting variant has a {run} row at {corner} for every length")
    return sorted(complete, key=lambda variant: (round(sum(complete[variant].values()), 6), variant.pfet,
                                                 variant.nfet))


def least(results, corner):
    """The least energy of the confirmation run among the variants that settle everywhere on the grid."""
    return ranked(results, corner, "confirm")[0]


RECORDED = {"db": "buffer_fj", "dk2": "keepers_fj", "da": "first_buffer_fj", "de": "end_buffer_fj"}


def from_row(row, window):
    """A record's row as a result, its settling judged by the window of its corner."""
    try:
        found = Result(Variant(float(row["pfet"]), float(row["nfet"])), row["corner"], int(row["stages"]), window,
                       row["run"])
        found.energy = {source: float(row[column]) for source, column in RECORDED.items()}
        found.delay = {"worst": float(row["delay_ns"])}
        found.settle = {"worst": float(row["settle_ns"])}
        total, settled = float(row["energy_fj"]), row["settled"]
    except (KeyError, ValueError) as error:
        raise SizingError(f"cannot read a row ({error})") from None
    found = sizing.agrees(found, total, settled, len(MEASURED))

    # The buffer's part takes up the rounding, so that the result ranks by the record's total as the bench ranked
    # by its own.
    found.energy["db"] += total - found.energy_fj
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = ("run", "corner", "stages", "pfet", "nfet", "energy_fj", "buffer_fj", "keepers_fj", "first_buffer_fj",
           "end_buffer_fj", "delay_ns", "settle_ns", "settled")


def row_text(row):
    e = row.energy
    return " ".join([row.run, row.corner, str(row.stages), f"{row.variant.pfet:g}", f"{row.variant.nfet:g}",
                     f"{row.energy_fj:.3f}", f"{e['db']:.3f}", f"{e['dk2']:.3f}", f"{e['da']:.3f}", f"{e['de']:.3f}",
                     f"{row.worst_delay_ns:.4f}", f"{row.worst_settle_ns:.4f}", "yes" if row.settled else "no"])


def report(title, results):
    return records.table(title, GENERATOR, COLUMNS, [row_text(row) for row in results])


def read_rows(text):
    """Rows of a written report, as dictionaries of strings."""
    return records.read_rows(text, COLUMNS, SizingError)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def netlists(root, extracted=None):
    return sizing.netlists(root, extracted, SCHEMATICS, SCHEMATICS)


def drawn(root):
    """The drawn inverter widths, which both inverters must share."""
    text = parameterised(Path(root, SCHEMATICS[BUFFER]).read_text())
    head = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))
    sizes = {key: float(value) for key, value in (word.split("=") for word in head.split() if "=" in word)}
    try:
        pfets, nfets = {sizes["xp3_w"], sizes["xp4_w"]}, {sizes["xn3_w"], sizes["xn4_w"]}
    except KeyError as missing:
        raise SizingError(f"the buffer's schematic has no device {missing}") from None
    if len(pfets) != 1 or len(nfets) != 1:
        raise SizingError("the buffer's two inverters differ in size")
    return Variant(pfets.pop(), nfets.pop())


def main(argv=None):
    args = harness.arguments(GENERATOR, "buffer_sizing", "the drawn point").parse_args(argv)

    try:
        models = ngspice.models()
        typical, slow = sizing.split_corners(ngspice.read_corners(args.limits))
        cells = netlists(args.root, args.extracted)
        if args.extracted:
            variants, title = [drawn(args.root)], "extracted carry buffer, pass stages and keepers at the drawn sizes"
        else:
            variants, title = grid(), "schematic sizing grid of the carry buffer and confirmation of the least"
        results = []
        for corner in (typical, slow):
            for stages in STAGES:
                folder = Path(args.runs, f"{corner.name}_{stages}").resolve()
                results += simulate(corner, variants, stages, models, cells, folder, sized=not args.extracted)
        if not args.extracted:
            chosen = ranked(results, typical.name, "grid")[:CONFIRMED]
            for stages in STAGES:
                folder = Path(args.runs, f"confirm_{stages}").resolve()
                results += simulate(typical, chosen, stages, models, cells, folder, run="confirm")
            best = least(results, typical.name)
            title += f"; least {best.label()}"
    except (SizingError, SpiceError, OSError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    records.save(args.out, report(title, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
