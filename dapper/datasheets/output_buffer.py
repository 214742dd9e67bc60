# ==============================================================================
# output_buffer.py  Page of the output buffer with its sizing
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.cells import Arc, Sheet, page as cell_page
from dapper.datasheets.sources import recorded, runs_at
from dapper.studies import single
from dapper.studies.sizing import SizingError


@dataclass(frozen=True)
class SingleSheet(Sheet):
    pass


SHEETS = {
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
}


def page(name, sheet, sources):
    return cell_page(name, sheet, sources, "Liberty and the sizing runs",
                     sizing_section(sources.corners, sources.runs))


# ------------------------------------------------------------------------------
# Figures in words
# ------------------------------------------------------------------------------

def result_of(results, variant, path):
    for result in results:
        if result.variant == variant:
            return result
    raise DatasheetError(f"{path}: no row for {variant.label()}")


def dummy(variant):
    if variant.form == "inverter":
        return "identical inverter"
    if variant.form == "gates":
        return f"gate loads {variant.xp2:g}, {variant.xn2:g}"
    return "none"


def farads(value):
    return f"{round(value, 3) + 0.0:.3f} fF"


def inverter(variant):
    return f"XP1 of {variant.xp1:g} um and XN1 of {variant.xn1:g} um"


def apart(*results):
    return f"{max(result.imbalance for result in results):.1%}"


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def sizing_section(corners, runs):
    path, extracted = Path(runs, "single.txt"), Path(runs, "single_extracted.txt")
    rows, drawn_rows = recorded(path, corners, single), recorded(extracted, corners, single)
    first, second = corners[0].name, corners[1].name
    typical, slow = runs_at(rows, "grid", first, path), runs_at(rows, "grid", second, path)
    confirm = runs_at(rows, "confirm", first, path)
    cells_typical = runs_at(drawn_rows, "extracted", first, extracted)
    cells_slow = runs_at(drawn_rows, "extracted", second, extracted)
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

    lines = text.title("4. Sizing")
    lines += text.wrap(f"The inverter and the dummy were chosen by the sizing bench, dapper.studies.single, on the "
                       f"schematics with the kit's models. A {single.CONVERTER} drives the G pair of a "
                       f"{single.CARRY}, whose select holds it on G, into a node that a {single.KEEPER} holds, and "
                       f"the cell turns that node into X. X carries {single.WIRE_FF:g} fF of wiring and the input of "
                       f"the kit's {single.LOAD_CELL}, the load that the adder's vector bench puts on the carry-out "
                       f"pin with an allowance for its routing. The bench steps the converter's input through one "
                       f"cycle. Energy is the charge drawn from the supplies of the cell, the keeper and the "
                       f"converter and from the sources that hold the pass stage's other terminals, with the charge "
                       f"that the ideal source delivers while the input is high, times the supply, per input cycle. "
                       f"The supply of the kit's inverter is left out. A second copy of the cell with the same load "
                       f"has its rails driven in antiphase from ideal sources, and the capacitance of each rail is "
                       f"the charge that its source delivers over the rail's rising edge, divided by the supply.")
    lines += text.wrap(f"The bench swept XP1 over {', '.join(f'{w:g}' for w in single.PFET_UM)} um and XN1 over "
                       f"{', '.join(f'{w:g}' for w in single.NFET_UM)} um, all at L {single.LENGTH_UM:g} um, each "
                       f"with three forms of dummy on A. These are none, an identical inverter whose output is an "
                       f"inner net, and gate loads at {scales} times the inverter's widths in steps of {step:g}. For "
                       f"each inverter and form the bench keeps the dummy whose rails stand nearest to each other at "
                       f"the worse corner. It chooses among those whose rails lie within {single.MATCH:.0%} of each "
                       f"other and whose output settles to within {single.SETTLE_V * 1e3:g} mV of its rail inside "
                       f"one addition's window at both corners. The {text.count(single.CONFIRMED)} least of them "
                       f"were run again at {first} with a tenth of the relative tolerance and half the time step, "
                       f"and the inverter of {inverter(best)} with {dummy(best)} um has the least energy in that "
                       f"run.")

    lines += text.wrap(f"The table below gives the three forms of dummy at the chosen inverter, from "
                       f"{path.as_posix()}. The gate loads are those nearest to matching. The cell's own supply is "
                       f"the part of the energy that an identical inverter raises, since its inner output switches "
                       f"too. The last column gives the share by which the rails' capacitances differ, at the worse "
                       f"corner.")
    table = []
    for form in single.FORMS:
        variant = nearest_grid[(best.inverter, form)]
        one, two = result_of(typical, variant, path), result_of(slow, variant, path)
        again = tight.get(variant)
        table.append([dummy(variant) + (", chosen" if variant == best else ""), f"{one.energy_fj:.2f} fJ",
                      f"{again.energy_fj:.2f} fJ" if again else "", f"{two.energy_fj:.2f} fJ",
                      f"{one.energy['cell'] / single.CYCLES:.2f} fJ", farads(one.cap_a), farads(one.cap_an),
                      apart(one, two)])
    lines += text.table([22, 11, 11, 11, 11, 11, 11, 12],
                        ["Dummy on A (um)", f"Energy, {first}", f"Energy, {first}, tighter run", f"Energy, {second}",
                         f"Cell supply, {first}", f"A, {first}", f"A_N, {first}", "Rails apart"], table)

    lines += text.wrap(f"The table below gives every inverter with its nearest gate loads. Delay is the longer of "
                       f"the two times from A_N crossing half the supply to X crossing it, and settling the time from "
                       f"the input edge to X within {single.SETTLE_V * 1e3:g} mV of its rail. The column of the "
                       f"tighter run is filled for the points that it repeated.")
    table = []
    for xp1 in single.PFET_UM:
        for xn1 in single.NFET_UM:
            variant = nearest_grid[((xp1, xn1), best.form)]
            one, two = result_of(typical, variant, path), result_of(slow, variant, path)
            again = tight.get(variant)
            table.append([f"{xp1:g}, {xn1:g}" + (", chosen" if variant == best else ""),
                          f"{variant.xp2:g}, {variant.xn2:g}", f"{one.energy_fj:.2f} fJ",
                          f"{again.energy_fj:.2f} fJ" if again else "", f"{two.energy_fj:.2f} fJ",
                          f"{one.worst_delay_ns * 1e3:.0f} ps", f"{one.worst_settle_ns * 1e3:.0f} ps",
                          f"{two.worst_settle_ns * 1e3:.0f} ps", apart(one, two)])
    lines += text.table([14, 14, 11, 11, 11, 10, 10, 10, 9],
                        ["XP1, XN1 (um)", "XP2, XN2 (um)", f"Energy, {first}", f"Energy, {first}, tighter run",
                         f"Energy, {second}", f"Delay, {first}", f"Settling, {first}", f"Settling, {second}",
                         "Rails apart"], table)

    schematic_pick = nearest_grid[(best.inverter, best.form)]
    at_pick = [result for result in cells_typical if result.variant == schematic_pick]
    twin = [result for result in cells_typical if result.variant.inverter == best.inverter
            and result.variant.form == "inverter"]
    drawn_typical = result_of(cells_typical, drawn, extracted)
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
    lines += text.wrap(sentence)
    table = []
    slow_by = {result.variant: result for result in cells_slow}
    for result in sorted(cells_typical, key=lambda item: item.variant.key):
        other = slow_by.get(result.variant)
        if other is None:
            raise DatasheetError(f"{extracted}: no row for {result.variant.label()} at {second}")
        table.append([dummy(result.variant) + (", drawn" if result.variant == drawn else ""),
                      f"{result.energy_fj:.2f} fJ", f"{other.energy_fj:.2f} fJ", farads(result.cap_a),
                      farads(result.cap_an), f"{result.imbalance:.1%}", f"{other.imbalance:.1%}",
                      f"{result.worst_delay_ns * 1e3:.0f} ps"])
    lines += text.table([24, 11, 11, 11, 11, 10, 10, 12],
                        ["Dummy on A (um)", f"Energy, {first}", f"Energy, {second}", f"A, {first}", f"A_N, {first}",
                         f"Apart, {first}", f"Apart, {second}", f"Delay, {first}"], table)
    return lines
