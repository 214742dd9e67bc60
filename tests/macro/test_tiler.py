# ==============================================================================
# test_tiler.py  Tap columns, placement, track report and inputs of the tiler
# ==============================================================================

import re
from pathlib import Path

import pytest

from dapper.layout import template
from dapper.layout.template import to_um, um
from dapper.macro import tiler
from dapper.macro.tiler import Column, Instance, TilingError

ROOT  = Path(__file__).resolve().parents[2]
CELLS = [ROOT / f"lef/{name}.lef" for name in ("dapper_maj3_1", "dapper_xor2_1", "dapper_restore_1",
                                               "dapper_carry_pass_1", "dapper_keeper_1", "dapper_to_dual_1",
                                               "dapper_carry_buf_1", "dapper_to_single_1", "dapper_tap_1")]
TAP   = template.TAP_CELL

MACRO = """\
MACRO {name}
  CLASS CORE ;
  SIZE {width} BY {height} ;
  SITE unithd ;
{pins}END {name}
"""


def lef(tmp_path, *macros, name="cells.lef", pins=("A", "X")):
    """A LEF file of (name, width, height) macros, each with the given pins."""
    path = tmp_path / name
    text = "".join(f"  PIN {pin}\n  END {pin}\n" for pin in pins)
    path.write_text("".join(MACRO.format(name=macro, width=width, height=height, pins=text)
                            for macro, width, height in macros))
    return path


def cells(tmp_path, widths, height=2.72):
    """Masters for a tap and one column cell a width, and the columns that use them."""
    path = lef(tmp_path, (TAP, 0.46, 2.72),
               *((f"cell{index}", width, height) for index, width in enumerate(widths)))
    columns = tuple(Column(f"c{index}", f"cell{index}", (("A", "in"), ("X", "out")))
                    for index in range(len(widths)))
    return tiler.read_lef([path]), columns


def wires(tmp_path, width=2.76):
    """Masters for a tap and a cell of seven pins P0 to P6."""
    path = lef(tmp_path, (TAP, 0.46, 2.72), ("wide", width, 2.72), pins=[f"P{index}" for index in range(7)])
    return tiler.read_lef([path])


def pair(nets):
    """Two columns of the wide cell joined by the given number of nets."""
    pins = tuple((f"P{index}", f"n{index}") for index in range(nets))
    return (Column("source", "wide", pins), Column("sink", "wide", pins))


def refused(call, *args, match, **kwargs):
    with pytest.raises(TilingError, match=match):
        call(*args, **kwargs)


def taps(slots):
    return [slot.name for slot in slots if slot.tap]


def names(row):
    return [slot.name for slot in row]


@pytest.fixture
def real():
    return tiler.tile(4, tiler.read_lef(CELLS), TAP)


@pytest.fixture
def pins(real):
    return {instance.name: dict(instance.pins) for instance in real.instances}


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
# Rows of unequal length
# ------------------------------------------------------------------------------

def test_shorter_row_ends_in_its_own_tap_then_empty_space(tmp_path):
    masters, columns = cells(tmp_path, [4.6, 2.76])

    rows = tiler.padded([tiler.with_taps(columns, masters, TAP), tiler.with_taps(columns[:1], masters, TAP)])

    assert names(rows[0]) == ["tap0", "c0", "c1", "tap1"]
    assert names(rows[1]) == ["tap0", "c0", "tap1", "empty"]
    assert (rows[1][3].x, rows[1][3].width, rows[1][3].cell) == (um(5.52), um(2.76), None)
    assert rows[0][-1].x + rows[0][-1].width == rows[1][-1].x + rows[1][-1].width == um(8.28)


def test_longer_row_sets_the_width_first_or_last(tmp_path):
    masters, columns = cells(tmp_path, [4.6, 0.46])
    long, short = tiler.with_taps(columns, masters, TAP), tiler.with_taps(columns[:1], masters, TAP)

    for rows in ([long, short], [short, long]):
        padded = tiler.padded(rows)
        assert {row[-1].x + row[-1].width for row in padded} == {um(5.98)}
        assert [row[-1].name for row in padded] == ["tap1" if row is long else "empty" for row in rows]


