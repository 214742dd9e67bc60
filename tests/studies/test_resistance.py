# ==============================================================================
# test_resistance.py  Pass resistance, carry node capacitance and m_opt
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from dapper.simulation import ngspice
from dapper.simulation.ngspice import Corner
from dapper.studies import resistance
from dapper.studies.resistance import ResistanceError

REPOSITORY = Path(__file__).resolve().parents[2]
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0, str(TYPICAL))
VDD = 1.8
AFTER = (resistance.LEAD_NS + resistance.EDGE_NS + resistance.SETTLE_NS) * 1e-9
LOAD = 5e-15


# ------------------------------------------------------------------------------
# Synthetic waves of a resistor into a capacitor
# ------------------------------------------------------------------------------

def grid(start=AFTER):
    return np.union1d(np.linspace(0, 2e-9, 4001), [start])


def resistor(high, ohms, offset=0.0, final=None, start=AFTER):
    """Input, output and source current of a resistor passing a level into LOAD from 'start' on."""
    time = grid(start)
    rail = 0.0 if high else VDD
    target = (VDD if high else 0.0) if final is None else final
    first = rail + offset if high else rail - offset
    moving = np.clip(time - start, 0, None)
    v_out = target + (first - target) * np.exp(-moving / (ohms * LOAD))
    v_out[time < start] = first
    v_in = np.where(time < start, rail, VDD if high else 0.0)
    current = np.abs(v_in - v_out) / ohms
    amps = -current if high else current
    return time, v_in, v_out, amps


def test_transition_of_a_resistor_passing_high():
    time, v_in, v_out, amps = resistor(True, 30e3)

    found = resistance.transition(time, v_in, v_out, amps, VDD, AFTER)

    assert found.high
    assert found.mean == pytest.approx(30e3, rel=1e-6)
    assert found.two_end == pytest.approx(30e3, rel=1e-6)
    assert found.end_v == pytest.approx(VDD / 2)
    assert found.end_a == pytest.approx(VDD / 2 / 30e3, rel=1e-3)


def test_transition_of_a_resistor_passing_low():
    time, v_in, v_out, amps = resistor(False, 6e3)

    found = resistance.transition(time, v_in, v_out, amps, VDD, AFTER)

    assert not found.high
    assert found.mean == pytest.approx(6e3, rel=1e-6)
    assert found.start_v == pytest.approx(VDD)
    assert found.start_a == pytest.approx(VDD / 6e3, rel=1e-6)


def test_transition_that_never_completes_fails():
    time, v_in, v_out, amps = resistor(True, 30e3, final=0.45 * VDD)

    with pytest.raises(ResistanceError, match="never reaching 0.900 V"):
        resistance.transition(time, v_in, v_out, amps, VDD, AFTER)


@pytest.mark.parametrize("share, fails", [(0.049, False), (0.051, True)])
def test_transition_start_limit(share, fails):
    time, v_in, v_out, amps = resistor(True, 30e3, offset=share * VDD)

    if fails:
        with pytest.raises(ResistanceError, match="more than 5% of the supply"):
            resistance.transition(time, v_in, v_out, amps, VDD, AFTER)
    else:
        assert resistance.transition(time, v_in, v_out, amps, VDD, AFTER).mean == pytest.approx(30e3, rel=1e-6)


def test_transition_with_current_the_wrong_way_fails():
    time, v_in, v_out, amps = resistor(True, 30e3)

    with pytest.raises(ResistanceError, match="carries no current toward its output"):
        resistance.transition(time, v_in, v_out, -amps, VDD, AFTER)


def test_transition_with_input_between_rails_fails():
    time, v_in, v_out, amps = resistor(True, 30e3)

    with pytest.raises(ResistanceError, match="at neither rail"):
        resistance.transition(time, v_in * 0.5, v_out, amps, VDD, AFTER)


# ------------------------------------------------------------------------------
# Whole run from synthetic columns
# ------------------------------------------------------------------------------

def node_current(rising, capacitance, time):
    """A source current that delivers capacitance times VDD over 10 ps, or takes it back."""
    pulse = ((time > 0.05e-9) & (time <= 0.06e-9)) * capacitance * VDD / 10e-12
    return -pulse if rising else pulse


