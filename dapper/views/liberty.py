# ==============================================================================
# liberty.py  Liberty library writer and reader
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dapper.views import logic

GENERATOR = "dapper.views.characterise"


@dataclass
class Arc:
    pin:      str
    related:  str
    when:     str
    sense:    str
    tables:   dict = field(default_factory=dict)


@dataclass
class CellView:
    name:        str
    area:        float
    inputs:      dict
    outputs:     dict
    arcs:        list
    energies:    list
    leakages:    list
    slews:       list
    loads:       list
    directions:  dict = field(default_factory=dict)

    @staticmethod
    def build(job, results, leakages):
        cell, vdd = job.cell, job.corner.vdd
        area = abstract_area(cell)
        pins = logic.primaries(cell)

        # input capacitance, the largest charge over swing at the lightest point
        inputs = {}
        for pin in logic.driven(cell):
            values = [abs(r["charges"][pin]) / vdd for case, r in results.items()
                      if case.slew == 0 and case.load == 0 and pin in _moved(pins, case)]
            if not values:
                raise ValueError(f"{cell.name}: no run moves {pin}, so it has no capacitance")
            inputs[pin] = largest(values) * 1e12

        # arcs from the rails that drive each output, energy on the primary pin
        shape = (len(job.slews), len(job.loads))
        arcs, energies = {}, {}
        for case, result in results.items():
            share = result["energy"] / max(len(result["outputs"]), 1)
            side = dict(case.side)
            when = logic.condition(side)
            before = logic.levels_of(pins, side | {case.related: 1 - case.edge})
            after = logic.levels_of(pins, side | {case.related: case.edge})
            for pin, found in result["outputs"].items():
                edge = "rise" if found["rising"] else "fall"
                rails = logic.driving_rails(cell, _moved(pins, case), before, after, pin)
                if not rails:
                    raise ValueError(f"{cell.name}: no input rail drives {pin} from {case.related} when {when}")
                for rail in sorted(rails):
                    key = (pin, rail, when)
                    sense = "positive_unate" if found["rising"] == (after[rail] > before[rail]) else "negative_unate"
                    arc = arcs.setdefault(key, Arc(pin, rail, when, sense))
                    if arc.sense != sense:
                        raise ValueError(f"{cell.name}: {pin} from {rail} when {when} is not unate")
                    for kind, value in ((f"cell_{edge}", found["delay"]), (f"{edge}_transition", found["slew"])):
                        arc.tables.setdefault(kind, np.full(shape, np.nan))[case.slew, case.load] = value * 1e9
                power = energies.setdefault((pin, case.related, when), {})
                power.setdefault(f"{edge}_power", np.full(shape, np.nan))[case.slew, case.load] = share * 1e12
        for arc in arcs.values():
            for kind in ("cell_rise", "cell_fall"):
                if kind not in arc.tables:
                    raise ValueError(f"{cell.name}: {arc.pin} from {arc.related} when {arc.when} has no {kind}")
            for kind, table in arc.tables.items():
                if np.isnan(table).any():
                    raise ValueError(f"{cell.name}: {kind} of {arc.pin} from {arc.related} has gaps")
                if kind.startswith("cell_"):
                    check_rising(table, f"{cell.name} {kind} of {arc.pin} from {arc.related} when {arc.when}")

        states = [(logic.condition(state), power * 1e9) for state, power in leakages]
        return CellView(cell.name, area, inputs, {p: cell.functions[p] for p in logic.outputs(cell)},
                        list(arcs.values()), [(key, tables) for key, tables in energies.items()],
                        states, job.slews, job.loads, {pin: cell.directions[pin] for pin in inputs})


    @staticmethod
    def supplies_only(cell):
        """A cell with no signal pin, such as the tap: its area and supply pins, and nothing to simulate."""
        if logic.driven(cell) or logic.outputs(cell):
            raise ValueError(f"{cell.name} has signal pins, so it needs a characterised view")
        return CellView(cell.name, abstract_area(cell), {}, {}, [], [], [], [], [])


def abstract_area(cell):
    """Width times height of the cell's committed LEF."""
    abstract = Path(cell.path).resolve().parents[1] / "lef" / f"{cell.name}.lef"
    if not abstract.is_file():
        raise ValueError(f"{abstract}: file not found")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", abstract.read_text())
    if not size:
        raise ValueError(f"{abstract}: no SIZE")
    return float(size.group(1)) * float(size.group(2))


def largest(values):
    if not values:
        raise ValueError("no value to choose from")
    return max(values)


