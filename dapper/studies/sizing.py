# ==============================================================================
# sizing.py  Converter and keeper sizing by least energy
# ==============================================================================

import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from dapper.simulation import harness, ngspice, records
from dapper.simulation.harness import EDGE_NS, LEAD_NS, SETTLE_V, edge_ns
from dapper.simulation.ngspice import SpiceError
from dapper.studies.windows import addition_window_ns

GENERATOR      = "dapper.studies.sizing"
CONVERTER      = "dapper_to_dual_1"
KEEPER         = "dapper_keeper_1"
XOR2           = "dapper_xor2_1"
CARRY          = "dapper_carry_pass_1"
XOR3           = "dapper_xor3_trial"
BANK           = "keeper_bank"
SCHEMATICS     = {CONVERTER: "cells/dapper_to_dual_1.cdl", KEEPER: "cells/dapper_keeper_1.cdl",
                  XOR2: "cells/dapper_xor2_1.cdl", CARRY: "cells/dapper_carry_pass_1.cdl",
                  XOR3: "tests/cases/dapper_xor3_trial.cdl"}
EXTRACTED      = (CONVERTER, KEEPER, XOR2, CARRY)

NFET_UM        = (0.42, 0.64, 0.84)
PFET_UM        = (0.42, 0.64, 0.84, 1.0)
KEEPER_UM      = ((0.42, 0.15), (0.42, 0.30), (0.55, 0.15))
LADDER         = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)
MARGIN_MIN     = 2
SUM_LOAD_FF    = 1.0
CONFIRMED      = 4

# The CDL gives no diffusion, so each schematic device carries an unshared contacted diffusion 0.3 um long, as
# the generator draws one. Without it the junctions would be left out.
DIFFUSION_UM   = 0.3

# A and B after each edge, from both low. CI is held low, so CO = P ? 0 : A.
STATES         = ((1, 0), (1, 1), (0, 1), (0, 0))
CYCLES         = 2
SUPPLIES       = ("dc", "dp", "dk", "dx", "cin")


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    xp1:      float
    xn1:      float
    xp2:      float
    xn2:      float
    keeper_w: float = 0.42
    keeper_l: float = 0.15
    ratio:    int = 1

    @property
    def converter(self):
        return (self.xp1, self.xn1, self.xp2, self.xn2)

    @property
    def keeper(self):
        return (self.keeper_w, self.keeper_l)

    def label(self):
        return (f"{self.xp1:g}/{self.xn1:g}/{self.xp2:g}/{self.xn2:g} "
                f"keeper {self.keeper_w:g}/{self.keeper_l:g} x{self.ratio}")


@dataclass
class Result(harness.Result):
    fall: dict = field(default_factory=dict)

    @property
    def energy_fj(self):
        return sum(self.energy.values()) / CYCLES

    @property
    def held(self):
        """Every falling P node reached the low bound one window after its edge."""
        return bool(self.fall) and max(self.fall.values()) <= SETTLE_V


def grid(keeper=KEEPER_UM[0]):
    """Every converter point with one keeper, the two inverters sized apart."""
    return [Variant(xp1, xn1, xp2, xn2, *keeper)
            for xp1, xn1, xp2, xn2 in itertools.product(PFET_UM, NFET_UM, PFET_UM, NFET_UM)]


def keepers(converter):
    return [Variant(*converter, keeper_w=w, keeper_l=length) for w, length in KEEPER_UM]


def ladder(converter):
    return [Variant(*converter, keeper_w=w, keeper_l=length, ratio=ratio)
            for w, length in KEEPER_UM for ratio in LADDER]


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

