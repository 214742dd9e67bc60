# ==============================================================================
# template.py  Row template shared by generator and tiler
# ==============================================================================
"""All lengths are integers in Magic's internal unit of 5 nm (magscale 1 2)."""


UNIT_NM = 5


def um(value):
    """Convert microns to internal units, refusing values off the 5 nm grid."""
    units = round(value * 1000 / UNIT_NM)
    if abs(units * UNIT_NM - value * 1000) > 1e-6:
        raise ValueError(f"{value} um is off the {UNIT_NM} nm grid")
    return units


def to_um(units):
    return units * UNIT_NM / 1000


# ------------------------------------------------------------------------------
# Site and rows
# ------------------------------------------------------------------------------

SITE_NAME       = "unithd"
SITE_WIDTH      = um(0.46)
CELL_HEIGHT     = um(2.72)
BIT_PITCH       = CELL_HEIGHT
ODD_ROW_FLIP    = "MX"

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

RAIL_MET1_WIDTH = um(0.48)
RAIL_LI_WIDTH   = um(0.17)
RAIL_MCON_PITCH = um(0.46)
RAIL_MCON_FIRST = um(0.145)

# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

NWELL_BOTTOM    = um(1.305)
NWELL_TOP       = um(2.91)
NWELL_OVERHANG  = um(0.19)
NSDM_BOTTOM     = um(-0.19)
NSDM_TOP        = um(1.015)
PSDM_BOTTOM     = um(1.355)
PSDM_TOP        = um(2.91)
HVTP_BOTTOM     = um(1.25)
HVTP_TOP        = um(2.91)
HVTP_GATE_SPACE = um(0.18)
HVTP_MIN_WIDTH  = um(0.38)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

DEVICE_MODELS   = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PASS_LENGTH     = um(0.15)
MIN_WIDTH       = um(0.42)
NMOS_MAX_WIDTH  = um(0.73)
PMOS_MAX_WIDTH  = um(0.86)
NDIFF_BOTTOM    = um(0.235)
PDIFF_TOP       = um(2.35)

# ------------------------------------------------------------------------------
# Routing tracks
# ------------------------------------------------------------------------------

COLUMN_PITCH    = um(0.23)
MET1_TRACKS     = tuple(um(y) for y in (0.51, 0.85, 1.19, 1.53, 1.87, 2.21))
MET1_PITCH      = um(0.34)
MET3_PITCH      = um(0.68)
MET3_PER_BIT    = 4
MET2_OFFSET     = um(0.23)
MET2_PITCH      = um(0.46)

# ------------------------------------------------------------------------------
# Carry column
# ------------------------------------------------------------------------------

# met2 track of each carry pin, counted from the cell's left edge
CARRY_TRACKS    = {"CI": 0, "CO": 0, "CI_N": 3, "CO_N": 3}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

TAP_CELL        = "dapper_tap_1"
TAP_SPACING_MAX = um(28.0)
TAP_REACH_MAX   = um(14.0)

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

BLOCK_MARGIN_X  = SITE_WIDTH

# ------------------------------------------------------------------------------
# Layout rules used by the generator
# ------------------------------------------------------------------------------

RULES = {
    "poly_width":          um(0.15),
    "poly_space":          um(0.21),
    "poly_endcap":         um(0.13),
    "poly_diff_space":     um(0.075),
    "diff_space":          um(0.27),
    "licon_size":          um(0.17),
    "licon_space":         um(0.17),
    "licon_diff_enclose":  um(0.06),
    "licon_gate_space":    um(0.07),
    "polycon_diff_space":  um(0.19),
    "polycon_pdiff_space": um(0.235),
    "polycon_poly_side":   um(0.05),
    "polycon_poly_end":    um(0.08),
    "li_width":            um(0.17),
    "li_space":            um(0.17),
    "li_licon_end":        um(0.08),
    "mcon_size":           um(0.17),
    "mcon_space":          um(0.19),
    "met1_width":          um(0.14),
    "met1_space":          um(0.14),
    "met1_mcon_end":       um(0.06),
    "met1_mcon_side":      um(0.03),
    "edge_diff_space":     um(0.135),
}


def met2_track_x(track):
    """Centre of a met2 track from the cell's left edge."""
    if isinstance(track, bool) or not isinstance(track, int) or track < 0:
        raise ValueError(f"met2 track {track!r} is not a whole number from 0")
    return MET2_OFFSET + track * MET2_PITCH


def check_cell_width(width):
    """A cell spans whole sites."""
    if width <= 0 or width % SITE_WIDTH:
        raise ValueError(f"cell width {to_um(width)} um is not a multiple of the "
                         f"{to_um(SITE_WIDTH)} um site")
    return width
