# ==============================================================================
# characterise.py  Timing, energy and leakage from ngspice runs
# ==============================================================================

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dapper import netlist
from dapper.simulation import harness, ngspice
from dapper.simulation.ngspice import charge, read_wave
from dapper.views import liberty, logic
from dapper.views.logic import outputs, primaries

SUPPLY_VOLTS   = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
RAMP_SHARE     = 0.6
LEAD_NS        = 0.05
SETTLE_NS      = {"tt": 4.0, "ss": 8.0}
SETTLED_SHARE  = 0.02
STEPS_A_RAMP   = 10
MAX_STEP_NS    = 0.01
SPICE_OPTIONS  = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    related: str
    side:    tuple
    edge:    int
    slew:    int
    load:    int


@dataclass
class Job:
    cell:      object
    corner:    ngspice.Corner
    netlist:   str
    fixture:   str
    folder:    str
    slews:     list
    loads:     list
    fixture_netlist: str = ""
    fixture_ports:   list = field(default_factory=list)
    cases:     list = field(default_factory=list)
    leakages:  list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def functions(cell):
    return {pin: logic.Function(text) for pin, text in cell.functions.items()}


def feeding_inputs(cell):
    """Inputs joined to an output through channels alone, which charge that output's load themselves."""
    joined = {}

    def find(net):
        joined.setdefault(net, net)
        while joined[net] != net:
            net = joined[net]
        return net

    for device in cell.devices:
        if not {device.drain, device.source} & set(netlist.SUPPLIES):
            joined[find(device.drain)] = find(device.source)
    driven = {find(pin) for pin in outputs(cell)}
    return [port for port in logic.driven(cell) if find(port) in driven]


def plan_cases(cell, slews, loads):
    pins = primaries(cell)
    function = functions(cell)
    cases = []

    # A cell without outputs, a keeper, is run only for its pin capacitance, at the sharpest edge.
    if not function:
        return [Case(related, tuple(sorted(side.items())), edge, 0, 0) for related in sorted(pins)
                for side in logic.states({pin: pair for pin, pair in pins.items() if pin != related})
                for edge in (1, 0)]
    for related in sorted(pins):
        others = {pin: pair for pin, pair in pins.items() if pin != related}
        for side in logic.states(others):
            for edge in (1, 0):
                before = logic.levels_of(pins, side | {related: 1 - edge})
                after = logic.levels_of(pins, side | {related: edge})
                if all(f(before) == f(after) for f in function.values()):
                    continue
                for slew in range(len(slews)):
                    for load in range(len(loads)):
                        cases.append(Case(related, tuple(sorted(side.items())), edge, slew, load))
    return cases


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def _source(pin):
    return f"v_{pin.lower()}"


def stimulus(job, case):
    """Each input's PWL points, the stop time and the related pin's 50% time, all in seconds."""
    vdd = job.corner.vdd
    pins = primaries(job.cell)
    side = dict(case.side)
    before = logic.levels_of(pins, side | {case.related: 1 - case.edge})
    after = logic.levels_of(pins, side | {case.related: case.edge})
    ramp = job.slews[case.slew] * 1e-9 / RAMP_SHARE
    start = LEAD_NS * 1e-9
    stop = start + ramp + SETTLE_NS[job.corner.process] * 1e-9
    points = {}
    for pin in before:
        if before[pin] == after[pin]:
            points[pin] = [(0, before[pin] * vdd), (stop, before[pin] * vdd)]
        else:
            points[pin] = [(0, before[pin] * vdd), (start, before[pin] * vdd),
                           (start + ramp, after[pin] * vdd), (stop, after[pin] * vdd)]
    return points, stop, start + ramp / 2, (start, ramp)


def probes(job):
    inputs = logic.driven(job.cell)
    volts = [f"v({pin})" for pin in inputs + outputs(job.cell)]
    amps = [f"i({_source(pin)})" for pin in inputs + list(SUPPLY_VOLTS)]
    return volts + amps, inputs


def fixture_nets(job):
    """The fixture's first two signal ports on the cell's output pair, its others on nets of their own."""
    signals = [port for port in job.fixture_ports if port not in SUPPLY_VOLTS]
    if len(signals) < 2:
        raise CharacteriseError(f"{job.fixture} has {len(signals)} signal ports; a fixture takes an output pair")
    pair = dict(zip(signals, outputs(job.cell)[:2]))
    return [port if port in SUPPLY_VOLTS else pair.get(port, f"fixture_{port.lower()}")
            for port in job.fixture_ports]


