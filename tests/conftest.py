import os
import shutil
from pathlib import Path

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def built_library():
    """Every cell rebuilt from source (netlist, layout, LVS) and the QA DRC run with the abutment array."""
    from ogris import cells
    from ogris.build import build
    lines = []
    ok, reports = build(cells.with_layout(), abutment=True, echo=lines.append)
    return ok, reports, lines


def pins(name):
    """The pin names of a registered cell in its declared order (the order LVS requires of the
    reference's `.subckt` line)."""
    from ogris import cells
    return [p for p, _ in cells.CELLS[name].pins]


def require(tool):
    """A tool the project requires: its path, or a failure that names it (never a skip)."""
    path = shutil.which(tool) or (tool if Path(tool).is_file() and os.access(tool, os.X_OK) else None)
    if path is None:
        pytest.fail(f"required tool '{tool}' is not installed (not on PATH)", pytrace=False)
    return path


def import_graph():
    """The import graph of the ogris package (modules(), edges(), cycles()): ogris.provenance, the
    same graph the cache keys follow."""
    from ogris import provenance
    return provenance
