# ==============================================================================
# verilog.py  Verilog cell models with delays from Liberty
# ==============================================================================

import argparse
import sys
from pathlib import Path

from dapper import liberty, logic, netlist

GENERATOR = "dapper.verilog"
SUPPLIES  = ("VPWR", "VGND", "VPB", "VNB")


def _condition(when):
    if when == "1":
        return ""
    terms = [f"{pin[1:]} == 1'b0" if pin.startswith("!") else f"{pin} == 1'b1" for pin in when.split("&")]
    return f"if ({' && '.join(terms)}) "


def model(cell, arcs, source):
    signals = [p for p in cell.ports if p not in SUPPLIES]
    inputs = [p for p in signals if cell.directions[p] == "input"]
    outputs = [p for p in signals if cell.directions[p] == "output"]
    rule = "// " + "=" * 78
    lines = [rule, f"// {cell.name}.v  written by {GENERATOR} from {source}; do not edit", rule, "",
             "`timescale 1ns / 1ps", "`celldefine", f"module {cell.name} (",
             "    " + ",\n    ".join(signals), "`ifdef USE_POWER_PINS",
             "    ," + ",\n    ".join(SUPPLIES), "`endif", ");"]
    lines += [f"    input  {pin};" for pin in inputs] + [f"    output {pin};" for pin in outputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout  {pin};" for pin in SUPPLIES] + ["`endif", ""]

    # function
    for pin in outputs:
        lines.append(f"    assign {pin} = {logic.Function(cell.functions[pin]).verilog()};")

    # path delays, the middle entry of each table
    lines += ["", "    specify"]
    for (pin, related, when, kind), table in sorted(arcs.items()):
        if kind != "cell_rise":
            continue
        fall = arcs[(pin, related, when, "cell_fall")]
        middle = tuple(size // 2 for size in table.shape)
        sense = "+" if (pin, related, when) in _positive(cell, pin, related, when) else "-"
        lines.append(f"        {_condition(when)}({related} {sense}=> {pin}) = "
                     f"({table[middle]:.4f}, {fall[middle]:.4f});")
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def _positive(cell, pin, related, when):
    """The arc's key where the output follows the related input."""
    pins = logic.rails([p for p in cell.ports if cell.directions.get(p) == "input"])
    side = {}
    if when != "1":
        for term in when.split("&"):
            side[term.lstrip("!")] = 0 if term.startswith("!") else 1
    function = logic.Function(cell.functions[pin])
    low = function(logic.levels_of(pins, side | {related: 0}))
    high = function(logic.levels_of(pins, side | {related: 1}))
    return {(pin, related, when)} if high > low else set()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            cell = netlist.load(f"cells/{name}.cdl", f"cells/{name}.toml")
            arcs = liberty.read_arcs(args.lib, name)
            Path(args.out).mkdir(parents=True, exist_ok=True)
            Path(args.out, f"{name}.v").write_text(model(cell, arcs, Path(args.lib).name))
    except (ValueError, netlist.InputError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