def deck(job, models):
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    columns, inputs = probes(job)
    lines = [f"* {cell.name} at {corner.name}",
             f'.lib "{models}" {corner.process}',
             f'.include "{job.netlist}"']
    if job.fixture:
        lines.append(f'.include "{job.fixture_netlist}"')
    lines += [f".temp {corner.temp:g}", f".option {SPICE_OPTIONS}"]
    for pin, share in SUPPLY_VOLTS.items():
        lines.append(f"{_source(pin)} {pin} 0 {share * vdd:g}")
    for pin in inputs:
        lines.append(f"{_source(pin)} {pin} 0 pwl(0 0 1 0)")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    if job.fixture:
        lines.append(f"xfixture {' '.join(fixture_nets(job))} {job.fixture}")
    for pin in outputs(cell):
        lines.append(f"c_{pin.lower()} {pin} 0 1f")

    lines += [".control", "set wr_singlescale", f"save {' '.join(columns)}"]
    for number, case in enumerate(job.cases):
        points, stop, _, (_, ramp) = stimulus(job, case)
        lines += [f"alter @{_source(pin)}[pwl] = [ {_pwl(points[pin])} ]" for pin in inputs]
        lines += [f"alter c_{pin.lower()} = {job.loads[case.load] * 1e-12:.6g}" for pin in outputs(cell)]
        step = min(ramp / STEPS_A_RAMP, MAX_STEP_NS * 1e-9)
        lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata case{number}.txt {' '.join(columns)}",
                  "destroy all"]
    for number, state in enumerate(job.leakages):
        levels = logic.levels_of(primaries(cell), state)
        stop = SETTLE_NS[corner.process] * 1e-9
        for pin in inputs:
            lines.append(f"alter @{_source(pin)}[pwl] = [ {_pwl([(0, levels[pin] * vdd), (stop, levels[pin] * vdd)])} ]")
        lines += [f"tran {stop / 100:.6g} {stop:.6g}", f"wrdata leak{number}.txt {' '.join(columns)}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def crossing(time, volts, level, rising, after=0.0):
    """The first time after 'after' that volts passes level in the given sense, interpolated."""
    above = volts >= level if rising else volts <= level
    for index in range(1, len(time)):
        if time[index] < after or not above[index] or above[index - 1]:
            continue
        v0, v1 = volts[index - 1], volts[index]
        share = (level - v0) / (v1 - v0) if v1 != v0 else 0.0
        return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def measure(job, case, time, waves):
    """Delay, slew and energy of each output that switches, and each input's charge."""
    vdd = job.corner.vdd
    pins = primaries(job.cell)
    function = functions(job.cell)
    side = dict(case.side)
    before = logic.levels_of(pins, side | {case.related: 1 - case.edge})
    after = logic.levels_of(pins, side | {case.related: case.edge})
    _, stop, middle, (start, _) = stimulus(job, case)
    load = job.loads[case.load] * 1e-12

    result = {"outputs": {}, "charges": {}}
    switching = []
    for pin in outputs(job.cell):
        old, new = function[pin](before), function[pin](after)
        volts = waves[f"v({pin})"]
        if abs(volts[-1] - new * vdd) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{job.cell.name} {job.corner.name}: {pin} ends at {volts[-1]:.3f} V, "
                                    f"not {new * vdd:g} V, after {case}")
        if old == new:
            continue
        rising = bool(new)
        low, mid, high = (crossing(time, volts, share * vdd, rising, start) for share in (0.2, 0.5, 0.8))
        if None in (low, mid, high):
            raise CharacteriseError(f"{job.cell.name} {job.corner.name}: {pin} never crosses its thresholds "
                                    f"after {case}")
        switching.append(pin)
        result["outputs"][pin] = {"rising": rising, "delay": mid - middle,
                                  "slew": (high - low) if rising else (low - high)}

    drawn = sum(share * vdd * charge(time, waves[f"i({_source(pin)})"], start)
                for pin, share in SUPPLY_VOLTS.items())
    passed = sum(after[pin] * vdd * charge(time, waves[f"i({_source(pin)})"], start)
                 for pin in feeding_inputs(job.cell))
    loads = len(switching) * load * vdd ** 2 / 2
    result["energy"] = drawn + passed - loads
    result["window"] = stop - start
    for pin in before:
        result["charges"][pin] = charge(time, waves[f"i({_source(pin)})"], start)
    return result


