# ==============================================================================
# conftest.py  Fixtures shared by the test modules
# ==============================================================================

import os

import pytest


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Put a shell script named ngspice first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def write(body):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    return write
