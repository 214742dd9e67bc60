# ==============================================================================
# test_netlist.py  CDL and parameter readers
# ==============================================================================

from pathlib import Path

import pytest

from dapper.layout import template
from dapper.layout.template import to_um
from dapper.netlist import InputError, load, read_cdl

CDL = """\
.SUBCKT one A X VGND VNB VPB VPWR
XM1 X A {source} {body} sky130_fd_pr__{kind}_01v8 w={width} l={length}
.ENDS
"""

TOML = """\
[cell]
name = "one"

[pins]
A = {{ direction = "input" }}
X = {{ direction = "output", function = "!A" }}

[sizes]
XM1 = {{ w = {width}, l = {length} }}
"""


def write(tmp_path, kind="nfet", width=0.42, length=0.15, cdl=None, toml=None):
    """One device in a cell, with CDL or toml text replaced where given."""
    source, body = ("VGND", "VNB") if kind == "nfet" else ("VPWR", "VPB")
    sizes = dict(kind=kind, width=width, length=length, source=source, body=body)
    cdl_path = tmp_path / "one.cdl"
    toml_path = tmp_path / "one.toml"
    cdl_path.write_text(cdl if cdl is not None else CDL.format(**sizes))
    toml_path.write_text(toml if toml is not None else TOML.format(**sizes))
    return cdl_path, toml_path


def refused(cdl_path, toml_path):
    with pytest.raises(InputError) as caught:
        load(cdl_path, toml_path)
    error = caught.value
    assert str(error).startswith(f"{error.path}:{error.line}: ")
    return error


# ------------------------------------------------------------------------------
# Size limits
# ------------------------------------------------------------------------------

def test_minimum_width_passes(tmp_path):
    cell = load(*write(tmp_path, width=0.42))

    assert cell.devices[0].width == template.MIN_WIDTH


def test_just_under_minimum_width_fails(tmp_path):
    cdl_path, toml_path = write(tmp_path, width=0.415)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert "minimum" in error.message


@pytest.mark.parametrize("kind, limit", [("nfet", template.NMOS_MAX_WIDTH),
                                         ("pfet", template.PMOS_MAX_WIDTH)])
def test_widest_device_passes(tmp_path, kind, limit):
    cell = load(*write(tmp_path, kind=kind, width=to_um(limit)))

    assert cell.devices[0].width == limit


@pytest.mark.parametrize("kind, limit", [("nfet", template.NMOS_MAX_WIDTH),
                                         ("pfet", template.PMOS_MAX_WIDTH)])
def test_one_step_past_widest_fails(tmp_path, kind, limit):
    cdl_path, toml_path = write(tmp_path, kind=kind, width=to_um(limit + 1))

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert "one row holds" in error.message


@pytest.mark.parametrize("length", [0.145, 0.155, 0.18])
def test_other_length_fails(tmp_path, length):
    cdl_path, toml_path = write(tmp_path, length=length)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert "l=0.15 um" in error.message


# ------------------------------------------------------------------------------
# Missing and garbled CDL
# ------------------------------------------------------------------------------

def test_missing_cdl(tmp_path):
    path = tmp_path / "absent.cdl"

    with pytest.raises(InputError) as caught:
        read_cdl(path)

    assert (caught.value.path, caught.value.line) == (str(path), 0)
    assert str(caught.value) == f"{path}:0: file not found"


def test_garbage_line(tmp_path):
    text = CDL.format(kind="nfet", width=0.42, length=0.15, source="VGND", body="VNB")
    lines = text.splitlines()
    lines.insert(2, "this is not spice")
    cdl_path, toml_path = write(tmp_path, cdl="\n".join(lines) + "\n")

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 3)
    assert "cannot read line" in error.message


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_lvt", "nokit_fd_pr__nfet_01v8"])
def test_unknown_model(tmp_path, model):
    text = CDL.format(kind="nfet", width=0.42, length=0.15, source="VGND", body="VNB")
    cdl_path, toml_path = write(tmp_path, cdl=text.replace("sky130_fd_pr__nfet_01v8", model))

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert f"unknown device model '{model}'" in error.message


@pytest.mark.parametrize("sizes", ["l=0.15", "m=1 l=0.15", "l=0.15 l=0.15"])
def test_width_missing(tmp_path, sizes):
    text = CDL.format(kind="nfet", width=0.42, length=0.15, source="VGND", body="VNB")
    cdl_path, toml_path = write(tmp_path, cdl=text.replace("w=0.42 l=0.15", sizes))

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert "w=" in error.message


