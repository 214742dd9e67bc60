# ==============================================================================
# tiler.py  Bit rows placed as a fixed array
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dapper import template
from dapper.template import to_um

TILER = "dapper.tiler"
TOP   = "dapper_block"


class TilingError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    name: str
    cell: str
    pins: tuple


@dataclass(frozen=True)
class Master:
    name:   str
    width:  int
    height: int
    pins:   frozenset
    path:   str
    line:   int
    straps: tuple = ()

    def blocked(self):
        """The met1 tracks that the cell's own met1 obstructions close to a wire running over it."""
        reach = template.RULES["met1_width"] // 2 + template.RULES["met1_space"]
        return frozenset(number for number, y in enumerate(template.MET1_TRACKS)
                         for low, high in self.straps if low < y + reach and high > y - reach)


@dataclass(frozen=True)
class Slot:
    name:    str
    cell:    str
    x:       int
    width:   int
    tap:     bool
    blocked: frozenset = frozenset()


@dataclass(frozen=True)
class Instance:
    name:   str
    cell:   str
    bit:    int
    slot:   int
    x:      int
    y:      int
    orient: str
    pins:   tuple


@dataclass
class Block:
    top:       str
    bits:      int
    slots:     list
    instances: list
    inputs:    tuple
    outputs:   tuple
    internal:  tuple

    @property
    def width(self):
        return self.slots[-1].x + self.slots[-1].width

    @property
    def height(self):
        return self.bits * template.BIT_PITCH


# ------------------------------------------------------------------------------
# Bit row
# ------------------------------------------------------------------------------

# A pin on carry_in takes the carry of the bit below, and in bit 0 the block's carry input. The majority gate
# reads it as bit 0's gate does, and its outputs end in the row, which keeps each column edge within the six
# met1 tracks.
BIT_COLUMNS = (
    Column("majority", "dapper_maj3_1",      (("A", "a"), ("A_N", "a_n"), ("B", "b"), ("B_N", "b_n"),
                                              ("C", "carry_in"), ("C_N", "carry_in_n"), ("X", "generate"),
                                              ("X_N", "generate_n"))),
    Column("xor",      "dapper_xor2_1",      (("A", "a"), ("A_N", "a_n"), ("B", "b"), ("B_N", "b_n"),
                                              ("X", "p_pass"), ("X_N", "p_pass_n"))),
    Column("restore",  "dapper_restore_1",   (("A", "p_pass"), ("A_N", "p_pass_n"), ("X", "p"), ("X_N", "p_n"))),
    Column("carry",    "dapper_carry_pass_1", (("P", "p"), ("P_N", "p_n"), ("CI", "carry_in"),
                                               ("CI_N", "carry_in_n"), ("G", "a"), ("G_N", "a_n"),
                                               ("CO", "c_pass"), ("CO_N", "c_pass_n"))),
    Column("keep",     "dapper_restore_1",   (("A", "c_pass"), ("A_N", "c_pass_n"), ("X", "carry"),
                                              ("X_N", "carry_n"))),
)
BIT_INPUTS   = ("a", "a_n", "b", "b_n")
BIT_OUTPUTS  = ("p", "p_n", "carry", "carry_n")
CHAIN        = {"carry_in": ("ci", "carry"), "carry_in_n": ("ci_n", "carry_n")}
CHAIN_INPUTS = tuple(first for first, _ in CHAIN.values())


def net_name(net, bit):
    if net in CHAIN:
        first, below = CHAIN[net]
        return first if bit == 0 else f"{below}[{bit - 1}]"
    return f"{net}[{bit}]"


# ------------------------------------------------------------------------------
# LEF sizes and pins
# ------------------------------------------------------------------------------

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
_SIZE  = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$")
_PIN   = re.compile(r"^\s*PIN\s+(\S+)\s*$")
_END   = re.compile(r"^\s*END\s+(\S+)\s*$")
_LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;\s*$")
_RECT  = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$")


def _length(path, number, text):
    try:
        microns = float(text)
    except ValueError:
        raise TilingError(f"{path}:{number}: cannot read length '{text}'") from None
    try:
        return template.um(microns)
    except (ValueError, OverflowError) as error:
        raise TilingError(f"{path}:{number}: {error}") from None