def leakage_power(job, time, waves, state):
    """Power from the supplies and from every input source at its level.

    A pass cell has no device on VPWR, so its own devices leak from one data input to another.
    """
    vdd = job.corner.vdd
    tail = time >= time[-1] * 0.8
    levels = logic.levels_of(primaries(job.cell), state)
    sources = list(SUPPLY_VOLTS.items()) + [(pin, levels[pin]) for pin in sorted(levels)]
    return sum(-share * vdd * float(np.mean(waves[f"i({_source(pin)})"][tail])) for pin, share in sources)


# ------------------------------------------------------------------------------
# One cell at one corner
# ------------------------------------------------------------------------------

def run_job(job, models):
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    harness.run(folder, deck(job, models), f"{job.cell.name} {job.corner.name}")

    columns, _ = probes(job)
    results = {}
    for number, case in enumerate(job.cases):
        time, waves = read_wave(folder / f"case{number}.txt", columns)
        results[case] = measure(job, case, time, waves)
    leakages = []
    for number, state in enumerate(job.leakages):
        time, waves = read_wave(folder / f"leak{number}.txt", columns)
        leakages.append((state, leakage_power(job, time, waves, state)))
    return job.cell.name, job.corner.name, results, leakages


def make_job(cell, corner, extracted, build):
    setting = cell.characterise
    slews, loads = setting.get("slews"), setting.get("loads")
    if not (isinstance(slews, list) and isinstance(loads, list) and len(slews) == 5 and len(loads) == 5):
        raise CharacteriseError(f"{cell.path}: [characterise] needs five slews and five loads")
    for name, values in (("slews", slews), ("loads", loads)):
        if any(not isinstance(v, (int, float)) or v <= 0 for v in values) or sorted(values) != values \
                or len(set(values)) != len(values):
            raise CharacteriseError(f"{cell.path}: {name} must rise strictly and be positive")
    fixture = setting.get("fixture", "")
    job = Job(cell, corner, str(Path(extracted, f"{cell.name}.spice").resolve()), fixture,
              str(Path(build, cell.name, corner.name).resolve()), slews, loads)
    job.fixture_netlist = str(Path(extracted, f"{fixture}.spice").resolve()) if fixture else ""
    if fixture:
        job.fixture_ports = netlist.read_cdl(Path(cell.path).parent / f"{fixture}.cdl").ports
    for path in [job.netlist] + ([job.fixture_netlist] if fixture else []):
        if not Path(path).is_file():
            raise CharacteriseError(f"{path}: extracted netlist not found; run signoff extract first")
    job.cases = plan_cases(cell, slews, loads)
    job.leakages = list(logic.states(primaries(cell)))
    return job


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapper.views.characterise")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        models = ngspice.models()
        corners = ngspice.read_corners(args.limits)
        cells = [netlist.load(f"cells/{name}.cdl", f"cells/{name}.toml", empty=True) for name in args.cells]
        bare = [cell for cell in cells if not logic.driven(cell) and not outputs(cell)]
        empty = [cell.name for cell in cells if not cell.devices and cell not in bare]
        if empty:
            raise CharacteriseError(f"{empty[0]} has signal pins and no devices")
        jobs = [make_job(cell, corner, args.extracted, args.runs) for corner in corners for cell in cells
                if cell not in bare]
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            done = list(pool.map(run_job, jobs, [models] * len(jobs)))
    except (CharacteriseError, ngspice.SpiceError, netlist.InputError, logic.FunctionError) as error:
        print(f"dapper.views.characterise: {error}", file=sys.stderr)
        return 1

    by_key = {(name, corner): (results, leakages) for name, corner, results, leakages in done}
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        try:
            views = [liberty.CellView.build(job, *by_key[(job.cell.name, corner.name)])
                     for job in jobs if job.corner == corner]
            views += [liberty.CellView.supplies_only(cell) for cell in bare]
            views.sort(key=lambda view: args.cells.index(view.name))
        except ValueError as error:
            print(f"dapper.views.characterise: {error}", file=sys.stderr)
            return 1
        (Path(args.out) / Path(corner.lib).name).write_text(liberty.write(corner, views))
        print(f"{corner.name}: {len(views)} cells, {sum(len(j.cases) for j in jobs if j.corner == corner)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
