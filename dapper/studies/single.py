# ==============================================================================
# single.py  Output buffer sizing by least energy
# ==============================================================================

import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dapper.simulation import harness, ngspice, records
from dapper.simulation.harness import EDGE_NS, LEAD_NS, SETTLE_V, edge_ns  # noqa: F401, the datasheets read SETTLE_V
from dapper.simulation.ngspice import SpiceError
from dapper.studies import sizing
from dapper.studies.sizing import SizingError

GENERATOR      = "dapper.studies.single"
CELL           = "dapper_to_single_1"
CONVERTER      = sizing.CONVERTER
CARRY          = sizing.CARRY
KEEPER         = sizing.KEEPER
SCHEMATICS     = {CONVERTER: "cells/dapper_to_dual_1.cdl", CARRY: "cells/dapper_carry_pass_1.cdl",
                  KEEPER: "cells/dapper_keeper_1.cdl"}
EXTRACTED      = (CELL, CONVERTER, CARRY, KEEPER)
DRAWN_CDL      = "cells/dapper_to_single_1.cdl"
KIT_SPICE      = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOAD_CELL      = "sky130_fd_sc_hd__inv_1"
PFET           = "sky130_fd_pr__pfet_01v8"
NFET           = "sky130_fd_pr__nfet_01v8"

PFET_UM        = (0.42, 0.55, 0.64, 0.84)
NFET_UM        = (0.42, 0.55, 0.64)
SCALES         = tuple(round(1 + 0.025 * step, 3) for step in range(13))
FORMS          = ("inverter", "gates", "none")
LENGTH_UM      = 0.15
MIN_UM         = 0.42
GRID_UM        = 0.005
WIRE_FF        = 3.0
MATCH          = 0.05
CYCLES         = 1
CONFIRMED      = 4
DIFFUSION_UM   = sizing.DIFFUSION_UM

# Energy is counted from the supplies of the cell, the keeper and the converter that drives the pass stage, and
# from the sources that hold the pass stage's other terminals. The kit's inverter belongs to the bench that loads
# the macro, so its supply is reported apart and left out of the sum.
COUNTED        = ("cell", "keeper", "driver", "input", "held")
SOURCES        = {"cell": ("ds",), "keeper": ("dk",), "driver": ("dc",), "held": ("sel", "seln", "ci", "cin"),
                  "load": ("dl",)}
EDGES          = ("rise", "fall")

# A record keeps whole aJ, so five parts and their total may stand 3 aJ apart.
ROUNDING_AJ    = 3


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    xp1:  float
    xn1:  float
    form: str
    xp2:  float = 0.0
    xn2:  float = 0.0

    @property
    def inverter(self):
        return (self.xp1, self.xn1)

    @property
    def key(self):
        return (self.xp1, self.xn1, FORMS.index(self.form), self.xp2, self.xn2)

    def label(self):
        dummy = {"inverter": "identical inverter", "gates": f"gates {self.xp2:g}/{self.xn2:g}",
                 "none": "no dummy"}[self.form]
        return f"{self.xp1:g}/{self.xn1:g} {dummy}"


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def variant(xp1, xn1, form, scale=1.0):
    if form not in FORMS:
        raise SizingError(f"no dummy form {form}")
    if min(xp1, xn1) < MIN_UM:
        raise SizingError(f"the inverter {xp1:g}/{xn1:g} is narrower than {MIN_UM:g} um")
    if form == "inverter":
        return Variant(xp1, xn1, form, xp1, xn1)
    if form == "gates":
        if scale < 1:
            raise SizingError(f"gate loads at {scale:g} times the inverter would be narrower than it")
        return Variant(xp1, xn1, form, on_grid(scale * xp1), on_grid(scale * xn1))
    return Variant(xp1, xn1, form)


