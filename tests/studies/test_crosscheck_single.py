# ==============================================================================
# test_crosscheck_single.py  Output buffer bench against Liberty and a hand sum
# ==============================================================================

from pathlib import Path

import pytest

from dapper.studies import crosscheck, single
from dapper.studies.crosscheck import CrosscheckError
from dapper.studies.single import Result

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
DRAWN = single.drawn(REPOSITORY)
INVERTER_PF = 0.0023

KIT = f"""\
library (nokit) {{
  cell (sky130_fd_sc_hd__inv_1) {{
    area : 3.75;
    pin (A) {{
      direction : input;
      capacitance : {INVERTER_PF};
    }}
  }}
}}
"""


def row(cap_a=1.6, cap_an=1.6, rise=0.12, fall=0.07, cell_fj=20.0, corner="tt_025C_1v80", run="extracted",
        variant=DRAWN):
    found = Result(variant, corner, 5.0, run)
    found.energy = {"cell": cell_fj * single.CYCLES, "keeper": 0.0, "driver": 0.0, "input": 0.0, "held": 0.0,
                    "load": 2.0}
    found.delay = {"rise": rise, "fall": fall}
    found.slew = {"rise": 0.06, "fall": 0.17}
    found.settle = {"rise": 0.4, "fall": 0.3}
    found.cap_a, found.cap_an = cap_a, cap_an
    return found


@pytest.fixture
def records(tmp_path, check_context):
    kit = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    def make(rows):
        folder = tmp_path / "runs"
        folder.mkdir(exist_ok=True)
        (folder / crosscheck.SINGLE_RECORD).write_text(single.report("test", rows))
        return check_context(records=folder, library=TYPICAL, models=models, root=REPOSITORY)
    return make


def seconds(records):
    return {c.name: c.second for c in crosscheck.single_point(records([row()]))}


def found(records, **given):
    return {c.name: c for c in crosscheck.single_point(records([row(**given)]))}


def test_second_figures_come_from_liberty_and_the_load(records):
    second = seconds(records)

    assert set(second) == {"single_cap_a", "single_cap_an", "single_delay_rise", "single_delay_fall",
                           "single_energy"}
    assert second["single_cap_a"] == pytest.approx(1.64, abs=0.05)
    assert second["single_delay_rise"] > 1.2 * second["single_delay_fall"]
    assert second["single_energy"] > (single.WIRE_FF + INVERTER_PF * 1e3) * 1.8 ** 2


# The bound is a share of the project's figure, so it ends at 1/1.1 and 1/0.9 times the second.
@pytest.mark.parametrize("share, agrees", [(1.0 / 1.099, True), (1.0 / 1.101, False),
                                           (1.0 / 0.901, True), (1.0 / 0.899, False)])
def test_rail_capacitance_just_inside_and_past(records, share, agrees):
    second = seconds(records)["single_cap_an"]

    assert found(records, cap_an=second * share)["single_cap_an"].agrees is agrees


def test_rail_capacitance_off_by_a_factor_of_two_differs(records):
    second = seconds(records)["single_cap_a"]

    assert not found(records, cap_a=second * 2)["single_cap_a"].agrees
    assert not found(records, cap_a=second / 2)["single_cap_a"].agrees


def test_delays_of_swapped_edges_differ(records):
    second = seconds(records)
    swapped = found(records, rise=second["single_delay_fall"] / 1e3, fall=second["single_delay_rise"] / 1e3)

    assert not swapped["single_delay_rise"].agrees


def test_delays_in_their_own_edges_agree(records):
    second = seconds(records)
    same = found(records, rise=second["single_delay_rise"] / 1e3, fall=second["single_delay_fall"] / 1e3)

    assert same["single_delay_rise"].agrees and same["single_delay_fall"].agrees


@pytest.mark.parametrize("share, agrees", [(1.0 / 1.149, True), (1.0 / 1.151, False)])
def test_cell_energy_just_inside_and_past(records, share, agrees):
    second = seconds(records)["single_energy"]

    assert found(records, cell_fj=second * share)["single_energy"].agrees is agrees


def test_cell_energy_counted_per_edge_differs(records):
    second = seconds(records)["single_energy"]

    assert not found(records, cell_fj=second / 2)["single_energy"].agrees
    assert not found(records, cell_fj=second * 2)["single_energy"].agrees


def test_without_the_record_fails(check_context, tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.single_point(check_context(records=tmp_path / "none", library=TYPICAL, root=REPOSITORY))


def test_without_a_row_of_the_drawn_cell_fails(records):
    other = single.Variant(0.42, 0.42, "gates", 0.47, 0.47)
    with pytest.raises(CrosscheckError, match="0 rows of the drawn"):
        crosscheck.single_point(records([row(variant=other), row(corner="ss_100C_1v60")]))


def test_with_two_rows_of_the_drawn_cell_fails(records):
    with pytest.raises(CrosscheckError, match="2 rows of the drawn"):
        crosscheck.single_point(records([row(), row(cap_a=1.7)]))


def test_schematic_rows_are_not_taken_for_the_extracted_cell(records):
    with pytest.raises(CrosscheckError, match="0 rows of the drawn"):
        crosscheck.single_point(records([row(run="grid")]))


def test_garbled_record_fails(records):
    context = records([row()])
    path = context.records / crosscheck.SINGLE_RECORD
    path.write_text(path.read_text().replace(" 1.6000 ", " 1.6O00 ", 1))
    with pytest.raises(CrosscheckError, match="cannot read a row"):
        crosscheck.single_point(context)


def test_without_the_kit_library_fails(records):
    context = records([row()])
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.single_point(crosscheck.Context(**(context.__dict__ | {"models": Path("/nokit/a/b/c.lib")})))
