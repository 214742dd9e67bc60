# ==============================================================================
# windows.py  Addition window of each kit corner
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

from dapper.views import liberty

KIT_LIBERTY     = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_NAME        = re.compile(r"^sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib$")
CARRY_CELL      = "sky130_fd_sc_hd__fa_1"
CARRY_IN        = "CIN"
CARRY_OUT       = "COUT"
TABLES          = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SLOW_CORNER     = ("ss", 1.6, 100)
SLOW_WINDOW_NS  = 10
LEAST_WINDOW_NS = 5

# The kit's ripple slews settle to within a femtosecond in a few stages, far inside this count.
STAGES          = 30
SETTLED_NS      = 1e-6


class WindowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

# One addition's window at each corner of the kit's Liberty, with the kit full adder's ripple stage delay there.
# The table is written by this module's command, whose --check holds it to the kit.
ADDITION_WINDOW_NS = {
    ("ff", 1.56,  -40):    5,    #  250.8 ps
    ("ff", 1.65,  -40):    5,    #  218.9 ps
    ("ff", 1.65,  100):    5,    #  206.9 ps
    ("ff", 1.76,  -40):    5,    #  190.5 ps
    ("ff", 1.95,  -40):    5,    #  158.0 ps
    ("ff", 1.95,  100):    5,    #  163.5 ps
    ("ss", 1.28,  -40):   39,    # 2284.3 ps
    ("ss", 1.35,  -40):   27,    # 1565.9 ps
    ("ss", 1.40,  -40):   22,    # 1252.6 ps
    ("ss", 1.40,  100):   16,    #  892.5 ps
    ("ss", 1.44,  -40):   18,    # 1067.4 ps
    ("ss", 1.60,  -40):   12,    #  658.1 ps
    ("ss", 1.60,  100):   10,    #  594.4 ps
    ("ss", 1.76,  -40):    8,    #  464.2 ps
    ("tt", 1.80,   25):    5,    #  275.6 ps
    ("tt", 1.80,  100):    5,    #  272.0 ps
}

# The kit has no Liberty for its skewed sections, so each takes the window of ss at the same supply and temperature.
SKEWED_SECTIONS = {"fs": "ss", "sf": "ss"}


def addition_window_ns(process, vdd, temp):
    """One addition's window at a process section, supply and temperature."""
    section = SKEWED_SECTIONS.get(process, process)
    for (known, known_vdd, known_temp), window in ADDITION_WINDOW_NS.items():
        if known == section and math.isclose(vdd, known_vdd, abs_tol=1e-6) and \
                math.isclose(temp, known_temp, abs_tol=1e-6):
            return window
    raise ValueError(f"no addition window for process {process} at {vdd:g} V and {temp:g} C")


# ------------------------------------------------------------------------------
# Kit corners
# ------------------------------------------------------------------------------

def corner_of(name):
    """(process, vdd, temp) of one of the kit's Liberty files, or None for a file that is no plain corner."""
    match = KIT_NAME.match(name)
    if not match:
        return None
    process, below, degrees, volts, hundredths = match.groups()
    return process, int(volts + hundredths) / 100, -int(degrees) if below else int(degrees)


