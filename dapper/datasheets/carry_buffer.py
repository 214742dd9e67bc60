# ==============================================================================
# carry_buffer.py  Page of the carry buffer with its sizing
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.cells import Arc, Sheet, page as cell_page
from dapper.datasheets.sources import drawn_sizes, keyed_rows, recorded, settled
from dapper.studies import buffer_sizing, sizing
from dapper.studies.sizing import SizingError


@dataclass(frozen=True)
class BufferSheet(Sheet):
    """A page like a pass cell's, with the sizing run of the carry chain after it."""


SHEETS = {
    "dapper_carry_buf_1": BufferSheet(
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
             "pfet_01v8 only, so dapper_carry_buf_1 leaks far more at tt_025C_1v80."),
}


def page(name, sheet, sources):
    return cell_page(name, sheet, sources) + "\n" + text.joined(sizing_section(name, sources.corners, sources.runs))


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def buffer_key(row):
    return row["run"], row["corner"], int(row["stages"]), buffer_sizing.Variant(float(row["pfet"]), float(row["nfet"]))


def buffer_rows(path):
    """The rows of a carry buffer sizing report as written, keyed by run, corner, length and variant."""
    return keyed_rows(path, buffer_sizing.read_rows, buffer_key)


def buffer_pick(rows, run, corner, stages, variant, path):
    key = (run, corner, stages, variant)
    if key not in rows:
        raise DatasheetError(f"{path}: no {run} row for {variant.label()} at {corner}, {stages} stages")
    return rows[key]


def drawn_point(name):
    sizes = drawn_sizes(name)
    pfets, nfets = {sizes["XP3"][0], sizes["XP4"][0]}, {sizes["XN3"][0], sizes["XN4"][0]}
    if len(pfets) != 1 or len(nfets) != 1:
        raise DatasheetError(f"cells/{name}.cdl: the two inverters differ in size")
    return buffer_sizing.Variant(pfets.pop(), nfets.pop())


def sizing_section(name, corners, runs):
    path = Path(runs, "buffer_sizing.txt")
    rows = buffer_rows(path)
    drawn = drawn_point(name)
    first, second = corners[0].name, corners[1].name
    try:
        best = buffer_sizing.least(recorded(path, corners, buffer_sizing), first)
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if best != drawn:
        raise DatasheetError(f"{path}: the least energy that settles is at {best.label()}, not at the drawn "
                             f"{drawn.label()}")
    short, long = buffer_sizing.STAGES[0], buffer_sizing.STAGES[-1]
    points = [buffer_sizing.Variant(p, n) for p in buffer_sizing.PFET_UM for n in buffer_sizing.NFET_UM]
    fitting = sum(all(settled(buffer_pick(rows, "grid", corner.name, stages, variant, path)) for corner in corners
                      for stages in buffer_sizing.STAGES) for variant in points)
    neighbours = [drawn] + [buffer_sizing.Variant(p, drawn.nfet) for p in buffer_sizing.PFET_UM if p != drawn.pfet]
    neighbours += [buffer_sizing.Variant(drawn.pfet, n) for n in buffer_sizing.NFET_UM if n != drawn.nfet]

    lines = text.title("4. Sizing")
    lines += text.wrap(f"The inverter widths were chosen by the carry buffer sizing bench, "
                       f"dapper.studies.buffer_sizing, on the schematics with the kit's models. An ideal carry drives "
                       f"a buffer, which drives a segment of carry pass stages with a dapper_keeper_1 on every node. "
                       f"The segment ends in a second buffer, which drives a second segment, and a third buffer ends "
                       f"that one and drives the first stage of the next. Every stage propagates, and all three "
                       f"buffers take the point under test. Energy is the charge drawn from the supply of the second "
                       f"buffer and of the keepers of its segment, times the supply, over one carry cycle of a rise "
                       f"and a fall, because that buffer reads a kept node as a buffer in the chain does. Settling "
                       f"is the longest time for a segment's last node to come within {sizing.SETTLE_V * 1e3:g} mV "
                       f"of its rails, the first segment from the ideal edge and the second from the first "
                       f"segment's last node crossing half the supply.")
    lines += text.wrap(f"The bench swept XP3 and XP4 together over "
                       f"{', '.join(f'{w:g}' for w in buffer_sizing.PFET_UM)} um and XN3 and XN4 together over "
                       f"{', '.join(f'{w:g}' for w in buffer_sizing.NFET_UM)} um, all at L 0.15 um with the keeper "
                       f"pair at 0.42/0.15 um, in segments of {short} and {long} stages at both corners. "
                       f"{'All' if fitting == len(points) else text.count(fitting) + ' of the'} {len(points)} points "
                       f"settle within one addition's window in every run, and the choice is made among those by the "
                       f"energy at {first} summed over the two lengths. The bench ran the "
                       f"{text.count(buffer_sizing.CONFIRMED)} least of them again at {first} with a tenth of the "
                       f"relative tolerance and half the time step, and the drawn point has the least energy in that "
                       f"run.")
    lines += text.wrap(f"The table below gives the drawn point and every point that differs from it in one width, "
                       f"from {path.as_posix()}. Energies are those of the grid run, and the column of the tighter "
                       f"run, summed over both lengths, is filled for the points that it repeated.")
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
                      f"{float(slow['energy_fj']):.2f} fJ", text.settling(two), text.settling(slow)])
    lines += text.table([22, 13, 13, 13, 13, 13, 13], header, table)

    extracted = Path(runs, "buffer_sizing_extracted.txt")
    found = buffer_rows(extracted)
    lines += text.wrap(f"The table below repeats the drawn point on the extracted netlists of {name}, the carry "
                       f"pass stage and the keeper, from {extracted.as_posix()}, beside the schematic figure.")
    table = []
    for corner in corners:
        for stages in buffer_sizing.STAGES:
            own = buffer_pick(found, "grid", corner.name, stages, drawn, extracted)
            plan = buffer_pick(rows, "grid", corner.name, stages, drawn, path)
            table.append([f"{corner.name}, {stages} stages", f"{float(plan['energy_fj']):.2f} fJ",
                          f"{float(own['energy_fj']):.2f} fJ", text.settling(plan), text.settling(own)])
    lines += text.table([24, 19, 19, 19, 19], ["Corner and segment", "Energy, schematic", "Energy, extracted",
                                                "Settling, schematic", "Settling, extracted"], table)
    return lines
