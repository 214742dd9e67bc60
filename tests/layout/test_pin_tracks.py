# ==============================================================================
# test_pin_tracks.py  Pins placed on met2 carry tracks
# ==============================================================================

from pathlib import Path

import pytest

from dapper.layout import generate, order, template, tracks
from dapper.layout.frame import RoutingError
from dapper.layout.geometry import Rect, column_x
from dapper.layout.mag import rails
from dapper.layout.template import um
from dapper.netlist import InputError, load

CELLS = Path(__file__).resolve().parents[2] / "cells"
LEF = Path(__file__).resolve().parents[2] / "lef"
CARRY_CELLS = ["dapper_carry_pass_1", "dapper_carry_buf_1"]

CDL = """\
.SUBCKT two A Y B Z VGND VNB VPB VPWR
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""

TOML = """\
[cell]
name = "two"

[pins]
A = {{ direction = "input" }}
B = {{ direction = "input" }}
Y = {{ direction = "output", function = "!A" }}
Z = {{ direction = "output", function = "!B", {option} }}

[sizes]
XM1 = {{ w = 0.42, l = 0.15 }}
XM2 = {{ w = 0.42, l = 0.15 }}
"""


def write(tmp_path, option):
    cdl, params = tmp_path / "two.cdl", tmp_path / "two.toml"
    cdl.write_text(CDL)
    params.write_text(TOML.format(option=option))
    return cdl, params


def pin_square(x, y, net="Z"):
    """li1 as wide as an mcon, centred at (x, y)."""
    half = template.RULES["li_width"] // 2 + template.RULES["li_width"] % 2
    return Rect("li", x - half, y - half, x + half, y + half, net)


class Tracked:
    """A stand-in for a cell with one pin on a met2 track."""

    def __init__(self, track):
        self.name = "two"
        self.tracks = {"Z": track}


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_track_centres_follow_the_met2_pitch():
    assert template.met2_track_x(0) == um(0.23)
    assert template.met2_track_x(3) == um(0.23 + 3 * 0.46)


@pytest.mark.parametrize("track", [-1, 1.0, True, "0", None])
def test_track_that_is_no_whole_number_fails(track):
    with pytest.raises(ValueError, match="whole number"):
        template.met2_track_x(track)


def test_carry_column_puts_each_rail_on_one_track():
    tracks_of = template.CARRY_TRACKS

    assert tracks_of["CI"] == tracks_of["CO"]
    assert tracks_of["CI_N"] == tracks_of["CO_N"]
    assert tracks_of["CI"] != tracks_of["CI_N"]


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_explicit_track_is_read(tmp_path):
    cell = load(*write(tmp_path, "track = 3"))

    assert cell.tracks == {"Z": 3}


def test_carry_track_is_the_templates(tmp_path):
    cdl, params = write(tmp_path, 'track = "carry"')
    cdl.write_text(CDL.replace(" Z ", " CO ").replace("XM2 Z", "XM2 CO"))
    params.write_text(params.read_text().replace("Z = ", "CO = "))

    cell = load(cdl, params)

    assert cell.tracks == {"CO": template.CARRY_TRACKS["CO"]}


@pytest.mark.parametrize("option", ['track = "cary"', "track = 1.5", "track = -1", "track = true",
                                    'track = "3"', "track = [1]"])
def test_garbled_track_fails(tmp_path, option):
    cdl, params = write(tmp_path, option)

    with pytest.raises(InputError, match="pin Z track .* is neither") as caught:
        load(cdl, params)
    assert (caught.value.path, caught.value.line) == (str(params), 8)


def test_carry_track_on_a_pin_outside_the_column_fails(tmp_path):
    with pytest.raises(InputError, match="pin Z has no track in the carry column"):
        load(*write(tmp_path, 'track = "carry"'))


def test_track_and_side_together_fail(tmp_path):
    with pytest.raises(InputError, match="pin Z takes a track or a side, not both"):
        load(*write(tmp_path, 'track = 1, side = "left"'))


# ------------------------------------------------------------------------------
# Check of the drawn pin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, places", [(0, 1), (1, 0), (-1, 0)])
def test_pin_just_off_its_track_fails(shift, places):
    x, y = template.met2_track_x(2) + shift, template.MET1_TRACKS[1]
    shapes = [pin_square(x, y)]

    assert len(tracks.track_places(shapes, "Z", 2)) == places
    if places:
        tracks.check_tracks(Tracked(2), shapes)
    else:
        with pytest.raises(RoutingError, match="pin Z offers no access point under met2 track 2 at x = 1.15 um"):
            tracks.check_tracks(Tracked(2), shapes)


def test_pin_under_another_track_fails():
    shapes = [pin_square(template.met2_track_x(1), template.MET1_TRACKS[1])]

    with pytest.raises(RoutingError, match="met2 track 2"):
        tracks.check_tracks(Tracked(2), shapes)


def test_pin_of_another_net_on_the_track_fails():
    shapes = [pin_square(template.met2_track_x(2), template.MET1_TRACKS[1], "Y")]

    with pytest.raises(RoutingError):
        tracks.check_tracks(Tracked(2), shapes)


@pytest.mark.parametrize("gap, places", [(template.RULES["met1_space"], 1), (template.RULES["met1_space"] - 1, 0)])
def test_access_point_keeps_met1_spacing(gap, places):
    x, y = template.met2_track_x(2), template.MET1_TRACKS[2]
    reach = tracks.LAND_Y + gap
    strap = Rect("met1", x - 100, y + reach, x + 100, y + reach + template.RULES["met1_width"], "Y")

    assert len(tracks.track_places([pin_square(x, y), strap], "Z", 2)) == places


# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------

def test_order_draws_the_pins_device_beside_its_track(tmp_path):
    cell = load(*write(tmp_path, "track = 0"))

    placement = order.place(cell)

    assert next(placed.slot for placed in placement.rows["nfet"] if placed.device.name == "XM2") == 0


@pytest.mark.parametrize("track", [0, 1, 2])
def test_generated_pin_lies_under_its_track(tmp_path, track):
    cell = load(*write(tmp_path, f"track = {track}"))

    _, routed = generate.generate(cell)

    shapes = routed.shapes + rails(column_x(routed.frame.width_columns))
    assert tracks.track_places(shapes, "Z", track)


def test_track_past_the_cell_is_unroutable(tmp_path):
    cell = load(*write(tmp_path, "track = 40"))
    placement = order.place(cell)

    with pytest.raises(tracks.Unroutable, match="met2 track 40 lies outside"):
        tracks.route(cell, placement)


def lef_shapes(path):
    """Every li1 and met1 rectangle of a LEF macro, named by its pin, or left unnamed in the obstruction."""
    shapes, net, layer = [], "", None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            net = words[1]
        elif words[:1] == ["OBS"]:
            net = ""
        elif words[:1] == ["LAYER"]:
            layer = {"li1": "li", "met1": "met1"}.get(words[1])
        elif words[:1] == ["RECT"] and layer:
            x1, y1, x2, y2 = (um(float(value)) for value in words[1:5])
            shapes.append(Rect(layer, x1, y1, x2, y2, net))
    return shapes


def test_carry_pass_generates_with_its_carry_pins_on_the_column():
    name = "dapper_carry_pass_1"
    cell = load(CELLS / f"{name}.cdl", CELLS / f"{name}.toml")

    _, routed = generate.generate(cell)

    shapes = routed.shapes + rails(column_x(routed.frame.width_columns))
    for pin in ("CI", "CI_N", "CO", "CO_N"):
        assert tracks.track_places(shapes, pin, template.CARRY_TRACKS[pin]), pin


@pytest.mark.parametrize("name", CARRY_CELLS)
def test_committed_carry_cells_put_their_carry_pins_on_the_column(name):
    cell = load(CELLS / f"{name}.cdl", CELLS / f"{name}.toml")
    shapes = lef_shapes(LEF / f"{name}.lef")

    for pin in ("CI", "CI_N", "CO", "CO_N"):
        assert cell.tracks[pin] == template.CARRY_TRACKS[pin]
        assert tracks.track_places(shapes, pin, cell.tracks[pin]), pin


def test_lef_pin_one_step_off_the_column_fails():
    shapes = [Rect(shape.layer, shape.x1 + 1, shape.y1, shape.x2 + 1, shape.y2, shape.net)
              for shape in lef_shapes(LEF / "dapper_carry_buf_1.lef")]

    assert not tracks.track_places(shapes, "CO", template.CARRY_TRACKS["CO"])
