# ==============================================================================
# test_single.py  Output buffer sizing bench
# ==============================================================================

import math
from pathlib import Path

import pytest

from dapper.simulation.ngspice import Corner, SpiceError
from dapper.studies import single
from dapper.studies.single import Result, Variant
from dapper.studies.sizing import SizingError

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")
SLOW = Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")
GATES = Variant(0.42, 0.42, "gates", 0.47, 0.47)
WIDER = Variant(0.42, 0.42, "gates", 0.5, 0.5)
TWIN = Variant(0.42, 0.42, "inverter", 0.42, 0.42)
BARE = Variant(0.42, 0.42, "none")
LARGE = Variant(0.64, 0.42, "gates", 0.72, 0.47)


def row(variant, corner="tt_025C_1v80", energy=10.0, settle=1.0, cap_a=1.0, cap_an=1.0, window=5.0, run="grid"):
    found = Result(variant, corner, window, run)
    found.energy = {"cell": energy * single.CYCLES, "keeper": 0.0, "driver": 0.0, "input": 0.0, "held": 0.0,
                    "load": 7.0}
    found.delay = {"rise": 0.1, "fall": 0.05}
    found.slew = {"rise": 0.1, "fall": 0.05}
    found.settle = {"rise": settle, "fall": settle / 2}
    found.cap_a, found.cap_an = cap_a, cap_an
    return found


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def test_identical_inverter_copies_the_output_inverter():
    assert single.variant(0.64, 0.42, "inverter") == Variant(0.64, 0.42, "inverter", 0.64, 0.42)


def test_gate_loads_scale_the_inverter_onto_the_grid():
    assert single.variant(0.55, 0.42, "gates", 1.125) == Variant(0.55, 0.42, "gates", 0.62, 0.47)


def test_gate_loads_narrower_than_the_inverter_fail():
    assert single.variant(0.42, 0.42, "gates", 1.0).xp2 == 0.42
    with pytest.raises(SizingError, match="narrower than it"):
        single.variant(0.42, 0.42, "gates", 0.975)


def test_inverter_just_under_the_least_width_fails():
    assert single.variant(0.42, 0.42, "none").xn1 == 0.42
    with pytest.raises(SizingError, match="narrower than 0.42"):
        single.variant(0.42, 0.415, "none")


def test_unknown_form_fails():
    with pytest.raises(SizingError, match="no dummy form"):
        single.variant(0.42, 0.42, "resistor")


def test_grid_holds_every_form_of_every_inverter():
    variants = single.grid()

    assert len(variants) == len(single.PFET_UM) * len(single.NFET_UM) * (2 + len(single.SCALES))
    assert len(set(variants)) == len(variants)
    assert all(v.xp2 >= v.xp1 and v.xn2 >= v.xn1 for v in variants if v.form == "gates")


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def test_gate_loads_tie_both_terminals_to_the_rails():
    text = single.schematic(GATES, "cell")

    assert "XP2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15" in text
    assert "XN2 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15" in text
    assert "XP1 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.126" in text


def test_identical_inverter_drives_an_inner_net():
    text = single.schematic(TWIN, "cell")

    assert "XP2 D A VPWR VPB" in text and "XN2 D A VGND VNB" in text


def test_cell_without_a_dummy_has_two_devices():
    assert single.schematic(BARE, "cell").count("\nX") == 2


def test_drawn_reads_the_committed_schematic():
    found = single.drawn(REPOSITORY)

    assert found.form == "gates"
    assert found.inverter == (0.42, 0.42)