def test_rows_of_equal_length_get_no_empty_slot(tmp_path):
    masters, columns = cells(tmp_path, [4.6])
    row = tiler.with_taps(columns, masters, TAP)

    assert tiler.padded([row, row]) == [row, row]


def test_straps_cover_shared_tap_columns_and_the_right_end(tmp_path):
    masters, columns = cells(tmp_path, [13.8, 14.26, 0.92])
    rows = [columns, columns[:2]]

    block = tiler.tile(2, masters, TAP, columns=lambda bit, bits: rows[bit])

    assert [taps(row) for row in block.rows] == [["tap0", "tap1", "tap2"], ["tap0", "tap1", "tap2"]]
    assert block.rows[0][-1].x == um(29.9)
    assert block.rows[1][-2].x == um(28.98)
    assert tiler.strap_columns(block) == [0, um(14.26), um(29.9)]


# ------------------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------------------

def test_bit_rows_follow_the_plan_order(real):
    assert names(real.rows[0]) == ["tap0", "convert_a", "convert_b", "convert_ci", "majority", "tap1", "empty"]
    assert names(real.rows[1]) == ["tap0", "convert_a", "convert_b", "xor", "keep_p", "carry", "tap1", "empty"]
    assert names(real.rows[2]) == ["tap0", "convert_a", "convert_b", "xor", "keep_p", "carry", "buffer",
                                   "keep_carry", "tap1", "empty"]
    assert names(real.rows[3]) == ["tap0", "convert_a", "convert_b", "xor", "keep_p", "carry", "keep_last",
                                   "carry_out", "spare", "tap1"]
    assert len(real.instances) == 6 + 7 + 9 + 10


def test_block_uses_every_row_cell_and_the_project_tap(real):
    assert {instance.cell for instance in real.instances} == {
        "dapper_xor2_1", "dapper_restore_1", "dapper_carry_pass_1", "dapper_maj3_1", "dapper_keeper_1",
        "dapper_to_dual_1", "dapper_carry_buf_1", "dapper_to_single_1", "dapper_tap_1"}


def test_tap_width_comes_from_its_lef(real, tmp_path):
    wide_tap = lef(tmp_path, (TAP, 1.38, 2.72), name="tap.lef", pins=("VPWR", "VGND"))
    masters = tiler.read_lef(CELLS[:-1] + [wide_tap])

    assert real.rows[0][0].width == um(0.92)
    assert tiler.tile(4, masters, TAP).rows[0][1].x == um(1.38)


def test_operands_enter_on_single_rails_through_converters(pins):
    for bit in range(4):
        assert pins[f"bit{bit}_convert_a"] == {"A": f"a[{bit}]", "X": f"a_rail[{bit}]", "X_N": f"a_rail_n[{bit}]"}
        assert pins[f"bit{bit}_convert_b"] == {"A": f"b[{bit}]", "X": f"b_rail[{bit}]", "X_N": f"b_rail_n[{bit}]"}
    assert pins["bit0_convert_ci"] == {"A": "ci", "X": "ci_rail", "X_N": "ci_rail_n"}


def test_majority_reads_the_converted_operands_and_carry(pins):
    gate = pins["bit0_majority"]

    assert (gate["A"], gate["A_N"], gate["B_N"]) == ("a_rail[0]", "a_rail_n[0]", "b_rail_n[0]")
    assert (gate["C"], gate["C_N"]) == ("ci_rail", "ci_rail_n")
    assert (gate["X"], gate["X_N"]) == ("carry_node[0]", "carry_node_n[0]")


def test_carry_runs_through_the_pass_stages_and_the_buffer(pins):
    incoming = {1: ("carry_node[0]", "carry_node_n[0]"), 2: ("carry_node[1]", "carry_node_n[1]"),
                3: ("carry[2]", "carry_n[2]")}
    for bit in (1, 2, 3):
        stage = pins[f"bit{bit}_carry"]
        assert (stage["CI"], stage["CI_N"]) == incoming[bit]
        assert (stage["G"], stage["G_N"]) == (f"a_rail[{bit}]", f"a_rail_n[{bit}]")
        assert (stage["CO"], stage["CO_N"]) == (f"carry_node[{bit}]", f"carry_node_n[{bit}]")
    assert pins["bit2_buffer"] == {"CI": "carry_node[2]", "CI_N": "carry_node_n[2]", "CO": "carry[2]",
                                   "CO_N": "carry_n[2]"}
    assert not any(name.endswith("_buffer") for name in pins if not name.startswith("bit2"))


