# ==============================================================================
# resistance.py  Pass device resistance and carry buffer spacing
# ==============================================================================

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from dapper.simulation import harness, ngspice, records
from dapper.simulation.ngspice import SpiceError
from dapper.views import liberty

PASS_CELL      = "dapper_carry_pass_1"
RESTORE_CELL   = "dapper_restore_1"
LEAD_NS        = 0.05
EDGE_NS        = 0.002
SETTLE_NS      = 0.002
NODE_RAMP_NS   = 0.01
WINDOW_NS      = 2.0
STEP_NS        = 0.0002
LOAD_FF        = 5.0
START_SHARE    = 0.05
END_SHARE      = 0.5
BUFFER_SLEW_NS = 0.1
NOTES_FACTOR   = 1.7
SPICE_OPTIONS  = "method=gear reltol=1e-4 chgtol=1e-16"
SWEEP_STEP_V   = 0.001
DATA           = "waves.txt"

# copies of the bench, each with the level its input starts from
SWITCHED = {"rise": 0, "fall": 1}
DRIVEN   = {"up": 0, "down": 1}
STATIC   = {"high": 1, "low": 0}


class ResistanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transition:
    high:    bool
    mean:    float
    two_end: float
    start_v: float
    start_a: float
    end_v:   float
    end_a:   float


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

subcircuit = partial(harness.subcircuit, error=ResistanceError)


