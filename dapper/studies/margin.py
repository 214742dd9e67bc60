# ==============================================================================
# margin.py  Restorer ratio margin by bisection
# ==============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from dapper.simulation.ngspice import Ngspice, SpiceError
from dapper.studies.windows import addition_window_ns

LOW_LEVEL_V     = 0.02
LOW_RATIO       = 1
HIGH_RATIO      = 64
FINGER_MAX_UM   = 1.0
NO_FINGER       = 1e-6
STAGES          = 4

# Where no width up to HIGH_RATIO fails, the top doubles this many times, to 128, 256, 512 and 1024.
DOUBLINGS       = 4

LEAD_NS         = 1.0
EDGE_NS         = 0.02
STEP_NS         = 0.01

# A step limit of 0.05 ns gives the same margins as 0.02 ns at both corners in half the time, and moves the
# levels read at the drawn width by a few uV against the 20 mV criterion. At 0.1 ns the P margin moves.
MAX_STEP_NS     = 0.05

KEEPER          = "dapper_keeper_1"
CONVERTER       = "dapper_to_dual_1"
BUFFER          = "dapper_carry_buf_1"
XOR2            = "dapper_xor2_1"
CARRY           = "dapper_carry_pass_1"
MAJ3            = "dapper_maj3_1"
NEEDED          = (KEEPER, CONVERTER, BUFFER, XOR2, CARRY, MAJ3)
SUPPLY_NETS     = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
KEEPER_SIDES    = {"A": "A_N", "A_N": "A"}
BUFFER_SIDES    = {"CI": "CI_N", "CI_N": "CI"}
TRUE_INPUTS     = {"A", "B", "C"}
COMPLEMENT      = {"A_N", "B_N", "C_N"}
DRIVERS         = ("chain", "operand", "majority")
KEEPER_SLICES   = DRIVERS
BUFFER_SLICES   = tuple(f"{driver}_buffer" for driver in DRIVERS)
CARRY_SLICES    = KEEPER_SLICES + BUFFER_SLICES
DCVS_SLICES     = ("maj3",)


class MarginError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

class Search:
    """The first failing ratio from low up, by bisection over whole fingers.

    Each probe reports, for each edge of a slice, whether its node fell in time, and a ratio fails when any
    edge fails. The first probe is the drawn width and the second the top of the range. While the top passes,
    it doubles, at most the given number of times. A response that is seen to pass at a wider keeper than one
    at which the same edge failed is refused, because bisection cannot then find the first failing width.
    """

    def __init__(self, low=LOW_RATIO, high=HIGH_RATIO, doublings=DOUBLINGS):
        if not (isinstance(low, int) and isinstance(high, int) and 1 <= low < high):
            raise ValueError(f"a search needs whole ratios 1 <= low < high, not {low} and {high}")
        if not (isinstance(doublings, int) and doublings >= 0):
            raise ValueError(f"a search needs a whole count of doublings, not {doublings}")
        self.low     = low
        self.high    = high
        self.last    = high * 2 ** doublings
        self.passing = None
        self.failing = None
        self.result  = None
        self.history = {}

    @property
    def done(self):
        return self.result is not None

    def next_ratio(self):
        if self.done:
            return None
        if self.passing is None and self.failing is None:
            return self.low
        if self.failing is None:
            return self.high
        return (self.passing + self.failing) // 2

    def record(self, ratio, passed):
        """Take one probe's verdicts, {edge: the node fell in time}."""
        if self.done:
            raise MarginError("a probe came after the search had ended")
        if not (isinstance(ratio, int) and self.low <= ratio <= self.high):
            raise MarginError(f"ratio {ratio} lies outside {self.low} to {self.high}")
        if not passed:
            raise MarginError(f"the probe at ratio {ratio} judged no edge")
        for edge, verdict in passed.items():
            self.history.setdefault(edge, {})[ratio] = bool(verdict)
        self._check_monotonic()

        if all(passed.values()):
            self.passing = ratio if self.passing is None else max(self.passing, ratio)
        else:
            self.failing = ratio if self.failing is None else min(self.failing, ratio)

        if self.failing == self.low:
            self.result = self.low
        elif self.passing == self.last:
            raise MarginError(f"no keeper width up to {self.last} times the drawn one fails, so the sweep "
                              f"found no limit")
        elif self.passing == self.high:
            self.high *= 2
        elif self.passing is not None and self.failing is not None and self.failing - self.passing == 1:
            self.result = self.failing

    def _check_monotonic(self):
        for edge, verdicts in self.history.items():
            failed = [ratio for ratio, verdict in verdicts.items() if not verdict]
            held = [ratio for ratio, verdict in verdicts.items() if verdict]
            if failed and held and min(failed) < max(held):
                raise MarginError(f"{edge}: fails at ratio {min(failed)} but holds at the wider ratio "
                                  f"{max(held)}, so the response is not monotonic")


