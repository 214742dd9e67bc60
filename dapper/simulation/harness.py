# ==============================================================================
# harness.py  Netlists, stimulus, measures, log scan and batches of benches
# ==============================================================================

import argparse
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from dapper.simulation import ngspice
from dapper.simulation.ngspice import SpiceError

LEAD_NS  = 1.0
EDGE_NS  = 0.04
SETTLE_V = 0.02
CHUNK    = 30

# Points of a sizing grid lie a few tenths of a fJ apart near the least, about what the grid's own tolerance moves
# a point between decks, so the least few are run again at the tighter setting and the choice is made there.
SETTINGS = {"grid":    ("method=gear reltol=1e-3 chgtol=1e-16", 0.02),
            "confirm": ("method=gear reltol=1e-4 chgtol=1e-16", 0.01)}

WAYS     = ("rise", "fall")
MEASURED = re.compile(r"^(\w+)\s+=\s+(\S+)")
FAILED   = re.compile(r"^\s*\.meas\s+tran\s+(\w+)\b.*failed!")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

class Timing:
    """The worst delay and settling of a result that holds delay and settle by edge, and its window."""

    @property
    def worst_delay_ns(self):
        return max(self.delay.values(), default=math.inf)

    @property
    def worst_settle_ns(self):
        return max(self.settle.values(), default=math.inf)

    @property
    def settled(self):
        return bool(self.settle) and self.worst_settle_ns <= self.window


@dataclass
class Result(Timing):
    """One variant at one corner; a bench adds its own figures and says what its energy counts."""
    variant: object
    corner:  str
    window:  float
    run:     str = "grid"
    energy:  dict = field(default_factory=dict)
    delay:   dict = field(default_factory=dict)
    settle:  dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subcircuit(path, cell, error=SpiceError):
    """The ports of one subcircuit of a netlist and the lines of its body, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    ports, body, inside = None, [], False
    for line in re.sub(r"\n\s*\+", " ", path.read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if inside:
                raise error(f"{path}: {cell} has no .ends")
            inside = words[1:2] == [cell]
            if inside and ports is not None:
                raise error(f"{path}: {cell} is defined twice")
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line.strip())
    if inside:
        raise error(f"{path}: {cell} has no .ends")
    if ports is None:
        raise error(f"{path}: no subcircuit {cell}")
    return ports, body


def subcircuits(path, names, error=SpiceError):
    """The named subcircuits of a SPICE library, each copied as it stands."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    text = path.read_text(errors="replace")
    found = []
    for name in names:
        bodies = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
        if len(bodies) != 1:
            raise error(f"{path}: {len(bodies)} definitions of {name}")
        found.append(bodies[0])
    return "\n\n".join(found) + "\n"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def edge_ns(window, index):
    """Start of an input edge; the first comes after LEAD_NS and each later one a window after the one before."""
    return LEAD_NS + index * window


def pwl(vdd, window, toggles, high=False):
    """An ideal source that starts on one rail and crosses to the other in EDGE_NS at each edge named."""
    toggles = list(toggles)
    whole = all(isinstance(index, int) and not isinstance(index, bool) and index >= 0 for index in toggles)
    if not whole or toggles != sorted(set(toggles)):
        raise ValueError(f"a source toggles at rising whole edge numbers from 0, not {toggles}")
    level, other = (vdd, 0.0) if high else (0.0, vdd)
    points = [f"0 {level:g}"]
    for index in toggles:
        start = edge_ns(window, index)
        points += [f"{start:g}n {level:g}", f"{start + EDGE_NS:g}n {other:g}"]
        level, other = other, level
    return f"PWL({' '.join(points)})"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def settings(run):
    """The options and the step limit in ns of a kind of run."""
    if run not in SETTINGS:
        raise ValueError(f"no settings for a {run} run")
    return SETTINGS[run]


def opening(title, corner, models, run, cells, names):
    """A bench deck's title, models, temperature and run settings, then the netlists of the named cells."""
    options, _ = settings(run)
    lines = [f"* {title}", f'.lib "{models}" {corner.process}', f".temp {corner.temp:g}",
             f".option {options}", ""]
    for name in names:
        if name not in cells:
            raise ValueError(f"no netlist for {name}")
        lines += [cells[name].rstrip(), ""]
    return lines


def closing(stop_ns, run):
    """The transient to stop_ns at the run's step, and the end of the deck."""
    _, step = settings(run)
    return [f".tran {step / 4:g}n {stop_ns:g}n 0 {step:g}n", ".end"]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def save(nodes, sources):
    if not (nodes or sources):
        raise ValueError("a bench saves at least one vector")
    return ".save " + " ".join([f"v({node})" for node in nodes] + [f"i({source})" for source in sources])


