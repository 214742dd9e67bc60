# ==============================================================================
# test_crosscheck_liberty.py  Liberty point of the XOR2 against kit drivers
# ==============================================================================

import re
from pathlib import Path

import pytest

from dapper.studies import crosscheck
from dapper.studies.crosscheck import CrosscheckError
from dapper.views import liberty

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL    = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"

BUFFER = """\
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends"""

KIT = f"""\
* kit cells
.subckt sky130_fd_sc_hd__buf_16 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

{BUFFER}

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

# Each table's grid centre (55 ps, 4 fF) sits halfway along both axes, so a lookup there gives the mean.
TEMPLATE = """\
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.003, 0.005");"""


def table(kind, values):
    rows = ", ".join(f'"{a:g}, {b:g}"' for a, b in values)
    return f"        {kind} (grid) {{ values ({rows}); }}"


def group(kind, related, when, tables):
    return "\n".join([f"      {kind} () {{", f'        related_pin : "{related}";', f'        when : "{when}";']
                     + tables + ["      }"])


def write_library(path, x_rise=(0.10, 0.13, 0.12, 0.15), x_fall=(0.05, 0.06, 0.06, 0.07), drop=()):
    """A two-by-two XOR2 with decoy groups from A when B and from A_N."""
    def pairs(values):
        return [values[:2], values[2:]]

    x_groups = [
        group("internal_power", "A", "!B", [table("rise_power", pairs((0.010, 0.012, 0.011, 0.013))),
                                            table("fall_power", pairs((0.009, 0.011, 0.010, 0.012)))]),
        group("internal_power", "A", "B", [table("rise_power", pairs((0.1, 0.1, 0.1, 0.1))),
                                           table("fall_power", pairs((0.1, 0.1, 0.1, 0.1)))]),
        group("timing", "A", "!B", [table("cell_rise", pairs(x_rise)), table("cell_fall", pairs(x_fall))]),
        group("timing", "A_N", "B", [table("cell_rise", pairs((1, 1, 1, 1))),
                                     table("cell_fall", pairs((1, 1, 1, 1)))]),
    ]
    x_n_groups = [
        group("internal_power", "A", "!B", [table("rise_power", pairs((0.007, 0.009, 0.008, 0.010))),
                                            table("fall_power", pairs((0.008, 0.010, 0.009, 0.011)))]),
    ]
    text = "\n".join(["library (test) {", "  delay_model : table_lookup;",
                      "  lu_table_template (grid) {", TEMPLATE, "  }",
                      "  cell (dapper_xor2_1) {",
                      "    pin (X) {", "      direction : output;", *x_groups, "    }",
                      "    pin (X_N) {", "      direction : output;", *x_n_groups, "    }",
                      "  }", "}"]) + "\n"
    for piece in drop:
        text = text.replace(piece, "")
    path.write_text(text)
    return path


def figures(**changes):
    values = {"rise_skew_ps": 2.3, "fall_skew_ps": -2.0,
              "rise_slew_ps": 55, "rise_slew_n_ps": 16, "rise_delay_ps": 125, "rise_energy_fj": 20.0,
              "fall_slew_ps": 55, "fall_slew_n_ps": 62, "fall_delay_ps": 60, "fall_energy_fj": 21.0}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.fixture
def point(tmp_path, stand_in, check_context):
    """A context with a kit, a library and a stand-in ngspice that prints the given log."""
    models = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    kit = tmp_path / "pdk" / "sky130A" / crosscheck.POINT_KIT_SPICE
    kit.parent.mkdir(parents=True)
    kit.write_text(KIT)
    library = write_library(tmp_path / "point.lib")
    log = tmp_path / "printed.log"

    def make(text, library=library):
        log.write_text(text)
        stand_in(f"cat '{log}'")
        return check_context(models=models, library=library, folder=tmp_path / "runs" / "liberty_point")
    return make


def by_name(found):
    return {comparison.name: comparison for comparison in found}


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def test_kit_subcircuits_copies_only_the_named_cell(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)

    assert crosscheck.kit_subcircuits(path, ["sky130_fd_sc_hd__buf_1"]) == BUFFER + "\n"


