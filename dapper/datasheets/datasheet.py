# ==============================================================================
# datasheet.py  One-page cell datasheets against the kit's cells
# ==============================================================================

import argparse
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from dapper.layout import template
from dapper.simulation import ngspice, records
from dapper.simulation.ngspice import SpiceError
from dapper.studies import buffer_sizing, single, sizing, windows
from dapper.studies.sizing import SizingError
from dapper.views import liberty, logic

GENERATOR = "dapper.datasheets.datasheet"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_LEF     = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_MAG     = "sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"
RUNS        = "doc/datasheets/runs"
FIXTURE_CELL = "dapper_keeper_1"
SLEW_NS = 0.04
LOADS_PF = (0.002, 0.01)
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
CONVENTIONS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
               "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
               "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
               "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
               "slew_derate_from_library": 1}


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    pin:     str
    related: str
    when:    str
    sense:   str


@dataclass(frozen=True)
class Sheet:
    kit:      str
    summary:  str
    kit_role: str
    arc:      Arc
    kit_arc:  Arc
    roles:    dict
    kept:     bool
    note:     str = ""


SHEETS = {
    "dapper_xor2_1": Sheet(
        kit="sky130_fd_sc_hd__xor2_1",
        summary="dapper_xor2_1 is the complementary pass-transistor XOR2 that forms the propagate signal of each "
                "bit. Four nfet_01v8 pass devices give X = A xor B and its complement X_N from dual-rail inputs. "
                "A and A_N reach the outputs through the pass devices, and B and B_N drive their gates only. The "
                "outputs are reduced-swing nodes, and the dapper_keeper_1 that sits on them in the slice holds "
                "them at full rail.",
        kit_role="the kit's XOR2 of the smallest drive",
        arc=Arc("X", "A", "!B", "positive_unate"),
        kit_arc=Arc("X", "A", None, "positive_unate"),
        roles={"A": "data input, true rail", "A_N": "data input, complement rail",
               "B": "gate input, true rail", "B_N": "gate input, complement rail",
               "X": "output, true rail, reduced swing", "X_N": "output, complement rail, reduced swing"},
        kept=True),
    "dapper_carry_pass_1": Sheet(
        kit="sky130_fd_sc_hd__mux2_1",
        summary="dapper_carry_pass_1 is one stage of the carry chain. Four nfet_01v8 pass devices select the "
                "incoming carry CI when the propagate signal P is high and the operand G when P is low, on both "
                "rails. CI, CI_N, G and G_N reach the outputs through the pass devices, and P and P_N drive "
                "their gates only. The outputs are reduced-swing nodes, and the dapper_keeper_1 that sits on "
                "them in the slice holds them at full rail.",
        kit_role="the kit's two-input multiplexer of the smallest drive, with S in the place of P, A1 in the "
                 "place of CI and A0 in the place of G",
        arc=Arc("CO", "CI", "!G&P", "positive_unate"),
        kit_arc=Arc("X", "A1", None, "positive_unate"),
        roles={"P": "gate input, true rail", "P_N": "gate input, complement rail",
               "CI": "data input, carry in, true rail", "CI_N": "data input, carry in, complement rail",
               "G": "data input, true rail", "G_N": "data input, complement rail",
               "CO": "carry out, true rail, reduced swing", "CO_N": "carry out, complement rail, reduced swing"},
        kept=True),
    "dapper_restore_1": Sheet(
        kit="sky130_fd_sc_hd__buf_1",
        summary="dapper_restore_1 restores a pass pair to full rail and drives it on. A cross-coupled pfet_01v8 "
                "pair on A and A_N lifts whichever input is high to VPWR, and two inverters give X, which "
                "follows A, and X_N, which follows A_N. The restorer pfets are kept weak, because a pass network "
                "must pull an input low against the restorer that still holds it high.",
        kit_role="the kit's buffer of the smallest drive",
        arc=Arc("X", "A_N", "1", "negative_unate"),
        kit_arc=Arc("X", "A", None, "positive_unate"),
        roles={"A": "input, true rail", "A_N": "input, complement rail",
               "X": "output, true rail, full swing", "X_N": "output, complement rail, full swing"},
        kept=False),
    "dapper_maj3_1": Sheet(
        kit="sky130_fd_sc_hd__maj3_1",
        summary="dapper_maj3_1 is the differential cascode voltage switch majority gate that generates the carry "
                "of bit 0 and drives the first carry node at full rail. Two nfet_01v8 trees of W 0.84 um, drawn "
                "as two fingers each, pull one of the inner nodes low, the true tree when at least two of A, B "
                "and C are high and the complement tree otherwise. A cross-coupled pfet_01v8 pair lifts the "
                "other inner node to VPWR, and two inverters drive X and X_N from them. Every input drives "
                "gates only.",
        kit_role="the kit's majority gate of the smallest drive",
        arc=Arc("X", "A", "!B&C", "positive_unate"),
        kit_arc=Arc("X", "A", None, "positive_unate"),
        roles={"A": "input, true rail", "A_N": "input, complement rail",
               "B": "input, true rail", "B_N": "input, complement rail",
               "C": "input, carry in, true rail", "C_N": "input, carry in, complement rail",
               "X": "output, true rail, full swing", "X_N": "output, complement rail, full swing"},
        kept=False),
}


@dataclass(frozen=True)
class BufferSheet(Sheet):
    """A page like a pass cell's, with the sizing run of the carry chain after it."""


SHEETS["dapper_carry_buf_1"] = BufferSheet(
    kit="sky130_fd_sc_hd__buf_1",
    summary="dapper_carry_buf_1 restores the carry pair after a segment of carry pass stages and drives the next "
            "segment. A cross-coupled pfet_01v8 pair on CI and CI_N, kept as weak as dapper_keeper_1, lifts "
            "whichever input is high to VPWR, and two inverters from VPWR and VGND give CO, which follows CI, "
            "and CO_N, which follows CI_N. CI, CI_N, CO and CO_N lie under the met2 tracks of the template's "
            "carry column, so a column of buffers lines up with the carry pass stages above and below it.",
    kit_role="the kit's buffer of the smallest drive",
    arc=Arc("CO", "CI_N", "1", "negative_unate"),
    kit_arc=Arc("X", "A", None, "positive_unate"),
    roles={"CI": "carry in, true rail, kept node", "CI_N": "carry in, complement rail, kept node",
           "CO": "carry out, true rail, full swing", "CO_N": "carry out, complement rail, full swing"},
    kept=False,
    note="The kit's buffer draws both of its pfets as pfet_01v8_hvt in its SPICE netlist, and the template allows "
         "pfet_01v8 only, so dapper_carry_buf_1 leaks far more at tt_025C_1v80.")


# ------------------------------------------------------------------------------
# Figures from Liberty
# ------------------------------------------------------------------------------

def timing(cell, arc):
    """The one timing group of an arc; when None stands for a group without a condition."""
    found = [group for group in cell.pin(arc.pin).each("timing")
             if group.attributes.get("related_pin") == arc.related
             and group.attributes.get("timing_sense") == arc.sense
             and group.attributes.get("when") == arc.when]
    if len(found) != 1:
        raise DatasheetError(f"{cell.path}: {cell.group.name} has {len(found)} timing groups for {arc.pin} "
                             f"from {arc.related} when {arc.when}, not one")
    return found[0]


def energy(cell, arc, outputs, load):
    """Energy of one input cycle, a rise and a fall, summed over the outputs, in pJ.

    A pair's energy is written once, on its true rail, since both rails move in the same edge.
    """
    inputs = [pin.name for pin in cell.group.each("pin") if pin.attributes.get("direction") == "input"]
    related = next((true for true, complement in logic.rails(inputs).items() if arc.related in (true, complement)),
                   arc.related)
    total, tables = 0.0, 0
    for pin in outputs:
        for group in cell.pin(pin).each("internal_power"):
            if group.attributes.get("related_pin") != related or group.attributes.get("when") != arc.when:
                continue
            for kind in ("rise_power", "fall_power"):
                for table in group.each(kind):
                    total += cell.table(table).at(SLEW_NS, load)
                    tables += 1
    if tables != 2 * len(outputs):
        raise DatasheetError(f"{cell.path}: {cell.group.name} has {tables} energy tables from {arc.related} "
                             f"when {arc.when}, not {2 * len(outputs)}")
    return total


