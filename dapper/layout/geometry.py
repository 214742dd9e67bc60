# ==============================================================================
# geometry.py  Rectangles, spacing tests and the fixed cell frame
# ==============================================================================

from dataclasses import dataclass

from dapper.layout import template
from dapper.layout.template import RULES, um


@dataclass(frozen=True)
class Rect:
    layer: str
    x1:    int
    y1:    int
    x2:    int
    y2:    int
    net:   str = ""

    def gap(self, other):
        dx = max(0, other.x1 - self.x2, self.x1 - other.x2)
        dy = max(0, other.y1 - self.y2, self.y1 - other.y2)
        return dx, dy

    def touches(self, other):
        return self.gap(other) == (0, 0)


# ------------------------------------------------------------------------------
# Spacing between shapes
# ------------------------------------------------------------------------------

# Each pair of layers with a spacing of its own; a pair on the same net must
# touch or keep the spacing too, except where the layers connect by design.
SPACING = {
    ("li", "li"):           RULES["li_space"],
    ("poly", "poly"):       RULES["poly_space"],
    ("poly", "ndiff"):      RULES["poly_diff_space"],
    ("poly", "pdiff"):      RULES["poly_diff_space"],
    ("polycon", "ndiff"):   RULES["polycon_diff_space"],
    ("polycon", "pdiff"):   RULES["polycon_pdiff_space"],
    ("poly", "diffcon"):    RULES["licon_gate_space"],
    ("polycon", "polycon"): RULES["licon_space"],
}
CONNECTED = {("li", "li"), ("poly", "poly")}


def _rule(a, b):
    return SPACING.get((a, b)) or SPACING.get((b, a))


def clash(a, b):
    """True where two shapes break a spacing rule (square metric)."""
    space = _rule(a.layer, b.layer)
    if space is None or a == b:
        return False
    dx, dy = a.gap(b)
    if dx >= space or dy >= space:
        return False
    if a.net and a.net == b.net and (a.layer, b.layer) in CONNECTED and dx == 0 and dy == 0:
        return False
    return True


def clashes(shapes, others):
    """True where any shape of the first list breaks a spacing rule against the second.

    Two shapes of one net count as one polygon where a chain of touching shapes of that net
    joins them, so a pad tied to its gate through a stub of poly is not a spacing fault.
    """
    for a in shapes:
        for b in others:
            if b.x1 - a.x2 >= 200 or a.x1 - b.x2 >= 200:
                continue
            if clash(a, b) and not (a.net and a.net == b.net and _joined(a, b, shapes, others)):
                return True
    return False


def _joined(a, b, shapes, others):
    if (a.layer, b.layer) not in CONNECTED:
        return False
    pool = [s for s in list(shapes) + list(others) if s.net == a.net and s.layer == a.layer]
    reached, frontier = {a}, [a]
    while frontier:
        current = frontier.pop()
        for other in pool:
            if other not in reached and current.touches(other):
                if other == b:
                    return True
                reached.add(other)
                frontier.append(other)
    return False


# ------------------------------------------------------------------------------
# Gaps between shapes
# ------------------------------------------------------------------------------

def facing(a, b):
    """The space between two shapes that face each other across a gap along one axis, or None.

    Shapes that touch, or that stand diagonal to each other, even with edges in line, face across no such space.
    """
    dx, dy = a.gap(b)
    if dx == 0 and dy > 0:
        x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
        y1, y2 = min(a.y2, b.y2), max(a.y1, b.y1)
    elif dy == 0 and dx > 0:
        x1, x2 = min(a.x2, b.x2), max(a.x1, b.x1)
        y1, y2 = max(a.y1, b.y1), min(a.y2, b.y2)
    else:
        return None
    if x1 >= x2 or y1 >= y2:
        return None
    return Rect(a.layer, x1, y1, x2, y2, a.net)


def covered(region, pieces):
    """True where the pieces together cover every point of the region, which must have an area."""
    if region.x1 >= region.x2 or region.y1 >= region.y2:
        return False
    inside = [piece for piece in pieces
              if piece.x1 < region.x2 and region.x1 < piece.x2 and piece.y1 < region.y2 and region.y1 < piece.y2]

    # cells between every edge that falls inside the region
    xs = sorted({region.x1, region.x2} | {x for piece in inside for x in (piece.x1, piece.x2)
                                          if region.x1 < x < region.x2})
    ys = sorted({region.y1, region.y2} | {y for piece in inside for y in (piece.y1, piece.y2)
                                          if region.y1 < y < region.y2})
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if not any(piece.x1 <= x1 and x2 <= piece.x2 and piece.y1 <= y1 and y2 <= piece.y2 for piece in inside):
                return False
    return True


# ------------------------------------------------------------------------------
# Columns and rows
# ------------------------------------------------------------------------------

def column_x(column):
    return column * template.COLUMN_PITCH


def gate_column(slot):
    return 3 + 2 * slot


RAIL_HALF   = template.RAIL_LI_WIDTH // 2
LICON       = RULES["licon_size"]
LICON_HALF  = LICON // 2 + LICON % 2
POLY_HALF   = RULES["poly_width"] // 2
LI_HALF     = RULES["li_width"] // 2 + RULES["li_width"] % 2
PAD_LI_HALF = LICON_HALF + RULES["polycon_poly_end"]
PAD_POLY_X  = LICON_HALF + RULES["polycon_poly_end"]
PAD_POLY_Y  = LICON_HALF + RULES["polycon_poly_side"]
DIFF_PAST   = LICON_HALF + RULES["licon_diff_enclose"]

# n cuts start where a stub of another net keeps li spacing from the VGND rail
N_CUT_FLOOR = RAIL_HALF + RULES["li_space"] + RULES["li_licon_end"]
P_CUT_ROOF  = template.CELL_HEIGHT - N_CUT_FLOOR


def cut_rows(kind, width):
    """Bottom edges of the diffusion contacts of one source or drain."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"no diffusion row for a device of kind {kind}")
    enclose = RULES["licon_diff_enclose"]
    pitch = LICON + RULES["licon_space"]
    if kind == "nfet":
        low, high = template.NDIFF_BOTTOM, template.NDIFF_BOTTOM + width
        start = max(N_CUT_FLOOR, low + enclose)
        rows = []
        while start + LICON <= high - enclose:
            rows.append(start)
            start += pitch
    else:
        low, high = template.PDIFF_TOP - width, template.PDIFF_TOP
        start = min(P_CUT_ROOF, high - enclose) - LICON
        rows = []
        while start >= low + enclose:
            rows.append(start)
            start -= pitch
        rows.sort()
    if not rows:
        raise ValueError(f"{kind} of width {template.to_um(width)} um holds no contact")
    return rows


def diff_span(kind, width):
    if kind == "nfet":
        return template.NDIFF_BOTTOM, template.NDIFF_BOTTOM + width
    return template.PDIFF_TOP - width, template.PDIFF_TOP


# contacts on even columns and gates on odd ones keep these rules by construction
FIRST_CONTACT = 2
BREAK_COLUMNS = 4
assert column_x(FIRST_CONTACT) - DIFF_PAST >= RULES["edge_diff_space"]
assert column_x(BREAK_COLUMNS) - 2 * DIFF_PAST >= RULES["diff_space"]
