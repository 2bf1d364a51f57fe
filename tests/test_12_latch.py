"""Latch benches and charge study (statement of work, Phase 2 and Proof: swapping D and the clock must
fail the Verilog match).

Proofs: the extracted ogris_cmos_lat_x1 matches its Verilog model (Icarus) over the step walk at tt
(write 0/1, transparent, hold across GATE falling with D toggling), and for every latch of the
report a copy of its extracted netlist with D and GATE exchanged (tests/faults/netlists.py, a
deliberate test bug) fails the match while the netlist itself matches. The latch Qcrit harness: a
capacitor added on N1 (in a copy of the bench) raises Qcrit by about C x dV (so the bench strikes the storage node and judges the stored state),
a strike on the buffered output Q never loses the state (the flip criterion reads the stored state,
not the output glitch), and a state that cannot be held is refused.
"""
import dataclasses

import pytest

from conftest import require
from faults import netlists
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


@pytest.mark.usefixtures("_tools")
def test_functional_match():
    cell = CELLS["ogris_cmos_lat_x1"]
    good = L.cached("functional", cell.name, "tt", echo=print)
    for d, g, want, v, read in good["rows"]:
        print(f"D={d} GATE={g} model Q={want} netlist Q={v:.3f} V -> {read}")
    assert good["ok"] and len(good["rows"]) == len(L.FUNC_STEPS)
    # the walk holds across GATE falling with D toggling, and follows D while transparent
    assert {(d, g, x) for d, g, x, _, _ in good["rows"]} >= {(0, 0, 1), (1, 0, 0), (1, 1, 1), (0, 1, 0)}


# the latches of reports/qcrit-lat.md (bench/latch_report.py CELLS_LAT)
LATCHES = ("ogris_cmos_lat_x1", "ogris_st_lat_x1", "ogris_nstvb_lat_x1", "ogris_dice_lat_x1", "sg13g2_dlhq_1")


@pytest.mark.usefixtures("_tools")
@pytest.mark.parametrize("name", LATCHES)
def test_dgate_swapped_copy_fails_the_function(name, tmp_path):
    """The statement of work's proof: the walk of the unchanged bench against the Verilog model, at
    tt, passes on the extracted netlist and fails on a copy of it with D and GATE exchanged
    (netlists.dgate_swapped). A walk whose simulation failed is not a caught fault."""
    cell = bench.cell_record(name)
    assert L.cached("functional", name, "tt", echo=print)["ok"], f"{name}: the netlist itself does not match"
    net = L.netlist(name)
    copy = tmp_path / net.name
    copy.write_text(netlists.dgate_swapped(net.read_text(), cell))
    load = bench.extracted(bench.load_name(cell), echo=lambda *a: None)
    bad = L.functional(cell, copy, "tt", load, None, L.vdd1_for(cell, "tt"))
    assert not bad["error"], f"{name}: the walk on the copy did not run: {bad['error']}"
    wrong = [r for r in bad["rows"] if r[4] != r[2]]
    print(f"{name}: D/GATE exchanged, {len(wrong)} of {len(bad['rows'])} steps read wrong")
    assert len(bad["rows"]) == len(L.FUNC_STEPS) and not bad["ok"] and wrong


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
