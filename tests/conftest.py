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


def hanging_tools(tmp_path, monkeypatch, *names, finish=()):
    """Tiny stand-ins for external tools, first on PATH: each of `names` hangs (sleeps a minute),
    each of `finish` exits 0 at once. Test scaffolding for the stops of external runs, not a tool."""
    d = tmp_path / "hanging_bin"
    d.mkdir(exist_ok=True)
    for n, body in [(n, "exec sleep 60") for n in names] + [(n, "exit 0") for n in finish]:
        (d / n).write_text(f"#!/bin/sh\n{body}\n")
        (d / n).chmod(0o755)
    monkeypatch.setenv("PATH", f"{d}{os.pathsep}{os.environ['PATH']}")
    return d


def fake_ngspice(folder, monkeypatch, results):
    """Put on PATH a deliberate test stand-in for batch ngspice: it simulates nothing and prints the
    result lines ``@@ <name> <value>`` of `results` ({name: value text}, or the raw text to print).
    The run folders (kept by ogris.sim.spice.run when a run fails) go to `folder` too."""
    from ogris.sim import spice
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(spice, "BUILD", folder / "sim")
    text = results if isinstance(results, str) else "".join(f"@@ {k} {v}\n" for k, v in results.items())
    (folder / "results.txt").write_text(text)
    exe = folder / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat {folder / 'results.txt'}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
