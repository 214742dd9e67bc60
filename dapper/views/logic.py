# ==============================================================================
# logic.py  Liberty function expressions and dual-rail pins
# ==============================================================================

import itertools
import re

from dapper.netlist import SUPPLIES

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^*+()']|[01]))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    position, tokens = 0, []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"cannot read '{text[position:]}' in function '{text}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    return tokens


class Function:
    """A Liberty function. As in Liberty, ! binds first, then ^, then & or *, then | or +."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected '{self.tokens[self.position]}' in function '{text}'")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"function '{self.text}' ends too soon")
        self.position += 1
        return token

    def _or(self):
        tree = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while self._peek() in ("&", "*"):
            self._take()
            tree = ("and", tree, self._xor())
        return tree

    def _xor(self):
        tree = self._not()
        while self._peek() == "^":
            self._take()
            tree = ("xor", tree, self._not())
        return tree

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        token = self._take()
        if token == "(":
            tree = self._or()
            if self._take() != ")":
                raise FunctionError(f"unbalanced brackets in function '{self.text}'")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if not re.match(r"[A-Za-z_]", token):
            raise FunctionError(f"unexpected '{token}' in function '{self.text}'")
        return ("pin", token)

    def pins(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "const":
            return set()
        return set().union(*(self.pins(branch) for branch in tree[1:]))

    def __call__(self, levels, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise FunctionError(f"function '{self.text}' reads {tree[1]}, which has no level")
            return int(levels[tree[1]])
        if kind == "const":
            return tree[1]
        if kind == "not":
            return 1 - self(levels, tree[1])
        left, right = self(levels, tree[1]), self(levels, tree[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

    def verilog(self, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            return tree[1]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "not":
            return f"~{self.verilog(tree[1])}"
        operator = {"and": "&", "or": "|", "xor": "^"}[kind]
        return f"({self.verilog(tree[1])} {operator} {self.verilog(tree[2])})"


# ------------------------------------------------------------------------------
# Dual-rail pins
# ------------------------------------------------------------------------------

def rails(inputs):
    """Primary inputs and the complement rail that switches with each, if any."""
    found = {}
    for pin in inputs:
        if pin.endswith("_N") and pin[:-2] in inputs:
            continue
        found[pin] = f"{pin}_N" if f"{pin}_N" in inputs else None
    return found


def driven(cell):
    """Ports that a bench drives: inputs, and the held pins of a keeper."""
    return [port for port in cell.ports if cell.directions.get(port) in ("input", "inout")]


def primaries(cell):
    return rails(driven(cell))


def outputs(cell):
    return [port for port in cell.ports if cell.directions.get(port) == "output"]


def levels_of(primaries, assignment):
    """Every input's level from the primaries' levels."""
    levels = {}
    for pin, complement in primaries.items():
        levels[pin] = assignment[pin]
        if complement:
            levels[complement] = 1 - assignment[pin]
    return levels


def states(primaries):
    names = sorted(primaries)
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))


def condition(assignment):
    """A Liberty when string for the given primary levels."""
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(assignment.items())) or "1"


def legal(primaries):
    """The signoff legal expression: each pair switches together."""
    pairs = [f"({pin} ^ {complement})" for pin, complement in sorted(primaries.items()) if complement]
    return " & ".join(pairs) or "1"


# ------------------------------------------------------------------------------
# Rails that drive an output
# ------------------------------------------------------------------------------

def _conducts(device, levels):
    """Whether a device can be on in either state; a gate on an inner net may be."""
    on = 1 if device.kind == "nfet" else 0
    return any(device.gate not in state or state[device.gate] == on for state in levels)


def driving_rails(cell, moved, before, after, net, seen=None):
    """The moving input rails that drive net: gates of its channel-connected devices, and data terminals that
    a device joins to it while it may be on. A gate on an inner net is followed to the rails that drive it.

    The channel-connected group stops at the supplies and the input pins, so a pass network's data input is a
    terminal of the group and never part of it.
    """
    seen = set() if seen is None else seen
    seen.add(net)
    boundary = set(SUPPLIES) | set(before)
    group, frontier, devices = {net}, [net], []
    while frontier:
        current = frontier.pop()
        for device in cell.devices:
            if current not in (device.drain, device.source) or device in devices:
                continue
            devices.append(device)
            for terminal in (device.drain, device.source):
                if terminal not in boundary and terminal not in group:
                    group.add(terminal)
                    frontier.append(terminal)

    found = set()
    for device in devices:
        if device.gate in moved:
            found.add(device.gate)
        elif device.gate not in boundary and device.gate not in seen:
            found |= driving_rails(cell, moved, before, after, device.gate, seen)
        if _conducts(device, (before, after)):
            found |= {terminal for terminal in (device.drain, device.source) if terminal in moved}
    return found
