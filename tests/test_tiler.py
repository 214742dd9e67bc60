# ==============================================================================
# test_tiler.py  Tap columns, placement, track report and inputs of the tiler
# ==============================================================================

import re
from pathlib import Path

import pytest

from dapper import template, tiler
from dapper.template import to_um, um
from dapper.tiler import Column, Instance, TilingError

ROOT  = Path(__file__).resolve().parent.parent
CELLS = [ROOT / f"lef/{name}.lef" for name in ("dapper_maj3_1", "dapper_xor2_1", "dapper_restore_1",
                                               "dapper_carry_pass_1")]
TAP   = template.TAP_CELL

MACRO = """\
MACRO {name}
  CLASS CORE ;
  SIZE {width} BY {height} ;
  SITE unithd ;
  PIN A
  END A
  PIN X
  END X
END {name}
"""


def lef(tmp_path, *macros, name="cells.lef"):
    """A LEF file of (name, width, height) macros, each with pins A and X."""
    path = tmp_path / name
    path.write_text("".join(MACRO.format(name=macro, width=width, height=height)
                            for macro, width, height in macros))
    return path


def cells(tmp_path, widths, height=2.72):
    """Masters for a tap and one column cell a width, and the columns that use them."""
    path = lef(tmp_path, (TAP, 0.46, 2.72),
               *((f"cell{index}", width, height) for index, width in enumerate(widths)))
    columns = tuple(Column(f"c{index}", f"cell{index}", (("A", "in"), ("X", "out")))
                    for index in range(len(widths)))
    return tiler.read_lef([path]), columns


def refused(call, *args, match, **kwargs):
    with pytest.raises(TilingError, match=match):
        call(*args, **kwargs)


def taps(slots):
    return [slot.name for slot in slots if slot.tap]


@pytest.fixture
def real(tmp_path):
    masters = tiler.read_lef(CELLS + [lef(tmp_path, (TAP, 0.46, 2.72), name="tap.lef")])
    return tiler.tile(4, masters, TAP)


# ------------------------------------------------------------------------------
# Tap columns
# ------------------------------------------------------------------------------

def test_row_just_under_the_tap_spacing_keeps_two_taps(tmp_path):
    masters, columns = cells(tmp_path, [13.8, 13.8])

    slots = tiler.with_taps(columns, masters, TAP)

    assert to_um(slots[1].width + slots[2].width) == 27.6
    assert taps(slots) == ["tap0", "tap1"]
    assert [slot.name for slot in slots] == ["tap0", "c0", "c1", "tap1"]


def test_row_just_past_the_tap_spacing_gets_another_tap(tmp_path):
    masters, columns = cells(tmp_path, [13.8, 14.26])

    slots = tiler.with_taps(columns, masters, TAP)

    assert to_um(slots[1].width + slots[3].width) == 28.06
    assert [slot.name for slot in slots] == ["tap0", "c0", "tap1", "c1", "tap2"]
    assert slots[2].x == slots[1].x + slots[1].width


def test_column_at_the_tap_spacing_fits_alone(tmp_path):
    masters, columns = cells(tmp_path, [27.6])

    assert taps(tiler.with_taps(columns, masters, TAP)) == ["tap0", "tap1"]


def test_column_past_the_tap_spacing_is_refused(tmp_path):
    masters, columns = cells(tmp_path, [28.06])

    refused(tiler.with_taps, columns, masters, TAP, match="c0 .* is 28.06 um wide, past the 28.0 um")


def test_slots_abut(tmp_path):
    masters, columns = cells(tmp_path, [4.6, 13.8, 13.8, 2.76])

    slots = tiler.with_taps(columns, masters, TAP)

    assert all(right.x == left.x + left.width for left, right in zip(slots, slots[1:]))
    assert taps(slots) == ["tap0", "tap1", "tap2"]


# ------------------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------------------

