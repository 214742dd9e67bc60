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
# Choice from the grid and the tighter run
# ------------------------------------------------------------------------------

KEEPER = (0.42, 0.15)
OTHER = Variant(0.42, 0.42, 0.64, 0.42)
WINDOWS = {"tt": 5.0, "ss": 10.0}


def read_back(results):
    """Results written to a record and read back as the datasheet reads them."""
    rows = sizing.read_rows(sizing.report("test", results))
    return [sizing.from_row(found, WINDOWS[found["corner"]]) for found in rows]


def sweep(energies, settles=None, confirmed=None):
    """Grid rows at both corners and tighter rows at tt, each variant at its energy; settles gives late variants."""
    settles = settles or {}
    grid = [row(variant, corner, energy, settles.get((variant, corner), 1.0), window=WINDOWS[corner])
            for corner in WINDOWS for variant, energy in energies.items()]
    confirm = [row(variant, "tt", energy) for variant, energy in (confirmed or energies).items()]
    for found in confirm:
        found.run = "confirm"
    rows = read_back(grid + confirm)
    return ([found for found in rows if (found.run, found.corner) == ("grid", "tt")],
            [found for found in rows if (found.run, found.corner) == ("grid", "ss")],
            [found for found in rows if found.run == "confirm"])


@pytest.mark.parametrize("drawn, other, least", [(10.0, 11.0, DRAWN), (11.0, 10.0, OTHER)])
def test_choice_takes_the_smaller_energy_of_the_tighter_run_in_either_order(drawn, other, least):
    assert sizing.choice(*sweep({DRAWN: drawn, OTHER: other}), KEEPER) == least
    assert sizing.choice(*sweep({OTHER: other, DRAWN: drawn}), KEEPER) == least


@pytest.mark.parametrize("settle, least", [(5.0, OTHER), (5.0001, DRAWN)])
def test_choice_at_and_just_past_the_window(settle, least):
    runs = sweep({DRAWN: 11.0, OTHER: 10.0}, {(OTHER, "tt"): settle})

    assert sizing.choice(*runs, KEEPER) == least


def test_choice_ranks_by_the_tighter_run_not_the_grid():
    runs = sweep({DRAWN: 10.0, OTHER: 11.0}, confirmed={DRAWN: 10.002, OTHER: 10.001})

    assert sizing.choice(*runs, KEEPER) == OTHER


def test_choice_leaves_out_a_point_that_the_grid_does_not_lead_with():
    points = {Variant(xp1, 0.42, 0.42, 0.42): 10.0 + step for step, xp1 in enumerate(sizing.PFET_UM)}
    points[OTHER] = 20.0
    runs = sweep(points, confirmed=points | {OTHER: 1.0})

    assert sizing.choice(*runs, KEEPER) == Variant(0.42, 0.42, 0.42, 0.42)


def test_choice_without_a_tighter_run_fails():
    typical, slow, _ = sweep({DRAWN: 10.0})

    with pytest.raises(SizingError, match="holds none of the leading variants"):
        sizing.choice(typical, slow, [], KEEPER)


def test_choice_without_the_slow_corner_fails():
    typical, _, confirm = sweep({DRAWN: 10.0})

    with pytest.raises(SizingError, match="no variant settles"):
        sizing.choice(typical, [], confirm, KEEPER)


def test_repeated_points_are_the_leading_few_of_one_keeper():
    points = {Variant(xp1, xn1, 0.42, 0.42): 10.0 + xp1 + 3 * xn1 for xp1 in sizing.PFET_UM for xn1 in sizing.NFET_UM}
    typical, slow, _ = sweep(points)
    other_keeper = [row(Variant(*SMALL.converter, 0.55, 0.15), corner, 1.0, window=WINDOWS[corner])
                    for corner in WINDOWS]

    found = sizing.repeated(typical + other_keeper[:1], slow + other_keeper[1:], KEEPER)
    assert found == sorted(points, key=points.get)[:sizing.CONFIRMED]


# ------------------------------------------------------------------------------
# Keeper choice
# ------------------------------------------------------------------------------

def keeper_sweep(energies, margins=None, late=None):
    """The three keepers with the drawn converter: ladders at both corners failing at margins[keeper] (None for
    none), and tighter rows at the given energies; late names a (keeper, corner) whose row settles past its window."""
    margins = margins or {}
    grid, confirm = [], []
    for keeper in sizing.KEEPER_UM:
        first_failing = margins.get(keeper)
        for corner in WINDOWS:
            for ratio in sizing.LADDER:
                settle = 11.0 if ratio == 1 and (keeper, corner) == late else 1.0
                low = 0.05 if first_failing is not None and ratio >= first_failing else 0.0
                grid.append(row(Variant(*DRAWN.converter, *keeper, ratio=ratio), corner, 10.0, settle, low,
                                WINDOWS[corner]))
        found = row(Variant(*DRAWN.converter, *keeper), "tt", energies[keeper])
        found.run = "confirm"
        confirm.append(found)
    rows = read_back(grid + confirm)
    return ([found for found in rows if (found.run, found.corner) == ("grid", "tt")],
            [found for found in rows if (found.run, found.corner) == ("grid", "ss")],
            [found for found in rows if found.run == "confirm"])


LONGER, WIDER = sizing.KEEPER_UM[1], sizing.KEEPER_UM[2]


@pytest.mark.parametrize("energies, least", [({KEEPER: 10.0, LONGER: 10.5, WIDER: 11.0}, KEEPER),
                                             ({KEEPER: 11.0, LONGER: 10.5, WIDER: 10.0}, WIDER)])
def test_keeper_choice_takes_the_smaller_energy_in_either_order(energies, least):
    assert sizing.keeper_choice(*keeper_sweep(energies), DRAWN.converter) == least


