# ==============================================================================
# test_crosscheck_windows.py  Kit full adder carry delay against its SPICE
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from dapper.simulation import ngspice
from dapper.studies import crosscheck, windows
from dapper.studies.crosscheck import CrosscheckError

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS     = REPOSITORY / "signoff" / "dapper.limits.toml"
LIBERTY    = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
MODELS     = "sky130A/libs.tech/combined/sky130.lib.spice"

ADDER = """\
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X24 COUT a_76_199# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X25 COUT a_76_199# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends"""

KIT = f"""\
* kit cells
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
X24 COUT a_79_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

{ADDER}

.subckt sky130_fd_sc_hd__fah_1 A B CI VGND VNB VPB VPWR COUT SUM
X0 VGND A a_1_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""

EXTRACTED = """\
* sky130_fd_sc_hd__fa_1, extracted by Magic
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT a_76_199 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.65 l=0.15
C0 COUT VGND 1.2e-16
.ends sky130_fd_sc_hd__fa_1
"""

# Every transition is 0.1 ns, so each edge's slew settles at once and the delays are the tables' own values,
# rise 300 ps, fall 800 ps and their mean 550 ps.
RISE_PS, FALL_PS, MEAN_PS = 300.0, 800.0, 550.0


def table(kind, value):
    return (f"        {kind} (grid) {{ values (\"{value:g}, {value:g}\", \"{value:g}, {value:g}\"); }}")


def write_liberty(path, rise=RISE_PS / 1e3, fall=FALL_PS / 1e3):
    """A two-by-two fa_1 with a decoy arc from A."""
    def timing(related, tables):
        return ["      timing () {", f'        related_pin : "{related}";', "        timing_sense : positive_unate;",
                *tables, "      }"]

    arcs = timing("A", [table(kind, 1.0) for kind in windows.TABLES])
    arcs += timing("CIN", [table("cell_rise", rise), table("cell_fall", fall),
                           table("rise_transition", 0.1), table("fall_transition", 0.1)])
    text = "\n".join(["library (nokit) {", "  delay_model : table_lookup;",
                      "  lu_table_template (grid) {", "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;", '    index_1 ("0.01, 0.5");',
                      '    index_2 ("0.001, 0.01");', "  }",
                      "  cell (sky130_fd_sc_hd__fa_1) {",
                      "    pin (CIN) {", "      direction : input;", "      capacitance : 0.004;", "    }",
                      "    pin (COUT) {", "      direction : output;", *arcs, "    }",
                      "  }", "}"]) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def figures(**changes):
    values = {"rise_slew_ps": 57, "fall_slew_ps": 74, "rise_delay_ps": RISE_PS, "fall_delay_ps": FALL_PS,
              "layout_rise_slew_ps": 111, "layout_fall_slew_ps": 140, "layout_rise_delay_ps": RISE_PS,
              "layout_fall_delay_ps": FALL_PS}
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.fixture
def kit(tmp_path, monkeypatch, stand_in, check_context):
    """A context on a made-up kit under PDK_ROOT and a stand-in ngspice that prints the given log."""
    root = tmp_path / "pdk"
    monkeypatch.setenv("PDK_ROOT", str(root))
    write_liberty(root / LIBERTY)
    models = root / MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    spice = root / "sky130A" / crosscheck.POINT_KIT_SPICE
    spice.parent.mkdir(parents=True)
    spice.write_text(KIT)
    log = tmp_path / "printed.log"
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sky130_fd_sc_hd__fa_1.spice").write_text(EXTRACTED)

    def make(text=None, limits=LIMITS):
        log.write_text(figures() if text is None else text)
        stand_in(f"cat '{log}'")
        return check_context(models=models, limits=limits, folder=tmp_path / "runs" / "windows")
    return make


def by_name(found):
    return {comparison.name: comparison for comparison in found}


# ------------------------------------------------------------------------------
# Figures and the deck
# ------------------------------------------------------------------------------

def test_figures_and_pairing(kit):
    found = by_name(crosscheck.carry_delay(kit()))

    assert [(name, c.project, c.second, c.unit) for name, c in found.items()] == [
        ("carry_delay_rise", pytest.approx(RISE_PS), RISE_PS, "ps"),
        ("carry_delay_fall", pytest.approx(FALL_PS), FALL_PS, "ps"),
        ("carry_delay", pytest.approx(MEAN_PS), MEAN_PS, "ps"),
        ("carry_delay_layout_rise", pytest.approx(RISE_PS), RISE_PS, "ps"),
        ("carry_delay_layout_fall", pytest.approx(FALL_PS), FALL_PS, "ps"),
        ("carry_delay_layout", pytest.approx(MEAN_PS), MEAN_PS, "ps")]
    assert all(c.agrees for c in found.values())
    assert "the kit's SPICE, stage 4" in found["carry_delay_rise"].figure
    assert "CIN at 57 ps in the ripple and 100 ps in the Liberty" in found["carry_delay_rise"].figure
    assert "layout extracted by Magic" in found["carry_delay_layout_fall"].figure
    assert "CIN at 140 ps in the ripple" in found["carry_delay_layout_fall"].figure


def test_deck_runs_at_the_slow_corner_of_the_limits(kit):
    context = kit()

    crosscheck.carry_delay(context)

    deck = (context.folder / "deck.sp").read_text()
    assert deck.startswith("* windows at ss_100C_1v60\n")
    assert f'.lib "{context.models}" ss\n.temp 100\n.param vdd=1.6\n' in deck
    assert f'.include "{crosscheck.DECKS / "windows.sp"}"' in deck
    adders = (context.folder / crosscheck.CARRY_KIT_FILE).read_text()
    assert adders.startswith(ADDER + "\n\n.subckt sky130_fd_sc_hd__fa_1_layout A B CIN ")
    assert adders.rstrip().endswith(".ends sky130_fd_sc_hd__fa_1_layout")
    assert "C0 COUT VGND 1.2e-16" in adders


def test_project_figure_is_the_window_rule_on_the_kit(tmp_path, stand_in, check_context):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's Liberty cannot be read")
    log = tmp_path / "printed.log"
    log.write_text(figures())
    stand_in(f"cat '{log}'")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sky130_fd_sc_hd__fa_1.spice").write_text(EXTRACTED)
    context = check_context(models=ngspice.models(), limits=LIMITS, folder=tmp_path / "runs")
    path = windows.kit_corners(windows.kit_folder())[windows.SLOW_CORNER]

    found = by_name(crosscheck.carry_delay(context))

    assert found["carry_delay"].project == pytest.approx(windows.corner_delay_ns(path) * 1e3)
    assert found["carry_delay"].project == pytest.approx(594.4, abs=0.05)
    assert found["carry_delay_fall"].project > 2 * found["carry_delay_rise"].project


def test_slow_corner_is_read_from_the_limits():
    corner = crosscheck.slow_corner(LIMITS)

    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss_100C_1v60", "ss", 1.6, 100)


# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share, agrees", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
@pytest.mark.parametrize("edge, project", [("rise", RISE_PS), ("fall", FALL_PS)])
@pytest.mark.parametrize("form", ["", "layout"])
def test_edge_just_inside_and_past(kit, form, edge, project, share, agrees):
    prefix = f"{form}_" if form else ""
    found = by_name(crosscheck.carry_delay(kit(figures(**{f"{prefix}{edge}_delay_ps": project * share}))))

    name = "carry_delay" + (f"_{form}" if form else "")
    assert found[f"{name}_{edge}"].agrees is agrees
    other = "carry_delay" + ("" if form else "_layout")
    assert found[f"{other}_{edge}"].agrees


@pytest.mark.parametrize("share, agrees", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_mean_just_inside_and_past(kit, share, agrees):
    text = figures(rise_delay_ps=RISE_PS * share, fall_delay_ps=FALL_PS * share)

    assert by_name(crosscheck.carry_delay(kit(text)))["carry_delay"].agrees is agrees


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_differs(kit, factor):
    found = by_name(crosscheck.carry_delay(kit(figures(rise_delay_ps=RISE_PS * factor, fall_delay_ps=FALL_PS * factor,
                                                       layout_rise_delay_ps=RISE_PS * factor,
                                                       layout_fall_delay_ps=FALL_PS * factor))))

    assert not any(c.agrees for c in found.values())


def test_swapped_edges_differ(kit):
    found = by_name(crosscheck.carry_delay(kit(figures(rise_delay_ps=FALL_PS, fall_delay_ps=RISE_PS))))

    assert not found["carry_delay_rise"].agrees
    assert not found["carry_delay_fall"].agrees
    assert found["carry_delay"].agrees


def test_swapped_edges_of_the_layout_differ(kit):
    found = by_name(crosscheck.carry_delay(kit(figures(layout_rise_delay_ps=FALL_PS, layout_fall_delay_ps=RISE_PS))))

    assert not found["carry_delay_layout_rise"].agrees
    assert not found["carry_delay_layout_fall"].agrees
    assert found["carry_delay_rise"].agrees and found["carry_delay_fall"].agrees


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_figure(kit):
    text = "".join(line + "\n" for line in figures().splitlines() if not line.startswith("fall_delay_ps"))

    with pytest.raises(CrosscheckError, match="no figure fall_delay_ps"):
        crosscheck.carry_delay(kit(text))


def test_garbled_figure(kit):
    with pytest.raises(CrosscheckError, match="cannot read 'rise_delay_ps = 1.8e-10s'"):
        crosscheck.carry_delay(kit(figures(rise_delay_ps="1.8e-10s")))


def test_figure_that_is_not_a_number(kit):
    with pytest.raises(CrosscheckError, match="nan is not a number"):
        crosscheck.carry_delay(kit(figures(fall_delay_ps="nan")))


def test_missing_kit_netlist(kit):
    context = kit()
    (context.models.parents[2] / crosscheck.POINT_KIT_SPICE).unlink()

    with pytest.raises(CrosscheckError, match="sky130_fd_sc_hd.spice: file not found"):
        crosscheck.carry_delay(context)


def test_kit_netlist_without_the_full_adder(kit):
    context = kit()
    path = context.models.parents[2] / crosscheck.POINT_KIT_SPICE
    path.write_text(KIT.replace(ADDER + "\n", ""))

    with pytest.raises(CrosscheckError, match="0 definitions of sky130_fd_sc_hd__fa_1"):
        crosscheck.carry_delay(context)


def test_missing_extracted_adder(kit):
    context = kit()
    (context.extracted / "sky130_fd_sc_hd__fa_1.spice").unlink()

    with pytest.raises(CrosscheckError, match="extracted/sky130_fd_sc_hd__fa_1.spice: file not found"):
        crosscheck.carry_delay(context)


def test_extracted_file_without_the_adder(kit):
    context = kit()
    (context.extracted / "sky130_fd_sc_hd__fa_1.spice").write_text(EXTRACTED.replace("fa_1", "fa_2"))

    with pytest.raises(CrosscheckError, match="0 definitions of sky130_fd_sc_hd__fa_1"):
        crosscheck.carry_delay(context)


def test_missing_layout_figure(kit):
    text = "".join(line + "\n" for line in figures().splitlines() if not line.startswith("layout_rise_slew_ps"))

    with pytest.raises(CrosscheckError, match="no figure layout_rise_slew_ps"):
        crosscheck.carry_delay(kit(text))


def test_layout_copy_renames_only_the_adder(tmp_path):
    path = tmp_path / "fa.spice"
    path.write_text(EXTRACTED + ".subckt sky130_fd_sc_hd__fa_1x A\n.ends sky130_fd_sc_hd__fa_1x\n")

    text = crosscheck.layout_copy(path)

    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__fa_1_layout A B CIN VGND VNB VPB VPWR COUT SUM"
    assert text.splitlines()[-1] == ".ends sky130_fd_sc_hd__fa_1_layout"
    assert "fa_1x" not in text


def test_limits_without_the_slow_corner(tmp_path, kit):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
                      'lib = ["lib/dapper_tt_025C_1v80.lib"]\n')

    with pytest.raises(CrosscheckError, match="0 corners at ss at 1.6 V and 100 C"):
        crosscheck.carry_delay(kit(limits=limits))


def test_missing_limits(tmp_path, kit):
    with pytest.raises(CrosscheckError, match="windows: .*limits.toml: file not found"):
        crosscheck.run_check("windows", kit(limits=tmp_path / "limits.toml"))


def test_missing_pdk_root(kit, monkeypatch):
    context = kit()
    monkeypatch.delenv("PDK_ROOT")

    with pytest.raises(CrosscheckError, match="windows: PDK_ROOT is not set"):
        crosscheck.run_check("windows", context)


def test_kit_without_the_slow_corner_liberty(kit):
    context = kit()
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY
    path.rename(path.with_name("sky130_fd_sc_hd__tt_025C_1v80.lib"))

    with pytest.raises(CrosscheckError, match="no Liberty at the slow corner ss at 1.6 V and 100 C"):
        crosscheck.carry_delay(context)


def test_kit_liberty_without_the_carry_arc(kit):
    context = kit()
    path = Path(os.environ["PDK_ROOT"]) / LIBERTY
    path.write_text(path.read_text().replace('related_pin : "CIN"', 'related_pin : "B"'))

    with pytest.raises(CrosscheckError, match="COUT from CIN has no cell_rise"):
        crosscheck.carry_delay(context)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_runs_the_check_at_the_slow_corner(tmp_path, kit, monkeypatch):
    kit()
    monkeypatch.chdir(REPOSITORY)
    pending = tmp_path / "pending"
    pending.write_text("")

    status = crosscheck.main(["--only", "windows", "--pending", str(pending), "--runs", str(tmp_path / "runs"),
                              "--extracted", str(tmp_path / "extracted"), "--out", str(tmp_path / "report.txt")])

    assert status == 0
    assert [line.split()[0] for line in (tmp_path / "report.txt").read_text().splitlines()[1:]] == [
        "carry_delay_rise", "carry_delay_fall", "carry_delay", "carry_delay_layout_rise", "carry_delay_layout_fall",
        "carry_delay_layout"]
    assert (tmp_path / "runs" / "windows" / "deck.sp").read_text().startswith("* windows at ss_100C_1v60\n")


def test_main_without_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.delenv("PDK_ROOT", raising=False)

    status = crosscheck.main(["--only", "windows", "--runs", str(tmp_path / "runs"),
                              "--out", str(tmp_path / "report.txt")])

    assert status == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_prints_every_figure_the_check_reads():
    text = (crosscheck.DECKS / "windows.sp").read_text()
    names = {name for line in re.findall(r"^print (.+)$", text, flags=re.M) for name in line.split()}

    assert {f"{prefix}{edge}_{name}" for prefix in ("", "layout_") for edge in ("rise", "fall")
            for name in ("slew_ps", "delay_ps")} <= names


def test_deck_measures_stage_four_of_six():
    text = (crosscheck.DECKS / "windows.sp").read_text()

    assert re.findall(r"^XSTAGE(\d)\s", text, flags=re.M) == [str(stage) for stage in range(1, 7)]
    assert re.search(r"^meas tran rise_delay\s+trig v\(c3\) .* targ v\(c4\) ", text, flags=re.M)
    assert re.search(r"^meas tran fall_delay\s+trig v\(c3\) .* targ v\(c4\) ", text, flags=re.M)
    assert re.findall(r"^XLAYOUT(\d)\s.*sky130_fd_sc_hd__fa_1_layout$", text, flags=re.M) == [
        str(stage) for stage in range(1, 7)]
    assert re.search(r"^meas tran layout_rise_delay\s+trig v\(l3\) .* targ v\(l4\) ", text, flags=re.M)
    assert re.search(r"^meas tran layout_fall_delay\s+trig v\(l3\) .* targ v\(l4\) ", text, flags=re.M)
    assert crosscheck.CARRY_STAGE.startswith("stage 4 of a ripple of 6")
