"""Latch benches and charge study (statement of work, Phase 2 and Proof: swapping D and the clock must
fail the Verilog match).

Proofs: the extracted netlist (klayout-pex) of every latch of the registry (Cell.sequential)
matches its Verilog model (Icarus) over the step walk at tt and ss (write 0/1, transparent, hold
across GATE falling with D toggling), the statement of work's CI proof at a typical and a slow
corner. Each verdict agrees with the latch's `function` row of reports/qcrit-lat.md (walk_verdict):
a mismatch where the row says match, a match where it says MISMATCH (a stale row), a walk that did
not run, a report without the row or with a garbled cell, each fails; a row MISMATCH stays in as a
listed miss only while the walk still fails and goal latch_function_walk is NOT MET listing it (the
NST-VB latch at ss). The judgement is also tested on made-up rows. For every latch of the report at
tt and ss, a copy of its extracted netlist with D and GATE exchanged (tests/faults/netlists.py, a
deliberate test bug) fails the match while the netlist itself matches; where the netlist itself
is the listed miss the copy is not judged, and the case says so. The latch Qcrit harness: a
capacitor added on N1 (in a copy of the bench) raises Qcrit by about C x dV (so the bench strikes the storage node and judges the stored state),
a strike on the buffered output Q never loses the state (the flip criterion reads the stored state,
not the output glitch), and a state that cannot be held is refused.
"""
import dataclasses
import re
from pathlib import Path

import pytest

from conftest import require
from faults import netlists
from ogris import goals
from ogris.build import ROOT
from ogris.cells import CELLS
from ogris.sim import bench
from ogris.sim import latch as L
from ogris.sim import qcrit as Q
from ogris.sim import spice

JOBS = 2


@pytest.fixture
def _tools():
    require("ngspice")
    require("iverilog")
    require("vvp")


# the latches of the registry (Cell.sequential), and those of reports/qcrit-lat.md: the registry's and
# the kit's sg13g2_dlhq_1 (bench/latch_report.py CELLS_LAT)
OGRIS_LATCHES = tuple(n for n, c in CELLS.items() if getattr(c, "sequential", ()))
LATCHES = (*OGRIS_LATCHES, "sg13g2_dlhq_1")
CORNERS = ("tt", "ss")          # the statement of work's typical and slow corner
REPORT, GOAL = L.WALK_REPORT, L.WALK_GOAL
report_function, walk_verdict = L.report_function, L.walk_verdict


def test_the_latches_come_from_the_registry():
    assert OGRIS_LATCHES, "the registry holds no latch (no Cell.sequential)"
    assert all(L.roles(CELLS[n]) and CELLS[n].topology != "kit" for n in OGRIS_LATCHES)


@pytest.mark.usefixtures("_tools")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", OGRIS_LATCHES)
def test_functional_match(name, corner):
    """The statement of work's CI proof: ngspice on the extracted netlist (klayout-pex) matches
    the Verilog model (Icarus) over the step walk, at tt and ss, for every latch of the registry.
    The verdict agrees with the committed report row; a row that says MISMATCH stays in as a
    listed miss while the walk still fails and the goal latch_function_walk is NOT MET."""
    walk = L.cached("functional", name, corner, echo=print)
    for d, g, want, v, read in walk["rows"]:
        print(f"D={d} GATE={g} model Q={want} netlist Q={v:.3f} V -> {read}")
    verdict, line = walk_verdict(name, corner, walk)
    print(line)
    assert verdict in ("match", "listed miss"), line
    # the walk holds across GATE falling with D toggling, and follows D while transparent
    assert {(d, g, x) for d, g, x, _, _ in walk["rows"]} >= {(0, 0, 1), (1, 0, 0), (1, 1, 1), (0, 1, 0)}


