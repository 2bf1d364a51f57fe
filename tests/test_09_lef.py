"""The committed LEF equals the LEF regenerated from the rebuilt layouts, every LEF pin lies on
its layout pin shape, and a pin moved off its shape is caught."""
import re

from ogris import cells
from ogris.build import ROOT, gds_path
from ogris.views import lef


def test_committed_lef_is_regenerated(built_library, tmp_path):
    names = cells.with_layout()
    fresh = lef.write(names, gds_path, tmp_path)
    assert len(fresh) >= len(names), fresh
    for p in fresh:
        committed = ROOT / "lib" / "lef" / p.name
        assert committed.exists(), f"{p.name} is not committed: run `ogris lib`"
        assert committed.read_text() == p.read_text(), f"lib/lef/{p.name} differs from the layout: run `ogris lib`"
    for n in names:
        assert lef.check(tmp_path / f"{n}.lef", gds_path(n)) == [], n


def test_moved_pin_is_caught(built_library, tmp_path):
    src = ROOT / "lib" / "lef" / "ogris_cmos_inv_x2.lef"
    text = src.read_text()
    pin = re.search(r"PIN A.*?RECT ([-\d.]+) ", text, re.S)
    x = float(pin.group(1))
    moved = text[:pin.start(1)] + f"{x + 0.3:g}" + text[pin.end(1):]
    bad = tmp_path / "ogris_cmos_inv_x2.lef"
    bad.write_text(moved)
    problems = lef.check(bad, gds_path("ogris_cmos_inv_x2"))
    assert len(problems) == 1 and "pin A" in problems[0]