def first_failing(probe, low=LOW_RATIO, high=HIGH_RATIO, doublings=DOUBLINGS):
    """Bisect one response, probe(ratio) -> {edge: passed}."""
    search = Search(low, high, doublings)
    while not search.done:
        ratio = search.next_ratio()
        search.record(ratio, probe(ratio))
    return search.result


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def window_ns(process, vdd, temp):
    try:
        return addition_window_ns(process, vdd, temp)
    except ValueError as error:
        raise MarginError(str(error)) from None


# ------------------------------------------------------------------------------
# Extracted cells
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:      str
    terminals: tuple
    model:     str
    params:    dict


@dataclass
class Subckt:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)
    lines:   list = field(default_factory=list)


@dataclass
class Loads:
    true_node:       str
    complement_node: str
    devices:         dict


def read_subckts(text):
    """Every .subckt of a SPICE netlist, with its four-terminal devices and every line of its body."""
    text = re.sub(r"\n\s*\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MarginError(f"cannot read '{line.strip()}'")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise MarginError("a .ends without its .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line.strip())
            if keyword[0] not in "xm":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise MarginError(f"{current.name}: cannot read device '{line.strip()}'")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.devices.append(Device(words[0], tuple(nodes[:4]), nodes[4], params))
    if current is not None:
        raise MarginError(f"{current.name}: no .ends")
    return found


def microns(text):
    value = float(text.rstrip("u"))
    return value * 1e6 if value < 1e-3 else value


def keeper_devices(cell, sides=KEEPER_SIDES):
    """The cross-coupled pfets, {pin: [devices]}: each joins VPWR to one pin and takes the other as gate.

    A keeper may be drawn as several fingers in parallel, and the two pins' pfets must match.
    """
    found = {side: [] for side in sides}
    for device in cell.devices:
        drain, gate, source, _ = device.terminals
        if "pfet" not in device.model:
            continue
        for side, other in sides.items():
            if gate == other and {drain, source} == {side, "VPWR"}:
                found[side].append(device)
    if not all(found.values()):
        counts = ", ".join(f"{len(devices)} on {side}" for side, devices in found.items())
        raise MarginError(f"{cell.name}: expected a keeper pfet on each pin, found {counts}")
    check_pair(cell, found, "keeper")
    return found


def check_pair(cell, found, kind):
    """Both sides of a cross-coupled pair must be whole fingers of the same sizes, with no multiplier."""
    sizes = {}
    for side, devices in found.items():
        for device in devices:
            if {"m", "mult", "nf"} & {key.lower() for key in device.params}:
                raise MarginError(f"{cell.name}: {kind} {device.name} already has a multiplier")
            try:
                width, length = microns(device.params["w"]), microns(device.params["l"])
            except (KeyError, ValueError):
                raise MarginError(f"{cell.name}: {kind} {device.name} has no readable w and l") from None
            if width > FINGER_MAX_UM:
                raise MarginError(f"{cell.name}: {kind} {device.name} is {width:g} um wide, more than one "
                                  f"finger of {FINGER_MAX_UM:g} um")
            sizes.setdefault(side, []).append((width, length))
    first, second = sizes.values()
    if sorted(first) != sorted(second):
        raise MarginError(f"{cell.name}: the two {kind}s differ in size, {first} against {second}")