def write_cell(tmp_path, dummy):
    folder = tmp_path / "cells"
    folder.mkdir()
    lines = [".SUBCKT dapper_to_single_1 A A_N X VGND VNB VPB VPWR",
             "XP1 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
             "XN1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"] + dummy + [".ENDS"]
    (folder / "dapper_to_single_1.cdl").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_drawn_reads_an_identical_inverter(tmp_path):
    root = write_cell(tmp_path, ["XP2 D A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                                 "XN2 D A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"])
    assert single.drawn(root) == TWIN


def test_drawn_reads_a_cell_without_a_dummy(tmp_path):
    assert single.drawn(write_cell(tmp_path, [])) == BARE


def test_drawn_dummy_inverter_of_another_size_fails(tmp_path):
    root = write_cell(tmp_path, ["XP2 D A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15",
                                 "XN2 D A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"])
    with pytest.raises(SizingError, match="neither an identical inverter nor gate loads"):
        single.drawn(root)


def test_drawn_half_a_dummy_fails(tmp_path):
    root = write_cell(tmp_path, ["XP2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15"])
    with pytest.raises(SizingError, match="both XP2 and XN2"):
        single.drawn(root)


def test_drawn_garbled_device_fails(tmp_path):
    root = write_cell(tmp_path, ["XP2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5x l=0.15"])
    with pytest.raises(SizingError, match="cannot read device"):
        single.drawn(root)


def test_drawn_without_the_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="file not found"):
        single.drawn(tmp_path)


def test_kit_load_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        single.kit_load()


def test_kit_load_from_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SizingError, match="file not found"):
        single.kit_load()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CELLS = {name: f".subckt {name} A\n.ends" for name in (single.CONVERTER, single.CARRY, single.KEEPER,
                                                        single.LOAD_CELL, single.CELL)}


def test_pwl_makes_one_cycle_from_either_level():
    assert single.pwl(1.8, 5.0) == "PWL(0 0 1n 0 1.04n 1.8 6n 1.8 6.04n 0)"
    assert single.pwl(1.8, 5.0, start_high=True) == "PWL(0 1.8 1n 1.8 1.04n 0 6n 0 6.04n 1.8)"


def test_deck_measures_both_edges_of_every_variant():
    text = single.deck(TYPICAL, [GATES, TWIN], "/models.lib", CELLS)

    for number in (0, 1):
        for name in ("n", "x", "s", "lo", "hi"):
            for edge in single.EDGES:
                assert f".meas tran {name}_{edge}_v{number} " in text
        assert f"xs_v{number} co_v{number} con_v{number} x_v{number} 0 0 ds_v{number} ds_v{number} " \
               f"single_v{number}" in text
    assert ".tran 0.005n 11n 0 0.02n" in text


def test_rail_charge_is_taken_while_each_rail_is_high():
    text = single.deck(TYPICAL, [GATES], "/models.lib", CELLS)

    assert ".meas tran q_ra_v0 integ i(vra_v0) from=0.5n to=5.96n" in text
    assert ".meas tran q_ran_v0 integ i(vran_v0) from=5.5n to=11n" in text


def test_extracted_deck_takes_one_variant_under_the_cell_s_name():
    text = single.deck(SLOW, [GATES], "/models.lib", CELLS, schematic_run=False)

    assert f"ds_v0 {single.CELL}" in text and ".subckt single_v0" not in text
    with pytest.raises(SizingError, match="only the drawn variant"):
        single.deck(SLOW, [GATES, TWIN], "/models.lib", CELLS, schematic_run=False)


def test_deck_without_a_netlist_fails():
    cells = {name: text for name, text in CELLS.items() if name != single.LOAD_CELL}
    with pytest.raises(ValueError, match=f"no netlist for {single.LOAD_CELL}"):
        single.deck(TYPICAL, [GATES], "/models.lib", cells)


def test_deck_without_a_variant_fails():
    with pytest.raises(SizingError, match="no variant"):
        single.deck(TYPICAL, [], "/models.lib", CELLS)


