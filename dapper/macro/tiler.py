# ==============================================================================
# tiler.py  Bit rows placed as a fixed array
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from dapper.layout import template
from dapper.layout.template import to_um

TILER = "dapper.macro.tiler"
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


@dataclass(frozen=True)
class Edge:
    bit:   int
    x:     int
    left:  str
    right: str
    nets:  int


@dataclass
class Block:
    top:       str
    bits:      int
    rows:      list
    instances: list

    @property
    def width(self):
        return self.rows[0][-1].x + self.rows[0][-1].width

    @property
    def height(self):
        return self.bits * template.BIT_PITCH


# ------------------------------------------------------------------------------
# Bit rows
# ------------------------------------------------------------------------------

# Each bit takes its operands on single rails and converts them in the row. Bit 0 generates the first carry with
# the majority gate from the converted operands and carry input. Every later bit propagates it through a carry
# pass stage, and a carry buffer re-drives it after every SPACING stages. A carry node that a pass stage drives
# carries a keeper, either in the next bit's keeper column or in the buffer that reads it. The last node carries
# its own keeper and leaves through the output buffer.
SPACING       = 2
BIT_INPUTS    = ("a", "b")
CARRY_INPUTS  = ("ci",)
BLOCK_OUTPUTS = ("co",)
EMPTY         = "empty"


def buffered(bit, bits, spacing=SPACING):
    """True where bit's pass stage ends a segment of spacing stages and a later bit reads it."""
    return 0 < bit < bits - 1 and bit % spacing == 0


def carry_out(bit, bits, spacing=SPACING):
    """The pair that bit hands to the bit above: its buffer's output, or its carry node."""
    return (f"carry[{bit}]", f"carry_n[{bit}]") if buffered(bit, bits, spacing) else \
        (f"carry_node[{bit}]", f"carry_node_n[{bit}]")


def bit_columns(bit, bits, spacing=SPACING):
    """The columns of one bit row, left to right, in the order of the plan's bit row."""
    if spacing < 1:
        raise TilingError(f"a carry buffer needs at least one pass stage before it, not {spacing}")
    a, b = f"a[{bit}]", f"b[{bit}]"
    rails = {"a": (f"a_rail[{bit}]", f"a_rail_n[{bit}]"), "b": (f"b_rail[{bit}]", f"b_rail_n[{bit}]")}
    node = (f"carry_node[{bit}]", f"carry_node_n[{bit}]")
    columns = [Column("convert_a", "dapper_to_dual_1", (("A", a), ("X", rails["a"][0]), ("X_N", rails["a"][1]))),
               Column("convert_b", "dapper_to_dual_1", (("A", b), ("X", rails["b"][0]), ("X_N", rails["b"][1])))]
    operands = (("A", rails["a"][0]), ("A_N", rails["a"][1]), ("B", rails["b"][0]), ("B_N", rails["b"][1]))

    # bit 0: the carry input's converter, which the plan puts under bit 0, and the majority gate
    if bit == 0:
        columns += [Column("convert_ci", "dapper_to_dual_1", (("A", "ci"), ("X", "ci_rail"), ("X_N", "ci_rail_n"))),
                    Column("majority", "dapper_maj3_1", operands + (("C", "ci_rail"), ("C_N", "ci_rail_n"),
                                                                    ("X", node[0]), ("X_N", node[1])))]
        return tuple(columns)

    # later bits: P and its keeper, the pass stage, its buffer, the incoming carry's keeper
    incoming = carry_out(bit - 1, bits, spacing)
    p = (f"p[{bit}]", f"p_n[{bit}]")
    columns += [Column("xor", "dapper_xor2_1", operands + (("X", p[0]), ("X_N", p[1]))),
                Column("keep_p", "dapper_keeper_1", (("A", p[0]), ("A_N", p[1]))),
                Column("carry", "dapper_carry_pass_1", (("P", p[0]), ("P_N", p[1]), ("CI", incoming[0]),
                                                        ("CI_N", incoming[1]), ("G", rails["a"][0]),
                                                        ("G_N", rails["a"][1]), ("CO", node[0]), ("CO_N", node[1])))]
    if buffered(bit, bits, spacing):
        carry = carry_out(bit, bits, spacing)
        columns.append(Column("buffer", "dapper_carry_buf_1", (("CI", node[0]), ("CI_N", node[1]),
                                                                ("CO", carry[0]), ("CO_N", carry[1]))))
    if bit > 1 and not buffered(bit - 1, bits, spacing):
        columns.append(Column("keep_carry", "dapper_keeper_1", (("A", incoming[0]), ("A_N", incoming[1]))))

    # last bit: the last node's keeper, the carry out, and the spare restore cell on P
    if bit == bits - 1:
        columns += [Column("keep_last", "dapper_keeper_1", (("A", node[0]), ("A_N", node[1]))),
                    Column("carry_out", "dapper_to_single_1", (("A", node[0]), ("A_N", node[1]), ("X", "co"))),
                    Column("spare", "dapper_restore_1", (("A", p[0]), ("A_N", p[1]), ("X", "spare_x"),
                                                         ("X_N", "spare_x_n")))]
    return tuple(columns)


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


