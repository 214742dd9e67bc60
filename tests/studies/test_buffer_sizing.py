# ==============================================================================
# test_buffer_sizing.py  Carry buffer sizing bench
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from dapper.simulation import harness
from dapper.simulation.ngspice import Corner, SpiceError
from dapper.studies import buffer_sizing as bench
from dapper.studies.buffer_sizing import Result, Variant
from dapper.studies.sizing import SizingError

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")
SLOW = Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")
SMALL = Variant(0.42, 0.42)
LARGE = Variant(0.84, 0.64)


def row(variant, corner="tt", stages=4, energy=10.0, settle=1.0, window=5.0, run="grid"):
    found = Result(variant, corner, stages, window, run)
    found.energy = {"da": 1.0, "dk1": 1.0, "db": energy / 2, "dk2": energy / 2, "de": 1.0}
    found.delay = {"s_v0_e0": 0.1}
    found.settle = {"s_v0_e0": settle}
    return found


def everywhere(variant, energy=10.0, late=None):
    """Grid rows at both corners and lengths, and confirmation rows at tt; late names one (corner, stages)."""
    rows = []
    for corner, window in (("tt", 5.0), ("ss", 10.0)):
        for stages in bench.STAGES:
            settle = window + 0.001 if (corner, stages) == late else 1.0
            rows.append(row(variant, corner, stages, energy, settle, window))
    rows += [row(variant, "tt", stages, energy, run="confirm") for stages in bench.STAGES]
    return rows


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cells():
    return bench.netlists(REPOSITORY)


def test_grid_sizes_both_inverters_together():
    assert len(bench.grid()) == len(bench.PFET_UM) * len(bench.NFET_UM)
    assert Variant(0.55, 0.84) in bench.grid()
    assert SMALL.parameters() == "xp3_w=0.42 xp4_w=0.42 xn3_w=0.42 xn4_w=0.42"


def test_deck_chains_two_segments_between_three_buffers():
    text = bench.deck(TYPICAL, [SMALL], 4, "models.lib", cells())

    assert len(re.findall(r"^xa_v0 ci_v0 ci_v0n s_v00 s_v00n .* dapper_carry_buf_1 xp3_w=0.42", text, re.M)) == 1
    assert re.search(r"^xb_v0 s_v0_4 s_v0_4n t_v00 t_v00n 0 0 db_v0 db_v0 dapper_carry_buf_1", text, re.M)
    assert re.search(r"^xe_v0 t_v0_4 t_v0_4n u_v00 u_v00n 0 0 de_v0 de_v0 dapper_carry_buf_1", text, re.M)
    assert len(re.findall(r"dapper_carry_pass_1$", text, re.M)) == 4 + 4 + 1
    assert len(re.findall(r"dapper_keeper_1$", text, re.M)) == 4 + 4 + 1


def test_stages_propagate_the_carry():
    text = bench.deck(TYPICAL, [SMALL], 1, "models.lib", cells())

    assert re.search(r"^xs_v0_1 p_hi 0 s_v00 s_v00n 0 p_hi s_v0_1 s_v0_1n 0 0 dk1_v0 dk1_v0 dapper_carry_pass_1$",
                     text, re.M)
    assert "vp_hi p_hi 0 1.8" in text


def test_carry_and_complement_move_apart_once_each_way():
    rising, falling = bench.pwl(1.8, 5.0), bench.pwl(1.8, 5.0, True)

    assert rising == "PWL(0 0 1n 0 1.04n 1.8 6n 1.8 6.04n 0)"
    assert falling == "PWL(0 1.8 1n 1.8 1.04n 0 6n 0 6.04n 1.8)"


@pytest.mark.parametrize("stages", [0, -1, 2.0, True])
def test_deck_refuses_a_segment_that_is_not_whole(stages):
    with pytest.raises(SizingError, match="whole number of stages"):
        bench.deck(TYPICAL, [SMALL], stages, "models.lib", cells())


def test_deck_refuses_a_corner_without_a_window():
    with pytest.raises(SizingError, match="no addition window for process ff at 1.8 V and 25 C"):
        bench.deck(Corner("ff", "ff", 1.8, 25.0, "x.lib"), [SMALL], 4, "models.lib", cells())