@pytest.mark.usefixtures("_tools")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LATCHES)
def test_dgate_swapped_copy_fails_the_function(name, corner, tmp_path):
    """The statement of work's proof: the walk of the unchanged bench against the Verilog model, at
    tt and ss, passes on the extracted netlist and fails on a copy of it with D and GATE exchanged
    (netlists.dgate_swapped). A walk whose simulation failed is not a caught fault. A copy that
    fails where the netlist itself fails proves nothing: where the netlist's own walk is a listed
    miss (walk_verdict: the report row MISMATCH, goal latch_function_walk NOT MET; the NST-VB latch
    at ss) the copy is not judged, and the case says so; for any other reason it fails."""
    cell = bench.cell_record(name)
    verdict, line = walk_verdict(name, corner, L.cached("functional", name, corner, echo=print))
    print(line)
    assert verdict in ("match", "listed miss"), line
    if verdict == "listed miss":
        print(f"{name} at {corner}: not judged: the netlist itself fails at {corner}, listed miss {GOAL}")
        return
    net = L.netlist(name)
    copy = tmp_path / net.name
    copy.write_text(netlists.dgate_swapped(net.read_text(), cell))
    load = bench.extracted(bench.load_name(cell), echo=lambda *a: None)
    bad = L.functional(cell, copy, corner, load, None, L.vdd1_for(cell, corner))
    assert not bad["error"], f"{name} at {corner}: the walk on the copy did not run: {bad['error']}"
    wrong = [r for r in bad["rows"] if r[4] != r[2]]
    print(f"{name} at {corner}: D/GATE exchanged, {len(wrong)} of {len(bad['rows'])} steps read wrong")
    assert len(bad["rows"]) == len(L.FUNC_STEPS) and not bad["ok"] and wrong


# ---------------------------------------------------------------- the agreement judgement, made-up rows
def _made_up_report(root, said):
    """A made-up reports/qcrit-lat.md under root: the bench tables of tt and ss with only a Qcrit
    and the function column; said = {(latch, corner): function cell} (the rest 'match')."""
    lines = ["# Latches (made-up rows for the test)", "", "## Benches", ""]
    for c in CORNERS:
        lines += [f"### {c}", "", "| cell | worst Qcrit [fC] | function |", "|---|---|---|"]
        lines += [f"| {n} | 10.00 | {said.get((n, c), 'match')} |" for n in LATCHES] + [""]
    (root / "reports").mkdir(parents=True, exist_ok=True)
    (root / REPORT).write_text("\n".join(lines))
    return root


def _made_up_walk(wrong=()):
    """A made-up walk result: the Verilog latch's levels over FUNC_STEPS, the steps `wrong` read
    the other level."""
    rows, q = [], 0
    for k, (d, g) in enumerate(L.FUNC_STEPS):
        q = d if g else q
        read = 1 - q if k in wrong else q
        rows.append((d, g, q, 1.2 * read, read))
    return {"ok": not wrong, "rows": rows, "error": ""}


def test_walk_verdict_one_latch_alone_past(tmp_path):
    """Every row says match and every walk matches but one, which alone fails, naming its steps;
    for each latch and corner in turn."""
    root = _made_up_report(tmp_path, {})
    for name in LATCHES:
        for corner in CORNERS:
            got = {(n, c): walk_verdict(n, c, _made_up_walk([5] if (n, c) == (name, corner) else []), root)
                   for n in LATCHES for c in CORNERS}
            assert [k for k, (v, _) in got.items() if v != "match"] == [(name, corner)]
            assert "does not match the Verilog model at step(s) [5]" in got[(name, corner)][1]


def test_walk_verdict_each_side(tmp_path):
    """Report match, CI mismatch: fails. Report MISMATCH, CI mismatch: a listed miss (the made-up
    row is what the goal counts). Report MISMATCH, CI match: fails naming the stale report row."""
    name, corner = OGRIS_LATCHES[-1], "ss"
    root = _made_up_report(tmp_path, {(name, corner): "MISMATCH"})
    assert walk_verdict(name, "tt", _made_up_walk([6]), root)[0] == "fail"
    v, line = walk_verdict(name, corner, _made_up_walk([6, 12]), root)
    assert v == "listed miss" and f"goal {GOAL} NOT MET ({name} ({corner}))" in line, line
    v, line = walk_verdict(name, corner, _made_up_walk(), root)
    assert v == "fail" and f"the report row is stale ({REPORT} ### {corner} {name} (MISMATCH))" in line, line