def check_rising(table, name):
    """A delay never falls as the load grows.

    A transition may: with a slow input ramp, a pass output's edge follows the ramp through a
    light load and is sharpened by the restorer's feedback.
    """
    steps = np.diff(np.asarray(table), axis=1)
    if (steps < 0).any():
        row, column = np.argwhere(steps < 0)[0]
        raise ValueError(f"{name} falls with load at slew index {row}, load index {column + 1}")


def lookup(table, slews, loads, slew, load):
    """Bilinear value inside the grid; a point outside it is refused."""
    slews, loads, table = np.asarray(slews, float), np.asarray(loads, float), np.asarray(table, float)
    if not (slews[0] <= slew <= slews[-1]) or not (loads[0] <= load <= loads[-1]):
        raise ValueError(f"slew {slew} or load {load} lies outside the table's grid")
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def _moved(pins, case):
    pair = pins[case.related]
    return {case.related} | ({pair} if pair else set())


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def _values(table):
    rows = ", \\\n".join('"' + ", ".join(f"{v:.5g}" for v in row) + '"' for row in table)
    return f"values ( \\\n{rows} );"


def _index(values):
    return '"' + ", ".join(f"{v:g}" for v in values) + '"'


def write(corner, views):
    lines = [
        f"/* dapper_{corner.name}.lib  written by {GENERATOR}; do not edit */",
        f"library (dapper_{corner.name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1.0;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1.0;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        "  default_max_transition : 1.5;",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1.0;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VPWR, {corner.vdd:g});",
        f"  voltage_map (VPB, {corner.vdd:g});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
    ]
    templates = {}
    for view in views:
        key = (tuple(view.slews), tuple(view.loads))
        if view.slews and key not in templates:
            templates[key] = f"table_{len(templates) + 1}"
            name = templates[key]
            lines += [f"  lu_table_template (delay_{name}) {{",
                      "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({_index(view.slews)});",
                      f"    index_2 ({_index(view.loads)});",
                      "  }",
                      f"  power_lut_template (energy_{name}) {{",
                      "    variable_1 : input_transition_time;",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({_index(view.slews)});",
                      f"    index_2 ({_index(view.loads)});",
                      "  }"]
    for view in views:
        lines += _cell(view, templates.get((tuple(view.slews), tuple(view.loads))))
    lines.append("}")
    return "\n".join(lines) + "\n"


