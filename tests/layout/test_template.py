# ==============================================================================
# test_template.py  Grid units and cell width
# ==============================================================================

import pytest

from dapper.layout import template
from dapper.layout.template import check_cell_width, to_um, um


def test_um_round_trip():
    assert um(0.42) == 84
    assert to_um(84) == 0.42


@pytest.mark.parametrize("value", [0.001, 0.4175, 0.4201])
def test_um_refuses_off_grid(value):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        um(value)


@pytest.mark.parametrize("sites", [1, 2, 3, 6, 12])
def test_whole_sites_pass(sites):
    width = um(0.46 * sites)

    assert check_cell_width(width) == width
    assert width == sites * template.SITE_WIDTH


@pytest.mark.parametrize("sites", [1, 2, 3, 6, 12])
def test_one_grid_step_past_a_site_fails(sites):
    with pytest.raises(ValueError, match="not a multiple"):
        check_cell_width(um(0.46 * sites + 0.005))


@pytest.mark.parametrize("width", [0, -template.SITE_WIDTH])
def test_empty_width_fails(width):
    with pytest.raises(ValueError, match="not a multiple"):
        check_cell_width(width)
