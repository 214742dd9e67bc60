# ==============================================================================
# test_characterise.py  Characteriser measurements and their inputs
# ==============================================================================

import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dapper import netlist
from dapper.simulation import ngspice
from dapper.simulation.ngspice import SpiceError
from dapper.views import characterise, liberty
from dapper.views.characterise import Case, CharacteriseError

REPOSITORY = Path(__file__).resolve().parents[2]
EXTRACTED = REPOSITORY / "build" / "extracted"
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"
TYPICAL = REPOSITORY / "lib" / "dapper_tt_025C_1v80.lib"
VDD = 1.8


def load_cell(name):
    return netlist.load(REPOSITORY / "cells" / f"{name}.cdl", REPOSITORY / "cells" / f"{name}.toml")


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in ngspice.read_corners(LIMITS)}


@pytest.fixture
def restore():
    return load_cell("dapper_restore_1")


@pytest.fixture
def xor():
    return load_cell("dapper_xor2_1")


@pytest.fixture
def restore_job(restore, corners, tmp_path):
    return characterise.make_job(restore, corners["tt_025C_1v80"], EXTRACTED, tmp_path)


def with_setting(cell, **changes):
    return replace(cell, characterise=cell.characterise | changes)


# ------------------------------------------------------------------------------
# Jobs and their limits
# ------------------------------------------------------------------------------

def test_make_job_accepts_cell_settings(restore_job):
    assert restore_job.slews == [0.01, 0.04, 0.1, 0.25, 0.6]
    assert restore_job.loads == [0.0005, 0.002, 0.005, 0.01, 0.02]
    assert restore_job.netlist == str(EXTRACTED / "dapper_restore_1.spice")
    assert restore_job.fixture_netlist == ""
    assert len(restore_job.cases) == 2 * 25
    assert restore_job.leakages == [{"A": 0}, {"A": 1}]


def test_make_job_finds_fixture(xor, corners, tmp_path):
    job = characterise.make_job(xor, corners["tt_025C_1v80"], EXTRACTED, tmp_path)

    assert job.fixture == "dapper_keeper_1"
    assert job.fixture_netlist == str(EXTRACTED / "dapper_keeper_1.spice")
    assert job.fixture_ports == ["A", "A_N", "VGND", "VNB", "VPB", "VPWR"]
    assert job.folder == str(tmp_path / "dapper_xor2_1" / "tt_025C_1v80")


@pytest.mark.parametrize("changes, message", [
    ({"slews": [0.01, 0.04, 0.1, 0.25]}, "five slews and five loads"),
    ({"loads": [0.0005, 0.002, 0.005, 0.01, 0.02, 0.05]}, "five slews and five loads"),
    ({"slews": [0.01, 0.04, 0.04, 0.25, 0.6]}, "slews must rise strictly"),
    ({"slews": [0.04, 0.01, 0.1, 0.25, 0.6]}, "slews must rise strictly"),
    ({"loads": [0, 0.002, 0.005, 0.01, 0.02]}, "loads must rise strictly and be positive"),
    ({"loads": [-0.0005, 0.002, 0.005, 0.01, 0.02]}, "loads must rise strictly and be positive"),
    ({"slews": "0.01 0.04 0.1 0.25 0.6"}, "five slews and five loads"),
])
def test_make_job_refuses(restore, corners, tmp_path, changes, message):
    cell = with_setting(restore, **changes)

    with pytest.raises(CharacteriseError, match=message):
        characterise.make_job(cell, corners["tt_025C_1v80"], EXTRACTED, tmp_path)


def test_make_job_needs_extracted_netlist(restore, corners, tmp_path):
    with pytest.raises(CharacteriseError, match="extracted netlist not found"):
        characterise.make_job(restore, corners["tt_025C_1v80"], tmp_path, tmp_path)


# ------------------------------------------------------------------------------
# Cases and stimulus
# ------------------------------------------------------------------------------

def test_restore_cases():
    cases = characterise.plan_cases(load_cell("dapper_restore_1"), [1] * 5, [1] * 5)

    assert {(case.related, case.side, case.edge) for case in cases} == {("A", (), 1), ("A", (), 0)}
    assert len(cases) == 50