def test_walk_verdict_a_miss_the_goal_does_not_list_fails(tmp_path):
    """Report MISMATCH and the walk failing pass only while the goal is NOT MET: with a copy of
    goals.toml whose latch_function_walk allows one miss (met), the same case fails."""
    name, corner = OGRIS_LATCHES[0], "ss"
    root = _made_up_report(tmp_path, {(name, corner): "MISMATCH"})
    text = goals.GOALS_FILE.read_text()
    at = text.index(f'name = "{GOAL}"')
    loose = text[:at] + text[at:].replace("limit = 0.0", "limit = 1.0", 1)
    assert loose != text
    (tmp_path / "goals.toml").write_text(loose)
    assert walk_verdict(name, corner, _made_up_walk([6]), root)[0] == "listed miss"
    v, line = walk_verdict(name, corner, _made_up_walk([6]), root, tmp_path / "goals.toml")
    assert v == "fail" and f"goal {GOAL} does not list it (met)" in line, line


def test_walk_verdict_a_walk_that_did_not_run_fails(tmp_path):
    """A walk whose simulation failed, or with steps missing, is neither a match nor a listed miss."""
    name = OGRIS_LATCHES[0]
    root = _made_up_report(tmp_path, {(name, "ss"): "MISMATCH"})
    short = _made_up_walk()
    short["rows"] = short["rows"][:-1]
    for walk in ({"ok": False, "rows": [], "error": "ngspice: no convergence"}, short):
        for corner in CORNERS:
            v, line = walk_verdict(name, corner, walk, root)
            assert v == "fail" and "the walk did not run" in line, line


def test_walk_verdict_without_the_report_or_its_row_fails(tmp_path):
    """Removed input: no report, no bench table of the corner, no row of the latch: one line naming it."""
    name = OGRIS_LATCHES[0]
    with pytest.raises(ValueError, match=f"^{REPORT}: no report"):
        walk_verdict(name, "tt", _made_up_walk(), tmp_path)
    root = _made_up_report(tmp_path, {})
    text = (root / REPORT).read_text()
    for cut, corner, want in ((text.split("### ss")[0], "ss", "0 tables with a 'function' column under '### ss'"),
                              (text.replace(f"| {name} |", "| gone |"), "tt", f"### tt: 0 rows of {name}")):
        (root / REPORT).write_text(cut)
        with pytest.raises(ValueError, match=re.escape(want)) as e:
            walk_verdict(name, corner, _made_up_walk(), root)
        assert "\n" not in str(e.value)


@pytest.mark.parametrize("cell", ["matc", "", "match?", "Mismatch", "1"])
def test_walk_verdict_with_a_garbled_function_cell_fails(tmp_path, cell):
    """Garbled input: a function cell other than match or MISMATCH fails naming the row and the cell."""
    name = OGRIS_LATCHES[0]
    root = _made_up_report(tmp_path, {(name, "tt"): cell})
    with pytest.raises(ValueError, match=re.escape(f"{REPORT} ### tt {name}: function cell {cell!r}")):
        walk_verdict(name, "tt", _made_up_walk(), root)


def test_dgate_swapped_exchanges_d_and_gate_inside_the_subckt():
    """The deliberate test bug itself: D and GATE exchanged on every device line, the port line kept;
    exchanging twice gives the netlist back; a netlist with neither net on a device line is refused."""
    cell = CELLS["ogris_cmos_lat_x1"]
    text = spice.subckt(cell)
    bad = netlists.dgate_swapped(text, cell)
    assert bad.splitlines()[0] == text.splitlines()[0]
    moved = [(o, b) for o, b in zip(text.splitlines()[1:], bad.splitlines()[1:]) if o != b]
    assert moved and all(b.split() == [{"D": "GATE", "GATE": "D"}.get(t, t) for t in o.split()] for o, b in moved)
    assert netlists.dgate_swapped(bad, cell) == text
    with pytest.raises(ValueError, match="nothing to exchange"):
        netlists.dgate_swapped(f".subckt {cell.name} D GATE Q VDD VSS\nXM1 Q VDD VSS VSS sg13_lv_nmos\n.ends\n", cell)