def test_no_ends(tmp_path):
    text = CDL.format(kind="nfet", width=0.42, length=0.15, source="VGND", body="VNB")
    cdl_path, toml_path = write(tmp_path, cdl=text.replace(".ENDS\n", ""))

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(cdl_path), 2)
    assert "no .ENDS" in error.message


# ------------------------------------------------------------------------------
# Missing and garbled parameters
# ------------------------------------------------------------------------------

def test_missing_toml(tmp_path):
    cdl_path, _ = write(tmp_path)
    path = tmp_path / "absent.toml"

    error = refused(cdl_path, path)

    assert (error.path, error.line) == (str(path), 0)


def test_toml_does_not_parse(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace('"one"', '"one')
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 2)
    assert "cannot parse" in error.message


def test_toml_cut_short(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace("l = 0.15 }\n", "l =")
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 9)


def test_sizes_disagree_with_cdl(tmp_path):
    text = TOML.format(width=0.5, length=0.15)
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 9)
    assert f"{cdl_path}:2" in error.message


def test_pin_without_direction(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace('direction = "output"', 'side = "left"')
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 6)
    assert "pin X needs direction" in error.message


def test_inout_pin_needs_no_function(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace('direction = "output", function = "!A"',
                                                        'direction = "inout"')
    cdl_path, toml_path = write(tmp_path, toml=text)

    cell = load(cdl_path, toml_path)

    assert cell.directions == {"A": "input", "X": "inout"}
    assert "X" not in cell.functions


@pytest.mark.parametrize("direction", ["in_out", "bidirectional", "INOUT"])
def test_unknown_direction_fails(tmp_path, direction):
    text = TOML.format(width=0.42, length=0.15).replace('direction = "output"', f'direction = "{direction}"')
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert "pin X needs direction input, output or inout" in error.message


def test_pin_table_without_direction(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace(
        'X = { direction = "output", function = "!A" }\n', '\n[pins.X]\nside = "left"\n')
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert "pin X needs direction" in error.message
    assert error.line > 0


def test_unknown_pin(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace(
        'X = { direction = "output", function = "!A" }\n',
        'X = { direction = "output", function = "!A" }\nQ = { direction = "input" }\n')
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 7)
    assert "pin Q is not a signal port" in error.message


def test_misspelt_table(tmp_path):
    text = TOML.format(width=0.42, length=0.15).replace("[sizes]", "[size]")
    cdl_path, toml_path = write(tmp_path, toml=text)

    error = refused(cdl_path, toml_path)

    assert (error.path, error.line) == (str(toml_path), 8)


# ------------------------------------------------------------------------------
# Converter rails from the cell's own supply
# ------------------------------------------------------------------------------

CELLS = Path(__file__).resolve().parents[2] / "cells"

# The converter's input once passed to the true rail through a transmission gate, so a bench driver charged the rails.
TRANSMISSION_GATE = """\
.SUBCKT dapper_to_dual_1 A X X_N VGND VNB VPB VPWR
XP1 X_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 X_N A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X   X_N A    VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 X   VPWR A   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


def rails_off_the_supply(cell):
    """Channel terminals of the outputs' devices that lie on neither VPWR nor VGND, and inputs on a channel."""
    found = []
    for device in cell.devices:
        ends = {device.drain, device.source}
        for end in ends & {"X", "X_N"}:
            other = (ends - {end}) or {end}
            found += [f"{device.name} joins {end} to {net}" for net in other if net not in ("VPWR", "VGND")]
        found += [f"{device.name} passes A" for net in ends if net == "A"]
    return found


def test_converter_drives_both_rails_from_its_supply():
    cell = read_cdl(CELLS / "dapper_to_dual_1.cdl")

    assert rails_off_the_supply(cell) == []
    assert {device.gate for device in cell.devices} == {"A", "X_N"}


def test_transmission_gate_converter_is_told_apart(tmp_path):
    path = tmp_path / "dapper_to_dual_1.cdl"
    path.write_text(TRANSMISSION_GATE)

    assert rails_off_the_supply(read_cdl(path)) == ["XP2 joins X to A", "XP2 passes A", "XN2 joins X to A",
                                                    "XN2 passes A"]
