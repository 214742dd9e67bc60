# ==============================================================================
# test_sizing.py  Converter and keeper sizing bench
# ==============================================================================

import math
from pathlib import Path

import pytest

from dapper.simulation.ngspice import Corner, SpiceError
from dapper.studies import sizing
from dapper.studies.sizing import Result, SizingError, Variant

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")
SLOW = Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")
DRAWN = Variant(0.64, 0.42, 0.64, 0.42)
SMALL = Variant(0.42, 0.42, 0.42, 0.42)


def row(variant, corner="tt", energy=10.0, settle=1.0, low=0.0, window=5.0):
    found = Result(variant, corner, window)
    found.energy = {"dc": energy * sizing.CYCLES, "dp": 0.0, "dk": 0.0, "dx": 0.0, "cin": 0.0, "a": 0.0, "b": 0.0}
    found.delay = {"p_v0_e0": 0.1}
    found.settle = {"p_v0_e0": settle}
    found.fall = {"pn_v0_e0": low}
    return found


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def test_parameterised_converter_keeps_drawn_sizes_as_defaults():
    text = sizing.parameterised((REPOSITORY / "cells" / "dapper_to_dual_1.cdl").read_text())

    head = next(line for line in text.splitlines() if line.startswith(".SUBCKT"))
    assert "xp1_w=0.64 xp1_l=0.15" in head
    assert "xn2_w=0.42 xn2_l=0.15" in head
    assert "w={xp1_w} l={xp1_l} ad={0.3*xp1_w}" in text
    assert "pd={2*(xn1_w+0.3)}" in text


def test_drawn_reads_the_converter_schematic():
    assert sizing.drawn(REPOSITORY) == DRAWN.converter


def test_drawn_keeper_reads_the_keeper_schematic():
    assert sizing.drawn_keeper(REPOSITORY) == (0.42, 0.15)


def test_drawn_keeper_with_unequal_pfets_fails(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (REPOSITORY / "cells" / "dapper_keeper_1.cdl").read_text()
    (folder / "dapper_keeper_1.cdl").write_text(text.replace("XP2 A_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42",
                                                             "XP2 A_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55"))
    with pytest.raises(SizingError, match="differ in size"):
        sizing.drawn_keeper(tmp_path)


def test_split_corners_takes_tt_first_in_either_order():
    assert sizing.split_corners([TYPICAL, SLOW]) == (TYPICAL, SLOW)
    assert sizing.split_corners([SLOW, TYPICAL]) == (TYPICAL, SLOW)


def test_split_corners_without_tt_fails():
    with pytest.raises(SizingError, match="one tt corner"):
        sizing.split_corners([SLOW])


def test_parameterised_refuses_a_schematic_without_devices():
    with pytest.raises(SizingError, match="no subcircuit"):
        sizing.parameterised(".SUBCKT empty A\n.ENDS\n")


@pytest.mark.parametrize("size", ["w=0.42u l=0.15u", "w=0.4.2 l=0.15", "l=0.15 w=0.42"])
def test_parameterised_refuses_a_size_it_cannot_read(size):
    text = f".SUBCKT one A\nXM1 A A A A sky130_fd_pr__nfet_01v8 {size}\n.ENDS\n"
    with pytest.raises(SizingError, match="cannot read the size"):
        sizing.parameterised(text)


def test_parameterised_refuses_two_subcircuits():
    text = ".SUBCKT one A\nXM1 A A A A sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS\n.SUBCKT two A\n.ENDS\n"
    with pytest.raises(SizingError, match="more than one"):
        sizing.parameterised(text)


def test_grid_sizes_the_inverters_apart():
    variants = sizing.grid()

    assert len(variants) == 144
    assert Variant(1.0, 0.42, 0.42, 0.84) in variants
    assert Variant(0.42, 0.84, 1.0, 0.42) in variants
    assert DRAWN in variants


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_stimulus_makes_one_cycle_of_each_input():
    assert sizing.high_span(0) == (0, 2)
    assert sizing.high_span(1) == (1, 3)
    assert sizing.pwl([1, 1, 0, 0], 5.0, 1.8) == "PWL(0 0 1n 0 1.04n 1.8 11n 1.8 11.04n 0)"


def test_expected_carry_follows_the_select():
    assert [sizing.expected(index) for index in range(4)] == [
        {"p": 1, "co": 0}, {"p": 0, "co": 1}, {"p": 1, "co": 0}, {"p": 0, "co": 0}]


def test_deck_measures_every_kept_edge():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    text = sizing.deck(TYPICAL, [DRAWN], "/models.lib", cells)

    assert text.count(".meas tran d_") == 2 * (4 + 2)
    assert text.count(".meas tran l_") == 4
    assert ".meas tran l_pn_v0_e0 find v(pn_v0) at=6n" in text
    assert ".meas tran t_co_v0_e1 when v(co_v0)=1.78 rise=1 td=6n" in text
    assert ".meas tran t_co_v0_e2 when v(co_v0)=0.02 fall=1 td=11n" in text
    assert ".meas tran q_a_v0 integ i(va_v0) from=0.5n to=10.96n" in text
    assert "xkp_v0 p_v0 pn_v0 0 0 dp_v0 dp_v0 dapper_keeper_1 xp1_w=0.42 xp1_l=0.15" in text


def test_ladder_adds_a_bank_beside_the_p_keeper_only():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    text = sizing.deck(TYPICAL, [DRAWN, Variant(*DRAWN.converter, ratio=48)], "/models.lib", cells)

    assert "xbank_v1 p_v1 pn_v1 dp_v1 keeper_bank w=0.42 l=0.15 count=47" in text
    assert "xbank_v0" not in text
    assert "m={count} mult={count}" in text


def test_confirmation_runs_at_the_tighter_setting():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    text = sizing.deck(TYPICAL, [DRAWN], "/models.lib", cells, run="confirm")

    assert ".option method=gear reltol=1e-4" in text
    assert ".tran 0.0025n 21n 0 0.01n" in text
    with pytest.raises(ValueError, match="no settings"):
        sizing.deck(TYPICAL, [DRAWN], "/models.lib", cells, run="nothing")


def test_deck_without_a_cell_fails():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS if name != sizing.XOR3}
    with pytest.raises(ValueError, match="no netlist for dapper_xor3_trial"):
        sizing.deck(TYPICAL, [DRAWN], "/models.lib", cells)