def figures(cell, arc, outputs):
    """Delay, transition and energy at each load, leakage and the arc input's capacitance."""
    group = timing(cell, arc)
    found = {}
    for load in LOADS_PF:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables = group.each(kind)
            if len(tables) != 1:
                raise DatasheetError(f"{cell.path}: {cell.group.name} {arc.pin} from {arc.related} has "
                                     f"{len(tables)} {kind} tables")
            found[(kind, load)] = cell.table(tables[0]).at(SLEW_NS, load)
        found[("energy", load)] = energy(cell, arc, outputs, load)
    found["leakage"] = cell.group.number("cell_leakage_power")
    found["capacitance"] = cell.pin(arc.related).number("capacitance")
    return found


def check_conventions(cell):
    """Both sides of a comparison measure delay and transition at the same points."""
    for key, value in CONVENTIONS.items():
        found = cell.library.get(key)
        try:
            same = found is not None and float(found) == value
        except ValueError:
            same = False
        if not same:
            raise DatasheetError(f"{cell.path}: {key} is {found}, not {value}")
    return cell


def outputs_of(cell):
    return [pin.name for pin in cell.group.each("pin") if pin.attributes.get("direction") == "output"]


def kit_library(corner):
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    path = Path(os.environ["PDK_ROOT"], KIT_LIBRARY.format(corner=corner.name))
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    return path


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def _title(text, mark):
    return [text, mark * len(text), ""]


def _table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return lines + [""]


def _number(value, digits=3):
    """Significant digits without an exponent."""
    return f"{float(f'{value:.{digits}g}'):g}"


def _wrap(text, width=114):
    return textwrap.wrap(text, width) + [""]


TABLE_KINDS = {"cell_rise": "Delay, output rising", "cell_fall": "Delay, output falling",
               "rise_transition": "Transition, output rising", "fall_transition": "Transition, output falling"}


def figure_rows(columns, inputs):
    """Delay, transition and energy at each load, then leakage and the capacitance of the named inputs."""
    rows = []
    for load in LOADS_PF:
        for kind, label in TABLE_KINDS.items():
            rows.append([f"{label}, {load * 1e3:g} fF"] + [f"{column[(kind, load)] * 1e3:.1f} ps"
                                                           for column in columns])
        rows.append([f"Energy per input cycle, {load * 1e3:g} fF"]
                    + [f"{column[('energy', load)] * 1e3:.2f} fJ" for column in columns])
    rows.append(["Leakage, mean over input states"] + [f"{_number(column['leakage'] * 1e3)} pW"
                                                        for column in columns])
    rows.append([f"Capacitance of {inputs}"] + [f"{column['capacitance'] * 1e3:.2f} fF" for column in columns])
    return rows


def page(name, corners, cells, kit_cells, kit_files, source="Liberty", sections=()):
    """The datasheet of one cell; cells and kit_cells map corner names to LibraryCell."""
    sheet = SHEETS[name]
    first = corners[0].name
    own, kit = cells[first], kit_cells[first]
    own_files = [Path(corner.lib).as_posix() for corner in corners]
    rule = ".. " + "=" * 78
    lines = [rule, f".. {name}.rst  written by {GENERATOR} from {source}; do not edit", rule, ""]
    lines += ["=" * len(name), name, "=" * len(name), ""]

    # function and pins
    lines += _title("1. Function", "=")
    lines += _wrap(sheet.summary)
    lines += _wrap(f"The table below lists the pins. Functions and capacitances are read from "
                   f"{' and '.join(own_files)}. Each capacitance is the largest charge that the pin draws over its swing, divided "
                   f"by the supply, over the characteriser's runs at the smallest input transition and load.")
    header = ["Pin", "Direction", "Use", "Function"] + [f"Capacitance, {corner.name}" for corner in corners]
    rows = []
    for pin in [group.name for group in own.group.each("pin")]:
        attributes = own.pin(pin).attributes
        direction = attributes.get("direction", "")
        capacitances = [f"{cells[c.name].pin(pin).number('capacitance') * 1e3:.2f} fF"
                        if direction == "input" else "" for c in corners]
        rows.append([pin, direction, sheet.roles.get(pin, ""), attributes.get("function", "")] + capacitances)
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells", "",
                 *[""] * len(corners)])
    lines += _table([14, 10, 34, 16] + [13] * len(corners), header, rows)
    if sheet.kept:
        lines += _wrap("The capacitance of a data input includes the charge that passes through an on pass device "
                       "into the keeper and the load on the output.")

    # layout
    lines += _title("2. Layout", "=")
    lines += _wrap(f"The picture below is drawn by KLayout from build/gds/{name}.gds, the GDS that Magic streams "
                   f"from the generated layout, with the kit's layer colours.")
    lines += [f".. image:: {name}.png", f"   :alt: layout of {name}", ""]
    lines += _wrap(f"The table below compares the area of the cell with that of {sheet.kit}, {sheet.kit_role}. "
                   f"The areas are read from the {first} Liberty files named in section 3.")
    rows = [[name, f"{own.group.number('area'):.2f} um2"]]
    if sheet.kept:
        restore_area = liberty.read_cell(corners[0].lib, FIXTURE_CELL).group.number("area")
        rows.append([f"{name} with its {FIXTURE_CELL}", f"{own.group.number('area') + restore_area:.2f} um2"])
    rows.append([sheet.kit, f"{kit.group.number('area'):.2f} um2"])
    lines += _table([60, 40], ["Cell", "Area"], rows)

    # timing, energy and leakage
    lines += _title("3. Timing, energy and leakage", "=")
    loads = " and ".join(f"{load * 1e3:g} fF" for load in LOADS_PF)
    sentence = (f"This section sets the arc from {sheet.arc.related} to {sheet.arc.pin}, with "
                f"{_condition(sheet.arc.when)}, beside the arc from {sheet.kit_arc.related} to {sheet.kit_arc.pin} of "
                f"{sheet.kit}, at an input transition of {SLEW_NS * 1e3:g} ps and loads of {loads}. Every figure is "
                f"read by bilinear interpolation inside the Liberty tables. Delay is measured at half the supply "
                f"and transition from 20% to 80% of it. Energy is one rise and one fall of the input, without the "
                f"energy that charges the load, as the kit's internal_power tables count it.")
    if len(outputs_of(own)) > 1:
        sentence += (f" {name} carries the load on each of its outputs, and its energy is summed over both "
                     f"outputs.")
    if sheet.kept:
        sentence += (f" The figures of {name} include the {FIXTURE_CELL} that every pass output carries in the "
                     f"slice, attached when the cell was characterised, so its energy counts the keeper's supply "
                     f"and the energy that the data inputs deliver through the pass devices. The characteriser "
                     f"drives every input from an ideal source, so a delay from a data input leaves out the driving "
                     f"cell, whose resistance is in series with the pass device in use.")
    lines += _wrap(sentence)
    lines += _wrap("The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's "
                   "root.")
    lines += _table([30, 70], ["Column", "File"],
                    [[f"{label}, {corner.name}", source]
                     for corner, own_file, kit_file in zip(corners, own_files, kit_files)
                     for label, source in ((name, own_file), (sheet.kit, kit_file))])

    columns, header = [], ["Figure"]
    for corner in corners:
        columns.append(figures(cells[corner.name], sheet.arc, outputs_of(cells[corner.name])))
        columns.append(figures(kit_cells[corner.name], sheet.kit_arc, [sheet.kit_arc.pin]))
        header += [f"{name}, {corner.name}", f"{sheet.kit}, {corner.name}"]
    inputs = sheet.arc.related if sheet.arc.related == sheet.kit_arc.related else \
        f"{sheet.arc.related} and {sheet.kit_arc.related}"
    rows = figure_rows(columns, inputs)
    lines += _wrap("The table below gives the figures at these points.")
    lines += _table([28] + [18] * len(columns), header, rows)
    if sheet.note:
        lines += _wrap(sheet.note)
    lines += list(sections)
    return "\n".join(lines).rstrip() + "\n"


def _condition(when):
    if when in (None, "1"):
        return "no side condition"
    terms = [f"{term[1:]} low" if term.startswith("!") else f"{term} high" for term in when.split("&")]
    return " and ".join(terms)


# ------------------------------------------------------------------------------
# Cells without a kit twin of their own
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pairing:
    arc:      Arc
    kit:      str
    kit_arc:  Arc
    kit_role: str


