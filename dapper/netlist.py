# ==============================================================================
# netlist.py  Cell CDL and generator parameter readers
# ==============================================================================

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from dapper.layout import template

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
BODY     = {"nfet": "VNB", "pfet": "VPB"}
SIDES    = ("left", "right", "any")
DIRECTIONS = ("input", "output", "inout")


class InputError(ValueError):
    """A malformed input, reported with its file and line."""

    def __init__(self, path, line, message):
        self.path    = str(path)
        self.line    = line
        self.message = message
        super().__init__(f"{path}:{line}: {message}")


@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    width:   int
    length:  int
    line:    int = 0
    fingers: int = 1

    @property
    def finger_width(self):
        return self.width // self.fingers


@dataclass
class Cell:
    name:        str
    ports:       list
    devices:     list
    path:        str = ""
    directions:  dict = field(default_factory=dict)
    sides:       dict = field(default_factory=dict)
    tracks:      dict = field(default_factory=dict)
    functions:   dict = field(default_factory=dict)
    characterise: dict = field(default_factory=dict)

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return names


# ------------------------------------------------------------------------------
# CDL
# ------------------------------------------------------------------------------

_PARAM = re.compile(r"^([A-Za-z]+)=([0-9.eE+-]+)(u?)$")


def _size(path, number, text):
    match = _PARAM.match(text)
    if not match:
        raise InputError(path, number, f"cannot read parameter '{text}'")
    key, value, micro = match.groups()
    try:
        microns = float(value)
    except ValueError:
        raise InputError(path, number, f"cannot read number in '{text}'") from None
    if not micro and microns < 1e-3:
        microns *= 1e6
    try:
        return key.lower(), template.um(microns)
    except ValueError as error:
        raise InputError(path, number, str(error)) from None