def test_bit_rows_are_tap_majority_xor_restore_carry_keep_tap(real):
    assert [slot.name for slot in real.slots] == ["tap0", "majority", "xor", "restore", "carry", "keep", "tap1"]
    assert [instance.name for instance in real.instances[:7]] == ["bit0_tap0", "bit0_majority", "bit0_xor",
                                                                  "bit0_restore", "bit0_carry", "bit0_keep",
                                                                  "bit0_tap1"]
    assert len(real.instances) == 28


def test_carry_chains_from_bit_to_bit(real):
    carries = {instance.bit: dict(instance.pins) for instance in real.instances if instance.name.endswith("_carry")}

    assert (carries[0]["CI"], carries[0]["CI_N"]) == ("ci", "ci_n")
    assert (carries[2]["CI"], carries[2]["CI_N"]) == ("carry[1]", "carry_n[1]")


def test_majority_reads_the_carry_of_the_bit_below(real):
    gates = {instance.bit: dict(instance.pins) for instance in real.instances
             if instance.name.endswith("_majority")}

    assert (gates[0]["C"], gates[0]["C_N"]) == ("ci", "ci_n")
    assert (gates[3]["C"], gates[3]["C_N"]) == ("carry[2]", "carry_n[2]")
    assert (gates[1]["A"], gates[1]["B_N"], gates[1]["X"]) == ("a[1]", "b_n[1]", "generate[1]")


def test_odd_bits_flip_and_rows_abut(real):
    for instance in real.instances:
        assert instance.orient == ("MX" if instance.bit % 2 else "R0")
        assert instance.y == instance.bit * um(2.72)


def test_xor_outputs_feed_the_restore_cell(real):
    pins = {instance.name: dict(instance.pins) for instance in real.instances}

    for bit in range(4):
        assert pins[f"bit{bit}_xor"]["X"] == pins[f"bit{bit}_restore"]["A"] == f"p_pass[{bit}]"
        assert pins[f"bit{bit}_xor"]["X_N"] == pins[f"bit{bit}_restore"]["A_N"] == f"p_pass_n[{bit}]"
        assert pins[f"bit{bit}_restore"]["X"] == f"p[{bit}]"
        assert pins[f"bit{bit}_xor"]["B_N"] == f"b_n[{bit}]"


def test_verilog_declares_every_net(real):
    text = tiler.verilog(real)

    assert "module dapper_block (a, a_n, b, b_n, ci, ci_n, p, p_n, carry, carry_n);" in text
    assert "  input  ci;" in text
    assert "  input  [3:0] b_n;" in text
    assert "  output [3:0] p_n;" in text
    assert "  wire   [3:0] p_pass_n;" in text
    assert "  wire   [3:0] generate_n;" in text
    assert ("  dapper_restore_1 bit3_restore (.A(p_pass[3]), .A_N(p_pass_n[3]), .X(p[3]), .X_N(p_n[3]));"
            in text)
    assert f"  {TAP} bit2_tap1 ();" in text


def test_placement_is_on_the_site_grid(real):
    text = tiler.placement(real)
    places = re.findall(r"\{(bit\S+)\s+(\S+)\s+(\S+)\s+(\S+)\}", text)

    assert len(places) == 28
    assert all(um(float(x)) % template.SITE_WIDTH == 0 for _, x, _, _ in places)
    assert ("bit1_xor", "13.800", "2.720", "MX") in places
    assert "set die_area    {0.000 0.000 28.520 10.880}" in text
    assert "set tap_columns {0.000 27.140}" in text
    assert "set bottom_pins {ci ci_n}" in text


def test_off_site_x_is_refused(real):
    x = template.SITE_WIDTH + um(0.005)
    real.instances[2] = Instance("bit0_xor", "dapper_xor2_1", 0, 2, x, 0, "R0", ())

    refused(tiler.placement, real, match="bit0_xor at x = 0.925 um is off the 0.46 um site")