def grid():
    """Every inverter with each dummy form, the gate loads at every scale."""
    found = []
    for xp1, xn1 in itertools.product(PFET_UM, NFET_UM):
        found += [variant(xp1, xn1, "none"), variant(xp1, xn1, "inverter")]
        found += [variant(xp1, xn1, "gates", scale) for scale in SCALES]
    return found


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def _device(name, drain, gate, source, body, model, width):
    area, side = f"{DIFFUSION_UM * width:.6g}", f"{2 * (width + DIFFUSION_UM):.6g}"
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={LENGTH_UM:g} "
            f"ad={area} as={area} pd={side} ps={side}")


def schematic(found, name):
    """The cell's subcircuit for one variant, each device with its own contacted diffusion."""
    lines = [f".subckt {name} A A_N X VGND VNB VPB VPWR",
             _device("XP1", "X", "A_N", "VPWR", "VPB", PFET, found.xp1),
             _device("XN1", "X", "A_N", "VGND", "VNB", NFET, found.xn1)]
    if found.form == "inverter":
        lines += [_device("XP2", "D", "A", "VPWR", "VPB", PFET, found.xp2),
                  _device("XN2", "D", "A", "VGND", "VNB", NFET, found.xn2)]
    elif found.form == "gates":
        lines += [_device("XP2", "VPWR", "A", "VPWR", "VPB", PFET, found.xp2),
                  _device("XN2", "VGND", "A", "VGND", "VNB", NFET, found.xn2)]
    return "\n".join(lines + [".ends"])


_CDL_DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)


def drawn(root):
    """The variant that the cell's schematic draws."""
    path = Path(root, DRAWN_CDL)
    if not path.is_file():
        raise SizingError(f"{path}: file not found")
    devices = {}
    for line in path.read_text().splitlines():
        if not line.strip().upper().startswith("X"):
            continue
        match = _CDL_DEVICE.match(line.strip())
        if not match:
            raise SizingError(f"{path}: cannot read device '{line.strip()}'")
        name, drain, gate, source, _, model, width, length = match.groups()
        if float(length) != LENGTH_UM:
            raise SizingError(f"{path}: {name} has l={length}, not {LENGTH_UM:g}")
        devices[name.upper()] = (drain, gate, source, model, float(width))
    if set(devices) - {"XP1", "XN1", "XP2", "XN2"} or not {"XP1", "XN1"} <= set(devices):
        raise SizingError(f"{path}: the devices are not XP1, XN1 and a dummy XP2 and XN2")
    if devices["XP1"][:4] != ("X", "A_N", "VPWR", PFET) or devices["XN1"][:4] != ("X", "A_N", "VGND", NFET):
        raise SizingError(f"{path}: XP1 and XN1 are not an inverter from A_N to X")
    xp1, xn1 = devices["XP1"][4], devices["XN1"][4]
    if "XP2" not in devices and "XN2" not in devices:
        return Variant(xp1, xn1, "none")
    if not {"XP2", "XN2"} <= set(devices):
        raise SizingError(f"{path}: the dummy needs both XP2 and XN2")
    pfet, nfet = devices["XP2"], devices["XN2"]
    if (pfet[1], nfet[1], pfet[3], nfet[3]) != ("A", "A", PFET, NFET):
        raise SizingError(f"{path}: the dummy is not a pfet and an nfet gated by A")
    if (pfet[0], pfet[2], nfet[0], nfet[2]) == ("VPWR", "VPWR", "VGND", "VGND"):
        return Variant(xp1, xn1, "gates", pfet[4], nfet[4])
    if pfet[0] == nfet[0] and pfet[0] not in ("A", "A_N", "X", "VPWR", "VGND") \
            and (pfet[2], nfet[2]) == ("VPWR", "VGND") and (pfet[4], nfet[4]) == (xp1, xn1):
        return Variant(xp1, xn1, "inverter", pfet[4], nfet[4])
    raise SizingError(f"{path}: the dummy is neither an identical inverter nor gate loads on the rails")