def run_columns(ohms, capacitance=4e-15, swap=False):
    """Every column of a run: ohms[(rail, high)] for each pass device and transition."""
    time = grid()
    waves = {}
    copies = list(resistance.SWITCHED)
    if swap:
        copies.reverse()
    for copy, high in zip(copies, (True, False)):
        for rail, source, passing in (("co", "ci", high), ("co_n", "ci_n", not high)):
            _, v_in, v_out, amps = resistor(passing, ohms[(rail, passing)])
            waves[f"v({copy}_{source})"], waves[f"v({copy}_{rail})"], waves[f"i(v_{copy}_{source})"] = \
                v_in, v_out, amps
    for copy, level in resistance.DRIVEN.items():
        waves[f"i(v_{copy}_node)"] = node_current(level == 0, capacitance, time)
        waves[f"i(v_{copy}_node_n)"] = node_current(level == 1, capacitance * 1.1, time)
    assert set(waves) == set(resistance.columns())
    return time, waves


OHMS = {("co", True): 30e3, ("co", False): 6e3, ("co_n", True): 35e3, ("co_n", False): 7e3}


@pytest.mark.parametrize("swap", [False, True])
def test_measure_keeps_high_and_low_apart_in_both_orders(swap):
    time, waves = run_columns(OHMS, swap=swap)

    found = resistance.measure(time, waves, VDD)

    for rail in ("co", "co_n"):
        high, low = found[rail]
        assert high.high and not low.high
        assert high.mean == pytest.approx(OHMS[(rail, True)], rel=1e-6)
        assert low.mean == pytest.approx(OHMS[(rail, False)], rel=1e-6)
    assert found["node"] == pytest.approx(4e-15, rel=1e-2, abs=0)
    assert found["node_n"] == pytest.approx(4.4e-15, rel=1e-2, abs=0)


def test_measure_names_the_failing_rail_and_copy():
    time, waves = run_columns(OHMS)
    waves["v(fall_co)"] = np.full_like(time, VDD)

    with pytest.raises(ResistanceError, match="CO of the fall copy: output falls only to 1.800 V"):
        resistance.measure(time, waves, VDD)


def test_pair_refuses_two_of_a_kind():
    time, v_in, v_out, amps = resistor(True, 30e3)
    high = resistance.transition(time, v_in, v_out, amps, VDD, AFTER)

    with pytest.raises(ResistanceError, match="CO passes 2 high and 0 low levels"):
        resistance.pair([high, high], "CO")


def test_static_resistance_of_a_resistor():
    sweep = np.linspace(0, VDD / 2, 901)
    amps = -(VDD - sweep) / 20e3

    assert resistance.static_resistance(sweep, amps, VDD, True, 0.05, VDD / 2) == pytest.approx(20e3, rel=1e-9)


def test_static_resistance_sweep_short_of_the_swing_fails():
    sweep = np.linspace(0.1, VDD / 2, 801)

    with pytest.raises(ResistanceError, match="static sweep covers 0.100 to 0.900 V, not 0.050 to 0.900 V"):
        resistance.static_resistance(sweep, -(VDD - sweep) / 20e3, VDD, True, 0.05, VDD / 2)


def test_node_capacitance_that_delivers_nothing_fails():
    time = grid()

    with pytest.raises(ResistanceError, match="over a rising swing"):
        resistance.node_capacitance(time, np.zeros_like(time), VDD, 0)


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

PASS_NETLIST = """\
* dapper_carry_pass_1, square-law stand-in
.subckt dapper_carry_pass_1 P P_N CI CI_N G G_N CO CO_N VGND VNB VPB VPWR
X0 G P_N CO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 CO_N P_N G_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 CO P CI VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 CI_N P CO_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 CI CO 0.05e-15
Cw1 CO VGND 0.5e-15
Cw2 CO_N VGND 0.5e-15
Cw3 CI VGND 0.3e-15
Cw4 CI_N VGND 0.3e-15
.ends dapper_carry_pass_1
"""

RESTORE_NETLIST = """\
* dapper_restore_1, capacitors alone
.subckt dapper_restore_1 A A_N X X_N VGND VNB VPB VPWR
Cw0 A VGND 2e-15
Cw1 A_N VGND 2e-15
R0 X VGND 1e6
R1 X_N VGND 1e6
.ends dapper_restore_1
"""