def test_deck_refuses_a_corner_without_a_window():
    with pytest.raises(SizingError, match="no addition window for process ff at 1.8 V and 25 C"):
        single.deck(Corner("nokit", "ff", 1.8, 25.0, "lib/nokit.lib"), [GATES], "/models.lib", CELLS)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def values(**given):
    found = {f"q_{source}_v0": -1e-15 for names in single.SOURCES.values() for source in names}
    found |= {"q_a_v0": -1e-15, "q_ra_v0": -1.8e-15, "q_ran_v0": -1.8e-15 * 1.02}
    for index, edge in enumerate(single.EDGES):
        start = (1.0 + 5.0 * index) * 1e-9
        found |= {f"n_{edge}_v0": start + 0.1e-9, f"x_{edge}_v0": start + 0.2e-9, f"s_{edge}_v0": start + 0.4e-9,
                  f"lo_{edge}_v0": start + 0.05e-9, f"hi_{edge}_v0": start + 0.15e-9}
    return found | given


def test_result_counts_every_source_but_the_load():
    found = single.result(0, GATES, TYPICAL, 5.0, values())

    assert found.energy["held"] == pytest.approx(4 * 1.8)
    assert found.energy["load"] == pytest.approx(1.8)
    assert found.energy_fj == pytest.approx((1 + 1 + 1 + 4 + 1) * 1.8 / single.CYCLES)


def test_result_takes_capacitance_delay_and_slew():
    found = single.result(0, GATES, TYPICAL, 5.0, values())

    assert found.cap_a == pytest.approx(1.0)
    assert found.cap_an == pytest.approx(1.02)
    assert found.delay["rise"] == pytest.approx(0.1)
    assert found.slew["fall"] == pytest.approx(0.1)
    assert found.settle["fall"] == pytest.approx(0.4 - single.EDGE_NS / 2)
    assert found.settled and found.matched


def test_result_with_a_missing_energy_fails():
    given = values()
    del given["q_dk_v0"]
    with pytest.raises(SpiceError, match="no q_dk_v0"):
        single.result(0, GATES, TYPICAL, 5.0, given)


def test_result_with_a_failed_rail_charge_fails():
    with pytest.raises(SpiceError, match="q_ran_v0 failed"):
        single.result(0, GATES, TYPICAL, 5.0, values(q_ran_v0=None))


def test_result_with_a_rail_that_draws_nothing_fails():
    with pytest.raises(SizingError, match="draws no charge"):
        single.result(0, GATES, TYPICAL, 5.0, values(q_ra_v0=0.0))
    assert single.result(0, BARE, TYPICAL, 5.0, values(q_ra_v0=0.0)).imbalance == 1


def test_output_that_never_settles_is_late():
    found = single.result(0, GATES, TYPICAL, 5.0, values(s_fall_v0=None, x_rise_v0=None))

    assert found.worst_settle_ns == math.inf
    assert found.delay["rise"] == math.inf
    assert not found.settled


def test_result_without_a_crossing_fails():
    given = values()
    del given["hi_rise_v0"]
    with pytest.raises(SpiceError, match="no hi_rise_v0"):
        single.result(0, GATES, TYPICAL, 5.0, given)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cap_a, cap_an, matched", [(1.0499, 1.0, True), (1.0501, 1.0, False),
                                                    (0.9501, 1.0, True), (0.9499, 1.0, False)])
def test_rails_just_inside_and_just_past_the_match(cap_a, cap_an, matched):
    assert row(GATES, cap_a=cap_a, cap_an=cap_an).matched is matched


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("near, far", [(GATES, WIDER), (WIDER, GATES)])
def test_closest_takes_the_nearer_dummy_in_either_order(near, far):
    typical = [row(near, cap_a=1.01), row(far, cap_a=1.04)]
    slow = [row(near, SLOW.name, cap_a=1.02), row(far, SLOW.name, cap_a=0.97)]

    assert single.closest(typical, slow)[((0.42, 0.42), "gates")] == near
    assert single.closest(typical[::-1], slow[::-1])[((0.42, 0.42), "gates")] == near


