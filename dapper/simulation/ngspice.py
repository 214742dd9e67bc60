# ==============================================================================
# ngspice.py  Batch ngspice runs, corners and waveforms
# ==============================================================================

import ctypes.util
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
LIBRARY    = "libngspice.so"
LIBRARY_IN = ("lib", "lib64", "lib/x86_64-linux-gnu")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    lib:     str


# ------------------------------------------------------------------------------
# Models and corners
# ------------------------------------------------------------------------------

def models():
    """The kit's combined model library."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"{path}: file not found")
    return path


def read_corners(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: file not found")
    data = tomllib.loads(path.read_text())
    corners = []
    for entry in data.get("corner", []):
        libraries = entry.get("lib")
        if not isinstance(libraries, list) or not libraries or not all(isinstance(v, str) for v in libraries):
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} needs lib as a list of paths")
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), libraries[0]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not corners:
        raise SpiceError(f"{path}: no [[corner]]")
    return corners


# ------------------------------------------------------------------------------
# Installation
# ------------------------------------------------------------------------------

def executable():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return found


def shared_library():
    """ngspice's shared library, from the installation of the ngspice on PATH or else from the loader's search."""
    searched = []
    command = shutil.which("ngspice")
    if command:
        prefix = Path(command).resolve().parents[1]
        for folder in LIBRARY_IN:
            path = prefix / folder / LIBRARY
            if path.is_file():
                return str(path)
        searched.append(f"{prefix}/{{{','.join(LIBRARY_IN)}}}")
    else:
        searched.append("no ngspice on PATH")
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    searched.append("the loader's paths")
    raise SpiceError(f"{LIBRARY} not found ({'; '.join(searched)}); the margin bench needs ngspice built with "
                     f"its shared library")


# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

def run(folder, text, name):
    """One batch ngspice run of text in its own folder, with one thread; a non-zero exit is an error."""
    command = executable()
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run([command, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if status.returncode:
        raise SpiceError(f"{name}: ngspice exited {status.returncode}, see {folder / 'ngspice.log'}")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_wave(path, columns):
    """Time and named columns from ngspice wrdata with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: cannot read ngspice data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) + 1 or not np.isfinite(data).all():
        raise SpiceError(f"{path}: expected {len(columns) + 1} finite columns, found {data.shape}")
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


def charge(time, amps, start):
    """Charge delivered by a source (ngspice counts a source's current into its + node as negative)."""
    keep = time >= start
    return -float(np.trapezoid(amps[keep], time[keep]))
