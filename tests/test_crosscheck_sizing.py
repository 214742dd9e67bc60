# ==============================================================================
# test_crosscheck_sizing.py  Input energy of the sizing bench against Liberty
# ==============================================================================

from pathlib import Path

import pytest

from dapper import crosscheck, liberty, sizing
from dapper.crosscheck import CrosscheckError
from dapper.sizing import Result, Variant

REPOSITORY = Path(__file__).resolve().parents[1]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
CAPACITANCE_FF = liberty.read_cell(TYPICAL, "dapper_to_dual_1").pin("A").number("capacitance") * 1e3
DRAWN = Variant(0.64, 0.42, 0.64, 0.42)


def row(input_fj, corner="tt_025C_1v80", ratio=1, run="grid"):
    found = Result(Variant(*DRAWN.converter, ratio=ratio), corner, 5.0, run)
    found.energy = {"dc": 0.0, "dp": 0.0, "dk": 0.0, "dx": 0.0, "cin": 0.0, "a": input_fj, "b": input_fj}
    found.delay = {"p_v0_e0": 0.2}
    found.settle = {"p_v0_e0": 0.3}
    found.fall = {"pn_v0_e0": 0.0}
    return found


@pytest.fixture
def records(tmp_path, check_context):
    def make(rows):
        folder = tmp_path / "runs"
        folder.mkdir(exist_ok=True)
        (folder / crosscheck.SIZING_RECORD).write_text(sizing.report("test", rows))
        return check_context(records=folder, library=TYPICAL)
    return make


def test_input_energy_is_the_pin_capacitance_times_vdd_squared(records):
    second = CAPACITANCE_FF * 1.8 ** 2
    found = crosscheck.sizing_input(records([row(second * 1.01), row(1.0, "ss_100C_1v60"), row(1.0, ratio=2)]))

    assert found[0].agrees
    assert found[0].second == pytest.approx(second)
    assert found[0].project == pytest.approx(second * 1.01, abs=1e-3)


# The bound is a share of the project's figure, so it ends at 1/1.1 and 1/0.9 times the second. The record keeps
# three decimals of a fJ, so each case stands about 0.2% inside or past its end.
@pytest.mark.parametrize("share, agrees", [(1.110, True), (1.113, False), (0.910, True), (0.908, False)])
def test_input_energy_just_inside_and_past(records, share, agrees):
    second = CAPACITANCE_FF * 1.8 ** 2
    assert crosscheck.sizing_input(records([row(second * share)]))[0].agrees is agrees


def test_input_energy_counted_per_edge_differs(records):
    second = CAPACITANCE_FF * 1.8 ** 2
    assert not crosscheck.sizing_input(records([row(second * 2)]))[0].agrees
    assert not crosscheck.sizing_input(records([row(second / 2)]))[0].agrees


def test_input_energy_without_the_record_fails(check_context, tmp_path):
    with pytest.raises(CrosscheckError, match="file not found"):
        crosscheck.sizing_input(check_context(records=tmp_path / "none", library=TYPICAL))


def test_input_energy_without_a_row_at_the_corner_fails(records):
    with pytest.raises(CrosscheckError, match="0 rows of the drawn point"):
        crosscheck.sizing_input(records([row(5.0, "ss_100C_1v60")]))


def test_input_energy_with_two_rows_fails(records):
    with pytest.raises(CrosscheckError, match="2 rows of the drawn point"):
        crosscheck.sizing_input(records([row(5.0), row(5.1)]))


def test_input_energy_garbled_fails(records):
    context = records([row(5.0)])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text().replace(" 5.000 ", " 5.0x0 "))
    with pytest.raises(CrosscheckError, match="cannot read input_fj"):
        crosscheck.sizing_input(context)


def test_input_energy_of_a_short_row_fails(records):
    context = records([row(5.0)])
    path = context.records / crosscheck.SIZING_RECORD
    path.write_text(path.read_text() + "grid tt_025C_1v80 0.64\n")
    with pytest.raises(CrosscheckError, match="cannot read row"):
        crosscheck.sizing_input(context)