def test_deck_without_a_cell_fails():
    netlists = cells()
    del netlists[bench.KEEPER]

    with pytest.raises(ValueError, match="no netlist for dapper_keeper_1"):
        bench.deck(TYPICAL, [SMALL], 4, "models.lib", netlists)


def test_extracted_deck_takes_one_variant_without_sizes():
    text = bench.deck(TYPICAL, [SMALL], 4, "models.lib", cells(), sized=False)

    assert "xp3_w=0.42 xp4_w" not in text.split("* inverters")[1]
    with pytest.raises(SizingError, match="only the drawn variant"):
        bench.deck(TYPICAL, [SMALL, LARGE], 4, "models.lib", cells(), sized=False)


def test_drawn_reads_the_buffer_schematic():
    text = (REPOSITORY / "cells" / "dapper_carry_buf_1.cdl").read_text()
    widths = dict(re.findall(r"^(XP3|XN3) .* w=([0-9.]+) ", text, re.M))

    assert bench.drawn(REPOSITORY) == Variant(float(widths["XP3"]), float(widths["XN3"]))


def test_drawn_with_unequal_inverters_fails(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (REPOSITORY / "cells" / "dapper_carry_buf_1.cdl").read_text()
    (folder / "dapper_carry_buf_1.cdl").write_text(re.sub(r"^(XP4 .* w=)[0-9.]+", r"\g<1>1.5", text, flags=re.M))

    with pytest.raises(SizingError, match="differ in size"):
        bench.drawn(tmp_path)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def values(settle="4e-09", late=None):
    found = {f"q_{source}_v0": -1e-15 for source in bench.SUPPLIES}
    for index in range(len(bench.EDGES)):
        edge = bench.edge_ns(5.0, index)
        for segment in ("s", "t"):
            tag = f"{segment}_v0_e{index}"
            found[f"h_{tag}"] = (edge + 1) * 1e-9
            found[f"r_{tag}"] = (edge + 2) * 1e-9
            found[f"f_{tag}"] = (edge + 3) * 1e-9
    if late:
        found[late] = None
    return found


def test_result_takes_energy_per_cycle_and_times_from_each_segments_start():
    found = bench.result(0, SMALL, TYPICAL, 4, 5.0, values())

    assert found.energy["db"] == pytest.approx(1.8)
    assert found.energy_fj == pytest.approx(3.6)
    assert found.delay["s_v0_e0"] == pytest.approx(1 - bench.EDGE_NS / 2)
    assert found.delay["t_v0_e0"] == pytest.approx(0.0)
    assert found.settle["s_v0_e1"] == pytest.approx(3 - bench.EDGE_NS / 2)
    assert found.settle["t_v0_e1"] == pytest.approx(2.0)
    assert found.settled


@pytest.mark.parametrize("rising, falling", [(2.0, 3.0), (3.0, 2.0)])
def test_settling_takes_the_later_rail_in_either_order(rising, falling):
    found = values()
    edge = bench.edge_ns(5.0, 0)
    found["r_s_v0_e0"], found["f_s_v0_e0"] = (edge + rising) * 1e-9, (edge + falling) * 1e-9

    result = bench.result(0, SMALL, TYPICAL, 4, 5.0, found)

    assert result.settle["s_v0_e0"] == pytest.approx(3 - bench.EDGE_NS / 2)


def test_node_that_never_settles_is_late():
    found = bench.result(0, SMALL, TYPICAL, 4, 5.0, values(late="f_t_v0_e1"))

    assert found.settle["t_v0_e1"] == math.inf
    assert not found.settled


@pytest.mark.parametrize("name", ["q_db_v0", "h_s_v0_e0", "r_t_v0_e1"])
def test_result_with_a_missing_measurement_fails(name):
    found = values()
    del found[name]

    with pytest.raises(SpiceError, match="gave no"):
        bench.result(0, SMALL, TYPICAL, 4, 5.0, found)


@pytest.mark.parametrize("name", ["q_dk2_v0", "h_s_v0_e1"])
def test_result_with_a_failed_measurement_fails(name):
    with pytest.raises(SpiceError, match=f"{name} failed"):
        bench.result(0, SMALL, TYPICAL, 4, 5.0, values(late=name))


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_least_takes_the_smaller_energy_in_either_order(first, second):
    rows = everywhere(first, 12.0) + everywhere(second, 11.0)

    assert bench.least(rows, "tt") == second


@pytest.mark.parametrize("late", [("ss", 8), ("ss", 4), ("tt", 8)])
def test_least_passes_over_a_variant_late_anywhere(late):
    rows = everywhere(SMALL, 10.0, late) + everywhere(LARGE, 11.0)

    assert bench.least(rows, "tt") == LARGE


def test_ranking_sums_both_lengths():
    rows = everywhere(SMALL, 10.0) + everywhere(LARGE, 10.0)
    for found in rows:
        if found.variant == SMALL and found.stages == 8 and found.run == "confirm":
            found.energy["db"] += 2.0
        if found.variant == LARGE and found.stages == 4 and found.run == "confirm":
            found.energy["db"] += 1.0

    assert bench.ranked(rows, "tt", "confirm") == [LARGE, SMALL]


def test_least_without_a_settling_variant_fails():
    with pytest.raises(SizingError, match="no variant settles"):
        bench.least(everywhere(SMALL, late=("ss", 8)), "tt")


def test_variant_without_a_slow_row_does_not_fit():
    rows = [found for found in everywhere(SMALL) if found.corner != "ss"] + everywhere(LARGE, 20.0)

    assert bench.fitting(rows) == [LARGE]


def test_least_without_a_confirmation_run_fails():
    rows = [found for found in everywhere(SMALL) if found.run == "grid"]

    with pytest.raises(SizingError, match="no confirm run at tt"):
        bench.least(rows, "tt")


def read_back(results):
    """Results written to a record and read back as the datasheet reads them."""
    return [bench.from_row(found, 5.0 if found["corner"] == "tt" else 10.0)
            for found in bench.read_rows(bench.report("test", results))]


@pytest.mark.parametrize("first, second", [(SMALL, LARGE), (LARGE, SMALL)])
def test_least_read_back_takes_the_smaller_energy_in_either_order(first, second):
    rows = read_back(everywhere(first, 12.0) + everywhere(second, 11.0))

    assert bench.least(rows, "tt") == second


@pytest.mark.parametrize("late", [("ss", 8), ("tt", 4)])
def test_least_read_back_passes_over_a_variant_late_anywhere(late):
    rows = read_back(everywhere(SMALL, 10.0, late) + everywhere(LARGE, 11.0))

    assert bench.least(rows, "tt") == LARGE


def test_least_read_back_without_a_slow_row_fails():
    rows = read_back([found for found in everywhere(SMALL) if found.corner != "ss"])

    with pytest.raises(SizingError, match="no variant settles"):
        bench.least(rows, "tt")


# ------------------------------------------------------------------------------
# Rows read back from a record
# ------------------------------------------------------------------------------

def written_row(**changes):
    return bench.read_rows(bench.report("test", [row(SMALL, energy=10.0)]))[0] | changes


def test_row_reads_back_as_the_same_result():
    found = bench.from_row(written_row(), 5.0)

    assert (found.variant, found.corner, found.stages, found.run) == (SMALL, "tt", 4, "grid")
    assert (found.energy_fj, found.settled, found.worst_settle_ns) == (10.0, True, 1.0)
    assert bench.row_text(found).split()[5:10] == ["10.000", "5.000", "5.000", "1.000", "1.000"]


@pytest.mark.parametrize("total, fails", [("10.001", False), ("10.002", True), ("9.999", False), ("9.998", True)])
def test_row_total_at_and_just_past_the_rounding_of_its_parts(total, fails):
    if fails:
        with pytest.raises(SizingError, match="not the sum of its parts"):
            bench.from_row(written_row(energy_fj=total), 5.0)
    else:
        assert bench.from_row(written_row(energy_fj=total), 5.0).energy_fj == pytest.approx(float(total))


@pytest.mark.parametrize("settle, settled", [("5.0000", "yes"), ("5.0001", "no"), ("inf", "no")])
def test_row_settling_at_and_just_past_the_window(settle, settled):
    assert bench.from_row(written_row(settle_ns=settle, settled=settled), 5.0).settled is (settled == "yes")


@pytest.mark.parametrize("settle, settled", [("5.0001", "yes"), ("4.9999", "no")])
def test_row_whose_verdict_disagrees_with_the_window_fails(settle, settled):
    with pytest.raises(SizingError, match=f"settled is {settled}"):
        bench.from_row(written_row(settle_ns=settle, settled=settled), 5.0)


@pytest.mark.parametrize("changes", [{"energy_fj": "x"}, {"energy_fj": "inf"}, {"keepers_fj": ""}, {"stages": "4.5"}])
def test_garbled_row_fails(changes):
    with pytest.raises(SizingError, match="cannot read|not the sum of its parts"):
        bench.from_row(written_row(**changes), 5.0)


def test_row_without_a_column_fails():
    found = written_row()
    del found["buffer_fj"]

    with pytest.raises(SizingError, match="cannot read a row"):
        bench.from_row(found, 5.0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_reads_back():
    text = bench.report("title", [row(SMALL), row(LARGE, "ss", 8, 20.0, math.inf, 10.0)])

    rows = bench.read_rows(text)
    assert [found["pfet"] for found in rows] == ["0.42", "0.84"]
    assert rows[1]["settled"] == "no" and rows[1]["settle_ns"] == "inf"
    assert rows[0]["energy_fj"] == "10.000"


def test_report_with_a_short_row_fails_in_the_bench_s_terms():
    text = bench.report("title", [row(SMALL)]).rstrip() + "\ngrid tt 4 0.42\n"

    with pytest.raises(SizingError, match="cannot read row"):
        bench.read_rows(text)


@pytest.mark.parametrize("text", ["", "# title only\n", "run corner stages\n"])
def test_report_without_its_header_fails(text):
    with pytest.raises(SizingError):
        bench.read_rows(text)


# ------------------------------------------------------------------------------
# Against a hand calculation
# ------------------------------------------------------------------------------

# Switches for the inverters, resistors for the pass stages and capacitors for the keepers. Each segment node is
# one RC pole, so the figures have closed forms.
STAND_INS = {
    bench.BUFFER: """.subckt dapper_carry_buf_1 CI CI_N CO CO_N VGND VNB VPB VPWR xp3_w=0.42 xp4_w=0.42 xn3_w=0.42 xn4_w=0.42
S1 VPWR CO CI VGND switch
S2 CO VGND CI_N VGND switch
S3 VPWR CO_N CI_N VGND switch
S4 CO_N VGND CI VGND switch
.model switch sw vt=0.9 vh=0 ron=1 roff=1e12
.ends""",
    bench.CARRY: """.subckt dapper_carry_pass_1 P P_N CI CI_N G G_N CO CO_N VGND VNB VPB VPWR
R1 CI CO 1k
R2 CI_N CO_N 1k
.ends""",
    bench.KEEPER: """.subckt dapper_keeper_1 A A_N VGND VNB VPB VPWR
C1 A VGND 0.5p
C2 A_N VGND 0.5p
.ends""",
}


def test_one_stage_of_rc_matches_the_hand_figures(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")

    found = bench.simulate(TYPICAL, [SMALL], 1, models, STAND_INS, tmp_path / "run")[0]

    # one 0.5 pF node a rail, each charged once a cycle from the measured buffer's supply
    tau, vdd = 1e3 * 0.5e-12, TYPICAL.vdd
    assert found.energy_fj == pytest.approx(2 * 0.5e-12 * vdd ** 2 * 1e15, rel=0.01)
    assert found.delay["s_v0_e0"] == pytest.approx(tau * math.log(2) * 1e9, abs=0.01)
    assert found.delay["t_v0_e1"] == pytest.approx(tau * math.log(2) * 1e9, abs=0.01)
    assert found.worst_settle_ns == pytest.approx(tau * math.log(vdd / harness.SETTLE_V) * 1e9, abs=0.02)


def test_bench_without_ngspice_fails(tmp_path, monkeypatch):
    models = tmp_path / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        bench.simulate(TYPICAL, [SMALL], 1, models, STAND_INS, tmp_path / "run")