@dataclass(frozen=True)
class ConverterSheet:
    summary:  str
    roles:    dict
    pairings: tuple


@dataclass(frozen=True)
class KeeperSheet:
    summary: str
    roles:   dict


@dataclass(frozen=True)
class SingleSheet(Sheet):
    pass


@dataclass(frozen=True)
class TapSheet:
    kit:     str
    summary: str


SHEETS |= {
    "dapper_to_dual_1": ConverterSheet(
        summary="dapper_to_dual_1 splits a single-rail operand into the true and complement rails that the bit row "
                "reads. Two inverters run from VPWR and VGND, so both rails are driven from the macro's own "
                "supply. The first gives X_N from A, and the second gives X from X_N. A drives gates only. In the "
                "bit row the rails drive the data inputs and gates of the XOR2 that forms P, the operand input G "
                "of the carry pass stage and the inputs of the sum gate.",
        roles={"A": "input, single rail", "X": "output, true rail, full swing",
               "X_N": "output, complement rail, full swing"},
        pairings=(Pairing(Arc("X", "A", "1", "positive_unate"), "sky130_fd_sc_hd__buf_1",
                          Arc("X", "A", None, "positive_unate"), "the kit's buffer of the smallest drive"),
                  Pairing(Arc("X_N", "A", "1", "negative_unate"), "sky130_fd_sc_hd__inv_1",
                          Arc("Y", "A", None, "negative_unate"), "the kit's inverter of the smallest drive"))),
    "dapper_keeper_1": KeeperSheet(
        summary="dapper_keeper_1 holds a pass pair at full rail. It is a cross-coupled pfet_01v8 pair alone. "
                "Once the pass network has pulled one node of the pair low, the pfet that this node gates lifts "
                "the other node from the pass device's reduced high level to VPWR. The pfets are kept weak, "
                "because the pass network must pull a node low against the pfet that still holds it high. In the "
                "bit row one keeper sits on the XOR2 outputs that carry P and one on every carry node after the "
                "first.",
        roles={"A": "kept node, true rail", "A_N": "kept node, complement rail"}),
    "dapper_to_single_1": SingleSheet(
        kit="sky130_fd_sc_hd__buf_1",
        summary="dapper_to_single_1 turns a kept dual-rail pair into one full-rail output. An inverter from the "
                "complement rail A_N gives X, so X follows A. A pfet with both terminals on VPWR and an nfet with "
                "both terminals on VGND load the true rail A with their gates alone, so that both rails of the "
                "pair carry the same capacitance. In the adder macro the cell reads the last carry node, which a "
                "dapper_keeper_1 holds, and drives the carry-out pin.",
        kit_role="the kit's buffer of the smallest drive",
        arc=Arc("X", "A_N", "1", "negative_unate"),
        kit_arc=Arc("X", "A", None, "positive_unate"),
        roles={"A": "input, true rail, gate loads only", "A_N": "input, complement rail",
               "X": "output, single rail, full swing"},
        kept=False),
    "dapper_tap_1": TapSheet(
        kit="sky130_fd_sc_hd__tapvpwrvgnd_1",
        summary="dapper_tap_1 ties the n-well to VPWR and the substrate to VGND. It holds no devices. A row of n "
                "tap contacts joins the well to the VPWR rail and a row of p tap contacts joins the substrate to "
                "the VGND rail, each through li1 and the rail's mcon. The tiler places a column of it at both "
                "ends of every bit row and between them as the template's tap rule requires."),
}


# ------------------------------------------------------------------------------
# Records of runs
# ------------------------------------------------------------------------------

named = partial(records.printed, error=DatasheetError)


