# ==============================================================================
# ngspice.py  Batch runs, shared library, corners and waveforms
# ==============================================================================

import ctypes
import ctypes.util
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
LIBRARY    = "libngspice.so"
LIBRARY_IN = ("lib", "lib64", "lib/x86_64-linux-gnu")

# A measurement that finds no crossing prints "Error: measure ...", which a bench reads as a failed measure.
ERROR      = re.compile(
    r"^\s*(error|fatal)\b(?!: measure)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|undefined parameter|unable to open|cannot open|could not find|"
    r"unknown (subckt|model|parameter)|is not a valid|too (few|many) parameters|"
    r"redefinition of .* ignored|not enough memory", re.I)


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


def errors(lines):
    """The lines of ngspice's output that report an error."""
    return [line.strip() for line in lines if ERROR.search(line)]


# ------------------------------------------------------------------------------
# Shared library
# ------------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                             ctypes.c_void_p)


class Ngspice:
    """ngspice as a shared library in this process, so the models are read once a run."""

    def __init__(self, log, library=None):
        library = library or shared_library()
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise SpiceError(f"cannot load {library}: {error}") from None
        self.log    = open(log, "w")
        self.lines  = []
        self.exited = None

        # The callbacks are kept on self, because ngspice calls them for as long as it is loaded.
        self._send_char = SEND_CHAR(self._take_line)
        self._send_stat = SEND_STAT(lambda text, number, user: 0)
        self._exit      = EXIT(self._take_exit)
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, EXIT, ctypes.c_void_p, ctypes.c_void_p,
                                              ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        for line in SPICE_INIT:
            self.command(line)

    def _take_line(self, text, number, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ?", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _take_exit(self, status, unload, quit_, number, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command, and fail on any error that ngspice reports."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        found = errors(self.lines[start:])
        if found:
            raise SpiceError(f"ngspice failed on '{text}': {found[0]}")
        if self.exited is not None:
            raise SpiceError(f"ngspice failed on '{text}': it asked to exit with {self.exited}")
        if status:
            raise SpiceError(f"ngspice failed on '{text}': status {status}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"ngspice has no vector {name}")
        length = info.contents.v_length
        return list(ctypes.cast(info.contents.v_realdata, ctypes.POINTER(ctypes.c_double * length)).contents)

    def close(self):
        self.log.close()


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