def read_cdl(path, empty=False):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "file not found")
    models = {model: kind for kind, model in template.DEVICE_MODELS.items()}
    cell = None
    ended = False
    lines = path.read_text().splitlines()

    for number, raw in enumerate(lines, 1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        keyword = words[0].upper()

        if keyword == ".SUBCKT":
            if cell is not None:
                raise InputError(path, number, "a second .SUBCKT; one cell a file")
            if len(words) < 2:
                raise InputError(path, number, ".SUBCKT without a name")
            cell = Cell(words[1], words[2:], [], str(path))
            missing = [name for name in SUPPLIES if name not in cell.ports]
            if missing:
                raise InputError(path, number, f"supply ports missing: {' '.join(missing)}")
            continue

        if keyword == ".ENDS":
            if cell is None:
                raise InputError(path, number, ".ENDS before .SUBCKT")
            ended = True
            continue

        if keyword[0] in "XM":
            if cell is None or ended:
                raise InputError(path, number, "device outside the .SUBCKT")
            if len(words) < 8:
                raise InputError(path, number, "a device needs d g s b model w= l=")
            name, drain, gate, source, body, model = words[:6]
            if model not in models:
                raise InputError(path, number, f"unknown device model '{model}'")
            kind = models[model]
            sizes = dict(_size(path, number, word) for word in words[6:])
            if set(sizes) != {"w", "l"}:
                raise InputError(path, number, "a device takes exactly w= and l=")
            if body != BODY[kind]:
                raise InputError(path, number, f"{kind} body must be {BODY[kind]}, not {body}")
            cell.devices.append(Device(name, kind, drain, gate, source,
                                       sizes["w"], sizes["l"], number))
            continue

        raise InputError(path, number, f"cannot read line '{text}'")

    if cell is None:
        raise InputError(path, len(lines), "no .SUBCKT")
    if not ended:
        raise InputError(path, len(lines), "no .ENDS")
    if not cell.devices and not empty:
        raise InputError(path, len(lines), "the cell has no devices")
    return cell


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _line_of(text, key):
    """The line that sets key, as a value or as a table header."""
    name = re.escape(key)
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(rf"^\s*{name}\s*=", line) or re.match(rf"^\s*\[+([^]]*\.)?{name}\]", line):
            return number
    return 0


def _track(path, line, port, value):
    """A pin's met2 track: the template's carry column, or a track counted from the cell's left edge."""
    if value == "carry":
        if port not in template.CARRY_TRACKS:
            raise InputError(path, line, f"pin {port} has no track in the carry column, which holds "
                             f"{', '.join(template.CARRY_TRACKS)}")
        return template.CARRY_TRACKS[port]
    try:
        template.met2_track_x(value)
    except ValueError:
        raise InputError(path, line, f"pin {port} track {value!r} is neither \"carry\" nor a whole number "
                         f"from 0") from None
    return value


def read_params(path, cell):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "file not found")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # tomllib gives no line for an error at the end of the document
        found = re.search(r"line (\d+)", str(error))
        line = int(found.group(1)) if found else max(len(text.splitlines()), 1)
        raise InputError(path, line, f"cannot parse: {error}") from None

    unknown = set(data) - {"cell", "pins", "sizes", "characterise"}
    if unknown:
        table = sorted(unknown)[0]
        raise InputError(path, _line_of(text, table), f"unknown table {table}")
    name = data.get("cell", {}).get("name")
    if name != cell.name:
        raise InputError(path, _line_of(text, "name"), f"cell name '{name}' is not '{cell.name}'")

    # pins
    signals = [port for port in cell.ports if port not in SUPPLIES]
    pins = data.get("pins", {})
    for port in signals:
        if port not in pins:
            raise InputError(path, 0, f"pin {port} has no entry in [pins]")
    for port, entry in pins.items():
        line = _line_of(text, port)
        if port not in signals:
            raise InputError(path, line, f"pin {port} is not a signal port of {cell.name}")
        if not isinstance(entry, dict) or entry.get("direction") not in DIRECTIONS:
            raise InputError(path, line, f"pin {port} needs direction input, output or inout")
        side = entry.get("side", "any")
        if side not in SIDES:
            raise InputError(path, line, f"pin {port} side '{side}' is not one of {SIDES}")
        cell.directions[port] = entry["direction"]
        cell.sides[port] = side
        if "track" in entry:
            if side != "any":
                raise InputError(path, line, f"pin {port} takes a track or a side, not both")
            cell.tracks[port] = _track(path, line, port, entry["track"])
        if entry["direction"] == "output":
            if not isinstance(entry.get("function"), str):
                raise InputError(path, line, f"output {port} needs a function")
            cell.functions[port] = entry["function"]
        cell.characterise = data.get("characterise", {})

    # sizes, which must agree with the schematic
    sizes = data.get("sizes", {})
    by_name = {device.name: device for device in cell.devices}
    for device in cell.devices:
        if device.name not in sizes:
            raise InputError(path, 0, f"device {device.name} has no entry in [sizes]")
    for name, entry in sizes.items():
        line = _line_of(text, name)
        if name not in by_name:
            raise InputError(path, line, f"device {name} is not in {cell.path}")
        try:
            width = template.um(float(entry["w"]))
            length = template.um(float(entry["l"]))
        except (TypeError, KeyError, ValueError) as error:
            raise InputError(path, line, f"device {name} needs numeric w and l ({error})") from None
        device = by_name[name]
        if (width, length) != (device.width, device.length):
            raise InputError(path, line, f"device {name} is w={template.to_um(width)} "
                             f"l={template.to_um(length)} here but differs in {cell.path}:{device.line}")
        fingers = entry.get("fingers", 1)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise InputError(path, line, f"device {name} needs a whole number of fingers, not {fingers!r}")
        if width % fingers:
            raise InputError(path, line, f"device {name}: {template.to_um(width)} um in {fingers} fingers "
                             f"is off the {template.UNIT_NM} nm grid")
        device.fingers = fingers
    return cell


def check_rules(cell, params_path):
    """Refuse sizes the template does not allow."""
    for device in cell.devices:
        limit = template.NMOS_MAX_WIDTH if device.kind == "nfet" else template.PMOS_MAX_WIDTH
        width = device.finger_width
        each = " a finger" if device.fingers > 1 else ""
        if width < template.MIN_WIDTH:
            raise InputError(cell.path, device.line,
                             f"{device.name} is {template.to_um(width)} um wide{each}, "
                             f"under the {template.to_um(template.MIN_WIDTH)} um minimum")
        if width > limit:
            raise InputError(cell.path, device.line,
                             f"{device.name} is {template.to_um(width)} um wide{each}, "
                             f"over the {template.to_um(limit)} um that one row holds")
        if device.length != template.PASS_LENGTH:
            raise InputError(cell.path, device.line,
                             f"{device.name} has l={template.to_um(device.length)} um; "
                             f"the generator draws l={template.to_um(template.PASS_LENGTH)} um")


def load(cdl_path, params_path, empty=False):
    cell = read_cdl(cdl_path, empty)
    read_params(params_path, cell)
    check_rules(cell, params_path)
    return cell