def test_kit_subcircuits_missing_cell_fails_in_the_check_s_terms(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)

    with pytest.raises(CrosscheckError, match="0 definitions of sky130_fd_sc_hd__buf_2"):
        crosscheck.kit_subcircuits(path, ["sky130_fd_sc_hd__buf_2"])


# ------------------------------------------------------------------------------
# Liberty tables
# ------------------------------------------------------------------------------

def test_arc_table_picks_related_pin_and_state(tmp_path):
    cell = liberty.read_cell(write_library(tmp_path / "point.lib"), "dapper_xor2_1")

    found = crosscheck.arc_table(cell, "X", "timing", "cell_fall", "A", "!B")

    assert found.at(0.055, 0.004) == pytest.approx(0.06)


def test_arc_table_of_the_committed_liberty():
    # by hand from the cell_fall rows at 10 and 40 ps, between 2 and 5 fF
    cell = liberty.read_cell(TYPICAL, "dapper_xor2_1")
    rows = [0.032284 + (0.049618 - 0.032284) * 2 / 3, 0.045292 + (0.062119 - 0.045292) * 2 / 3]
    expected = rows[0] + (rows[1] - rows[0]) * (0.0161 - 0.01) / 0.03

    found = crosscheck.arc_table(cell, "X", "timing", "cell_fall", "A", "!B").at(0.0161, 0.004)

    assert found == pytest.approx(expected, rel=1e-9)


def test_arc_table_missing_group(tmp_path):
    cell = liberty.read_cell(write_library(tmp_path / "point.lib"), "dapper_xor2_1")

    with pytest.raises(CrosscheckError, match="X_N has 0 timing groups from A when !B"):
        crosscheck.arc_table(cell, "X_N", "timing", "cell_rise", "A", "!B")


def test_arc_table_missing_table(tmp_path):
    library = write_library(tmp_path / "point.lib", drop=[table("cell_fall", [(0.05, 0.06), (0.06, 0.07)])])
    cell = liberty.read_cell(library, "dapper_xor2_1")

    with pytest.raises(CrosscheckError, match="X has 0 cell_fall tables from A when !B"):
        crosscheck.arc_table(cell, "X", "timing", "cell_fall", "A", "!B")


def test_arc_table_without_values(tmp_path):
    library = write_library(tmp_path / "point.lib")
    library.write_text(library.read_text().replace('values ("0.05, 0.06", "0.06, 0.07");', ""))
    cell = liberty.read_cell(library, "dapper_xor2_1")

    with pytest.raises(ValueError, match="lacks its indices or values"):
        crosscheck.arc_table(cell, "X", "timing", "cell_fall", "A", "!B")


# ------------------------------------------------------------------------------
# Comparisons with a stand-in ngspice
# ------------------------------------------------------------------------------

def test_point_figures_and_pairing(point):
    found = by_name(crosscheck.liberty_point(point(figures())))

    assert [(name, c.project, c.second, c.unit) for name, c in found.items()] == [
        ("point_delay_rise", pytest.approx(125.0), 125.0, "ps"),
        ("point_energy_rise", pytest.approx(11.5 + 9.5), 20.0, "fJ"),
        ("point_delay_fall", pytest.approx(60.0), 60.0, "ps"),
        ("point_energy_fall", pytest.approx(10.5 + 8.5), 21.0, "fJ")]
    assert all(c.agrees for c in found.values())


def test_point_writes_the_drivers_and_load(point):
    context = point(figures())

    crosscheck.liberty_point(context)

    assert (context.folder / "kit_drivers.spice").read_text() == BUFFER + "\n"
    deck = (context.folder / "deck.sp").read_text()
    assert ".param vdd=1.8 load=4e-15" in deck
    assert f'.include "{crosscheck.DECKS / "liberty.sp"}"' in deck