def dcvs_loads(cell):
    """The cross-coupled load pfets of a DCVS gate and the inner nodes that they hold.

    Magic renames the inner nets, so the pair is found by its structure alone. Each load joins VPWR to one inner
    node and takes the other as gate, and a load may be drawn as several fingers. The true node is the one that
    the nfets gated by A, B and C pull down.
    """
    held = {}
    for device in cell.devices:
        drain, gate, source, _ = device.terminals
        if "pfet" in device.model and "VPWR" in (drain, source) and drain != source:
            node = source if drain == "VPWR" else drain
            held.setdefault((node, gate), []).append(device)
    pairs = {tuple(sorted((node, gate))) for node, gate in held if node != gate and (gate, node) in held}
    if len(pairs) != 1:
        raise MarginError(f"{cell.name}: expected one pair of cross-coupled load pfets from VPWR, found "
                          f"{len(pairs)}")
    pair = pairs.pop()
    found = {node: held[node, other] for node, other in (pair, pair[::-1])}
    check_pair(cell, found, "load")

    # trees
    tree_gates = {}
    for node in pair:
        tree_gates[node] = {device.terminals[1] for device in cell.devices
                            if "nfet" in device.model and node in (device.terminals[0], device.terminals[2])}
    true = [node for node, gates in tree_gates.items() if gates and gates <= TRUE_INPUTS]
    complement = [node for node, gates in tree_gates.items() if gates and gates <= COMPLEMENT]
    if len(true) != 1 or len(complement) != 1:
        described = " and ".join(f"{node} by {' '.join(sorted(gates)) or 'no nfet'}"
                                 for node, gates in tree_gates.items())
        raise MarginError(f"{cell.name}: cannot tell the true tree from its complement, the inner nodes are "
                          f"pulled down {described}")
    return Loads(true[0], complement[0], found)


def drawn_width_um(pair):
    """Width of one side of a cross-coupled pair as drawn."""
    devices = next(iter(pair.values()))
    return sum(microns(device.params["w"]) for device in devices)


# ------------------------------------------------------------------------------
# Slices
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    name:    str
    time_ns: float
    node:    str


@dataclass
class Slice:
    name:      str
    parameter: str
    edges:     list


def pwl(high_first, toggles_ns):
    level, points = int(high_first), []
    points.append((0.0, level))
    for time in toggles_ns:
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, 1 - level)]
        level = 1 - level
    return "PWL(" + " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points) + ")"