def kit_load():
    """The kit's inverter subcircuit, copied as it stands."""
    if not os.environ.get("PDK_ROOT"):
        raise SizingError("PDK_ROOT is not set, so the kit's inverter cannot be found")
    return harness.subcircuits(Path(os.environ["PDK_ROOT"], KIT_SPICE), [LOAD_CELL], SizingError)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def stop_ns(window):
    return edge_ns(window, len(EDGES))


def pwl(vdd, window, start_high=False):
    """One cycle of an ideal source, rising at the first edge and falling at the second, or the reverse."""
    return harness.pwl(vdd, window, range(len(EDGES)), start_high)


def slice_bench(number, cell, corner, window):
    """A converter drives the pass stage's G pair into the kept node, which the cell turns to one rail."""
    vdd, n = corner.vdd, f"v{number}"
    return [
        f"vdc_{n}  dc_{n}  0 {vdd:g}",
        f"vdk_{n}  dk_{n}  0 {vdd:g}",
        f"vds_{n}  ds_{n}  0 {vdd:g}",
        f"vdl_{n}  dl_{n}  0 {vdd:g}",
        f"vsel_{n} sel_{n} 0 0",
        f"vseln_{n} seln_{n} 0 {vdd:g}",
        f"vci_{n}  ci_{n}  0 0",
        f"vcin_{n} cin_{n} 0 {vdd:g}",
        f"va_{n}   a_{n}   0 {pwl(vdd, window)}",
        f"xc_{n} a_{n} g_{n} gn_{n} 0 0 dc_{n} dc_{n} {CONVERTER}",
        f"xp_{n} sel_{n} seln_{n} ci_{n} cin_{n} g_{n} gn_{n} co_{n} con_{n} 0 0 dk_{n} dk_{n} {CARRY}",
        f"xk_{n} co_{n} con_{n} 0 0 dk_{n} dk_{n} {KEEPER}",
        f"xs_{n} co_{n} con_{n} x_{n} 0 0 ds_{n} ds_{n} {cell}",
        f"cw_{n} x_{n} 0 {WIRE_FF:g}f",
        f"xl_{n} x_{n} 0 0 dl_{n} dl_{n} y_{n} {LOAD_CELL}",
    ]


def rail_bench(number, cell, corner, window):
    """The same cell and load, its rails driven from ideal sources in antiphase, for their capacitance."""
    vdd, n = corner.vdd, f"v{number}"
    return [
        f"vdr_{n}  dr_{n}  0 {vdd:g}",
        f"vra_{n}  ra_{n}  0 {pwl(vdd, window)}",
        f"vran_{n} ran_{n} 0 {pwl(vdd, window, start_high=True)}",
        f"xr_{n} ra_{n} ran_{n} xr_{n} 0 0 dr_{n} dr_{n} {cell}",
        f"cwr_{n} xr_{n} 0 {WIRE_FF:g}f",
        f"xlr_{n} xr_{n} 0 0 dr_{n} dr_{n} yr_{n} {LOAD_CELL}",
    ]


def measures(number, corner, window):
    """Energy from every counted source, the cell's delays and settling, and the charge into each rail."""
    vdd, n = corner.vdd, f"v{number}"
    rise, fall, stop = edge_ns(window, 0), edge_ns(window, 1), stop_ns(window)
    sources = [source for names in SOURCES.values() for source in names]
    lines = [harness.save([f"{node}_{n}" for node in ("co", "con", "x")],
                          [f"v{source}_{n}" for source in sources + ["a", "ra", "ran"]])]
    lines += [harness.charge(f"q_{source}_{n}", f"v{source}_{n}", LEAD_NS / 2, stop) for source in sources]

    # A driver from a supply draws the input's charge on the rising edge and returns none on the falling one,
    # so each ideal source is charged for what it delivers while its pin is high.
    lines.append(harness.charge(f"q_a_{n}", f"va_{n}", rise - LEAD_NS / 2, fall - EDGE_NS))
    lines.append(harness.charge(f"q_ra_{n}", f"vra_{n}", rise - LEAD_NS / 2, fall - EDGE_NS))
    lines.append(harness.charge(f"q_ran_{n}", f"vran_{n}", fall - LEAD_NS / 2, stop))

    # X rises after the first edge, when A_N falls, and falls after the second
    for edge, start, way, back in (("rise", rise, "rise", "fall"), ("fall", fall, "fall", "rise")):
        lines += [harness.delay(f"n_{edge}_{n}", f"con_{n}", vdd, back, start),
                  harness.delay(f"x_{edge}_{n}", f"x_{n}", vdd, way, start),
                  harness.settling(f"s_{edge}_{n}", f"x_{n}", vdd, way, start)]
        lines += harness.slew((f"lo_{edge}_{n}", f"hi_{edge}_{n}"), f"con_{n}", vdd, back, start)
    return lines