@pytest.mark.parametrize("x", [0, template.SITE_WIDTH, 7 * template.SITE_WIDTH])
def test_site_x_passes(x):
    assert tiler.check_site("one", x) == x


@pytest.mark.parametrize("x", [um(0.005), template.SITE_WIDTH - um(0.005), template.SITE_WIDTH + um(0.005)])
def test_off_site_x_fails(x):
    refused(tiler.check_site, "one", x, match="off the 0.46 um site")


# ------------------------------------------------------------------------------
# Track report
# ------------------------------------------------------------------------------

def test_real_block_track_report(real):
    edges, most = tiler.track_report(real)

    # Worked from the bit row: the four operand rails reach the majority gate and the xor, a and a_n go on to
    # the carry's G, and the carry of the bit below reaches the majority gate and the carry stage, so the
    # three edges from the majority gate to the carry stage carry six. The pass pair joins xor and restore,
    # p and p_n run from the restore to the right edge, the carry pass pair joins carry and keep, and the
    # restored carry leaves on the right, so every other edge carries four.
    assert [count for *_, count in edges] == [4, 4, 6, 6, 6, 4, 4, 4]
    assert most == 2
    assert edges[2][1:3] == ("majority", "xor")
    worst = next(line for line in tiler.track_text(real).splitlines() if line.startswith("worst"))
    assert worst.split() == ["worst", "13.340", "6", "of", "6"]


@pytest.mark.parametrize("counts, expected", [([5, 2, 3], 0), ([3, 2, 5], 2), ([2, 5, 3], 1)])
def test_worst_edge_is_the_largest(counts, expected):
    assert tiler.worst(counts) == expected


def test_worst_edge_tie_goes_left():
    assert tiler.worst([1, 4, 2, 4]) == 1


def test_crossings_take_the_busier_row_first_or_last():
    busy = {"n1": {-1, 1}, "n2": {-1, 1}, "n3": {0, 2}}
    quiet = {"n1": {-1, 0}}

    assert tiler.crossings(2, [busy, quiet]) == tiler.crossings(2, [quiet, busy]) == [2, 3, 1]


def test_crossings_count_only_the_span_of_a_net():
    assert tiler.crossings(3, [{"n": {0, 2}}]) == [0, 1, 1, 0]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_lef_fails(tmp_path):
    refused(tiler.read_lef, [tmp_path / "absent.lef"], match="absent.lef: file not found")


def test_garbled_size_fails(tmp_path):
    path = lef(tmp_path, (TAP, "0.4x6", 2.72))

    refused(tiler.read_lef, [path], match=r"cells.lef:3: cannot read length '0.4x6'")


def test_size_off_the_grid_fails(tmp_path):
    path = lef(tmp_path, (TAP, 0.4601, 2.72))

    refused(tiler.read_lef, [path], match=r"cells.lef:3: 0.4601 um is off the 5 nm grid")


def test_size_without_by_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72).replace(" BY ", " "))

    refused(tiler.read_lef, [path], match=r"cells.lef:3: cannot read 'SIZE 0.46 2.72 ;'")


def test_macro_without_end_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72).replace(f"END {TAP}\n", ""))

    refused(tiler.read_lef, [path], match=f"cells.lef:1: MACRO {TAP} has no END")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72).replace("  SIZE 0.46 BY 2.72 ;\n", ""))

    refused(tiler.read_lef, [path], match=f"cells.lef:1: MACRO {TAP} has no SIZE")


def test_unknown_tap_fails(tmp_path):
    masters, columns = cells(tmp_path, [4.6])

    refused(tiler.with_taps, columns, masters, "nokit_tap_1", match="no LEF given holds MACRO nokit_tap_1")


def test_off_site_cell_width_fails(tmp_path):
    masters, columns = cells(tmp_path, [4.605])

    refused(tiler.with_taps, columns, masters, TAP, match="cell0: cell width 4.605 um is not a multiple")