def read_lef(paths):
    """Each macro's size, pin names and met1 obstructions, by macro name."""
    masters = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise TilingError(f"{path}: file not found")
        name, size, pins, start = None, None, set(), 0
        section, layer, straps = None, None, []
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if found := _MACRO.match(line):
                if name is not None:
                    raise TilingError(f"{path}:{number}: MACRO {found[1]} inside MACRO {name}")
                name, size, pins, start = found[1], None, set(), number
                section, layer, straps = None, None, []
            elif name is None:
                continue
            elif line.split()[:1] == ["OBS"]:
                section, layer = "OBS", None
            elif section == "OBS" and (found := _LAYER.match(line)):
                layer = found[1]
            elif section == "OBS" and line.split()[:1] == ["RECT"]:
                found = _RECT.match(line)
                if not found:
                    raise TilingError(f"{path}:{number}: cannot read '{line.strip()}'")
                if layer == "met1":
                    straps.append((_length(path, number, found[2]), _length(path, number, found[4])))
            elif section == "OBS" and line.strip() == "END":
                section = None
            elif found := _SIZE.match(line):
                size = (_length(path, number, found[1]), _length(path, number, found[2]))
            elif line.split()[:1] == ["SIZE"]:
                raise TilingError(f"{path}:{number}: cannot read '{line.strip()}'")
            elif found := _PIN.match(line):
                pins.add(found[1])
            elif (found := _END.match(line)) and found[1] == name:
                if size is None:
                    raise TilingError(f"{path}:{start}: MACRO {name} has no SIZE")
                masters[name] = Master(name, *size, frozenset(pins), str(path), start, tuple(straps))
                name = None
        if name is not None:
            raise TilingError(f"{path}:{start}: MACRO {name} has no END")
    return masters


def row_cell(masters, name):
    """A master that spans whole sites and one row."""
    if name not in masters:
        raise TilingError(f"no LEF given holds MACRO {name}")
    cell = masters[name]
    where = f"{cell.path}:{cell.line}: {name}"
    try:
        template.check_cell_width(cell.width)
    except ValueError as error:
        raise TilingError(f"{where}: {error}") from None
    if cell.height != template.CELL_HEIGHT:
        raise TilingError(f"{where} is {to_um(cell.height)} um high, "
                          f"not the {to_um(template.CELL_HEIGHT)} um row")
    return cell


# ------------------------------------------------------------------------------
# Tap columns
# ------------------------------------------------------------------------------

def with_taps(columns, masters, tap):
    """Slots left to right: a tap at each end, and another wherever the cells since the last tap would pass
    TAP_SPACING_MAX."""
    tap_width = row_cell(masters, tap).width
    slots, x, run, taps = [], 0, 0, 0

    def add_tap():
        nonlocal x, run, taps
        slots.append(Slot(f"tap{taps}", tap, x, tap_width, True, masters[tap].blocked()))
        x, run, taps = x + tap_width, 0, taps + 1

    add_tap()
    for column in columns:
        width = row_cell(masters, column.cell).width
        if width > template.TAP_SPACING_MAX:
            raise TilingError(f"column {column.name} ({column.cell}) is {to_um(width)} um wide, past the "
                              f"{to_um(template.TAP_SPACING_MAX)} um allowed between taps")
        if run + width > template.TAP_SPACING_MAX:
            add_tap()
        slots.append(Slot(column.name, column.cell, x, width, False, masters[column.cell].blocked()))
        x, run = x + width, run + width
    add_tap()
    return slots


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def tile(bits, masters, tap, columns=BIT_COLUMNS, top=TOP):
    if bits < 1:
        raise TilingError(f"a block needs at least one bit, not {bits}")
    for column in columns:
        missing = {pin for pin, _ in column.pins} - row_cell(masters, column.cell).pins
        if missing:
            raise TilingError(f"column {column.name}: {column.cell} has no pin {' '.join(sorted(missing))}")
    slots = with_taps(columns, masters, tap)
    pins = {column.name: column.pins for column in columns}

    instances = []
    for bit in range(bits):
        orient = template.ODD_ROW_FLIP if bit % 2 else "R0"
        for number, slot in enumerate(slots):
            nets = tuple((pin, net_name(net, bit)) for pin, net in pins.get(slot.name, ()))
            instances.append(Instance(f"bit{bit}_{slot.name}", slot.cell, bit, number, slot.x,
                                      bit * template.BIT_PITCH, orient, nets))

    named = dict.fromkeys(net for column in columns for _, net in column.pins if net not in CHAIN)
    internal = tuple(net for net in named if net not in BIT_INPUTS + BIT_OUTPUTS)
    return Block(top, bits, slots, instances, BIT_INPUTS, BIT_OUTPUTS, internal)


def check_site(name, x):
    if x % template.SITE_WIDTH:
        raise TilingError(f"instance {name} at x = {to_um(x)} um is off the "
                          f"{to_um(template.SITE_WIDTH)} um site")
    return x


# ------------------------------------------------------------------------------
# Track report
# ------------------------------------------------------------------------------

def crossings(slots, rows):
    """Nets over each of the slots + 1 column edges, in the row with the most there. A row maps each net to
    the slots it touches, -1 for a pin on the left side and slots for one on the right."""
    return [max(sum(min(touched) < edge <= max(touched) for touched in row.values()) for row in rows)
            for edge in range(slots + 1)]


def worst(counts):
    """The leftmost edge with the most nets."""
    return max(range(len(counts)), key=lambda edge: (counts[edge], -edge))


def bit_rows(block):
    left, right = -1, len(block.slots)
    rows = [{f"{net}[{bit}]": {left} for net in block.inputs}
            | {f"{net}[{bit}]": {right} for net in block.outputs} for bit in range(block.bits)]
    for instance in block.instances:
        for _, net in instance.pins:
            rows[instance.bit].setdefault(net, set()).add(instance.slot)
    return rows