def test_xor_cases_hold_the_other_input_both_ways(xor):
    cases = characterise.plan_cases(xor, [1] * 5, [1] * 5)

    assert len(cases) == 2 * 2 * 2 * 25
    assert {(case.related, case.side) for case in cases} == {
        ("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))}


def test_feeding_inputs(xor, restore):
    assert characterise.feeding_inputs(xor) == ["A", "A_N"]
    assert characterise.feeding_inputs(restore) == []


def test_stimulus_at_slowest_slew(restore_job):
    case = Case("A", (), 1, 4, 0)

    points, stop, middle, (start, ramp) = characterise.stimulus(restore_job, case)

    # 0.6 ns from 20% to 80% is a 1 ns straight ramp
    assert ramp == pytest.approx(1e-9)
    assert start == pytest.approx(0.05e-9)
    assert middle == pytest.approx(0.55e-9)
    assert stop == pytest.approx((0.05 + 1 + 4) * 1e-9)
    np.testing.assert_allclose(points["A"], [(0, 0), (start, 0), (start + ramp, VDD), (stop, VDD)], rtol=1e-9)
    np.testing.assert_allclose(points["A_N"], [(0, VDD), (start, VDD), (start + ramp, 0), (stop, 0)], rtol=1e-9)


def test_stimulus_holds_side_input_and_settles_longer_at_slow_corner(xor, corners, tmp_path):
    job = characterise.make_job(xor, corners["ss_100C_1v60"], EXTRACTED, tmp_path)
    case = Case("A", (("B", 1),), 0, 0, 0)

    points, stop, _, (start, ramp) = characterise.stimulus(job, case)

    assert stop == pytest.approx(start + ramp + 8e-9)
    np.testing.assert_allclose(points["B"], [(0, 1.6), (stop, 1.6)], rtol=1e-9)
    np.testing.assert_allclose(points["B_N"], [(0, 0), (stop, 0)], rtol=1e-9)
    np.testing.assert_allclose(points["A"][-1], (stop, 0), rtol=1e-9)


def test_deck_runs_every_case_and_state(restore_job):
    text = characterise.deck(restore_job, "/models.lib")

    assert '.lib "/models.lib" tt' in text
    assert ".temp 25" in text
    assert text.count("wrdata case") == 50
    assert text.count("wrdata leak") == 2
    assert "xdut A A_N X X_N VGND VNB VPB VPWR dapper_restore_1" in text
    assert "alter c_x = 2e-14" in text
    assert "alter c_x_n = 5e-16" in text
    assert "xfixture" not in text


def test_deck_loads_xor_with_fixture(xor, corners, tmp_path):
    job = characterise.make_job(xor, corners["tt_025C_1v80"], EXTRACTED, tmp_path)

    text = characterise.deck(job, "/models.lib")

    assert f'.include "{EXTRACTED / "dapper_keeper_1.spice"}"' in text
    assert "xfixture X X_N VGND VNB VPB VPWR dapper_keeper_1" in text


def test_restore_fixture_leaves_its_outputs_apart(xor, corners, tmp_path):
    job = characterise.make_job(xor, corners["tt_025C_1v80"], EXTRACTED, tmp_path)
    job = replace(job, fixture="dapper_restore_1", fixture_ports=["A", "A_N", "X", "X_N", "VGND", "VNB", "VPB",
                                                                  "VPWR"])

    assert characterise.fixture_nets(job) == ["X", "X_N", "fixture_x", "fixture_x_n", "VGND", "VNB", "VPB",
                                              "VPWR"]


def test_fixture_without_a_pair_fails(xor, corners, tmp_path):
    job = characterise.make_job(xor, corners["tt_025C_1v80"], EXTRACTED, tmp_path)
    job = replace(job, fixture="dapper_tap_1", fixture_ports=["VGND", "VNB", "VPB", "VPWR"])

    with pytest.raises(CharacteriseError, match="0 signal ports"):
        characterise.fixture_nets(job)


# ------------------------------------------------------------------------------
# Crossings and charge
# ------------------------------------------------------------------------------

# up through 0.5 at 1.5, down at 2.5, up again at 3.5
TWICE_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
TWICE_VOLTS = np.array([0.0, 0.0, 1.0, 0.0, 1.0, 1.0])


def test_crossing_takes_first_when_both_follow_after():
    assert characterise.crossing(TWICE_TIME, TWICE_VOLTS, 0.5, True, after=0.5) == pytest.approx(1.5)


def test_crossing_skips_one_before_after():
    assert characterise.crossing(TWICE_TIME, TWICE_VOLTS, 0.5, True, after=2.5) == pytest.approx(3.5)


def test_crossing_falling():
    assert characterise.crossing(TWICE_TIME, TWICE_VOLTS, 0.25, False) == pytest.approx(2.75)


def test_crossing_none():
    assert characterise.crossing(TWICE_TIME, TWICE_VOLTS, 0.5, True, after=4.5) is None
    assert characterise.crossing(TWICE_TIME, np.zeros(6), 0.5, True) is None


# ------------------------------------------------------------------------------
# Measurements on synthetic waves
# ------------------------------------------------------------------------------

def ramp(time, begin, end, first, last):
    return np.interp(time, [begin, end], [first, last])


def synthetic_waves(job, case, x_end=None, x_n_end=None, supply_amps=-1e-6, input_amps=-2e-6):
    """X moves from 0.1 ns to 0.2 ns and X_N from 0.1 ns to 0.3 ns, each to its rail unless told."""
    _, stop, middle, (start, _) = characterise.stimulus(job, case)
    time = np.union1d(np.linspace(0, stop, 4001), [start, middle])
    columns, _ = characterise.probes(job)
    waves = {column: np.zeros_like(time) for column in columns}

    rising = bool(case.edge)
    x_first, x_last = (0, VDD) if rising else (VDD, 0)
    waves["v(X)"] = ramp(time, 0.1e-9, 0.2e-9, x_first, x_last if x_end is None else x_end)
    waves["v(X_N)"] = ramp(time, 0.1e-9, 0.3e-9, x_last, x_first if x_n_end is None else x_n_end)
    waves["i(v_vpwr)"] = np.full_like(time, supply_amps)
    waves["i(v_a)"] = np.full_like(time, input_amps)
    return time, waves


@pytest.fixture
def rising_case():
    return Case("A", (), 1, 0, 0)


def test_probes(restore_job):
    columns, inputs = characterise.probes(restore_job)

    assert inputs == ["A", "A_N"]
    assert columns == ["v(A)", "v(A_N)", "v(X)", "v(X_N)", "i(v_a)", "i(v_a_n)",
                       "i(v_vpwr)", "i(v_vpb)", "i(v_vgnd)", "i(v_vnb)"]


def test_measure_rising_edge(restore_job, rising_case):
    time, waves = synthetic_waves(restore_job, rising_case)
    _, stop, middle, (start, _) = characterise.stimulus(restore_job, rising_case)

    result = characterise.measure(restore_job, rising_case, time, waves)

    assert result["outputs"]["X"]["rising"] is True
    assert result["outputs"]["X"]["delay"] == pytest.approx(0.15e-9 - middle, rel=1e-9)
    assert result["outputs"]["X"]["slew"] == pytest.approx(0.06e-9, rel=1e-9)
    assert result["outputs"]["X_N"]["rising"] is False
    assert result["outputs"]["X_N"]["delay"] == pytest.approx(0.2e-9 - middle, rel=1e-9)
    assert result["outputs"]["X_N"]["slew"] == pytest.approx(0.12e-9, rel=1e-9)

    # less half C V^2 an output
    window = stop - start
    assert result["window"] == pytest.approx(window)
    assert result["energy"] == pytest.approx(VDD * 1e-6 * window - 2 * 0.0005e-12 * VDD ** 2 / 2, rel=1e-9)
    assert result["charges"]["A"] == pytest.approx(2e-6 * window, rel=1e-9)
    assert result["charges"]["A_N"] == 0


def test_measure_falling_edge(restore_job):
    case = Case("A", (), 0, 0, 0)
    time, waves = synthetic_waves(restore_job, case)

    result = characterise.measure(restore_job, case, time, waves)

    assert result["outputs"]["X"]["rising"] is False
    assert result["outputs"]["X"]["slew"] == pytest.approx(0.06e-9, rel=1e-9)
    assert result["outputs"]["X_N"]["rising"] is True
    assert result["outputs"]["X_N"]["slew"] == pytest.approx(0.12e-9, rel=1e-9)


def test_measure_flat_output_never_crosses(restore_job, rising_case):
    time, waves = synthetic_waves(restore_job, rising_case)
    waves["v(X)"] = np.full_like(time, VDD)

    with pytest.raises(CharacteriseError, match="X never crosses its thresholds"):
        characterise.measure(restore_job, rising_case, time, waves)


def test_measure_output_ending_away_from_rail(restore_job, rising_case):
    time, waves = synthetic_waves(restore_job, rising_case, x_end=1.5)

    with pytest.raises(CharacteriseError, match="X ends at 1.500 V, not 1.8 V"):
        characterise.measure(restore_job, rising_case, time, waves)


@pytest.mark.parametrize("miss, settled", [(0.9, True), (1.1, False)])
def test_measure_settling_limit(restore_job, rising_case, miss, settled):
    time, waves = synthetic_waves(restore_job, rising_case, x_n_end=miss * characterise.SETTLED_SHARE * VDD)

    if settled:
        characterise.measure(restore_job, rising_case, time, waves)
    else:
        with pytest.raises(CharacteriseError, match="X_N ends at"):
            characterise.measure(restore_job, rising_case, time, waves)


def test_leakage_power_reads_tail(restore_job):
    time = np.linspace(0, 4e-9, 101)
    columns, _ = characterise.probes(restore_job)
    waves = {column: np.zeros_like(time) for column in columns}
    waves["i(v_vpwr)"] = np.where(time < 3e-9, -1e-6, -2e-11)
    waves["i(v_vpb)"] = np.full_like(time, -1e-11)
    waves["i(v_vgnd)"] = np.full_like(time, 3e-11)

    assert characterise.leakage_power(restore_job, time, waves, {"A": 0}) == pytest.approx(VDD * 3e-11)


def test_leakage_power_counts_inputs_at_their_levels(corners, xor, tmp_path):
    job = characterise.make_job(xor, corners["tt_025C_1v80"], EXTRACTED, tmp_path)
    time = np.linspace(0, 4e-9, 101)
    columns, _ = characterise.probes(job)
    waves = {column: np.zeros_like(time) for column in columns}
    waves["i(v_a)"] = np.full_like(time, -2e-12)
    waves["i(v_a_n)"] = np.full_like(time, 2e-12)
    waves["i(v_b_n)"] = np.full_like(time, -1e-13)

    # A and B_N high deliver; A_N, low, takes the current back at no power
    assert characterise.leakage_power(job, time, waves, {"A": 1, "B": 0}) == pytest.approx(VDD * 2.1e-12)
    assert characterise.leakage_power(job, time, waves, {"A": 0, "B": 1}) == pytest.approx(-VDD * 2e-12)


# ------------------------------------------------------------------------------
# Running ngspice, with a stand-in
# ------------------------------------------------------------------------------

def test_run_job_ngspice_fails(restore_job, stand_in):
    stand_in("exit 3")

    with pytest.raises(SpiceError, match="ngspice exited 3"):
        characterise.run_job(restore_job, "/models.lib")

    folder = Path(restore_job.folder)
    assert (folder / ".spiceinit").read_text().splitlines() == ngspice.SPICE_INIT
    assert (folder / "deck.sp").is_file()


def test_run_job_removes_stale_data(restore_job, stand_in):
    folder = Path(restore_job.folder)
    folder.mkdir(parents=True)
    (folder / "case0.txt").write_text("0 0 0 0 0 0 0 0 0 0 0\n1 0 0 0 0 0 0 0 0 0 0\n")
    stand_in("exit 0")

    with pytest.raises(SpiceError, match="case0.txt: ngspice wrote no data"):
        characterise.run_job(restore_job, "/models.lib")


def test_run_job_garbled_data(restore_job, stand_in):
    stand_in("echo 'Error: no such vector' > case0.txt")

    with pytest.raises(SpiceError, match="case0.txt: cannot read ngspice data"):
        characterise.run_job(restore_job, "/models.lib")


def test_run_job_whose_log_reports_an_error_fails(restore_job, stand_in):
    stand_in("echo 'Error: unknown subckt: xdut dapper_restore_1'")

    with pytest.raises(SpiceError, match="ngspice reported 'Error: unknown subckt"):
        characterise.run_job(restore_job, "/models.lib")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_missing_limits(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)

    status = characterise.main(["--limits", str(tmp_path / "none.toml"), "--cells", "dapper_restore_1"])

    assert status == 1
    assert "file not found" in capsys.readouterr().err


def test_main_unknown_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)

    status = characterise.main(["--limits", str(LIMITS), "--cells", "dapper_nothing_1"])

    assert status == 1
    assert "dapper_nothing_1.cdl" in capsys.readouterr().err


def test_main_missing_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)

    status = characterise.main(["--limits", str(LIMITS), "--cells", "dapper_restore_1",
                                "--extracted", str(tmp_path), "--runs", str(tmp_path / "runs")])

    assert status == 1
    assert "extracted netlist not found" in capsys.readouterr().err