def deck(corner, variants, models, cells, schematic_run=True, run="grid"):
    """The deck of every variant at one corner; cells maps a subcircuit name to its netlist text."""
    if not variants:
        raise SizingError("no variant to simulate")
    if not schematic_run and len(variants) != 1:
        raise SizingError("the extracted cell takes its drawn sizes, so only the drawn variant runs")
    window = sizing.corner_window(corner)
    lines = harness.opening(f"output buffer sizing at {corner.name}", corner, models, run, cells,
                            (CONVERTER, CARRY, KEEPER, LOAD_CELL) + (() if schematic_run else (CELL,)))
    for number, found in enumerate(variants):
        name = f"single_v{number}" if schematic_run else CELL
        lines.append(f"* {found.label()}")
        if schematic_run:
            lines.append(schematic(found, name))
        lines += slice_bench(number, name, corner, window)
        lines += rail_bench(number, name, corner, window)
        lines += measures(number, corner, window)
        lines.append("")
    lines += harness.closing(stop_ns(window), run)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Result(harness.Result):
    slew:   dict = field(default_factory=dict)
    cap_a:  float = math.nan
    cap_an: float = math.nan

    @property
    def energy_fj(self):
        return sum(self.energy[part] for part in COUNTED) / CYCLES

    @property
    def imbalance(self):
        """How far the true rail's capacitance stands from the complement rail's, as a share of it."""
        return abs(self.cap_a / self.cap_an - 1)

    @property
    def matched(self):
        return self.imbalance <= MATCH


def result(number, found, corner, window, values, run="grid"):
    n, label = f"v{number}", f"{found.label()} at {corner.name}"
    made = Result(found, corner.name, window, run)
    for part, names in SOURCES.items():
        made.energy[part] = harness.energy_fj(values, [f"q_{source}_{n}" for source in names], corner.vdd, label)
    made.energy["input"] = harness.energy_fj(values, [f"q_a_{n}"], corner.vdd, label)
    made.cap_a = -harness.measured(values, f"q_ra_{n}", label) / corner.vdd * 1e15
    made.cap_an = -harness.measured(values, f"q_ran_{n}", label) / corner.vdd * 1e15
    if made.cap_an <= 0 or (found.form != "none" and made.cap_a <= 0):
        raise SizingError(f"{label}: a rail draws no charge on its rising edge")

    for index, edge in enumerate(EDGES):
        start = edge_ns(window, index) + EDGE_NS / 2
        rail, output, low, high, settled = (harness.time_ns(values, f"{kind}_{edge}_{n}", label)
                                            for kind in ("n", "x", "lo", "hi", "s"))
        made.delay[edge] = output - rail if math.isfinite(output + rail) else math.inf
        made.slew[edge] = abs(high - low) if math.isfinite(high + low) else math.inf
        made.settle[edge] = settled - start
    return made


