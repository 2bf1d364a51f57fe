"""Post-layout (statement of work, Phase 1 and CI): kpex 2.5D netlists of every cell, benches on them, Verilog models.

- every extracted netlist is non-trivial: the registry's devices (total width per model and gate
  node) and a named parasitic capacitance on the output above zero;
- the bench reproduces closed-form calculations on a known RC load (ideal switches, R = 10 kOhm,
  C = 10 fF): delay tau*ln2, 20-80 % slew tau*ln4, dynamic power C*VDD^2*f, leakage VDD^2/Roff;
- every cell with a layout and logic matches its Verilog model at tt and ss, post-layout, FO4 of
  sg13g2_inv_<drive> on each output (tie cells: a one-state walk, i.e. a DC check of the output
  level against 20 %/80 % of VDD); the tap and fill cells, with no logic and no device, get the
  stated DC test instead: at most 1 pA from VDD to VSS on their extracted netlists at tt and ss;
- a copy of ogris_cmos_inv_x1 whose output Metal1 column is cut away from the drain contacts fails.
"""
import math
import os
from concurrent.futures import ProcessPoolExecutor

import klayout.db as kdb
import pytest

from conftest import require

from ogris import cells
from ogris.cells import CELLS, Cell
from ogris.sim import bench, dc, spice
from ogris.sim.latch import VERILOG_STOP_S
from ogris.verify import pex
from ogris.verify.tools import run_stopped
from ogris.views import verilog

LOGIC = [n for n in cells.with_layout() if CELLS[n].combinational]   # latches: tests below
assert len(LOGIC) >= 36, LOGIC      # inv, buf, clkbuf x 3 topologies x 4 drives, and the tie cells
COMBINATIONAL = [n for n, c in CELLS.items() if c.combinational]
SEQUENTIAL = [n for n, c in CELLS.items() if c.sequential]
assert len(COMBINATIONAL) >= len(LOGIC) and len(SEQUENTIAL) >= 4, (COMBINATIONAL, SEQUENTIAL)   # no empty parametrize
KIT = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]
JOBS = len(os.sched_getaffinity(0))


def _extract(name):
    return name, str(bench.extracted(name, echo=lambda *a: None))


@pytest.fixture(scope="module")
def netlists():
    """Extracted netlist of every logic cell and of the kit inverters (the loads), in parallel."""
    with ProcessPoolExecutor(max_workers=JOBS) as ex:
        return dict(ex.map(_extract, LOGIC + KIT))


def _functional(args):
    name, corner, net, load = args
    cell = bench.cell_record(name)
    return (name, corner), bench.functional(cell, net, corner, load, vdd1=bench.vdd1_for(cell, corner))


@pytest.fixture(scope="module")
def functional(netlists):
    """The truth-table walk of every logic cell at tt and ss, on the netlists extracted above."""
    tasks = [(n, c, netlists[n], netlists[bench.load_name(CELLS[n])]) for n in LOGIC for c in ("tt", "ss")]
    with ProcessPoolExecutor(max_workers=JOBS) as ex:
        return dict(ex.map(_functional, tasks))


@pytest.mark.parametrize("name", [n for n in LOGIC if CELLS[n].devices] + KIT)
def test_extracted_netlist_nontrivial(netlists, name):
    net = netlists[name]
    cell = bench.cell_record(name)
    out = [p for p, d in cell.pins if d == "out"][0]
    pins = pex.pins(net, name)
    assert set(pins) == {p for p, _ in cell.pins}, pins
    lines = [l.split() for l in open(net) if l[:1] in "Xx"]
    if cell.devices:   # ours: same total width per (model, gate net) as the registry
        want, got = {}, {}
        for d in cell.devices:
            k = (d.model, d.g.upper() if d.g in pins else "int")
            want[k] = want.get(k, 0) + d.w * d.ng
        for w in lines:
            k = (w[5], w[2] if w[2] in pins else "int")
            wid = next(float(t[2:]) for t in w if t.startswith("w="))
            got[k] = got.get(k, 0) + round(wid * 1e9)
        assert got == want
    else:
        assert lines
    bad = bench.output_cap_problems(net, out)
    assert not bad, f"{name}: {bad}"


def test_output_cap_limit_just_inside_and_just_past(tmp_path):
    """output_cap_problems on a netlist whose output carries 0.0505 fF (passes) or 0.0495 fF (fails),
    1 % either side of the stated C_OUT_MIN of 0.05 fF, or 0.05 fF itself (fails: strictly above),
    in two capacitors; the capacitance of other nets does not count."""
    for c, ok in ((0.0505, True), (0.0495, False), (0.05, False)):
        net = tmp_path / f"c{c}.spice"
        net.write_text(f".subckt c A Y VDD VSS\nC1 Y VSS {c / 2:.6g}f\nC2 VDD Y {c / 2:.6g}f\nC3 A VSS 1f\n.ends\n")
        assert (bench.output_cap_problems(net, "Y") == []) == ok, (c, bench.output_cap_problems(net, "Y"))