_DEVICE = re.compile(r"^(X\w+)(\s+.*\s)w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def parameterised(text):
    """A CDL subcircuit with each device's width and length as parameters, drawn values as defaults."""
    lines, defaults, found = [], [], False
    for line in text.splitlines():
        if not line.strip().upper().startswith("X"):
            lines.append(line)
            continue
        match = _DEVICE.match(line.strip())
        if not match:
            raise SizingError(f"cannot read the size of device '{line.strip()}'")
        name, nets, width, length = match.groups()
        key = name.lower()
        try:
            float(width), float(length)
        except ValueError:
            raise SizingError(f"cannot read the size of device '{line.strip()}'") from None
        defaults.append(f"{key}_w={width} {key}_l={length}")
        area, side = f"{{{DIFFUSION_UM}*{key}_w}}", f"{{2*({key}_w+{DIFFUSION_UM})}}"
        lines.append(f"{name}{nets}w={{{key}_w}} l={{{key}_l}} ad={area} as={area} pd={side} ps={side}")
    for number, line in enumerate(lines):
        if line.upper().startswith(".SUBCKT"):
            if found:
                raise SizingError("a schematic holds more than one subcircuit")
            found = True
            lines[number] = " ".join([line] + defaults)
    if not found or not defaults:
        raise SizingError("a schematic holds no subcircuit with sized devices")
    return "\n".join(lines) + "\n"


def converter_sizes(variant):
    return (f"xp1_w={variant.xp1:g} xn1_w={variant.xn1:g} xp2_w={variant.xp2:g} xn2_w={variant.xn2:g}")


def keeper_sizes(variant):
    w, length = variant.keeper
    return f"xp1_w={w:g} xp1_l={length:g} xp2_w={w:g} xp2_l={length:g}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(values, window, vdd):
    """An ideal source that follows one of the STATES columns, from low."""
    levels = [0] + list(values)
    return harness.pwl(vdd, window, [index for index in range(len(values)) if levels[index + 1] != levels[index]])


def expected(index):
    """P and CO after an edge."""
    a, b = STATES[index]
    p = a ^ b
    return {"p": p, "co": 0 if p else a}


def high_span(column):
    """The edges at which one input rises and falls."""
    levels = [0] + [state[column] for state in STATES]
    rises = [index for index in range(len(STATES)) if levels[index + 1] > levels[index]]
    falls = [index for index in range(len(STATES)) if levels[index + 1] < levels[index]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise SizingError("each input must rise once and then fall once")
    return rises[0], falls[0]


def before(index):
    return expected(index - 1) if index else {"p": 0, "co": 0}


def bit(number, variant, corner, window, schematic):
    """One bit row's converters and their loads, on supplies of their own."""
    vdd = corner.vdd
    n = f"v{number}"
    converter = converter_sizes(variant) if schematic else ""
    keeper = keeper_sizes(variant) if schematic else ""
    a_wave = pwl([state[0] for state in STATES], window, vdd)
    b_wave = pwl([state[1] for state in STATES], window, vdd)
    return [
        f"* {variant.label()}",
        f"vdc_{n}  dc_{n}  0 {vdd:g}",
        f"vdp_{n}  dp_{n}  0 {vdd:g}",
        f"vdk_{n}  dk_{n}  0 {vdd:g}",
        f"vdx_{n}  dx_{n}  0 {vdd:g}",
        f"vci_{n}  ci_{n}  0 0",
        f"vcin_{n} cin_{n} 0 {vdd:g}",
        f"va_{n}   a_{n}   0 {a_wave}",
        f"vb_{n}   b_{n}   0 {b_wave}",
        f"xca_{n} a_{n} at_{n} atn_{n} 0 0 dc_{n} dc_{n} {CONVERTER} {converter}".rstrip(),
        f"xcb_{n} b_{n} bt_{n} btn_{n} 0 0 dc_{n} dc_{n} {CONVERTER} {converter}".rstrip(),
        f"xx_{n} at_{n} atn_{n} bt_{n} btn_{n} p_{n} pn_{n} 0 0 dp_{n} dp_{n} {XOR2}",
        f"xkp_{n} p_{n} pn_{n} 0 0 dp_{n} dp_{n} {KEEPER} {keeper}".rstrip(),
        f"xc_{n} p_{n} pn_{n} ci_{n} cin_{n} at_{n} atn_{n} co_{n} con_{n} 0 0 dk_{n} dk_{n} {CARRY}",
        f"xkc_{n} co_{n} con_{n} 0 0 dk_{n} dk_{n} {KEEPER} {keeper}".rstrip(),
        f"x3_{n} at_{n} atn_{n} bt_{n} btn_{n} 0 dx_{n} s_{n} 0 0 dx_{n} dx_{n} {XOR3}",
        f"cs_{n} s_{n} 0 {SUM_LOAD_FF:g}f",
    ] + ([f"xbank_{n} p_{n} pn_{n} dp_{n} {BANK} w={variant.keeper_w:g} l={variant.keeper_l:g} "
          f"count={variant.ratio - 1}"] if variant.ratio > 1 else [])


def measures(number, corner, window):
    """Energy from every source, and each kept node's delay, settling and low level."""
    vdd, n = corner.vdd, f"v{number}"
    start, stop = LEAD_NS / 2, edge_ns(window, len(STATES))
    lines = [harness.save([f"{node}_{n}" for node in ("p", "pn", "co", "con")],
                          [f"v{source}_{n}" for source in SUPPLIES + ("a", "b")])]
    lines += [harness.charge(f"q_{source}_{n}", f"v{source}_{n}", start, stop) for source in SUPPLIES]

    # A driver from a supply draws the input's charge on the rising edge and returns none on the falling one,
    # so the input is charged for the charge that the ideal source delivers while the pin is high.
    for column, pin in enumerate(("a", "b")):
        rise, fall = high_span(column)
        lines.append(harness.charge(f"q_{pin}_{n}", f"v{pin}_{n}", edge_ns(window, rise) - LEAD_NS / 2,
                                    edge_ns(window, fall) - EDGE_NS))
    for index in range(len(STATES)):
        edge = edge_ns(window, index)
        now, old = expected(index), before(index)
        for node in ("p", "co"):
            if now[node] == old[node]:
                continue
            rising, falling = (f"{node}_{n}", f"{node}n_{n}") if now[node] else (f"{node}n_{n}", f"{node}_{n}")
            for kept, way in ((rising, "rise"), (falling, "fall")):
                tag = f"{kept}_e{index}"
                lines.append(harness.delay(f"d_{tag}", kept, vdd, way, edge))
                lines.append(harness.settling(f"t_{tag}", kept, vdd, way, edge))
                if node == "p" and way == "fall":
                    lines.append(harness.level(f"l_{tag}", kept, edge + window))
    return lines


def bank():
    """Fingers beside the P keeper's pfets for the ladder, each a copy of the keeper's device.

    ngspice takes m only from a subcircuit parameter, so the bank is a subcircuit of its own. The kit scales a
    device's mismatch by mult, so mult follows the finger count.
    """
    area, side = f"{{{DIFFUSION_UM}*w}}", f"{{2*(w+{DIFFUSION_UM})}}"
    device = f"sky130_fd_pr__pfet_01v8 w={{w}} l={{l}} ad={area} as={area} pd={side} ps={side} m={{count}} " \
             f"mult={{count}}"
    return [f".subckt {BANK} a a_n vpwr w=0.42 l=0.15 count=1", f"x1 a a_n vpwr vpwr {device}",
            f"x2 a_n a vpwr vpwr {device}", ".ends"]


def corner_window(corner):
    try:
        return addition_window_ns(corner.process, corner.vdd, corner.temp)
    except ValueError as error:
        raise SizingError(str(error)) from None


def deck(corner, variants, models, cells, schematic=True, run="grid"):
    """The deck of every variant at one corner; cells maps a subcircuit name to its netlist text."""
    if not variants:
        raise SizingError("no variant to simulate")
    if not schematic and any(v.converter != variants[0].converter or v.keeper != variants[0].keeper
                             for v in variants):
        raise SizingError("extracted cells take their drawn sizes, so every variant must be the drawn one")
    window = corner_window(corner)
    lines = harness.opening(f"converter and keeper sizing at {corner.name}", corner, models, run, cells,
                            (CONVERTER, KEEPER, XOR2, CARRY, XOR3))
    lines += bank() + [""]
    for number, variant in enumerate(variants):
        lines += bit(number, variant, corner, window, schematic)
        lines += measures(number, corner, window)
        lines.append("")
    lines += harness.closing(edge_ns(window, len(STATES)), run)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def result(number, variant, corner, window, values, run="grid"):
    n, label = f"v{number}", f"{variant.label()} at {corner.name}"
    found = Result(variant, corner.name, window, run)
    for source in SUPPLIES + ("a", "b"):
        found.energy[source] = harness.energy_fj(values, [f"q_{source}_{n}"], corner.vdd, label)

    suffix = f"_{n}_e"
    for name in values:
        if not (name[:2] in ("d_", "t_", "l_") and suffix in name):
            continue
        tag = name[2:]
        edge = edge_ns(window, int(tag.rsplit("_e", 1)[1])) + EDGE_NS / 2
        if name.startswith("l_"):
            found.fall[tag] = harness.measured(values, name, label)
        else:
            (found.delay if name.startswith("d_") else found.settle)[tag] = harness.time_ns(values, name, label) - edge
    if len(found.delay) != len(found.settle) or not found.delay or not found.fall:
        raise SizingError(f"{label}: the delay and settling measurements are incomplete")
    return found


def simulate(corner, variants, models, cells, folder, schematic=True, run="grid"):
    """Every variant at one corner, in ngspice runs of harness.CHUNK variants."""
    window = corner_window(corner)
    return [result(number, variant, corner, window, values, run) for number, variant, values in
            harness.batch(folder, variants, lambda part: deck(corner, part, models, cells, schematic, run),
                          f"sizing at {corner.name}")]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def leading(typical, slow, count=1):
    """The variants of least energy at the typical corner among those that settle at both corners."""
    by_slow = {row.variant: row for row in slow}
    fit = [row for row in typical if row.settled and row.variant in by_slow and by_slow[row.variant].settled]
    if not fit:
        raise SizingError("no variant settles within the window at both corners")
    return sorted(fit, key=lambda row: (round(row.energy_fj, 6), row.variant.converter, row.variant.keeper))[:count]


def least(typical, slow):
    return leading(typical, slow)[0]


def margin(rows):
    """First failing ratio on the ladder for one keeper, None when none fails; a non-monotonic ladder fails."""
    verdicts = sorted((row.variant.ratio, row.held) for row in rows)
    if not verdicts:
        raise SizingError("no ladder rows")
    ratios = [ratio for ratio, _ in verdicts]
    if len(set(ratios)) != len(ratios):
        raise SizingError("the ladder holds a ratio twice")
    failing = [ratio for ratio, held in verdicts if not held]
    holding = [ratio for ratio, held in verdicts if held]
    if failing and holding and min(failing) < max(holding):
        raise SizingError(f"the keeper fails at ratio {min(failing)} but holds at {max(holding)}, so the ladder "
                          f"is not monotonic")
    return min(failing) if failing else None


def margin_bracket(rows):
    first = margin(rows)
    below = [row.variant.ratio for row in rows if first is None or row.variant.ratio < first]
    return (max(below) if below else None, first)


def repeated(typical, slow, keeper):
    """The grid points with one keeper that the tighter run repeats."""
    grid = [[row for row in rows if row.variant.ratio == 1 and row.variant.keeper == keeper]
            for rows in (typical, slow)]
    return [row.variant for row in leading(*grid, CONFIRMED)]


def choice(typical, slow, confirm, keeper):
    """The converter of least energy in the tighter run among the repeated points."""
    points = set(repeated(typical, slow, keeper))
    tight = [row for row in confirm if row.variant in points]
    if not tight:
        raise SizingError("the tighter run holds none of the leading variants")
    return min(tight, key=lambda row: (round(row.energy_fj, 6), row.variant.converter)).variant


def ladder_margin(rows, converter, keeper):
    """The margin of one keeper from one corner's rows, which must hold every step of the ladder."""
    steps = [row for row in rows if row.variant.converter == tuple(converter) and row.variant.keeper == tuple(keeper)]
    missing = set(LADDER) - {row.variant.ratio for row in steps}
    if missing:
        raise SizingError(f"the ladder of keeper {keeper[0]:g}/{keeper[1]:g} has no step {min(missing)}")
    return margin(steps)


def keeper_choice(typical, slow, confirm, converter):
    """The keeper of least energy in the tighter run among those that settle at both corners and hold the margin."""
    tight = {row.variant: row for row in confirm}
    fit = []
    for keeper in KEEPER_UM:
        variant = Variant(*converter, *keeper)
        margins = [ladder_margin(rows, converter, keeper) for rows in (typical, slow)]
        if variant not in tight:
            raise SizingError(f"the tighter run has no row of {variant.label()}")
        settled = all(row.settled for rows in (typical, slow) for row in rows if row.variant == variant)
        if settled and all(found is None or found >= MARGIN_MIN for found in margins):
            fit.append(tight[variant])
    if not fit:
        raise SizingError("no keeper settles at both corners and keeps its margin")
    return min(fit, key=lambda row: (round(row.energy_fj, 6), row.variant.keeper)).variant.keeper


# rows read back from a record

def agrees(found, total, settled, count):
    """A result read from a record's parts, checked against the record's total and verdict.

    Each figure of a record is rounded to 1 aJ, so a total of count parts may stand (count + 1) // 2 aJ from their
    sum and no further.
    """
    if not (math.isfinite(total) and math.isfinite(found.energy_fj)) or \
            abs(round(total * 1e3) - round(found.energy_fj * 1e3)) > (count + 1) // 2:
        raise SizingError(f"{found.variant.label()} at {found.corner}: energy_fj {total:g} is not the sum of its "
                          f"parts, {found.energy_fj:g}")
    if ("yes" if found.settled else "no") != settled:
        raise SizingError(f"{found.variant.label()} at {found.corner}: settled is {settled}, but it settles in "
                          f"{found.worst_settle_ns:g} ns of a {found.window:g} ns window")
    return found


RECORDED = {"dc": "converter_fj", "a": "input_fj", "dp": "p_keeper_fj", "dk": "carry_keeper_fj", "dx": "xor3_fj",
            "cin": "carry_in_fj"}


def from_row(row, window):
    """A record's row as a result, its settling judged by the window of its corner."""
    try:
        variant = Variant(*(float(row[key]) for key in ("xp1", "xn1", "xp2", "xn2", "keeper_w", "keeper_l")),
                          ratio=int(row["ratio"]))
        found = Result(variant, row["corner"], window, row["run"])
        # The record sums the two inputs, so A carries both.
        found.energy = {source: float(row[column]) * CYCLES for source, column in RECORDED.items()} | {"b": 0.0}
        found.delay = {"worst": float(row["delay_ns"])}
        found.settle = {"worst": float(row["settle_ns"])}
        found.fall = {"worst": float(row["p_low_v"])}
        total, settled = float(row["energy_fj"]), row["settled"]
    except (KeyError, ValueError) as error:
        raise SizingError(f"cannot read a row ({error})") from None
    found = agrees(found, total, settled, len(RECORDED))

    # The converter's part takes up the rounding, so that the result ranks by the record's total as the bench
    # ranked by its own.
    found.energy["dc"] += (total - found.energy_fj) * CYCLES
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = ("run", "corner", "xp1", "xn1", "xp2", "xn2", "keeper_w", "keeper_l", "ratio", "energy_fj", "converter_fj",
           "input_fj", "p_keeper_fj", "carry_keeper_fj", "xor3_fj", "carry_in_fj", "delay_ns", "settle_ns",
           "settled", "p_low_v")


def row_text(row):
    v, e = row.variant, row.energy
    values = [row.run, row.corner, f"{v.xp1:g}", f"{v.xn1:g}", f"{v.xp2:g}", f"{v.xn2:g}", f"{v.keeper_w:g}",
              f"{v.keeper_l:g}", str(v.ratio), f"{row.energy_fj:.3f}", f"{e['dc'] / CYCLES:.3f}",
              f"{(e['a'] + e['b']) / CYCLES:.3f}", f"{e['dp'] / CYCLES:.3f}", f"{e['dk'] / CYCLES:.3f}",
              f"{e['dx'] / CYCLES:.3f}", f"{e['cin'] / CYCLES:.3f}", f"{row.worst_delay_ns:.4f}",
              f"{row.worst_settle_ns:.4f}", "yes" if row.settled else "no", f"{max(row.fall.values()):.4f}"]
    return " ".join(values)


def read_rows(text, columns=COLUMNS):
    """Rows of a written report with the given header, as dictionaries of strings."""
    return records.read_rows(text, columns, SizingError)


def report(title, results):
    return records.table(title, GENERATOR, COLUMNS, [row_text(row) for row in results])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def netlists(root, extracted=None, schematics=SCHEMATICS, drawn_cells=EXTRACTED):
    """Each bench cell's schematic with its sizes as parameters, or the extracted netlist of a drawn one."""
    cells = {name: parameterised(Path(root, path).read_text()) for name, path in schematics.items()}
    if extracted:
        for name in drawn_cells:
            path = Path(extracted, f"{name}.spice")
            if not path.is_file():
                raise SizingError(f"{path}: file not found")
            cells[name] = path.read_text()
    return cells


def drawn_sizes(root, cell):
    """{device_w: value, device_l: value} from a schematic, in microns."""
    text = parameterised(Path(root, SCHEMATICS[cell]).read_text())
    head = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))
    return {key: float(value) for key, value in (word.split("=") for word in head.split() if "=" in word)}