def wiring_capacitance(path, cell, net):
    """Sum of the extracted capacitors on one net, each counted as if to ground, in farads."""
    ports, body = subcircuit(path, cell)
    if net not in ports:
        raise ResistanceError(f"{path}: {cell} has no port {net}")
    total = 0.0
    for line in body:
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or net not in words[1:3]:
            continue
        try:
            total += float(words[3])
        except ValueError:
            raise ResistanceError(f"{path}: cannot read capacitor '{line.strip()}'") from None
    if total <= 0:
        raise ResistanceError(f"{path}: no extracted capacitance on {net} of {cell}")
    return total


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ResistanceError(f"{cell} port {missing[0]} is not connected in {name}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _ramp(start_level, vdd, start_ns, ramp_ns):
    first, last = start_level * vdd, (1 - start_level) * vdd
    return f"pwl(0 {first:g} {start_ns:g}n {first:g} {start_ns + ramp_ns:g}n {last:g})"


def columns():
    names = []
    for copy in SWITCHED:
        names += [f"v({copy}_{net})" for net in ("ci", "ci_n", "co", "co_n")]
        names += [f"i(v_{copy}_{net})" for net in ("ci", "ci_n")]
    for copy in DRIVEN:
        names += [f"i(v_{copy}_{net})" for net in ("node", "node_n")]
    return names


def deck(corner, models, netlists, pass_ports, restore_ports):
    vdd = corner.vdd
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    lines = [f"* {PASS_CELL} pass resistance and carry node at {corner.name}",
             f'.lib "{models}" {corner.process}',
             f'.include "{netlists[PASS_CELL]}"',
             f'.include "{netlists[RESTORE_CELL]}"',
             f".temp {corner.temp:g}",
             f".option {SPICE_OPTIONS}",
             f"v_vpwr vpwr 0 {vdd:g}",
             "v_vgnd vgnd 0 0"]
    held = {"P": "vpwr", "P_N": "vgnd", "G": "vgnd", "G_N": "vpwr"}

    # switched copies, pass device on and CI pair stepped
    initial = []
    for copy, level in SWITCHED.items():
        lines += [f"v_{copy}_ci {copy}_ci 0 {_ramp(level, vdd, LEAD_NS, EDGE_NS)}",
                  f"v_{copy}_ci_n {copy}_ci_n 0 {_ramp(1 - level, vdd, LEAD_NS, EDGE_NS)}"]
        nets = supplies | held | {"CI": f"{copy}_ci", "CI_N": f"{copy}_ci_n", "CO": f"{copy}_co",
                                  "CO_N": f"{copy}_co_n"}
        lines.append(instance(f"x{copy}", PASS_CELL, pass_ports, nets))
        nets = supplies | {"A": f"{copy}_co", "A_N": f"{copy}_co_n", "X": f"{copy}_x", "X_N": f"{copy}_x_n"}
        lines.append(instance(f"x{copy}_restore", RESTORE_CELL, restore_ports, nets))
        lines += [f"c_{copy}_co {copy}_co 0 {LOAD_FF:g}f", f"c_{copy}_co_n {copy}_co_n 0 {LOAD_FF:g}f"]
        initial += [f"v({copy}_co)={level * vdd:g}", f"v({copy}_co_n)={(1 - level) * vdd:g}"]

    # driven copies, one carry node between two stages
    for copy, level in DRIVEN.items():
        for net in ("prev", "node", "next"):
            lines += [f"v_{copy}_{net} {copy}_{net} 0 {_ramp(level, vdd, LEAD_NS, NODE_RAMP_NS)}",
                      f"v_{copy}_{net}_n {copy}_{net}_n 0 {_ramp(1 - level, vdd, LEAD_NS, NODE_RAMP_NS)}"]
        for stage, before, after in (("stage", "prev", "node"), ("follow", "node", "next")):
            nets = supplies | held | {"CI": f"{copy}_{before}", "CI_N": f"{copy}_{before}_n",
                                      "CO": f"{copy}_{after}", "CO_N": f"{copy}_{after}_n"}
            lines.append(instance(f"x{copy}_{stage}", PASS_CELL, pass_ports, nets))
        nets = supplies | {"A": f"{copy}_node", "A_N": f"{copy}_node_n", "X": f"{copy}_x", "X_N": f"{copy}_x_n"}
        lines.append(instance(f"x{copy}_restore", RESTORE_CELL, restore_ports, nets))

    # static copies, input held and output swept
    for copy, level in STATIC.items():
        lines += [f"v_static_{copy}_ci static_{copy}_ci 0 {level * vdd:g}",
                  f"v_static_{copy}_co static_{copy}_co 0 {(1 - level) * vdd:g}"]
        nets = supplies | held | {"CI": f"static_{copy}_ci", "CI_N": "vgnd", "CO": f"static_{copy}_co",
                                  "CO_N": f"static_{copy}_co_n"}
        lines.append(instance(f"xstatic_{copy}", PASS_CELL, pass_ports, nets))

    sweeps = []
    for copy, level in STATIC.items():
        low, high = (0, END_SHARE * vdd) if level else (END_SHARE * vdd, vdd)
        sweeps += [f"dc v_static_{copy}_co {low:g} {high:g} {SWEEP_STEP_V:g}",
                   f"wrdata static_{copy}.txt i(v_static_{copy}_ci)"]
    saved = columns() + [f"i(v_static_{copy}_ci)" for copy in STATIC]
    lines += [f".ic {' '.join(initial)}",
              ".control", "set wr_singlescale", f"save {' '.join(saved)}",
              f"tran {STEP_NS:g}n {LEAD_NS + WINDOW_NS:g}n 0 {STEP_NS:g}n",
              f"wrdata {DATA} {' '.join(columns())}"] + sweeps + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def transition(time, v_in, v_out, amps, vdd, after):
    """V_ds / I_d of one pass device, averaged over its output's move from a rail to half the supply.

    The input's final level says whether the device passes a high or a low. amps is ngspice's
    current of the input source, which counts current into its + node as negative.
    """
    if abs(v_in[-1] - vdd) <= START_SHARE * vdd:
        high = True
    elif abs(v_in[-1]) <= START_SHARE * vdd:
        high = False
    else:
        raise ResistanceError(f"input ends at {v_in[-1]:.3f} V, at neither rail")
    keep = time >= after
    v_in, v_out, current = v_in[keep], v_out[keep], (-amps if high else amps)[keep]
    if len(v_out) < 2:
        raise ResistanceError("no samples after the input edge")
    rail = 0.0 if high else vdd
    if abs(v_out[0] - rail) > START_SHARE * vdd:
        raise ResistanceError(f"output stands at {v_out[0]:.3f} V when averaging starts, more than "
                              f"{START_SHARE:.0%} of the supply from {rail:g} V")

    # cut at half the supply, interpolated
    level = END_SHARE * vdd
    beyond = v_out >= level if high else v_out <= level
    if not beyond.any():
        side = "rises" if high else "falls"
        raise ResistanceError(f"output {side} only to {v_out.max() if high else v_out.min():.3f} V, "
                              f"never reaching {level:.3f} V")
    end = int(np.argmax(beyond))
    if end == 0:
        raise ResistanceError("output is already past half the supply when averaging starts")
    share = (level - v_out[end - 1]) / (v_out[end] - v_out[end - 1])
    v_in = np.append(v_in[:end], v_in[end - 1] + share * (v_in[end] - v_in[end - 1]))
    current = np.append(current[:end], current[end - 1] + share * (current[end] - current[end - 1]))
    v_out = np.append(v_out[:end], level)

    if (current <= 0).any():
        at = v_out[int(np.argmax(current <= 0))]
        raise ResistanceError(f"pass device carries no current toward its output at {at:.3f} V")
    ohms = np.abs(v_in - v_out) / current
    mean = float(np.trapezoid(ohms, v_out) / (v_out[-1] - v_out[0]))
    return Transition(high, mean, float((ohms[0] + ohms[-1]) / 2),
                      float(v_out[0]), float(current[0]), float(v_out[-1]), float(current[-1]))


def static_resistance(sweep, amps, v_in, high, start_v, end_v):
    """V_ds / I_d of the DC sweep, averaged over the same output swing as a transition."""
    low, high_end = sorted((start_v, end_v))
    if len(sweep) < 2 or sweep[0] > low or sweep[-1] < high_end:
        raise ResistanceError(f"static sweep covers {sweep[0]:.3f} to {sweep[-1]:.3f} V, "
                              f"not {low:.3f} to {high_end:.3f} V")
    current = -amps if high else amps
    volts = np.concatenate(([low], sweep[(sweep > low) & (sweep < high_end)], [high_end]))
    current = np.interp(volts, sweep, current)
    if (current <= 0).any():
        raise ResistanceError(f"static current is not positive at {volts[int(np.argmax(current <= 0))]:.3f} V")
    ohms = np.abs(v_in - volts) / current
    return float(np.trapezoid(ohms, volts) / (high_end - low))


def pair(transitions, name):
    """The passing-high and passing-low transitions of one device."""
    high = [t for t in transitions if t.high]
    low = [t for t in transitions if not t.high]
    if len(high) != 1 or len(low) != 1:
        raise ResistanceError(f"{name} passes {len(high)} high and {len(low)} low levels, not one of each")
    return high[0], low[0]


def node_capacitance(time, amps, vdd, level):
    """Charge that a node's source delivers over its swing, over the swing, in farads."""
    delivered = ngspice.charge(time, amps, 0.0)
    capacitance = delivered / vdd if level == 0 else -delivered / vdd
    if not capacitance > 0:
        raise ResistanceError(f"node source delivers {delivered:.3g} C over a "
                              f"{'rising' if level == 0 else 'falling'} swing")
    return capacitance


def measure(time, waves, vdd):
    """Both pass devices' transitions and both rails' node capacitance from one run."""
    after = (LEAD_NS + EDGE_NS + SETTLE_NS) * 1e-9
    devices = {"co": [], "co_n": []}
    for copy in SWITCHED:
        for rail, source in (("co", "ci"), ("co_n", "ci_n")):
            try:
                devices[rail].append(transition(time, waves[f"v({copy}_{source})"], waves[f"v({copy}_{rail})"],
                                                waves[f"i(v_{copy}_{source})"], vdd, after))
            except ResistanceError as error:
                raise ResistanceError(f"{rail.upper()} of the {copy} copy: {error}") from None
    found = {rail: pair(transitions, rail.upper()) for rail, transitions in devices.items()}
    for rail in ("node", "node_n"):
        values = []
        for copy, level in DRIVEN.items():
            start = level if rail == "node" else 1 - level
            values.append(node_capacitance(time, waves[f"i(v_{copy}_{rail})"], vdd, start))
        found[rail] = float(np.mean(values))
    return found


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def run_corner(corner, models, netlists, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [DATA] + [f"static_{copy}.txt" for copy in STATIC]:
        (folder / stale).unlink(missing_ok=True)
    pass_ports, _ = subcircuit(netlists[PASS_CELL], PASS_CELL)
    restore_ports, _ = subcircuit(netlists[RESTORE_CELL], RESTORE_CELL)
    try:
        harness.run(folder, deck(corner, models, netlists, pass_ports, restore_ports), "the deck")
        time, waves = ngspice.read_wave(folder / DATA, columns())
        found = measure(time, waves, corner.vdd)
        passing = dict(zip(("high", "low"), found["co"]))
        for copy, level in STATIC.items():
            name = f"i(v_static_{copy}_ci)"
            sweep, amps = ngspice.read_wave(folder / f"static_{copy}.txt", [name])
            moved = passing[copy]
            found[f"static_{copy}"] = static_resistance(sweep, amps[name], level * corner.vdd, moved.high,
                                                        moved.start_v, moved.end_v)
    except (SpiceError, ResistanceError) as error:
        raise ResistanceError(f"{corner.name}: {error}") from None
    return found


def buffer_delay(library, load):
    """The restore cell's delay to X from the rail that drives it, mean of rise and fall, in seconds."""
    cell = liberty.read_cell(library, RESTORE_CELL)
    timings = cell.pin("X").each("timing")
    if len(timings) != 1:
        raise ResistanceError(f"{library}: {RESTORE_CELL} has {len(timings)} arcs to X, not 1")
    delays = [cell.table(table).at(BUFFER_SLEW_NS, load * 1e12)
              for kind in ("cell_rise", "cell_fall") for table in timings[0].each(kind)]
    if len(delays) != 2:
        raise ResistanceError(f"{library}: {RESTORE_CELL} has {len(delays)} delay tables to X, not 2")
    return float(np.mean(delays)) * 1e-9


def library_capacitance(library):
    """The carry pass CI pin and the restore cell A pin from Liberty, in farads."""
    total = 0.0
    for cell, pin in ((PASS_CELL, "CI"), (RESTORE_CELL, "A")):
        total += liberty.read_cell(library, cell).pin(pin).number("capacitance") * 1e-12
    return total


def m_opt(buffer, capacitance, resistance):
    if not (buffer > 0 and capacitance > 0 and resistance > 0):
        raise ResistanceError("m_opt needs a positive buffer delay, capacitance and resistance")
    return NOTES_FACTOR * float(np.sqrt(buffer / (capacitance * resistance)))


def figures(corner, found, wiring, library):
    """The report's figures of one corner, in the report's units."""
    high, low = found["co"]
    high_n, low_n = found["co_n"]
    capacitance = found["node"]
    buffer = buffer_delay(library, capacitance)
    name = corner.name
    return {
        f"{name}.r_high_kohm":         high.mean / 1e3,
        f"{name}.r_low_kohm":          low.mean / 1e3,
        f"{name}.ratio":               high.mean / low.mean,
        f"{name}.r_high_two_end_kohm": high.two_end / 1e3,
        f"{name}.r_low_two_end_kohm":  low.two_end / 1e3,
        f"{name}.ratio_two_end":       high.two_end / low.two_end,
        f"{name}.high_start_v":        high.start_v,
        f"{name}.high_start_ua":       high.start_a * 1e6,
        f"{name}.high_end_v":          high.end_v,
        f"{name}.high_end_ua":         high.end_a * 1e6,
        f"{name}.low_start_v":         low.start_v,
        f"{name}.low_start_ua":        low.start_a * 1e6,
        f"{name}.low_end_v":           low.end_v,
        f"{name}.low_end_ua":          low.end_a * 1e6,
        f"{name}.r_high_static_kohm":  found["static_high"] / 1e3,
        f"{name}.r_low_static_kohm":   found["static_low"] / 1e3,
        f"{name}.r_high_n_kohm":       high_n.mean / 1e3,
        f"{name}.r_low_n_kohm":        low_n.mean / 1e3,
        f"{name}.c_node_ff":           capacitance * 1e15,
        f"{name}.c_node_n_ff":         found["node_n"] * 1e15,
        f"{name}.c_wiring_ff":         wiring * 1e15,
        f"{name}.c_liberty_ff":        library_capacitance(library) * 1e15,
        f"{name}.t_pbuf_ps":           buffer * 1e12,
        f"{name}.m_opt_low":           m_opt(buffer, capacitance, low.mean),
        f"{name}.m_opt_high":          m_opt(buffer, capacitance, high.mean),
    }


def report(values):
    return "\n".join(f"{name} = {value:.4g}" for name, value in values.items()) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="dapper.studies.resistance")
    parser.add_argument("--limits", default="signoff/dapper.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--runs", default="build/resistance")
    parser.add_argument("--out", default="build/pass_resistance.txt")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        models = ngspice.models()
        corners = ngspice.read_corners(args.limits)
        netlists = {cell: Path(args.extracted, f"{cell}.spice").resolve() for cell in (PASS_CELL, RESTORE_CELL)}
        for path in netlists.values():
            if not path.is_file():
                raise ResistanceError(f"{path}: extracted netlist not found; run signoff extract first")
        wiring = (wiring_capacitance(netlists[PASS_CELL], PASS_CELL, "CO")
                  + wiring_capacitance(netlists[PASS_CELL], PASS_CELL, "CI")
                  + wiring_capacitance(netlists[RESTORE_CELL], RESTORE_CELL, "A"))
        folders = [Path(args.runs, corner.name).resolve() for corner in corners]
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            found = list(pool.map(run_corner, corners, [models] * len(corners), [netlists] * len(corners),
                                  folders))
        values = {}
        for corner, result in zip(corners, found):
            values |= figures(corner, result, wiring, corner.lib)
    except (ResistanceError, SpiceError, ValueError) as error:
        print(f"dapper.studies.resistance: {error}", file=sys.stderr)
        return 1

    records.save(args.out, report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