def test_bench_reproduces_rc_closed_form(tmp_path):
    """Ideal switches (Ron = R, Roff) charge and discharge C: every figure has a closed form."""
    R, C, roff = 10e3, 10e-15, 1e9
    net = tmp_path / "rc_inv.spice"
    net.write_text(f""".subckt rc_inv A Y VDD VSS
.model swm sw vt=0.6 vh=0 ron={R} roff={roff}
sp Y VDD VDD A swm
sn Y VSS A VSS swm
cl Y VSS {C}
.ends rc_inv
""")
    cell = Cell("rc_inv", "test", "inv", 1, (("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
                logic="Y = ~A")
    r = bench.measure(cell, net, "tt", settings={"fanout": 0})   # tt: VDD 1.2 V, switches at VDD/2
    want = bench.rc_expected(R, C, roff, 1.2, bench.SETTINGS["freq"])
    print({k: (r[k], v) for k, v in want.items() if k != "leakage"}, [x["power"] for x in r["leakage"]], want["leakage"])
    assert len(r["leakage"]) == 2      # both input states
    bad = bench.rc_problems(r, want)
    assert not bad, bad


def test_rc_limits_just_inside_and_just_past():
    """rc_problems at the stated RC_TOL of 1 %: each figure and each state's leakage 0.99 % off passes,
    1.01 % off fails, above and below (literal fractions 0.0099 and 0.0101)."""
    want = bench.rc_expected(10e3, 10e-15, 1e9, 1.2, bench.SETTINGS["freq"])
    exact = {**{k: v for k, v in want.items() if k != "leakage"},
             "leakage": [{"state": {"A": a}, "power": want["leakage"]} for a in (0, 1)]}
    assert bench.rc_problems(exact, want) == []
    for side in (1, -1):
        for k in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "power_dyn"):
            assert bench.rc_problems({**exact, k: want[k] * (1 + side * 0.0099)}, want) == [], k
            bad = bench.rc_problems({**exact, k: want[k] * (1 + side * 0.0101)}, want)
            assert len(bad) == 1 and bad[0].startswith(k), bad
        for i in (0, 1):
            for f, n in ((0.0099, 0), (0.0101, 1)):
                leak = [dict(x) for x in exact["leakage"]]
                leak[i]["power"] = want["leakage"] * (1 + side * f)
                bad = bench.rc_problems({**exact, "leakage": leak}, want)
                assert len(bad) == n and (not n or f"'A': {i}" in bad[0]), (i, f, bad)
    assert bench.rc_problems({**exact, "leakage": []}, want) == ["no leakage state"]


def test_read_level_at_the_thresholds():
    """read_level with the thresholds of both benches (as their walks pass them), at the stated 1 from
    0.8 x VDD up, 0 from 0.2 x VDD down, X between, written as literal fractions: on each threshold,
    and 1 % of the 0.2 x VDD band (0.002 x VDD: 2.4 mV at 1.2 V) either side of it."""
    from ogris.sim import latch
    for s in (bench.SETTINGS, latch.SETTINGS):
        lo, hi = s["vlo"], s["vhi"]
        for vdd in (1.2, 1.08):
            d = 0.002 * vdd
            assert bench.read_level(0.8 * vdd, vdd, lo, hi) == 1 and bench.read_level(0.8 * vdd + d, vdd, lo, hi) == 1
            assert bench.read_level(0.8 * vdd - d, vdd, lo, hi) == "X" and bench.read_level(0.2 * vdd + d, vdd, lo, hi) == "X"
            assert bench.read_level(0.2 * vdd, vdd, lo, hi) == 0 and bench.read_level(0.2 * vdd - d, vdd, lo, hi) == 0
    assert bench.read_level(None, 1.2) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_the_slowest_in_both_orders(order):
    """bench.worst_arc gives a cell's delay, slews and energy: the arc with the largest rise + fall
    delay, whichever order the arcs come in (A->Y has the single slowest edge, B->Y the larger sum)."""
    arcs = {"A->Y": {"delay_rise": 30e-12, "delay_fall": 50e-12}, "B->Y": {"delay_rise": 40e-12, "delay_fall": 45e-12},
            "C->Y": {"delay_rise": 10e-12, "delay_fall": 12e-12}}
    assert bench.worst_arc(dict(list(arcs.items())[::order])) == "B->Y"


def _goal_row(cell, kit, delay, leak, drive=1):
    return {"cell": cell, "kit": kit, "drive": drive, "layout": True, "delay": delay, "leak": leak,
            "leak_states": [f"A={k}" for k in range(len(leak))]}


def test_cmos_kit_goal_just_inside_and_just_past():
    """compare.goal_verdicts: delay within DELAY_TOL (the stated 5 %) either side, leakage at most
    kit x (1 + LEAK_TOL) (the stated 0.1 %) in each state, as literal figures 1 % of the tolerance
    inside and past: a delay of 104.95 / 95.05 ps against the kit's 100 ps passes, 105.05 / 94.95 ps
    fails; a leakage of kit x 1.00099 passes, kit x 1.00101 fails, kit x (1 + 0.001) on the limit
    (<=) passes; unequal state lists refused."""
    from ogris import compare
    kit = _goal_row("sg13g2_inv_1", True, 100.0, [50.0, 80.0])
    verdict = lambda delay, leak: compare.goal_verdicts([_goal_row("ogris_cmos_inv_x1", False, delay, leak), kit])
    for inside, past in ((104.95, 105.05), (95.05, 94.95)):
        assert verdict(inside, [50.0, 80.0])[0]["delay_ok"] is True
        assert verdict(past, [50.0, 80.0])[0]["delay_ok"] is False
    for i in (0, 1):
        leak = [50.0, 80.0]
        leak[i] *= 1.00099
        assert verdict(100.0, leak)[0]["leak_ok"] is True
        leak[i] = kit["leak"][i] * (1 + 0.001)
        assert verdict(100.0, leak)[0]["leak_ok"] is True
        leak[i] = kit["leak"][i] * 1.00101
        assert verdict(100.0, leak)[0]["leak_ok"] is False
    assert verdict(100.0, [10.0, 10.0])[0]["leak_ok"] is True
    with pytest.raises(ValueError):
        compare.leak_ok([50.0], [50.0, 80.0])
    with pytest.raises(ValueError):
        verdict(100.0, [50.0, 80.0, 1.0])


def test_cmos_kit_goal_without_its_kit_cell_or_a_figure_fails_naming_it():
    """Removed input: a drive whose kit cell is not among the rows (the kit has every drive), an
    empty leakage list, a delay missing: one ValueError naming it, never a row 'not compared'."""
    from ogris import compare
    kit = _goal_row("sg13g2_inv_1", True, 100.0, [50.0, 80.0])
    ours = _goal_row("ogris_cmos_inv_x2", False, 100.0, [1.0, 1.0], drive=2)
    for call in (lambda: compare.goal_verdicts([ours, kit]), lambda: compare.goal([ours, kit])):
        with pytest.raises(ValueError, match="no kit cell sg13g2_inv_2 to compare ogris_cmos_inv_x2"):
            call()
    with pytest.raises(ValueError, match="leakage of 0 states"):
        compare.leak_ok([], [])
    with pytest.raises(ValueError, match="delay avg of our cell: missing"):
        compare.delay_ok(None, 100.0)


@pytest.mark.parametrize("bad", [float("nan"), "12.5 ps", float("inf"), True])
def test_cmos_kit_goal_with_a_figure_not_a_number_fails_naming_it(bad):
    """Garbled input: a delay or a leakage that is not a finite number (or a kit delay of 0), in
    either cell: one ValueError naming the figure, never a verdict."""
    from ogris import compare
    for call, word in ((lambda: compare.delay_ok(bad, 100.0), "delay avg of our cell"),
                       (lambda: compare.delay_ok(100.0, bad), "delay avg of the kit cell"),
                       (lambda: compare.leak_ok([50.0, bad], [50.0, 80.0]), "leakage of our cell, state 2"),
                       (lambda: compare.leak_ok([50.0, 80.0], [bad, 80.0]), "leakage of the kit cell, state 1")):
        with pytest.raises(ValueError, match=word):
            call()
    with pytest.raises(ValueError, match="a positive number"):
        compare.delay_ok(100.0, 0.0)


# ---- the latch rows of `ogris compare`: QPAR and node spacing ----

# Shah, Gupta, Waltl, "High-performance radiation hardened NMOS only Schmitt Trigger based latch
# designs", Table 2, the reference latch: Qcrit 4.755 fC, dynamic power 6.425 uW, t_setup 0.750 ns,
# t_CLK-Q 0.166 ns, area 2.295 um2, QPAR 0.352 fC/(uW ns um2) = 0.352e-3 fC/(uW ps um2)
REF_LATCH = {"qcrit": 4.755, "p_dyn": 6.425e-6, "setup": 750e-12, "g_q": 166e-12, "area": 2.295}


def _latch_result(setup=(750e-12, 750e-12), g_q=(166e-12, 166e-12), p_dyn=6.425e-6, area=2.295):
    """Figures of ogris.sim.latch's measure (SI units, area in um2); D->Q, hold, pulse and leakage
    of no importance here."""
    return {"d_q_rise": 100e-12, "d_q_fall": 110e-12, "g_q_rise": g_q[0], "g_q_fall": g_q[1],
            "setup_rise": setup[0], "setup_fall": setup[1], "hold_rise": 10e-12, "hold_fall": 20e-12,
            "pulse": 90e-12, "power_dyn": p_dyn, "leakage": [{"power": 1e-10, "state": {"Q": 0, "D": 0}}],
            "area": area}


def _latch_row(r, qc=4.755, spacing=(0.5, ("X", "Y"))):
    from ogris import compare
    return compare._latch_row("ogris_cmos_lat_x1", False, r, qc, "n1, Q=0" if qc else "no flip below Q_max", spacing)


def test_latch_qpar_reproduces_the_documents_reference_latch():
    """The QPAR of a latch row on the document's reference latch (Table 2): 0.352 per ns, so
    0.352e-3 fC/(uW*ps*um2), to the table's three digits; each term doubled (Qcrit, power, setup,
    GATE->Q, area) moves it out; the table shows it in the QPAR column."""
    from ogris import compare
    row = _latch_row(_latch_result())
    assert row["qpar"] * 1000 == pytest.approx(0.352, abs=5e-4)
    cells_ = compare._latch_cells(row)
    assert len(cells_) == len(compare.LAT_COLS) and compare.LAT_COLS[-1] == "QPAR [fC/(uW*ps*um2)]"
    assert cells_[-2:] == ["0.50 (X-Y)", "0.000352"]
    for twice in (_latch_row(_latch_result(), qc=2 * 4.755), _latch_row(_latch_result(p_dyn=2 * 6.425e-6)),
                  _latch_row(_latch_result(setup=(1500e-12, 1500e-12))),
                  _latch_row(_latch_result(g_q=(332e-12, 332e-12))), _latch_row(_latch_result(area=2 * 2.295))):
        assert twice["qpar"] * 1000 != pytest.approx(0.352, abs=5e-4)


@pytest.mark.parametrize("setup_order", [1, -1])
@pytest.mark.parametrize("g_q_order", [1, -1])
def test_latch_qpar_delay_is_the_larger_setup_plus_the_larger_gate_to_q(setup_order, g_q_order):
    """t_delay of a latch's QPAR = max(setup rise, fall) + max(GATE->Q rise, fall), whichever of
    rise and fall is the larger (the document's t_setup + t_CLK-Q): 750 + 166 ps, never a smaller one."""
    from ogris import compare
    setup, g_q = (750e-12, 600e-12)[::setup_order], (166e-12, 120e-12)[::g_q_order]
    row = _latch_row(_latch_result(setup=setup, g_q=g_q))
    assert compare.latch_delay(row["setup"], row["g_q"]) == pytest.approx(916.0)
    assert row["qpar"] * 1000 == pytest.approx(0.352, abs=5e-4)
    assert ("t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall) [ps]"
            in compare.header("tt", [row]))


def test_latch_row_without_a_qcrit_or_a_second_sensitive_net_states_it(tmp_path):
    """Removed input: no Qcrit (no flip) gives QPAR 'missing (no Qcrit)'; a layout with one
    sensitive net (pex.node_spacing: none) gives the node spacing 'n/a (one sensitive node)'."""
    from ogris import compare
    gds = _spacing_gds(tmp_path, second=False)
    row = _latch_row(_latch_result(), qc=None, spacing=pex.node_spacing(gds, "SPACING"))
    assert row["qpar"] is None
    assert compare._latch_cells(row)[-3:] == ["no flip below Q_max", "n/a (one sensitive node)", "missing (no Qcrit)"]


def test_latch_report_holds_the_latch_tables_and_no_kit_goal(tmp_path, monkeypatch):
    """compare.report for the latches (its clean run and the rows stood in for): per corner the
    latch header and table with node spacing and QPAR, no inverter ratios and no kit goal (the
    goals hold none for latches)."""
    import subprocess
    from ogris import build, compare
    monkeypatch.setattr(build, "BUILD", tmp_path)
    monkeypatch.setattr(compare, "run_stopped", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", "x re-run\n"))
    monkeypatch.setattr(compare, "collect", lambda *a, **k: [_latch_row(_latch_result())])
    compare.report(tmp_path / "compare-lat.md", "lat", jobs=1)
    text = (tmp_path / "compare-lat.md").read_text()
    assert text.count("| " + " | ".join(compare.LAT_COLS) + " |") == 2 and text.count("| 0.50 (X-Y) | 0.000352 |") == 2
    assert text.count("t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall) [ps]") == 2
    assert "goal" not in text.lower() and "area ratio" not in text


def _spacing_gds(tmp_path, second=True):
    """A deliberate test layout (not a cell): strip A, a gate between VSS and net X; strip B (with
    `second`), 300 nm right of and 400 nm above X, a gate between net Y and VDD; a diffusion without
    a gate 150 nm right of X. Sensitive nets: X and Y, 500 nm apart (Euclidean); VSS is 130 nm from
    X across its gate and the ungated diffusion 150 nm from it, neither sensitive."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("SPACING")
    L = {k: ly.layer(*v) for k, v in (("activ", (1, 0)), ("gatpoly", (5, 0)), ("cont", (6, 0)), ("m1", (8, 0)),
                                      ("lbl", (8, 25)))}

    def strip(x, y, left, right):        # Activ 1000 x 400 nm, a 130 nm gate at 450 nm, both sides named
        top.shapes(L["activ"]).insert(kdb.Box(x, y, x + 1000, y + 400))
        top.shapes(L["gatpoly"]).insert(kdb.Box(x + 450, y - 200, x + 580, y + 600))
        for cx, name in ((x + 150, left), (x + 750, right)):
            top.shapes(L["cont"]).insert(kdb.Box(cx, y + 120, cx + 160, y + 280))
            top.shapes(L["m1"]).insert(kdb.Box(cx - 50, y + 70, cx + 210, y + 330))
            top.shapes(L["lbl"]).insert(kdb.Text(name, kdb.Trans(cx + 80, y + 200)))

    strip(0, 0, "VSS", "X")                                   # X: x 580..1000, y 0..400
    top.shapes(L["activ"]).insert(kdb.Box(1150, 0, 1250, 400))
    if second:
        strip(1300, 800, "Y", "VDD")                          # Y: x 1300..1750, y 800..1200
    ly.write(str(tmp_path / "spacing.gds"))
    return tmp_path / "spacing.gds"


def test_node_spacing_of_a_layout_with_a_known_distance(tmp_path):
    """pex.node_spacing on the test layout above: 0.5 um between X and Y (Euclidean, not the
    projection 0.3 or 0.4), supplies and the ungated diffusion left out; a cell not in the GDS is
    one RuntimeError naming it."""
    gds = _spacing_gds(tmp_path)
    d, pair = pex.node_spacing(gds, "SPACING")
    assert d == pytest.approx(0.5, abs=1e-6) and pair == ("X", "Y")
    with pytest.raises(RuntimeError, match="cell 'ogris_cmos_lat_x1' not in"):
        pex.node_spacing(gds, "ogris_cmos_lat_x1")


def _lvs_spacing(lvsdb, top):
    """An independent node spacing: the kit LVS's devices (its deck's recognition and connectivity),
    the source/drain terminal boxes of every net not a supply, the smallest Euclidean box-to-box
    distance between two different nets (um)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    boxes = {}
    for dev in lvs.netlist().circuit_by_name(top).each_device():
        for t in ("S", "D"):
            tid = dev.device_class().terminal_id(t)
            net = dev.net_for_terminal(tid).expanded_name()
            for region in lvs.shapes_of_terminal(dev.terminal_ref(tid)).values():
                assert all(p.is_box() for p in region.each()), (top, dev.expanded_name(), t)
                if net not in pex.SUPPLY_NETS:
                    boxes.setdefault(net, []).extend(p.bbox() for p in region.each())
    gap = lambda a, b: math.hypot(max(0, b.left - a.right, a.left - b.right),
                                  max(0, b.bottom - a.top, a.bottom - b.top))
    names = sorted(boxes)
    assert len(names) >= 2, (top, names)
    d = min(gap(a, b) for i, m in enumerate(names) for n in names[i + 1:] for a in boxes[m] for b in boxes[n])
    return d * lvs.internal_layout().dbu


@pytest.mark.parametrize("name", [n for n in SEQUENTIAL if CELLS[n].has_layout])
def test_latch_node_spacing_against_the_kit_lvs(tmp_path, name):
    """The node spacing of each latch's layout (drawn afresh) equals the independent measurement on
    the kit LVS's own devices of that layout (the LVS must match)."""
    from conftest import pins
    from ogris.layout import build_gds
    from ogris.schematic import netlist
    from ogris.verify.lvs import run_lvs
    gds = build_gds(name, tmp_path)
    res = run_lvs(gds, netlist(CELLS[name], tmp_path), name, tmp_path / "lvs", pins(name))
    assert res.match, res.problems
    d, pair = pex.node_spacing(gds, name)
    assert d == pytest.approx(_lvs_spacing(tmp_path / "lvs" / f"{name}.lvsdb", name), abs=1e-6), (d, pair)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", LOGIC)
def test_functional_match_postlayout(functional, name, corner):
    res = functional[(name, corner)]
    assert res["ok"], f"{name} at {corner}: {res['error'] or res['rows']}"
    assert res["rows"]
    ins = [p for p, d in CELLS[name].pins if d == "in"]
    assert ins or CELLS[name].function in ("tiehi", "tielo"), name
    for p in ins:   # the walk took every input through both values
        assert {row[0][p] for row in res["rows"]} == {0, 1}


# cells with no logic and no pin but the rails (tap, fill): the stated DC test instead of the walk
RAILS_ONLY = [n for n in cells.with_layout() if not CELLS[n].combinational and not CELLS[n].sequential]
assert len(RAILS_ONLY) >= 4 and all(not CELLS[n].devices for n in RAILS_ONLY), RAILS_ONLY


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", RAILS_ONLY)
def test_no_logic_cell_draws_no_rail_current(name, corner):
    """The statement of work's stated DC test for a cell with no logic: on its extracted netlist
    (klayout-pex, no device in it: the extraction refuses one), at most dc.RAIL_CURRENT_MAX (1 pA)
    flows from VDD to VSS at the corner's VDD."""
    net = bench.extracted(name, echo=lambda *a: None)
    i = dc.rail_current(net, name, corner)
    print(f"{name} {corner}: {i * 1e12:.4g} pA")
    assert dc.rail_current_problems(i) == []


@pytest.mark.parametrize("amps, passes", [(0.99e-12, True), (1.01e-12, False)])
def test_rail_current_just_inside_and_just_past(tmp_path, amps, passes):
    """A resistor between the rails of a copy of the extracted fill cell that draws 0.99 pA at tt
    passes the DC test, one that draws 1.01 pA fails it, 1 % either side of the stated
    RAIL_CURRENT_MAX of 1 pA (the simulation and the limit together); 1 pA itself (at most) passes."""
    assert dc.rail_current_problems(1e-12) == []
    name = "ogris_fill_1"
    text = bench.extracted(name, echo=lambda *a: None).read_text()
    r = spice.corner("tt")[1] / amps
    copy = tmp_path / f"{name}.pex.spice"
    copy.write_text(text.replace(f".ends {name}", f"Rleak VDD VSS {r:.6e}\n.ends {name}"))
    i = dc.rail_current(copy, name, "tt")
    assert i == pytest.approx(amps, rel=1e-3)
    assert (dc.rail_current_problems(i) == []) is passes


@pytest.mark.parametrize("name, devices, word", [("ogris_fill_1", True, "has no devices"),
                                                  ("ogris_cmos_inv_x1", False, "the cell has none")])
def test_extraction_refuses_a_netlist_unlike_the_cell(tmp_path, name, devices, word):
    """The extraction judges the device count: a cell with devices whose extracted netlist has none
    (a fill told it has devices), and one without whose netlist has some, are errors."""
    gds, _ = pex.gds_for(name)
    with pytest.raises(RuntimeError, match=word):
        pex.extract(gds, name, tmp_path, devices=devices)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.5 pA", None])
def test_rail_current_not_a_number_fails_naming_it(bad):
    (p,) = dc.rail_current_problems(bad)
    assert "not a number" in p


def test_rail_current_without_its_netlist_or_subckt_fails(tmp_path):
    """A netlist that is not there, or one without the cell's .subckt, is an error naming it; a
    garbled netlist (a line ngspice cannot read) fails the run, never a zero."""
    with pytest.raises((RuntimeError, ValueError, FileNotFoundError)):
        dc.rail_current(tmp_path / "missing.pex.spice", "ogris_fill_1", "tt")
    other = tmp_path / "other.spice"
    other.write_text(".subckt ogris_fill_2 VDD VSS\nC1 VDD VSS 1f\n.ends ogris_fill_2\n")
    with pytest.raises((RuntimeError, ValueError), match="ogris_fill_1"):
        dc.rail_current(other, "ogris_fill_1", "tt")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ogris_fill_1 VDD VSS\nR1 VDD VSS not_a_number\n.ends ogris_fill_1\n")
    with pytest.raises(RuntimeError):
        dc.rail_current(garbled, "ogris_fill_1", "tt")


def test_cut_output_fails_functional(tmp_path):
    name = "ogris_cmos_inv_x1"
    src = bench.gds_for(name)[0]
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(name)
    lbl = next(s for s in top.shapes(ly.layer(8, 25)).each() if s.is_text() and s.text_string == "Y")
    pt = kdb.Box(lbl.text_pos, lbl.text_pos)
    cont = kdb.Region(top.shapes(ly.layer(6, 0))).sized(250)
    cut = 0
    for layer in ((8, 0), (8, 2)):   # the Y column, drawn and pin: cut away around every contact
        shapes = top.shapes(ly.layer(*layer))
        col = [s for s in shapes.each() if s.is_box() or s.is_polygon()]
        col = [s for s in col if s.bbox().overlaps(pt) or s.bbox().contains(lbl.text_pos)]
        for s in col:
            keep = kdb.Region(s.polygon) - cont
            shapes.erase(s)
            shapes.insert(keep)
            cut += 1
    assert cut >= 2
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    net = pex.extract(gds, name, tmp_path / "pex")
    assert "Y" in pex.pins(net, name)
    # the drains are now on a net other than Y
    drains = {w[1] for w in (l.split() for l in open(net)) if w[:1] and w[0][0] in "Xx"}
    assert "Y" not in drains
    load = bench.extracted("sg13g2_inv_1", echo=lambda *a: None)
    res = bench.functional(CELLS[name], net, "tt", load)
    assert not res["ok"], res
    good = bench.functional(CELLS[name], bench.extracted(name, echo=lambda *a: None), "tt", load)
    assert good["ok"], good


def test_nstvb_buffer_with_a_weak_stage1_fails_functional(tmp_path):
    """A fault the sizing study once made: the NST-VB x2 buffer with the CMOS buffer's one stage-1 finger
    against its 3 booster fingers cannot pull the booster over (X stays low): the post-layout walk
    fails it, while the registry's cell (ogris_cells_hardened.nstvb_stage1_fingers) passes."""
    from dataclasses import replace
    from ogris import cells_hardened as H
    from ogris.layout import generators
    base = CELLS["ogris_nstvb_buf_x2"]
    assert base.params["stage1"] >= H.nstvb_stage1_fingers(2) > 1
    devs = tuple(replace(d, ng=1) if d.name in ("MN0", "MP0") else d for d in base.devices)
    weak = replace(base, name="weak_nstvb_buf_x2", devices=devs, params={**base.params, "stage1": 1})
    gds = tmp_path / f"{weak.name}.gds"
    generators()[weak.generator](weak).write(str(gds))
    net = pex.extract(gds, weak.name, tmp_path / "pex")
    load = bench.extracted(bench.load_name(base), echo=lambda *a: None)
    res = bench.functional(weak, net, "tt", load, vdd1=bench.vdd1_for(weak, "tt"))
    assert not res["ok"], res
    good = bench.functional(base, bench.extracted(base.name, echo=lambda *a: None), "tt", load,
                            vdd1=bench.vdd1_for(base, "tt"))
    assert good["ok"], good


def _icarus(tb, tmp_path, timeout=VERILOG_STOP_S):
    """vvp's output of the testbench lines tb, compiled by iverilog: each run with its stop (a
    stopped run fails naming the tool), a non-zero exit fails."""
    (tmp_path / "tb.v").write_text("\n".join(tb))
    for cmd in (["iverilog", "-o", str(tmp_path / "tb"), str(tmp_path / "tb.v")], ["vvp", str(tmp_path / "tb")]):
        p = run_stopped(cmd, "the Verilog model test", timeout, capture_output=True, text=True)
        assert p.returncode == 0, f"{cmd[0]} exit {p.returncode}: {p.stderr[-1000:]}"
    return p.stdout


@pytest.mark.parametrize("name", COMBINATIONAL)
def test_verilog_model_committed_and_simulates(tmp_path, name):
    """lib/verilog/<cell>.v equals the generated model, and iverilog agrees with its truth table."""
    cell = CELLS[name]
    text = verilog.module(cell)
    assert (verilog.VDIR / f"{name}.v").read_text() == text, "run python -m ogris.views.verilog"
    ins, outs, rows = verilog.truth_table(text)
    require("iverilog")
    require("vvp")
    tb = [text, "module tb;", *(f"  reg {p};" for p in ins), *(f"  wire {p};" for p in outs),
          f"  {name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "  initial begin"]
    for env, _ in rows:
        tb += [f"    {p} = {v};" for p, v in env.items()]
        tb += ["    #1;", f'    $display("ROW{"".join(" %b" for _ in outs)}"{"".join(", " + o for o in outs)});']
    tb += ["  end", "endmodule", ""]
    got = [l.split()[1:] for l in _icarus(tb, tmp_path).splitlines() if l.startswith("ROW")]
    assert rows and got == [[str(res[o]) for o in outs] for _, res in rows]


# write 1, hold it while D toggles, write 0 (and follow D while transparent), hold it while D toggles
LATCH_STEPS = [{"GATE": g, "D": d} for g, d in
               ((1, 1), (0, 1), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 1))]


def _simulate_latch(text, name, tmp_path):
    """Q after each of LATCH_STEPS, by iverilog on the model text."""
    require("iverilog")
    require("vvp")
    tb = [text, "module tb;", "  reg D, GATE;", "  wire Q;", f"  {name} dut (.D(D), .GATE(GATE), .Q(Q));",
          "  initial begin"]
    for env in LATCH_STEPS:
        tb += [f"    GATE = {env['GATE']}; D = {env['D']};", "    #1;", '    $display("ROW %b", Q);']
    tb += ["  end", "endmodule", ""]
    return [l.split()[1] for l in _icarus(tb, tmp_path).splitlines() if l.startswith("ROW")]


@pytest.mark.parametrize("name", SEQUENTIAL)
def test_latch_model_committed_and_simulates(tmp_path, name):
    """lib/verilog/<latch>.v equals the generated model; iverilog follows D while GATE = 1 and holds
    while GATE = 0, as Cell.sequential says; the model has no truth table."""
    cell = CELLS[name]
    text = verilog.module(cell)
    assert (verilog.VDIR / f"{name}.v").read_text() == text, "run python -m ogris.views.verilog"
    want = [str(q) for q in verilog.latch_reference(cell.sequential, LATCH_STEPS)]
    assert want == list("111110100001")
    assert _simulate_latch(text, name, tmp_path) == want
    with pytest.raises(ValueError, match="no truth table"):
        verilog.truth_table(text)


def test_latch_model_with_swapped_d_and_gate_fails(tmp_path):
    """Planted fault: the model with D and GATE swapped disagrees with the latch reference."""
    cell = CELLS["ogris_cmos_lat_x1"]
    text = verilog.module(cell).replace("always @(D or GATE)", "always @(GATE or D)")
    text = text.replace("if (GATE == 1'b1) Q = D;", "if (D == 1'b1) Q = GATE;")
    assert "Q = GATE" in text
    want = [str(q) for q in verilog.latch_reference(cell.sequential, LATCH_STEPS)]
    assert _simulate_latch(text, cell.name, tmp_path) != want


def test_unknown_corner_and_function_errors():
    from ogris import compare
    with pytest.raises(ValueError, match=r"valid corners: typ_1p20V_25C \(tt\), slow_1p08V_125C \(ss\)"):
        bench.cached("measure", "ogris_cmos_inv_x1", "xx")
    assert compare.main(["--function", "inv", "--corner", "xx"]) == 2
    assert compare.main(["--function", "nand9"]) == 2


# ---- removed and garbled input of the RC proof, the read level and the output parasitic ----

RC_CELL = Cell("rc_inv", "test", "inv", 1, (("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")),
               logic="Y = ~A")
RC_NET = """.subckt rc_inv A Y VDD VSS
.model swm sw vt=0.6 vh=0 ron=10000.0 roff=1000000000.0
sp Y VDD VDD A swm
sn Y VSS A VSS swm
cl Y VSS 1e-14
.ends rc_inv
"""
# result lines of the RC bench's decks (measure: the arc, then the leakage of both input states),
# values of no importance: the stand-in ngspice prints them for every deck
RC_LINES = {"t_in_r": 1.26e-8, "t_in_f": 1.76e-8, "t_out_r": 1.77e-8, "t_out_f": 1.27e-8, "t_r20": 1.765e-8,
            "t_r80": 1.78e-8, "t_f80": 1.265e-8, "t_f20": 1.28e-8, "q_vdd": -1.44e-14, "q_in": 0.0,
            "ivdd_0": 1.44e-9, "ivdd_1": 1.44e-9}


def _rc_measure(tmp_path, monkeypatch, results, kind="measure"):
    from conftest import fake_ngspice
    fake_ngspice(tmp_path / "bin", monkeypatch, results)
    net = tmp_path / "rc_inv.spice"
    net.write_text(RC_NET)
    return getattr(bench, kind)(RC_CELL, net, "tt", settings={"fanout": 0})


def _without(d, key):
    return {k: v for k, v in d.items() if k != key}


def test_rc_proof_without_its_measurement_fails(tmp_path, monkeypatch):
    """The RC bench with a leakage state's line or an output crossing missing from ngspice's lines:
    one line naming it; a result without a figure or without leakage states: one problem each
    (never a pass)."""
    want = bench.rc_expected(10e3, 10e-15, 1e9, 1.2, bench.SETTINGS["freq"])
    r = _rc_measure(tmp_path, monkeypatch, RC_LINES)
    assert len(r["leakage"]) == 2
    with pytest.raises(RuntimeError, match="ngspice printed no ivdd_1"):
        _rc_measure(tmp_path, monkeypatch, _without(RC_LINES, "ivdd_1"))
    with pytest.raises(RuntimeError, match=r"output never switched on arc A->Y \(missing \['t_out_r'\]\)"):
        _rc_measure(tmp_path, monkeypatch, _without(RC_LINES, "t_out_r"))
    exact = {**{k: v for k, v in want.items() if k != "leakage"},
             "leakage": [{"state": {"A": a}, "power": want["leakage"]} for a in (0, 1)]}
    assert bench.rc_problems(exact, want) == []
    assert bench.rc_problems(_without(exact, "delay_rise"), want) == ["delay_rise not measured"]
    assert bench.rc_problems(_without(exact, "leakage"), want) == ["no leakage state"]


def test_a_garbled_rc_measurement_fails(tmp_path, monkeypatch):
    """A leakage current that is not a number: one line naming it; a figure or a state's power that
    is NaN or text: one problem each."""
    want = bench.rc_expected(10e3, 10e-15, 1e9, 1.2, bench.SETTINGS["freq"])
    with pytest.raises(RuntimeError, match=r"ngspice result 'ivdd_0' is not a number \('1.44e-9A0'"):
        _rc_measure(tmp_path, monkeypatch, {**RC_LINES, "ivdd_0": "1.44e-9A0"})
    exact = {**{k: v for k, v in want.items() if k != "leakage"},
             "leakage": [{"state": {"A": a}, "power": want["leakage"]} for a in (0, 1)]}
    for bad, shown in ((float("nan"), "nan"), ("1.2e-11", "'1.2e-11'")):
        assert bench.rc_problems({**exact, "slew_fall": bad}, want) == \
            [f"slew_fall {shown}, closed form {want['slew_fall']:.5g}"]
        leak = [exact["leakage"][0], {"state": {"A": 1}, "power": bad}]
        p = bench.rc_problems({**exact, "leakage": leak}, want)
        assert len(p) == 1 and p[0].startswith("leakage {'A': 1}"), p


V_LINES = {"v_Y_0": 1.2, "v_Y_1": 0.0, "v_Y_2": 1.2}     # the walk A = 0, 1, 0 of an inverter


def test_functional_walk_without_a_read_level_fails(tmp_path, monkeypatch):
    """The truth-table walk with one output level missing from ngspice's lines, or none at all: the
    walk fails (that state reads nothing), with the error line when ngspice printed nothing."""
    assert _rc_measure(tmp_path, monkeypatch, V_LINES, "functional")["ok"]
    r = _rc_measure(tmp_path, monkeypatch, _without(V_LINES, "v_Y_1"), "functional")
    assert not r["ok"] and r["rows"][1][1]["Y"] == (0, None, None), r["rows"]
    r = _rc_measure(tmp_path, monkeypatch, "", "functional")
    assert not r["ok"] and r["error"].startswith("ngspice printed no results"), r


def test_a_garbled_read_level_fails(tmp_path, monkeypatch):
    """An output level that is not a number: the walk fails with one line naming it; NaN reads as
    nothing (the walk fails) and read_level of NaN is X."""
    r = _rc_measure(tmp_path, monkeypatch, {**V_LINES, "v_Y_1": "0.0.1"}, "functional")
    assert not r["ok"] and r["error"].startswith("ngspice result 'v_Y_1' is not a number ('0.0.1'"), r
    r = _rc_measure(tmp_path, monkeypatch, {**V_LINES, "v_Y_1": "nan"}, "functional")
    assert not r["ok"] and r["rows"][1][1]["Y"][2] is None, r["rows"]
    assert bench.read_level(float("nan"), 1.2) == "X"


def _cap_net(tmp_path, text):
    net = tmp_path / "c.spice"
    net.write_text(text)
    return net


CAP_NET = ".subckt c A Y VDD VSS\nC1 Y VSS 0.03f\nC2 VDD Y 0.03f\nC3 A VSS 1f\n.ends\n"


def test_output_cap_without_its_netlist_pin_or_caps_fails(tmp_path):
    """output_cap_problems with the netlist missing (raises naming it), the output pin missing from
    its .subckt, or no capacitor on the output: one problem naming it."""
    assert bench.output_cap_problems(_cap_net(tmp_path, CAP_NET), "Y") == []
    with pytest.raises(FileNotFoundError, match="missing.spice"):
        bench.output_cap_problems(tmp_path / "missing.spice", "Y")
    net = _cap_net(tmp_path, CAP_NET.replace("A Y VDD", "A VDD"))
    assert bench.output_cap_problems(net, "Y") == [f"{net}: no pin Y in its .subckt (ports A VDD VSS)"]
    net = _cap_net(tmp_path, "".join(l + "\n" for l in CAP_NET.splitlines() if not l.startswith(("C1", "C2"))))
    assert bench.output_cap_problems(net, "Y") == ["parasitic C on Y = 0 fF, not above 0.05 fF"]


@pytest.mark.parametrize("text, error", [
    ("", r"no \.subckt"),
    (CAP_NET[:CAP_NET.index("C2") + 7], "cannot read capacitor line 'C2 VDD'"),
    (CAP_NET.replace("0.03f", "0.03ff0"), "cannot read capacitor line 'C1 Y VSS 0.03ff0'"),
])
def test_a_garbled_output_cap_netlist_fails(tmp_path, text, error):
    """An empty netlist, one cut inside a capacitor line, a capacitance that is not a number: one
    line naming the netlist, never a sum without it."""
    net = _cap_net(tmp_path, text)
    with pytest.raises(RuntimeError, match=rf"{net}: {error}"):
        bench.output_cap_problems(net, "Y")