def simulate(corner, variants, models, cells, folder, schematic_run=True, run="grid"):
    """Every variant at one corner, in ngspice runs of harness.CHUNK variants."""
    window = sizing.corner_window(corner)
    return [result(number, item, corner, window, values, run) for number, item, values in
            harness.batch(folder, variants, lambda part: deck(corner, part, models, cells, schematic_run, run),
                          f"output buffer sizing at {corner.name}")]


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def closest(typical, slow):
    """For each inverter and dummy form, the dummy whose rails stand nearest at the worse corner."""
    by_slow = {row.variant: row for row in slow}
    best = {}
    for row in typical:
        if row.variant not in by_slow:
            raise SizingError(f"{row.variant.label()} has no run at {slow[0].corner if slow else 'the slow corner'}")
        worst = max(row.imbalance, by_slow[row.variant].imbalance)
        group = (row.variant.inverter, row.variant.form)
        if group not in best or (worst, row.variant.key) < best[group][0]:
            best[group] = ((worst, row.variant.key), row.variant)
    return {group: item for group, (_, item) in best.items()}


def fits(row, other):
    return row.settled and other.settled and row.matched and other.matched


def leading(typical, slow, count=1):
    """The least energy at the typical corner among the nearest dummies that settle and match at both corners."""
    by_slow = {row.variant: row for row in slow}
    nearest = set(closest(typical, slow).values())
    fit = [row for row in typical if row.variant in nearest and fits(row, by_slow[row.variant])]
    if not fit:
        raise SizingError("no variant settles within the window and matches its rails at both corners")
    return sorted(fit, key=lambda row: (round(row.energy_fj, 6), row.variant.key))[:count]


def least(typical, slow):
    return leading(typical, slow)[0]


def choice(typical, slow, confirm, extracted_typical, extracted_slow):
    """The schematic point of least energy in the tighter run, and the extracted dummy nearest to matching it.

    Layout wiring loads the two rails unequally, so the dummy's widths are set on the extracted cell, among the
    layouts drawn with the chosen form and inverter.
    """
    repeated = {row.variant for row in leading(typical, slow, CONFIRMED)}
    tight = [row for row in confirm if row.variant in repeated]
    if not tight:
        raise SizingError("the tighter run holds none of the leading variants")
    best = min(tight, key=lambda row: (round(row.energy_fj, 6), row.variant.key)).variant
    group = (best.inverter, best.form)
    drawn_rows = [[row for row in rows if (row.variant.inverter, row.variant.form) == group]
                  for rows in (extracted_typical, extracted_slow)]
    if not drawn_rows[0]:
        raise SizingError(f"no extracted run of {best.label()}'s inverter and form")
    nearest = closest(*drawn_rows)[group]
    pair = [next(row for row in rows if row.variant == nearest) for rows in drawn_rows]
    if not pair[0].matched or not pair[1].matched:
        raise SizingError(f"the extracted rails of {nearest.label()} stand {pair[0].imbalance:.1%} and "
                          f"{pair[1].imbalance:.1%} apart, past {MATCH:.0%}")
    return best, nearest


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = ("run", "corner", "form", "xp1", "xn1", "xp2", "xn2", "energy_fj", "cell_fj", "keeper_fj", "driver_fj",
           "input_fj", "held_fj", "load_fj", "cap_a_ff", "cap_an_ff", "imbalance", "delay_rise_ns",
           "delay_fall_ns", "slew_rise_ns", "slew_fall_ns", "settle_ns", "settled")


def row_text(row):
    v, e = row.variant, row.energy
    values = [row.run, row.corner, v.form, f"{v.xp1:g}", f"{v.xn1:g}", f"{v.xp2:g}", f"{v.xn2:g}",
              f"{row.energy_fj:.3f}"]
    values += [f"{e[part] / CYCLES:.3f}" for part in ("cell", "keeper", "driver", "input", "held", "load")]
    values += [f"{row.cap_a:.4f}", f"{row.cap_an:.4f}", f"{row.imbalance:.4f}",
               f"{row.delay['rise']:.4f}", f"{row.delay['fall']:.4f}", f"{row.slew['rise']:.4f}",
               f"{row.slew['fall']:.4f}", f"{row.worst_settle_ns:.4f}", "yes" if row.settled else "no"]
    return " ".join(values)


def read_rows(text):
    """Rows of a written report, as dictionaries of strings."""
    return records.read_rows(text, COLUMNS, SizingError)


