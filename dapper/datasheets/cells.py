# ==============================================================================
# cells.py  Pages of cells from Liberty against the kit's cells
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.sources import kit_path
from dapper.views import liberty, logic

KIT_LIBRARY  = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
FIXTURE_CELL = "dapper_keeper_1"
SLEW_NS      = 0.04
LOADS_PF     = (0.002, 0.01)
SUPPLY_PINS  = ("VPWR", "VGND", "VPB", "VNB")
CONVENTIONS  = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                "slew_derate_from_library": 1}
TABLE_KINDS  = {"cell_rise": "Delay, output rising", "cell_fall": "Delay, output falling",
                "rise_transition": "Transition, output rising", "fall_transition": "Transition, output falling"}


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


def read(cell, corners, libraries):
    """{corner name: LibraryCell} of one cell, from one Liberty file of each corner."""
    return {corner.name: check_conventions(liberty.read_cell(path, cell)) for corner, path in zip(corners, libraries)}


def own_cells(name, corners):
    return read(name, corners, [corner.lib for corner in corners])


def kit_libraries(corners):
    return [kit_path(KIT_LIBRARY.format(corner=corner.name)) for corner in corners]


# ------------------------------------------------------------------------------
# Parts of a page
# ------------------------------------------------------------------------------

def pins(roles, corners, cells, article):
    """The pin table with each input's capacitance at every corner, after a sentence that article opens."""
    own = cells[corners[0].name]
    paths = " and ".join(Path(corner.lib).as_posix() for corner in corners)
    lines = text.wrap(f"The table below lists the pins. Functions and capacitances are read from {paths}. {article} "
                      f"capacitance is the largest charge that the pin draws over its swing, divided by the supply, "
                      f"over the characteriser's runs at the smallest input transition and load.")
    header = ["Pin", "Direction", "Use", "Function"] + [f"Capacitance, {corner.name}" for corner in corners]
    rows = []
    for pin in [group.name for group in own.group.each("pin")]:
        attributes = own.pin(pin).attributes
        direction = attributes.get("direction", "")
        capacitances = [f"{cells[c.name].pin(pin).number('capacitance') * 1e3:.2f} fF"
                        if direction == "input" else "" for c in corners]
        rows.append([pin, direction, roles.get(pin, ""), attributes.get("function", "")] + capacitances)
    rows.append([", ".join(SUPPLY_PINS), "supply", "power, ground and wells, as in the kit's cells", "",
                 *[""] * len(corners)])
    return lines + text.table([14, 10, 34, 16] + [13] * len(corners), header, rows)


def files(name, kits, corners, libraries):
    """The Liberty file behind each column of the figure tables."""
    lines = text.wrap("The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's "
                      "root.")
    rows = [[f"{label}, {corner.name}", source]
            for corner, kit_file in zip(corners, libraries)
            for label, source in [(name, Path(corner.lib).as_posix())] + [(kit, kit_file.name) for kit in kits]]
    return lines + text.table([30, 70], ["Column", "File"], rows)


def figure_rows(columns, inputs):
    """Delay, transition and energy at each load, then leakage and the capacitance of the named inputs."""
    rows = []
    for load in LOADS_PF:
        for kind, label in TABLE_KINDS.items():
            rows.append([f"{label}, {load * 1e3:g} fF"] + [f"{column[(kind, load)] * 1e3:.1f} ps"
                                                           for column in columns])
        rows.append([f"Energy per input cycle, {load * 1e3:g} fF"]
                    + [f"{column[('energy', load)] * 1e3:.2f} fJ" for column in columns])
    rows.append(["Leakage, mean over input states"] + [f"{text.number(column['leakage'] * 1e3)} pW"
                                                        for column in columns])
    rows.append([f"Capacitance of {inputs}"] + [f"{column['capacitance'] * 1e3:.2f} fF" for column in columns])
    return rows


def comparison(label, arc, kit, kit_arc, corners, cells, kit_cells, inputs):
    """One arc of the cell beside one arc of a kit cell, at every corner."""
    columns, header = [], ["Figure"]
    for corner in corners:
        columns.append(figures(cells[corner.name], arc, outputs_of(cells[corner.name])))
        columns.append(figures(kit_cells[corner.name], kit_arc, [kit_arc.pin]))
        header += [f"{label}, {corner.name}", f"{kit}, {corner.name}"]
    return text.table([28] + [18] * len(columns), header, figure_rows(columns, inputs))


def condition(when):
    if when in (None, "1"):
        return "no side condition"
    terms = [f"{term[1:]} low" if term.startswith("!") else f"{term} high" for term in when.split("&")]
    return " and ".join(terms)


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(name, sheet, sources, source="Liberty", sections=()):
    corners = sources.corners
    cells = own_cells(name, corners)
    kit_cells = read(sheet.kit, corners, sources.kit_libraries)
    first = corners[0].name
    own, kit = cells[first], kit_cells[first]
    lines = text.head(name, source)

    # function and pins
    lines += text.title("1. Function")
    lines += text.wrap(sheet.summary)
    lines += pins(sheet.roles, corners, cells, "Each")
    if sheet.kept:
        lines += text.wrap("The capacitance of a data input includes the charge that passes through an on pass "
                           "device into the keeper and the load on the output.")

    # layout
    lines += text.title("2. Layout")
    lines += text.picture(name)
    lines += text.wrap(f"The table below compares the area of the cell with that of {sheet.kit}, {sheet.kit_role}. "
                       f"The areas are read from the {first} Liberty files named in section 3.")
    rows = [[name, f"{own.group.number('area'):.2f} um2"]]
    if sheet.kept:
        restore_area = liberty.read_cell(corners[0].lib, FIXTURE_CELL).group.number("area")
        rows.append([f"{name} with its {FIXTURE_CELL}", f"{own.group.number('area') + restore_area:.2f} um2"])
    rows.append([sheet.kit, f"{kit.group.number('area'):.2f} um2"])
    lines += text.table([60, 40], ["Cell", "Area"], rows)

    # timing, energy and leakage
    lines += text.title("3. Timing, energy and leakage")
    loads = " and ".join(f"{load * 1e3:g} fF" for load in LOADS_PF)
    sentence = (f"This section sets the arc from {sheet.arc.related} to {sheet.arc.pin}, with "
                f"{condition(sheet.arc.when)}, beside the arc from {sheet.kit_arc.related} to {sheet.kit_arc.pin} of "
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
    lines += text.wrap(sentence)
    lines += files(name, [sheet.kit], corners, sources.kit_libraries)

    inputs = sheet.arc.related if sheet.arc.related == sheet.kit_arc.related else \
        f"{sheet.arc.related} and {sheet.kit_arc.related}"
    lines += text.wrap("The table below gives the figures at these points.")
    lines += comparison(name, sheet.arc, sheet.kit, sheet.kit_arc, corners, cells, kit_cells, inputs)
    if sheet.note:
        lines += text.wrap(sheet.note)
    lines += list(sections)
    return text.joined(lines)