def test_closest_judges_each_dummy_at_its_worse_corner():
    typical = [row(GATES, cap_a=1.0), row(WIDER, cap_a=1.02)]
    slow = [row(GATES, SLOW.name, cap_a=1.03), row(WIDER, SLOW.name, cap_a=1.02)]

    assert single.closest(typical, slow)[((0.42, 0.42), "gates")] == WIDER


def test_closest_without_the_slow_corner_fails():
    with pytest.raises(SizingError, match="has no run"):
        single.closest([row(GATES)], [row(WIDER, SLOW.name)])


@pytest.mark.parametrize("energies, least", [((10.0, 11.0), GATES), ((11.0, 10.0), TWIN)])
def test_least_takes_the_smaller_energy_in_either_order(energies, least):
    typical = [row(GATES, energy=energies[0]), row(TWIN, energy=energies[1])]
    slow = [row(GATES, SLOW.name), row(TWIN, SLOW.name)]

    assert single.least(typical, slow).variant == least
    assert single.least(typical[::-1], slow[::-1]).variant == least


def test_least_passes_over_rails_apart_at_the_slow_corner():
    typical = [row(GATES, energy=9.0), row(TWIN, energy=10.0)]
    slow = [row(GATES, SLOW.name, cap_a=1.06), row(TWIN, SLOW.name)]

    assert single.least(typical, slow).variant == TWIN


def test_least_passes_over_a_variant_late_at_the_slow_corner():
    typical = [row(GATES, energy=9.0), row(TWIN, energy=10.0)]
    slow = [row(GATES, SLOW.name, settle=10.5, window=10.0), row(TWIN, SLOW.name, window=10.0)]

    assert single.least(typical, slow).variant == TWIN


def test_least_takes_only_the_nearest_dummy_of_a_form():
    typical = [row(GATES, energy=9.0, cap_a=0.96), row(WIDER, energy=9.5, cap_a=1.0), row(TWIN, energy=10.0)]
    slow = [row(GATES, SLOW.name, cap_a=0.96), row(WIDER, SLOW.name), row(TWIN, SLOW.name)]

    assert single.least(typical, slow).variant == WIDER


def test_least_without_a_fitting_variant_fails():
    with pytest.raises(SizingError, match="no variant settles"):
        single.least([row(BARE, cap_a=0.0)], [row(BARE, SLOW.name, cap_a=0.0)])


def choice_rows(confirm_energies, drawn_caps):
    typical = [row(GATES, energy=9.0), row(LARGE, energy=9.5)]
    slow = [row(GATES, SLOW.name), row(LARGE, SLOW.name)]
    confirm = [row(GATES, energy=confirm_energies[0], run="confirm"),
               row(LARGE, energy=confirm_energies[1], run="confirm")]
    trims = [Variant(0.42, 0.42, "gates", 0.55, 0.55), Variant(0.42, 0.42, "gates", 0.56, 0.56)]
    extracted = [[row(variant, corner, cap_a=cap, run="extracted") for variant, cap in zip(trims, drawn_caps)]
                 for corner in (TYPICAL.name, SLOW.name)]
    return typical, slow, confirm, extracted, trims


@pytest.mark.parametrize("confirm, best", [((9.0, 9.1), GATES), ((9.1, 9.0), LARGE)])
def test_choice_takes_the_least_of_the_tighter_run_in_either_order(confirm, best):
    typical, slow, tight, extracted, _ = choice_rows(confirm, (1.01, 1.02))
    if best == LARGE:
        extracted = [[row(Variant(0.64, 0.42, "gates", 0.8, 0.55), corner, run="extracted")]
                     for corner in (TYPICAL.name, SLOW.name)]

    assert single.choice(typical, slow, tight, *extracted)[0] == best


@pytest.mark.parametrize("caps, nearest", [((1.01, 1.02), 0), ((1.02, 1.01), 1)])
def test_choice_draws_the_extracted_dummy_nearest_the_match_in_either_order(caps, nearest):
    typical, slow, tight, extracted, trims = choice_rows((9.0, 9.1), caps)

    assert single.choice(typical, slow, tight, *extracted)[1] == trims[nearest]