def _n1_task(cell, node="n1"):
    tasks, nl, _ = Q.strikes(cell, "tt", [node], extracted=False)
    t = tasks[0]
    t.states = tuple(s for s in t.states if s[0] == "Q=1")     # N1 high, NMOS strike
    return t, nl


@pytest.mark.usefixtures("_tools")
def test_latch_qcrit_storage_node_and_criterion():
    cell = CELLS["ogris_cmos_lat_x1"]
    c = 5e-15
    t0, _ = _n1_task(cell)
    t1 = dataclasses.replace(t0, lines=[*t0.lines, f"cadd {t0.node} 0 {c:g}"])     # a copy of the bench
    tq, _ = _n1_task(cell, node="out")
    (r0,), (r1,), (rq,) = Q.pool_map(Q.solve, [t0, t1, tq], JOBS)
    print(f"N1 Q=1: {r0['q']:.3f} fC, with {c * 1e15:g} fF added {r1['q']:.3f} fC; Q struck: {rq['status']}")
    assert r0["status"] == "ok" and r0["stored"] == "high" and r0["strike"] == "NMOS"
    # the added charge is the node's swing on C
    bad = Q.swing_problems([(r1["q"] - r0["q"]) * 1e-15 / c], Q.swing_bounds_cell(spice.corner("tt")[1]))
    assert not bad, bad
    assert rq["status"] == "noflip"                     # the output buffer's glitch is not a lost state


@pytest.mark.usefixtures("_tools")
def test_state_that_is_not_held_is_refused():
    """Planted fault: the feedback transmission gate's devices removed, the written value cannot be held."""
    cell = CELLS["ogris_cmos_lat_x1"]
    t, _ = _n1_task(cell)
    t.lines = [l for l in t.lines if not l.lower().startswith(("xmtg2", "mmtg2"))]
    with pytest.raises(RuntimeError, match="not held"):
        Q.pool_map(Q.solve, [t], 1)


def test_latch_constraint_is_the_stricter_edge_in_both_orders():
    """Setup, hold and minimum pulse width (the bench's setup/hold/pulse and Liberty's min_pulse_width)
    are the larger over both data values (nldm_latch.stricter), whichever edge holds it; a hold that
    may leave before the edge (negative) is the one nearer zero, not the larger magnitude."""
    from ogris.sim.nldm_latch import stricter
    for rise, fall, want in ((35e-12, 52e-12, 52e-12), (-12e-12, -30e-12, -12e-12), (0.21, 0.18, 0.21)):
        assert stricter((rise, fall)) == want and stricter((fall, rise)) == want, (rise, fall)


def test_held_just_inside_and_just_past():
    """strike.held: the watched node 1 mV on the written side of VDD/2 in hold is held, 1 mV (or
    exactly VDD/2, which reads low) on the other side is not; for a written 1 and a written 0."""
    for vdd in (1.2, 1.08):
        h = vdd / 2
        assert Q.held(vdd, h + 1e-3, vdd) and not Q.held(vdd, h - 1e-3, vdd) and not Q.held(vdd, h, vdd)
        assert Q.held(0.0, h - 1e-3, vdd) and Q.held(0.0, h, vdd) and not Q.held(0.0, h + 1e-3, vdd)


def test_held_without_a_level_fails_naming_it():
    """Removed input: the written or the hold level missing (no operating point): one ValueError
    naming it, never a held state."""
    for args, word in (((None, 1.2, 1.2), "written level"), ((1.2, None, 1.2), "hold level"), ((1.2, 1.2, None), "VDD")):
        with pytest.raises(ValueError, match=f"latch {word}: missing"):
            Q.held(*args)


@pytest.mark.parametrize("bad", [float("nan"), "1.2", float("inf")])
def test_held_with_a_level_not_a_number_fails_naming_it(bad):
    """Garbled input: a level that is not a finite number (NaN on both sides read as held before)."""
    for args, word in (((bad, 1.2, 1.2), "written level"), ((1.2, bad, 1.2), "hold level"), ((1.2, 1.2, bad), "VDD")):
        with pytest.raises(ValueError, match=f"latch {word}: "):
            Q.held(*args)
