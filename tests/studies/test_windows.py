# ==============================================================================
# test_windows.py  Addition windows from the kit's carry delay
# ==============================================================================

import math

import numpy as np
import pytest

from dapper.studies import windows
from dapper.studies.windows import WindowError, addition_window_ns
from dapper.views.liberty import Table

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]


def linear(constant, per_slew, per_load):
    """A table that is linear in slew and load, so that interpolation between its points is exact."""
    values = [[constant + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]
    return Table(SLEWS, LOADS, np.array(values))


def tables(rise=(0.10, 0.5, 20.0), fall=(0.20, 2.0, 30.0), rise_slew=(0.04, 0.0, 10.0),
           fall_slew=(0.06, 0.0, 5.0)):
    return {"cell_rise": linear(*rise), "cell_fall": linear(*fall), "rise_transition": linear(*rise_slew),
            "fall_transition": linear(*fall_slew)}


# ------------------------------------------------------------------------------
# Kit corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, corner", [
    ("sky130_fd_sc_hd__tt_025C_1v80.lib", ("tt", 1.8, 25)),
    ("sky130_fd_sc_hd__ss_n40C_1v60.lib", ("ss", 1.6, -40)),
    ("sky130_fd_sc_hd__ff_100C_1v95.lib", ("ff", 1.95, 100)),
    ("sky130_fd_sc_hd__ss_n40C_1v28.lib", ("ss", 1.28, -40)),
])
def test_corner_is_read_from_the_file_name(name, corner):
    assert windows.corner_of(name) == corner


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib", "sky130_fd_sc_hd__fs_025C_1v80.lib",
                                  "nokit__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib.bak"])
def test_file_that_is_no_plain_corner_is_passed_over(name):
    assert windows.corner_of(name) is None


def test_missing_liberty_folder_fails(tmp_path):
    with pytest.raises(WindowError, match="folder not found"):
        windows.kit_corners(tmp_path / "lib")


def test_folder_with_no_corner_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib").write_text("")

    with pytest.raises(WindowError, match="no corner of sky130_fd_sc_hd"):
        windows.kit_corners(tmp_path)


def test_folder_without_the_slow_corner_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("")

    with pytest.raises(WindowError, match="no Liberty at the slow corner ss at 1.6 V and 100 C"):
        windows.kit_corners(tmp_path)


# ------------------------------------------------------------------------------
# Ripple delay
# ------------------------------------------------------------------------------

def test_ripple_delay_against_a_hand_calculation():
    # rise slew 0.04 + 10 x 0.005 = 0.09 ns, delay 0.10 + 0.5 x 0.09 + 20 x 0.005 = 0.245 ns
    # fall slew 0.06 + 5 x 0.005 = 0.085 ns, delay 0.20 + 2 x 0.085 + 30 x 0.005 = 0.52 ns
    assert windows.ripple_delay_ns(tables(), 0.005) == pytest.approx((0.245 + 0.52) / 2)


def test_ripple_delay_takes_each_edge_with_its_own_slew():
    # with the slews swapped, 0.10 + 0.5 x 0.085 + 0.1 = 0.2425 ns and 0.20 + 2 x 0.09 + 0.15 = 0.53 ns
    swapped = tables(rise_slew=(0.06, 0.0, 5.0), fall_slew=(0.04, 0.0, 10.0))

    assert windows.ripple_delay_ns(swapped, 0.005) == pytest.approx((0.2425 + 0.53) / 2)


def test_ripple_slew_settles_where_it_feeds_back():
    # slew = 0.02 + 0.5 slew settles at 0.04 ns, so the rise delay is 0.10 + 0.5 x 0.04 = 0.12 ns
    found = tables(rise=(0.10, 0.5, 0.0), fall=(0.10, 0.5, 0.0), rise_slew=(0.02, 0.5, 0.0),
                   fall_slew=(0.02, 0.5, 0.0))

    assert windows.ripple_delay_ns(found, 0.005) == pytest.approx(0.12, abs=1e-5)


def test_slew_that_does_not_settle_fails():
    # slew = 0.005 + 0.99 slew creeps toward 0.5 ns, and is still 1.4 ps from its last value after 30 stages
    creeping = tables(fall_slew=(0.005, 0.99, 0.0))

    with pytest.raises(WindowError, match="fall slew of a ripple does not settle within 30 stages"):
        windows.ripple_delay_ns(creeping, 0.005)


def test_slew_that_leaves_the_table_fails():
    with pytest.raises(ValueError, match="outside the table's grid"):
        windows.ripple_delay_ns(tables(rise_slew=(0.01, 1.2, 0.0)), 0.005)


def test_negative_delay_fails():
    with pytest.raises(WindowError, match="not a positive number"):
        windows.ripple_delay_ns(tables(fall=(-1.0, 0.0, 0.0)), 0.005)


class Timing:
    def __init__(self, attributes, groups):
        self.attributes, self.groups = attributes, groups


class Group:
    def __init__(self, kind):
        self.kind = kind


class Pin:
    def __init__(self, timings):
        self.timings = timings

    def each(self, kind):
        return self.timings


class Cell:
    path = "nokit.lib"

    def __init__(self, timings):
        self.timings = timings

    def pin(self, name):
        return Pin(self.timings)

    def table(self, group):
        return group.kind


def test_carry_tables_take_only_the_carry_in_arc():
    kinds = [Group(kind) for kind in windows.TABLES]
    cell = Cell([Timing({"related_pin": "A", "timing_sense": "positive_unate"}, [Group("cell_rise")]),
                 Timing({"related_pin": "CIN", "timing_sense": "positive_unate"}, kinds)])

    assert windows.carry_tables(cell) == {kind: kind for kind in windows.TABLES}