def sizing_rows(path):
    """The rows of a sizing report as results, keyed by corner and variant."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    found = {}
    try:
        for row in sizing.read_rows(path.read_text()):
            variant = sizing.Variant(*(float(row[key]) for key in ("xp1", "xn1", "xp2", "xn2", "keeper_w",
                                                                     "keeper_l")), ratio=int(row["ratio"]))
            found[(row["run"], row["corner"], variant)] = row
    except (SizingError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def pick(rows, corner, variant, path, run="grid"):
    if (run, corner, variant) not in rows:
        raise DatasheetError(f"{path}: no {run} row for {variant.label()} at {corner}")
    return rows[(run, corner, variant)]


def _settled(row):
    return row["settled"] == "yes"


def least_converter(rows, corners, keeper):
    """The least energy of the confirmation run among its points that settle at every corner on the grid."""
    fit = []
    for (run, corner, variant), row in rows.items():
        if run != "confirm" or variant.keeper != keeper or variant.ratio != 1:
            continue
        found = [row] + [rows.get(("grid", other.name, variant)) for other in corners]
        if all(item is not None and _settled(item) for item in found):
            fit.append((float(row["energy_fj"]), variant.converter, variant))
    if not fit:
        raise DatasheetError("no confirmed converter point of the sizing report settles at every corner")
    return min(fit)[2]


def ladder_margin(rows, corner, converter, keeper, path):
    """First failing ladder ratio of one keeper, None when the ladder holds throughout."""
    results = []
    for ratio in sizing.LADDER:
        row = pick(rows, corner, sizing.Variant(*converter, *keeper, ratio=ratio), path)
        found = sizing.Result(sizing.Variant(*converter, *keeper, ratio=ratio), corner, 0.0)
        found.fall = {"worst": float(row["p_low_v"])}
        results.append(found)
    try:
        return sizing.margin(results)
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None


def drawn_sizes(cell):
    """{device: (w, l)} in microns from a cell's schematic."""
    path = Path("cells", f"{cell}.cdl")
    found = {}
    pattern = re.compile(r"^(X\w+)\s.*\sw=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not found:
        raise DatasheetError(f"{path}: no sized device")
    return found


def lef_size(path, macro):
    """Width and height of one macro of a LEF file, in microns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    body = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", path.read_text(),
                     flags=re.M | re.S)
    if not body:
        raise DatasheetError(f"{path}: no macro {macro}")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1), flags=re.M)
    if len(size) != 1:
        raise DatasheetError(f"{path}: {macro} has {len(size)} SIZE lines, not one")
    return float(size[0][0]), float(size[0][1])


def tap_contacts(path):
    """Counts of n tap and p tap contact cuts in a Magic layout, each drawn as one cut."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    cut = template.RULES["licon_size"]
    counts, layer = {"nsubdiffcont": 0, "psubdiffcont": 0}, None
    for line in path.read_text().splitlines():
        heading = re.match(r"^<<\s*(\S+)\s*>>$", line)
        if heading:
            layer = heading.group(1)
            continue
        if layer in counts and line.startswith("rect "):
            try:
                left, bottom, right, top = (int(word) for word in line.split()[1:5])
            except ValueError:
                raise DatasheetError(f"{path}: cannot read '{line}'") from None
            if (right - left, top - bottom) != (cut, cut):
                raise DatasheetError(f"{path}: a {layer} area of {right - left} by {top - bottom} units is not "
                                     f"one cut")
            counts[layer] += 1
    return counts["nsubdiffcont"], counts["psubdiffcont"]


def kit_path(relative):
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's files cannot be found")
    path = Path(os.environ["PDK_ROOT"], relative)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    return path


def limit(limits, name, key):
    """A bound of one spec row of the limits file."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or key not in rows[0]:
        raise DatasheetError(f"{limits}: no single spec row {name} with {key}")
    return rows[0][key]


# ------------------------------------------------------------------------------
# Pages of the converter, the keeper and the tap
# ------------------------------------------------------------------------------

def _head(name, source):
    rule = ".. " + "=" * 78
    return [rule, f".. {name}.rst  written by {GENERATOR} from {source}; do not edit", rule, "",
            "=" * len(name), name, "=" * len(name), ""]


def _picture(name):
    lines = _wrap(f"The picture below is drawn by KLayout from build/gds/{name}.gds, the GDS that Magic streams "
                  f"from the generated layout, with the kit's layer colours.")
    return lines + [f".. image:: {name}.png", f"   :alt: layout of {name}", ""]


def _sizes(variant):
    return f"{variant.xp1:g}, {variant.xn1:g}, {variant.xp2:g}, {variant.xn2:g}"


def _count(number):
    words = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}
    return words.get(number, str(number))


def _settle_text(row):
    value = float(row["settle_ns"])
    return f"{value * 1e3:.0f} ps" if math.isfinite(value) else "never"


def converter_page(name, corners, cells, kit_cells, kit_files, runs):
    sheet = SHEETS[name]
    first = corners[0].name
    own = cells[first]
    own_files = [Path(corner.lib).as_posix() for corner in corners]
    lines = _head(name, "Liberty and the sizing run")

    # function and pins
    lines += _title("1. Function", "=")
    lines += _wrap(sheet.summary)
    lines += _wrap(f"The table below lists the pins. Functions and capacitances are read from "
                   f"{' and '.join(own_files)}. The capacitance is the largest charge that the pin draws over its "
                   f"swing, divided by the supply, over the characteriser's runs at the smallest input transition "
                   f"and load.")
    header = ["Pin", "Direction", "Use", "Function"] + [f"Capacitance, {corner.name}" for corner in corners]
    rows = []
    for pin in [group.name for group in own.group.each("pin")]:
        attributes = own.pin(pin).attributes
        direction = attributes.get("direction", "")
        capacitances = [f"{cells[c.name].pin(pin).number('capacitance') * 1e3:.2f} fF"
                        if direction == "input" else "" for c in corners]
        rows.append([pin, direction, sheet.roles.get(pin, ""), attributes.get("function", "")] + capacitances)
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells", "",
                 *[""] * len(corners)])
    lines += _table([14, 10, 34, 16] + [13] * len(corners), header, rows)

    # layout
    lines += _title("2. Layout", "=")
    lines += _picture(name)
    kits = [pairing.kit for pairing in sheet.pairings]
    lines += _wrap(f"The table below compares the area of the cell with that of {' and '.join(kits)}. The areas "
                   f"are read from the {first} Liberty files named in section 3.")
    rows = [[name, f"{own.group.number('area'):.2f} um2"]]
    rows += [[kit, f"{kit_cells[first][kit].group.number('area'):.2f} um2"] for kit in kits]
    lines += _table([60, 40], ["Cell", "Area"], rows)

    # timing, energy and leakage
    lines += _title("3. Timing, energy and leakage", "=")
    loads = " and ".join(f"{load * 1e3:g} fF" for load in LOADS_PF)
    lines += _wrap(f"This section sets each output of {name} beside the kit cell of the same sense, X beside "
                   f"{kits[0]} and X_N beside {kits[1]}, at an input transition of {SLEW_NS * 1e3:g} ps and loads "
                   f"of {loads}. Every figure is read by bilinear interpolation inside the Liberty tables. Delay is "
                   f"measured at half the supply and transition from 20% to 80% of it. Energy is one rise and one "
                   f"fall of the input, without the energy that charges the load, as the kit's internal_power "
                   f"tables count it. {name} carries the load on both outputs, and its energy is summed over both, "
                   f"so the same figure stands in both tables.")
    lines += _wrap("The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's "
                   "root.")
    lines += _table([30, 70], ["Column", "File"],
                    [[f"{label}, {corner.name}", source]
                     for corner, own_file, kit_file in zip(corners, own_files, kit_files)
                     for label, source in [(name, own_file)] + [(kit, kit_file) for kit in kits]])
    for pairing in sheet.pairings:
        columns, header = [], ["Figure"]
        for corner in corners:
            columns.append(figures(cells[corner.name], pairing.arc, outputs_of(cells[corner.name])))
            columns.append(figures(kit_cells[corner.name][pairing.kit], pairing.kit_arc, [pairing.kit_arc.pin]))
            header += [f"{name} {pairing.arc.pin}, {corner.name}", f"{pairing.kit}, {corner.name}"]
        rows = figure_rows(columns, "A")
        lines += _wrap(f"The table below gives output {pairing.arc.pin} of {name} beside {pairing.kit}, "
                       f"{pairing.kit_role}.")
        lines += _table([28] + [18] * len(columns), header, rows)
    lines += _wrap(f"The kit's two cells draw their pfet as pfet_01v8_hvt, and the template allows pfet_01v8 only, "
                   f"so {name} leaks far more at tt_025C_1v80. One ngspice operating point of the kit's SPICE inv_1 "
                   f"and of the extracted {name} of commit e5c5055, at tt_025C_1v80, gave 3.5 and 6.0 pW for the "
                   f"inverter with A low and high, against 201 pW for {name} in both states.")

    lines += converter_sizing(name, corners, runs)
    return "\n".join(lines).rstrip() + "\n"


def converter_sizing(name, corners, runs):
    path = Path(runs, "sizing.txt")
    rows = sizing_rows(path)
    keeper = tuple(drawn_sizes(sizing.KEEPER)["XP1"])
    sizes = drawn_sizes(name)
    drawn = sizing.Variant(*(sizes[device][0] for device in ("XP1", "XN1", "XP2", "XN2")), *keeper)
    best = least_converter(rows, corners, keeper)
    if best != drawn:
        raise DatasheetError(f"{path}: the least energy that settles is at {best.label()}, not at the drawn "
                             f"{drawn.label()}")
    first, second = corners[0].name, corners[1].name
    settled = sum(all(_settled(pick(rows, corner.name, variant, path)) for corner in corners)
                  for variant in sizing.grid(keeper))
    neighbours = [drawn]
    for index, choices in enumerate((sizing.PFET_UM, sizing.NFET_UM, sizing.PFET_UM, sizing.NFET_UM)):
        for width in choices:
            widths = list(drawn.converter)
            if widths[index] != width:
                widths[index] = width
                neighbours.append(sizing.Variant(*widths, *keeper))

    lines = _title("4. Sizing", "=")
    lines += _wrap(f"The widths were chosen by the sizing bench, dapper.studies.sizing, on the schematics with the "
                   f"kit's models. It drives the A and B converters of one bit from ideal sources into their loads in the "
                   f"bit row, an XOR2 with its P keeper, a carry pass stage with its carry keeper and the trial "
                   f"schematic of the DCVS XOR3 standing in for the sum gate, and steps A and B through one cycle "
                   f"each. Energy is the charge drawn from every supply of the converters and their loads, and the "
                   f"charge that the ideal sources deliver while an input is high, times the supply, per input "
                   f"cycle. The bench swept XP1 and XP2 over {', '.join(f'{w:g}' for w in sizing.PFET_UM)} um and "
                   f"XN1 and XN2 over {', '.join(f'{w:g}' for w in sizing.NFET_UM)} um, all at L 0.15 um. "
                   f"{'All' if settled == len(sizing.grid()) else _count(settled) + ' of the'} "
                   f"{len(sizing.grid())} points have kept nodes that settle to within "
                   f"{sizing.SETTLE_V * 1e3:g} mV of their rails inside one addition's window at both corners, and "
                   f"the choice is made among those. The least points lie a few tenths of a fJ apart, about as far "
                   f"as the grid's tolerance moves one point, so the bench ran the {_count(sizing.CONFIRMED)} least "
                   f"of them again at {first} with a tenth of the relative tolerance and half the time step. The "
                   f"drawn point has the least energy in that run.")
    lines += _wrap(f"The table below gives the drawn point and every point that differs from it in one width, "
                   f"from {path.as_posix()}. Delay is the longest time from an input edge to a kept node crossing "
                   f"half the supply, and settling the longest time to a kept node reaching its rail. The column of "
                   f"the tighter run is filled for the points that it repeated.")
    header = ["XP1, XN1, XP2, XN2 (um)", f"Energy, {first}", f"Energy, {first}, tighter run", f"Energy, {second}",
              f"Delay, {first}", f"Settling, {first}", f"Settling, {second}"]
    table = []
    for variant in neighbours:
        one, two = pick(rows, first, variant, path), pick(rows, second, variant, path)
        tight = rows.get(("confirm", first, variant))
        label = _sizes(variant) + (", drawn" if variant == drawn else "")
        table.append([label, f"{float(one['energy_fj']):.2f} fJ",
                      f"{float(tight['energy_fj']):.2f} fJ" if tight else "",
                      f"{float(two['energy_fj']):.2f} fJ", f"{float(one['delay_ns']) * 1e3:.0f} ps",
                      _settle_text(one), _settle_text(two)])
    lines += _table([24, 13, 13, 13, 12, 12, 13], header, table)
    lines += extracted_point(name, corners, runs, drawn)
    return lines


def extracted_point(name, corners, runs, drawn):
    path = Path(runs, "sizing_extracted.txt")
    rows = sizing_rows(path)
    schematic = sizing_rows(Path(runs, "sizing.txt"))
    lines = _wrap(f"The table below confirms the drawn point on the extracted netlists of {name}, the keeper, the "
                  f"XOR2 and the carry pass stage, from {path.as_posix()}, beside the schematic figure.")
    table = []
    for corner in corners:
        own, plan = pick(rows, corner.name, drawn, path), pick(schematic, corner.name, drawn, path)
        table.append([corner.name, f"{float(plan['energy_fj']):.2f} fJ", f"{float(own['energy_fj']):.2f} fJ",
                      _settle_text(plan), _settle_text(own)])
    lines += _table([24, 19, 19, 19, 19], ["Corner", "Energy, schematic", "Energy, extracted",
                                            "Settling, schematic", "Settling, extracted"], table)
    rise = float(pick(rows, corners[0].name, drawn, path)["energy_fj"]) / float(
        pick(schematic, corners[0].name, drawn, path)["energy_fj"]) - 1
    lines += _wrap(f"The wiring and drawn diffusions of the extracted cells raise the energy by {rise:.0%} at "
                   f"{corners[0].name}.")
    return lines


def keeper_page(name, corners, limits, runs):
    sheet = SHEETS[name]
    devices = drawn_sizes(name)
    width, height = lef_size(Path("lef", f"{name}.lef"), name)
    lines = _head(name, "the schematic, its LEF and the records of runs")

    # function and devices
    lines += _title("1. Function", "=")
    lines += _wrap(sheet.summary)
    lines += _wrap("The table below lists the pins. The keeper has no output of its own, since its pins are the "
                   "nodes that it holds. Its Liberty gives both pins as inputs, with their capacitance and the "
                   "cell's leakage, and no arc, so that static timing takes the slew of a kept node from the cell "
                   "that drives it.")
    rows = [[pin, "input", role] for pin, role in sheet.roles.items()]
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells"])
    lines += _table([24, 16, 60], ["Pin", "Direction", "Use"], rows)
    lines += _wrap("Nothing reads a keeper's pins, so a synthesis or placement flow takes the cell for unused logic. "
                   "In a run of the stock sky130hd flow on a 4-bit adder of the library's cells, Yosys's opt_clean "
                   "removed every keeper, and so did OpenROAD's eliminate_dead_logic at floorplan, whether the pins "
                   "were inputs or inout. A block that synthesises or places the keeper therefore marks each "
                   "instance (* keep *) for Yosys and dont_touch in OpenROAD from before the floorplan to the supply "
                   "grid, which kept all five keepers of that adder through routing. The library's own tiler places "
                   "its instances directly and needs neither.")
    lines += _wrap(f"The table below gives the devices as cells/{name}.cdl draws them.")
    rows = [[device, "pfet_01v8", f"{w:g} um", f"{length:g} um"] for device, (w, length) in devices.items()]
    lines += _table([25, 25, 25, 25], ["Device", "Model", "W", "L"], rows)

    # layout
    lines += _title("2. Layout", "=")
    lines += _picture(name)
    lines += _wrap(f"The cell is {width:.2f} um wide and {height:.2f} um high, {width * height:.2f} um2, as its "
                   f"LEF, lef/{name}.lef, gives it.")

    # input capacitance
    capacitance = Path(runs, "keeper_cin.txt")
    keys = [f"{corner.name}.keeper_cin_{pin}_ff" for corner in corners for pin in ("a", "an")]
    found = named(capacitance, keys)
    lines += _title("3. Input capacitance", "=")
    lines += _wrap(f"The capacitance that the keeper adds to each node it holds is measured on its extracted "
                   f"netlist by dapper.studies.keeper, from {capacitance.as_posix()}. Both pins are driven from ideal "
                   f"sources by a small signal at {_number(0.1)} GHz in antiphase, as the pair moves in use, "
                   f"in each of the two held states. Each figure is the imaginary part of the pin's admittance "
                   f"over the angular frequency, as the mean of the two states. The swing bench measures the same "
                   f"capacitance from the charge over a full swing, and the second simulations document compares "
                   f"the two at {corners[0].name}.")
    rows = [[pin] + [f"{found[f'{corner.name}.keeper_cin_{key}_ff']:.2f} fF" for corner in corners]
            for pin, key in (("A", "a"), ("A_N", "an"))]
    lines += _table([30] + [35] * len(corners), ["Pin"] + [f"Capacitance, {c.name}" for c in corners], rows)

    # margin
    lines += keeper_margin(corners, limits, runs)
    lines += keeper_sizing(corners, runs, devices)
    return "\n".join(lines).rstrip() + "\n"


MARGIN_ROWS = (("p_margin",     "p_restorer_margin",     "p_restorer_margin_mismatch",
                 "P keeper behind one XOR2 pass device"),
               ("carry_margin", "carry_restorer_margin", "carry_restorer_margin_mismatch",
                 "carry keepers and the carry buffer's pair, least over the drivers"))


def keeper_margin(corners, limits, runs):
    files = {corner.name: Path(runs, f"margin_{corner.name}.txt") for corner in corners}
    pattern = f"margin_{corners[0].name}_sample_*.txt"
    samples = sorted(Path(runs).glob(pattern))
    if not samples:
        raise DatasheetError(f"{runs}: no record of a mismatch sample, {pattern}")
    names = [figure for figure, *_ in MARGIN_ROWS]
    by_corner = {corner: named(path, names) for corner, path in files.items()}
    by_sample = [named(path, names) for path in samples]
    lines = _title("4. Ratio margin", "=")
    lines += _wrap(f"The margin is the first width of both keeper pfets at which a node that the pass network "
                   f"pulls low no longer reaches 0.02 V within one addition's window, over the drawn width. It is "
                   f"read from the output of the margin bench, dapper.studies.margin, at each corner "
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
    lines += _table([30] + [12] * len(files) + [16, 15, 15], header, rows)
    return lines


def keeper_sizing(corners, runs, devices):
    path = Path(runs, "sizing.txt")
    rows = sizing_rows(path)
    drawn_keeper = devices["XP1"]
    if devices["XP2"] != drawn_keeper:
        raise DatasheetError("the keeper's two pfets differ in size")
    converter = tuple(drawn_sizes(sizing.CONVERTER)[device][0] for device in ("XP1", "XN1", "XP2", "XN2"))
    first, second = corners[0].name, corners[1].name
    lines = _title("5. Sizing", "=")
    lines += _wrap(f"The sizing bench, dapper.studies.sizing, set the keeper pfets against two alternatives on the "
                   f"schematics, with the drawn converter, in the bench that the converter's datasheet describes. "
                   f"Energy is per input cycle, over the whole bit row and over the P keeper's own supply. The "
                   f"margin is taken on a ladder of multiples of the keeper, {', '.join(map(str, sizing.LADDER))}, "
                   f"on the P keeper behind the XOR2 by the same 0.02 V criterion, and the column gives the first "
                   f"multiple on the ladder that fails. The energies at {first} come from the bench's tighter run. "
                   f"The drawn keeper has the least energy at {first} among those whose kept nodes settle at both "
                   f"corners and whose margin is at least {sizing.MARGIN_MIN}. The table below gives the "
                   f"alternatives, from {path.as_posix()}.")
    header = ["Keeper W/L (um)", f"Energy, {first}", f"P keeper, {first}", f"Energy, {second}",
              f"Settling, {second}", f"Margin, {first}", f"Margin, {second}"]
    table, fit = [], []
    for keeper in sizing.KEEPER_UM:
        variant = sizing.Variant(*converter, *keeper)
        one, two = pick(rows, first, variant, path, "confirm"), pick(rows, second, variant, path)
        if not _settled(pick(rows, first, variant, path)):
            one = dict(one, settled="no")
        margins = [ladder_margin(rows, corner.name, converter, keeper, path) for corner in corners]
        texts = [f"above {sizing.LADDER[-1]}" if value is None else f"{value}" for value in margins]
        if _settled(one) and _settled(two) and all(m is None or m >= sizing.MARGIN_MIN for m in margins):
            fit.append((float(one["energy_fj"]), keeper))
        label = f"{keeper[0]:.2f}/{keeper[1]:.2f}" + (", drawn" if keeper == drawn_keeper else "")
        table.append([label, f"{float(one['energy_fj']):.2f} fJ", f"{float(one['p_keeper_fj']):.2f} fJ",
                      f"{float(two['energy_fj']):.2f} fJ", _settle_text(two)] + texts)
    if not fit or min(fit)[1] != drawn_keeper:
        raise DatasheetError(f"{path}: the drawn keeper {drawn_keeper[0]:g}/{drawn_keeper[1]:g} is not the least "
                             f"energy that settles and keeps its margin")
    lines += _table([18, 14, 14, 14, 14, 13, 13], header, table)

    extracted = Path(runs, "sizing_extracted.txt")
    found = sizing_rows(extracted)
    margins = [ladder_margin(found, corner.name, converter, drawn_keeper, extracted) for corner in corners]
    texts = [f"above {sizing.LADDER[-1]}" if value is None else f"at {value}" for value in margins]
    lines += _wrap(f"On the extracted netlists of the converter, the XOR2, the carry pass stage and the keeper, "
                   f"from {extracted.as_posix()}, the drawn keeper's ladder first fails {texts[0]} at {first} and "
                   f"{texts[1]} at {second}.")
    return lines


def single_rows(path, corners):
    """The rows of an output buffer record as results, by run and corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    by_corner = {corner.name: windows.addition_window_ns(corner.process, corner.vdd, corner.temp)
                 for corner in corners}
    found = {}
    try:
        for row in single.read_rows(path.read_text()):
            if by_corner.get(row["corner"]) is None:
                raise DatasheetError(f"{path}: a row at {row['corner']}, which is no sign-off corner with a window")
            found.setdefault((row["run"], row["corner"]), []).append(single.from_row(row, by_corner[row["corner"]]))
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def buffer_rows(path):
    """The rows of a carry buffer sizing report, keyed by run, corner, length and variant."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    found = {}
    try:
        for row in buffer_sizing.read_rows(path.read_text()):
            variant = buffer_sizing.Variant(float(row["pfet"]), float(row["nfet"]))
            found[(row["run"], row["corner"], int(row["stages"]), variant)] = row
    except (SizingError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def _runs(rows, path, run, corner):
    if (run, corner) not in rows:
        raise DatasheetError(f"{path}: no {run} rows at {corner}")
    return rows[(run, corner)]


def _of(results, variant, path):
    for result in results:
        if result.variant == variant:
            return result
    raise DatasheetError(f"{path}: no row for {variant.label()}")


def _dummy(variant):
    if variant.form == "inverter":
        return "identical inverter"
    if variant.form == "gates":
        return f"gate loads {variant.xp2:g}, {variant.xn2:g}"
    return "none"


def _farads(value):
    return f"{round(value, 3) + 0.0:.3f} fF"


def _inverter(variant):
    return f"XP1 of {variant.xp1:g} um and XN1 of {variant.xn1:g} um"


def _apart(*results):
    return f"{max(result.imbalance for result in results):.1%}"


def single_sizing(name, corners, runs):
    path, extracted = Path(runs, "single.txt"), Path(runs, "single_extracted.txt")
    rows, drawn_rows = single_rows(path, corners), single_rows(extracted, corners)
    first, second = corners[0].name, corners[1].name
    typical, slow = _runs(rows, path, "grid", first), _runs(rows, path, "grid", second)
    confirm = _runs(rows, path, "confirm", first)
    cells_typical = _runs(drawn_rows, extracted, "extracted", first)
    cells_slow = _runs(drawn_rows, extracted, "extracted", second)
    try:
        best, nearest = single.choice(typical, slow, confirm, cells_typical, cells_slow)
        drawn = single.drawn(".")
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if drawn != nearest:
        raise DatasheetError(f"{extracted}: the extracted dummy nearest to matching is {nearest.label()}, not the "
                             f"drawn {drawn.label()}")
    nearest_grid = single.closest(typical, slow)
    tight = {result.variant: result for result in confirm}
    scales = f"{single.SCALES[0]:g} to {single.SCALES[-1]:g}"
    step = single.SCALES[1] - single.SCALES[0]

    lines = _title("4. Sizing", "=")
    lines += _wrap(f"The inverter and the dummy were chosen by the sizing bench, dapper.studies.single, on the "
                   f"schematics with the kit's models. A {single.CONVERTER} drives the G pair of a {single.CARRY}, whose "
                   f"select holds it on G, into a node that a {single.KEEPER} holds, and the cell turns that node "
                   f"into X. X carries {single.WIRE_FF:g} fF of wiring and the input of the kit's "
                   f"{single.LOAD_CELL}, the load that the adder's vector bench puts on the carry-out pin with an "
                   f"allowance for its routing. The bench "
                   f"steps the converter's input through one cycle. Energy is the charge drawn from the supplies of "
                   f"the cell, the keeper and the converter and from the sources that hold the pass stage's other "
                   f"terminals, with the charge that the ideal source delivers while the input is high, times the "
                   f"supply, per input cycle. The supply of the kit's inverter is left out. A second copy of the "
                   f"cell with the same load has its rails driven in antiphase from ideal sources, and the "
                   f"capacitance of each rail is the charge that its source delivers over the rail's rising edge, "
                   f"divided by the supply.")
    lines += _wrap(f"The bench swept XP1 over {', '.join(f'{w:g}' for w in single.PFET_UM)} um and XN1 over "
                   f"{', '.join(f'{w:g}' for w in single.NFET_UM)} um, all at L {single.LENGTH_UM:g} um, each with "
                   f"three forms of dummy on A. These are none, an identical inverter whose output is an inner "
                   f"net, and gate loads at {scales} times the inverter's widths in steps of {step:g}. For each "
                   f"inverter and form the bench keeps the dummy whose rails stand nearest to each other at the "
                   f"worse corner. It chooses among those whose rails lie within {single.MATCH:.0%} of each other and "
                   f"whose output settles to within {single.SETTLE_V * 1e3:g} mV of its rail inside one addition's "
                   f"window at both corners. The {_count(single.CONFIRMED)} least of them were run again at {first} "
                   f"with a tenth of the relative tolerance and half the time step, and the inverter of "
                   f"{_inverter(best)} with {_dummy(best)} um has the least energy in that run.")

    lines += _wrap(f"The table below gives the three forms of dummy at the chosen inverter, from {path.as_posix()}. "
                   f"The gate loads are those nearest to matching. The cell's own supply is the part of the energy "
                   f"that an identical inverter raises, since its inner output switches too. The last column gives "
                   f"the share by which the rails' capacitances differ, at the worse corner.")
    table = []
    for form in single.FORMS:
        variant = nearest_grid[(best.inverter, form)]
        one, two = _of(typical, variant, path), _of(slow, variant, path)
        again = tight.get(variant)
        table.append([_dummy(variant) + (", chosen" if variant == best else ""), f"{one.energy_fj:.2f} fJ",
                      f"{again.energy_fj:.2f} fJ" if again else "", f"{two.energy_fj:.2f} fJ",
                      f"{one.energy['cell'] / single.CYCLES:.2f} fJ", _farads(one.cap_a), _farads(one.cap_an),
                      _apart(one, two)])
    lines += _table([22, 11, 11, 11, 11, 11, 11, 12],
                    ["Dummy on A (um)", f"Energy, {first}", f"Energy, {first}, tighter run", f"Energy, {second}",
                     f"Cell supply, {first}", f"A, {first}", f"A_N, {first}", "Rails apart"], table)

    lines += _wrap(f"The table below gives every inverter with its nearest gate loads. Delay is the longer of the "
                   f"two times from A_N crossing half the supply to X crossing it, and settling the time from the "
                   f"input edge to X within {single.SETTLE_V * 1e3:g} mV of its rail. The column of the tighter run "
                   f"is filled for the points that it repeated.")
    table = []
    for xp1 in single.PFET_UM:
        for xn1 in single.NFET_UM:
            variant = nearest_grid[((xp1, xn1), best.form)]
            one, two = _of(typical, variant, path), _of(slow, variant, path)
            again = tight.get(variant)
            table.append([f"{xp1:g}, {xn1:g}" + (", chosen" if variant == best else ""),
                          f"{variant.xp2:g}, {variant.xn2:g}", f"{one.energy_fj:.2f} fJ",
                          f"{again.energy_fj:.2f} fJ" if again else "", f"{two.energy_fj:.2f} fJ",
                          f"{one.worst_delay_ns * 1e3:.0f} ps", f"{one.worst_settle_ns * 1e3:.0f} ps",
                          f"{two.worst_settle_ns * 1e3:.0f} ps", _apart(one, two)])
    lines += _table([14, 14, 11, 11, 11, 10, 10, 10, 9],
                    ["XP1, XN1 (um)", "XP2, XN2 (um)", f"Energy, {first}", f"Energy, {first}, tighter run",
                     f"Energy, {second}", f"Delay, {first}", f"Settling, {first}", f"Settling, {second}",
                     "Rails apart"], table)

    schematic_pick = nearest_grid[(best.inverter, best.form)]
    at_pick = [result for result in cells_typical if result.variant == schematic_pick]
    twin = [result for result in cells_typical if result.variant.inverter == best.inverter
            and result.variant.form == "inverter"]
    drawn_typical = _of(cells_typical, drawn, extracted)
    sentence = (f"Layout wiring and the coupling of A_N to X load the complement rail more than the true rail, so "
                f"the widths of the dummy were set on the extracted cell. The cell was drawn with each dummy in the "
                f"table below in turn, extracted by signoff and run in the same bench with the extracted "
                f"netlists of the converter, the pass stage and the keeper, from {extracted.as_posix()}.")
    if at_pick:
        sentence += (f" At the schematic's nearest gate loads, {schematic_pick.xp2:g} um, the extracted rails stand "
                     f"{at_pick[0].imbalance:.1%} apart at {first}.")
    sentence += (f" The drawn gate loads of {drawn.xp2:g} um stand nearest, {drawn_typical.imbalance:.1%} apart "
                 f"at {first}.")
    if twin:
        sentence += (f" An identical inverter takes {twin[0].energy_fj:.2f} fJ extracted against "
                     f"{drawn_typical.energy_fj:.2f} fJ for the drawn cell, so the gate loads keep the lower energy "
                     f"after extraction. They are wider than the inverter and cannot share its diffusion, so the cell "
                     f"is wider than one with an identical inverter.")
    lines += _wrap(sentence)
    table = []
    slow_by = {result.variant: result for result in cells_slow}
    for result in sorted(cells_typical, key=lambda item: item.variant.key):
        other = slow_by.get(result.variant)
        if other is None:
            raise DatasheetError(f"{extracted}: no row for {result.variant.label()} at {second}")
        table.append([_dummy(result.variant) + (", drawn" if result.variant == drawn else ""),
                      f"{result.energy_fj:.2f} fJ", f"{other.energy_fj:.2f} fJ", _farads(result.cap_a),
                      _farads(result.cap_an), f"{result.imbalance:.1%}", f"{other.imbalance:.1%}",
                      f"{result.worst_delay_ns * 1e3:.0f} ps"])
    lines += _table([24, 11, 11, 11, 11, 10, 10, 12],
                    ["Dummy on A (um)", f"Energy, {first}", f"Energy, {second}", f"A, {first}", f"A_N, {first}",
                     f"Apart, {first}", f"Apart, {second}", f"Delay, {first}"], table)
    return lines


def buffer_pick(rows, run, corner, stages, variant, path):
    key = (run, corner, stages, variant)
    if key not in rows:
        raise DatasheetError(f"{path}: no {run} row for {variant.label()} at {corner}, {stages} stages")
    return rows[key]


def least_buffer(rows, corners, path):
    """The least energy at the first corner, summed over the lengths, of the tighter run among the points that
    settle in every grid row."""
    first = corners[0].name
    fit = []
    for variant in {key[3] for key in rows if key[0] == "confirm"}:
        grid = [buffer_pick(rows, "grid", corner.name, stages, variant, path) for corner in corners
                for stages in buffer_sizing.STAGES]
        tight = [buffer_pick(rows, "confirm", first, stages, variant, path) for stages in buffer_sizing.STAGES]
        if all(_settled(row) for row in grid + tight):
            fit.append((round(sum(float(row["energy_fj"]) for row in tight), 6), variant.pfet, variant.nfet, variant))
    if not fit:
        raise DatasheetError(f"{path}: no confirmed point of the carry buffer settles everywhere")
    return min(fit)[3]


def buffer_sizing_section(name, corners, runs):
    path = Path(runs, "buffer_sizing.txt")
    rows = buffer_rows(path)
    sizes = drawn_sizes(name)
    pfets, nfets = {sizes["XP3"][0], sizes["XP4"][0]}, {sizes["XN3"][0], sizes["XN4"][0]}
    if len(pfets) != 1 or len(nfets) != 1:
        raise DatasheetError(f"cells/{name}.cdl: the two inverters differ in size")
    drawn = buffer_sizing.Variant(pfets.pop(), nfets.pop())
    best = least_buffer(rows, corners, path)
    if best != drawn:
        raise DatasheetError(f"{path}: the least energy that settles is at {best.label()}, not at the drawn "
                             f"{drawn.label()}")
    first, second = corners[0].name, corners[1].name
    short, long = buffer_sizing.STAGES[0], buffer_sizing.STAGES[-1]
    points = [buffer_sizing.Variant(p, n) for p in buffer_sizing.PFET_UM for n in buffer_sizing.NFET_UM]
    settled = sum(all(_settled(buffer_pick(rows, "grid", corner.name, stages, variant, path)) for corner in corners
                      for stages in buffer_sizing.STAGES) for variant in points)
    neighbours = [drawn] + [buffer_sizing.Variant(p, drawn.nfet) for p in buffer_sizing.PFET_UM if p != drawn.pfet]
    neighbours += [buffer_sizing.Variant(drawn.pfet, n) for n in buffer_sizing.NFET_UM if n != drawn.nfet]

    lines = _title("4. Sizing", "=")
    lines += _wrap(f"The inverter widths were chosen by the carry buffer sizing bench, dapper.studies.buffer_sizing, "
                   f"on the schematics with the kit's models. An ideal carry drives a buffer, which drives a segment of "
                   f"carry pass stages with a dapper_keeper_1 on every node. The segment ends in a second buffer, "
                   f"which drives a second segment, and a third buffer ends that one and drives the first stage of "
                   f"the next. Every stage propagates, and all three buffers take the point under test. Energy is "
                   f"the charge drawn from the supply of the second buffer and of the keepers of its segment, times "
                   f"the supply, over one carry cycle of a rise and a fall, because that buffer reads a kept node "
                   f"as a buffer in the chain does. Settling is the longest time for a segment's last node to come "
                   f"within {sizing.SETTLE_V * 1e3:g} mV of its rails, the first segment from the ideal edge and "
                   f"the second from the first segment's last node crossing half the supply.")
    lines += _wrap(f"The bench swept XP3 and XP4 together over {', '.join(f'{w:g}' for w in buffer_sizing.PFET_UM)} "
                   f"um and XN3 and XN4 together over {', '.join(f'{w:g}' for w in buffer_sizing.NFET_UM)} um, all "
                   f"at L 0.15 um with the keeper pair at 0.42/0.15 um, in segments of {short} and {long} stages at "
                   f"both corners. {'All' if settled == len(points) else _count(settled) + ' of the'} "
                   f"{len(points)} points settle within one addition's window in every run, and the choice is made "
                   f"among those by the energy at {first} summed over the two lengths. The bench ran the "
                   f"{_count(buffer_sizing.CONFIRMED)} least of them again at {first} with a tenth of the relative "
                   f"tolerance and half the time step, and the drawn point has the least energy in that run.")
    lines += _wrap(f"The table below gives the drawn point and every point that differs from it in one width, from "
                   f"{path.as_posix()}. Energies are those of the grid run, and the column of the tighter run, "
                   f"summed over both lengths, is filled for the points that it repeated.")
    header = ["XP3 and XP4, XN3 and XN4 (um)", f"Energy, {first}, {short} stages", f"Energy, {first}, {long} stages",
              f"Energy, {first}, both, tighter run", f"Energy, {second}, {long} stages",
              f"Settling, {first}, {long} stages", f"Settling, {second}, {long} stages"]
    table = []
    for variant in neighbours:
        one = buffer_pick(rows, "grid", first, short, variant, path)
        two = buffer_pick(rows, "grid", first, long, variant, path)
        slow = buffer_pick(rows, "grid", second, long, variant, path)
        tight = [rows.get(("confirm", first, stages, variant)) for stages in buffer_sizing.STAGES]
        label = f"{variant.pfet:g}, {variant.nfet:g}" + (", drawn" if variant == drawn else "")
        table.append([label, f"{float(one['energy_fj']):.2f} fJ", f"{float(two['energy_fj']):.2f} fJ",
                      f"{sum(float(row['energy_fj']) for row in tight):.2f} fJ" if all(tight) else "",
                      f"{float(slow['energy_fj']):.2f} fJ", _settle_text(two), _settle_text(slow)])
    lines += _table([22, 13, 13, 13, 13, 13, 13], header, table)

    extracted = Path(runs, "buffer_sizing_extracted.txt")
    found = buffer_rows(extracted)
    lines += _wrap(f"The table below repeats the drawn point on the extracted netlists of {name}, the carry pass "
                   f"stage and the keeper, from {extracted.as_posix()}, beside the schematic figure.")
    table = []
    for corner in corners:
        for stages in buffer_sizing.STAGES:
            own = buffer_pick(found, "grid", corner.name, stages, drawn, extracted)
            plan = buffer_pick(rows, "grid", corner.name, stages, drawn, path)
            table.append([f"{corner.name}, {stages} stages", f"{float(plan['energy_fj']):.2f} fJ",
                          f"{float(own['energy_fj']):.2f} fJ", _settle_text(plan), _settle_text(own)])
    lines += _table([24, 19, 19, 19, 19], ["Corner and segment", "Energy, schematic", "Energy, extracted",
                                            "Settling, schematic", "Settling, extracted"], table)
    return lines


def tap_page(name, corners):
    sheet = SHEETS[name]
    own_lef, own_mag = Path("lef", f"{name}.lef"), Path("mag", f"{name}.mag")
    kit_lef, kit_mag = kit_path(KIT_LEF), kit_path(KIT_MAG.format(cell=sheet.kit))
    sizes = {name: lef_size(own_lef, name), sheet.kit: lef_size(kit_lef, sheet.kit)}
    contacts = {name: tap_contacts(own_mag), sheet.kit: tap_contacts(kit_mag)}
    spacing, reach = template.to_um(template.TAP_SPACING_MAX), template.to_um(template.TAP_REACH_MAX)
    lines = _head(name, "its layout and LEF")

    lines += _title("1. Function", "=")
    lines += _wrap(sheet.summary)
    lines += _wrap("The table below lists the pins.")
    lines += _table([24, 16, 60], ["Pin", "Direction", "Use"],
                    [["VPWR, VPB", "inout", "power rail, and the n-well that the n tap contacts tie to it"],
                     ["VGND, VNB", "inout", "ground rail, and the substrate that the p tap contacts tie to it"]])

    lines += _title("2. Layout", "=")
    lines += _picture(name)
    lines += _wrap(f"The table below compares the cell with {sheet.kit}, the kit's well tap. Sizes are read from "
                   f"{own_lef.as_posix()} and the kit's libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef, and "
                   f"contacts are counted in {own_mag.as_posix()} and the kit's "
                   f"libs.ref/sky130_fd_sc_hd/mag/{sheet.kit}.mag.")
    header = ["Figure", name, sheet.kit]
    rows = [["Width"] + [f"{sizes[cell][0]:.2f} um" for cell in sizes],
            ["Height"] + [f"{sizes[cell][1]:.2f} um" for cell in sizes],
            ["Area"] + [f"{sizes[cell][0] * sizes[cell][1]:.2f} um2" for cell in sizes],
            ["N tap contacts to VPWR"] + [f"{contacts[cell][0]}" for cell in contacts],
            ["P tap contacts to VGND"] + [f"{contacts[cell][1]}" for cell in contacts]]
    lines += _table([40, 30, 30], header, rows)

    lines += _title("3. Spacing", "=")
    lines += _wrap(f"The template places a tap column at both ends of every bit row and at most {spacing:g} um "
                   f"apart between them, so no diffusion lies more than {reach:g} um from a tap, within the latch-up "
                   f"rules LU.2 and LU.3. The table below gives the share of a long row that the taps "
                   f"take at that spacing, for this cell and for the kit's tap placed under the same rule.")
    rows = [[cell, f"{spacing:g} um", f"{sizes[cell][0] / spacing:.1%}"] for cell in sizes]
    lines += _table([40, 30, 30], ["Tap", "Column spacing", "Share of the row"], rows)

    lines += _title("4. Views", "=")
    lines += _wrap("The Liberty of both corners holds the cell's area and its four supply pins, with no signal pin "
                   "and no leakage, since the cell has no device. A gate-level netlist that places the tap therefore "
                   "reads into Yosys and links in OpenROAD like any other cell of the library. The Verilog model "
                   "has the supply ports alone. Like the keeper, the tap has no output, so Yosys's opt_clean and "
                   "OpenROAD's eliminate_dead_logic remove an instance of it that is not marked to be kept.")

    lines += _title("5. Sign-off", "=")
    lines += _wrap("The cell passes signoff's drc, lvs, lef, pex, liberty and abutment checks, and it is the "
                   "library's tap in the abutment array and in the routed block. signoff's original check leaves out "
                   "cells with no device, so it does not compare this one with the kit's cells, and the pending list "
                   "holds that as a fault of the tool. In its place a test of the project, "
                   "test_no_kit_cell_without_devices_equals_the_tap in tests/test_tap.py, compares the diffusion, "
                   "poly and first metal of the built GDS with every kit cell that has no poly, under every turn, "
                   "mirror and move, and finds none equal. Diffusion is taken as diff and tap together, and first "
                   "metal once as li1 and once as met1. Each tap's diffusion runs the width of the cell between the "
                   "edge clearances, because a tap that ended at its contacts equalled "
                   f"sky130_fd_sc_hd__tap_2 in diffusion, poly and met1. The cell has no output, so signoff's logic "
                   "and arcs checks have nothing to simulate in it.")
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write(names, limits, out, runs=RUNS):
    corners = ngspice.read_corners(limits)
    unknown = [name for name in names if name not in SHEETS]
    if unknown:
        raise DatasheetError(f"no datasheet is described for {unknown[0]}")
    kit_files = [kit_library(corner) for corner in corners]
    written = []
    for name in names:
        sheet = SHEETS[name]
        if isinstance(sheet, KeeperSheet):
            text = keeper_page(name, corners, limits, runs)
        elif isinstance(sheet, TapSheet):
            text = tap_page(name, corners)
        elif isinstance(sheet, SingleSheet):
            cells = {corner.name: check_conventions(liberty.read_cell(corner.lib, name)) for corner in corners}
            kit_cells = {corner.name: check_conventions(liberty.read_cell(path, sheet.kit))
                         for corner, path in zip(corners, kit_files)}
            text = page(name, corners, cells, kit_cells, [path.name for path in kit_files],
                        "Liberty and the sizing runs", single_sizing(name, corners, runs))
        elif isinstance(sheet, BufferSheet):
            cells = {corner.name: check_conventions(liberty.read_cell(corner.lib, name)) for corner in corners}
            kit_cells = {corner.name: check_conventions(liberty.read_cell(path, sheet.kit))
                         for corner, path in zip(corners, kit_files)}
            text = page(name, corners, cells, kit_cells, [path.name for path in kit_files])
            text += "\n" + "\n".join(buffer_sizing_section(name, corners, runs)).rstrip() + "\n"
        elif isinstance(sheet, ConverterSheet):
            cells = {corner.name: check_conventions(liberty.read_cell(corner.lib, name)) for corner in corners}
            kit_cells = {corner.name: {pairing.kit: check_conventions(liberty.read_cell(path, pairing.kit))
                                       for pairing in sheet.pairings}
                         for corner, path in zip(corners, kit_files)}
            text = converter_page(name, corners, cells, kit_cells, [path.name for path in kit_files], runs)
        else:
            cells = {corner.name: check_conventions(liberty.read_cell(corner.lib, name)) for corner in corners}
            kit_cells = {corner.name: check_conventions(liberty.read_cell(path, sheet.kit))
                         for corner, path in zip(corners, kit_files)}
            text = page(name, corners, cells, kit_cells, [path.name for path in kit_files])
        path = Path(out, f"{name}.rst")
        written.append((path, text))
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in written:
        path.write_text(text)
    return [path for path, _ in written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--runs", default=RUNS, help="records of the sizing, capacitance and margin runs")
    args = parser.parse_args(argv)

    try:
        paths = write(args.cells, args.limits, args.out, args.runs)
    except (DatasheetError, SpiceError, ValueError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
