"""The xschem LVS netlist of each cell's schematic has exactly the registry's devices."""
import re
import shutil

import pytest

from ogris.cells import CELLS
from ogris.schematic import REPO, compare, netlist, parse_devices

WITH_DEVICES = sorted(n for n, c in CELLS.items() if c.devices)
assert WITH_DEVICES


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_netlist_matches_registry(name, tmp_path):
    cell = CELLS[name]
    path = netlist(cell, tmp_path)
    assert compare(cell, path) == []
    assert len(parse_devices(path.read_text())) == len(cell.devices)


def test_inv_x2_line(tmp_path):
    text = netlist(CELLS["ogris_cmos_inv_x2"], tmp_path).read_text()
    assert "MMN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1" in text


@pytest.mark.parametrize("w", ["1.485u", "1.475u"])
def test_altered_width_is_detected(tmp_path, w):
    """MN0's width one grid step (5 nm) off in the schematic (xschem writes the value as typed)
    is one difference."""
    cell = CELLS["ogris_cmos_inv_x2"]
    src = REPO / "cells" / cell.name / f"{cell.name}.sch"
    alt = tmp_path / f"{cell.name}.sch"
    text, n = re.subn(r"(name=MN0 l=\S+ )w=1\.48u", rf"\1w={w}", src.read_text())
    assert n == 1
    alt.write_text(text)
    shutil.copy(src.with_suffix(".sym"), tmp_path)
    diff = compare(cell, netlist(cell, tmp_path / "out", sch=alt))
    assert len(diff) == 1 and diff[0].startswith("MMN0")