def test_carry_arc_without_a_table_fails():
    kinds = [Group(kind) for kind in windows.TABLES if kind != "fall_transition"]
    cell = Cell([Timing({"related_pin": "CIN", "timing_sense": "positive_unate"}, kinds)])

    with pytest.raises(WindowError, match="COUT from CIN has no fall_transition"):
        windows.carry_tables(cell)


def test_carry_arc_that_inverts_fails():
    kinds = [Group(kind) for kind in windows.TABLES]
    cell = Cell([Timing({"related_pin": "CIN", "timing_sense": "negative_unate"}, kinds)])

    with pytest.raises(WindowError, match="is not positive unate"):
        windows.carry_tables(cell)


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay, window", [
    (0.600, 10),
    (0.600 * 1.0001, 11),
    (0.600 * 1.2, 12),
    (0.600 * 1.2001, 13),
    (0.600 * 0.5, 5),
    (0.600 * 0.5001, 6),
    (0.600 * 0.2, 5),
    (0.600 * 3.9, 39),
])
def test_window_scales_the_slow_corners_and_rounds_up(delay, window):
    assert windows.window_ns(delay, 0.600) == window


@pytest.mark.parametrize("delay, slow", [(0.0, 0.6), (0.3, 0.0), (-0.3, 0.6), (math.nan, 0.6)])
def test_delay_that_gives_no_window_fails(delay, slow):
    with pytest.raises(WindowError, match="give no window"):
        windows.window_ns(delay, slow)


def test_table_holds_the_rule_applied_to_the_kit():
    found = windows.windows(windows.kit_folder())

    assert {corner: window for corner, (window, _) in found.items()} == windows.ADDITION_WINDOW_NS
    assert found[("tt", 1.8, 25)][0] == 5
    assert found[windows.SLOW_CORNER][0] == 10


def test_kit_folder_needs_pdk_root():
    with pytest.raises(WindowError, match="PDK_ROOT is not set"):
        windows.kit_folder({})


def test_table_lines_give_window_and_delay():
    lines = windows.table_lines({("ss", 1.6, -40): (12, 0.6581), ("ff", 1.95, 100): (5, 0.1635)})

    assert lines == ["ADDITION_WINDOW_NS = {",
                     '    ("ff", 1.95,  100):    5,    #  163.5 ps',
                     '    ("ss", 1.60,  -40):   12,    #  658.1 ps',
                     "}"]


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(windows.ADDITION_WINDOW_NS))
def test_every_kit_corner_has_its_window(corner):
    assert addition_window_ns(*corner) == windows.ADDITION_WINDOW_NS[corner]


@pytest.mark.parametrize("process, vdd, temp, window", [
    ("tt", 1.8, 25.0, 5), ("ss", 1.6, 100.0, 10), ("ss", 1.6, -40.0, 12), ("ff", 1.95, -40.0, 5),
    ("fs", 1.6, 100.0, 10), ("sf", 1.6, -40.0, 12)])
def test_window_is_looked_up_by_section_supply_and_temperature(process, vdd, temp, window):
    assert addition_window_ns(process, vdd, temp) == window


@pytest.mark.parametrize("vdd, temp", [(1.6 + 5e-7, 100.0), (1.6, 100.0 - 5e-7)])
def test_lookup_takes_a_value_within_its_tolerance(vdd, temp):
    assert addition_window_ns("ss", vdd, temp) == 10


@pytest.mark.parametrize("process, vdd, temp", [
    ("ss", 1.6 + 2e-6, 100.0), ("ss", 1.6, 100.0 + 2e-6), ("ss", 1.8, 25.0), ("tt", 1.6, 100.0),
    ("fs", 1.8, 25.0), ("nokit", 1.8, 25.0)])
def test_corner_with_no_window_fails(process, vdd, temp):
    with pytest.raises(ValueError, match=f"no addition window for process {process} at {vdd:g} V"):
        addition_window_ns(process, vdd, temp)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_check_passes_on_the_committed_table(capsys):
    assert windows.main(["--check"]) == 0
    assert '    ("ss", 1.60,  100):   10,' in capsys.readouterr().out


def test_check_fails_where_the_table_differs(monkeypatch, capsys):
    changed = dict(windows.ADDITION_WINDOW_NS) | {("ss", 1.6, -40): 11}
    monkeypatch.setattr(windows, "ADDITION_WINDOW_NS", changed)

    assert windows.main(["--check"]) == 1
    assert capsys.readouterr().err == ("dapper.studies.windows: the windows differ at ss at 1.6 V and -40 C, 11 in "
                                       "the table and 12 by the rule\n")


def test_check_fails_where_the_table_lacks_a_corner(monkeypatch, capsys):
    changed = {corner: window for corner, window in windows.ADDITION_WINDOW_NS.items() if corner[0] != "ff"}
    monkeypatch.setattr(windows, "ADDITION_WINDOW_NS", changed)

    assert windows.main(["--check"]) == 1
    assert "ff at 1.95 V and 100 C, None in the table and 5 by the rule" in capsys.readouterr().err


def test_garbled_kit_liberty_fails_the_command(tmp_path, monkeypatch, capsys):
    folder = tmp_path / windows.KIT_LIBERTY
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__ss_100C_1v60.lib").write_text('library (nokit) {\n  cell ("sky130_fd_sc_hd__fa_1") {\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    assert windows.main([]) == 1
    assert "dapper.studies.windows:" in capsys.readouterr().err
