# ==============================================================================
# test_harness.py  Netlists, stimulus, measures, log scan and batches
# ==============================================================================

import math

import pytest

from dapper.simulation import harness, ngspice
from dapper.simulation.harness import Result
from dapper.simulation.ngspice import Corner, SpiceError

TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")

LOG = """\
  Measurements for Transient Analysis

Error: measure  t_p_v0_e0  when(WHEN) : out of interval
 .meas tran t_p_v0_e0 when v(p_v0)=1.78 rise=1 td=1n failed!

q_dc_v0             =   -8.14697e-15 from=  5.00000e-10 to=  2.10000e-08
d_p_v0_e0           =   1.09977e-09
"""


def result(settle=(), delay=(), window=5.0):
    return Result("variant", "tt", window, settle=dict(enumerate(settle)), delay=dict(enumerate(delay)))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

INVERTER = """\
.SUBCKT sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS"""

LIBRARY = f"""\
* library
.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ENDS

{INVERTER}

.SUBCKT sky130_fd_sc_hd__inv_16 A VGND VNB VPB VPWR Y
.ENDS
"""

EXTRACTED = """\
* dapper_keeper_1, extracted by Magic
.subckt dapper_keeper_1 A A_N VGND VNB
+ VPB VPWR
X0 VPWR A_N A VPB sky130_fd_pr__pfet_01v8 w=0.42
+ l=0.15
* a note
C0 A VNB 0.5f
.ends
.subckt other B VGND
R0 B VGND 1k
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    def write(text):
        path = tmp_path / "cells.spice"
        path.write_text(text)
        return path
    return write


def test_subcircuit_gives_ports_and_body_with_continuations_joined(netlist):
    ports, body = harness.subcircuit(netlist(EXTRACTED), "dapper_keeper_1")

    assert ports == ["A", "A_N", "VGND", "VNB", "VPB", "VPWR"]
    assert [line.split() for line in body] == [
        ["X0", "VPWR", "A_N", "A", "VPB", "sky130_fd_pr__pfet_01v8", "w=0.42", "l=0.15"], ["C0", "A", "VNB", "0.5f"]]


def test_subcircuit_leaves_out_parameters_from_its_ports(netlist):
    assert harness.subcircuit(netlist(".subckt one A B w=1\nR0 A B 1k\n.ends\n"), "one")[0] == ["A", "B"]


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("dapper_keeper_1 A", "dapper_keeper_2 A"), "no subcircuit dapper_keeper_1"),
    (EXTRACTED + EXTRACTED, "dapper_keeper_1 is defined twice"),
    (EXTRACTED.replace(".ends\n.subckt other", ".subckt other"), "dapper_keeper_1 has no .ends"),
    (EXTRACTED.split(".ends")[0], "dapper_keeper_1 has no .ends"),
])
def test_subcircuit_missing_twice_or_unended_fails(netlist, text, message):
    with pytest.raises(SpiceError, match=message):
        harness.subcircuit(netlist(text), "dapper_keeper_1")


def test_subcircuit_fails_in_the_caller_s_terms(tmp_path):
    with pytest.raises(ValueError, match="cells.spice: file not found"):
        harness.subcircuit(tmp_path / "cells.spice", "dapper_keeper_1", ValueError)


def test_subcircuits_copy_only_the_named_cells_as_they_stand(netlist):
    path = netlist(LIBRARY)

    assert harness.subcircuits(path, ["sky130_fd_sc_hd__inv_2"]) == INVERTER + "\n"
    assert harness.subcircuits(path, ["sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__inv_2"]) == (
        ".SUBCKT sky130_fd_sc_hd__inv_16 A VGND VNB VPB VPWR Y\n.ENDS\n\n" + INVERTER + "\n")


@pytest.mark.parametrize("text, count", [(LIBRARY.replace(INVERTER, ""), 0), (LIBRARY + INVERTER + "\n", 2)])
def test_subcircuits_without_exactly_one_definition_fail(netlist, text, count):
    with pytest.raises(SpiceError, match=f"{count} definitions of sky130_fd_sc_hd__inv_2"):
        harness.subcircuits(netlist(text), ["sky130_fd_sc_hd__inv_2"])


def test_subcircuits_of_a_missing_library_fail(tmp_path):
    with pytest.raises(SpiceError, match="file not found"):
        harness.subcircuits(tmp_path / "nokit.spice", ["sky130_fd_sc_hd__inv_2"])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_edges_follow_the_lead_a_window_apart():
    assert harness.edge_ns(5.0, 0) == harness.LEAD_NS
    assert harness.edge_ns(5.0, 3) == harness.LEAD_NS + 15.0


def test_pwl_crosses_at_each_named_edge_from_low():
    assert harness.pwl(1.8, 5.0, [0, 2]) == "PWL(0 0 1n 0 1.04n 1.8 11n 1.8 11.04n 0)"


def test_pwl_from_high():
    assert harness.pwl(1.8, 5.0, range(2), high=True) == "PWL(0 1.8 1n 1.8 1.04n 0 6n 0 6.04n 1.8)"


def test_pwl_without_a_toggle_holds_its_rail():
    assert harness.pwl(1.6, 10.0, []) == "PWL(0 0)"
    assert harness.pwl(1.6, 10.0, [], high=True) == "PWL(0 1.6)"


@pytest.mark.parametrize("toggles", [[1, 0], [0, 0], [-1], [0.5], [True]])
def test_pwl_toggles_out_of_order_or_not_whole_fail(toggles):
    with pytest.raises(ValueError, match="rising whole edge numbers"):
        harness.pwl(1.8, 5.0, toggles)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CELLS = {"one": ".subckt one A\n.ends\n", "two": ".subckt two A\n.ends"}


def test_opening_gives_models_temperature_settings_and_netlists():
    lines = harness.opening("bench at tt", TYPICAL, "/models.lib", "grid", CELLS, ("two", "one"))

    assert lines == ["* bench at tt", '.lib "/models.lib" tt', ".temp 25",
                     ".option method=gear reltol=1e-3 chgtol=1e-16", "",
                     ".subckt two A\n.ends", "", ".subckt one A\n.ends", ""]


def test_opening_without_a_netlist_fails():
    with pytest.raises(ValueError, match="no netlist for three"):
        harness.opening("bench", TYPICAL, "/models.lib", "grid", CELLS, ("one", "three"))


def test_opening_of_a_run_without_settings_fails():
    with pytest.raises(ValueError, match="no settings for a nothing run"):
        harness.opening("bench", TYPICAL, "/models.lib", "nothing", CELLS, ("one",))


@pytest.mark.parametrize("run, line", [("grid", ".tran 0.005n 21n 0 0.02n"),
                                       ("confirm", ".tran 0.0025n 21n 0 0.01n")])
def test_closing_steps_at_the_run_setting(run, line):
    assert harness.closing(21.0, run) == [line, ".end"]


def test_closing_of_a_run_without_settings_fails():
    with pytest.raises(ValueError, match="no settings for a nothing run"):
        harness.closing(21.0, "nothing")


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_save_takes_nodes_then_sources():
    assert harness.save(["p_v0", "pn_v0"], ["vdc_v0"]) == ".save v(p_v0) v(pn_v0) i(vdc_v0)"
    assert harness.save([], ["vdc_v0"]) == ".save i(vdc_v0)"


def test_save_of_nothing_fails():
    with pytest.raises(ValueError, match="at least one vector"):
        harness.save([], [])


def test_delay_ends_at_half_the_supply():
    assert harness.delay("d_x", "x_v0", 1.8, "rise", 6.0) == ".meas tran d_x when v(x_v0)=0.9 rise=1 td=6n"


@pytest.mark.parametrize("way", ["cross", "Rise", ""])
def test_crossing_neither_rising_nor_falling_fails(way):
    with pytest.raises(ValueError, match="rising or falling"):
        harness.crossing("d_x", "x_v0", 0.9, way, 6.0)


def test_slew_takes_twenty_and_eighty_percent():
    assert harness.slew(("lo_x", "hi_x"), "x_v0", 1.6, "fall", 11.0) == [
        ".meas tran lo_x when v(x_v0)=0.32 fall=1 td=11n", ".meas tran hi_x when v(x_v0)=1.28 fall=1 td=11n"]


@pytest.mark.parametrize("way, level", [("rise", "1.78"), ("fall", "0.02")])
def test_settling_takes_the_rail_that_the_node_moves_to(way, level):
    assert harness.settling("t_x", "x_v0", 1.8, way, 1.0) == f".meas tran t_x when v(x_v0)={level} {way}=1 td=1n"


@pytest.mark.parametrize("within, level", [(0.001, "1.799"), (0.899, "0.901")])
def test_settling_within_a_level_just_inside_its_limits(within, level):
    assert f"v(x_v0)={level} rise=1" in harness.settling("t_x", "x_v0", 1.8, "rise", 1.0, within)


@pytest.mark.parametrize("within", [0.0, -0.02, 0.9, 1.0])
def test_settling_within_no_level_or_half_the_supply_fails(within):
    with pytest.raises(ValueError, match="settling within"):
        harness.settling("t_x", "x_v0", 1.8, "rise", 1.0, within)


def test_level_is_read_at_a_time():
    assert harness.level("l_x", "pn_v0", 6.0) == ".meas tran l_x find v(pn_v0) at=6n"


def test_charge_integrates_a_source_over_its_span():
    assert harness.charge("q_dc_v0", "vdc_v0", 0.5, 21.0) == ".meas tran q_dc_v0 integ i(vdc_v0) from=0.5n to=21n"
    assert harness.charge("q_dc_v0", "vdc_v0", 0, 0.001).endswith("from=0n to=0.001n")


@pytest.mark.parametrize("start, stop", [(21.0, 21.0), (21.0, 0.5), (-0.001, 21.0)])
def test_charge_over_an_empty_or_reversed_span_fails(start, stop):
    with pytest.raises(ValueError, match="q_dc_v0: a span from"):
        harness.charge("q_dc_v0", "vdc_v0", start, stop)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_log_reads_values_and_failures():
    values = harness.read_log(LOG)

    assert values["q_dc_v0"] == pytest.approx(-8.14697e-15)
    assert values["d_p_v0_e0"] == pytest.approx(1.09977e-09)
    assert values["t_p_v0_e0"] is None


def test_log_with_an_ngspice_error_fails():
    with pytest.raises(SpiceError, match="timestep too small"):
        harness.read_log(LOG + "doAnalyses: timestep too small\n")


def test_log_with_a_garbled_value_fails():
    with pytest.raises(SpiceError, match="cannot read"):
        harness.read_log("q_dc_v0             =   -8.1e-15x\n")


def test_measured_value_is_taken():
    assert harness.measured({"q": -1e-15}, "q", "v at tt") == -1e-15


def test_missing_measurement_fails_with_its_label():
    with pytest.raises(SpiceError, match="v at tt: ngspice gave no q"):
        harness.measured({}, "q", "v at tt")


def test_failed_measurement_fails():
    with pytest.raises(SpiceError, match="v at tt: q failed"):
        harness.measured({"q": None}, "q", "v at tt")


def test_time_is_in_ns_and_a_failed_crossing_is_late():
    assert harness.time_ns({"d": 1.5e-9}, "d", "v") == pytest.approx(1.5)
    assert harness.time_ns({"d": None}, "d", "v") == math.inf


@pytest.mark.parametrize("values", [{}, {"d": math.nan}, {"d": math.inf}])
def test_time_without_a_figure_fails(values):
    with pytest.raises(SpiceError, match="ngspice gave no d"):
        harness.time_ns(values, "d", "v")


def test_energy_is_delivered_charge_times_the_supply():
    values = {"q_a": -1e-15, "q_b": -2e-15}

    assert harness.energy_fj(values, ["q_a"], 1.8, "v") == pytest.approx(1.8)
    assert harness.energy_fj(values, ["q_a", "q_b"], 1.8, "v") == pytest.approx(5.4)
    assert harness.energy_fj({"q_a": 1e-15}, ["q_a"], 1.8, "v") == pytest.approx(-1.8)


def test_energy_of_no_source_fails():
    with pytest.raises(ValueError, match="at least one source"):
        harness.energy_fj({"q_a": -1e-15}, [], 1.8, "v")


def test_energy_of_a_failed_charge_fails():
    with pytest.raises(SpiceError, match="q_b failed"):
        harness.energy_fj({"q_a": -1e-15, "q_b": None}, ["q_a", "q_b"], 1.8, "v")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_settling_just_inside_and_just_past_the_window():
    assert result(settle=(4.999,)).settled
    assert result(settle=(5.0,)).settled
    assert not result(settle=(5.001,)).settled


@pytest.mark.parametrize("settle", [(1.0, 6.0), (6.0, 1.0)])
def test_worst_settling_is_the_latest_in_either_order(settle):
    assert result(settle=settle).worst_settle_ns == 6.0
    assert not result(settle=settle).settled


@pytest.mark.parametrize("delay", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_delay_is_the_longest_in_either_order(delay):
    assert result(delay=delay).worst_delay_ns == 0.3


def test_result_without_figures_is_late_and_unsettled():
    assert result().worst_settle_ns == math.inf
    assert result().worst_delay_ns == math.inf
    assert not result().settled


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_run_returns_a_clean_log(tmp_path, stand_in):
    stand_in("echo 'Doing analysis at TEMP = 25.000000'")

    log = harness.run(tmp_path / "run", "* deck\n.end\n", "the deck")

    assert log == tmp_path / "run" / "ngspice.log"
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n.end\n"
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == ngspice.SPICE_INIT


def test_run_whose_log_reports_an_error_fails(tmp_path, stand_in):
    stand_in("echo 'Error: unknown subckt: xdut a b nokit'")

    with pytest.raises(SpiceError, match=r"the deck: ngspice reported 'Error: unknown subckt: xdut a b nokit', see "):
        harness.run(tmp_path, "* deck\n.end\n", "the deck")


def test_run_takes_a_failed_measure_for_no_error(tmp_path, stand_in):
    stand_in("echo 'Error: measure  t_p_v0_e0  when(WHEN) : out of interval'")

    harness.run(tmp_path, "* deck\n.end\n", "the deck")


def test_run_that_ngspice_ends_with_a_status_fails(tmp_path, stand_in):
    stand_in("exit 2")

    with pytest.raises(SpiceError, match="the deck: ngspice exited 2"):
        harness.run(tmp_path, "* deck\n.end\n", "the deck")


def batch_deck(written):
    """A deck writer that prints one measure a variant, and keeps each deck it wrote."""
    def deck(part):
        written.append(list(part))
        return "".join(f"* {variant}\n" for variant in part)
    return deck


@pytest.fixture
def echo_measures(stand_in):
    """An ngspice that prints x_vN = N for every comment line N of its deck."""
    stand_in("sed -n 's/^\\* \\(.*\\)$/x_v\\1 = \\1/p' deck.sp")


@pytest.mark.parametrize("count, decks", [(1, 1), (2, 1), (3, 2), (4, 2), (5, 3)])
def test_batch_puts_chunk_variants_a_deck(tmp_path, echo_measures, count, decks):
    written = []

    found = list(harness.batch(tmp_path / "runs", list(range(count)), batch_deck(written), "the batch", chunk=2))

    assert [len(part) for part in written] == [2] * (count // 2) + [1] * (count % 2)
    assert len(written) == decks
    assert [(number, variant) for number, variant, _ in found] == [(v % 2, v) for v in range(count)]
    assert all(values[f"x_v{variant}"] == variant for _, variant, values in found)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == [f"part{index}" for index in range(decks)]


def test_batch_of_chunk_one_runs_a_deck_a_variant(tmp_path, echo_measures):
    written = []

    found = list(harness.batch(tmp_path / "runs", [7, 8], batch_deck(written), "the batch", chunk=1))

    assert written == [[7], [8]]
    assert [(number, variant) for number, variant, _ in found] == [(0, 7), (0, 8)]


@pytest.mark.parametrize("chunk", [0, -1, 1.5, True])
def test_batch_of_no_whole_chunk_fails(tmp_path, chunk):
    with pytest.raises(ValueError, match="whole count"):
        list(harness.batch(tmp_path, [7], batch_deck([]), "the batch", chunk=chunk))


def test_batch_without_variants_fails(tmp_path):
    with pytest.raises(ValueError, match="the batch: no variant"):
        list(harness.batch(tmp_path, [], batch_deck([]), "the batch"))


def test_batch_whose_log_reports_an_error_fails(tmp_path, stand_in):
    stand_in("echo 'doAnalyses: timestep too small'")

    with pytest.raises(SpiceError, match="timestep too small"):
        list(harness.batch(tmp_path, [7], batch_deck([]), "the batch"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_defaults_follow_the_bench():
    args = harness.arguments("dapper.studies.bench", "bench", "the drawn point").parse_args([])

    assert (args.limits, args.root, args.extracted) == ("signoff/dapper.limits.toml", ".", None)
    assert (args.runs, args.out) == ("build/bench", "build/bench/bench.txt")


def test_command_line_refuses_an_unknown_option(capsys):
    with pytest.raises(SystemExit):
        harness.arguments("dapper.studies.bench", "bench", "the drawn point").parse_args(["--nokit"])
    assert "unrecognized arguments: --nokit" in capsys.readouterr().err