# A row shorter than the block ends in its own tap and leaves the rest empty. A tap beyond the gap would stand in
# an n-well of its own, since the kit's tap reach grows only through n-well, and the cells before the gap would
# have a tap on one side only.
def padded(rows):
    """The rows with an empty slot after each one shorter than the longest."""
    width = max(row[-1].x + row[-1].width for row in rows)
    return [row + [Slot(EMPTY, None, row[-1].x + row[-1].width, width - row[-1].x - row[-1].width, False)]
            if row[-1].x + row[-1].width < width else row for row in rows]


def strap_columns(block):
    """Tap columns that a supply strap may cover: where every row has a tap, and the block's right end, which
    holds the longest rows' end taps and nothing but empty space or a tap in the others."""
    tap_width = block.rows[0][0].width
    shared = set.intersection(*({slot.x for slot in row if slot.tap} for row in block.rows))
    return sorted(shared | {block.width - tap_width})


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def tile(bits, masters, tap, columns=bit_columns, top=TOP):
    """The block of the given bits, where columns(bit) gives each row's columns left to right."""
    if bits < 2:
        raise TilingError(f"a block needs at least two bits, one to generate the carry and one to pass it, not {bits}")
    rows = [columns(bit, bits) for bit in range(bits)]
    for column in dict.fromkeys(column for row in rows for column in row):
        missing = {pin for pin, _ in column.pins} - row_cell(masters, column.cell).pins
        if missing:
            raise TilingError(f"column {column.name}: {column.cell} has no pin {' '.join(sorted(missing))}")
    slots = padded([with_taps(row, masters, tap) for row in rows])
    pins = [{column.name: column.pins for column in row} for row in rows]

    instances = []
    for bit, row in enumerate(slots):
        orient = template.ODD_ROW_FLIP if bit % 2 else "R0"
        for number, slot in enumerate(row):
            if slot.cell is None:
                continue
            nets = pins[bit].get(slot.name, ())
            instances.append(Instance(f"bit{bit}_{slot.name}", slot.cell, bit, number, slot.x,
                                      bit * template.BIT_PITCH, orient, nets))

    block = Block(top, bits, slots, instances)
    check_tracks(block)
    return block


def check_site(name, x):
    if x % template.SITE_WIDTH:
        raise TilingError(f"instance {name} at x = {to_um(x)} um is off the "
                          f"{to_um(template.SITE_WIDTH)} um site")
    return x


# ------------------------------------------------------------------------------
# Nets and ports
# ------------------------------------------------------------------------------

_BUS_BIT = re.compile(r"^(\w+)\[(\d+)\]$")


def nets(block):
    """Each net name of the block's pins, as its bus name and the bits used, in order of first use."""
    found = {}
    for instance in block.instances:
        for _, net in instance.pins:
            bus = _BUS_BIT.match(net)
            name, bit = (bus[1], int(bus[2])) if bus else (net, None)
            found.setdefault(name, set())
            if bit is not None:
                found[name].add(bit)
    return found


def ports(block):
    """The block's left, bottom and right pins that some instance uses."""
    used = nets(block)
    left = [net for net in BIT_INPUTS if net in used]
    right = [net for net in BLOCK_OUTPUTS if net in used]
    return left, [net for net in CARRY_INPUTS if net in used], right


# ------------------------------------------------------------------------------
# Track report
# ------------------------------------------------------------------------------

def crossings(slots, row):
    """Nets over each of the slots + 1 column edges of one row, where the row maps each net to the slots it
    touches, -1 for a pin on the left side and slots for one on the right."""
    return [sum(min(touched) < edge <= max(touched) for touched in row.values()) for edge in range(slots + 1)]


def worst(counts):
    """The first edge with the most nets."""
    return max(range(len(counts)), key=lambda edge: (counts[edge], -edge))


def bit_rows(block):
    left, _, right = ports(block)
    last = block.bits - 1
    rows = [{f"{net}[{bit}]": {-1} for net in left} | {net: {len(slots)} for net in right if bit == last}
            for bit, slots in enumerate(block.rows)]
    for instance in block.instances:
        for _, net in instance.pins:
            rows[instance.bit].setdefault(net, set()).add(instance.slot)
    return rows


