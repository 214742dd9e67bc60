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
from pathlib import Path

from dapper import liberty, logic, ngspice, sizing, template
from dapper.ngspice import SpiceError
from dapper.sizing import SizingError

GENERATOR = "dapper.datasheet"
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


def page(name, corners, cells, kit_cells, kit_files):
    """The datasheet of one cell; cells and kit_cells map corner names to LibraryCell."""
    sheet = SHEETS[name]
    first = corners[0].name
    own, kit = cells[first], kit_cells[first]
    own_files = [Path(corner.lib).as_posix() for corner in corners]
    rule = ".. " + "=" * 78
    lines = [rule, f".. {name}.rst  written by {GENERATOR} from Liberty; do not edit", rule, ""]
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
    names = {"cell_rise": "Delay, output rising", "cell_fall": "Delay, output falling",
             "rise_transition": "Transition, output rising", "fall_transition": "Transition, output falling"}
    rows = []
    for load in LOADS_PF:
        for kind, label in names.items():
            rows.append([f"{label}, {load * 1e3:g} fF"] + [f"{column[(kind, load)] * 1e3:.1f} ps"
                                                           for column in columns])
        rows.append([f"Energy per input cycle, {load * 1e3:g} fF"] + [f"{column[('energy', load)] * 1e3:.2f} fJ"
                                                             for column in columns])
    rows.append(["Leakage, mean over input states"] + [f"{_number(column['leakage'] * 1e3)} pW"
                                                        for column in columns])
    inputs = sheet.arc.related if sheet.arc.related == sheet.kit_arc.related else \
        f"{sheet.arc.related} and {sheet.kit_arc.related}"
    rows.append([f"Capacitance of {inputs}"]
                + [f"{column['capacitance'] * 1e3:.2f} fF" for column in columns])
    lines += _wrap("The table below gives the figures at these points.")
    lines += _table([28] + [18] * len(columns), header, rows)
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

_NAMED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def named(path, names):
    """The named figures of a run's output, as name = value, the last of each."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _NAMED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no figure {missing[0]}")
    return found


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
    names = {"cell_rise": "Delay, output rising", "cell_fall": "Delay, output falling",
             "rise_transition": "Transition, output rising", "fall_transition": "Transition, output falling"}
    for pairing in sheet.pairings:
        columns, header = [], ["Figure"]
        for corner in corners:
            columns.append(figures(cells[corner.name], pairing.arc, outputs_of(cells[corner.name])))
            columns.append(figures(kit_cells[corner.name][pairing.kit], pairing.kit_arc, [pairing.kit_arc.pin]))
            header += [f"{name} {pairing.arc.pin}, {corner.name}", f"{pairing.kit}, {corner.name}"]
        rows = []
        for load in LOADS_PF:
            for kind, label in names.items():
                rows.append([f"{label}, {load * 1e3:g} fF"] + [f"{column[(kind, load)] * 1e3:.1f} ps"
                                                               for column in columns])
            rows.append([f"Energy per input cycle, {load * 1e3:g} fF"]
                        + [f"{column[('energy', load)] * 1e3:.2f} fJ" for column in columns])
        rows.append(["Leakage, mean over input states"] + [f"{_number(column['leakage'] * 1e3)} pW"
                                                            for column in columns])
        rows.append(["Capacitance of A"] + [f"{column['capacitance'] * 1e3:.2f} fF" for column in columns])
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
    lines += _wrap(f"The widths were chosen by the sizing bench, dapper.sizing, on the schematics with the kit's "
                   f"models. It drives the A and B converters of one bit from ideal sources into their loads in the "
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
                   "nodes that it holds. Its Liberty gives both pins as inout, with their capacitance and the "
                   "cell's leakage, and no arc.")
    rows = [[pin, "inout", role] for pin, role in sheet.roles.items()]
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells"])
    lines += _table([24, 16, 60], ["Pin", "Direction", "Use"], rows)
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
                   f"netlist by dapper.keeper, from {capacitance.as_posix()}. Both pins are driven from ideal "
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
                 "carry keepers, least over the segment's drivers"))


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
                   f"read from the output of the margin bench, dapper.margin, at each corner "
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
    lines += _wrap(f"The sizing bench, dapper.sizing, set the keeper pfets against two alternatives on the "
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

    lines += _title("4. Sign-off", "=")
    lines += _wrap("The cell passes signoff's drc, lvs, lef, pex and abutment checks, and it is the library's tap in "
                   "the abutment array and in the routed block. signoff's original check leaves out cells with no "
                   "device, so it does not compare this one with the kit's cells. In its place a test of the "
                   "project, test_no_kit_cell_without_devices_equals_the_tap in tests/test_tap.py, compares the "
                   "diffusion, tap, poly, contact, li1 and met1 shapes of the built GDS with every kit cell that has "
                   "no poly, under every turn, mirror and move, and finds none equal. The cell has no output, so "
                   "signoff's logic and arcs checks have nothing to simulate in it.")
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