def test_main_without_kit(monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    monkeypatch.delenv("PDK_ROOT", raising=False)

    status = characterise.main(["--limits", str(LIMITS), "--cells", "dapper_restore_1"])

    assert status == 1
    assert "PDK_ROOT" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Committed Liberty against a second simulation
# ------------------------------------------------------------------------------

# The slow copy of the cell takes the last grid point (0.6 ns slew 20-80, a 1 ns straight ramp,
# 20 fF on both outputs) and the fast copy the first (10 ps slew, 0.5 fF). Each copy has its own
# supply with VPB tied to VPWR. For the AC analysis A and A_N are driven in antiphase (ac 1 and
# ac 1 at 180 degrees) about A low, as they switch together in use, so the coupling between them
# counts twice as it does in the characteriser's transient charge.
SECOND_DECK = """\
* dapper_restore_1 second simulation
.lib "{models}" tt
.include "{netlist}"
.temp 25

v_slow_supply slow_supply 0 {vdd}
v_slow_a slow_a 0 dc 0 ac 1 pwl(0 0 {first} 0 {first_end} {vdd} {second} {vdd} {second_end} 0)
v_slow_a_n slow_a_n 0 dc {vdd} ac 1 180 pwl(0 {vdd} {first} {vdd} {first_end} 0 {second} 0 {second_end} {vdd})
x_slow slow_a slow_a_n slow_x slow_x_n 0 0 slow_supply slow_supply dapper_restore_1
c_slow_x slow_x 0 {slow_load}
c_slow_x_n slow_x_n 0 {slow_load}

v_fast_supply fast_supply 0 {vdd}
v_fast_a fast_a 0 dc {vdd} pwl(0 {vdd} {first} {vdd} {fast_first_end} 0 {second} 0 {fast_second_end} {vdd})
v_fast_a_n fast_a_n 0 dc 0 pwl(0 0 {first} 0 {fast_first_end} {vdd} {second} {vdd} {fast_second_end} 0)
x_fast fast_a fast_a_n fast_x fast_x_n 0 0 fast_supply fast_supply dapper_restore_1
c_fast_x fast_x 0 {fast_load}
c_fast_x_n fast_x_n 0 {fast_load}

.control
op
let leakage_low = -{vdd} * i(v_slow_supply) * 1e9
let leakage_high = -{vdd} * i(v_fast_supply) * 1e9
echo "result leakage_low $&leakage_low"
echo "result leakage_high $&leakage_high"

ac lin 1 {frequency} {frequency}
let capacitance = -imag(i(v_slow_a)) / (2 * pi * {frequency}) * 1e12
echo "result capacitance $&capacitance"

tran 1p {stop}
meas tran cell_rise trig v(slow_a) val={half} rise=1 targ v(slow_x) val={half} rise=1
meas tran cell_fall trig v(slow_a) val={half} fall=1 targ v(slow_x) val={half} fall=1
meas tran rise_transition trig v(slow_x) val={low} rise=1 targ v(slow_x) val={high} rise=1
meas tran fall_transition trig v(slow_x) val={high} fall=1 targ v(slow_x) val={low} fall=1
meas tran charge_a_falls integ i(v_fast_supply) from={first} to={second}
meas tran charge_a_rises integ i(v_fast_supply) from={second} to={stop_integral}
echo "result cell_rise $&cell_rise"
echo "result cell_fall $&cell_fall"
echo "result rise_transition $&rise_transition"
echo "result fall_transition $&fall_transition"
echo "result charge_a_falls $&charge_a_falls"
echo "result charge_a_rises $&charge_a_rises"
quit
.endc
.end
"""

FIRST_EDGE = 0.05e-9
SECOND_EDGE = 6.05e-9
SLOW_RAMP = 0.6e-9 / 0.6
FAST_RAMP = 0.01e-9 / 0.6
SLOW_LOAD = 20e-15
FAST_LOAD = 0.5e-15
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_simulation")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    models = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / "deck.sp").write_text(SECOND_DECK.format(
        models=models, netlist=EXTRACTED / "dapper_restore_1.spice", vdd=VDD,
        first=FIRST_EDGE, first_end=FIRST_EDGE + SLOW_RAMP, second=SECOND_EDGE, second_end=SECOND_EDGE + SLOW_RAMP,
        fast_first_end=FIRST_EDGE + FAST_RAMP, fast_second_end=SECOND_EDGE + FAST_RAMP,
        slow_load=SLOW_LOAD, fast_load=FAST_LOAD, frequency=FREQUENCY,
        half=0.5 * VDD, low=0.2 * VDD, high=0.8 * VDD,
        stop=2 * SECOND_EDGE, stop_integral=2 * SECOND_EDGE - FIRST_EDGE))

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited {done.returncode}, see {folder / 'ngspice.log'}"

    found = {name: float(value) for name, value in re.findall(r"^result (\w+) (\S+)$", done.stdout, re.M)}
    names = {"leakage_low", "leakage_high", "capacitance", "cell_rise", "cell_fall", "rise_transition",
             "fall_transition", "charge_a_falls", "charge_a_rises"}
    assert set(found) == names, f"missing {names - set(found)}, see {folder / 'ngspice.log'}"
    return found