def track_report(block):
    """Every column edge of every row, bit 0 first and left to right, and the index of the worst."""
    edges = []
    for bit, (slots, row) in enumerate(zip(block.rows, bit_rows(block))):
        names = ["-"] + [slot.name for slot in slots] + ["-"]
        xs = [slot.x for slot in slots] + [block.width]
        edges += [Edge(bit, xs[edge], names[edge], names[edge + 1], count)
                  for edge, count in enumerate(crossings(len(slots), row))]
    return edges, worst([edge.nets for edge in edges])


def check_tracks(block):
    edges, most = track_report(block)
    tracks = len(template.MET1_TRACKS)
    over = sum(edge.nets > tracks for edge in edges)
    if over:
        edge = edges[most]
        more = f"; {over} edges are past it in all" if over > 1 else ""
        raise TilingError(f"bit {edge.bit} needs {edge.nets} met1 tracks at x = {to_um(edge.x)} um between "
                          f"{edge.left} and {edge.right}, past the {tracks} that the template gives{more}")


def passing_over(block):
    """Nets that run over each slot of each row without a pin there."""
    return [[sum(min(touched) < number < max(touched) and number not in touched for touched in row.values())
             for number in range(len(slots))]
            for slots, row in zip(block.rows, bit_rows(block))]


def track_text(block):
    edges, most = track_report(block)
    tracks = len(template.MET1_TRACKS)
    lines = [f"# {block.top} met1 tracks at each column edge, x from the row's left end; written by {TILER}",
             f"{'bit':<5}{'edge_um':<10}{'left':<12}{'right':<12}tracks"]
    lines += [f"{edge.bit:<5}{to_um(edge.x):<10.3f}{edge.left:<12}{edge.right:<12}{edge.nets} of {tracks}"
              for edge in edges]
    edge = edges[most]
    lines.append(f"worst: bit {edge.bit} at x = {to_um(edge.x):.3f} um, {edge.left} to {edge.right}, "
                 f"{edge.nets} of {tracks}")

    # cells whose own met1 closes tracks over them
    closed = [(bit, slot, passing) for bit, (slots, counts) in enumerate(zip(block.rows, passing_over(block)))
              for slot, passing in zip(slots, counts) if slot.blocked]
    if closed:
        lines += ["", f"{'bit':<5}{'cell':<12}{'closed':<10}passing over"]
        lines += [f"{bit:<5}{slot.name:<12}{len(slot.blocked):<10}{count} of {tracks - len(slot.blocked)}"
                  for bit, slot, count in closed]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Verilog and placement
# ------------------------------------------------------------------------------

def verilog(block):
    used = nets(block)
    left, bottom, right = ports(block)

    def declared(kind, name):
        bits = used[name]
        return f"  {kind:<6} {f'[{max(bits)}:{min(bits)}] ' if bits else ''}{name};"

    lines = [f"// {block.top}.v  written by {TILER}; do not edit",
             f"module {block.top} ({', '.join(left + bottom + right)});"]
    lines += [declared("input", name) for name in left + bottom]
    lines += [declared("output", name) for name in right]
    lines += [declared("wire", name) for name in used if name not in left + bottom + right]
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
    straps = strap_columns(block)
    west, south, east = ports(block)
    width = max(len(instance.name) for instance in block.instances)
    lines = [f"# {block.top} placement written by {TILER}; do not edit",
             f"set site        {template.SITE_NAME}",
             f"set rail_width  {to_um(template.RAIL_MET1_WIDTH):.3f}",
             f"set die_area    {_tcl_list((0, 0, core[2] + template.BLOCK_MARGIN_X, core[3]))}",
             f"set core_area   {_tcl_list(core)}",
             f"set tap_width   {to_um(block.rows[0][0].width):.3f}",
             f"set tap_columns {_tcl_list(straps)}",
             f"set left_pins   {{{' '.join(f'{net}[{bit}]' for net in west for bit in range(block.bits))}}}",
             f"set right_pins  {{{' '.join(east)}}}",
             f"set bottom_pins {{{' '.join(south)}}}",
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
    parser.add_argument("--spacing", type=int, default=SPACING)
    parser.add_argument("--tap", default=template.TAP_CELL)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--placement", required=True)
    parser.add_argument("--tracks", required=True)
    args = parser.parse_args(argv)

    try:
        block = tile(args.bits, read_lef(args.lef), args.tap, partial(bit_columns, spacing=args.spacing), args.top)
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
    edge = edges[most]
    print(f"{block.top}: {block.bits} bits, {to_um(block.width)} um by {to_um(block.height)} um; at most "
          f"{edge.nets} of {len(template.MET1_TRACKS)} met1 tracks, in bit {edge.bit} at x = {to_um(edge.x)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
