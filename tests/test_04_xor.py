"""XOR of Activ/GatPoly/Metal1 against kit cells: no OGRIS cell may equal a kit cell.

The limit: an XOR area of exactly 0 is a copy (flagged); the smallest difference, one shape
moved by one grid step (5 nm), is not."""
import re

import klayout.db as kdb
import pytest

from ogris import tech
from ogris.verify.xor import BOUNDARY, KIT_GDS, LAYERS, _read, closest, main, xor_against_kit

NAME = "ogris_cmos_inv_x1"


def _copy_inv(tmp_path, mirror=False, move=0, wider=0, layer="Metal1"):
    """The kit's sg13g2_inv_1, flattened into a tmp GDS as NAME, optionally mirrored, one shape of
    `layer` moved right by `move` nm, its boundary wider by |wider| nm (on the right if wider > 0,
    on the left if < 0)."""
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    cell = ly.create_cell(NAME)
    cell.copy_tree(src.cell("sg13g2_inv_1"))
    if wider:
        shapes = cell.shapes(ly.layer(*BOUNDARY))
        (b,) = list(shapes.each())
        box = b.bbox()
        d = round(abs(wider) / (ly.dbu * 1000))
        b.box = kdb.Box(box.left - d * (wider < 0), box.bottom, box.right + d * (wider > 0), box.top)
    if mirror:
        cell.transform(kdb.Trans(kdb.Trans.M90))
    if move:
        shape = next(iter(cell.shapes(ly.layer(*LAYERS[layer])).each()))
        shape.transform(kdb.Trans(round(move / (ly.dbu * 1000)), 0))
    path = tmp_path / f"{NAME}.gds"
    ly.write(str(path))
    return path


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("wider", [0, tech.SITE_W, -tech.SITE_W])
def test_copy_of_kit_cell_is_flagged(tmp_path, mirror, wider, capsys):
    """At the limit (XOR area 0): a copy, mirrored or not, in its own boundary or in one a site
    wider on either side (no kit cell has its width), is flagged."""
    path = _copy_inv(tmp_path, mirror=mirror, wider=wider)
    best = closest(xor_against_kit([path]))[NAME]
    assert best.equal and best.kit_cell == "sg13g2_inv_1" and best.total == 0
    assert main([str(path)]) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().out


@pytest.mark.parametrize("layer", list(LAYERS))
def test_moved_rectangle_is_not_flagged(tmp_path, layer, capsys):
    """Just past the limit, on each layer the XOR compares: one shape of that layer moved by one
    grid step (5 nm), the other layers equal, differs, and the XOR is on that layer alone."""
    path = _copy_inv(tmp_path, move=5, layer=layer)
    best = closest(xor_against_kit([path]))[NAME]
    assert best.kit_cell == "sg13g2_inv_1" and not best.equal
    assert best.areas[layer] > 0 and all(a == 0 for n, a in best.areas.items() if n != layer), best.areas
    assert main([str(path)]) == 0
    shown = re.search(r"\[(.*)\]", capsys.readouterr().out).group(1).split()
    assert [s for s in shown if not s.endswith("=0.0000")] == [f"{layer}={best.areas[layer]:.4f}"]


def test_ogris_cells_differ_from_kit(tmp_path):
    """Every OGRIS cell that has a layout, built from source, differs from every kit cell,
    whatever its width."""
    from ogris.cells import with_layout
    from ogris.layout import build_gds

    names = with_layout()
    assert names
    paths = [build_gds(name, tmp_path) for name in names]
    res = xor_against_kit(paths)
    kit = {k.name for k in _read(KIT_GDS)}
    assert kit
    for n in names:
        assert {r.kit_cell for r in res if r.cell == n} == kit, n
    best = closest(res)
    equal = [f"{r.cell}={r.kit_cell}" for r in best.values() if r.equal]
    assert not equal, f"cells equal to kit cells: {equal}"


def _no_cell(tmp_path):
    p = tmp_path / "no_cell.gds"
    kdb.Layout().write(str(p))
    return p


def test_xor_without_the_kit_layout_or_ours_fails(tmp_path, monkeypatch, capsys):
    """The kit's GDS missing, or one of our GDS files missing: exit 2 with one line naming the file
    (never "no kit cell to compare" and exit 0)."""
    from ogris.verify import xor
    ours = _copy_inv(tmp_path, move=5)
    assert main([str(ours)]) == 0
    capsys.readouterr()
    monkeypatch.setattr(xor, "KIT_GDS", tmp_path / "no_kit.gds")
    assert main([str(ours)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unreadable kit layout" in err[0] and "no_kit.gds" in err[0], err
    monkeypatch.undo()
    assert main([str(ours), str(tmp_path / "missing.gds")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unreadable layout" in err[0] and "missing.gds" in err[0], err


@pytest.mark.parametrize("which", ["kit", "ours"])
@pytest.mark.parametrize("garble", ["junk", "truncated", "no_cell"])
def test_xor_with_a_garbled_layout_fails(tmp_path, monkeypatch, capsys, which, garble):
    """The kit's GDS or ours not a GDS, cut in half, or holding no cell: exit 2 with one line naming
    the file, never a pass."""
    from ogris.verify import xor
    ours = _copy_inv(tmp_path, move=5)
    bad = tmp_path / "bad.gds"
    if garble == "no_cell":
        bad = _no_cell(tmp_path)
    else:
        data = ours.read_bytes()
        bad.write_bytes(b"not a GDS file" if garble == "junk" else data[:len(data) // 2])
    if which == "kit":
        monkeypatch.setattr(xor, "KIT_GDS", bad)
    assert main([str(ours) if which == "kit" else str(bad)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and bad.name in err[0], err
    assert ("kit layout" in err[0]) == (which == "kit"), err