def kit_corners(folder):
    """{(process, vdd, temp): path} of every plain corner in the kit's Liberty folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WindowError(f"{folder}: folder not found")
    found = {}
    for path in sorted(folder.glob("*.lib")):
        corner = corner_of(path.name)
        if corner is not None:
            found[corner] = path
    if not found:
        raise WindowError(f"{folder}: no corner of sky130_fd_sc_hd")
    if SLOW_CORNER not in found:
        raise WindowError(f"{folder}: no Liberty at the slow corner {label(SLOW_CORNER)}")
    return found


def label(corner):
    process, vdd, temp = corner
    return f"{process} at {vdd:g} V and {temp:g} C"


# ------------------------------------------------------------------------------
# Carry delay
# ------------------------------------------------------------------------------

def carry_tables(cell):
    """The CIN to COUT delay and transition tables of the full adder, by kind."""
    tables = {}
    for timing in cell.pin(CARRY_OUT).each("timing"):
        if timing.attributes.get("related_pin") != CARRY_IN:
            continue
        if timing.attributes.get("timing_sense") != "positive_unate":
            raise WindowError(f"{cell.path}: {CARRY_OUT} from {CARRY_IN} is not positive unate")
        for table in timing.groups:
            tables[table.kind] = cell.table(table)
    missing = [kind for kind in TABLES if kind not in tables]
    if missing:
        raise WindowError(f"{cell.path}: {CARRY_OUT} from {CARRY_IN} has no {' and no '.join(missing)}")
    return tables


def ripple_edges_ns(tables, load_pf):
    """{edge: (input slew, delay)} of one stage deep in a ripple of the cell, for rise and fall.

    Each stage's carry out drives the next stage's carry in, so the load is that pin's capacitance and the input
    slew is the stage's own output transition on the same edge.
    """
    edges = {}
    for edge in ("rise", "fall"):
        transition = tables[f"{edge}_transition"]
        slew = transition.index_1[0]
        for _ in range(STAGES):
            settled = transition.at(slew, load_pf)
            if abs(settled - slew) < SETTLED_NS:
                break
            slew = settled
        else:
            raise WindowError(f"the {edge} slew of a ripple does not settle within {STAGES} stages")
        edges[edge] = (slew, tables[f"cell_{edge}"].at(slew, load_pf))
    delays = [delay for _, delay in edges.values()]
    if not all(math.isfinite(delay) and delay > 0 for delay in delays):
        raise WindowError(f"a ripple stage delay of {delays} ns is not a positive number")
    return edges


def ripple_delay_ns(tables, load_pf):
    """Mean of the rise and fall delay of one stage deep in a ripple of the cell."""
    delays = [delay for _, delay in ripple_edges_ns(tables, load_pf).values()]
    return sum(delays) / len(delays)


def corner_carry(path):
    """The full adder's carry tables at one corner, and the capacitance of the next stage's carry in."""
    cell = liberty.read_cell(path, CARRY_CELL)
    return carry_tables(cell), cell.pin(CARRY_IN).number("capacitance")


def corner_delay_ns(path):
    return ripple_delay_ns(*corner_carry(path))


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def window_ns(delay_ns, slow_delay_ns):
    """The slow corner's window scaled by the corner's ripple delay, rounded up to a whole ns, at least the least."""
    if not (delay_ns > 0 and slow_delay_ns > 0):
        raise WindowError(f"delays of {delay_ns:g} and {slow_delay_ns:g} ns give no window")
    scaled = round(SLOW_WINDOW_NS * delay_ns / slow_delay_ns, 9)
    return max(LEAST_WINDOW_NS, math.ceil(scaled))


def windows(folder):
    """{(process, vdd, temp): (window in ns, ripple delay in ns)} of every kit corner."""
    corners = kit_corners(folder)
    delays = {corner: corner_delay_ns(path) for corner, path in corners.items()}
    slow = delays[SLOW_CORNER]
    return {corner: (window_ns(delay, slow), delay) for corner, delay in delays.items()}


def table_lines(found):
    """The table as this module holds it, one corner a line."""
    lines = ["ADDITION_WINDOW_NS = {"]
    for (process, vdd, temp), (window, delay) in sorted(found.items()):
        key = f'("{process}", {vdd:.2f}, {temp:>4}):'
        lines.append(f"    {key:<21}{window:>3},    # {delay * 1000:6.1f} ps")
    lines.append("}")
    return lines


def kit_folder(environment=None):
    environment = os.environ if environment is None else environment
    if not environment.get("PDK_ROOT"):
        raise WindowError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(environment["PDK_ROOT"], KIT_LIBERTY)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Addition window of each corner of the kit's Liberty")
    parser.add_argument("--check", action="store_true", help="fail where the module holds another table")
    args = parser.parse_args(argv)
    try:
        found = windows(kit_folder())
    except (WindowError, ValueError) as error:
        print(f"dapper.studies.windows: {error}", file=sys.stderr)
        return 1
    if args.check:
        held = dict(ADDITION_WINDOW_NS)
        made = {corner: window for corner, (window, _) in found.items()}
        wrong = [corner for corner in sorted(set(held) | set(made)) if held.get(corner) != made.get(corner)]
        if wrong:
            texts = [f"{label(corner)}, {held.get(corner)} in the table and {made.get(corner)} by the rule"
                     for corner in wrong]
            print(f"dapper.studies.windows: the windows differ at {'; '.join(texts)}", file=sys.stderr)
            return 1
    print("\n".join(table_lines(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