def test_xor_outputs_carry_the_p_keeper_and_steer_the_carry(pins):
    for bit in (1, 2, 3):
        assert (pins[f"bit{bit}_xor"]["X"] == pins[f"bit{bit}_keep_p"]["A"] == pins[f"bit{bit}_carry"]["P"]
                == f"p[{bit}]")
        assert (pins[f"bit{bit}_xor"]["X_N"] == pins[f"bit{bit}_keep_p"]["A_N"] == pins[f"bit{bit}_carry"]["P_N"]
                == f"p_n[{bit}]")
        assert pins[f"bit{bit}_xor"]["B_N"] == f"b_rail_n[{bit}]"


def test_every_pass_driven_node_has_one_keeper(pins):
    # carry_node[2] is kept inside the buffer that reads it, and carry[2] is driven by that buffer
    kept = [(net["A"], net["A_N"]) for name, net in pins.items() if "_keep_" in name and "keep_p" not in name]

    assert sorted(kept) == [("carry_node[1]", "carry_node_n[1]"), ("carry_node[3]", "carry_node_n[3]")]
    assert not {"bit0_keep_p", "bit1_keep_carry", "bit3_keep_carry"} & set(pins)


def test_carry_out_and_spare_sit_in_the_last_bit(pins):
    assert pins["bit3_carry_out"] == {"A": "carry_node[3]", "A_N": "carry_node_n[3]", "X": "co"}
    assert pins["bit3_spare"] == {"A": "p[3]", "A_N": "p_n[3]", "X": "spare_x", "X_N": "spare_x_n"}


@pytest.mark.parametrize("spacing, buffered", [(1, [1, 2]), (2, [2]), (3, []), (4, [])])
def test_buffers_follow_the_spacing(spacing, buffered):
    assert [bit for bit in range(4) if tiler.buffered(bit, 4, spacing)] == buffered


def test_spacing_under_one_fails():
    refused(tiler.bit_columns, 1, 4, 0, match="at least one pass stage")


def test_odd_bits_flip_and_rows_abut(real):
    for instance in real.instances:
        assert instance.orient == ("MX" if instance.bit % 2 else "R0")
        assert instance.y == instance.bit * um(2.72)


def test_verilog_declares_every_net(real):
    text = tiler.verilog(real)

    assert "module dapper_block (a, b, ci, co);" in text
    assert "  input  [3:0] a;" in text
    assert "  input  ci;" in text
    assert "  output co;" in text
    assert "  wire   [3:0] a_rail_n;" in text
    assert "  wire   [3:1] p_n;" in text
    assert "  wire   [2:2] carry;" in text
    assert "  wire   ci_rail;" in text
    assert ("  dapper_carry_buf_1 bit2_buffer (.CI(carry_node[2]), .CI_N(carry_node_n[2]), .CO(carry[2]), "
            ".CO_N(carry_n[2]));" in text)
    assert "  dapper_to_single_1 bit3_carry_out (.A(carry_node[3]), .A_N(carry_node_n[3]), .X(co));" in text
    assert "  dapper_keeper_1 bit2_keep_carry (.A(carry_node[1]), .A_N(carry_node_n[1]));" in text
    assert f"  {TAP} bit2_tap1 ();" in text
    assert len(re.findall(r"^  \w+ bit\d_\w+ \(", text, re.M)) == 32


def test_placement_is_on_the_site_grid(real):
    text = tiler.placement(real)
    places = re.findall(r"\{(bit\S+)\s+(\S+)\s+(\S+)\s+(\S+)\}", text)

    assert len(places) == 32
    assert all(um(float(x)) % template.SITE_WIDTH == 0 for _, x, _, _ in places)
    assert ("bit1_xor", "6.900", "2.720", "MX") in places
    assert ("bit0_tap1", "22.540", "0.000", "R0") in places
    assert ("bit2_buffer", "15.180", "5.440", "R0") in places
    assert ("bit3_carry_out", "17.020", "8.160", "MX") in places
    assert "set die_area    {0.000 0.000 24.840 10.880}" in text
    assert "set tap_width   0.920" in text
    assert "set tap_columns {0.000 23.000}" in text
    assert "set left_pins   {a[0] a[1] a[2] a[3] b[0] b[1] b[2] b[3]}" in text
    assert "set right_pins  {co}" in text
    assert "set bottom_pins {ci}" in text


