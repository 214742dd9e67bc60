# ==============================================================================
# mag.py  Magic layout and LEF abstract writers
# ==============================================================================

from dapper.layout import template
from dapper.layout.geometry import Rect, column_x
from dapper.layout.template import UNIT_NM, to_um

HEADER_TIMESTAMP = 1767225600
MCON_HALF        = template.RULES["mcon_size"] // 2 + template.RULES["mcon_size"] % 2
RAIL_MET1_HALF   = template.RAIL_MET1_WIDTH // 2
MAGIC_DIRECTIONS = {"inout": "bidirectional"}


# ------------------------------------------------------------------------------
# Disjoint rectangles
# ------------------------------------------------------------------------------

def disjoint(shapes, holes=()):
    """Cover the union of shapes less the holes with disjoint rectangles."""
    shapes = list(shapes)
    if not shapes:
        return []
    xs = sorted({v for r in list(shapes) + list(holes) for v in (r.x1, r.x2)})
    ys = sorted({v for r in list(shapes) + list(holes) for v in (r.y1, r.y2)})
    x_index = {x: i for i, x in enumerate(xs)}
    y_index = {y: i for i, y in enumerate(ys)}
    filled = [[False] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for value, group in ((True, shapes), (False, holes)):
        for r in group:
            for j in range(y_index[r.y1], y_index[r.y2]):
                for i in range(x_index[r.x1], x_index[r.x2]):
                    filled[j][i] = value

    # strips along each row, then stacked where identical
    strips = []
    for j, row in enumerate(filled):
        i = 0
        while i < len(row):
            if not row[i]:
                i += 1
                continue
            start = i
            while i < len(row) and row[i]:
                i += 1
            strips.append([xs[start], ys[j], xs[i], ys[j + 1]])
    merged = []
    open_strips = {}
    for x1, y1, x2, y2 in strips:
        key = (x1, x2)
        if key in open_strips and open_strips[key][3] == y1:
            open_strips[key][3] = y2
        else:
            if key in open_strips:
                merged.append(open_strips[key])
            open_strips[key] = [x1, y1, x2, y2]
    merged.extend(open_strips.values())
    return sorted(tuple(r) for r in merged)


# ------------------------------------------------------------------------------
# Layout body
# ------------------------------------------------------------------------------

def rails(width):
    shapes = []
    for net, y in (("VGND", 0), ("VPWR", template.CELL_HEIGHT)):
        shapes.append(Rect("met1", 0, y - RAIL_MET1_HALF, width, y + RAIL_MET1_HALF, net))
        x = template.RAIL_MCON_FIRST
        while x < width:
            shapes.append(Rect("mcon", x, y - MCON_HALF, x + 2 * MCON_HALF, y + MCON_HALF, net))
            x += template.RAIL_MCON_PITCH
    return shapes


def layers(routed):
    """Magic layer name to disjoint rectangles."""
    width = column_x(routed.frame.width_columns)
    shapes = routed.shapes + rails(width)
    by = {}
    for shape in shapes:
        by.setdefault(shape.layer, []).append(shape)
    middle = template.NWELL_BOTTOM

    diff = by.get("ndiff", []) + by.get("pdiff", [])
    poly = by.get("poly", [])
    gates = _gates(routed.shapes)
    diffcon = by.get("diffcon", [])
    polycon = by.get("polycon", [])
    mcon = by.get("mcon", [])

    def lower(group):
        return [r for r in group if r.y2 <= middle]

    def upper(group):
        return [r for r in group if r.y1 >= middle]

    out = {
        "nwell":    [(-template.NWELL_OVERHANG, template.NWELL_BOTTOM,
                      width + template.NWELL_OVERHANG, template.NWELL_TOP)],
        "pwell":    [(template.SITE_WIDTH // 2 - MCON_HALF, -MCON_HALF,
                      template.SITE_WIDTH // 2 + MCON_HALF, MCON_HALF)],
        "ndiff":    disjoint(lower(diff), gates + diffcon),
        "pdiff":    disjoint(upper(diff), gates + diffcon),
        "nmos":     disjoint(lower(gates)),
        "pmos":     disjoint(upper(gates)),
        "ndiffc":   disjoint(lower(diffcon)),
        "pdiffc":   disjoint(upper(diffcon)),
        "poly":     disjoint(poly, gates + polycon),
        "polycont": disjoint(polycon),
        "locali":   disjoint(by.get("li", []), diffcon + polycon + mcon),
        "viali":    disjoint(mcon),
        "metal1":   disjoint(by.get("met1", []), mcon),
    }
    return out


def hvtp(routed):
    """The kit's band of hvtp along the VPWR edge, with a hole over the plain pfet gates.

    The kit's rows carry hvtp along the VPWR edge, so a cell without it would meet a kit cell
    of the next row at a corner. The band runs to the nwell's top so that the strip over the
    hole stays wide enough in a row of its own.
    """
    width = column_x(routed.frame.width_columns)
    low, high = template.HVTP_BOTTOM, template.HVTP_TOP
    gates = [g for g in _gates(routed.shapes) if g.y1 >= template.NWELL_BOTTOM]
    if not gates:
        return [(0, low, width, high)]
    space = template.HVTP_GATE_SPACE
    left = min(g.x1 for g in gates) - space
    right = max(g.x2 for g in gates) + space
    bottom = min(g.y1 for g in gates) - space
    top = max(g.y2 for g in gates) + space
    if bottom - low < template.HVTP_MIN_WIDTH:
        bottom = low
    pieces = [(0, top, width, high), (0, low, left, top), (right, low, width, top)]
    if bottom > low:
        pieces.append((left, low, right, bottom))
    return pieces


def _gates(shapes):
    """Poly over diffusion, each piece on its poly's net."""
    diff = [s for s in shapes if s.layer in ("ndiff", "pdiff")]
    poly = [s for s in shapes if s.layer == "poly"]
    gates = []
    for d in diff:
        for p in poly:
            x1, x2 = max(d.x1, p.x1), min(d.x2, p.x2)
            y1, y2 = max(d.y1, p.y1), min(d.y2, p.y2)
            if x1 < x2 and y1 < y2:
                gates.append(Rect("gate", x1, y1, x2, y2, p.net))
    return gates


def _label_rect(routed, net):
    for shape in routed.shapes:
        if shape.layer == "li" and shape.net == net:
            return shape
    raise ValueError(f"pin {net} has no li1 shape")


def write_mag(routed, cell, generator):
    width = template.check_cell_width(column_x(routed.frame.width_columns))
    height = template.CELL_HEIGHT
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {HEADER_TIMESTAMP}"]
    for layer, rects in layers(routed).items():
        if not rects:
            continue
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {x1} {y1} {x2} {y2}" for x1, y1, x2, y2 in rects)

    # ports in schematic order
    lines.append("<< labels >>")
    for index, port in enumerate(cell.ports, 1):
        if port in ("VPWR", "VGND"):
            y = 0 if port == "VGND" else height
            box = (0, y - template.RAIL_MET1_WIDTH // 2, width, y + template.RAIL_MET1_WIDTH // 2)
            layer, kind = "metal1", ("ground" if port == "VGND" else "power")
            attributes = f"{kind} bidirectional abutment"
        elif port == "VPB":
            x = template.SITE_WIDTH // 2
            box = (x - MCON_HALF, height - MCON_HALF, x + MCON_HALF, height + MCON_HALF)
            layer, attributes = "nwell", "power bidirectional"
        elif port == "VNB":
            x = template.SITE_WIDTH // 2
            box = (x - MCON_HALF, -MCON_HALF, x + MCON_HALF, MCON_HALF)
            layer, attributes = "pwell", "ground bidirectional"
        else:
            shape = _label_rect(routed, port)
            box = (shape.x1, shape.y1, shape.x2, shape.y2)
            layer = "locali"
            attributes = f"signal {MAGIC_DIRECTIONS.get(cell.directions[port], cell.directions[port])}"
        lines.append(f"flabel {layer} s {box[0]} {box[1]} {box[2]} {box[3]} 0 FreeSans 200 0 0 0 {port}")
        lines.append(f"port {index} nsew {attributes}")

    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {width} {height}")
    lines.append(f"string MASKHINTS_NSDM 0 {template.NSDM_BOTTOM} {width} {template.NSDM_TOP}")
    lines.append(f"string MASKHINTS_PSDM 0 {template.PSDM_BOTTOM} {width} {template.PSDM_TOP}")
    lines.append("string MASKHINTS_HVTP " + " ".join(str(v) for r in hvtp(routed) for v in r))
    lines.append(f"string GENERATOR {generator}")
    lines.append("string LEFclass CORE")
    lines.append(f"string LEFsite {template.SITE_NAME}")
    lines.append("string LEFsymmetry X Y")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Antenna areas
# ------------------------------------------------------------------------------

def area(pieces):
    return sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in pieces)


def _abut(first, second):
    """True where two disjoint rectangles share an edge of some length."""
    if first[2] == second[0] or second[2] == first[0]:
        return min(first[3], second[3]) > max(first[1], second[1])
    if first[3] == second[1] or second[3] == first[1]:
        return min(first[2], second[2]) > max(first[0], second[0])
    return False


def regions(pieces):
    """Group disjoint rectangles into the regions that shared edges join."""
    left = list(pieces)
    found = []
    while left:
        region = [left.pop()]
        frontier = list(region)
        while frontier:
            current = frontier.pop()
            joined = [piece for piece in left if _abut(current, piece)]
            left = [piece for piece in left if piece not in joined]
            region += joined
            frontier += joined
        found.append(sorted(region))
    return sorted(found)


def antenna_areas(shapes):
    """Each net's gate area and its source and drain area, in square internal units.

    A source or drain is the diffusion between gates, and takes the net of the contacts on it.
    One without contacts is an inner node between series devices and belongs to no pin.
    """
    gates = _gates(shapes)
    gate_area = {}
    for net in sorted({g.net for g in gates}):
        gate_area[net] = area(disjoint([g for g in gates if g.net == net]))

    diff = [s for s in shapes if s.layer in ("ndiff", "pdiff")]
    contacts = [s for s in shapes if s.layer == "diffcon"]
    diff_area = {}
    for region in regions(disjoint(diff, gates)):
        nets = {c.net for c in contacts for x1, y1, x2, y2 in region
                if min(c.x2, x2) > max(c.x1, x1) and min(c.y2, y2) > max(c.y1, y1)}
        if len(nets) > 1:
            raise ValueError(f"one diffusion joins nets {', '.join(sorted(nets))}")
        for net in nets:
            diff_area[net] = diff_area.get(net, 0) + area(region)
    return gate_area, diff_area


def square_um(units):
    return units * UNIT_NM * UNIT_NM / 1e6


# ------------------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------------------

def _rect_line(x1, y1, x2, y2):
    return f"        RECT {to_um(x1):.3f} {to_um(y1):.3f} {to_um(x2):.3f} {to_um(y2):.3f} ;"


def write_lef(routed, cell, generator):
    width = template.check_cell_width(column_x(routed.frame.width_columns))
    height = template.CELL_HEIGHT
    shapes = routed.shapes + rails(width)
    gate_area, diff_area = antenna_areas(routed.shapes)
    lines = [
        f"# {cell.name}.lef  written by {generator}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {to_um(width):.3f} BY {to_um(height):.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]
    for port in sorted(cell.ports):
        lines.append(f"  PIN {port}")
        if port in ("VPWR", "VGND"):
            use = "POWER" if port == "VPWR" else "GROUND"
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;",
                      "    PORT", "      LAYER met1 ;"]
            lines += [_rect_line(s.x1, s.y1, s.x2, s.y2) for s in shapes
                      if s.layer == "met1" and s.net == port]
        elif port in ("VPB", "VNB"):
            use = "POWER" if port == "VPB" else "GROUND"
            lines += ["    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
            if port == "VPB":
                lines += ["      LAYER nwell ;",
                          _rect_line(-template.NWELL_OVERHANG, template.NWELL_BOTTOM,
                                     width + template.NWELL_OVERHANG, template.NWELL_TOP)]
            else:
                x = template.SITE_WIDTH // 2
                lines += ["      LAYER pwell ;", _rect_line(x - MCON_HALF, -MCON_HALF,
                                                             x + MCON_HALF, MCON_HALF)]
        else:
            direction = cell.directions[port].upper()
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            if port in gate_area:
                lines.append(f"    ANTENNAGATEAREA {square_um(gate_area[port]):.6f} ;")
            if port in diff_area:
                lines.append(f"    ANTENNADIFFAREA {square_um(diff_area[port]):.6f} ;")
            lines += ["    PORT", "      LAYER li1 ;"]
            pieces = [s for s in shapes if s.layer == "li" and s.net == port]
            lines += [_rect_line(*r) for r in disjoint(pieces)]
        lines += ["    END", f"  END {port}"]

    # li1 of supplies and inner nets, contacts and met1 jumpers
    signals = {port for port in cell.ports if port not in ("VPWR", "VGND", "VPB", "VNB")}
    lines += ["  OBS", "      LAYER li1 ;"]
    hidden = [s for s in shapes if s.layer == "li" and s.net not in signals]
    lines += [_rect_line(*r) for r in disjoint(hidden)]
    lines += ["      LAYER mcon ;"]
    lines += [_rect_line(s.x1, s.y1, s.x2, s.y2) for s in shapes if s.layer == "mcon"]
    jumpers = [s for s in shapes if s.layer == "met1" and s.net not in ("VPWR", "VGND")]
    if jumpers:
        lines += ["      LAYER met1 ;"] + [_rect_line(*r) for r in disjoint(jumpers)]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