class Deck:
    def __init__(self, cells, keeper, buffer=None):
        self.cells  = dict(cells)
        self.pairs  = {"keeper": keeper, "buffer": buffer}
        self.loads  = None
        self.lines  = []
        self.banked = set()

    def add(self, line):
        self.lines.append(line)

    def instance(self, name, cell, parameters="", **nets):
        if cell not in self.cells:
            raise MarginError(f"the netlist holds no {cell}")
        nets = SUPPLY_NETS | nets
        ports = self.cells[cell].ports
        if set(nets) != set(ports):
            raise MarginError(f"{cell} has ports {' '.join(ports)}, the slice joins {' '.join(sorted(nets))}")
        self.add(f"{name} {' '.join(nets[port] for port in ports)} {cell} {parameters}".rstrip())
        return nets

    def converter(self, name, net, high_first, toggles_ns):
        """dapper_to_dual_1 with its input from an ideal source; X follows the source and X_N opposes it."""
        self.add(f"V{name}  {net}_in  0  {pwl(high_first, toggles_ns)}")
        self.instance(f"X{name}", CONVERTER, A=f"{net}_in", X=net, X_N=f"{net}_n")
        return net, f"{net}_n"

    def driver(self, name, net, high_first, toggles_ns):
        """dapper_carry_buf_1 fed from ideal complementary sources, as the buffer that starts a segment."""
        self.add(f"V{name}  {net}_in    0  {pwl(high_first, toggles_ns)}")
        self.add(f"V{name}N {net}_in_n  0  {pwl(not high_first, toggles_ns)}")
        self.instance(f"X{name}", BUFFER, CI=f"{net}_in", CI_N=f"{net}_in_n", CO=net, CO_N=f"{net}_n")
        return net, f"{net}_n"

    def keep(self, name, node, parameter=None):
        """A keeper on the node pair, with a bank of fingers beside each of its pfets where a parameter is given."""
        nets = self.instance(name, KEEPER, A=node, A_N=f"{node}_n")
        if parameter is not None:
            self.widen(name, "keeper", nets, parameter)

    def buffer(self, name, node, out, parameter=None):
        """A carry buffer on the node pair that drives out, with banks beside its pair where a parameter is given."""
        nets = self.instance(name, BUFFER, CI=node, CI_N=f"{node}_n", CO=out, CO_N=f"{out}_n")
        if parameter is not None:
            self.widen(name, "buffer", nets, parameter)

    def widen(self, name, kind, nets, parameter):
        """Fingers beside each pfet of an instance's cross-coupled pair, joined to the instance's nets."""
        if not self.pairs[kind]:
            raise MarginError(f"the deck has no {kind} pair to widen")
        devices = self.drawn(kind)
        if kind not in self.banked:
            self.banks(f"{kind}_bank", devices)
            self.banked.add(kind)
        for number, device in enumerate(devices):
            try:
                terminals = " ".join(nets[terminal] for terminal in device.terminals)
            except KeyError as missing:
                raise MarginError(f"{kind} {device.name} reaches the inner node {missing}") from None
            self.add(f"{name}F{number} {terminals} {kind}_bank_{number} count={{{parameter}}}")

    def drawn(self, kind="keeper"):
        return [device for devices in self.pairs[kind].values() for device in devices]

    def banks(self, prefix, devices):
        """One bank of parallel fingers beside each given pfet, each finger a copy of the drawn device.

        ngspice takes m only from a subcircuit parameter, so each bank is a subcircuit. The kit scales the
        mismatch of a device by mult, so mult follows the finger count.
        """
        for number, device in enumerate(devices):
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            self.add(f".subckt {prefix}_{number} d g s b count=1")
            self.add(f"X1 d g s b {device.model} {params} m={{count}} mult={{max(count,1)}}")
            self.add(".ends")

    def probed(self, cell):
        """A copy of a DCVS gate with a bank beside each load and its inner nodes as extra ports.

        The loads lie inside the cell, so the banks go into a copy of its body, and the copy's count parameter
        sets every bank. The copy takes the cell's ports in the cell's order, then the true and the complement
        node.
        """
        if cell not in self.cells:
            raise MarginError(f"the netlist holds no {cell}, whose loads the DCVS slice bisects")
        original = self.cells[cell]
        loads = self.loads = dcvs_loads(original)
        inner = [loads.true_node, loads.complement_node]
        if set(inner) & set(original.ports):
            raise MarginError(f"{cell}: a load holds a port, {' and '.join(inner)}, where an inner node was "
                              f"expected")
        devices = [device for node in inner for device in loads.devices[node]]
        self.banks(f"{cell}_load_bank", devices)

        name = f"{cell}_probed"
        self.add(f".subckt {name} {' '.join(original.ports + inner)} count=1")
        self.lines += original.lines
        for number, device in enumerate(devices):
            self.add(f"XLOADBANK{number} {' '.join(device.terminals)} {cell}_load_bank_{number} count={{count}}")
        self.add(".ends")
        self.cells[name] = Subckt(name, original.ports + inner)
        return name


def p_slice(deck, window):
    """P keeper behind one XOR2 pass device, data edges in one copy and gate edges in another.

    Two copies, each with two edges, keep the transient as short as the carry slices'.
    """
    times = [LEAD_NS, LEAD_NS + 2 * window]

    # operand converters, A switching in the first copy and B in the second
    a, a_n = deck.converter("PA", "p_a", True, times)
    b, b_n = deck.converter("PB", "p_b", False, [])
    deck.instance("XPX", XOR2, A=a, A_N=a_n, B=b, B_N=b_n, X="p_x", X_N="p_x_n")
    deck.keep("XPK", "p_x", "p_fingers")

    c, c_n = deck.converter("PC", "p_c", True, [])
    d, d_n = deck.converter("PD", "p_d", False, times)
    deck.instance("XPY", XOR2, A=c, A_N=c_n, B=d, B_N=d_n, X="p_y", X_N="p_y_n")
    deck.keep("XPL", "p_y", "p_fingers")
    return Slice("p", "p_fingers", [
        Edge("data edge, X falls",   times[0], "p_x"),
        Edge("gate edge, X falls",   times[0], "p_y"),
        Edge("data edge, X_N falls", times[1], "p_x_n"),
        Edge("gate edge, X_N falls", times[1], "p_y_n"),
    ])


PROPAGATE = {"P": "vdd", "P_N": "0", "G": "0", "G_N": "vdd"}
PREFIXES  = {"chain": "c", "operand": "g", "majority": "m"}