@pytest.mark.parametrize("edge, project", [("rise", 125.0), ("fall", 60.0)])
@pytest.mark.parametrize("share, agrees", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_point_delay_just_inside_and_past(point, edge, project, share, agrees):
    found = by_name(crosscheck.liberty_point(point(figures(**{f"{edge}_delay_ps": project * share}))))

    assert found[f"point_delay_{edge}"].agrees is agrees


@pytest.mark.parametrize("edge, project", [("rise", 21.0), ("fall", 19.0)])
@pytest.mark.parametrize("share, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_point_energy_just_inside_and_past(point, edge, project, share, agrees):
    found = by_name(crosscheck.liberty_point(point(figures(**{f"{edge}_energy_fj": project * share}))))

    assert found[f"point_energy_{edge}"].agrees is agrees


def test_point_swapped_edges_differ(point):
    found = by_name(crosscheck.liberty_point(point(figures(rise_delay_ps=60, fall_delay_ps=125))))

    assert not found["point_delay_rise"].agrees
    assert not found["point_delay_fall"].agrees


def test_point_factor_of_two_differs(point):
    found = by_name(crosscheck.liberty_point(point(figures(rise_energy_fj=42.0, fall_energy_fj=9.5))))

    assert not found["point_energy_rise"].agrees
    assert not found["point_energy_fall"].agrees


def test_point_looks_up_each_edge_at_its_own_slew(tmp_path, point):
    # cell_rise grows with slew alone, so the rise edge's slew must be the one read
    library = write_library(tmp_path / "slope.lib", x_rise=(0.1, 0.1, 0.2, 0.2))

    found = by_name(crosscheck.liberty_point(point(figures(rise_slew_ps=10, fall_slew_ps=100), library)))

    assert found["point_delay_rise"].project == pytest.approx(100.0)


@pytest.mark.parametrize("skew, fails", [(4.99, False), (5.01, True), (-4.99, False), (-5.01, True)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_point_rails_must_switch_together(point, edge, skew, fails):
    context = point(figures(**{f"{edge}_skew_ps": skew}))

    if fails:
        with pytest.raises(CrosscheckError, match=f"ps apart on the {edge}"):
            crosscheck.liberty_point(context)
    else:
        crosscheck.liberty_point(context)


def test_point_slew_outside_the_grid(point):
    with pytest.raises(ValueError, match="outside the table's grid"):
        crosscheck.liberty_point(point(figures(fall_slew_ps=8)))


def test_point_missing_figure(point):
    text = "".join(line + "\n" for line in figures().splitlines() if not line.startswith("fall_energy_fj"))

    with pytest.raises(CrosscheckError, match="no figure fall_energy_fj"):
        crosscheck.liberty_point(point(text))


def test_point_garbled_figure(point):
    with pytest.raises(CrosscheckError, match="cannot read 'rise_delay_ps = 1.2e-10s'"):
        crosscheck.liberty_point(point(figures(rise_delay_ps="1.2e-10s")))


def test_point_not_a_number(point):
    with pytest.raises(CrosscheckError, match="nan is not a number"):
        crosscheck.liberty_point(point(figures(rise_energy_fj="nan")))


def test_point_without_the_kit(point):
    context = point(figures())
    (context.models.parents[2] / crosscheck.POINT_KIT_SPICE).unlink()

    with pytest.raises(CrosscheckError, match="sky130_fd_sc_hd.spice: file not found"):
        crosscheck.liberty_point(context)


def test_point_without_the_liberty(tmp_path, point):
    context = point(figures(), tmp_path / "none.lib")

    with pytest.raises(CrosscheckError, match="liberty_point: .*none.lib: file not found"):
        crosscheck.run_check("liberty_point", context)


def test_point_unreadable_liberty_group(tmp_path, point):
    library = write_library(tmp_path / "open.lib")
    library.write_text(library.read_text().replace("    pin (X_N) {", "    pin (X_N) {{"))

    with pytest.raises(CrosscheckError, match="liberty_point: .*open.lib: cell dapper_xor2_1"):
        crosscheck.run_check("liberty_point", point(figures(), library))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_prints_every_figure_the_check_reads():
    text = (crosscheck.DECKS / "liberty.sp").read_text()
    names = {name for line in re.findall(r"^print (.+)$", text, flags=re.M) for name in line.split()}

    assert names == {f"{edge}_{name}" for edge in ("rise", "fall")
                     for name in ("skew_ps", "slew_ps", "slew_n_ps", "delay_ps", "energy_fj")}