def crossing(name, node, level, way, after_ns):
    """First time after after_ns that the node crosses level, rising or falling as way says."""
    if way not in WAYS:
        raise ValueError(f"a node crosses a level rising or falling, not '{way}'")
    return f".meas tran {name} when v({node})={level:g} {way}=1 td={after_ns:g}n"


def delay(name, node, vdd, way, after_ns):
    """Half-supply crossing, the end of a 50%-50% delay."""
    return crossing(name, node, vdd / 2, way, after_ns)


def slew(names, node, vdd, way, after_ns):
    """The 20% and 80% crossings, whose difference is the 20%-80% slew."""
    low, high = names
    return [crossing(low, node, 0.2 * vdd, way, after_ns), crossing(high, node, 0.8 * vdd, way, after_ns)]


def settling(name, node, vdd, way, after_ns, within=SETTLE_V):
    """Crossing to within a level of the rail that the node moves to."""
    if not 0 < within < vdd / 2:
        raise ValueError(f"settling within {within:g} V of a {vdd:g} V rail")
    return crossing(name, node, vdd - within if way == "rise" else within, way, after_ns)


def level(name, node, at_ns):
    return f".meas tran {name} find v({node}) at={at_ns:g}n"


def charge(name, source, start_ns, stop_ns):
    """Integral of a source's current over a span, which energy_fj turns into the energy it delivered."""
    if not 0 <= start_ns < stop_ns:
        raise ValueError(f"{name}: a span from {start_ns:g} ns to {stop_ns:g} ns")
    return f".meas tran {name} integ i({source}) from={start_ns:g}n to={stop_ns:g}n"


# ------------------------------------------------------------------------------
# Measured values
# ------------------------------------------------------------------------------

def read_log(text):
    """Measured values by name, None for a measurement that failed; an ngspice error fails the read."""
    values = {}
    for line in text.splitlines():
        if ngspice.ERROR.search(line):
            raise SpiceError(f"ngspice: {line.strip()}")
        failed = FAILED.match(line)
        if failed:
            values[failed.group(1).lower()] = None
            continue
        match = MEASURED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"cannot read '{line.strip()}'") from None
    return values


def measured(values, name, label):
    """A value that the run must have measured; label names the variant and corner in an error."""
    if name not in values:
        raise SpiceError(f"{label}: ngspice gave no {name}")
    if values[name] is None:
        raise SpiceError(f"{label}: {name} failed")
    return values[name]


def time_ns(values, name, label):
    """A crossing time in ns, infinite where the node never crossed."""
    value = values.get(name, math.nan)
    if value is not None and not math.isfinite(value):
        raise SpiceError(f"{label}: ngspice gave no {name}")
    return math.inf if value is None else value * 1e9


def energy_fj(values, names, vdd, label):
    """Energy in fJ that the sources of the named charges delivered at VDD.

    ngspice counts a source's current into its + node as negative, so a source that delivers charge integrates
    to a negative figure.
    """
    if not names:
        raise ValueError(f"{label}: an energy needs the charge of at least one source")
    return -sum(measured(values, name, label) for name in names) * vdd * 1e15


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text, name):
    """One batch run of a deck in a folder of its own; the log, in which ngspice must report no error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.run(folder, text, name)
    log = folder / "ngspice.log"
    found = ngspice.errors(log.read_text(errors="replace").splitlines())
    if found:
        raise SpiceError(f"{name}: ngspice reported '{found[0]}', see {log}")
    return log


def batch(folder, variants, deck, name, chunk=CHUNK):
    """(number, variant, values) of every variant, chunk variants to a deck in a part folder of its own.

    deck(part) writes one deck of the part's variants, numbered from 0.
    """
    if not (isinstance(chunk, int) and not isinstance(chunk, bool) and chunk >= 1):
        raise ValueError(f"a batch takes a whole count of variants a deck, not {chunk!r}")
    if not variants:
        raise ValueError(f"{name}: no variant to run")
    for start in range(0, len(variants), chunk):
        part = variants[start:start + chunk]
        log = run(Path(folder, f"part{start // chunk}"), deck(part), name)
        values = read_log(log.read_text(errors="replace"))
        for number, variant in enumerate(part):
            yield number, variant, values


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments(generator, runs, extracted):
    """The command line of a sizing bench; extracted names what a run of the extracted netlists takes."""
    parser = argparse.ArgumentParser(prog=generator)
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--extracted", help=f"folder of extracted netlists; runs {extracted} only")
    parser.add_argument("--runs", default=f"build/{runs}")
    parser.add_argument("--out", default=f"build/{runs}/{runs}.txt")
    return parser
