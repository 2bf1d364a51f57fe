"""Hardened buffers and clock buffers (statement of work, Cells): two stages, the output stage hardened.

Planted fault: the inner node n1 cut between the stages in the layout (the Metal1 link of the ST
buffers, the Metal2 line of the NST-VB buffers) must fail LVS."""
import klayout.db as kdb
import pytest

from ogris import cells, tech
from ogris.build import gds_path, netlist_path
from ogris.layout import nstvb, row
from ogris.verify.lvs import run_lvs

from conftest import pins

BUFS = sorted(n for n, c in cells.CELLS.items() if c.generator in ("st_buf", "nstvb_buf"))


def test_registry():
    assert len(BUFS) == 16
    for n in BUFS:
        c = cells.CELLS[n]
        # the output pin is X, as on the CMOS buffers and the kit's sg13g2_buf_*
        assert c.logic == "X = A" and [p for p, _ in c.pins][:4] == ["A", "X", "VDD", "VSS"]
        assert c.has_vdd1 == (c.topology == "nstvb")
        assert {d.model for d in c.devices} == {cells.N, cells.P}
        # stage 2 is the family's inverter with its input renamed n1
        inv = cells.CELLS[f"ogris_{c.topology}_inv_x{c.drive}"]
        ren = lambda net: {"A": "n1", "Y": "X"}.get(net, net)
        core = [d for d in c.devices if d.name not in ("MN0", "MP0")]
        assert [(d.name, d.d, d.g, d.s, d.b, d.w, d.ng) for d in core] == \
            [(d.name, ren(d.d), ren(d.g), ren(d.s), d.b, d.w, d.ng) for d in inv.devices]
        s1 = {d.name: d for d in c.devices if d.name in ("MN0", "MP0")}
        assert (s1["MN0"].d, s1["MN0"].g, s1["MP0"].d, s1["MP0"].g) == ("n1", "A", "n1", "A")


def _cut_n1(name, tmp_path):
    """A copy of the cell's GDS without the shape that joins stage 1's output to stage 2's input."""
    cell = cells.CELLS[name]
    ly = kdb.Layout()
    ly.read(str(gds_path(name)))
    top = ly.top_cell()
    if cell.topology == "st":       # Metal1 on TRACK_LO, stage-1 drain to the ST input pad column
        shapes = top.shapes(ly.layer(*tech.layer("Metal1.drawing")))
        hits = [s for s in shapes.each() if s.bbox().center().y == row.TRACK_LO
                and s.bbox().height() == row.M1W and s.bbox().width() > row.M1W]
    else:                           # Metal2 at the ny bus level, right of the core: the n1 line
        shapes = top.shapes(ly.layer(*tech.layer("Metal2.drawing")))
        lines = [s for s in shapes.each() if s.bbox().center().y == nstvb.Y_NY and s.bbox().width() > 1000]
        hits = [max(lines, key=lambda s: s.bbox().right)]
    assert len(hits) == 1, f"{name}: {len(hits)} candidate n1 links"
    shapes.erase(hits[0])
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("name", ["ogris_st_buf_x1", "ogris_st_clkbuf_x8",
                                  "ogris_nstvb_buf_x1", "ogris_nstvb_clkbuf_x8"])
def test_cut_inner_node_fails_lvs(built_library, tmp_path, name):
    _, reports, _ = built_library
    assert dict((s, ok) for s, ok, _ in reports[name].steps)["lvs"], f"{name}: intact layout must match"
    bad = _cut_n1(name, tmp_path)
    res = run_lvs(bad, netlist_path(name), name, tmp_path / "lvs", pins(name))
    assert not res.match and res.problems
