# ==============================================================================
# converter.py  Page of the dual-rail converter with its sizing
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.cells import Arc, LOADS_PF, SLEW_NS, comparison, files, own_cells, pins, read
from dapper.datasheets.sources import drawn_sizes, pick, settled, sizing_choice, sizing_rows
from dapper.studies import sizing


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


SHEETS = {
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
}


def label(variant):
    return f"{variant.xp1:g}, {variant.xn1:g}, {variant.xp2:g}, {variant.xn2:g}"


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def page(name, sheet, sources):
    corners = sources.corners
    kits = [pairing.kit for pairing in sheet.pairings]
    cells = own_cells(name, corners)
    kit_cells = {kit: read(kit, corners, sources.kit_libraries) for kit in kits}
    first = corners[0].name
    own = cells[first]
    lines = text.head(name, "Liberty and the sizing run")

    # function and pins
    lines += text.title("1. Function")
    lines += text.wrap(sheet.summary)
    lines += pins(sheet.roles, corners, cells, "The")

    # layout
    lines += text.title("2. Layout")
    lines += text.picture(name)
    lines += text.wrap(f"The table below compares the area of the cell with that of {' and '.join(kits)}. The "
                       f"areas are read from the {first} Liberty files named in section 3.")
    rows = [[name, f"{own.group.number('area'):.2f} um2"]]
    rows += [[kit, f"{kit_cells[kit][first].group.number('area'):.2f} um2"] for kit in kits]
    lines += text.table([60, 40], ["Cell", "Area"], rows)

    # timing, energy and leakage
    lines += text.title("3. Timing, energy and leakage")
    loads = " and ".join(f"{load * 1e3:g} fF" for load in LOADS_PF)
    lines += text.wrap(f"This section sets each output of {name} beside the kit cell of the same sense, X beside "
                       f"{kits[0]} and X_N beside {kits[1]}, at an input transition of {SLEW_NS * 1e3:g} ps and "
                       f"loads of {loads}. Every figure is read by bilinear interpolation inside the Liberty tables. "
                       f"Delay is measured at half the supply and transition from 20% to 80% of it. Energy is one "
                       f"rise and one fall of the input, without the energy that charges the load, as the kit's "
                       f"internal_power tables count it. {name} carries the load on both outputs, and its energy is "
                       f"summed over both, so the same figure stands in both tables.")
    lines += files(name, kits, corners, sources.kit_libraries)
    for pairing in sheet.pairings:
        lines += text.wrap(f"The table below gives output {pairing.arc.pin} of {name} beside {pairing.kit}, "
                           f"{pairing.kit_role}.")
        lines += comparison(f"{name} {pairing.arc.pin}", pairing.arc, pairing.kit, pairing.kit_arc, corners, cells,
                            kit_cells[pairing.kit], "A")
    lines += text.wrap(f"The kit's two cells draw their pfet as pfet_01v8_hvt, and the template allows pfet_01v8 "
                       f"only, so {name} leaks far more at tt_025C_1v80. One ngspice operating point of the kit's "
                       f"SPICE inv_1 and of the extracted {name} of commit e5c5055, at tt_025C_1v80, gave 3.5 and "
                       f"6.0 pW for the inverter with A low and high, against 201 pW for {name} in both states.")

    lines += sizing_section(name, corners, sources.runs)
    return text.joined(lines)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def sizing_section(name, corners, runs):
    path = Path(runs, "sizing.txt")
    rows = sizing_rows(path)
    keeper = tuple(drawn_sizes(sizing.KEEPER)["XP1"])
    sizes = drawn_sizes(name)
    drawn = sizing.Variant(*(sizes[device][0] for device in ("XP1", "XN1", "XP2", "XN2")), *keeper)
    best = sizing_choice(path, corners, sizing.choice, keeper)
    if best != drawn:
        raise DatasheetError(f"{path}: the least energy that settles is at {best.label()}, not at the drawn "
                             f"{drawn.label()}")
    first, second = corners[0].name, corners[1].name
    fitting = sum(all(settled(pick(rows, corner.name, variant, path)) for corner in corners)
                  for variant in sizing.grid(keeper))
    neighbours = [drawn]
    for index, choices in enumerate((sizing.PFET_UM, sizing.NFET_UM, sizing.PFET_UM, sizing.NFET_UM)):
        for width in choices:
            widths = list(drawn.converter)
            if widths[index] != width:
                widths[index] = width
                neighbours.append(sizing.Variant(*widths, *keeper))

    lines = text.title("4. Sizing")
    lines += text.wrap(f"The widths were chosen by the sizing bench, dapper.studies.sizing, on the schematics with "
                       f"the kit's models. It drives the A and B converters of one bit from ideal sources into their "
                       f"loads in the bit row, an XOR2 with its P keeper, a carry pass stage with its carry keeper "
                       f"and the trial schematic of the DCVS XOR3 standing in for the sum gate, and steps A and B "
                       f"through one cycle each. Energy is the charge drawn from every supply of the converters and "
                       f"their loads, and the charge that the ideal sources deliver while an input is high, times "
                       f"the supply, per input cycle. The bench swept XP1 and XP2 over "
                       f"{', '.join(f'{w:g}' for w in sizing.PFET_UM)} um and XN1 and XN2 over "
                       f"{', '.join(f'{w:g}' for w in sizing.NFET_UM)} um, all at L 0.15 um. "
                       f"{'All' if fitting == len(sizing.grid()) else text.count(fitting) + ' of the'} "
                       f"{len(sizing.grid())} points have kept nodes that settle to within "
                       f"{sizing.SETTLE_V * 1e3:g} mV of their rails inside one addition's window at both corners, "
                       f"and the choice is made among those. The least points lie a few tenths of a fJ apart, about "
                       f"as far as the grid's tolerance moves one point, so the bench ran the "
                       f"{text.count(sizing.CONFIRMED)} least of them again at {first} with a tenth of the relative "
                       f"tolerance and half the time step. The drawn point has the least energy in that run.")
    lines += text.wrap(f"The table below gives the drawn point and every point that differs from it in one width, "
                       f"from {path.as_posix()}. Delay is the longest time from an input edge to a kept node crossing "
                       f"half the supply, and settling the longest time to a kept node reaching its rail. The column "
                       f"of the tighter run is filled for the points that it repeated.")
    header = ["XP1, XN1, XP2, XN2 (um)", f"Energy, {first}", f"Energy, {first}, tighter run", f"Energy, {second}",
              f"Delay, {first}", f"Settling, {first}", f"Settling, {second}"]
    table = []
    for variant in neighbours:
        one, two = pick(rows, first, variant, path), pick(rows, second, variant, path)
        tight = rows.get(("confirm", first, variant))
        table.append([label(variant) + (", drawn" if variant == drawn else ""), f"{float(one['energy_fj']):.2f} fJ",
                      f"{float(tight['energy_fj']):.2f} fJ" if tight else "",
                      f"{float(two['energy_fj']):.2f} fJ", f"{float(one['delay_ns']) * 1e3:.0f} ps",
                      text.settling(one), text.settling(two)])
    lines += text.table([24, 13, 13, 13, 12, 12, 13], header, table)
    lines += extracted_point(name, corners, runs, drawn)
    return lines


def extracted_point(name, corners, runs, drawn):
    path = Path(runs, "sizing_extracted.txt")
    rows = sizing_rows(path)
    schematic = sizing_rows(Path(runs, "sizing.txt"))
    lines = text.wrap(f"The table below confirms the drawn point on the extracted netlists of {name}, the keeper, "
                      f"the XOR2 and the carry pass stage, from {path.as_posix()}, beside the schematic figure.")
    table = []
    for corner in corners:
        own, plan = pick(rows, corner.name, drawn, path), pick(schematic, corner.name, drawn, path)
        table.append([corner.name, f"{float(plan['energy_fj']):.2f} fJ", f"{float(own['energy_fj']):.2f} fJ",
                      text.settling(plan), text.settling(own)])
    lines += text.table([24, 19, 19, 19, 19], ["Corner", "Energy, schematic", "Energy, extracted",
                                                "Settling, schematic", "Settling, extracted"], table)
    rise = float(pick(rows, corners[0].name, drawn, path)["energy_fj"]) / float(
        pick(schematic, corners[0].name, drawn, path)["energy_fj"]) - 1
    lines += text.wrap(f"The wiring and drawn diffusions of the extracted cells raise the energy by {rise:.0%} at "
                       f"{corners[0].name}.")
    return lines
