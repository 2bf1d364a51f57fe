"""XOR of Activ/GatPoly/Metal1 against kit cells: no OGRIS cell may equal a kit cell."""
import klayout.db as kdb
import pytest

from ogris.verify.xor import KIT_GDS, closest, main, xor_against_kit

NAME = "ogris_cmos_inv_x1"


def _copy_inv(tmp_path, mirror=False, move_m1=False):
    """The kit's sg13g2_inv_1, flattened into a tmp GDS as NAME, optionally mirrored / one Metal1 shape moved."""
    src = kdb.Layout()
    src.read(str(KIT_GDS))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    cell = ly.create_cell(NAME)
    cell.copy_tree(src.cell("sg13g2_inv_1"))
    if mirror:
        cell.transform(kdb.Trans(kdb.Trans.M90))
    if move_m1:
        shape = next(iter(cell.shapes(ly.layer(8, 0)).each()))
        shape.transform(kdb.Trans(10, 0))  # 10 nm
    path = tmp_path / f"{NAME}.gds"
    ly.write(str(path))
    return path


@pytest.mark.parametrize("mirror", [False, True])
def test_copy_of_kit_cell_is_flagged(tmp_path, mirror, capsys):
    path = _copy_inv(tmp_path, mirror=mirror)
    best = closest(xor_against_kit([path]))[NAME]
    assert best.equal and best.kit_cell == "sg13g2_inv_1"
    assert main([str(path)]) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().out


def test_moved_rectangle_is_not_flagged(tmp_path):
    path = _copy_inv(tmp_path, move_m1=True)
    best = closest(xor_against_kit([path]))[NAME]
    assert best.kit_cell == "sg13g2_inv_1" and not best.equal
    assert best.areas["Metal1"] > 0 and best.areas["Activ"] == 0 and best.areas["GatPoly"] == 0
    assert main([str(path)]) == 0


def test_ogris_cells_differ_from_kit(tmp_path):
    """Every OGRIS cell that has a layout, built from source, differs from every kit cell of its width."""
    from ogris.cells import with_layout
    from ogris.layout import build_gds

    names = with_layout()
    paths = [build_gds(name, tmp_path) for name in names]
    best = closest(xor_against_kit(paths))
    assert set(names) <= set(best)
    equal = [f"{r.cell}={r.kit_cell}" for r in best.values() if r.equal]
    assert not equal, f"cells equal to kit cells: {equal}"
