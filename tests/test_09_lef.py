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


@pytest.fixture
def drawn(tmp_path):
    """INV drawn afresh (no build) and its committed LEF copied beside it: (gds, lef)."""
    from ogris.layout import build_gds
    gds = build_gds(INV, tmp_path / "gds")
    lef_copy = tmp_path / f"{INV}.lef"
    shutil.copy(ROOT / "lib" / "lef" / f"{INV}.lef", lef_copy)
    assert lef.check(lef_copy, gds) == []
    return gds, lef_copy


def test_lef_check_without_its_lef_layout_or_rect_fails(drawn, tmp_path):
    """lef.check with the LEF or the GDS missing raises one line naming it; a PIN whose RECTs are
    removed is one problem naming the pin (never a pass)."""
    gds, good = drawn
    with pytest.raises(FileNotFoundError, match="missing.lef"):
        lef.check(tmp_path / "missing.lef", gds)
    with pytest.raises(FileNotFoundError, match="no layout .*missing.gds"):
        lef.check(good, tmp_path / "missing.gds")
    good.write_text(re.sub(r"(  PIN A\n.*?PORT\n).*?(    END\n)", r"\1\2", good.read_text(), flags=re.S))
    assert lef.check(good, gds) == [f"{INV}.lef: pin A has no RECT (every PIN needs its shape)"]


@pytest.mark.parametrize("garble, want", [
    (lambda t: "", ["layout pin A is not in the LEF", "layout pin VDD is not in the LEF",
                    "layout pin VSS is not in the LEF", "layout pin Y is not in the LEF"]),
    (lambda t: t[:t.index("  PIN Y")], ["layout pin VDD is not in the LEF", "layout pin VSS is not in the LEF",
                                         "layout pin Y is not in the LEF"]),
    (lambda t: re.sub(r"(PIN A.*?RECT \S+) \S+", r"\1 x", t, count=1, flags=re.S), ["pin A: unreadable line 'RECT "]),
    (lambda t: re.sub(r"(PIN A.*?RECT \S+ \S+ \S+) \S+", r"\1", t, count=1, flags=re.S), ["pin A: unreadable line 'RECT "]),
    (lambda t: re.sub(r"(PIN A.*?LAYER Metal1) ;", r"\1", t, count=1, flags=re.S), ["pin A: unreadable line 'LAYER Metal1' "]),
    (lambda t: re.sub(r"(PIN A.*?LAYER) Metal1 ;", r"\1 ;", t, count=1, flags=re.S), ["pin A: unreadable line 'LAYER ;' "]),
])
def test_a_garbled_lef_fails_the_pin_check(drawn, garble, want):
    """An empty LEF, one cut short before a PIN, a RECT with a value that is not a number or with
    three values, a LAYER line without its `;` or without its name: one problem per lost pin or
    unreadable line, naming it (never a pass; the RECTs under an unreadable LAYER line are not
    judged again)."""
    gds, good = drawn
    good.write_text(garble(good.read_text()))
    problems = lef.check(good, gds)
    assert len(problems) == len(want) and all(p.startswith(f"{INV}.lef: {w}") for p, w in zip(problems, want)), problems


def test_a_lef_without_its_committed_copy_or_layout_is_refused(drawn, tmp_path):
    """lef.stale: no committed folder, or the committed file removed: stale. lef.write from a missing
    GDS, or one without a pin's label: one line naming it, and nothing is written."""
    gds, _ = drawn
    fresh = lef.write([INV], lambda n: gds, tmp_path / "fresh")
    assert lef.stale(fresh, ROOT / "lib" / "lef") == []
    assert lef.stale(fresh, tmp_path / "no_such_folder") == ["ogris_site.lef", f"{INV}.lef"]
    committed = tmp_path / "committed"
    shutil.copytree(ROOT / "lib" / "lef", committed)
    (committed / f"{INV}.lef").unlink()
    assert lef.stale(fresh, committed) == [f"{INV}.lef"]
    with pytest.raises(FileNotFoundError, match="no layout .*missing.gds"):
        lef.write([INV], lambda n: tmp_path / "missing.gds", tmp_path / "out")
    import klayout.db as kdb
    from ogris import tech
    ly = kdb.Layout()
    ly.read(str(gds))
    for s in list(ly.top_cell().shapes(ly.layer(*tech.layer("Metal1.text"))).each()):
        if s.text.string == "A":
            s.delete()
    unlabelled = tmp_path / "unlabelled.gds"
    ly.write(str(unlabelled))
    with pytest.raises(RuntimeError, match=f"{INV}: pin A has no labelled pin shape in .*unlabelled.gds"):
        lef.write([INV], lambda n: unlabelled, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("garble", ["empty", "truncated", "junk_gds"])
def test_a_garbled_committed_lef_or_layout_is_refused(drawn, tmp_path, garble):
    """A committed LEF emptied or cut in half: stale; a GDS that is no GDS: lef.write raises one line
    naming it and writes nothing."""
    gds, _ = drawn
    if garble == "junk_gds":
        gds.write_bytes(b"not a GDS file")
        with pytest.raises(RuntimeError, match=f"unreadable layout .*{INV}.gds"):
            lef.write([INV], lambda n: gds, tmp_path / "out")
        assert not (tmp_path / "out").exists()
        return
    fresh = lef.write([INV], lambda n: gds, tmp_path / "fresh")
    committed = tmp_path / "committed"
    shutil.copytree(ROOT / "lib" / "lef", committed)
    p = committed / f"{INV}.lef"
    p.write_bytes(b"" if garble == "empty" else p.read_bytes()[:len(p.read_bytes()) // 2])
    assert lef.stale(fresh, committed) == [f"{INV}.lef"]
