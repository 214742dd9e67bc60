# ==============================================================================
# conftest.py  Fixtures shared by the test modules
# ==============================================================================

import os

import pytest

from dapper.layout.order import Placed, Placement
from dapper.netlist import read_cdl
from dapper.simulation.ngspice import Corner
from dapper.studies.crosscheck import Context

TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib")


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a shell script named ngspice first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(body):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    return write


@pytest.fixture
def check_context(tmp_path):
    """A cross-check's context at tt, every path under tmp_path unless given."""
    def make(**given):
        paths = {"models": tmp_path / "models.lib", "extracted": tmp_path / "extracted",
                 "library": tmp_path / "corner.lib", "signoff": tmp_path / "signoff",
                 "resistance": tmp_path / "resistance.txt", "folder": tmp_path / "run"}
        return Context(**({"corner": TYPICAL} | paths | given))
    return make


CROSSING = """\
.SUBCKT crossing A B C P Q VGND VNB VPB VPWR
XM1 P A Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 P B Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 P C Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
"""


@pytest.fixture
def crossing(tmp_path):
    """A cell placed by hand whose terminals run P, Q, P, Q from the left along one diffusion."""
    path = tmp_path / "crossing.cdl"
    path.write_text(CROSSING)
    cell = read_cdl(path)
    cell.directions = {port: "input" for port in cell.ports}
    devices = {device.name: device for device in cell.devices}
    row = [Placed(devices["XM1"], 0, False), Placed(devices["XM2"], 1, True), Placed(devices["XM3"], 2, False)]
    return cell, Placement({"nfet": row, "pfet": []}, 3, 0)
