# ==============================================================================
# conftest.py  Corners and edited records for the datasheet tests
# ==============================================================================

from pathlib import Path

import pytest

from dapper.datasheets.sources import RUNS
from dapper.simulation.ngspice import Corner

REPOSITORY = Path(__file__).resolve().parents[2]


@pytest.fixture
def corners():
    return [Corner("tt_025C_1v80", "tt", 1.8, 25.0, "lib/dapper_tt_025C_1v80.lib"),
            Corner("ss_100C_1v60", "ss", 1.6, 100.0, "lib/dapper_ss_100C_1v60.lib")]


@pytest.fixture
def edited_runs(tmp_path):
    """A copy of the committed records with one record's lines edited."""
    def make(record, edit):
        folder = tmp_path / "runs"
        folder.mkdir(exist_ok=True)
        for path in (REPOSITORY / RUNS).glob("*.txt"):
            (folder / path.name).write_text(path.read_text())
        path = folder / record
        path.write_text("\n".join(edit(line) for line in path.read_text().splitlines()) + "\n")
        return folder
    return make


@pytest.fixture
def set_energy():
    """An edit that gives the rows opening with prefix a new total and moves one part of it by as much, so that
    each row still sums."""
    def make(prefix, energy, total, part):
        def edit(line):
            if not line.startswith(prefix):
                return line
            words = line.split()
            shift = energy - float(words[total])
            words[total], words[part] = f"{energy:.3f}", f"{float(words[part]) + shift:.3f}"
            return " ".join(words)
        return edit
    return make