def test_choice_with_extracted_rails_apart_fails():
    typical, slow, tight, extracted, _ = choice_rows((9.0, 9.1), (1.06, 1.07))
    with pytest.raises(SizingError, match="past 5%"):
        single.choice(typical, slow, tight, *extracted)


def test_choice_without_an_extracted_run_of_the_chosen_inverter_fails():
    typical, slow, tight, _, _ = choice_rows((9.0, 9.1), (1.01, 1.02))
    with pytest.raises(SizingError, match="no extracted run"):
        single.choice(typical, slow, tight, [row(TWIN, run="extracted")], [row(TWIN, SLOW.name, run="extracted")])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_reads_back_as_the_same_results():
    written = single.report("test", [row(GATES, cap_a=1.0123), row(TWIN, SLOW.name, settle=2.0, window=10.0)])
    rows = single.read_rows(written)
    found = single.from_row(rows[0], 5.0)

    assert found.variant == GATES
    assert found.energy_fj == pytest.approx(10.0)
    assert found.cap_a == pytest.approx(1.0123)
    assert single.from_row(rows[1], 10.0).variant == TWIN


def test_row_whose_settling_disagrees_with_its_window_fails():
    rows = single.read_rows(single.report("test", [row(GATES, settle=4.0)]))
    with pytest.raises(SizingError, match="settled is yes"):
        single.from_row(rows[0], 3.0)


def test_garbled_row_fails():
    rows = single.read_rows(single.report("test", [row(GATES)]).replace(" 10.000 0.000 ", " 1O.000 0.000 "))
    with pytest.raises(SizingError, match="cannot read a row"):
        single.from_row(rows[0], 5.0)


def test_row_whose_total_is_not_the_sum_of_its_parts_fails():
    rows = single.read_rows(single.report("test", [row(GATES)]).replace(" 10.000 10.000 ", " 10.004 10.000 "))
    with pytest.raises(SizingError, match="not the sum of its parts"):
        single.from_row(rows[0], 5.0)
    rows = single.read_rows(single.report("test", [row(GATES)]).replace(" 10.000 10.000 ", " 10.003 10.000 "))
    assert single.from_row(rows[0], 5.0).energy_fj == pytest.approx(10.0)


def test_report_with_a_short_row_fails_in_the_bench_s_terms():
    text = single.report("test", [row(GATES)])
    with pytest.raises(SizingError, match="cannot read row"):
        single.read_rows(text.rstrip().rsplit(" ", 1)[0] + "\n")


def test_report_of_another_bench_fails():
    with pytest.raises(SizingError, match="unexpected header"):
        single.read_rows("run corner xp1 xn1 xp2 xn2 keeper_w\n")


def test_merged_replaces_only_the_same_variant_and_corner(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(single.report("first", [row(GATES, energy=1.0), row(GATES, SLOW.name, energy=2.0),
                                            row(TWIN, energy=3.0)]))
    text = single.merged(path, "second", [row(GATES, energy=4.0)])
    rows = single.read_rows(text)

    assert text.startswith("# first,")
    assert [(r["form"], r["corner"], r["energy_fj"]) for r in rows] == [
        ("gates", SLOW.name, "2.000"), ("inverter", TYPICAL.name, "3.000"), ("gates", TYPICAL.name, "4.000")]


def test_merged_into_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("run corner\n")
    with pytest.raises(SizingError, match="unexpected header"):
        single.merged(path, "second", [row(GATES)])


def test_merged_without_a_record_starts_one(tmp_path):
    text = single.merged(tmp_path / "none.txt", "first", [row(GATES)])

    assert text.startswith(f"# first, written by {single.GENERATOR}\n")
    assert len(single.read_rows(text)) == 1
