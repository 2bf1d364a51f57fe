"""Every cell rebuilt from source is DRC-clean (alone and in the QA rows: abutment array, fill
sandwiches, seeded random rows, directed rows) and
matches LVS; planted faults on copies are caught by the same checkers."""
import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from ogris import cells, tech
from ogris.build import BUILD, drc_steps, gds_path, netlist_path
from ogris.layout import row
from ogris.verify.drc import check_many, qa_layout
from ogris.verify.lvs import run_lvs

from conftest import pins

ALL = cells.with_layout()
assert ALL


def test_library_builds_clean(built_library):
    ok, reports, lines = built_library
    print("\n".join(lines))
    assert ok, "\n".join(lines)


@pytest.mark.parametrize("name", ALL)
def test_cell_drc_and_lvs(built_library, name):
    _, reports, _ = built_library
    steps = {s: (okk, fig) for s, okk, fig in reports[name].steps}
    assert steps["lvs"][0], steps["lvs"][1]
    assert steps["drc"] == (True, "0 errors")
    assert steps["rings"][0] and steps["rings"][1].startswith("0 open, 0 uncontacted, 0 out of reach"), steps["rings"]


def test_abutment_array_clean(built_library):
    ok, _, lines = built_library
    for stage in ("drc", "rings"):
        assert any(re.match(rf"abutment\s+{stage}\s+ok ", l) for l in lines), lines


def _boundary(gds):
    from ogris.layout import boundary, read_gds
    return boundary(*read_gds(gds))


def test_cell_widths_are_whole_sites(built_library):
    for name in ALL:
        assert row.boundary_problems(_boundary(gds_path(name))) == [], name


def test_boundary_one_grid_step_off_the_sites_is_caught(built_library, tmp_path):
    """Whole sites and one row, as literal nm: 1440 x 5040 (3 sites of 480 nm, the 5040 nm row)
    passes; 5 nm wider or narrower, 5 nm higher or lower, each fails."""
    W, H = 1440, 5040
    assert row.boundary_problems(kdb.Box(0, 0, W, H)) == []
    for w, h in ((W + 5, H), (W - 5, H), (W, H + 5), (W, H - 5)):
        assert len(row.boundary_problems(kdb.Box(0, 0, w, h))) == 1, (w, h)

    def widen(ly, top):
        s = next(top.shapes(ly.layer(*tech.layer("prBoundary.boundary"))).each())
        b = s.bbox()
        s.box = kdb.Box(b.left, b.bottom, b.right + 5, b.top)
    bad = _faulty_copy("ogris_cmos_inv_x2", "ogris_cmos_inv_x2", widen, tmp_path)
    assert len(row.boundary_problems(_boundary(bad))) == 1


def _faulty_copy(src_name, new_name, edit, tmp_path):
    ly = kdb.Layout()
    ly.read(str(gds_path(src_name)))
    top = ly.top_cell()
    top.name = new_name
    edit(ly, top)
    out = tmp_path / f"{new_name}.gds"
    ly.write(str(out))
    return out


def _gen_cells():
    from ogris.layout import gen
    return [n for n in ALL if cells.CELLS[n].generator in gen.GENERATORS]


@pytest.fixture(scope="module")
def drawn_gds(tmp_path_factory):
    """{cell: GDS} of every cell of ogris/layout/gen.py, drawn into a private folder."""
    from ogris.layout import build_gds
    out = tmp_path_factory.mktemp("drawn_gds")
    return {n: build_gds(n, out) for n in _gen_cells()}


def _copy(drawn_gds, src, new_name, edit, tmp_path):
    """A copy of a drawn cell, renamed and edited (edit(ly, top))."""
    ly = kdb.Layout()
    ly.read(str(drawn_gds[src]))
    top = ly.top_cell()
    top.name = new_name
    edit(ly, top)
    out = tmp_path / f"{new_name}.gds"
    ly.write(str(out))
    return out


def _shapes(ly, top, layer):
    return list(top.shapes(ly.layer(*tech.layer(layer))).each())


def _m1_column(ly, top):
    """The rightmost Metal1 column from the VSS rail of ogris_cmos_inv_x4 (a source column and its
    ring line): between it and the cell edge there is nothing but room for one Metal1 line."""
    return max((b for b in (s.bbox() for s in _shapes(ly, top, "Metal1.drawing")) if b.bottom == 0),
               key=lambda b: b.right)


def _m1_space(gap):
    def edit(ly, top):
        """Deliberate test fault: a Metal1 stub (M1.a wide, 600 nm tall) `gap` right of the column."""
        col = _m1_column(ly, top)
        x, y = col.right + gap, row.NY0
        top.shapes(ly.layer(*tech.layer("Metal1.drawing"))).insert(kdb.Box(x, y, x + tech.RULES["M1_a"], y + 600))
    return edit


def _m1_width(w):
    def edit(ly, top):
        """Deliberate test fault: a free Metal1 line `w` wide, 800 nm tall, M1.b right of the column."""
        col = _m1_column(ly, top)
        x, y = col.right + tech.RULES["M1_b"], row.NY0
        top.shapes(ly.layer(*tech.layer("Metal1.drawing"))).insert(kdb.Box(x, y, x + w, y + 800))
    return edit


