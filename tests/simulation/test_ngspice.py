# ==============================================================================
# test_ngspice.py  Corners, batch runs, shared library and waveforms
# ==============================================================================

import ctypes
from pathlib import Path

import numpy as np
import pytest

from dapper.simulation import ngspice
from dapper.simulation.ngspice import SpiceError

REPOSITORY = Path(__file__).resolve().parents[2]
LIMITS = REPOSITORY / "signoff" / "dapper.limits.toml"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in ngspice.read_corners(LIMITS)}


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_read_corners(corners):
    typical, slow = corners["tt_025C_1v80"], corners["ss_100C_1v60"]

    assert (typical.process, typical.vdd, typical.temp) == ("tt", 1.8, 25.0)
    assert (slow.process, slow.vdd, slow.temp) == ("ss", 1.6, 100.0)
    assert slow.lib == "lib/dapper_ss_100C_1v60.lib"


def test_read_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="file not found"):
        ngspice.read_corners(tmp_path / "none.toml")


def test_read_corners_without_corner(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')

    with pytest.raises(SpiceError, match=r"no \[\[corner\]\]"):
        ngspice.read_corners(path)


def test_read_corners_lacking_voltage(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\nlib = ["a.lib"]\n')

    with pytest.raises(SpiceError, match="corner tt lacks 'vdd'"):
        ngspice.read_corners(path)


def test_read_corners_refuses_lib_as_plain_string(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\nlib = "a.lib"\n')

    with pytest.raises(SpiceError):
        ngspice.read_corners(path)


# ------------------------------------------------------------------------------
# Reading ngspice data
# ------------------------------------------------------------------------------

def test_read_wave(tmp_path):
    path = tmp_path / "case0.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 3.0 4.0\n 2e-9 5.0 6.0\n")

    time, waves = ngspice.read_wave(path, ["v(x)", "i(v_a)"])

    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert waves["v(x)"].tolist() == [1.0, 3.0, 5.0]
    assert waves["i(v_a)"].tolist() == [2.0, 4.0, 6.0]


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="ngspice wrote no data"):
        ngspice.read_wave(tmp_path / "case0.txt", ["v(x)"])


@pytest.mark.parametrize("text, message", [
    ("time v(x)\n0 1\n", "cannot read ngspice data"),
    ("0 1\n1e-9 2 3\n", "cannot read ngspice data"),
    ("0 1 2\n1e-9 3 4\n", "expected 2 finite columns"),
    ("0 1\n", "expected 2 finite columns"),
    ("0 1\n1e-9 nan\n", "expected 2 finite columns"),
    ("0 1\n1e-9 inf\n", "expected 2 finite columns"),
])
def test_read_wave_garbled(tmp_path, text, message):
    path = tmp_path / "case0.txt"
    path.write_text(text)

    with pytest.raises(SpiceError, match=message):
        ngspice.read_wave(path, ["v(x)"])


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def test_charge_counts_source_delivery_positive_after_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    amps = np.array([-5.0, -2.0, -2.0, -2.0])

    assert ngspice.charge(time, amps, 1.0) == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# Batch run and models
# ------------------------------------------------------------------------------

def test_run_writes_start_up_and_deck(tmp_path, stand_in):
    stand_in("exit 0")

    ngspice.run(tmp_path, "* deck\n.end\n", "the deck")

    assert (tmp_path / ".spiceinit").read_text().splitlines() == ngspice.SPICE_INIT
    assert (tmp_path / "deck.sp").read_text() == "* deck\n.end\n"


def test_run_fails_on_exit_status(tmp_path, stand_in):
    stand_in("echo 'Error: unknown subckt' ; exit 1")

    with pytest.raises(SpiceError, match="the deck: ngspice exited 1"):
        ngspice.run(tmp_path, "* deck\n.end\n", "the deck")
    assert "unknown subckt" in (tmp_path / "ngspice.log").read_text()


def test_models_without_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        ngspice.models()


def test_models_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(SpiceError, match="sky130.lib.spice: file not found"):
        ngspice.models()


# ------------------------------------------------------------------------------
# Installation
# ------------------------------------------------------------------------------

def installation(root, library=True):
    """A stand-in ngspice installation under root, with or without its shared library."""
    (root / "bin").mkdir(parents=True)
    command = root / "bin" / "ngspice"
    command.write_text("#!/bin/sh\nexit 0\n")
    command.chmod(0o755)
    if library:
        (root / "lib").mkdir()
        (root / "lib" / ngspice.LIBRARY).write_bytes(b"")
    return root


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path, "* deck\n.end\n", "the deck")
    assert not (tmp_path / "ngspice.log").exists()


def test_library_beside_the_installation(tmp_path, monkeypatch):
    root = installation(tmp_path / "ngspice")
    monkeypatch.setenv("PATH", str(root / "bin"))

    assert ngspice.shared_library() == str(root / "lib" / ngspice.LIBRARY)


def test_library_from_the_loader_where_the_installation_lacks_it(tmp_path, monkeypatch):
    root = installation(tmp_path / "ngspice", library=False)
    monkeypatch.setenv("PATH", str(root / "bin"))
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: "libngspice.so.0")

    assert ngspice.shared_library() == "libngspice.so.0"


def test_library_found_nowhere_fails(tmp_path, monkeypatch):
    root = installation(tmp_path / "ngspice", library=False)
    monkeypatch.setenv("PATH", str(root / "bin"))
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)

    with pytest.raises(SpiceError, match=f"libngspice.so not found .*{root}/"):
        ngspice.shared_library()