def drawn(root):
    sizes = drawn_sizes(root, CONVERTER)
    return tuple(sizes[f"{device}_w"] for device in ("xp1", "xn1", "xp2", "xn2"))


def drawn_keeper(root):
    sizes = drawn_sizes(root, KEEPER)
    pair = [(sizes[f"{device}_w"], sizes[f"{device}_l"]) for device in ("xp1", "xp2")]
    if pair[0] != pair[1]:
        raise SizingError("the keeper's two pfets differ in size")
    return pair[0]


def split_corners(corners):
    """The typical corner and the other one."""
    typical = [corner for corner in corners if corner.process == "tt"]
    others = [corner for corner in corners if corner.process != "tt"]
    if len(typical) != 1 or len(others) != 1:
        raise SizingError("the sizing takes one tt corner and one other")
    return typical[0], others[0]


def parse_converter(text):
    try:
        sizes = tuple(float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read converter sizes '{text}'") from None
    if len(sizes) != 4 or min(sizes) < 0.42:
        raise argparse.ArgumentTypeError("the converter takes four widths of at least 0.42 um, XP1,XN1,XP2,XN2")
    return sizes


def main(argv=None):
    parser = harness.arguments(GENERATOR, "sizing", "the drawn point")
    parser.add_argument("--converter", type=parse_converter,
                        help="XP1,XN1,XP2,XN2 of the keeper runs; the drawn sizes by default")
    args = parser.parse_args(argv)

    try:
        models = ngspice.models()
        typical, slow = split_corners(ngspice.read_corners(args.limits))
        cells = netlists(args.root, args.extracted)
        point, keeper = args.converter or drawn(args.root), drawn_keeper(args.root)
        if args.extracted:
            variants = [Variant(*drawn(args.root), *keeper)]
            variants += [replace(variants[0], ratio=ratio) for ratio in LADDER if ratio > 1]
            title = "extracted converter, XOR2, carry pass and keeper at the drawn sizes"
        else:
            variants = grid(keeper) + [v for v in keepers(point) if v not in grid(keeper)]
            variants += [v for v in ladder(point) if v.ratio > 1]
            title = "schematic sizing grid, keeper alternatives, keeper ladder and confirmation of the least"
        results = {}
        for corner in (typical, slow):
            results[corner.name] = simulate(corner, variants, models, cells, Path(args.runs, corner.name).resolve(),
                                            schematic=not args.extracted)
        if not args.extracted:
            chosen = repeated(results[typical.name], results[slow.name], keeper)
            chosen += [v for v in keepers(point) if v not in chosen]
            results["confirm"] = simulate(typical, chosen, models, cells, Path(args.runs, "confirm").resolve(),
                                          run="confirm")
            sweeps = (results[typical.name], results[slow.name], results["confirm"])
            best, kept = choice(*sweeps, keeper), keeper_choice(*sweeps, point)
        results = [row for rows in results.values() for row in rows]
    except (SizingError, SpiceError, OSError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    # The choice is the bench's rule applied to the record's rows, which the datasheets apply again, so the
    # record holds the rows alone and the choice goes to the log.
    records.save(args.out, report(title, results))
    if not args.extracted:
        print(f"{GENERATOR}: least {best.label()}; least keeper {kept[0]:g}/{kept[1]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
