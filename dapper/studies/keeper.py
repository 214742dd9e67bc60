# ==============================================================================
# keeper.py  Keeper input capacitance from small-signal admittance
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

from dapper.simulation import harness, ngspice, records
from dapper.simulation.ngspice import SpiceError

GENERATOR     = "dapper.studies.keeper"
CELL          = "dapper_keeper_1"
PINS          = ("a", "an")
STATES        = ("high", "low")
FREQUENCY_HZ  = 1e8
SPICE_OPTIONS = "method=gear reltol=1e-4"
PRINTED       = [f"cin_{pin}_{state}_ff" for pin in PINS for state in STATES]


class KeeperError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, models, netlist):
    """The pair driven in antiphase by a small signal, in each held state.

    Each pin's capacitance is the imaginary part of its source's current over the angular frequency. The two
    pins move against each other as they do in use, so the capacitance between them counts twice.
    """
    vdd = corner.vdd
    lines = [f"* {CELL} input capacitance at {corner.name}",
             f'.lib "{models}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             f".option {SPICE_OPTIONS}",
             f"vdd vdd 0 {vdd:g}",
             f"va  a  0 dc {vdd:g} ac 1",
             f"van an 0 dc 0 ac 1 180",
             f"xkeeper a an 0 0 vdd vdd {CELL}",
             ".control",
             f"let omega = {2 * math.pi * FREQUENCY_HZ:.10g}"]
    for state, (level_a, level_an) in zip(STATES, ((vdd, 0), (0, vdd))):
        lines += [f"alter va dc = {level_a:g}",
                  f"alter van dc = {level_an:g}",
                  f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"let cin_a_{state}_ff = -imag(i(va) / v(a)) / omega * 1e15",
                  f"let cin_an_{state}_ff = -imag(i(van) / v(an)) / omega * 1e15",
                  f"print cin_a_{state}_ff cin_an_{state}_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_log(path):
    """The four capacitances printed by the deck, each positive and finite."""
    found = records.printed(path, PRINTED, error=KeeperError)
    for name in PRINTED:
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise KeeperError(f"{name} is {found[name]}, not a positive capacitance")
    return found


def figures(corner, found):
    """Each pin's capacitance as the mean of its two held states, in fF."""
    values = {}
    for pin in PINS:
        values[f"{corner.name}.keeper_cin_{pin}_ff"] = sum(found[f"cin_{pin}_{s}_ff"] for s in STATES) / 2
        for state in STATES:
            values[f"{corner.name}.keeper_cin_{pin}_{state}_ff"] = found[f"cin_{pin}_{state}_ff"]
    return values


def report(values):
    lines = [f"# {CELL} input capacitance, written by {GENERATOR}"]
    lines += [f"{name} = {value:.4g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def measure(corner, models, netlist, folder):
    log = harness.run(folder, deck(corner, models, netlist), f"{CELL} input capacitance at {corner.name}")
    return figures(corner, read_log(log))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/keeper")
    parser.add_argument("--out", default="build/keeper_cin.txt")
    args = parser.parse_args(argv)

    try:
        netlist = Path(args.extracted, f"{CELL}.spice").resolve()
        if not netlist.is_file():
            raise KeeperError(f"{netlist}: file not found")
        models = ngspice.models()
        values = {}
        for corner in ngspice.read_corners(args.limits):
            values |= measure(corner, models, netlist, Path(args.runs, corner.name).resolve())
    except (KeeperError, SpiceError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1

    records.save(args.out, report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
