# ==============================================================================
# records.py  Figures that runs print, and tables of runs
# ==============================================================================

import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def printed(path, names, prefix="", error=RecordError):
    """The named figures that a run printed as name = value, or prefix.name = value, the last of each.

    A caller passes its own error class, so that a missing figure fails in that caller's terms.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: file not found")
    wanted = {prefix + name: name for name in names}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                found[wanted[match.group(1)]] = float(match.group(2))
            except ValueError:
                raise error(f"{path}: cannot read '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{path}: no figure {prefix}{missing[0]}")
    return found


# ------------------------------------------------------------------------------
# Tables of runs
# ------------------------------------------------------------------------------

def table(title, generator, columns, rows):
    """A record's text: its title and generator, the header of columns, then one line a row."""
    return "\n".join([f"# {title}, written by {generator}", " ".join(columns)] + list(rows)) + "\n"


def read_rows(text, columns, error=RecordError):
    """The rows of a record with the given header, as dictionaries of strings."""
    rows, header = [], None
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if header is None:
            if tuple(words) != tuple(columns):
                raise error(f"unexpected header '{line.strip()}'")
            header = words
            continue
        if len(words) != len(header):
            raise error(f"cannot read row '{line.strip()}'")
        rows.append(dict(zip(header, words)))
    if header is None:
        raise error("the report has no header")
    return rows


def merged(path, title, generator, columns, rows, replaced, error=RecordError):
    """The record at path with the given rows after those of its own rows that replaced(row) passes over.

    The record keeps its first line; where there is no record yet, the rows start one.
    """
    path = Path(path)
    if not path.is_file():
        return table(title, generator, columns, rows)
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")][1:]
    kept = [line for row, line in zip(read_rows(text, columns, error), lines) if not replaced(row)]
    head = [line for line in text.splitlines() if line.startswith("#")][:1] or [f"# {title}, written by {generator}"]
    return "\n".join(head + [" ".join(columns)] + kept + list(rows)) + "\n"


def save(path, text):
    """Write a record, with its folder, and echo it."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(text, end="")