def restore_body():
    text = TYPICAL.read_text()
    start = text.index("cell (dapper_restore_1)")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def pin_body(pin):
    return re.search(rf"\n    pin \({pin}\) \{{(.*?)\n    \}}", restore_body(), re.S).group(1)


def first_energy(pin, kind):
    return float(re.search(rf'{kind} \(\w+\) \{{\s*values \( \\\s*"([^,"]+)', pin_body(pin)).group(1))


def near(simulated, written, share):
    return abs(simulated - written) <= share * abs(written)


@pytest.mark.parametrize("rise, fall", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")])
def test_restore_timing_at_last_grid_point(second_simulation, rise, fall):
    arc = liberty.read_arcs(TYPICAL, "dapper_restore_1")[("X", "A_N", "1")]
    written_rise = arc.tables[rise][-1, -1]
    written_fall = arc.tables[fall][-1, -1]
    simulated_rise = second_simulation[rise] * 1e9
    simulated_fall = second_simulation[fall] * 1e9

    assert near(simulated_rise, written_rise, 0.1), (simulated_rise, written_rise)
    assert near(simulated_fall, written_fall, 0.1), (simulated_fall, written_fall)

    # rise and fall apart
    assert abs(simulated_rise - simulated_fall) > 0.1 * max(simulated_rise, simulated_fall)


def test_restore_input_capacitance(second_simulation):
    written = float(re.search(r"capacitance : ([\d.eE+-]+);", pin_body("A")).group(1))

    assert near(second_simulation["capacitance"], written, 0.3), (second_simulation["capacitance"], written)


@pytest.mark.parametrize("when, name", [("!A", "leakage_low"), ("A", "leakage_high")])
def test_restore_leakage(second_simulation, when, name):
    pattern = rf'when : "{re.escape(when)}";\s*value : ([\d.eE+-]+);'
    written = float(re.search(pattern, restore_body()).group(1))

    assert near(second_simulation[name], written, 0.3), (second_simulation[name], written)


def test_restore_energy_at_first_grid_point(second_simulation):
    written = sum(first_energy(pin, kind) for pin in ("X", "X_N") for kind in ("rise_power", "fall_power"))

    # each edge charges one of the pair's loads from the supply
    drawn = -VDD * (second_simulation["charge_a_falls"] + second_simulation["charge_a_rises"])
    simulated = (drawn - 2 * FAST_LOAD * VDD ** 2) * 1e12

    assert near(simulated, written, 0.3), (simulated, written)