def carry_case(driver, widened):
    """Slice name, finger parameter and net prefix of one carry case."""
    if driver not in PREFIXES or widened not in ("keeper", "buffer"):
        raise MarginError(f"no carry case of driver {driver} with the {widened} widened")
    name = driver if widened == "keeper" else f"{driver}_buffer"
    prefix = PREFIXES[driver] + ("" if widened == "keeper" else "b")
    return name, f"{name}_fingers", prefix


def carry_segment(deck, prefix, first_stage, parameter, widened):
    """STAGES carry pass stages that end in a carry buffer, every node before the last with its own keeper.

    The buffer's own pair holds the last node, as in the macro, where the next bit's keeper sits on the buffer's
    output. Either the keeper of the node before the last or the buffer's pair carries the fingers. The buffer
    drives the first stage of the next segment. Returns the nodes to judge, the widened pair's node and then the
    last.
    """
    pins, nodes, tag = first_stage, [], prefix.upper()
    for stage in range(1, STAGES + 1):
        node = f"{prefix}_c{stage}"
        deck.instance(f"X{tag}S{stage}", CARRY, CO=node, CO_N=f"{node}_n", **pins)
        nodes.append(node)
        pins = PROPAGATE | {"CI": node, "CI_N": f"{node}_n"}
        if stage < STAGES:
            widen = widened == "keeper" and stage == STAGES - 1
            deck.keep(f"X{tag}K{stage}", node, parameter if widen else None)
    deck.buffer(f"X{tag}E", nodes[-1], f"{prefix}_d", parameter if widened == "buffer" else None)

    # next segment
    deck.instance(f"X{tag}S{STAGES + 1}", CARRY, CO=f"{prefix}_e", CO_N=f"{prefix}_e_n",
                  **(PROPAGATE | {"CI": f"{prefix}_d", "CI_N": f"{prefix}_d_n"}))
    deck.keep(f"X{tag}K{STAGES + 1}", f"{prefix}_e")
    return nodes[-2:] if widened == "keeper" else nodes[-1:]


def segment_edges(label, times, nodes):
    """Each judged node falls at the first edge, and its complement at the second."""
    return ([Edge(f"{label} carry falls at {node}", times[0], node) for node in nodes] +
            [Edge(f"{label} carry complement falls at {node}_n", times[1], f"{node}_n") for node in nodes])


def chain_slice(deck, window, widened="keeper"):
    """A segment that every stage propagates, driven by a carry buffer on ideal complementary sources."""
    name, parameter, prefix = carry_case("chain", widened)
    times = [LEAD_NS, LEAD_NS + 2 * window]

    carry, carry_n = deck.driver(f"{prefix.upper()}D", f"{prefix}_c0", True, times)
    first_stage = PROPAGATE | {"CI": carry, "CI_N": carry_n}
    judged = carry_segment(deck, prefix, first_stage, parameter, widened)
    return Slice(name, parameter, segment_edges("segment", times, judged))


def operand_slice(deck, window, widened="keeper"):
    """A segment pulled low from the operand converter through the first stage's G input.

    The first stage has P low and selects the operand, and the other stages propagate. The operand also drives
    an XOR2 with its P keeper, whose second operand follows the first so that P stays low.
    """
    name, parameter, prefix = carry_case("operand", widened)
    times = [LEAD_NS, LEAD_NS + 2 * window]
    tag = prefix.upper()

    # operand converters
    a, a_n = deck.converter(f"{tag}A", f"{prefix}_a", True, times)
    b, b_n = deck.converter(f"{tag}B", f"{prefix}_b", True, times)

    # operand fan-out
    deck.instance(f"X{tag}X", XOR2, A=a, A_N=a_n, B=b, B_N=b_n, X=f"{prefix}_p", X_N=f"{prefix}_p_n")
    deck.keep(f"X{tag}XK", f"{prefix}_p")

    first_stage = {"P": "0", "P_N": "vdd", "G": a, "G_N": a_n, "CI": "vdd", "CI_N": "0"}
    judged = carry_segment(deck, prefix, first_stage, parameter, widened)
    return Slice(name, parameter, segment_edges("operand", times, judged))


