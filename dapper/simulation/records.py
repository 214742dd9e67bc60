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
