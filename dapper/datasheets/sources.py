# ==============================================================================
# sources.py  Records, schematics, layouts and limits that pages read
# ==============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from dapper.datasheets import DatasheetError
from dapper.simulation import records
from dapper.studies import sizing, windows
from dapper.studies.sizing import SizingError

RUNS = "doc/datasheets/runs"


@dataclass(frozen=True)
class Sources:
    corners:       list
    kit_libraries: list
    limits:        Path
    runs:          Path


named = partial(records.printed, error=DatasheetError)


# ------------------------------------------------------------------------------
# Records of the sizing benches
# ------------------------------------------------------------------------------

def recorded(path, corners, bench):
    """A bench's record as its own results, each row's settling judged by the window of its corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    by_corner = {corner.name: windows.addition_window_ns(corner.process, corner.vdd, corner.temp)
                 for corner in corners}
    found = []
    try:
        for row in bench.read_rows(path.read_text()):
            if by_corner.get(row["corner"]) is None:
                raise DatasheetError(f"{path}: a row at {row['corner']}, which is no sign-off corner with a window")
            found.append(bench.from_row(row, by_corner[row["corner"]]))
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def runs_at(results, run, corner, path):
    found = [result for result in results if (result.run, result.corner) == (run, corner)]
    if not found:
        raise DatasheetError(f"{path}: no {run} rows at {corner}")
    return found


def sizing_choice(path, corners, rule, drawn):
    """The converter and keeper bench's choice from its record by one of its rules, given the drawn other part."""
    results = recorded(path, corners, sizing)
    first, second = corners[0].name, corners[1].name
    runs = [runs_at(results, "grid", first, path), runs_at(results, "grid", second, path),
            runs_at(results, "confirm", first, path)]
    try:
        return rule(*runs, drawn)
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None


def keyed_rows(path, read_rows, key):
    """The rows of a bench's report as written, each under key(row)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        found = {key(row): row for row in read_rows(path.read_text())}
    except (SizingError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path}: no rows")
    return found


def sizing_key(row):
    variant = sizing.Variant(*(float(row[key]) for key in ("xp1", "xn1", "xp2", "xn2", "keeper_w", "keeper_l")),
                             ratio=int(row["ratio"]))
    return row["run"], row["corner"], variant


def sizing_rows(path):
    """The rows of a sizing report as written, keyed by run, corner and variant."""
    return keyed_rows(path, sizing.read_rows, sizing_key)


def pick(rows, corner, variant, path, run="grid"):
    if (run, corner, variant) not in rows:
        raise DatasheetError(f"{path}: no {run} row for {variant.label()} at {corner}")
    return rows[(run, corner, variant)]


def settled(row):
    return row["settled"] == "yes"


def ladder_margin(rows, corner, converter, keeper, path):
    """First failing ladder ratio of one keeper, None when the ladder holds throughout."""
    results = []
    for ratio in sizing.LADDER:
        row = pick(rows, corner, sizing.Variant(*converter, *keeper, ratio=ratio), path)
        found = sizing.Result(sizing.Variant(*converter, *keeper, ratio=ratio), corner, 0.0)
        found.fall = {"worst": float(row["p_low_v"])}
        results.append(found)
    try:
        return sizing.margin(results)
    except SizingError as error:
        raise DatasheetError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Schematics, layouts and limits
# ------------------------------------------------------------------------------

def drawn_sizes(cell):
    """{device: (w, l)} in microns from a cell's schematic."""
    path = Path("cells", f"{cell}.cdl")
    found = {}
    pattern = re.compile(r"^(X\w+)\s.*\sw=([0-9.]+)\s+l=([0-9.]+)\s*$", re.I)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not found:
        raise DatasheetError(f"{path}: no sized device")
    return found


def lef_size(path, macro):
    """Width and height of one macro of a LEF file, in microns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    body = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", path.read_text(),
                     flags=re.M | re.S)
    if not body:
        raise DatasheetError(f"{path}: no macro {macro}")
    size = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1), flags=re.M)
    if len(size) != 1:
        raise DatasheetError(f"{path}: {macro} has {len(size)} SIZE lines, not one")
    return float(size[0][0]), float(size[0][1])


def kit_path(relative):
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's files cannot be found")
    path = Path(os.environ["PDK_ROOT"], relative)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    return path


def limit(limits, name, key):
    """A bound of one spec row of the limits file."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or key not in rows[0]:
        raise DatasheetError(f"{limits}: no single spec row {name} with {key}")
    return rows[0][key]