def majority_slice(deck, window, widened="keeper"):
    """A segment that the bit-0 majority gate drives.

    A stays high and the carry in low, so B alone switches the gate, through one path of each tree. The gate
    drives the first carry node full rail, so that node has no keeper.
    """
    name, parameter, prefix = carry_case("majority", widened)
    times = [LEAD_NS, LEAD_NS + 2 * window]
    tag = prefix.upper()

    # converters of the operands and the carry in
    a, a_n = deck.converter(f"{tag}A", f"{prefix}_a", True, [])
    b, b_n = deck.converter(f"{tag}B", f"{prefix}_b", True, times)
    c, c_n = deck.converter(f"{tag}C", f"{prefix}_cin", False, [])

    deck.instance(f"X{tag}G", MAJ3, A=a, A_N=a_n, B=b, B_N=b_n, C=c, C_N=c_n, X=f"{prefix}_c0",
                  X_N=f"{prefix}_c0_n")
    first_stage = PROPAGATE | {"CI": f"{prefix}_c0", "CI_N": f"{prefix}_c0_n"}
    judged = carry_segment(deck, prefix, first_stage, parameter, widened)
    return Slice(name, parameter, segment_edges("majority", times, judged))


# Each copy of the gate starts from its first state, and each later state turns on one path of one tree alone.
MAJ3_PATHS = [
    [((0, 0, 0), None,         None),
     ((1, 1, 0), "true",       "A.B"),
     ((0, 0, 1), "complement", "A_N.B_N")],
    [((1, 1, 1), None,         None),
     ((0, 1, 0), "complement", "C_N.A_N"),
     ((0, 1, 1), "true",       "C.B")],
    [((0, 0, 0), None,         None),
     ((1, 0, 1), "true",       "C.A"),
     ((1, 0, 0), "complement", "C_N.B_N")],
]


def maj3_slice(deck, window):
    """dapper_maj3_1 alone, each pull-down path of each tree against the cross-coupled loads.

    The six paths are split over three copies of the gate, two edges each, so that the slice needs no longer a
    run than the carry slices. Every copy takes the same finger count.
    """
    cell = deck.probed(MAJ3)
    loads = deck.loads
    edges = []
    for copy, states in enumerate(MAJ3_PATHS, 1):
        times = [LEAD_NS + number * 2 * window for number in range(len(states) - 1)]
        nets = {}

        # converters of the operands and the carry in
        for bit, pin in enumerate("ABC"):
            levels = [state[bit] for state, _, _ in states]
            toggles = [time for time, before, after in zip(times, levels, levels[1:]) if before != after]
            true, complement = deck.converter(f"D{copy}{pin}", f"d{copy}_{pin.lower()}", levels[0], toggles)
            nets |= {pin: true, f"{pin}_N": complement}

        node = {"true": f"d{copy}_y_n", "complement": f"d{copy}_y"}
        deck.instance(f"XD{copy}", cell, "count={dcvs_fingers}", X=f"d{copy}_x", X_N=f"d{copy}_x_n",
                      **{loads.true_node: node["true"], loads.complement_node: node["complement"]}, **nets)
        for time, (_, tree, path) in zip(times, states[1:]):
            edges.append(Edge(f"copy {copy}, {tree} tree {path}", time, node[tree]))
    edges.sort(key=lambda edge: edge.time_ns)
    return Slice("maj3", "dcvs_fingers", edges)


@dataclass
class Circuit:
    name:   str
    deck:   Deck
    slices: list


# Each circuit is bisected on its own, so that a circuit whose slices are decided costs no more transients. The
# carry cases share one circuit because their least is one figure, and ngspice draws every circuit's mismatch
# from the start of the same seed.
CARRY_MAKERS = tuple(partial(make, widened=widened) for widened in ("keeper", "buffer")
                     for make in (chain_slice, operand_slice, majority_slice))
CIRCUITS     = (("p",     (p_slice,)),
                ("carry", CARRY_MAKERS),
                ("dcvs",  (maj3_slice,)))


def build(cells, window, header, netlist, title="restorer ratio margin"):
    """The deck of each circuit with its slices, and the time at which every transient stops."""
    missing = [cell for cell in NEEDED if cell not in cells]
    if missing:
        raise MarginError(f"the netlist holds no {' and no '.join(missing)}")
    keeper = keeper_devices(cells[KEEPER])
    buffer = keeper_devices(cells[BUFFER], BUFFER_SIDES)
    circuits = []
    for name, makers in CIRCUITS:
        deck = Deck(cells, keeper, buffer)
        deck.add(f"* {title}, {name} circuit")
        deck.add(f'.include "{header}"')
        deck.add(f'.include "{netlist}"')
        deck.add("VDD vdd 0 {vdd}")
        slices = [make(deck, window) for make in makers]
        deck.lines.insert(3, ".param " + " ".join(f"{item.parameter}={NO_FINGER:g}" for item in slices))
        deck.add(".end")
        circuits.append(Circuit(name, deck, slices))
    stop = max(edge.time_ns for circuit in circuits for item in circuit.slices for edge in item.edges)
    return circuits, stop + window + LEAD_NS


