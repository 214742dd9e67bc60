# ==============================================================================
# tap.py  Well tap layout and LEF, a cell without devices
# ==============================================================================

import sys
from pathlib import Path

from dapper import netlist
from dapper.layout import template
from dapper.layout.frame import Frame
from dapper.layout.geometry import LICON, LICON_HALF, RAIL_HALF, Rect, column_x
from dapper.layout.mag import HEADER_TIMESTAMP, MCON_HALF, RAIL_MET1_HALF, disjoint, rails, write_lef
from dapper.layout.template import RULES, um
from dapper.layout.tracks import Routed
from dapper.netlist import InputError, SUPPLIES, read_params

# ------------------------------------------------------------------------------
# Tap geometry
# ------------------------------------------------------------------------------

# Two sites give two contact columns, each on a site centre under a rail mcon. One site leaves
# 0.19 um of tap between the edge clearances, room for one column only, as the kit's tap has.
SITES         = 2
TAP_ENCLOSE   = um(0.12)
IMPLANT_PAST  = um(0.13)
IMPLANT_SPACE = um(0.38)
RAIL_IMPLANT  = um(0.19)
LI_PAST_SIDE  = um(0.06)
CUT_PITCH     = LICON + RULES["licon_space"]

# Each tap's implant keeps the 0.38 um implant spacing from the like band of a neighbouring row
# cell at the corner where the two meet, and leaves a band of the other implant 0.38 um wide
# along the rail, so each tap spans no more of the row than this.
PTAP_BOTTOM   = RAIL_IMPLANT + IMPLANT_PAST
PTAP_TOP      = template.PSDM_BOTTOM - IMPLANT_SPACE - IMPLANT_PAST
NTAP_BOTTOM   = template.NSDM_TOP + IMPLANT_SPACE + IMPLANT_PAST
NTAP_TOP      = template.CELL_HEIGHT - RAIL_IMPLANT - IMPLANT_PAST

WIDTH         = SITES * template.SITE_WIDTH
WIDTH_COLUMNS = WIDTH // template.COLUMN_PITCH

# Each tap runs the whole width between the edge clearances, past its contacts by 0.01 um a side, so that its
# diffusion is not that of the kit's two-site tap, which ends at the contacts.
TAP_LEFT      = RULES["edge_diff_space"]
TAP_RIGHT     = WIDTH - RULES["edge_diff_space"]

# frame, room for one row of contacts, and the well rules diff/tap.10 and diff/tap.11
assert column_x(WIDTH_COLUMNS) == WIDTH
assert template.SITE_WIDTH // 2 - LICON_HALF >= TAP_LEFT
assert PTAP_TOP - PTAP_BOTTOM >= 2 * TAP_ENCLOSE + LICON
assert NTAP_BOTTOM - template.NWELL_BOTTOM >= um(0.18)
assert template.NWELL_BOTTOM - PTAP_TOP >= um(0.13)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def holds_no_devices(path):
    """True for a readable CDL of one cell with no device line, which the tap writer draws."""
    try:
        return not netlist.read_cdl(path, empty=True).devices
    except InputError:
        return False


def read_cdl(path):
    cell = netlist.read_cdl(path, empty=True)
    if cell.devices:
        raise InputError(path, cell.devices[0].line, "a tap holds no devices")
    if sorted(cell.ports) != sorted(SUPPLIES):
        raise InputError(path, 0, f"a tap's ports are {' '.join(SUPPLIES)}, not {' '.join(cell.ports)}")
    return cell


