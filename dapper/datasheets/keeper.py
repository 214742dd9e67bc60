# ==============================================================================
# keeper.py  Page of the keeper with its margin and sizing
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.cells import SUPPLY_PINS
from dapper.datasheets.sources import (drawn_sizes, ladder_margin, lef_size, limit, named, pick, sizing_choice,
                                       sizing_rows)
from dapper.studies import sizing

MARGIN_ROWS = (("p_margin",     "p_restorer_margin",     "p_restorer_margin_mismatch",
                "P keeper behind one XOR2 pass device"),
               ("carry_margin", "carry_restorer_margin", "carry_restorer_margin_mismatch",
                "carry keepers and the carry buffer's pair, least over the drivers"))


@dataclass(frozen=True)
class KeeperSheet:
    summary: str
    roles:   dict


SHEETS = {
    "dapper_keeper_1": KeeperSheet(
        summary="dapper_keeper_1 holds a pass pair at full rail. It is a cross-coupled pfet_01v8 pair alone. "
                "Once the pass network has pulled one node of the pair low, the pfet that this node gates lifts "
                "the other node from the pass device's reduced high level to VPWR. The pfets are kept weak, "
                "because the pass network must pull a node low against the pfet that still holds it high. In the "
                "bit row one keeper sits on the XOR2 outputs that carry P and one on every carry node after the "
                "first.",
        roles={"A": "kept node, true rail", "A_N": "kept node, complement rail"}),
}


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(name, sheet, sources):
    corners, runs = sources.corners, sources.runs
    devices = drawn_sizes(name)
    width, height = lef_size(Path("lef", f"{name}.lef"), name)
    lines = text.head(name, "the schematic, its LEF and the records of runs")

    # function and devices
    lines += text.title("1. Function")
    lines += text.wrap(sheet.summary)
    lines += text.wrap("The table below lists the pins. The keeper has no output of its own, since its pins are "
                       "the nodes that it holds. Its Liberty gives both pins as inputs, with their capacitance and "
                       "the cell's leakage, and no arc, so that static timing takes the slew of a kept node from the "
                       "cell that drives it.")
    rows = [[pin, "input", role] for pin, role in sheet.roles.items()]
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells"])
    lines += text.table([24, 16, 60], ["Pin", "Direction", "Use"], rows)
    lines += text.wrap("Nothing reads a keeper's pins, so a synthesis or placement flow takes the cell for unused "
                       "logic. In a run of the stock sky130hd flow on a 4-bit adder of the library's cells, Yosys's "
                       "opt_clean removed every keeper, and so did OpenROAD's eliminate_dead_logic at floorplan, "
                       "whether the pins were inputs or inout. A block that synthesises or places the keeper "
                       "therefore marks each instance (* keep *) for Yosys and dont_touch in OpenROAD from before the "
                       "floorplan to the supply grid, which kept all five keepers of that adder through routing. The "
                       "library's own tiler places its instances directly and needs neither.")
    lines += text.wrap(f"The table below gives the devices as cells/{name}.cdl draws them.")
    rows = [[device, "pfet_01v8", f"{w:g} um", f"{length:g} um"] for device, (w, length) in devices.items()]
    lines += text.table([25, 25, 25, 25], ["Device", "Model", "W", "L"], rows)

    # layout
    lines += text.title("2. Layout")
    lines += text.picture(name)
    lines += text.wrap(f"The cell is {width:.2f} um wide and {height:.2f} um high, {width * height:.2f} um2, as its "
                       f"LEF, lef/{name}.lef, gives it.")

    # input capacitance
    capacitance = Path(runs, "keeper_cin.txt")
    keys = [f"{corner.name}.keeper_cin_{pin}_ff" for corner in corners for pin in ("a", "an")]
    found = named(capacitance, keys)
    lines += text.title("3. Input capacitance")
    lines += text.wrap(f"The capacitance that the keeper adds to each node it holds is measured on its extracted "
                       f"netlist by dapper.studies.keeper, from {capacitance.as_posix()}. Both pins are driven from "
                       f"ideal sources by a small signal at {text.number(0.1)} GHz in antiphase, as the pair moves in "
                       f"use, in each of the two held states. Each figure is the imaginary part of the pin's "
                       f"admittance over the angular frequency, as the mean of the two states. The swing bench "
                       f"measures the same capacitance from the charge over a full swing, and the second simulations "
                       f"document compares the two at {corners[0].name}.")
    rows = [[pin] + [f"{found[f'{corner.name}.keeper_cin_{key}_ff']:.2f} fF" for corner in corners]
            for pin, key in (("A", "a"), ("A_N", "an"))]
    lines += text.table([30] + [35] * len(corners), ["Pin"] + [f"Capacitance, {c.name}" for c in corners], rows)

    lines += margin_section(corners, sources.limits, runs)
    lines += sizing_section(corners, runs, devices)
    return text.joined(lines)


# ------------------------------------------------------------------------------
# Margin and sizing
# ------------------------------------------------------------------------------