# CO, the next stage's CI and the restore cell's A. The coupling between CI and CO joins two nodes
# that the bench moves together, so it holds no charge.
STAND_IN_NODE = 0.5e-15 + 0.3e-15 + 2e-15


def write_netlists(folder):
    folder.mkdir()
    (folder / "dapper_carry_pass_1.spice").write_text(PASS_NETLIST)
    (folder / "dapper_restore_1.spice").write_text(RESTORE_NETLIST)
    return {cell: folder / f"{cell}.spice" for cell in (resistance.PASS_CELL, resistance.RESTORE_CELL)}


@pytest.fixture
def netlists(tmp_path):
    return write_netlists(tmp_path / "extracted")


def test_wiring_capacitance_sums_every_capacitor_on_the_net(netlists):
    found = resistance.wiring_capacitance(netlists["dapper_carry_pass_1"], "dapper_carry_pass_1", "CO")

    assert found == pytest.approx(0.55e-15, rel=1e-9, abs=0)


def test_wiring_capacitance_of_a_missing_port_fails(netlists):
    with pytest.raises(ResistanceError, match="has no port CARRY"):
        resistance.wiring_capacitance(netlists["dapper_carry_pass_1"], "dapper_carry_pass_1", "CARRY")


def test_wiring_capacitance_garbled_value_fails(netlists):
    path = netlists["dapper_carry_pass_1"]
    path.write_text(path.read_text().replace("0.5e-15", "half"))

    with pytest.raises(ResistanceError, match="cannot read capacitor 'Cw1 CO VGND half'"):
        resistance.wiring_capacitance(path, "dapper_carry_pass_1", "CO")


def test_subcircuit_missing_fails(netlists):
    with pytest.raises(ResistanceError, match="no subcircuit dapper_carry_pass_2"):
        resistance.subcircuit(netlists["dapper_carry_pass_1"], "dapper_carry_pass_2")


def test_deck_connects_ports_by_name(netlists):
    ports = ["CO", "CO_N", "P", "P_N", "CI", "CI_N", "G", "G_N", "VGND", "VNB", "VPB", "VPWR"]
    restore_ports = ["A", "A_N", "X", "X_N", "VGND", "VNB", "VPB", "VPWR"]

    text = resistance.deck(CORNER, "/models.lib", netlists, ports, restore_ports)

    assert "xrise rise_co rise_co_n vpwr vgnd rise_ci rise_ci_n vgnd vpwr vgnd vgnd vpwr vpwr " \
           "dapper_carry_pass_1" in text
    assert "xup_follow up_next up_next_n vpwr vgnd up_node up_node_n" in text
    assert '.lib "/models.lib" tt' in text


# ------------------------------------------------------------------------------
# ngspice with square-law stand-in models
# ------------------------------------------------------------------------------

# Level 1 with no body effect, lambda or device capacitance, so each current has a closed form.
THRESHOLD = 0.5
GAIN = 20e-6
BETA = GAIN * 0.42 / 0.15

STAND_IN_MODELS = f"""\
* square-law stand-in for the kit's nfet_01v8
.lib tt
.model stand_in_nfet nmos level=1 vto={THRESHOLD} kp={GAIN}
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b stand_in_nfet w={{w*1e-6}} l={{l*1e-6}}
.ends
.endl tt
"""


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    models = folder / "stand_in.lib"
    models.write_text(STAND_IN_MODELS)
    return resistance.run_corner(CORNER, models, write_netlists(folder / "extracted"), folder / "run")


def saturated(overdrive):
    return BETA / 2 * overdrive ** 2


def test_hand_calculation_passing_low(stand_in_run):
    _, low = stand_in_run["co"]
    overdrive = VDD - THRESHOLD

    # saturated with the drain at VDD, linear with it at VDD/2
    start_amps = saturated(overdrive)
    drain = VDD / 2
    end_amps = BETA * (overdrive * drain - drain ** 2 / 2)
    hand = (VDD / start_amps + drain / end_amps) / 2

    assert low.start_a == pytest.approx(start_amps, rel=0.03)
    assert low.end_a == pytest.approx(end_amps, rel=0.03)
    assert low.two_end == pytest.approx(hand, rel=0.03)
    assert low.mean == pytest.approx(hand, rel=0.15)
    assert stand_in_run["static_low"] == pytest.approx(low.mean, rel=0.03)