def test_off_site_x_is_refused(real):
    x = template.SITE_WIDTH + um(0.005)
    real.instances[2] = Instance("bit0_convert_b", "dapper_to_dual_1", 0, 2, x, 0, "R0", ())

    refused(tiler.placement, real, match="bit0_convert_b at x = 0.925 um is off the 0.46 um site")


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
    counts = {bit: [edge.nets for edge in edges if edge.bit == bit] for bit in range(4)}

    # Worked from the rows. The single-rail a and b enter from the left, a to the first converter and b to the
    # second. Each converted pair runs to every cell that reads it, a to the XOR2 and the carry's G, or to the
    # majority gate in bit 0, whose converted carry-in pair joins it there, so six nets meet at its left edge.
    # P runs from the XOR2 past its keeper to the carry stage. A carry node leaves its row upwards on met2, except
    # in bit 2, where it runs to the buffer beside the pass stage, and bit 1's node runs from bit 2's pass stage
    # past the buffer to its keeper. In bit 3 the node runs to its keeper and the output buffer, P runs on to the
    # spare restore cell, and co leaves at the right edge.
    assert counts[0] == [2, 2, 3, 4, 6, 0, 0, 0]
    assert counts[1] == [2, 2, 3, 4, 4, 4, 0, 0, 0]
    assert counts[2] == [2, 2, 3, 4, 4, 4, 4, 2, 0, 0, 0]
    assert counts[3] == [2, 2, 3, 4, 4, 4, 4, 4, 3, 1, 1]
    assert (edges[most].bit, edges[most].left, edges[most].right) == (0, "convert_ci", "majority")
    worst = next(line for line in tiler.track_text(real).splitlines() if line.startswith("worst"))
    assert worst == "worst: bit 0 at x = 9.200 um, convert_ci to majority, 6 of 6"


@pytest.mark.parametrize("counts, expected", [([5, 2, 3], 0), ([3, 2, 5], 2), ([2, 5, 3], 1)])
def test_worst_edge_is_the_largest(counts, expected):
    assert tiler.worst(counts) == expected


def test_worst_edge_tie_goes_left():
    assert tiler.worst([1, 4, 2, 4]) == 1


def test_crossings_count_only_the_span_of_a_net():
    assert tiler.crossings(3, {"n": {0, 2}}) == [0, 1, 1, 0]


def test_crossings_count_pins_on_both_sides():
    assert tiler.crossings(2, {"in": {-1, 0}, "out": {1, 2}, "through": {-1, 2}}) == [2, 1, 2]


@pytest.mark.parametrize("busy", [0, 1])
def test_worst_edge_is_in_the_busier_row_first_or_last(tmp_path, busy):
    rows = [pair(2), pair(2)]
    rows[busy] = pair(5)

    edges, most = tiler.track_report(tiler.tile(2, wires(tmp_path), TAP, columns=lambda bit, bits: rows[bit]))

    assert (edges[most].bit, edges[most].nets, edges[most].left) == (busy, 5, "source")


def test_six_nets_at_an_edge_fit(tmp_path):
    block = tiler.tile(2, wires(tmp_path), TAP, columns=lambda bit, bits: pair(6))

    assert max(edge.nets for edge in tiler.track_report(block)[0]) == 6


def test_seven_nets_at_an_edge_stop_the_tiler(tmp_path):
    rows = [pair(7), pair(2)]

    refused(tiler.tile, 2, wires(tmp_path), TAP, columns=lambda bit, bits: rows[bit],
            match=r"^bit 0 needs 7 met1 tracks at x = 3.22 um between source and sink, past the 6 that the "
                  r"template gives$")