def margin_section(corners, limits, runs):
    files = {corner.name: Path(runs, f"margin_{corner.name}.txt") for corner in corners}
    pattern = f"margin_{corners[0].name}_sample_*.txt"
    samples = sorted(Path(runs).glob(pattern))
    if not samples:
        raise DatasheetError(f"{runs}: no record of a mismatch sample, {pattern}")
    names = [figure for figure, *_ in MARGIN_ROWS]
    by_corner = {corner: named(path, names) for corner, path in files.items()}
    by_sample = [named(path, names) for path in samples]
    lines = text.title("4. Ratio margin")
    lines += text.wrap(f"The margin is the first width of both keeper pfets at which a node that the pass network "
                       f"pulls low no longer reaches 0.02 V within one addition's window, over the drawn width. It "
                       f"is read from the output of the margin bench, dapper.studies.margin, at each corner "
                       f"({', '.join(path.as_posix() for path in files.values())}) and, as the least over "
                       f"{len(samples)} mismatch samples at {corners[0].name}, from {runs}/{pattern}. The bounds are "
                       f"the specification's.")
    header = ["Keeper"] + [f"{corner}" for corner in files] + [f"Mismatch, least of {len(samples)}", "Bound",
                                                                "Bound under mismatch"]
    rows = []
    for figure, spec, spec_mismatch, label in MARGIN_ROWS:
        least = min(sample[figure] for sample in by_sample)
        rows.append([label] + [f"{by_corner[corner][figure]:g}" for corner in files] + [
            f"{least:g}", f"at least {limit(limits, spec, 'min'):g}",
            f"at least {limit(limits, spec_mismatch, 'min'):g}"])
    lines += text.table([30] + [12] * len(files) + [16, 15, 15], header, rows)
    return lines


def sizing_section(corners, runs, devices):
    path = Path(runs, "sizing.txt")
    rows = sizing_rows(path)
    drawn_keeper = devices["XP1"]
    if devices["XP2"] != drawn_keeper:
        raise DatasheetError("the keeper's two pfets differ in size")
    converter = tuple(drawn_sizes(sizing.CONVERTER)[device][0] for device in ("XP1", "XN1", "XP2", "XN2"))
    best = sizing_choice(path, corners, sizing.keeper_choice, converter)
    if best != drawn_keeper:
        raise DatasheetError(f"{path}: the drawn keeper {drawn_keeper[0]:g}/{drawn_keeper[1]:g} is not the least "
                             f"energy that settles and keeps its margin")
    first, second = corners[0].name, corners[1].name

    lines = text.title("5. Sizing")
    lines += text.wrap(f"The sizing bench, dapper.studies.sizing, set the keeper pfets against two alternatives on "
                       f"the schematics, with the drawn converter, in the bench that the converter's datasheet "
                       f"describes. Energy is per input cycle, over the whole bit row and over the P keeper's own "
                       f"supply. The margin is taken on a ladder of multiples of the keeper, "
                       f"{', '.join(map(str, sizing.LADDER))}, on the P keeper behind the XOR2 by the same 0.02 V "
                       f"criterion, and the column gives the first multiple on the ladder that fails. The energies "
                       f"at {first} come from the bench's tighter run. The drawn keeper has the least energy at "
                       f"{first} among those whose kept nodes settle at both corners and whose margin is at least "
                       f"{sizing.MARGIN_MIN}. The table below gives the alternatives, from {path.as_posix()}.")
    header = ["Keeper W/L (um)", f"Energy, {first}", f"P keeper, {first}", f"Energy, {second}",
              f"Settling, {second}", f"Margin, {first}", f"Margin, {second}"]
    table = []
    for keeper in sizing.KEEPER_UM:
        variant = sizing.Variant(*converter, *keeper)
        one, two = pick(rows, first, variant, path, "confirm"), pick(rows, second, variant, path)
        margins = [ladder_margin(rows, corner.name, converter, keeper, path) for corner in corners]
        label = f"{keeper[0]:.2f}/{keeper[1]:.2f}" + (", drawn" if keeper == drawn_keeper else "")
        table.append([label, f"{float(one['energy_fj']):.2f} fJ", f"{float(one['p_keeper_fj']):.2f} fJ",
                      f"{float(two['energy_fj']):.2f} fJ", text.settling(two)]
                     + [f"above {sizing.LADDER[-1]}" if value is None else f"{value}" for value in margins])
    lines += text.table([18, 14, 14, 14, 14, 13, 13], header, table)

    extracted = Path(runs, "sizing_extracted.txt")
    found = sizing_rows(extracted)
    margins = [ladder_margin(found, corner.name, converter, drawn_keeper, extracted) for corner in corners]
    texts = [f"above {sizing.LADDER[-1]}" if value is None else f"at {value}" for value in margins]
    lines += text.wrap(f"On the extracted netlists of the converter, the XOR2, the carry pass stage and the keeper, "
                       f"from {extracted.as_posix()}, the drawn keeper's ladder first fails {texts[0]} at {first} and "
                       f"{texts[1]} at {second}.")
    return lines