def test_extracted_deck_takes_the_drawn_point_only():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    with pytest.raises(SizingError, match="drawn one"):
        sizing.deck(TYPICAL, [DRAWN, SMALL], "/models.lib", cells, schematic=False)


def test_deck_refuses_a_corner_without_a_window():
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    corner = Corner("nokit", "ff", 1.8, 25.0, "lib/nokit.lib")
    with pytest.raises(SizingError, match="no addition window for process ff at 1.8 V and 25 C"):
        sizing.deck(corner, [DRAWN], "/models.lib", cells)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def full_values(settle=1.5e-9):
    values = {}
    for source in ("dc", "dp", "dk", "dx", "cin", "a", "b"):
        values[f"q_{source}_v0"] = -1e-15
    cells = {name: f".subckt {name} A\n.ends" for name in sizing.SCHEMATICS}
    for line in sizing.deck(TYPICAL, [DRAWN], "/models.lib", cells).splitlines():
        if line.startswith(".meas tran ") and line.split()[2][:2] in ("d_", "t_", "l_"):
            name = line.split()[2]
            values[name] = 0.001 if name.startswith("l_") else settle
    return values


def test_result_takes_energy_per_cycle_and_delays_from_the_edge():
    found = sizing.result(0, DRAWN, TYPICAL, 5.0, full_values())

    assert found.energy["dc"] == pytest.approx(1.8)
    assert found.energy_fj == pytest.approx(7 * 1.8 / 2)
    assert found.delay["p_v0_e0"] == pytest.approx(1.5 - 1.0 - sizing.EDGE_NS / 2)
    assert len(found.settle) == 12
    assert found.settled
    assert found.held


def test_result_with_a_missing_energy_fails():
    values = full_values()
    del values["q_dk_v0"]
    with pytest.raises(SpiceError, match="no q_dk_v0"):
        sizing.result(0, DRAWN, TYPICAL, 5.0, values)


def test_result_with_a_failed_energy_fails():
    values = full_values()
    values["q_dc_v0"] = None
    with pytest.raises(SpiceError, match="q_dc_v0 failed"):
        sizing.result(0, DRAWN, TYPICAL, 5.0, values)


def test_node_that_never_settles_is_late():
    values = full_values()
    values["t_pn_v0_e3"] = None
    found = sizing.result(0, DRAWN, TYPICAL, 5.0, values)

    assert found.worst_settle_ns == math.inf
    assert not found.settled


def test_result_without_delays_fails():
    values = {name: value for name, value in full_values().items() if not name.startswith(("d_", "t_"))}
    with pytest.raises(SizingError, match="incomplete"):
        sizing.result(0, DRAWN, TYPICAL, 5.0, values)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_low_level_just_inside_and_just_past_the_bound():
    assert row(DRAWN, low=0.0199).held
    assert not row(DRAWN, low=0.0201).held


# ------------------------------------------------------------------------------
# Least energy
# ------------------------------------------------------------------------------