def test_hand_calculation_passing_high_end(stand_in_run):
    high, _ = stand_in_run["co"]

    # source at the output, saturated throughout
    assert high.end_a == pytest.approx(saturated(VDD - THRESHOLD - VDD / 2), rel=0.03)


def test_stand_in_node_capacitance_is_its_wiring(stand_in_run):
    assert stand_in_run["node"] == pytest.approx(STAND_IN_NODE, rel=0.02, abs=0)


def test_stand_in_too_weak_never_completes(netlists, tmp_path):
    models = tmp_path / "stand_in.lib"
    models.write_text(STAND_IN_MODELS.replace(f"vto={THRESHOLD}", "vto=1.0"))

    with pytest.raises(ResistanceError, match="tt_025C_1v80: CO of the rise copy: output rises only to"):
        resistance.run_corner(CORNER, models, netlists, tmp_path / "run")


# ------------------------------------------------------------------------------
# ngspice that fails or writes garbage
# ------------------------------------------------------------------------------

def test_run_corner_ngspice_fails(netlists, tmp_path, stand_in):
    stand_in("exit 3")

    with pytest.raises(ResistanceError, match="ngspice exited 3"):
        resistance.run_corner(CORNER, "/models.lib", netlists, tmp_path / "run")

    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == ngspice.SPICE_INIT


def test_run_corner_whose_log_reports_an_error_fails(netlists, tmp_path, stand_in):
    stand_in("echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09'")

    with pytest.raises(ResistanceError, match="tt_025C_1v80: the deck: ngspice reported .*Timestep too small"):
        resistance.run_corner(CORNER, "/models.lib", netlists, tmp_path / "run")


def test_run_corner_garbled_output(netlists, tmp_path, stand_in):
    stand_in(f"echo 'Error: no such vector' > {resistance.DATA}")

    with pytest.raises(ResistanceError, match="cannot read ngspice data"):
        resistance.run_corner(CORNER, "/models.lib", netlists, tmp_path / "run")


def test_run_corner_removes_stale_data(netlists, tmp_path, stand_in):
    folder = tmp_path / "run"
    folder.mkdir()
    time, waves = run_columns(OHMS)
    np.savetxt(folder / resistance.DATA, np.column_stack([time] + [waves[c] for c in resistance.columns()]))
    stand_in("exit 0")

    with pytest.raises(ResistanceError, match="ngspice wrote no data"):
        resistance.run_corner(CORNER, "/models.lib", netlists, folder)


# ------------------------------------------------------------------------------
# Buffer delay and m_opt
# ------------------------------------------------------------------------------

def test_m_opt_from_the_notes():
    assert resistance.m_opt(100e-12, 4e-15, 10e3) == pytest.approx(1.7 * math.sqrt(2.5))


def test_m_opt_refuses_zero():
    with pytest.raises(ResistanceError, match="positive"):
        resistance.m_opt(100e-12, 0.0, 10e3)


@pytest.mark.parametrize("load, fails", [(20e-15, False), (20e-15 * (1 + 1e-6), True)])
def test_buffer_delay_load_at_grid_edge(load, fails):
    if fails:
        with pytest.raises(ValueError, match="outside the table's grid"):
            resistance.buffer_delay(TYPICAL, load)
    else:
        assert 0 < resistance.buffer_delay(TYPICAL, load) < 1e-9


def test_figures_from_a_stand_in_run(stand_in_run):
    values = resistance.figures(CORNER, stand_in_run, 1e-15, TYPICAL)
    high, low = stand_in_run["co"]
    buffer = values["tt_025C_1v80.t_pbuf_ps"] * 1e-12

    assert values["tt_025C_1v80.ratio"] == pytest.approx(high.mean / low.mean)
    assert values["tt_025C_1v80.m_opt_low"] == pytest.approx(
        1.7 * math.sqrt(buffer / (stand_in_run["node"] * low.mean)))
    assert values["tt_025C_1v80.c_liberty_ff"] > 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_with_a_wrong_kit(monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.setenv("PDK_ROOT", "/nokit")

    assert resistance.main([]) == 1
    assert "/nokit/sky130A/libs.tech/combined/sky130.lib.spice: file not found" in capsys.readouterr().err


def test_main_missing_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)

    assert resistance.main(["--extracted", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    assert "extracted netlist not found" in capsys.readouterr().err