@pytest.mark.parametrize("height", [2.715, 2.725])
def test_cell_off_the_row_height_fails(tmp_path, height):
    masters, columns = cells(tmp_path, [4.6], height=height)

    refused(tiler.with_taps, columns, masters, TAP, match=f"cell0 is {height} um high, not the 2.72 um row")


def test_column_pin_missing_from_the_cell_fails(tmp_path):
    masters, _ = cells(tmp_path, [4.6])
    columns = (Column("c0", "cell0", (("A", "in"), ("Y", "out"))),)

    refused(tiler.tile, 1, masters, TAP, columns, match="column c0: cell0 has no pin Y")


@pytest.mark.parametrize("bits", [0, -1])
def test_no_bits_fails(tmp_path, bits):
    masters, columns = cells(tmp_path, [4.6])

    refused(tiler.tile, bits, masters, TAP, columns, match="at least one bit")


def test_main_reports_an_input_error(tmp_path, capsys):
    status = tiler.main(["--bits", "4", "--lef", str(tmp_path / "absent.lef"),
                         "--verilog", str(tmp_path / "b.v"), "--placement", str(tmp_path / "p.tcl"),
                         "--tracks", str(tmp_path / "t.txt")])

    assert status == 1
    assert capsys.readouterr().err.startswith("dapper.tiler: ")
    assert not (tmp_path / "b.v").exists()


def test_main_writes_three_files(tmp_path, capsys):
    tap = lef(tmp_path, (TAP, 0.46, 2.72), name="tap.lef")
    outputs = [tmp_path / "out" / name for name in ("b.v", "p.tcl", "t.txt")]

    status = tiler.main(["--bits", "2", "--lef", *map(str, CELLS), str(tap), "--verilog", str(outputs[0]),
                         "--placement", str(outputs[1]), "--tracks", str(outputs[2])])

    assert status == 0
    assert all(path.read_text() for path in outputs)
    assert "at most 6 of 6 met1 tracks" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Met1 obstructions
# ------------------------------------------------------------------------------

OBSTRUCTED = """\
MACRO strap
  CLASS CORE ;
  SIZE 0.92 BY 2.72 ;
  PIN A
  END A
  OBS
      LAYER li1 ;
        RECT 0.100 0.300 0.300 2.400 ;
      LAYER met1 ;
        RECT 0.100 {low} 0.800 {high} ;
  END
END strap
"""


@pytest.mark.parametrize("low, high, closed", [
    (1.075, 1.305, {2}),        # a strap landing on the 1.19 um track
    (1.400, 1.660, {3}),        # a wire on 1.19 or 1.87 um keeps exactly the met1 spacing from it
    (0.980, 1.400, {1, 2, 3}),  # comes within the spacing of the tracks on both sides
])
def test_met1_obstruction_closes_its_tracks(tmp_path, low, high, closed):
    path = tmp_path / "strap.lef"
    path.write_text(OBSTRUCTED.format(low=f"{low:.3f}", high=f"{high:.3f}"))

    assert set(tiler.read_lef([path])["strap"].blocked()) == closed


def test_li1_obstruction_closes_nothing(tmp_path):
    path = tmp_path / "strap.lef"
    path.write_text(OBSTRUCTED.replace("LAYER met1", "LAYER li1").format(low="1.075", high="1.305"))

    assert tiler.read_lef([path])["strap"].blocked() == frozenset()


def test_garbled_obstruction_fails(tmp_path):
    path = tmp_path / "strap.lef"
    path.write_text(OBSTRUCTED.format(low="1.075", high="x"))

    refused(tiler.read_lef, [path], match=r"strap.lef:10: cannot read length 'x'")


def test_real_block_reports_the_majority_straps(real):
    text = tiler.track_text(real)

    assert text.splitlines()[-2].split() == ["cell", "closed", "passing", "over"]
    assert text.splitlines()[-1].split()[0] == "majority"