def row_variant(row):
    """The variant that a written row names."""
    try:
        found = Variant(float(row["xp1"]), float(row["xn1"]), row["form"], float(row["xp2"]), float(row["xn2"]))
    except (KeyError, ValueError) as error:
        raise SizingError(f"cannot read the variant of a row ({error})") from None
    if found.form not in FORMS:
        raise SizingError(f"no dummy form {found.form}")
    return found


def from_row(row, window):
    """A written row as a result, its settling checked against the window of its corner."""
    found = Result(row_variant(row), row["corner"], window, row["run"])
    try:
        for part in ("cell", "keeper", "driver", "input", "held", "load"):
            found.energy[part] = float(row[f"{part}_fj"]) * CYCLES
        found.cap_a, found.cap_an = float(row["cap_a_ff"]), float(row["cap_an_ff"])
        found.delay = {edge: float(row[f"delay_{edge}_ns"]) for edge in EDGES}
        found.slew = {edge: float(row[f"slew_{edge}_ns"]) for edge in EDGES}
        found.settle = {"worst": float(row["settle_ns"])}
        total = float(row["energy_fj"])
    except (KeyError, ValueError) as error:
        raise SizingError(f"cannot read a row of {found.variant.label()} ({error})") from None
    if not abs(round(total * 1e3) - round(found.energy_fj * 1e3)) <= ROUNDING_AJ:
        raise SizingError(f"{found.variant.label()} at {found.corner}: energy_fj {total:g} is not the sum of its "
                          f"parts, {found.energy_fj:g}")
    if not math.isfinite(found.cap_a + found.cap_an) or found.cap_an <= 0:
        raise SizingError(f"{found.variant.label()} at {found.corner}: the rail capacitances are not figures")
    if ("yes" if found.settled else "no") != row["settled"]:
        raise SizingError(f"{found.variant.label()} at {found.corner}: settled is {row['settled']}, but it settles "
                          f"in {found.worst_settle_ns:g} ns of a {window:g} ns window")
    return found


def report(title, results):
    return records.table(title, GENERATOR, COLUMNS, [row_text(row) for row in results])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def netlists(root, extracted=None):
    return sizing.netlists(root, extracted, SCHEMATICS, EXTRACTED) | {LOAD_CELL: kit_load()}


def merged(path, title, results):
    """A written report with these results in place of any earlier run of the same variant and corner."""
    fresh = {(row.corner, row.variant) for row in results}
    return records.merged(path, title, GENERATOR, COLUMNS, [row_text(row) for row in results],
                          lambda row: (row["corner"], row_variant(row)) in fresh, SizingError)


def main(argv=None):
    parser = harness.arguments(GENERATOR, "single", "the drawn cell")
    parser.add_argument("--append", action="store_true",
                        help="keep the other variants' rows of an earlier report at --out")
    args = parser.parse_args(argv)

    try:
        models = ngspice.models()
        typical, slow = sizing.split_corners(ngspice.read_corners(args.limits))
        cells = netlists(args.root, args.extracted)
        if args.extracted:
            variants = [drawn(args.root)]
            title = "extracted cell of each dummy drawn in turn, with the extracted converter, carry pass and keeper"
        else:
            variants = grid()
            title = "schematic grid of inverters and dummy forms, and confirmation of the least"
        results = {}
        for corner in (typical, slow):
            results[corner.name] = simulate(corner, variants, models, cells, Path(args.runs, corner.name).resolve(),
                                            schematic_run=not args.extracted)
        if not args.extracted:
            chosen = [row.variant for row in leading(results[typical.name], results[slow.name], CONFIRMED)]
            results["confirm"] = simulate(typical, chosen, models, cells, Path(args.runs, "confirm").resolve(),
                                          run="confirm")
        results = [row for rows in results.values() for row in rows]
        for row in results:
            row.run = "extracted" if args.extracted else row.run
        text = merged(args.out, title, results) if args.append else report(title, results)
    except (SizingError, SpiceError, OSError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    records.save(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