@pytest.mark.parametrize("margin, least", [(sizing.MARGIN_MIN, LONGER), (sizing.MARGIN_MIN - 1, KEEPER),
                                           (None, LONGER)])
def test_keeper_choice_at_and_just_under_the_least_margin(margin, least):
    runs = keeper_sweep({KEEPER: 11.0, LONGER: 10.0, WIDER: 12.0}, {LONGER: margin})

    assert sizing.keeper_choice(*runs, DRAWN.converter) == least


def test_keeper_choice_passes_over_a_keeper_late_at_the_slow_corner():
    runs = keeper_sweep({KEEPER: 11.0, LONGER: 10.0, WIDER: 12.0}, late=(LONGER, "ss"))

    assert sizing.keeper_choice(*runs, DRAWN.converter) == KEEPER


def test_keeper_choice_without_a_fitting_keeper_fails():
    runs = keeper_sweep({KEEPER: 11.0, LONGER: 10.0, WIDER: 12.0}, dict.fromkeys(sizing.KEEPER_UM, 1))

    with pytest.raises(SizingError, match="no keeper settles at both corners and keeps its margin"):
        sizing.keeper_choice(*runs, DRAWN.converter)


def test_keeper_choice_without_a_step_of_a_ladder_fails():
    typical, slow, confirm = keeper_sweep({KEEPER: 11.0, LONGER: 10.0, WIDER: 12.0})
    slow = [found for found in slow if (found.variant.keeper, found.variant.ratio) != (WIDER, 64)]

    with pytest.raises(SizingError, match="the ladder of keeper 0.55/0.15 has no step 64"):
        sizing.keeper_choice(typical, slow, confirm, DRAWN.converter)


def test_keeper_choice_without_a_tighter_row_fails():
    typical, slow, confirm = keeper_sweep({KEEPER: 11.0, LONGER: 10.0, WIDER: 12.0})

    with pytest.raises(SizingError, match="the tighter run has no row of .* keeper 0.42/0.3"):
        sizing.keeper_choice(typical, slow, confirm[:1] + confirm[2:], DRAWN.converter)


# ------------------------------------------------------------------------------
# Rows read back from a record
# ------------------------------------------------------------------------------

def written_row(**changes):
    found = row(DRAWN, energy=10.0, low=0.0123)
    found.energy |= {"dp": 2.0, "a": 0.25, "b": 0.5}
    return sizing.read_rows(sizing.report("test", [found]))[0] | changes


def test_row_reads_back_as_the_same_result():
    found = sizing.from_row(written_row(), 5.0)

    assert (found.variant, found.corner, found.run) == (DRAWN, "tt", "grid")
    assert found.energy_fj == pytest.approx(11.375)
    assert (found.settled, found.held, found.worst_settle_ns, max(found.fall.values())) == (True, True, 1.0, 0.0123)


@pytest.mark.parametrize("total, fails", [("11.378", False), ("11.379", True), ("11.372", False), ("11.371", True)])
def test_row_total_at_and_just_past_the_rounding_of_its_parts(total, fails):
    if fails:
        with pytest.raises(SizingError, match="not the sum of its parts"):
            sizing.from_row(written_row(energy_fj=total), 5.0)
    else:
        assert sizing.from_row(written_row(energy_fj=total), 5.0).energy_fj == pytest.approx(float(total))


@pytest.mark.parametrize("settle, settled", [("5.0000", "yes"), ("5.0001", "no"), ("inf", "no")])
def test_row_settling_at_and_just_past_the_window(settle, settled):
    assert sizing.from_row(written_row(settle_ns=settle, settled=settled), 5.0).settled is (settled == "yes")


@pytest.mark.parametrize("settle, settled", [("5.0001", "yes"), ("4.9999", "no")])
def test_row_whose_verdict_disagrees_with_the_window_fails(settle, settled):
    with pytest.raises(SizingError, match=f"settled is {settled}"):
        sizing.from_row(written_row(settle_ns=settle, settled=settled), 5.0)


@pytest.mark.parametrize("changes", [{"energy_fj": "x"}, {"energy_fj": "nan"}, {"p_low_v": ""}, {"ratio": "1.5"}])
def test_garbled_row_fails(changes):
    with pytest.raises(SizingError, match="cannot read|not the sum of its parts"):
        sizing.from_row(written_row(**changes), 5.0)


def test_row_without_a_column_fails():
    found = written_row()
    del found["xor3_fj"]

    with pytest.raises(SizingError, match="cannot read a row"):
        sizing.from_row(found, 5.0)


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


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_names_its_choice_of_converter_and_keeper(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setattr(sizing.ngspice, "models", lambda: tmp_path / "models.lib")

    def simulate(corner, variants, models, cells, folder, schematic=True, run="grid"):
        found = [row(variant, corner.name, 10.0 + sum(variant.converter) + variant.keeper_w + variant.keeper_l,
                     window=sizing.corner_window(corner)) for variant in variants]
        for result in found:
            result.run = run
        return found
    monkeypatch.setattr(sizing, "simulate", simulate)

    assert sizing.main(["--runs", str(tmp_path), "--out", str(tmp_path / "sizing.txt")]) == 0
    record = (tmp_path / "sizing.txt").read_text()
    assert record.splitlines()[0] == ("# schematic sizing grid, keeper alternatives, keeper ladder and confirmation "
                                      "of the least, written by dapper.studies.sizing")
    assert capsys.readouterr().out == (record + "dapper.studies.sizing: least 0.42/0.42/0.42/0.42 keeper 0.42/0.15 x1; "
                                                "least keeper 0.42/0.15\n")
