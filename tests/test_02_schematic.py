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


def _reference(tmp_path, edit=lambda text: text):
    """The registry's LVS netlist of ogris_cmos_inv_x2 (as xschem writes its devices), edited by edit(text)."""
    from ogris.sim.spice import device_lines
    cell = CELLS["ogris_cmos_inv_x2"]
    text = "\n".join([f".subckt {cell.name} {' '.join(p for p, _ in cell.pins)}",
                      *(l + " m=1" for l in device_lines(cell, prefix="M")), ".ends"]) + "\n"
    out = tmp_path / f"{cell.name}.cdl"
    out.write_text(edit(text))
    return cell, out


def test_a_schematic_netlist_without_its_file_subckt_device_or_width_fails(tmp_path):
    """compare() on a netlist that is missing, has no .subckt line, lacks a device or a device's w=:
    a difference or one line naming the file (and the device), never an empty list."""
    cell, ok = _reference(tmp_path)
    assert compare(cell, ok) == []
    with pytest.raises(FileNotFoundError, match="missing.cdl"):
        compare(cell, tmp_path / "missing.cdl")
    _, p = _reference(tmp_path, lambda t: re.sub(r"^\.subckt.*\n", "", t, flags=re.M))
    with pytest.raises(RuntimeError, match=rf"{p}: no \.subckt"):
        compare(cell, p)
    _, p = _reference(tmp_path, lambda t: re.sub(r"^MMN0 .*\n", "", t, flags=re.M))
    diff = compare(cell, p)
    assert len(diff) == 1 and diff[0].startswith("MMN0: netlist None"), diff
    _, p = _reference(tmp_path, lambda t: re.sub(r"(^MMN0 .*) w=\S+", r"\1", t, flags=re.M))
    with pytest.raises(ValueError, match=rf"{p}: device MMN0 has no w= value"):
        compare(cell, p)


@pytest.mark.parametrize("garble, error", [
    (lambda t: "", r"no \.subckt"),
    (lambda t: t[:t.index("MMP0")], None),                            # truncated before the PMOS
    (lambda t: t.replace("w=", "w=x", 1), r"device MMN0: w= not a SPICE number"),
    (lambda t: re.sub(r"^(MMN0 \S+ \S+ \S+) \S+", r"\1", t, flags=re.M), "cannot read device line"),
])
def test_a_garbled_schematic_netlist_fails(tmp_path, garble, error):
    """An empty netlist, one cut short, a width that is not a number, a device line with three
    terminals: one line naming the file, or a difference (the lost device), never a pass."""
    cell, p = _reference(tmp_path, garble)
    if error is None:
        assert compare(cell, p) == [f"MMP0: netlist None registry {('sg13_lv_pmos', 'Y', 'A', 'VDD', 'VDD', 2240, 130, 2)}"]
    else:
        with pytest.raises((RuntimeError, ValueError), match=rf"{p}: .*{error}"):
            compare(cell, p)
