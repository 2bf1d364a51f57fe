import os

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
