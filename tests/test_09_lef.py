"""The committed LEF equals the LEF regenerated from the rebuilt layouts, every LEF pin lies on
its layout pin shape, and a pin moved off its shape is caught."""
import re
import shutil

import pytest

from ogris import cells
from ogris.build import ROOT, gds_path
from ogris.views import lef

INV = "ogris_cmos_inv_x2"


def test_committed_lef_is_regenerated(built_library, tmp_path):
    names = cells.with_layout()
    assert names
    fresh = lef.write(names, gds_path, tmp_path)
    assert sorted(p.name for p in fresh) == sorted([f"{n}.lef" for n in names] + ["ogris_site.lef"])
    assert lef.stale(fresh, ROOT / "lib" / "lef") == [], "lib/lef differs from the layouts: run `ogris lib`"
    for n in names:
        assert lef.check(tmp_path / f"{n}.lef", gds_path(n)) == [], n


def test_one_changed_character_is_stale(built_library, tmp_path):
    fresh = lef.write([INV], gds_path, tmp_path / "fresh")
    committed = tmp_path / "committed"
    shutil.copytree(ROOT / "lib" / "lef", committed)
    assert lef.stale(fresh, committed) == []
    p = committed / f"{INV}.lef"
    text = p.read_bytes()
    k = text.index(b"SIZE ") + len(b"SIZE ")
    p.write_bytes(text[:k] + bytes([text[k] ^ 1]) + text[k + 1:])     # one character of the SIZE
    assert lef.stale(fresh, committed) == [f"{INV}.lef"]
    p.unlink()
    assert lef.stale(fresh, committed) == [f"{INV}.lef"]


PINS = ("A", "Y", "VDD", "VSS")       # INV's pins, each with one RECT


def _pin_a(moved, pin="A"):
    """The committed LEF of INV with the first RECT of `pin` edited by moved(x1, y1, x2, y2)."""
    text = (ROOT / "lib" / "lef" / f"{INV}.lef").read_text()
    m = re.search(rf"PIN {pin}\n.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    rect = " ".join(f"{v:.3f}".rstrip("0").rstrip(".") for v in moved(*(float(g) for g in m.groups())))
    return text[:m.start(1)] + rect + text[m.end(4):]


@pytest.mark.parametrize("pin", PINS)
@pytest.mark.parametrize("edge", range(4))
def test_pin_edge_one_grid_step_out_is_caught(built_library, tmp_path, edge, pin):
    """The LEF rectangle on its pin shape (edges coinciding) passes; one edge of one pin 5 nm
    outward, the other pins untouched, fails naming that pin alone."""
    def out(*r):
        return [v + (0.005 if k == edge and k >= 2 else -0.005 if k == edge else 0) for k, v in enumerate(r)]
    same = tmp_path / "same.lef"
    same.write_text(_pin_a(lambda *r: r, pin))
    assert same.read_text() == (ROOT / "lib" / "lef" / f"{INV}.lef").read_text()
    assert lef.check(same, gds_path(INV)) == []
    bad = tmp_path / f"{INV}.lef"
    bad.write_text(_pin_a(out, pin))
    problems = lef.check(bad, gds_path(INV))
    assert len(problems) == 1 and f"pin {pin} " in problems[0], problems


def test_moved_pin_is_caught(built_library, tmp_path):
    bad = tmp_path / f"{INV}.lef"
    bad.write_text(_pin_a(lambda x1, y1, x2, y2: (x1 + 0.3, y1, x2, y2)))
    problems = lef.check(bad, gds_path(INV))
    assert len(problems) == 1 and "pin A" in problems[0]


def test_missing_pin_is_caught(built_library, tmp_path):
    text = (ROOT / "lib" / "lef" / f"{INV}.lef").read_text()
    bad = tmp_path / f"{INV}.lef"
    bad.write_text(re.sub(r"  PIN A\n.*?  END A\n", "", text, flags=re.S))
    assert lef.check(bad, gds_path(INV)) == [f"{INV}.lef: layout pin A is not in the LEF"]