def load(cdl_path, params_path):
    cell = read_cdl(cdl_path)
    read_params(params_path, cell)
    return cell


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def _cut_columns():
    return [site * template.SITE_WIDTH + template.SITE_WIDTH // 2 for site in range(SITES)]


def cut_rows(bottom, top, net):
    """Contact rows that fit the tap, packed from the edge nearest its rail."""
    count = (top - bottom - 2 * TAP_ENCLOSE - LICON) // CUT_PITCH + 1
    if net == "VGND":
        return [bottom + TAP_ENCLOSE + row * CUT_PITCH for row in range(count)]
    return sorted(top - TAP_ENCLOSE - LICON - row * CUT_PITCH for row in range(count))


def _tap(kind, bottom, top, net):
    """One tap with its contacts and the li1 that joins them to the rail."""
    centres = _cut_columns()
    left, right = centres[0] - LICON_HALF, centres[-1] + LICON_HALF
    shapes = [Rect(kind, TAP_LEFT, bottom, TAP_RIGHT, top, net)]
    cuts = cut_rows(bottom, top, net)
    for x in centres:
        for y in cuts:
            shapes.append(Rect(kind + "con", x - LICON_HALF, y, x + LICON_HALF, y + LICON, net))

    reach = RULES["li_licon_end"]
    if net == "VGND":
        low, high = 0, cuts[-1] + LICON + reach
    else:
        low, high = cuts[0] - reach, template.CELL_HEIGHT
    shapes.append(Rect("li", left - LI_PAST_SIDE, low, right + LI_PAST_SIDE, high, net))
    return shapes


def shapes():
    """Taps, li1 rails and li1 joins; mag.rails adds the met1 rails and their mcons."""
    found = [Rect("li", 0, -RAIL_HALF, WIDTH, RAIL_HALF, "VGND"),
             Rect("li", 0, template.CELL_HEIGHT - RAIL_HALF, WIDTH, template.CELL_HEIGHT + RAIL_HALF, "VPWR")]
    found += _tap("ptap", PTAP_BOTTOM, PTAP_TOP, "VGND")
    found += _tap("ntap", NTAP_BOTTOM, NTAP_TOP, "VPWR")
    return found


def routed():
    """The tap in the form that mag.write_lef reads."""
    drawn = shapes()
    return Routed(Frame(WIDTH_COLUMNS, drawn, [], [], []), drawn)


def implants():
    """Mask hints, nsdm and psdm, each band the tap grown by IMPLANT_PAST or a rail band."""
    nsdm = [(0, -RAIL_IMPLANT, WIDTH, RAIL_IMPLANT),
            (0, NTAP_BOTTOM - IMPLANT_PAST, WIDTH, NTAP_TOP + IMPLANT_PAST)]
    psdm = [(0, PTAP_BOTTOM - IMPLANT_PAST, WIDTH, PTAP_TOP + IMPLANT_PAST),
            (0, NTAP_TOP + IMPLANT_PAST, WIDTH, template.PSDM_TOP)]
    return nsdm, psdm


# ------------------------------------------------------------------------------
# Magic layout
# ------------------------------------------------------------------------------

def layers():
    drawn = shapes() + rails(WIDTH)
    by = {}
    for shape in drawn:
        by.setdefault(shape.layer, []).append(shape)
    cuts = by["ptapcon"] + by["ntapcon"]
    label = template.SITE_WIDTH // 2
    return {
        "nwell":        [(-template.NWELL_OVERHANG, template.NWELL_BOTTOM,
                          WIDTH + template.NWELL_OVERHANG, template.NWELL_TOP)],
        "pwell":        [(label - MCON_HALF, -MCON_HALF, label + MCON_HALF, MCON_HALF)],
        "psubdiff":     disjoint(by["ptap"], by["ptapcon"]),
        "nsubdiff":     disjoint(by["ntap"], by["ntapcon"]),
        "psubdiffcont": disjoint(by["ptapcon"]),
        "nsubdiffcont": disjoint(by["ntapcon"]),
        "locali":       disjoint(by["li"], cuts + by["mcon"]),
        "viali":        disjoint(by["mcon"]),
        "metal1":       disjoint(by["met1"], by["mcon"]),
    }


def write_mag(cell, generator):
    height = template.CELL_HEIGHT
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {HEADER_TIMESTAMP}"]
    for layer, rects in layers().items():
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects)

    # ports in schematic order
    label = template.SITE_WIDTH // 2
    boxes = {
        "VGND": ("metal1", (0, -RAIL_MET1_HALF, WIDTH, RAIL_MET1_HALF), "ground bidirectional abutment"),
        "VPWR": ("metal1", (0, height - RAIL_MET1_HALF, WIDTH, height + RAIL_MET1_HALF),
                 "power bidirectional abutment"),
        "VPB":  ("nwell", (label - MCON_HALF, height - MCON_HALF, label + MCON_HALF, height + MCON_HALF),
                 "power bidirectional"),
        "VNB":  ("pwell", (label - MCON_HALF, -MCON_HALF, label + MCON_HALF, MCON_HALF),
                 "ground bidirectional"),
    }
    lines.append("<< labels >>")
    for index, port in enumerate(cell.ports, 1):
        layer, box, attributes = boxes[port]
        lines.append(f"flabel {layer} s {box[0]} {box[1]} {box[2]} {box[3]} 0 FreeSans 200 0 0 0 {port}")
        lines.append(f"port {index} nsew {attributes}")

    nsdm, psdm = implants()
    hints = {"NSDM": nsdm, "PSDM": psdm, "HVTP": [(0, template.HVTP_BOTTOM, WIDTH, template.HVTP_TOP)]}
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {WIDTH} {height}")
    for name, rects in hints.items():
        lines.append(f"string MASKHINTS_{name} " + " ".join(str(v) for r in rects for v in r))
    lines.append(f"string GENERATOR {generator}")
    lines.append("string LEFclass CORE")
    lines.append(f"string LEFsite {template.SITE_NAME}")
    lines.append("string LEFsymmetry X Y")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(cdl, params, mag, lef, generator):
    try:
        cell = load(cdl, params)
    except InputError as error:
        print(f"{generator}: {error}", file=sys.stderr)
        return 1

    Path(mag).parent.mkdir(parents=True, exist_ok=True)
    Path(lef).parent.mkdir(parents=True, exist_ok=True)
    Path(mag).write_text(write_mag(cell, generator))
    Path(lef).write_text(write_lef(routed(), cell, generator))
    counts = {kind: sum(s.layer == kind + "con" for s in shapes()) for kind in ("ntap", "ptap")}
    print(f"{cell.name}: well tap, {SITES} sites, {counts['ntap']} n-tap and {counts['ptap']} p-tap contacts")
    return 0
