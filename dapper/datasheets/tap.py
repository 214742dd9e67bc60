# ==============================================================================
# tap.py  Page of the well tap against the kit's tap
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from dapper.datasheets import DatasheetError, text
from dapper.datasheets.sources import kit_path, lef_size
from dapper.layout import template

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_MAG = "sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"


@dataclass(frozen=True)
class TapSheet:
    kit:     str
    summary: str


SHEETS = {
    "dapper_tap_1": TapSheet(
        kit="sky130_fd_sc_hd__tapvpwrvgnd_1",
        summary="dapper_tap_1 ties the n-well to VPWR and the substrate to VGND. It holds no devices. A row of n "
                "tap contacts joins the well to the VPWR rail and a row of p tap contacts joins the substrate to "
                "the VGND rail, each through li1 and the rail's mcon. The tiler places a column of it at both "
                "ends of every bit row and between them as the template's tap rule requires."),
}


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



def page(name, sheet, sources):
    own_lef, own_mag = Path("lef", f"{name}.lef"), Path("mag", f"{name}.mag")
    kit_lef, kit_mag = kit_path(KIT_LEF), kit_path(KIT_MAG.format(cell=sheet.kit))
    sizes = {name: lef_size(own_lef, name), sheet.kit: lef_size(kit_lef, sheet.kit)}
    contacts = {name: tap_contacts(own_mag), sheet.kit: tap_contacts(kit_mag)}
    spacing, reach = template.to_um(template.TAP_SPACING_MAX), template.to_um(template.TAP_REACH_MAX)
    lines = text.head(name, "its layout and LEF")

    lines += text.title("1. Function")
    lines += text.wrap(sheet.summary)
    lines += text.wrap("The table below lists the pins.")
    lines += text.table([24, 16, 60], ["Pin", "Direction", "Use"],
                        [["VPWR, VPB", "inout", "power rail, and the n-well that the n tap contacts tie to it"],
                         ["VGND, VNB", "inout", "ground rail, and the substrate that the p tap contacts tie to it"]])

    lines += text.title("2. Layout")
    lines += text.picture(name)
    lines += text.wrap(f"The table below compares the cell with {sheet.kit}, the kit's well tap. Sizes are read from "
                       f"{own_lef.as_posix()} and the kit's libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef, and "
                       f"contacts are counted in {own_mag.as_posix()} and the kit's "
                       f"libs.ref/sky130_fd_sc_hd/mag/{sheet.kit}.mag.")
    header = ["Figure", name, sheet.kit]
    rows = [["Width"] + [f"{sizes[cell][0]:.2f} um" for cell in sizes],
            ["Height"] + [f"{sizes[cell][1]:.2f} um" for cell in sizes],
            ["Area"] + [f"{sizes[cell][0] * sizes[cell][1]:.2f} um2" for cell in sizes],
            ["N tap contacts to VPWR"] + [f"{contacts[cell][0]}" for cell in contacts],
            ["P tap contacts to VGND"] + [f"{contacts[cell][1]}" for cell in contacts]]
    lines += text.table([40, 30, 30], header, rows)

    lines += text.title("3. Spacing")
    lines += text.wrap(f"The template places a tap column at both ends of every bit row and at most {spacing:g} um "
                       f"apart between them, so no diffusion lies more than {reach:g} um from a tap, within the "
                       f"latch-up rules LU.2 and LU.3. The table below gives the share of a long row that the taps "
                       f"take at that spacing, for this cell and for the kit's tap placed under the same rule.")
    rows = [[cell, f"{spacing:g} um", f"{sizes[cell][0] / spacing:.1%}"] for cell in sizes]
    lines += text.table([40, 30, 30], ["Tap", "Column spacing", "Share of the row"], rows)

    lines += text.title("4. Views")
    lines += text.wrap("The Liberty of both corners holds the cell's area and its four supply pins, with no signal "
                       "pin and no leakage, since the cell has no device. A gate-level netlist that places the tap "
                       "therefore reads into Yosys and links in OpenROAD like any other cell of the library. The "
                       "Verilog model has the supply ports alone. Like the keeper, the tap has no output, so Yosys's "
                       "opt_clean and OpenROAD's eliminate_dead_logic remove an instance of it that is not marked to "
                       "be kept.")

    lines += text.title("5. Sign-off")
    lines += text.wrap("The cell passes signoff's drc, lvs, lef, pex, liberty and abutment checks, and it is the "
                       "library's tap in the abutment array and in the routed block. signoff's original check leaves "
                       "out cells with no device, so it does not compare this one with the kit's cells, and the "
                       "pending list holds that as a fault of the tool. In its place a test of the project, "
                       "test_no_kit_cell_without_devices_equals_the_tap in tests/layout/test_tap.py, compares the "
                       "diffusion, poly and first metal of the built GDS with every kit cell that has no poly, under "
                       "every turn, mirror and move, and finds none equal. Diffusion is taken as diff and tap "
                       "together, and first metal once as li1 and once as met1. Each tap's diffusion runs the width "
                       "of the cell between the edge clearances, because a tap that ended at its contacts equalled "
                       "sky130_fd_sc_hd__tap_2 in diffusion, poly and met1. The cell has no output, so signoff's "
                       "logic and arcs checks have nothing to simulate in it.")
    return text.joined(lines)