def finger_count(ratio):
    """Fingers beside each drawn device; ngspice cannot solve a device with m = 0."""
    return ratio - 1 if ratio > 1 else NO_FINGER


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def check_wave(name, values, length=None):
    if len(values) < 2:
        raise MarginError(f"ngspice gave {len(values)} points for {name}")
    if not all(math.isfinite(value) for value in values):
        raise MarginError(f"ngspice gave a value that is not a number for {name}")
    if length is not None and len(values) != length:
        raise MarginError(f"ngspice gave {len(values)} points for {name} against {length} of time")


def level_at(times, volts, time):
    """The node's level at the given time, interpolated between the two points around it."""
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MarginError("ngspice gave a time vector that does not rise")
    if not times[0] <= time <= times[-1]:
        raise MarginError(f"{time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return volts[index - 1] + share * (volts[index] - volts[index - 1])
    raise MarginError(f"{time:g} s lies outside the run")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def levels(spice, item, window, stop_ns):
    """The level of each edge's node one window after the edge, in volts."""
    times = spice.vector("time")
    check_wave("time", times)
    if times[-1] < stop_ns * 1e-9 * (1 - 1e-9):
        raise MarginError(f"the transient ended at {times[-1]:g} s, before {stop_ns:g} ns")
    found = {}
    for edge in item.edges:
        volts = spice.vector(edge.node)
        check_wave(edge.node, volts, len(times))
        found[edge.name] = level_at(times, volts, (edge.time_ns + window) * 1e-9)
    return found


def verdicts(found):
    """{edge: the node fell in time}, in time order up to the first failing edge.

    A node that failed to fall leaves its slice in the wrong state for the edges after it, so those are not
    judged.
    """
    judged = {}
    for edge, level in found.items():
        judged[edge] = level <= LOW_LEVEL_V
        if not judged[edge]:
            break
    return judged


def bisect(spice, slices, window, stop_ns):
    """Bisect every slice of a circuit in step, one transient for each round of probes.

    Returns {slice: (ratio, levels at the drawn width)}.
    """
    searches = {item.name: Search() for item in slices}
    drawn = {}
    while True:
        wanted = {item.name: searches[item.name].next_ratio() for item in slices if not searches[item.name].done}
        if not wanted:
            break

        # fingers of this round
        for item in slices:
            if item.name in wanted:
                spice.command(f"alterparam {item.parameter}={finger_count(wanted[item.name]):g}")
        spice.command("reset")
        spice.command(f"tran {STEP_NS:g}n {stop_ns:g}n 0 {MAX_STEP_NS:g}n")

        # verdicts
        for item in slices:
            if item.name not in wanted:
                continue
            found = levels(spice, item, window, stop_ns)
            if wanted[item.name] == LOW_RATIO:
                drawn[item.name] = found
            searches[item.name].record(wanted[item.name], verdicts(found))
        spice.command("destroy all")
    return {name: (search.result, drawn[name]) for name, search in searches.items()}


def run(spice, circuits, window, stop_ns, folder):
    """Each circuit's deck written, read and bisected in turn, then dropped. Returns {slice: (ratio, levels)}."""
    results = {}
    for circuit in circuits:
        path = Path(folder) / f"margin_{circuit.name}.sp"
        path.write_text("\n".join(circuit.deck.lines) + "\n")
        spice.command(f"source {path}")
        results |= bisect(spice, circuit.slices, window, stop_ns)
        spice.command("remcirc")
    return results


def setting(environment, name):
    value = environment.get(name, "")
    if not value:
        raise MarginError(f"{name} is not set; signoff runs this bench")
    return value


def least_case(results, names, widths):
    """The least margin over the named slices, and its failing width; a tie takes the narrower width."""
    ratio = min(results[name][0] for name in names)
    width = min(ratio * widths[name] for name in names if results[name][0] == ratio)
    return ratio, width


def report(results, widths, window):
    """The figures as name = value lines; widths gives the drawn width of each slice's widened pair."""
    p_ratio, p_levels = results["p"]
    carry_ratio, carry_width = least_case(results, CARRY_SLICES, widths)
    buffer_ratio = min(results[name][0] for name in BUFFER_SLICES)
    carry_levels = [level for name in CARRY_SLICES for level in results[name][1].values()]
    dcvs_ratio, dcvs_width = least_case(results, DCVS_SLICES, widths)
    dcvs_levels = [level for name in DCVS_SLICES for level in results[name][1].values()]
    figures = [
        ("window_ns",                    f"{window:g}"),
        ("p_margin",                     f"{p_ratio}"),
        ("p_fail_width_um",              f"{p_ratio * widths['p']:.2f}"),
        ("p_drawn_level_v",              f"{max(p_levels.values()):.4g}"),
        ("carry_chain_margin",           f"{results['chain'][0]}"),
        ("carry_operand_margin",         f"{results['operand'][0]}"),
        ("carry_majority_margin",        f"{results['majority'][0]}"),
        ("carry_buffer_chain_margin",    f"{results['chain_buffer'][0]}"),
        ("carry_buffer_operand_margin",  f"{results['operand_buffer'][0]}"),
        ("carry_buffer_majority_margin", f"{results['majority_buffer'][0]}"),
        ("carry_buffer_margin",          f"{buffer_ratio}"),
        ("carry_margin",                 f"{carry_ratio}"),
        ("carry_fail_width_um",          f"{carry_width:.2f}"),
        ("carry_drawn_level_v",          f"{max(carry_levels):.4g}"),
        ("dcvs_maj3_margin",             f"{results['maj3'][0]}"),
        ("dcvs_margin",                  f"{dcvs_ratio}"),
        ("dcvs_load_width_um",           f"{widths['maj3']:.2f}"),
        ("dcvs_fail_width_um",           f"{dcvs_width:.2f}"),
        ("dcvs_drawn_level_v",           f"{max(dcvs_levels):.4g}"),
    ]
    return "\n".join(f"{name:<29}= {value}" for name, value in figures)


def pair_widths(circuits):
    """The drawn width of the pair that each slice widens, by slice."""
    deck = circuits[0].deck
    loads = next((circuit.deck.loads for circuit in circuits if circuit.deck.loads is not None), None)
    if loads is None:
        raise MarginError("no circuit holds the loads of a DCVS gate")
    widths = {"p": drawn_width_um(deck.pairs["keeper"]), "maj3": drawn_width_um(loads.devices)}
    widths |= {name: widths["p"] for name in KEEPER_SLICES}
    widths |= {name: drawn_width_um(deck.pairs["buffer"]) for name in BUFFER_SLICES}
    return widths


def main(environment=None):
    environment = os.environ if environment is None else environment
    spice = None
    try:
        # settings from signoff
        header = Path(setting(environment, "SIGNOFF_HEADER")).resolve()
        netlist = Path(setting(environment, "SIGNOFF_NETLIST")).resolve()
        folder = Path(setting(environment, "SIGNOFF_DIR")).resolve()
        process = setting(environment, "SIGNOFF_PROCESS")
        try:
            vdd = float(setting(environment, "SIGNOFF_VDD"))
        except ValueError:
            raise MarginError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']}") from None
        try:
            temp = float(setting(environment, "SIGNOFF_TEMP"))
        except ValueError:
            raise MarginError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']}") from None
        seed = environment.get("SIGNOFF_SEED", "") or "none"
        window = window_ns(process, vdd, temp)
        for path in (header, netlist):
            if not path.is_file():
                raise MarginError(f"{path}: file not found")

        # decks
        cells = read_subckts(netlist.read_text())
        title = f"restorer ratio margin, process {process}, {vdd:g} V, {temp:g} C, mismatch sample {seed}"
        circuits, stop_ns = build(cells, window, header, netlist, title)
        widths = pair_widths(circuits)

        # bisection
        spice = Ngspice(folder / "ngspice.log")
        results = run(spice, circuits, window, stop_ns, folder)
        print(report(results, widths, window))
    except (MarginError, SpiceError) as error:
        print(f"dapper.studies.margin: {error}", file=sys.stderr)
        return 1
    finally:
        if spice is not None:
            spice.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