def _gat_space(gap):
    def edit(ly, top):
        """Deliberate test fault: a GatPoly stub `gap` right of the rightmost NMOS gate: an arm from
        Gat.d above the NMOS Activ to Gat.d below the gate-pad bar (so that it faces the gate alone)
        and, for Gat.e's area, a leg down beside the Activ (Gat.d from it and from the rail strip)."""
        R = tech.RULES
        nmos = next(b for b in (s.bbox() for s in _shapes(ly, top, "Activ.drawing")) if b.bottom == row.NY0)
        gate = max((b for b in (s.bbox() for s in _shapes(ly, top, "GatPoly.drawing")) if b.bottom < row.NY0),
                   key=lambda b: b.right)
        leg = nmos.right + R["Gat_d"], nmos.right + R["Gat_d"] + 160
        y0, y1 = nmos.top + R["Gat_d"], row.NPAD - R["Gat_d"]
        gp = top.shapes(ly.layer(*tech.layer("GatPoly.drawing")))
        gp.insert(kdb.Box(gate.right + gap, y0, leg[1], y1))
        gp.insert(kdb.Box(leg[0], row.STRIP // 2 + R["Gat_d"], leg[1], y1))
    return edit


def test_planted_spacing_faults_fail_drc(drawn_gds, tmp_path):
    """Copies of ogris_cmos_inv_x4 with a Metal1 stub (M1.b), a GatPoly stub (Gat.b) and a Metal1
    line (M1.a) at exactly the rule value are clean; one grid step (5 nm) under it, each gives
    exactly one marker of that rule (one DRC run for all six, each copy between two end caps)."""
    R = tech.RULES
    planted = {"m1b_at": (_m1_space(R["M1_b"]), {}), "m1b_past": (_m1_space(R["M1_b"] - 5), {"M1.b": 1}),
               "gatb_at": (_gat_space(R["Gat_b"]), {}), "gatb_past": (_gat_space(R["Gat_b"] - 5), {"Gat.b": 1}),
               "m1a_at": (_m1_width(R["M1_a"]), {}), "m1a_past": (_m1_width(R["M1_a"] - 5), {"M1.a": 1})}
    paths = [_copy(drawn_gds, "ogris_cmos_inv_x4", n, edit, tmp_path) for n, (edit, _) in planted.items()]
    ly, top, pl = qa_layout(paths + [drawn_gds["ogris_tap"]], abutment=False)
    res = check_many(ly, top, pl, tmp_path / "drc")
    assert {n: res.by_cell[n] for n in planted} == {n: want for n, (_, want) in planted.items()}, res.by_cell
    assert res.by_cell["(elsewhere)"] == {} and res.by_cell["ogris_tap"] == {}


def test_a_built_cell_missing_from_the_drc_run_fails():
    """build.drc_steps: 0 markers pass, one marker fails, and a built cell with no placement in
    the DRC run fails (it was never checked)."""
    steps = drc_steps(["a", "b", "c"], {"a": {}, "b": {"M1.b": 1}, "(elsewhere)": {}})
    assert steps == {"a": (True, "0 errors"), "b": (False, "1 errors: M1.b 1"),
                     "c": (False, "not placed in the DRC run")}


def test_removed_contact_fails_lvs(built_library, tmp_path):
    """Removing the only contact of the PMOS gate pad leaves the PMOS gate unconnected: LVS mismatch."""
    def drop(ly, top):
        pad_y = max(s.bbox().center().y for s in _shapes(ly, top, "Cont.drawing")
                    if 2800 < s.bbox().center().y < 3300)
        for s in _shapes(ly, top, "Cont.drawing"):
            if s.bbox().center().y == pad_y:
                s.delete()
    gds = _faulty_copy("ogris_cmos_inv_x1", "ogris_cmos_inv_x1", drop, tmp_path)
    name = "ogris_cmos_inv_x1"
    res = run_lvs(gds, netlist_path(name), name, tmp_path / "lvs", pins(name))
    assert not res.match and res.problems


def test_rails_check_catches_a_short(drawn_gds, tmp_path):
    """The check that stands in for LVS on device-less cells: a Metal1 bar from the VDD rail that
    overlaps the VSS rail by 5 nm, or touches it, shorts them; 5 nm short of it, it is VDD metal
    (clean); a bar 5 nm short of both rails is Metal1 on an unlabelled net; without its label the
    VSS rail is unlabelled."""
    from ogris.verify.rails import check
    top_of_vss, bottom_of_vdd = tech.RAIL_W // 2, tech.ROW_H - tech.RAIL_W // 2

    x = tech.SITE_W - row.M1W // 2       # between the two ring-contact lines of ogris_fill_2

    def bar(y0, y1):
        def edit(ly, top):
            """Deliberate test fault: a Metal1 bar from y0 to y1 between the ring-contact lines."""
            top.shapes(ly.layer(*tech.layer("Metal1.drawing"))).insert(kdb.Box(x, y0, x + row.M1W, y1))
        return check(_copy(drawn_gds, "ogris_fill_2", "ogris_fill_2", edit, tmp_path))
    assert check(drawn_gds["ogris_fill_2"]) == []
    assert bar(0, tech.ROW_H) == ["VDD and VSS are shorted"]
    assert bar(top_of_vss - 5, bottom_of_vdd) == ["VDD and VSS are shorted"]
    assert bar(top_of_vss, bottom_of_vdd) == ["VDD and VSS are shorted"]
    assert bar(top_of_vss + 5, bottom_of_vdd) == []
    p = bar(top_of_vss + 5, bottom_of_vdd - 5)
    assert len(p) == 1 and p[0].startswith("Metal1 on unlabelled nets"), p

    def unlabel(ly, top):
        """Deliberate test fault: the VSS label removed."""
        for s in _shapes(ly, top, "Metal1.text"):
            if s.is_text() and s.text.string == "VSS":
                s.delete()
    p = check(_copy(drawn_gds, "ogris_fill_2", "ogris_fill_2", unlabel, tmp_path))
    assert p[0] == "no net labelled VSS" and p[1:] == ["Metal1 on unlabelled nets: $1"], p   # the VSS rail


def _reference_copy(name, tmp_path, edit):
    """A copy of the cell's reference netlist with ``edit`` (text -> text) applied."""
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(edit(netlist_path(name).read_text()))
    return cdl


def _swap_ports(name, a, b):
    """Deliberate test bug: ports ``a`` and ``b`` exchanged in the `.subckt` line only (the body, so
    every net name, is untouched): the kit's LVS pairs pins by name and still says match; the port
    order check of ogris.verify.lvs must fail it."""
    def edit(text):
        def header(m):
            toks = m.group(0).split()
            i, j = toks.index(a), toks.index(b)
            toks[i], toks[j] = toks[j], toks[i]
            return " ".join(toks)
        out, n = re.subn(rf"^\.subckt {name} .*$", header, text, count=1, flags=re.M | re.I)
        assert n == 1
        return out
    return edit


@pytest.mark.parametrize("name, swap", [
    ("ogris_cmos_inv_x1", None), ("ogris_cmos_inv_x1", ("A", "Y")), ("ogris_cmos_inv_x1", ("A", "VDD")),
    ("ogris_st_lat_x1", None), ("ogris_st_lat_x1", ("D", "Q")), ("ogris_st_lat_x1", ("Q", "VSS")),
    ("ogris_st_lat_x1", ("D", "GATE")),
    ("ogris_nstvb_inv_x1", None), ("ogris_nstvb_inv_x1", ("A", "Y")), ("ogris_nstvb_inv_x1", ("Y", "VDD1"))])
def test_a_port_order_swap_fails_lvs(built_library, tmp_path, name, swap):
    """The reference as written matches; two signal ports, a signal and a supply, or the latch's D and
    GATE exchanged in its `.subckt` line fail LVS with one port-order line, the kit's own comparison
    (pins paired by name) finding nothing else."""
    cdl = _reference_copy(name, tmp_path, _swap_ports(name, *swap) if swap else (lambda t: t))
    res = run_lvs(gds_path(name), cdl, name, tmp_path / "lvs", pins(name))
    if swap is None:
        assert res.match and res.problems == [], res.problems
        return
    order = pins(name)
    i, j = order.index(swap[0]), order.index(swap[1])
    order[i], order[j] = order[j], order[i]
    want = f"port order: reference .subckt {name} {' '.join(order)}; the cell declares {' '.join(pins(name))}"
    assert not res.match and res.problems == [want], res.problems


def test_port_order_check_on_its_own(tmp_path):
    """The port-order check: equal names in the declared order (case-blind, as SPICE) pass; one port
    moved, missing or added fails; a netlist without the cell's `.subckt`, or none at all, raises
    naming the file."""
    from ogris.verify.lvs import port_order_problems
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt ogris_cmos_inv_x1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    assert port_order_problems(cdl, "ogris_cmos_inv_x1", ["A", "Y", "VDD", "VSS"]) == []
    assert port_order_problems(cdl, "OGRIS_CMOS_INV_X1", ["a", "y", "vdd", "vss"]) == []
    for declared in (["Y", "A", "VDD", "VSS"], ["A", "Y", "VDD"], ["A", "Y", "VDD", "VSS", "VDD1"]):
        p = port_order_problems(cdl, "ogris_cmos_inv_x1", declared)
        assert len(p) == 1 and p[0].startswith("port order: reference .subckt ogris_cmos_inv_x1 A Y VDD VSS"), p
    with pytest.raises(RuntimeError, match=f"{cdl}: no .subckt ogris_st_inv_x1"):
        port_order_problems(cdl, "ogris_st_inv_x1", ["A", "Y", "VDD", "VSS"])
    cdl.write_text("")
    with pytest.raises(RuntimeError, match=f"{cdl}: no .subckt ogris_cmos_inv_x1"):
        port_order_problems(cdl, "ogris_cmos_inv_x1", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(FileNotFoundError):
        port_order_problems(tmp_path / "missing.cdl", "ogris_cmos_inv_x1", ["A", "Y", "VDD", "VSS"])


@pytest.mark.parametrize("w, l", [("0.74u", "0.13u"), ("0.741u", "0.13u"), ("0.739u", "0.13u"),
                                  ("0.74u", "0.131u"), ("0.74u", "0.129u")])
def test_changed_reference_width_fails_lvs(built_library, tmp_path, w, l):
    """MN0 of the reference netlist (0.74u/0.13u) as drawn matches; its W or L 1 nm off either way
    fails, named at the device (the kit deck compares MOS W and L exactly)."""
    def edit(text):
        out, n = re.subn(r"(sg13_lv_nmos w=)0\.74u l=0\.13u", rf"\g<1>{w} l={l}", text)
        assert n == 1
        return out
    name = "ogris_cmos_inv_x1"
    res = run_lvs(gds_path(name), _reference_copy(name, tmp_path, edit), name, tmp_path / "lvs", pins(name))
    if (w, l) == ("0.74u", "0.13u"):
        assert res.match and res.problems == [], res.problems
    else:
        want = f"device $1/MN0: MatchWithWarning (W/L 0.74/0.13 vs {w[:-1]}/{l[:-1]})"
        assert not res.match and want in res.problems, res.problems


def _ogris(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ogris.cli", *args], capture_output=True, text=True,
                          env=env or dict(os.environ), timeout=1800)     # a stop against a hang: fails the test


def test_unknown_cell_is_one_line_error():
    p = _ogris("build", "nand_x9")
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "nand_x9" in lines[0] and "ogris_cmos_inv_x1" in lines[0]


def test_missing_pdk_root_is_one_line_error():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    p = _ogris("build", "inv_x1", env=env)
    assert p.returncode != 0
    assert len(p.stderr.strip().splitlines()) == 1 and "PDK_ROOT" in p.stderr


def test_failing_xschem_leaves_no_netlist(tmp_path):
    """With an xschem that fails, the build stops at the netlist with one line, and no netlist is left."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "xschem").write_text("#!/bin/sh\necho broken >&2\nexit 3\n")
    (fake / "xschem").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", OGRIS_BUILD=str(tmp_path / "b"))
    p = _ogris("build", "inv_x2", env=env)
    assert p.returncode != 0
    assert re.search(r"netlist\s+FAIL .*xschem", p.stdout), p.stdout
    assert not list((tmp_path / "b").rglob("*.cdl"))
    assert not list((tmp_path / "b").rglob("ogris_cmos_inv_x2*"))


def test_help_lists_commands():
    p = _ogris("--help")
    for c in ("build", "qcrit", "compare", "mc", "lib"):
        assert c in p.stdout
    q = _ogris("qcrit", "nand_x9", "--node", "out")
    assert q.returncode != 0 and len(q.stderr.strip().splitlines()) == 1 and "nand_x9" in q.stderr


def test_signal_pins_on_routing_tracks(built_library):
    """Every signal pin is a Metal1 pin shape labelled with its net, holds a vertical (Metal2)
    track x = k*0.48 um and crosses at least two horizontal Metal1 tracks y = k*0.42 um."""
    from ogris.views.lef import track_problems
    for name in ALL:
        cell = cells.CELLS[name]
        signals = {p for p, _ in cell.pins} - {"VDD", "VSS", "VDD1"}
        assert signals or not cell.devices, f"{name}: a cell with devices and no signal pin"
        assert track_problems(cell, gds_path(name)) == [], name


def test_pin_on_tracks_at_and_past_its_limits():
    """As literal nm: the vertical track at x = 960 (2 sites of 480 nm) 20 nm inside a pin's left or
    right edge passes (PIN_TRACK_MARGIN), 15 nm fails; a pin over the 2 horizontal tracks at
    y = 1260 and 1680 (pitch 420 nm) passes (PIN_Y_TRACKS), over 1 track fails."""
    t, y0, y1 = 960, 1260, 1680                                    # exactly 2 tracks
    assert row.pin_on_tracks(kdb.Box(t - 20, y0, t + 200, y1))
    assert not row.pin_on_tracks(kdb.Box(t - 15, y0, t + 200, y1))
    assert row.pin_on_tracks(kdb.Box(t - 200, y0, t + 20, y1))
    assert not row.pin_on_tracks(kdb.Box(t - 200, y0, t + 15, y1))
    assert not row.pin_on_tracks(kdb.Box(t - 200, y0 + 5, t + 200, y1))
    assert not row.pin_on_tracks(kdb.Box(t - 200, y0, t + 200, y1 - 5))


def test_failing_klayout_is_one_line_error(tmp_path):
    """With a kit Python (klayout) that fails, LVS and DRC fail with one line each, exit non-zero."""
    fake = tmp_path / "python"
    fake.write_text("#!/bin/sh\necho 'klayout: segmentation fault' >&2\nexit 139\n")
    fake.chmod(0o755)
    env = dict(os.environ, PYTHON_EXE=str(fake), OGRIS_BUILD=str(tmp_path / "b"))
    p = _ogris("build", "inv_x1", env=env)
    assert p.returncode != 0
    assert re.search(r"lvs\s+FAIL kit LVS crashed: signal 11", p.stdout), p.stdout
    assert re.search(r"drc\s+FAIL kit DRC crashed: signal 11", p.stdout), p.stdout


def test_moved_contact_of_st_inner_node_fails_lvs(built_library, tmp_path):
    """MN5's source diffusion on the inner NMOS node (the document's y, net ny) has one contact in
    ogris_st_inv_x1; moved off the diffusion, the node loses MN5 and LVS reports a mismatch."""
    from ogris.layout import row

    def move(ly, top):
        act = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer("Activ.drawing"))))
        nmos = [p.bbox() for p in act.merged().each() if p.bbox().bottom == row.NY0]
        mn5 = sorted(nmos, key=lambda b: b.left)[1]            # the second NMOS strip: [ny] MN5 [VDD]
        conts = [s for s in _shapes(ly, top, "Cont.drawing") if mn5.contains(s.bbox().center())]
        left = min(s.bbox().center().x for s in conts)
        only = [s for s in conts if s.bbox().center().x == left]
        assert len(only) == 1, "the ny diffusion of MN5 should have exactly one contact"
        only[0].transform(kdb.Trans(0, mn5.height() + 200))      # off the Activ, still under its metal
    name = "ogris_st_inv_x1"
    gds = _faulty_copy(name, name, move, tmp_path)
    assert run_lvs(gds_path(name), netlist_path(name), name, tmp_path / "lvs_ok", pins(name)).match
    res = run_lvs(gds, netlist_path(name), name, tmp_path / "lvs", pins(name))
    assert not res.match and res.problems


def test_xschem_in_parallel_with_a_fresh_home(tmp_path):
    """Six netlists at once on a machine where xschem never ran (an empty HOME): all succeed and
    nothing is written to that HOME (each xschem run has a private one)."""
    home = tmp_path / "home"
    home.mkdir()
    names = ["ogris_cmos_buf_x1", "ogris_cmos_buf_x2", "ogris_cmos_buf_x4", "ogris_cmos_clkbuf_x1",
             "ogris_cmos_clkbuf_x2", "ogris_st_inv_x1"]
    env = dict(os.environ, HOME=str(home), OGRIS_BUILD=str(tmp_path / "b"))
    script = tmp_path / "par.py"
    script.write_text("import sys\nfrom concurrent.futures import ProcessPoolExecutor\n"
                      "from ogris.cells import CELLS\nfrom ogris.schematic import netlist\n"
                      "def f(n):\n    return netlist(CELLS[n], sys.argv[1])\n"
                      "if __name__ == '__main__':\n"
                      f"    with ProcessPoolExecutor({len(names)}) as ex:\n"
                      f"        print(len(list(ex.map(f, {names!r}))))\n")
    p = subprocess.run([sys.executable, str(script), str(tmp_path / "out")], capture_output=True,
                       text=True, env=env, timeout=600)
    assert p.returncode == 0 and p.stdout.strip() == str(len(names)), p.stderr[-2000:]
    assert sorted(f.name for f in (tmp_path / "out").glob("*.cdl")) == sorted(f"{n}.cdl" for n in names)
    assert list(home.iterdir()) == []


def test_crashing_klayout_fails_drc_and_lvs(tmp_path):
    """A klayout killed by a signal in the maximal DRC deck and in LVS (the kit scripts write a
    traceback and some reports) fails both stages with one line each, never a pass."""
    real = shutil.which("klayout")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "klayout").write_text(
        "#!/bin/sh\ncase \"$*\" in *sg13g2_maximal.drc*|*.lvs*) kill -SEGV $$ ;; esac\n"
        f"exec {real} \"$@\"\n")
    (fake / "klayout").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", OGRIS_BUILD=str(tmp_path / "b"))
    p = _ogris("build", "inv_x1", env=env)
    assert p.returncode != 0
    assert re.search(r"lvs\s+FAIL kit LVS crashed", p.stdout), p.stdout
    assert re.search(r"drc\s+FAIL kit DRC crashed", p.stdout), p.stdout


def test_qa_rows_hold_every_cell(built_library):
    """The seeded random rows hold every cell of the library (fill and tap cells too), both
    orientations occur, the directed row of the row QA (reports/row-qa.md) is among the QA placements, and every random
    row is DRC clean with closed, contacted rings."""
    from ogris.build import QA_CELLS
    from ogris.verify.drc import DIRECTED, QA_RANDOM_ROWS, QA_SEED, random_rows
    names = sorted(set(ALL) | set(QA_CELLS))
    rows = random_rows(names, QA_SEED, QA_RANDOM_ROWS)
    assert len(rows) == QA_RANDOM_ROWS
    for r in rows:
        assert {n for n, _ in r} >= set(names)
    assert {m for r in rows for _, m in r} == {True, False}
    _, _, lines = built_library
    assert DIRECTED
    for label, _ in DIRECTED:
        assert any(l.startswith(label) and " ok " in l and "0 errors" in l for l in lines), lines
    assert sum(l.startswith(f"random_s{QA_SEED}_r") and "0 errors" in l for l in lines) == QA_RANDOM_ROWS
    assert sum(bool(re.match(rf"random_s{QA_SEED}_r\d+\s+rings\s+ok\s+0 open, 0 uncontacted, 0 out of reach$", l))
               for l in lines) == QA_RANDOM_ROWS, lines


def test_views_refused_without_a_clean_build(built_library, tmp_path):
    """librecell's rule: `ogris lib` writes no view for a cell whose build is not on record for
    its current sources. A record marked failed, or one whose layout hash differs, is refused
    with one line naming the cell, and nothing is written."""
    import json
    import shutil as sh
    b = tmp_path / "b"
    sh.copytree(BUILD / "results", b / "results")
    (b / "gds").mkdir()
    env = dict(os.environ, OGRIS_BUILD=str(b))
    out = tmp_path / "lef"
    p = _ogris("lib", "--lef-only", "--out", str(out), env=env)
    assert p.returncode == 0, p.stderr          # every record holds: the LEF is written
    assert len(list(out.glob("*.lef"))) >= len(ALL)
    rec = b / "results" / "cells" / "ogris_st_inv_x2.json"
    r = json.loads(rec.read_text())
    r["gds_sha256"] = "0" * 64
    rec.write_text(json.dumps(r))
    out2 = tmp_path / "lef2"
    p = _ogris("lib", "--lef-only", "--out", str(out2), env=env)
    assert p.returncode == 2 and not out2.exists()
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "ogris_st_inv_x2 (layout changed since its build)" in lines[0], p.stderr
    r["ok"] = False
    rec.write_text(json.dumps(r))
    p = _ogris("lib", "--lef-only", "--out", str(out2), env=env)
    assert p.returncode == 2 and "ogris_st_inv_x2 (build failed" in p.stderr and not out2.exists()


def test_latch_with_d_and_gate_swapped_fails_lvs(built_library, tmp_path):
    """Planted fault: the D and GATE pin labels of ogris_cmos_lat_x1 swapped in the layout: the
    latch's data would clock it; LVS reports a mismatch (the unmodified copy matches)."""
    name = "ogris_cmos_lat_x1"

    def swap(ly, top):
        texts = [s for s in _shapes(ly, top, "Metal1.text") if s.is_text() and s.text.string in ("D", "GATE")]
        assert sorted(s.text.string for s in texts) == ["D", "GATE"]
        for s in texts:
            t = s.text
            t.string = "GATE" if t.string == "D" else "D"
            s.text = t
    gds = _faulty_copy(name, name, swap, tmp_path)
    assert run_lvs(gds_path(name), netlist_path(name), name, tmp_path / "lvs_ok", pins(name)).match
    res = run_lvs(gds, netlist_path(name), name, tmp_path / "lvs", pins(name))
    assert not res.match and res.problems


# ---- guard rings (ogris.verify.rings): the library QA's ring check and its planted faults ----
# These tests draw the layouts they need (drawn_gds: no LVS or DRC), so they run on the cells of
# the finished generators (ogris/layout/gen.py) whatever the state of the other families.

def _untouched(ly, top):
    """No edit: the control copy."""


def _drop_activ(pred):
    """Deliberate test fault (maker): an edit that removes the one Activ box of a copy matching pred."""
    def edit(ly, top):
        hit = [s for s in _shapes(ly, top, "Activ.drawing") if pred(s.bbox())]
        assert len(hit) == 1, [s.bbox() for s in hit]
        for s in hit:
            s.delete()
    return edit


def fault_tap_without_p_leg(ly, top):
    """Deliberate test fault: the end cap's P+ leg (the Activ from the VSS rail strip up through
    the P+ mid strip) removed."""
    _drop_activ(lambda b: b.bottom == 0 and b.top == row.PSTRIP_Y + row.STRIP)(ly, top)


def fault_tap_without_n_leg(ly, top):
    """Deliberate test fault: the end cap's N+ leg (the Activ from the N+ mid strip up to the VDD
    rail strip) removed."""
    _drop_activ(lambda b: b.bottom == row.NSTRIP_Y and b.top == tech.ROW_H)(ly, top)


def fault_fill_without_p_strip(ly, top):
    """Deliberate test fault: the fill cell's P+ mid strip removed (its Activ and the contacts on it)."""
    _drop_activ(lambda b: b.bottom == row.PSTRIP_Y and b.top == row.PSTRIP_Y + row.STRIP)(ly, top)
    for s in _shapes(ly, top, "Cont.drawing"):
        if s.bbox().center().y == row.PC_Y:
            s.delete()


def fault_no_p_strip_contact(ly, top):
    """Deliberate test fault: the only contact of the cell's P+ mid strip removed."""
    hit = [s for s in _shapes(ly, top, "Cont.drawing") if s.bbox().center().y == row.PC_Y]
    assert len(hit) == 1, [s.bbox() for s in hit]
    hit[0].delete()


def _rows(paths, directed):
    """The QA layout of `paths` with the directed rows only (no random rows); ring problems by placement."""
    from ogris.verify import rings
    ly, top, pl = qa_layout(paths, rows=0, directed=directed)
    assert all(label in pl for label, _ in directed), sorted(pl)
    _, by = rings.check_many(ly, top, pl)
    return {k: [kind for kind, _ in v] for k, v in by.items()}


def _row(left_cap, middle, right_cap="ogris_tap"):
    return [(left_cap, False), ("ogris_cmos_inv_x1", False), (middle, False), ("ogris_cmos_inv_x2", True),
            (right_cap, False)]


def test_rings_of_the_finished_cells(drawn_gds):
    """Every cell of gen.py: its own contacts reach every point of its ties (per-cell rule), and
    every QA placement of them (each alone between end caps, abutment, fill sandwiches, random
    rows) has closed, contacted rings."""
    from ogris.verify import rings
    for n, p in drawn_gds.items():
        r = rings.check_gds(p, framed=False)
        assert r.ok and r.ties >= 2 and r.contacts, (n, r.problems)
    ly, top, pl = qa_layout(list(drawn_gds.values()), rows=2)
    res, by = rings.check_many(ly, top, pl)
    assert res.nmos and res.pmos and res.problems == [], res.problems[:5]
    assert set(by) == set(pl) | {"(elsewhere)"}


def test_a_removed_ring_side_opens_the_row(drawn_gds, tmp_path):
    """An end cap without its P+ leg leaves the row's NMOS outside a closed P+ ring, one without its
    N+ leg the row's PMOS outside a closed N+ ring (one problem per device Activ: ogris_cmos_inv_x1
    and _x2 each have one NMOS and one PMOS Activ); an untouched copy of the cap closes both."""
    paths = [drawn_gds[n] for n in ("ogris_tap", "ogris_fill_2", "ogris_cmos_inv_x1", "ogris_cmos_inv_x2")]
    paths += [_copy(drawn_gds, "ogris_tap", n, e, tmp_path) for n, e in
              (("copy_tap", _untouched), ("fault_tap_p", fault_tap_without_p_leg),
               ("fault_tap_n", fault_tap_without_n_leg))]
    got = _rows(paths, [("intact", _row("copy_tap", "ogris_fill_2")),
                        ("no_p_leg", _row("fault_tap_p", "ogris_fill_2")),
                        ("no_n_leg", _row("ogris_tap", "ogris_fill_2", "fault_tap_n"))])
    assert got["intact"] == []
    assert got["no_p_leg"] == ["NMOS", "NMOS"]
    assert got["no_n_leg"] == ["PMOS", "PMOS"]
    # alone between two end caps (no devices) the faulty caps hold: only a row shows them
    assert got["fault_tap_p"] == got["fault_tap_n"] == got["copy_tap"] == []


def test_a_removed_ring_contact_leaves_the_strip_uncontacted(drawn_gds, tmp_path):
    """Per-cell rule: ogris_cmos_inv_x1 without the only contact of its P+ mid strip has a P+ tie
    with no contact to VSS; the untouched copy passes."""
    from ogris.verify import rings
    ok = rings.check_gds(_copy(drawn_gds, "ogris_cmos_inv_x1", "ogris_cmos_inv_x1", _untouched, tmp_path), framed=False)
    assert ok.ok, ok.problems
    bad = rings.check_gds(_copy(drawn_gds, "ogris_cmos_inv_x1", "fault_inv", fault_no_p_strip_contact, tmp_path),
                          framed=False)
    assert [k for k, _ in bad.markers] == ["uncontacted"], bad.problems
    assert bad.problems[0].startswith("P+ tie at (0.000, 1.900)-(1.920, 2.200) um has no contact to VSS"), bad.problems
    assert bad.contacts == ok.contacts - 1


def fault_first_p_strip_contact_only(ly, top):
    """Deliberate test fault: every contact of the cell's P+ mid strip removed but the leftmost."""
    hit = sorted((s for s in _shapes(ly, top, "Cont.drawing") if s.bbox().center().y == row.PC_Y),
                 key=lambda s: s.bbox().left)
    assert len(hit) > 1
    for s in hit[1:]:
        s.delete()


def test_a_wide_cell_with_one_strip_contact_is_out_of_reach(drawn_gds, tmp_path):
    """Per-cell rule on ogris_st_inv_x8 (46 sites): with only the leftmost contact of its P+ mid
    strip left, the strip is contacted but its part beyond RING_REACH from that contact's edge is
    out of reach (one problem, starting exactly 6000 nm right of the contact)."""
    from ogris.verify import rings
    name = "ogris_st_inv_x8"
    assert rings.check_gds(drawn_gds[name], framed=False).ok
    bad = rings.check_gds(_copy(drawn_gds, name, "fault_st_inv", fault_first_p_strip_contact_only, tmp_path),
                          framed=False)
    assert [k for k, _ in bad.markers] == ["reach"], bad.problems
    ly = kdb.Layout()
    ly.read(str(drawn_gds[name]))
    first = min(s.bbox().right for s in _shapes(ly, ly.top_cell(), "Cont.drawing") if s.bbox().center().y == row.PC_Y)
    piece = bad.markers[0][1]
    assert (piece.left, piece.bottom, piece.top) == (first + 6000, row.PSTRIP_Y, row.PSTRIP_Y + row.STRIP)


def test_a_fill_without_its_strip_opens_the_row(drawn_gds, tmp_path):
    """A copy of ogris_fill_2 without its P+ mid strip between two logic cells: the row's NMOS are
    no longer inside a closed P+ ring; with the real ogris_fill_2 they are. The copy alone is
    clean by the per-cell rule (what it lacks is a side of its neighbours' rings)."""
    from ogris.verify import rings
    bad = _copy(drawn_gds, "ogris_fill_2", "fault_fill_2", fault_fill_without_p_strip, tmp_path)
    paths = [drawn_gds[n] for n in ("ogris_tap", "ogris_fill_2", "ogris_cmos_inv_x1", "ogris_cmos_inv_x2")] + [bad]
    got = _rows(paths, [("with_fill", _row("ogris_tap", "ogris_fill_2")),
                        ("with_fault_fill", _row("ogris_tap", "fault_fill_2"))])
    assert got["with_fill"] == []
    assert got["with_fault_fill"] == ["NMOS", "NMOS"]
    assert rings.check_gds(bad, framed=False).ok


def _strip_layout(strip, length, net=None, other_length=1000):
    """Synthetic layout: a P+ tie strip (Activ, pSD) and an N+ tie strip (Activ in NWell), each
    STRIP high, starting at x=0, with one contact whose left edge is at x=100 under Metal1
    labelled with its rail (or `net` for the strip under test); the strip under test (P or N)
    ends `length` nm right of its contact's right edge, the other `other_length`."""
    ly = kdb.Layout()
    ly.dbu = tech.DBU_UM
    top = ly.create_cell("strips")

    def box(layer, *b):
        top.shapes(ly.layer(*tech.layer(layer))).insert(kdb.Box(*b))
    x0 = 100
    for s, y0, rail in (("P", 0, "VSS"), ("N", 2000, "VDD")):
        end = x0 + row.CNT + (length if s == strip else other_length)
        box("Activ.drawing", 0, y0, end, y0 + row.STRIP)
        if s == "P":
            box("pSD.drawing", -tech.RULES["pSD_c1"], y0 - tech.RULES["pSD_c1"], end + tech.RULES["pSD_c1"],
                y0 + row.STRIP + tech.RULES["pSD_c1"])
        else:
            box("NWell.drawing", -tech.RULES["NW_e"], y0 - tech.RULES["NW_e"], end + tech.RULES["NW_e"],
                y0 + row.STRIP + tech.RULES["NW_e"])
        yc = y0 + row.STRIP // 2
        box("Cont.drawing", x0, yc - row.CH, x0 + row.CNT, yc + row.CH)
        box("Metal1.drawing", x0 - 50, yc - row.CH - 50, x0 + row.CNT + 50, yc + row.CH + 50)
        label = net if (s == strip and net) else rail
        top.shapes(ly.layer(*tech.layer("Metal1.text"))).insert(kdb.Text(label, x0 + row.CH, yc))
    return ly, top


@pytest.mark.parametrize("strip", ["P", "N"])
def test_reach_limit_just_inside_and_past(strip):
    """A tie strip whose far end lies exactly 6000 nm (RING_REACH) from its only contact's edge
    passes; at 6005 nm, exactly one problem: that strip out of reach, a 5 nm piece."""
    from ogris.verify import rings
    ly, top = _strip_layout(strip, 6000)
    res = rings.check(ly, top, framed=False)
    assert res.ok and res.contacts == 2, res.problems
    ly, top = _strip_layout(strip, 6005)
    res = rings.check(ly, top, framed=False)
    assert [k for k, _ in res.markers] == ["reach"], res.problems
    assert res.problems[0].startswith(f"{strip}+ tie Activ at") and "farther than 6000 nm" in res.problems[0]
    assert res.markers[0][1].width() == 5


def test_a_tie_contacted_to_the_wrong_net_is_uncontacted():
    """A P+ strip whose contact's Metal1 is on VDD, and an N+ strip whose contact's is on VSS, are
    uncontacted (each tie counts only contacts to its own rail); on their rails both pass."""
    from ogris.verify import rings
    ly, top = _strip_layout("P", 1000)
    assert rings.check(ly, top, framed=False).ok
    for strip, wrong, rail in (("P", "VDD", "VSS"), ("N", "VSS", "VDD or VDD1")):
        ly, top = _strip_layout(strip, 1000, net=wrong)
        res = rings.check(ly, top, framed=False)
        assert [k for k, _ in res.markers] == ["uncontacted"], res.problems
        assert res.problems[0].startswith(f"{strip}+ tie at") and res.problems[0].endswith(f"has no contact to {rail}")


def test_a_ring_check_without_its_input_fails_loudly(drawn_gds, tmp_path):
    """No Activ layer, Activ on another datatype, no Cont, no Metal1: ValueError; an unreadable or
    missing GDS raises; without NWell (no N+ tie) or without the rail labels the check fails. In
    the build, a check that raised fails the cell's rings stage."""
    from ogris.build import ring_steps
    from ogris.verify import rings
    src = "ogris_cmos_inv_x1"

    def remove(layer):
        """Deliberate test fault (maker): an edit that empties one layer of a copy."""
        def edit(ly, top):
            ly.clear_layer(ly.layer(*tech.layer(layer)))
        return edit

    def garble(ly, top):
        """Deliberate test fault: the copy's Activ moved to datatype 99."""
        li = ly.layer(*tech.layer("Activ.drawing"))
        ly.set_info(li, kdb.LayerInfo(tech.layer("Activ.drawing")[0], 99))

    def unlabel(ly, top):
        """Deliberate test fault: the copy's VDD and VSS labels removed."""
        for s in _shapes(ly, top, "Metal1.text"):
            if s.text.string in ("VDD", "VSS"):
                s.delete()
    for name, edit in (("no_activ", remove("Activ.drawing")), ("garbled", garble),
                       ("no_cont", remove("Cont.drawing")), ("no_metal1", remove("Metal1.drawing"))):
        with pytest.raises(ValueError, match="nothing for the ring check"):
            rings.check_gds(_copy(drawn_gds, src, name, edit, tmp_path))
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS file at all" * 10)
    with pytest.raises(RuntimeError):
        rings.check_gds(junk)
    with pytest.raises(FileNotFoundError):
        rings.check_gds(tmp_path / "missing.gds")
    res = rings.check_gds(_copy(drawn_gds, src, "no_nwell", remove("NWell.drawing"), tmp_path), framed=False)
    assert "no N+ tie Activ at all" in res.problems, res.problems
    res = rings.check_gds(_copy(drawn_gds, src, "unlabelled", unlabel, tmp_path), framed=False)
    assert not res.ok and {k for k, _ in res.markers} == {"uncontacted"}, res.problems
    steps = ring_steps(["a", "b", "c", "d"], {"a": [], "b": "ring check of b.gds failed: boom", "c": []},
                       {"row": [], "bad_row": [("NMOS", "NMOS Activ at x is not inside a closed P+ ring")]},
                       {"row": {"a", "d"}, "bad_row": {"a"}})
    assert steps["a"][0] is False and steps["a"][1].startswith("1 open, 0 uncontacted, 0 out of reach")
    assert "in bad_row: NMOS Activ at x" in steps["a"][1]
    assert steps["b"] == (False, "ring check of b.gds failed: boom")
    assert steps["c"] == (False, "not placed in the QA layout")
    assert steps["d"] == (False, "own GDS not checked")
    assert ring_steps(["a"], {"a": []}, {"row": []}, {"row": {"a"}}) == \
        {"a": (True, "0 open, 0 uncontacted, 0 out of reach (own GDS and 1 QA placement)")}


def test_a_garbled_gds_fails_the_rings_stage(drawn_gds, tmp_path, monkeypatch):
    """build.rings_stage with one cell's GDS unreadable and another's missing: both cells' rings
    stage fails with one line; the others pass."""
    from ogris import build as b
    names = ("ogris_tap", "ogris_fill_1", "ogris_cmos_inv_x1", "ogris_cmos_inv_x2")
    qa = qa_layout([drawn_gds[n] for n in names], abutment=False)
    d = tmp_path / "gds"
    d.mkdir()
    for n in names:
        shutil.copy(drawn_gds[n], d / f"{n}.gds")
    (d / "ogris_cmos_inv_x1.gds").write_bytes(b"garbage")
    (d / "ogris_fill_1.gds").unlink()
    monkeypatch.setattr(b, "gds_path", lambda n: d / f"{n}.gds")
    steps = b.ring_steps(names, *b.rings_stage(qa))
    inv = steps["ogris_cmos_inv_x1"]
    assert inv[0] is False and "ring check of ogris_cmos_inv_x1.gds failed" in inv[1], inv
    assert steps["ogris_fill_1"][0] is False and "no layout" in steps["ogris_fill_1"][1]
    assert steps["ogris_cmos_inv_x2"][0] and steps["ogris_tap"][0], steps


def test_one_bad_row_among_good_rows_is_reported_alone(drawn_gds, tmp_path):
    """Among the QA placements (each cell alone, abutment, fill sandwiches, two random rows and three
    directed rows), only the directed row whose left end cap lacks its P+ leg has ring problems."""
    from ogris.verify import rings
    paths = [drawn_gds[n] for n in ("ogris_tap", "ogris_fill_1", "ogris_fill_2", "ogris_cmos_inv_x1",
                                   "ogris_cmos_inv_x2", "ogris_st_inv_x1")]
    paths.append(_copy(drawn_gds, "ogris_tap", "fault_tap_p", fault_tap_without_p_leg, tmp_path))
    directed = [("good_1", _row("ogris_tap", "ogris_fill_1")), ("bad", _row("fault_tap_p", "ogris_fill_2")),
                ("good_2", _row("ogris_tap", "ogris_st_inv_x1"))]
    ly, top, pl = qa_layout(paths, rows=2, directed=directed)
    assert {"abutment", "fill_sandwich", "random_s2026_r0", "random_s2026_r1", "good_1", "bad", "good_2"} <= set(pl)
    _, by = rings.check_many(ly, top, pl)
    assert {k: [kind for kind, _ in v] for k, v in by.items() if v} == {"bad": ["NMOS", "NMOS"]}


def test_every_qa_row_between_end_caps(drawn_gds):
    """The placement rule in the QA layout: every random row of the whole library, and every cell
    alone, abutment row and fill sandwich row of the drawn cells, starts and ends with the end cap
    (the first and last instance of each run of abutting cells is ogris_tap)."""
    from ogris.build import QA_CELLS
    from ogris.verify.drc import END_CAP, random_rows
    for r in random_rows(sorted(set(ALL) | set(QA_CELLS))):
        assert r[0] == r[-1] == (END_CAP, False), r
    ly, top, pl = qa_layout(list(drawn_gds.values()), rows=2)
    li = ly.layer(*tech.layer("prBoundary.boundary"))
    by_y = {}
    for inst in ly.cell(top).each_inst():
        b = inst.bbox_per_layer(li)
        by_y.setdefault(b.center().y, []).append((b.left, b.right, inst.cell.name))
    runs = []
    for r in by_y.values():
        r.sort()
        for i, (left, right, name) in enumerate(r):
            if i and r[i - 1][1] == left:
                runs[-1].append(name)
            else:
                runs.append([name])
    # every cell alone, one abutment and one sandwich row per cell, two random rows and their reversal
    assert len(runs) == 3 * len(drawn_gds) + 4, len(runs)
    for run in runs:
        assert run[0] == run[-1] == END_CAP and len(run) >= 3, run


def test_qa_needs_its_end_cap(drawn_gds):
    """Without the end cap's layout no QA layout is made (its rows could not be closed)."""
    with pytest.raises(ValueError, match="end cap ogris_tap"):
        qa_layout([drawn_gds["ogris_cmos_inv_x1"]], abutment=False)


# --- the QA's kit DRC in parallel parts (verify.drc.pieces, partition, check_many with jobs > 1)

def test_row_pieces_hold_every_pair_of_neighbouring_rows():
    """A placement of n rows is cut into pieces of PART_ROWS + 1 rows, each sharing its last row with
    the next: every row and every pair of neighbouring rows lies whole in one piece; a placement of
    PART_ROWS + 1 rows or fewer stays whole."""
    from ogris.verify import drc as D
    H = tech.ROW_H * tech.DBU_UM
    for n in (1, D.PART_ROWS + 1, D.PART_ROWS + 2, 46):
        box = kdb.DBox(0, 10 - 0.5, 100, 10 + n * H + 0.5)
        ps = [b for _, b in D.pieces({"p": box})]
        assert (len(ps) == 1) == (n <= D.PART_ROWS + 1), (n, len(ps))
        rows = lambda b: {round((b.bottom + 0.5 - 10) / H + k) for k in range(round((b.height() - 1) / H))}
        assert set().union(*(rows(b) for b in ps)) == set(range(n))
        for i in range(n - 1):
            assert any({i, i + 1} <= rows(b) for b in ps), (n, i)
        assert all(round((b.height() - 1) / H) <= D.PART_ROWS + 1 for b in ps)


def test_partition_places_every_instance_and_refuses_a_stray_one(built_library):
    """Every instance of the QA layout lies in some part (the parts' instances add up at least to
    the layout's); an instance outside every placement is an error, never left unchecked."""
    from ogris.verify import drc as D
    paths = [gds_path(n) for n in ("ogris_cmos_inv_x1", "ogris_st_inv_x1", "ogris_tap", "ogris_fill_1")]
    ly, top, pl = qa_layout(paths, rows=1)
    n = sum(1 for _ in ly.cell(top).each_inst())
    parts = D.partition(ly, top, pl, 3)
    assert len(parts) == 3 and sum(k for _, _, k in parts) >= n
    stray = ly.cell(top)
    stray.insert(kdb.CellInstArray(ly.cell("ogris_fill_1").cell_index(), kdb.Trans(-10_000_000, 0)))
    with pytest.raises(RuntimeError, match="lie in no placement"):
        D.partition(ly, top, pl, 3)


def test_parallel_drc_finds_what_one_run_finds(built_library, tmp_path):
    """The same QA layout, with a deliberate M1.b fault in one cell of a placement of 8 rows (so cut
    into two pieces that share a row) and the faulty cell in that shared row: jobs=2 gives the
    same markers per placement as one run (the shared row's marker once)."""
    from ogris.verify import drc as D
    bad = _faulty_copy("ogris_cmos_inv_x4", "fault_m1b", _m1_space(tech.RULES["M1_b"] - 5), tmp_path)
    rows = [[(D.END_CAP, False), ("ogris_cmos_inv_x4", k % 2 == 1), (D.END_CAP, False)] for k in range(8)]
    rows[D.PART_ROWS][1] = ("fault_m1b", False)
    paths = [gds_path(n) for n in ("ogris_cmos_inv_x4", "ogris_tap", "ogris_fill_1")] + [bad]
    ly, top, pl = qa_layout(paths, abutment=False)
    y = max(b.top for b in pl.values()) + 6.0
    x = 0.0
    H = tech.ROW_H * tech.DBU_UM
    for r, rw in enumerate(rows):           # the 8 rows, alternately flipped, as qa_layout stacks a group
        x = 0.0
        for name, mirror in rw:
            c = ly.cell(name)
            w = c.dbbox_per_layer(ly.layer(*tech.layer("prBoundary.boundary"))).width()
            flip = r % 2 == 1
            t = kdb.DCplxTrans(1, 0, flip, x, y + r * H + (H if flip else 0)) if not mirror else \
                kdb.DCplxTrans(1, 180, not flip, x + w, y + r * H + (H if flip else 0))
            ly.cell(top).insert(kdb.DCellInstArray(c.cell_index(), t))
            x += w
    pl["tall"] = kdb.DBox(0, y - 0.5, x, y + len(rows) * H + 0.5)
    assert len(D.pieces({"tall": pl["tall"]})) == 2
    one = check_many(ly, top, pl, tmp_path / "one", jobs=1)
    two = check_many(ly, top, pl, tmp_path / "two", jobs=2)
    assert two.by_cell == one.by_cell and two.counts == one.counts, (one.by_cell, two.by_cell)
    assert one.by_cell["fault_m1b"] == {"M1.b": 1} and one.by_cell["tall"] == {}


# ---- removed and garbled input of the kit DRC, kit LVS, rails, pin and boundary checks ----

def _fake_kit_python(tmp_path, monkeypatch, report=None):
    """A stand-in for the kit's Python ($PYTHON_EXE) that runs no DRC: it copies `report` (if any)
    into the run folder as the merged report, exits 0."""
    fake = tmp_path / "kit_python"
    fake.write_text("#!/bin/sh\nfor a in \"$@\"; do case \"$a\" in --run_dir=*) d=\"${a#--run_dir=}\";; esac; done\n"
                    + (f"cp {report} \"$d/ogris_qa_ogris_qa_full.lyrdb\"\n" if report else "") + "exit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(fake))


def _drc_report(path, rules, marker=None):
    """A kit DRC report listing `rules` (each a category, as the kit's decks list every rule they
    ran) and one marker of rule `marker` in ogris_qa."""
    import klayout.rdb as krdb
    db = krdb.ReportDatabase("drc")
    db.top_cell_name = "ogris_qa"
    cell = db.create_cell("ogris_qa")
    cats = {r: db.create_category(r) for r in rules}
    if marker:
        db.create_item(cell.rdb_id(), cats[marker].rdb_id()).add_value(kdb.DBox(0, 0, 0.1, 0.1))
    db.save(str(path))
    return path


def test_a_drc_run_without_its_report_or_a_deck_fails(tmp_path, monkeypatch):
    """The kit DRC (run_drc, the QA's and the block's) with no merged report, or with a report that
    lists none of the main deck's or none of the maximal deck's rules (a deck that never ran, or
    whose report the kit's merge skipped): one line naming the report, never 0 markers. The report
    with both decks' rules is read: its one marker counts."""
    from ogris.verify.drc import run_drc
    gds = tmp_path / "ogris_qa.gds"
    _fake_kit_python(tmp_path, monkeypatch)
    with pytest.raises(RuntimeError, match=r"kit DRC wrote no merged report \(\*_full.lyrdb\)"):
        run_drc(gds, "ogris_qa", tmp_path / "none")
    for rules, deck in ((["M1.b", "Gat.b"], "maximal"), (["M1.c1", "LU.d"], "main")):
        _fake_kit_python(tmp_path, monkeypatch, _drc_report(tmp_path / f"{deck}.lyrdb", rules))
        with pytest.raises(RuntimeError, match=rf"full.lyrdb lists none of the {deck} deck's \d+ rules"):
            run_drc(gds, "ogris_qa", tmp_path / deck)
    _fake_kit_python(tmp_path, monkeypatch, _drc_report(tmp_path / "both.lyrdb", ["M1.b", "M1.c1"], "M1.b"))
    assert run_drc(gds, "ogris_qa", tmp_path / "both").counts == {"M1.b": 1}


@pytest.mark.parametrize("garble", ["empty", "truncated", "junk"])
def test_a_garbled_drc_report_fails(tmp_path, monkeypatch, garble):
    """An empty, truncated or non-XML merged DRC report: one line naming it, never 0 markers."""
    from ogris.verify.drc import run_drc
    good = _drc_report(tmp_path / "good.lyrdb", ["M1.b", "M1.c1"], "M1.b").read_text()
    bad = tmp_path / "bad.lyrdb"
    bad.write_text({"empty": "", "truncated": good[:len(good) // 2], "junk": "M1.b 0 errors\n"}[garble])
    _fake_kit_python(tmp_path, monkeypatch, bad)
    with pytest.raises(RuntimeError, match=r"kit DRC report .*ogris_qa_ogris_qa_full.lyrdb unreadable: "):
        run_drc(tmp_path / "ogris_qa.gds", "ogris_qa", tmp_path / "drc")


@pytest.fixture(scope="module")
def lvs_case(tmp_path_factory):
    """One kit LVS run of a freshly drawn and netlisted ogris_cmos_inv_x1 (no build): its run folder,
    which must match (the removed and garbled cases below work on copies of it)."""
    from ogris.layout import build_gds
    from ogris.schematic import netlist
    d = tmp_path_factory.mktemp("lvs_case")
    name = "ogris_cmos_inv_x1"
    res = run_lvs(build_gds(name, d), netlist(cells.CELLS[name], d), name, d / "lvs", pins(name))
    assert res.match, res.problems
    return d / "lvs"


def _lvs_run(case, tmp_path, drop=None, edit=None):
    """A copy of the LVS run `case` of ogris_cmos_inv_x1: without the file named `drop`, or with the
    file `edit` = (name, text)."""
    from ogris.verify.lvs import parse
    d = tmp_path / "lvs"
    shutil.copytree(case, d)
    if drop:
        (d / drop).unlink()
    if edit:
        (d / edit[0]).write_text(edit[1])
    return parse(d, "ogris_cmos_inv_x1")


def test_an_lvs_run_without_its_log_or_report_fails(lvs_case, tmp_path):
    """The LVS run as it was matches; without its log or its lvsdb, or with a log that does not say
    the netlists match, it is a mismatch with one line naming the missing file (never a match)."""
    assert _lvs_run(lvs_case, tmp_path / "a").match
    for drop, what in (("ogris_cmos_inv_x1.log", "log (*.log)"), ("ogris_cmos_inv_x1.lvsdb", "report (*.lvsdb)")):
        res = _lvs_run(lvs_case, tmp_path / drop, drop=drop)
        assert not res.match and res.problems == [f"LVS wrote no {what} in {tmp_path / drop / 'lvs'}"], res.problems
    res = _lvs_run(lvs_case, tmp_path / "c", edit=("ogris_cmos_inv_x1.log", "INFO : Netlists don't match.\n"))
    assert not res.match and res.problems == ["log ogris_cmos_inv_x1.log does not say the netlists match"]


@pytest.mark.parametrize("garble", ["empty", "truncated", "no_xref"])
def test_a_garbled_lvs_report_fails(lvs_case, tmp_path, garble):
    """An empty lvsdb, one cut in half, one without its cross-reference: a mismatch with one line
    naming the lvsdb (never a match, never an AttributeError)."""
    text = (lvs_case / "ogris_cmos_inv_x1.lvsdb").read_text()
    bad = {"empty": "", "truncated": text[:len(text) // 2], "no_xref": text[:text.index(" Z(")] + ")\n"}[garble]
    res = _lvs_run(lvs_case, tmp_path, edit=("ogris_cmos_inv_x1.lvsdb", bad))
    assert not res.match and len(res.problems) == 1, res.problems
    assert re.fullmatch(r"LVS report .*ogris_cmos_inv_x1.lvsdb (unreadable: .*|holds no cross-reference)", res.problems[0])


def _drawn_copy(name, tmp_path, edit=_untouched):
    """A copy of a freshly drawn cell (no build), edited by edit(ly, top)."""
    from ogris.layout import build_gds
    return _copy({name: build_gds(name, tmp_path / "drawn")}, name, name, edit, tmp_path)


def _clear(*layers):
    def edit(ly, top):
        """Deliberate test fault (maker): the copy without these layers' shapes."""
        for layer in layers:
            ly.clear_layer(ly.layer(*tech.layer(layer)))
    return edit


def _retype(layer, datatype=99):
    def edit(ly, top):
        """Deliberate test fault (maker): the copy's shapes of a layer moved to another datatype."""
        ly.set_info(ly.layer(*tech.layer(layer)), kdb.LayerInfo(tech.layer(layer)[0], datatype))
    return edit


def _junk(tmp_path, name):
    """A file named as a cell's GDS that holds no GDS."""
    p = tmp_path / f"{name}.gds"
    p.write_bytes(b"not a GDS file at all")
    return p


def _no_cell(tmp_path):
    """A GDS file that holds no cell."""
    p = tmp_path / "no_cell.gds"
    kdb.Layout().write(str(p))
    return p


def test_a_rails_check_without_its_layout_metal_or_labels_fails(tmp_path):
    """The rails check of ogris_fill_2 with no GDS file, without Metal1 or without its rail labels:
    one line naming the file, or a problem naming the missing net (never an empty list)."""
    from ogris.verify.rails import check
    assert check(_drawn_copy("ogris_fill_2", tmp_path)) == []
    with pytest.raises(FileNotFoundError, match="no layout .*missing.gds"):
        check(tmp_path / "missing.gds")
    assert check(_drawn_copy("ogris_fill_2", tmp_path, _clear("Metal1.drawing"))) == \
        ["no net labelled VDD", "no net labelled VSS"]
    assert check(_drawn_copy("ogris_fill_2", tmp_path, _clear("Metal1.text")))[:2] == \
        ["no net labelled VDD", "no net labelled VSS"]


def test_a_garbled_layout_fails_the_rails_check(tmp_path):
    """A file that is no GDS, a GDS truncated or holding no cell: one line naming the file; the rail
    labels on another datatype: no labelled net."""
    from ogris.verify.rails import check
    with pytest.raises(RuntimeError, match="unreadable layout .*ogris_fill_2.gds"):
        check(_junk(tmp_path, "ogris_fill_2"))
    good = _drawn_copy("ogris_fill_2", tmp_path).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good[:len(good) // 2])
    with pytest.raises(RuntimeError, match="unreadable layout .*cut.gds: Unexpected end-of-file"):
        check(cut)
    with pytest.raises(ValueError, match="layout .*no_cell.gds holds 0 top cells, one allowed"):
        check(_no_cell(tmp_path))
    assert check(_drawn_copy("ogris_fill_2", tmp_path, _retype("Metal1.text")))[:2] == \
        ["no net labelled VDD", "no net labelled VSS"]


def test_pins_on_tracks_without_the_layout_pin_or_label_fail(tmp_path):
    """lef.track_problems (row.pin_on_tracks over the signal pins of a GDS): no GDS raises naming
    it; without the Metal1 pin shapes each signal pin, without A's label pin A, is one line."""
    from ogris.views.lef import track_problems
    cell = cells.CELLS["ogris_cmos_inv_x2"]
    assert track_problems(cell, _drawn_copy(cell.name, tmp_path)) == []
    with pytest.raises(FileNotFoundError, match="no layout .*missing.gds"):
        track_problems(cell, tmp_path / "missing.gds")
    assert track_problems(cell, _drawn_copy(cell.name, tmp_path, _clear("Metal1.pin"))) == \
        [f"{cell.name}.gds: signal pin {p} has no Metal1 pin shape labelled {p}" for p in ("A", "Y")]

    def unlabel_a(ly, top):
        """Deliberate test fault: the label of pin A removed."""
        for s in _shapes(ly, top, "Metal1.text"):
            if s.text.string == "A":
                s.delete()
    assert track_problems(cell, _drawn_copy(cell.name, tmp_path, unlabel_a)) == \
        [f"{cell.name}.gds: signal pin A has no Metal1 pin shape labelled A"]


def test_pins_on_tracks_of_a_garbled_layout_fail(tmp_path):
    """A file that is no GDS or holds no cell raises naming it; the pin shapes on another datatype:
    each signal pin is one line."""
    from ogris.views.lef import track_problems
    cell = cells.CELLS["ogris_cmos_inv_x2"]
    with pytest.raises(RuntimeError, match="unreadable layout"):
        track_problems(cell, _junk(tmp_path, cell.name))
    with pytest.raises(ValueError, match="holds 0 top cells"):
        track_problems(cell, _no_cell(tmp_path))
    assert len(track_problems(cell, _drawn_copy(cell.name, tmp_path, _retype("Metal1.pin")))) == 2


def test_a_cell_without_its_boundary_fails(tmp_path):
    """A cell's boundary (layout.boundary, what row.boundary_problems and the LEF's SIZE read) from
    a GDS without prBoundary, or no GDS: one line naming the cell or file, and no LEF is written."""
    from ogris.views import lef
    name = "ogris_cmos_inv_x2"
    assert row.boundary_problems(_boundary(_drawn_copy(name, tmp_path))) == []
    bad = _drawn_copy(name, tmp_path, _clear("prBoundary.boundary"))
    with pytest.raises(ValueError, match=rf"{name}: no prBoundary shape"):
        _boundary(bad)
    with pytest.raises(ValueError, match=rf"{name}: no prBoundary shape"):
        lef.write([name], lambda n: bad, tmp_path / "lef")
    assert not (tmp_path / "lef").exists()
    with pytest.raises(FileNotFoundError, match="no layout"):
        _boundary(tmp_path / "missing.gds")


def test_a_garbled_boundary_fails(tmp_path):
    """The boundary on another datatype, a GDS with two top cells or none, a file that is no GDS:
    one line naming the cell or the file; a boundary 5 nm off the sites, one problem."""
    name = "ogris_cmos_inv_x2"
    with pytest.raises(ValueError, match=rf"{name}: no prBoundary shape"):
        _boundary(_drawn_copy(name, tmp_path, _retype("prBoundary.boundary", 0)))

    def second_top(ly, top):
        """Deliberate test fault: a second top cell beside the cell."""
        ly.create_cell("stray")
    with pytest.raises(ValueError, match="holds 2 top cells, one allowed"):
        _boundary(_drawn_copy(name, tmp_path, second_top))
    with pytest.raises(ValueError, match="holds 0 top cells"):
        _boundary(_no_cell(tmp_path))
    with pytest.raises(RuntimeError, match="unreadable layout"):
        _boundary(_junk(tmp_path, name))


def test_lvs_without_its_layout_or_reference_netlist_fails(tmp_path):
    """run_lvs with the GDS or the reference netlist missing: a mismatch with one line naming it,
    before the kit's script runs."""
    from ogris.layout import build_gds
    gds = build_gds("ogris_cmos_inv_x1", tmp_path)
    name = "ogris_cmos_inv_x1"
    res = run_lvs(tmp_path / "missing.gds", tmp_path / "x.cdl", name, tmp_path / "lvs", pins(name))
    assert not res.match and res.problems == [f"no layout {tmp_path / 'missing.gds'} for LVS"]
    res = run_lvs(gds, tmp_path / "missing.cdl", name, tmp_path / "lvs", pins(name))
    assert not res.match and len(res.problems) == 1 and "missing.cdl" in res.problems[0], res.problems


@pytest.mark.parametrize("text, error", [
    ("", r"no \.subckt ogris_cmos_inv_x1"),
    (".subckt ogris_cmos_inv_x2 A Y VDD VSS\n.ends\n", r"no \.subckt ogris_cmos_inv_x1"),
    (".subckt ogris_cmos_inv_x1 A Y VDD VSS\nMMN0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n",
     "cannot read device line"),
])
def test_lvs_with_a_garbled_reference_netlist_fails(tmp_path, text, error):
    """An empty reference netlist, one without the cell's .subckt, one with a device line of three
    terminals: a mismatch with one line naming the file, before the kit's script runs."""
    from ogris.layout import build_gds
    cdl = tmp_path / "ogris_cmos_inv_x1.cdl"
    cdl.write_text(text)
    name = "ogris_cmos_inv_x1"
    res = run_lvs(build_gds(name, tmp_path), cdl, name, tmp_path / "lvs", pins(name))
    assert not res.match and len(res.problems) == 1 and re.search(rf"{cdl}: {error}", res.problems[0]), res.problems


def test_drc_result_is_clean_only_with_no_marker():
    """DrcResult.clean: no rule with a marker is clean; one marker of one rule, or several, is not."""
    from ogris.verify.drc import DrcResult
    assert DrcResult("t").clean and DrcResult("t", {"M1.b": 0}).clean
    for counts in ({"M1.b": 1}, {"M1.b": 0, "Gat.b": 1}, {"M1.b": 2, "Gat.b": 3}):
        assert not DrcResult("t", counts).clean, counts


def test_a_marker_between_two_placements_counts_for_both(tmp_path, monkeypatch):
    """A marker in the top cell that spans two placements belongs to both (its centre lies in one);
    a marker of no area (a point) belongs to the placement that holds it; one outside every placement
    is "(elsewhere)"; a marker reported inside a cell is that cell's. The kit's script is stood in for
    by its parsed result."""
    from ogris.verify import drc
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("qa")
    placements = {"left": kdb.DBox(0, 0, 10, 5.04), "right": kdb.DBox(10, 0, 20, 5.04), "far": kdb.DBox(30, 0, 40, 5.04)}
    markers = [("M1.b", kdb.DBox(8, 1, 11, 2), "qa"), ("Gat.b", kdb.DBox(15, 3, 15, 3), "qa"),
               ("M1.a", kdb.DBox(50, 0, 51, 1), "qa"), ("Cnt.a", kdb.DBox(31, 1, 32, 2), "ogris_tap")]
    monkeypatch.setattr(drc, "run_drc", lambda gds, top, run_dir: drc.DrcResult(top, {}, markers))
    res = drc.check_many(ly, "qa", placements, tmp_path)
    assert res.by_cell == {"left": {"M1.b": 1}, "right": {"M1.b": 1, "Gat.b": 1}, "far": {},
                           "(elsewhere)": {"M1.a": 1}, "ogris_tap": {"Cnt.a": 1}}, res.by_cell


def test_a_ring_problem_spanning_two_placements_counts_for_both(monkeypatch):
    """rings.check_many attributes a problem as DRC markers are: one spanning two placements to both,
    one of no area to the placement that holds it, one outside every placement to "(elsewhere)". The
    check itself is stood in for by its result."""
    import types
    from ogris.verify import rings
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("qa")
    placements = {"left": kdb.DBox(0, 0, 10, 5.04), "right": kdb.DBox(10, 0, 20, 5.04), "far": kdb.DBox(30, 0, 40, 5.04)}
    res = types.SimpleNamespace(markers=[("open", kdb.Box(8000, 1000, 11000, 2000)), ("reach", kdb.Box(15000, 3000, 15000, 3000)),
                                         ("open", kdb.Box(50000, 0, 51000, 1000))], problems=["p1", "p2", "p3"])
    monkeypatch.setattr(rings, "check", lambda ly_, cell, framed=True: res)
    _, out = rings.check_many(ly, "qa", placements)
    assert out == {"left": [("open", "p1")], "right": [("open", "p1"), ("reach", "p2")], "far": [],
                   "(elsewhere)": [("open", "p3")]}, out


def test_a_layout_pin_without_its_label_is_a_port_mismatch(tmp_path):
    """ogris_cmos_inv_x1 drawn afresh with the label of its pin A removed: the kit's LVS pairs the
    schematic pin A with no layout pin; lvs.parse names that pin pair (a mismatch, never a crash)."""
    from ogris.layout import build_gds
    from ogris.schematic import netlist
    name = "ogris_cmos_inv_x1"
    ly = kdb.Layout()
    ly.read(str(build_gds(name, tmp_path)))
    labels = [s for s in ly.top_cell().shapes(ly.layer(*tech.layer("Metal1.text"))).each() if s.text.string == "A"]
    assert len(labels) == 1
    labels[0].delete()
    ly.write(str(tmp_path / "unlabelled.gds"))
    res = run_lvs(tmp_path / "unlabelled.gds", netlist(cells.CELLS[name], tmp_path), name, tmp_path / "lvs", pins(name))
    assert not res.match and "port mismatch: layout pin None / schematic pin A" in res.problems, res.problems