def test_every_edge_past_the_limit_is_counted(tmp_path):
    rows = [pair(7), pair(2), pair(7)]

    refused(tiler.tile, 3, wires(tmp_path), TAP, columns=lambda bit, bits: rows[bit],
            match=r"^bit 0 needs 7 met1 tracks .*; 2 edges are past it in all$")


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
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72, pins="").replace(" BY ", " "))

    refused(tiler.read_lef, [path], match=r"cells.lef:3: cannot read 'SIZE 0.46 2.72 ;'")


def test_macro_without_end_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72, pins="").replace(f"END {TAP}\n", ""))

    refused(tiler.read_lef, [path], match=f"cells.lef:1: MACRO {TAP} has no END")


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(MACRO.format(name=TAP, width=0.46, height=2.72, pins="").replace("  SIZE 0.46 BY 2.72 ;\n", ""))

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

    refused(tiler.tile, 2, masters, TAP, lambda bit, bits: columns, match="column c0: cell0 has no pin Y")


@pytest.mark.parametrize("bits", [1, 0, -1])
def test_fewer_than_two_bits_fail(tmp_path, bits):
    masters, columns = cells(tmp_path, [4.6])

    refused(tiler.tile, bits, masters, TAP, lambda bit, bits: columns, match="at least two bits")


def test_two_bits_pass(tmp_path):
    masters, columns = cells(tmp_path, [4.6])

    assert tiler.tile(2, masters, TAP, lambda bit, bits: columns).bits == 2


def test_main_reports_an_input_error(tmp_path, capsys):
    status = tiler.main(["--bits", "4", "--lef", str(tmp_path / "absent.lef"),
                         "--verilog", str(tmp_path / "b.v"), "--placement", str(tmp_path / "p.tcl"),
                         "--tracks", str(tmp_path / "t.txt")])

    assert status == 1
    assert capsys.readouterr().err.startswith("dapper.macro.tiler: ")
    assert not (tmp_path / "b.v").exists()


def test_main_writes_three_files(tmp_path, capsys):
    outputs = [tmp_path / "out" / name for name in ("b.v", "p.tcl", "t.txt")]

    status = tiler.main(["--bits", "2", "--lef", *map(str, CELLS), "--verilog", str(outputs[0]),
                         "--placement", str(outputs[1]), "--tracks", str(outputs[2])])

    assert status == 0
    assert all(path.read_text() for path in outputs)
    assert "2 bits, 23.92 um by 5.44 um; at most 6 of 6 met1 tracks, in bit 0 at x = 9.2 um" in capsys.readouterr().out


def test_main_without_the_tap_lef_fails(tmp_path, capsys):
    status = tiler.main(["--bits", "2", "--lef", *map(str, CELLS[:-1]), "--verilog", str(tmp_path / "b.v"),
                         "--placement", str(tmp_path / "p.tcl"), "--tracks", str(tmp_path / "t.txt")])

    assert status == 1
    assert capsys.readouterr().err == f"dapper.macro.tiler: no LEF given holds MACRO {TAP}\n"
    assert not (tmp_path / "t.txt").exists()


def test_main_with_a_garbled_cell_lef_fails(tmp_path, capsys):
    garbled = tmp_path / "dapper_keeper_1.lef"
    garbled.write_text(CELLS[4].read_text().replace("SIZE 1.840 BY 2.720", "SIZE 1.840 2.720"))

    status = tiler.main(["--bits", "2", "--lef", *map(str, CELLS[:4]), str(garbled), *map(str, CELLS[5:]),
                         "--verilog", str(tmp_path / "b.v"), "--placement", str(tmp_path / "p.tcl"),
                         "--tracks", str(tmp_path / "t.txt")])

    assert status == 1
    assert re.fullmatch(r"dapper.macro.tiler: \S+dapper_keeper_1.lef:\d+: cannot read 'SIZE 1.840 2.720 ;'\n",
                        capsys.readouterr().err)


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


def test_real_block_reports_the_cells_that_close_tracks(real):
    text = tiler.track_text(real)

    assert text.splitlines()[-3].split() == ["bit", "cell", "closed", "passing", "over"]
    assert text.splitlines()[-2].split() == ["0", "majority", "4", "0", "of", "2"]
    assert text.splitlines()[-1].split() == ["2", "buffer", "2", "2", "of", "4"]
