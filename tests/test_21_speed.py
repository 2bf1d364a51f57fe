"""The speed work keeps every verdict and every number: the windowed Metal1 check of the ring-contact
placement finds what the whole cell's check finds, the worst-node search that stops the other nodes
early finds the node the whole study finds (in either order of the nodes), and the bench scripts
that time CI and the stages refuse bad input and a log without its profile."""
import dataclasses
import importlib.util
import math

import klayout.db as kdb
import pytest

from ogris import tech
from ogris.build import ROOT
from ogris.layout import row
from ogris.sim import qcrit
from ogris.views import liberty

R = tech.RULES
M1B, M1A = R["M1_b"], R["M1_a"]


def _whole(m1, box):
    """The check as it ran before the window: on every Metal1 shape of the cell."""
    near = kdb.Region(box)
    return m1.space_check(M1B).polygons().interacting(near).is_empty() and \
        m1.width_check(M1A).polygons().interacting(near).is_empty()


LINE = kdb.Box(0, 0, 160, 2000)                 # a candidate Metal1 line
NEAR = LINE.enlarged(M1B + 160, M1B + 160)      # the box the placement judges (row.ring_contacts)
# (case, extra Metal1 boxes beside LINE, the verdict: clean)
CASES = [
    ("space just past M1.b at the line", [kdb.Box(160 + M1B - 1, 0, 600, 2000)], False),
    ("space on M1.b at the line", [kdb.Box(160 + M1B, 0, 600, 2000)], True),
    ("width just past M1.a inside the box", [kdb.Box(-400, 500, -400 + M1A - 1, 900)], False),
    ("width on M1.a inside the box", [kdb.Box(-400, 500, -400 + M1A, 900)], True),
    # a pair too close, lying just outside the judged box: not the line's concern
    ("a space fault just outside the box", [kdb.Box(NEAR.right + 1, 0, NEAR.right + 300, 2000),
                                            kdb.Box(NEAR.right + 300 + M1B - 1, 0, NEAR.right + 900, 2000)], True),
    # the same pair reaching into the box by one nanometre
    ("a space fault reaching into the box", [kdb.Box(NEAR.right - 1, 0, NEAR.right + 300, 2000),
                                             kdb.Box(NEAR.right - 1 - M1B + 1 - 300, 2500, NEAR.right - 1, 2700)], None),
    # wide shapes crossing the window's edge (a rail, a strap): the clip's own edges make no marker
    ("rails crossing the window", [kdb.Box(-20000, -400, 20000, -200), kdb.Box(-20000, 2200, 20000, 2500),
                                   kdb.Box(row.NEAR_WINDOW + 300, -400, row.NEAR_WINDOW + 300 + M1A + 5, 2500)], True),
    ("a notch at the window's edge", [kdb.Box(-20000, 2600, 20000, 3000),
                                      kdb.Box(-NEAR.width() // 2 - row.NEAR_WINDOW, 2600 - M1A + 1, 5000, 2600)], None),
]


@pytest.mark.parametrize("case, extra, clean", CASES, ids=[c[0] for c in CASES])
def test_windowed_metal1_check_finds_what_the_whole_check_finds(case, extra, clean):
    m1 = kdb.Region(LINE)
    for b in extra:
        m1.insert(b)
    m1.merge()
    got, whole = row.m1_clean_near(m1, NEAR), _whole(m1, NEAR)
    assert got == whole, (case, got, whole)
    if clean is not None:
        assert got is clean, case


# --------------------------------------------------------------- the worst-node search
def _task(label):
    return qcrit.Strike(lines=[], node=label, kinds=frozenset("n"), watch="out", vdd=1.2, states=(("A=0", []),),
                        label=label)


def _fake_solve(truth, seen):
    """A stand-in for strike.solve: the bisection of a node of known Qcrit (truth[label]) on the
    study's bracket (Q_max, /4 down to a charge that does not flip, geometric steps to TOL), which
    stops as solve does once its lower bound passes the task's `above`."""
    def solve(t):
        q, hi, lo, sims = truth[t.label], qcrit.Q_MAX, None, 0
        while lo is None:
            sims += 1
            hi, lo = (hi / 4, None) if hi / 4 >= q else (hi, hi / 4)
        while not qcrit.bracketed(lo, hi) and not (t.above is not None and lo > t.above):
            sims += 1
            m = math.sqrt(lo * hi)
            hi, lo = (m, lo) if m >= q else (hi, m)
        seen.append((t.label, t.above, sims))
        base = {"state": "A=0", "stored": "high", "strike": "NMOS", "v_node": 1.2, "v_watch": 1.2, "vth": [],
                "sims": sims, "q_lo": lo, "q_hi": hi}
        if t.above is not None and lo > t.above:
            return [{**base, "status": "above"}]
        return [{**base, "status": "ok", "q": (lo + hi) / 2}]
    return solve


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_the_worst_node_is_found_whichever_node_comes_first(order):
    """Three nodes of unequal Qcrit (the worst neither first nor last): the search that stops the
    others early names the node and charge the full study names, in both orders; a node is stopped
    only when its lower bound passed the best upper bound seen, and the worst is never stopped."""
    truth = {"n1": 30.0, "out": 7.5, "n2": 120.0}
    labels = list(truth) if order == "forward" else list(truth)[::-1]
    nets = {k: k for k in truth}
    full = []
    solve_all = _fake_solve(truth, full)
    whole = [qcrit.to_result("c", "tt", k, k, r) for k in labels for r in solve_all(_task(k))]
    want = qcrit.worst(whole)
    assert want.node == "out"
    seen = []
    got = liberty.worst_node("c", "tt", [_task(k) for k in labels], nets, _fake_solve(truth, seen))
    assert (got.node, got.q, got.q_lo, got.q_hi) == (want.node, want.q, want.q_lo, want.q_hi)
    stopped = [(k, a, s) for k, a, s in seen if a is not None and k != "out"]
    assert all(truth[k] > a for k, a, _ in stopped)
    assert sum(s for _, _, s in seen) < sum(s for _, _, s in full)      # the search did less
    (out_above,) = [a for k, a, _ in seen if k == "out"]
    assert out_above is None or out_above > truth["out"]


def test_a_node_stopped_early_keeps_its_bisection_up_to_there():
    """strike.solve on the extracted ogris_cmos_inv_x1's output at tt: with `above` at the full
    bisection's upper bound the node is solved exactly as without it (same charges, same sims);
    with `above` under a quarter of its lower bound (below the first charge that does not flip) it
    stops at status "above" after the descent, fewer simulations, with a lower bound past `above`."""
    (task,), _, _ = qcrit.strikes(liberty.registry.CELLS["ogris_cmos_inv_x1"], "tt", ["out"])
    (full,) = qcrit.pool_map(qcrit.solve, [task], 1)
    ok = [r for r in full if r["status"] == "ok"]
    assert ok, full
    r0 = ok[0]
    on_edge, under = qcrit.pool_map(qcrit.solve, [dataclasses.replace(task, above=r0["q_hi"]),
                                                  dataclasses.replace(task, above=r0["q_lo"] / 4.01)], 2)
    (r1,) = [r for r in on_edge if r["state"] == r0["state"]]
    assert (r1["status"], r1["q"], r1["q_lo"], r1["q_hi"], r1["sims"]) == \
        ("ok", r0["q"], r0["q_lo"], r0["q_hi"], r0["sims"])
    (r2,) = [r for r in under if r["state"] == r0["state"]]
    assert r2["status"] == "above" and r2["q_lo"] > r0["q_lo"] / 4.01 and r2["sims"] < r0["sims"]


# --------------------------------------------------------------- the bench scripts
def _bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("args, word", [
    (["--jobs", "0"], "--jobs"), (["--jobs", "two"], "--jobs"), (["--cells", "most"], "--cells"),
    (["--stages", "drc"], "--stages"), (["--stages", ""], "--stages"), (["--identity", "nosuchrev"], "--identity")])
def test_stage_bench_refuses_bad_input_in_one_line(args, word, capsys, tmp_path):
    report = tmp_path / "speed.md"
    assert _bench("speed").main([*args, "--report", str(report)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("speed: error: ") and word in err[0], err
    assert not report.exists()


DURATIONS = [("12.50", "call", "tests/test_10_liberty.py::test_a"), ("3.00", "setup", "tests/test_03_build.py::test_b"),
             ("0.50", "call", "tests/test_10_liberty.py::test_c")]


def test_ci_profile_sums_per_file_and_orders_the_slowest(tmp_path):
    """Per-file sums of every phase, files and tests from the slowest down, whichever order the log
    gives them in; the work inside read from a build folder (a DRC log's two decks)."""
    ci = _bench("ci_time")
    d = tmp_path / "drc" / "all" / "part0" / "drc"
    d.mkdir(parents=True)
    (d / "drc.out").write_text("x KLayout DRC run for tables 'main' completed in 35.5 seconds\n"
                               "y KLayout DRC run for maximum ruleSet completed in 137.25 seconds\n")
    for rows in (DURATIONS, DURATIONS[::-1]):
        text = "\n".join(ci.profile(rows, tmp_path))
        assert "| `tests/test_10_liberty.py` | 2 | 13 |" in text and "| `tests/test_03_build.py` | 1 | 3 |" in text
        assert text.index("test_10_liberty.py` |") < text.index("test_03_build.py` |")
        assert text.index("| 12.50 |") < text.index("| 3.00 |") < text.index("| 0.50 |")
        assert "| kit DRC, main deck | 1 | 36 |" in text and "| kit DRC, maximal deck | 1 | 137 |" in text


def test_ci_profile_without_durations_fails():
    """A CI log without pytest's durations has no profile: an error naming them, never an empty table."""
    with pytest.raises(ValueError, match="no pytest durations"):
        _bench("ci_time").profile([], ROOT / "build")