def test_least_takes_the_smaller_energy_in_either_order():
    cheap, dear = row(SMALL, energy=9.0), row(DRAWN, energy=11.0)
    slow = [row(SMALL, "ss", window=10.0), row(DRAWN, "ss", window=10.0)]

    assert sizing.least([cheap, dear], slow).variant == SMALL
    assert sizing.least([dear, cheap], slow).variant == SMALL


def test_least_passes_over_a_variant_late_at_the_slow_corner():
    cheap, dear = row(SMALL, energy=9.0), row(DRAWN, energy=11.0)
    slow = [row(SMALL, "ss", settle=10.5, window=10.0), row(DRAWN, "ss", window=10.0)]

    assert sizing.least([cheap, dear], slow).variant == DRAWN


def test_least_passes_over_a_variant_late_at_the_typical_corner():
    cheap, dear = row(SMALL, energy=9.0, settle=5.5), row(DRAWN, energy=11.0)
    slow = [row(SMALL, "ss", window=10.0), row(DRAWN, "ss", window=10.0)]

    assert sizing.least([cheap, dear], slow).variant == DRAWN


def test_leading_orders_by_energy_in_either_order():
    rows = [row(SMALL, energy=9.0), row(DRAWN, energy=11.0), row(Variant(1.0, 0.42, 1.0, 0.42), energy=10.0)]
    slow = [row(item.variant, "ss", window=10.0) for item in rows]

    assert [item.variant for item in sizing.leading(rows, slow, 2)] == [SMALL, Variant(1.0, 0.42, 1.0, 0.42)]
    assert [item.variant for item in sizing.leading(rows[::-1], slow, 2)] == [SMALL, Variant(1.0, 0.42, 1.0, 0.42)]


def test_least_without_a_settling_variant_fails():
    with pytest.raises(SizingError, match="no variant settles"):
        sizing.least([row(SMALL, settle=6.0)], [row(SMALL, "ss", window=10.0)])


def test_least_without_the_slow_corner_fails():
    with pytest.raises(SizingError, match="no variant settles"):
        sizing.least([row(SMALL)], [])


# ------------------------------------------------------------------------------
# Ladder margin
# ------------------------------------------------------------------------------

def ladder_rows(first_failing, ratios=sizing.LADDER):
    return [row(Variant(*DRAWN.converter, ratio=ratio), low=0.05 if ratio >= first_failing else 0.0)
            for ratio in ratios]


def test_margin_is_the_first_failing_ratio():
    rows = ladder_rows(12)

    assert sizing.margin(rows) == 12
    assert sizing.margin(list(reversed(rows))) == 12
    assert sizing.margin_bracket(rows) == (8, 12)


def test_margin_of_a_drawn_keeper_that_fails_is_one():
    assert sizing.margin(ladder_rows(1)) == 1
    assert sizing.margin_bracket(ladder_rows(1)) == (None, 1)


def test_margin_without_a_failure_is_none():
    assert sizing.margin(ladder_rows(100)) is None
    assert sizing.margin_bracket(ladder_rows(100)) == (64, None)


def test_margin_of_a_non_monotonic_ladder_fails():
    rows = ladder_rows(4)
    rows[-1] = row(Variant(*DRAWN.converter, ratio=64), low=0.0)
    with pytest.raises(SizingError, match="not monotonic"):
        sizing.margin(rows)


def test_margin_of_an_empty_ladder_fails():
    with pytest.raises(SizingError, match="no ladder rows"):
        sizing.margin([])


def test_margin_with_a_repeated_ratio_fails():
    with pytest.raises(SizingError, match="twice"):
        sizing.margin(ladder_rows(4) + ladder_rows(4)[:1])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_reads_back():
    text = sizing.report("test", [row(DRAWN), row(SMALL, energy=9.5)])
    rows = sizing.read_rows(text)

    assert [r["xp1"] for r in rows] == ["0.64", "0.42"]
    assert rows[1]["energy_fj"] == "9.500"
    assert rows[0]["settled"] == "yes"


def test_report_with_a_short_row_fails_in_the_bench_s_terms():
    text = sizing.report("test", [row(DRAWN)]) + "tt 0.42\n"
    with pytest.raises(SizingError, match="cannot read row"):
        sizing.read_rows(text)


def test_report_of_another_bench_fails():
    with pytest.raises(SizingError, match="unexpected header"):
        sizing.read_rows("run corner form xp1\n")


def test_converter_option_refuses_a_narrow_device():
    with pytest.raises(Exception, match="at least 0.42"):
        sizing.parse_converter("0.64,0.30,0.64,0.42")
    assert sizing.parse_converter("0.64,0.42,1,0.84") == (0.64, 0.42, 1.0, 0.84)