def track_report(block):
    """Each column edge as (x, left slot, right slot, nets), and the index of the worst."""
    counts = crossings(len(block.slots), bit_rows(block))
    names = ["-"] + [slot.name for slot in block.slots] + ["-"]
    edges = [slot.x for slot in block.slots] + [block.width]
    report = [(edges[edge], names[edge], names[edge + 1], count) for edge, count in enumerate(counts)]
    return report, worst(counts)


def track_text(block):
    edges, most = track_report(block)
    tracks = len(template.MET1_TRACKS)
    lines = [f"# {block.top} met1 tracks at each column edge, x from the row's left end; written by {TILER}",
             f"{'edge_um':<10}{'left':<10}{'right':<10}tracks"]
    lines += [f"{to_um(x):<10.3f}{left:<10}{right:<10}{count} of {tracks}" for x, left, right, count in edges]
    lines.append(f"{'worst':<10}{to_um(edges[most][0]):<20.3f}{edges[most][3]} of {tracks}")

    # cells whose own met1 closes tracks over them
    closed = [(slot, passing) for slot, passing in zip(block.slots, passing_over(block)) if slot.blocked]
    if closed:
        lines += ["", f"{'cell':<10}{'closed':<10}passing over"]
        lines += [f"{slot.name:<10}{len(slot.blocked):<10}{count} of {tracks - len(slot.blocked)}"
                  for slot, count in closed]
    return "\n".join(lines) + "\n"


def passing_over(block):
    """Nets that run over each slot without a pin there, in the row with the most."""
    counts = []
    for number in range(len(block.slots)):
        counts.append(max(sum(min(touched) < number < max(touched) and number not in touched
                              for touched in row.values()) for row in bit_rows(block)))
    return counts


# ------------------------------------------------------------------------------
# Verilog and placement
# ------------------------------------------------------------------------------

def verilog(block):
    bus = f"[{block.bits - 1}:0]"
    chained = CHAIN_INPUTS if any(net in CHAIN_INPUTS for i in block.instances for _, net in i.pins) else ()
    lines = [f"// {block.top}.v  written by {TILER}; do not edit",
             f"module {block.top} ({', '.join(block.inputs + chained + block.outputs)});"]
    lines += [f"  input  {bus} {net};" for net in block.inputs]
    lines += [f"  input  {net};" for net in chained]
    lines += [f"  output {bus} {net};" for net in block.outputs]
    lines += [f"  wire   {bus} {net};" for net in block.internal]
    lines.append("")
    for instance in block.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _tcl_list(values):
    return "{" + " ".join(f"{to_um(value):.3f}" for value in values) + "}"


def placement(block):
    """OpenROAD Tcl: die and core in um, tap columns from the core's left edge, and each instance's lower left
    corner in the die."""
    left = template.BLOCK_MARGIN_X
    core = (left, 0, left + block.width, block.height)
    taps = [slot for slot in block.slots if slot.tap]
    width = max(len(instance.name) for instance in block.instances)
    lines = [f"# {block.top} placement written by {TILER}; do not edit",
             f"set site        {template.SITE_NAME}",
             f"set rail_width  {to_um(template.RAIL_MET1_WIDTH):.3f}",
             f"set die_area    {_tcl_list((0, 0, core[2] + template.BLOCK_MARGIN_X, core[3]))}",
             f"set core_area   {_tcl_list(core)}",
             f"set tap_width   {to_um(taps[0].width):.3f}",
             f"set tap_columns {_tcl_list(slot.x for slot in taps)}",
             f"set left_pins   {{{' '.join(f'{net}[{bit}]' for net in block.inputs for bit in range(block.bits))}}}",
             f"set right_pins  {{{' '.join(f'{net}[{bit}]' for net in block.outputs for bit in range(block.bits))}}}",
             f"set bottom_pins {{{' '.join(sorted({net for i in block.instances for _, net in i.pins} & set(CHAIN_INPUTS)))}}}",
             "set placements {"]
    for instance in block.instances:
        x = check_site(instance.name, left + instance.x)
        lines.append(f"    {{{instance.name:<{width}} {to_um(x):7.3f} {to_um(instance.y):7.3f} "
                     f"{instance.orient}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=TILER)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--tap", default=template.TAP_CELL)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--placement", required=True)
    parser.add_argument("--tracks", required=True)
    args = parser.parse_args(argv)

    try:
        block = tile(args.bits, read_lef(args.lef), args.tap, top=args.top)
        texts = {args.verilog:   verilog(block),
                 args.placement: placement(block),
                 args.tracks:    track_text(block)}
    except TilingError as error:
        print(f"{TILER}: {error}", file=sys.stderr)
        return 1

    for path, text in texts.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    edges, most = track_report(block)
    x, _, _, count = edges[most]
    print(f"{block.top}: {block.bits} bits of {len(block.slots)} columns, {to_um(block.width)} um; "
          f"at most {count} of {len(template.MET1_TRACKS)} met1 tracks, at x = {to_um(x)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