def test_library_without_ngspice_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)

    with pytest.raises(SpiceError, match="no ngspice on PATH"):
        ngspice.shared_library()


def test_installed_library_is_found():
    assert Path(ngspice.shared_library()).name.startswith("libngspice")


def test_missing_shared_library_fails_with_its_name(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(ngspice.ctypes.util, "find_library", lambda name: None)

    with pytest.raises(SpiceError, match="libngspice.so not found"):
        ngspice.Ngspice(tmp_path / "ngspice.log")
    assert not (tmp_path / "ngspice.log").exists()


def test_library_that_does_not_load_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot load"):
        ngspice.Ngspice(tmp_path / "ngspice.log", library=str(tmp_path / "libngspice.so"))


# ------------------------------------------------------------------------------
# Errors that ngspice reports
# ------------------------------------------------------------------------------

ERRORS = [
    "Error: unknown subckt: xpr dapper_restore_2",
    "Error on line 12 : vpa p_a_in 0 pwl(",
    "  fatal error in the deck",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"p_x\"",
    "Could not find include file /no/such/nokit.lib",
    "Warning: redefinition of .subckt dapper_restore_1 ignored",
    "Error: no such vector p_x",
    "print: no such command",
    "Warning: undefined parameter vdd2",
    "Unable to open file nokit.lib",
    "cannot open nokit.raw",
    "Error: unknown model sky130_fd_pr__nfet_nokit",
    "Warning: 'x' is not a valid parameter",
    "too few parameters for subcircuit xdut",
    "analysis interrupted due to error",
    "not enough memory",
]


@pytest.mark.parametrize("line", ERRORS)
def test_every_error_that_ngspice_reports_is_found(line):
    assert ngspice.errors(["Circuit: * deck", line, "Doing analysis at TEMP = 25.000000"]) == [line.strip()]


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "Error: measure  t_p_v0_e0  when(WHEN) : out of interval",
    " .meas tran t_p_v0_e0 when v(p_v0)=1.78 rise=1 td=1n failed!",
    "Reference value :  1.00000e+08",
    "terrors = 0",
])
def test_clean_lines_and_failed_measures_are_no_errors(line):
    assert ngspice.errors([line]) == []


def test_errors_keep_their_order():
    assert ngspice.errors(["Error: b", "ok", "Error: a"]) == ["Error: b", "Error: a"]


# ------------------------------------------------------------------------------
# Shared library commands
# ------------------------------------------------------------------------------

class FakeLibrary:
    """Stands in for libngspice: each command prints the given lines and returns the given status."""

    def __init__(self, spice, lines, status=0):
        self.spice, self.printed, self.status = spice, lines, status

    def ngSpice_Command(self, text):
        for line in self.printed:
            self.spice._take_line(line.encode(), 0, None)
        return self.status

    def ngGet_Vec_Info(self, name):
        return ctypes.POINTER(ngspice.VectorInfo)()


def fake_spice(tmp_path, lines, status=0):
    spice = ngspice.Ngspice.__new__(ngspice.Ngspice)
    spice.log, spice.lines, spice.exited = open(tmp_path / "ngspice.log", "w"), [], None
    spice.library = FakeLibrary(spice, lines, status)
    return spice


@pytest.mark.parametrize("line", [
    "stderr Error: unknown subckt: xpr dapper_restore_2",
    "stderr Error on line 12 : vpa p_a_in 0 pwl(",
    "stdout tran simulation(s) aborted",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"p_x\"",
    "stderr Could not find include file /no/such/nokit.lib",
    "stderr Warning: redefinition of .subckt dapper_restore_1 ignored",
])
def test_ngspice_error_fails_the_command(tmp_path, line):
    spice = fake_spice(tmp_path, ["stdout Circuit: * restorer ratio margin", line])

    with pytest.raises(SpiceError, match="ngspice failed on 'tran"):
        spice.command("tran 0.01n 37n 0 0.02n")


def test_clean_output_passes(tmp_path):
    spice = fake_spice(tmp_path, ["stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"])

    spice.command("tran 0.01n 37n 0 0.02n")


def test_error_of_an_earlier_command_does_not_fail_a_later_one(tmp_path):
    spice = fake_spice(tmp_path, ["stderr Error: unknown subckt: xpr dapper_restore_2"])
    with pytest.raises(SpiceError):
        spice.command("tran 0.01n 37n 0 0.02n")
    spice.library.printed = ["stdout Doing analysis at TEMP = 25.000000"]

    spice.command("reset")


def test_failed_status_fails_the_command(tmp_path):
    spice = fake_spice(tmp_path, [], status=1)

    with pytest.raises(SpiceError, match="status 1"):
        spice.command("reset")


def test_ngspice_asking_to_exit_fails_the_command(tmp_path):
    spice = fake_spice(tmp_path, [])
    spice._take_exit(1, False, False, 0, None)

    with pytest.raises(SpiceError, match="asked to exit with 1"):
        spice.command("reset")


def test_missing_vector_from_the_library_fails(tmp_path):
    spice = fake_spice(tmp_path, [])

    with pytest.raises(SpiceError, match="no vector time"):
        spice.vector("time")


def test_output_is_written_to_the_log_without_its_stream(tmp_path):
    spice = fake_spice(tmp_path, ["stdout Circuit: * deck"])

    spice.command("reset")
    spice.close()

    assert (tmp_path / "ngspice.log").read_text() == "> reset\nCircuit: * deck\n"