def _cell(view, template):
    lines = [f"  cell ({view.name}) {{", f"    area : {view.area:.4f};"]

    # A cell without devices leaks nothing, which the library's default_cell_leakage_power of 0 states.
    if view.leakages:
        mean = float(np.mean([value for _, value in view.leakages]))
        lines.append(f"    cell_leakage_power : {mean:.5g};")
    for when, value in view.leakages:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {value:.5g};",
                  '      related_pg_pin : "VPWR";', "    }"]
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground")):
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};", "    }"]
    for name, kind in (("VPB", "nwell"), ("VNB", "pwell")):
        lines += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};", f"      pg_type : {kind};",
                  '      physical_connection : "device_layer";', "    }"]
    for pin, cap in view.inputs.items():
        direction = view.directions.get(pin, "input")
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};", f"      capacitance : {cap:.5g};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]
    for pin, function in view.outputs.items():
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {view.loads[-1]:g};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        for (out, related, when), tables in view.energies:
            if out != pin:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{related}";', f'        when : "{when}";',
                      '        related_pg_pin : "VPWR";']
            for kind in ("rise_power", "fall_power"):
                if kind in tables:
                    lines += [f"        {kind} (energy_{template}) {{", "          " + _values(tables[kind]), "        }"]
            lines.append("      }")
        for arc in (a for a in view.arcs if a.pin == pin):
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f'        when : "{arc.when}";',
                      f'        sdf_cond : "{arc.when}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in arc.tables:
                    lines += [f"        {kind} (delay_{template}) {{", "          " + _values(arc.tables[kind]),
                              "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


# ------------------------------------------------------------------------------
# Timing tables of one cell
# ------------------------------------------------------------------------------

def read_arcs(path, cell):
    """{(pin, related, when): Arc} of one cell's timing, each with its 2-D tables."""
    library = read_cell(path, cell)
    found = {}
    for pin in library.group.each("pin"):
        for timing in pin.each("timing"):
            related = timing.attributes.get("related_pin", "")
            when = timing.attributes.get("when", "1")
            arc = Arc(pin.name, related, when, timing.attributes.get("timing_sense", ""))
            for table in timing.groups:
                if table.kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    arc.tables[table.kind] = library.table(table).values
            found[(pin.name, related, when)] = arc
    if not found:
        raise ValueError(f"{path}: cell {cell} has no timing table")
    return found


# ------------------------------------------------------------------------------
# Reader for any library, the kit's included
# ------------------------------------------------------------------------------

_TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([^\s(){}:;,"]+)|([(){}:;,])')


@dataclass
class Group:
    kind:       str
    args:       list
    attributes: dict
    groups:     list

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def number(self, key):
        if key not in self.attributes:
            raise ValueError(f"{self.kind} {self.name} has no {key}")
        return float(self.attributes[key])


@dataclass
class Table:
    index_1: list
    index_2: list
    values:  np.ndarray

    def at(self, slew, load):
        return lookup(self.values, self.index_1, self.index_2, slew, load)


@dataclass
class LibraryCell:
    path:      str
    group:     Group
    templates: dict
    library:   dict

    def pin(self, name):
        for pin in self.group.each("pin"):
            if pin.name == name:
                return pin
        raise ValueError(f"{self.path}: cell {self.group.name} has no pin {name}")

    def table(self, group):
        """A table group's values with its own indices, or its template's where it has none."""
        template = self.templates.get(group.name, {})
        indices = [group.attributes.get(key, template.get(key)) for key in ("index_1", "index_2")]
        if any(index is None for index in indices) or "values" not in group.attributes:
            raise ValueError(f"{self.path}: table {group.kind} ({group.name}) lacks its indices or values")
        rows = [_numbers(row) for row in group.attributes["values"]]
        index_1, index_2 = (_numbers(",".join(index)) for index in indices)
        if [len(row) for row in rows] != [len(index_2)] * len(index_1):
            raise ValueError(f"{self.path}: table {group.kind} has rows of {[len(row) for row in rows]} values "
                             f"for a {len(index_1)} by {len(index_2)} grid")
        return Table(index_1, index_2, np.array(rows, float))


def _numbers(text):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise ValueError(f"cannot read numbers in '{text[:40]}'") from None


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    found = []
    for match in _TOKEN.finditer(text):
        quoted, word, mark = match.groups()
        found.append(("text", quoted) if quoted is not None else ("word", word) if word else ("mark", mark))
    return found


def _group(tokens, position, kind, args):
    """One group's body from the token after its opening brace; the position after its closing brace."""
    attributes, groups = {}, []
    while position < len(tokens):
        sort, key = tokens[position]
        if (sort, key) == ("mark", "}"):
            return Group(kind, args, attributes, groups), position + 1
        if sort == "mark":
            raise ValueError(f"unexpected '{key}' in {kind}")
        following = tokens[position + 1][1] if position + 1 < len(tokens) else ""
        if following == ":":
            attributes[key] = tokens[position + 2][1]
            position += 3
            if position < len(tokens) and tokens[position] == ("mark", ";"):
                position += 1
        elif following == "(":
            position += 2
            inner = []
            while position < len(tokens) and tokens[position] != ("mark", ")"):
                if tokens[position] != ("mark", ","):
                    inner.append(tokens[position][1])
                position += 1
            position += 1
            if position < len(tokens) and tokens[position] == ("mark", "{"):
                group, position = _group(tokens, position + 1, key, inner)
                groups.append(group)
            else:
                attributes[key] = inner
                if position < len(tokens) and tokens[position] == ("mark", ";"):
                    position += 1
        else:
            raise ValueError(f"cannot read '{key}' in {kind}")
    raise ValueError(f"{kind} is not closed")


def _closing(text, opening):
    depth = 0
    for match in re.finditer(r"[{}]", text[opening:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return opening + match.end()
    raise ValueError("unbalanced braces")


def read_cell(path, name):
    """One cell of any Liberty library, with the library's table templates."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    text = path.read_text()
    match = re.search(rf'\n\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise ValueError(f"{path}: no cell {name}")
    try:
        end = _closing(text, match.end() - 1)
        cell, _ = _group(_tokens(text[match.end():end]), 0, "cell", [name])
        first = re.search(r"\n\s*cell\s*\(", text).start()
        header, _ = _group(_tokens(text[text.index("{") + 1:first] + "}"), 0, "library", [])
    except (ValueError, IndexError) as error:
        raise ValueError(f"{path}: cell {name}: {error}") from None
    templates = {group.name: group.attributes for group in header.groups
                 if group.kind in ("lu_table_template", "power_lut_template")}
    return LibraryCell(str(path), cell, templates, header.attributes)
