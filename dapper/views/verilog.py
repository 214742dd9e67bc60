# ==============================================================================
# verilog.py  Verilog cell models with delays from Liberty
# ==============================================================================

import argparse
import sys
from pathlib import Path

from dapper import netlist
from dapper.views import liberty, logic

GENERATOR = "dapper.views.verilog"
SUPPLIES  = ("VPWR", "VGND", "VPB", "VNB")
SENSES    = {"positive_unate": "+", "negative_unate": "-"}


def _condition(when):
    if when == "1":
        return ""
    terms = [f"{pin[1:]} == 1'b0" if pin.startswith("!") else f"{pin} == 1'b1" for pin in when.split("&")]
    return f"if ({' && '.join(terms)}) "


def middle(table):
    """The entry at the centre of a timing table, the delay that a specify path takes."""
    return float(table[tuple(size // 2 for size in table.shape)])


def _port_list(signals):
    if not signals:
        return ["`ifdef USE_POWER_PINS", "    " + ",\n    ".join(SUPPLIES), "`endif"]
    return ["    " + ",\n    ".join(signals), "`ifdef USE_POWER_PINS", "    ," + ",\n    ".join(SUPPLIES), "`endif"]


def model(cell, arcs, source):
    signals = [p for p in cell.ports if p not in SUPPLIES]
    inputs = [p for p in signals if cell.directions[p] == "input"]
    outputs = [p for p in signals if cell.directions[p] == "output"]
    both = [p for p in signals if cell.directions[p] == "inout"]
    rule = "// " + "=" * 78
    lines = [rule, f"// {cell.name}.v  written by {GENERATOR} from {source}; do not edit", rule, "",
             "`timescale 1ns / 1ps", "`celldefine", f"module {cell.name} ("]
    lines += _port_list(signals) + [");"]
    lines += [f"    input  {pin};" for pin in inputs] + [f"    output {pin};" for pin in outputs]
    lines += [f"    inout  {pin};" for pin in both]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout  {pin};" for pin in SUPPLIES] + ["`endif", ""]
    if not outputs:
        return "\n".join(lines + ["endmodule", "`endcelldefine"]) + "\n"

    # function
    for pin in outputs:
        lines.append(f"    assign {pin} = {logic.Function(cell.functions[pin]).verilog()};")

    # path delays, the middle entry of each table
    lines += ["", "    specify"]
    for (pin, related, when), arc in sorted(arcs.items()):
        delays = []
        for kind in ("cell_rise", "cell_fall"):
            if kind not in arc.tables:
                raise ValueError(f"{cell.name}: the arc from {related} to {pin} when {when} has no {kind} table")
            delays.append(middle(arc.tables[kind]))
        if arc.sense not in SENSES:
            raise ValueError(f"{cell.name}: the arc from {related} to {pin} when {when} has timing_sense "
                             f"'{arc.sense}', not one of {', '.join(SENSES)}")
        lines.append(f"        {_condition(when)}({related} {SENSES[arc.sense]}=> {pin}) = "
                     f"({delays[0]:.4f}, {delays[1]:.4f});")
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            cell = netlist.load(f"cells/{name}.cdl", f"cells/{name}.toml", empty=True)
            if logic.outputs(cell):
                arcs, source = liberty.read_arcs(args.lib, name), Path(args.lib).name
            else:
                arcs, source = {}, f"{name}.cdl"
            Path(args.out).mkdir(parents=True, exist_ok=True)
            Path(args.out, f"{name}.v").write_text(model(cell, arcs, source))
    except (ValueError, netlist.InputError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
