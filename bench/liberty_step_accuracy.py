"""Step control of the Liberty engine against a fine-step run of the same engine (not a test).

For each cell, corner and arc (CASES, or --cases 'cell:arc ...' with arc comb, D->Q or GATE->Q),
the engine runs the whole 7x7 grid as the library does (neighbour estimates, combs, re-runs;
optionally with other settings: --steps, --slack, --tmax-hi, --tmax-vdd1, --vdd1-div, --lead-comb,
--settle-cap), and a reference re-runs the chosen table points (--points 'i,j ...', default the
first, middle and last) with a uniform maximum step of --ref-ps (default 0.25 ps; no comb, no
estimate). Printed per point and edge: the engine's delay, transition and internal energy and
their differences from the reference (delay and transition relative; energy relative to the
larger of the point's two reference energies), the edges beyond 1 %, and per grid the engine's
simulations, time points (of which after the output's 90 %: the settling of the internal
energy's window) and CPU seconds. --ref-cache keeps the references (they cost the most) between
runs, keyed on what made them (``made_with``: an older engine on PYTHONPATH computes its own).

    .venv/bin/python bench/liberty_step_accuracy.py -j 3
    .venv/bin/python bench/liberty_step_accuracy.py -j 3 --points "0,0 0,6 3,3 6,0 6,6" --ref-cache /tmp/ref.json
    .venv/bin/python bench/liberty_step_accuracy.py -j 3 --cases "ogris_cmos_lat_x1:GATE->Q" --corners ff --steps 2.5
"""
import hashlib
import json
import os
import sys
import time
from pathlib import Path

from ogris import atomic, cells
from ogris.command import Parser, add_jobs
from ogris.sim import nldm, nldm_comb, nldm_latch, qcrit
from ogris.views import liberty

CASES = (("ogris_nstvb_clkbuf_x8", "comb"), ("ogris_st_buf_x4", "comb"), ("ogris_cmos_inv_x1", "comb"),
         ("ogris_nstvb_inv_x1", "comb"), ("ogris_st_lat_x1", "D->Q"), ("ogris_st_lat_x1", "GATE->Q"))
POINTS = ((0, 0), (3, 3), (6, 6))
KNOBS = {"steps": "STEPS_PER_EDGE", "slack": "STEP_SLACK", "tmax_hi": "TMAX_HI", "tmax_vdd1": "TMAX_VDD1", "vdd1_div": "VDD1_DIV",
         "lead_comb": "LEAD_COMB", "settle_cap": "SETTLE_CAP"}


def _setup(name, corner, kind):
    cell = cells.CELLS[name]
    spec = liberty.spec_of(cell)
    b = nldm.Bench(qcrit.engine(), spec, corner, liberty.vdd1_at(corner) if cell.has_vdd1 else None)
    points = [0, 0, 0]            # time points: all, up to the pause at 90 %, after it (settling)
    tran, resume, release, paused = b.tran, getattr(b, "resume", None), getattr(b, "release", None), [0, 0]

    def counted(*a, **k):
        w = tran(*a, **k)
        if k.get("stop"):
            paused[:] = [len(w["time"]), len(w["time"])]
        else:
            points[0] += len(w["time"])
        return w

    def resumed(*a, **k):
        w = resume(*a, **k)
        paused[1] = len(w["time"])
        return w

    def released():
        points[0] += paused[1]
        points[1] += paused[0]
        points[2] += paused[1] - paused[0]
        paused[:] = [0, 0]
        release()
    b.tran = counted
    if resume:                    # (an engine without a paused run counts in tran alone)
        b.resume, b.release = resumed, released
    if kind == "comb":
        arc = nldm_comb.comb_arcs(spec)[0]
        fn = lambda s, c, near: nldm_comb.comb_point(b, arc, s, c, near)
    else:
        L = nldm_latch.Latch(b, spec.latch)
        fn = (lambda s, c, near: L.d_to_q(s, c, near)) if kind == "D->Q" else (lambda s, c, near: L.g_to_q(s, c, near))
    return b, fn, liberty.loads(cell), points


def _patch(knobs):
    for k, v in knobs.items():
        if v is not None:
            setattr(nldm_comb, KNOBS[k], v)


def _slim(r):
    return {e: {q: r[e][q] for q in ("delay", "transition", "energy")} for e in ("rise", "fall")}


def grid_task(arg):
    name, corner, kind, knobs, table_points = arg
    _patch(knobs)
    b, fn, loads, count = _setup(name, corner, kind)
    c0 = time.process_time()
    g = nldm_comb._grid(fn, liberty.SLEWS_NS, loads)
    return {"cpu": time.process_time() - c0, "sims": b.sims, "points": count[0], "settle_points": count[2],
            "grid": {f"{i},{j}": _slim(g[i][j]) for i, j in table_points}}


def ref_task(arg):
    name, corner, kind, (i, j), h = arg
    nldm_comb.step_global = lambda tr, hi=None: h
    nldm_comb.TMAX_HI = h
    nldm_comb.tmax_hi = lambda spec, tr: h
    nldm_comb.comb_covers = lambda cb, e: True
    b, fn, loads, count = _setup(name, corner, kind)
    c0 = time.process_time()
    r = fn(liberty.SLEWS_NS[i], loads[j], None)
    return {"cpu": time.process_time() - c0, "points": count[0], "res": _slim(r)}


def made_with(name, corner, netlist):
    """What a reference result of a cell and corner depends on besides its task: the engine's cache
    key (netlist, corner values, VDD1, ``ogris.provenance``) and this script."""
    cell = cells.CELLS[name]
    k = liberty.char_key(liberty._netlist_for_key(netlist), corner, liberty.loads(cell),
                         liberty.vdd1_at(corner) if cell.has_vdd1 else None)
    return k + hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]


def main():
    ap = Parser(description=__doc__.split("\n\n")[0])
    add_jobs(ap, default=3, help="worker processes (default 3)")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--cells", default=None, help="comma-separated cell names (default: all of CASES)")
    ap.add_argument("--cases", default=None, help="'cell:arc ...' instead of CASES (arc: comb, D->Q or GATE->Q)")
    ap.add_argument("--ref-ps", type=float, default=0.25)
    for k in KNOBS:
        ap.add_argument("--" + k.replace("_", "-"), type=float, default=None)
    ap.add_argument("--points", default=None, help="table points 'i,j i,j ...' (default: first, middle, last)")
    ap.add_argument("--ref-cache", default=None, help="a JSON file of reference results (read, and written back)")
    ap.add_argument("--json", default=None, help="write the raw results here")
    a = ap.parse_args()
    knobs = {k: getattr(a, k) for k in KNOBS}
    for k in ("tmax_hi", "tmax_vdd1"):
        if knobs[k] is not None:
            knobs[k] *= 1e-12
    if knobs["lead_comb"] is not None:
        knobs["lead_comb"] = int(knobs["lead_comb"])
    global POINTS
    if a.points:
        POINTS = tuple(tuple(int(x) for x in p.split(",")) for p in a.points.split())
    names = a.cells.split(",") if a.cells else None
    pairs = [tuple(x.split(":")) for x in a.cases.split()] if a.cases else CASES
    cases = [(n, c, k) for c in a.corners.split(",") for n, k in pairs if names is None or n in names]
    for n, _, _ in cases:
        liberty.spec_of(cells.CELLS[n])            # extract before the pool starts
    tasks = [("grid", (n, c, k, knobs, POINTS)) for n, c, k in cases]
    tasks += [("ref", (n, c, k, p, a.ref_ps * 1e-12)) for n, c, k in cases for p in POINTS]
    cache = json.load(open(a.ref_cache)) if a.ref_cache and os.path.exists(a.ref_cache) else {}
    made = {(n, c): made_with(n, c, liberty.spec_of(cells.CELLS[n]).netlist) for n, c, _ in cases}
    key = lambda t: repr(tasks[t][1]) + " " + made[tasks[t][1][:2]]
    out = {t: cache[key(t)] for t in range(len(tasks)) if tasks[t][0] == "ref" and key(t) in cache}
    todo = [t for t in range(len(tasks)) if t not in out]
    for kind in ("ref", "grid"):           # the references first (cached even if a grid fails)
        order = [t for t in todo if tasks[t][0] == kind]
        for t, r in zip(order, qcrit.pool_map(_run, [tasks[t] for t in order], a.jobs)):
            out[t] = r
            if kind == "ref":
                cache[key(t)] = r
        if a.ref_cache and kind == "ref":
            atomic.write_text(a.ref_cache, json.dumps(cache))
    worst, over = {}, []
    print(f"settings: {', '.join(f'{KNOBS[k]}={getattr(nldm_comb, KNOBS[k], None) if v is None else v}' for k, v in knobs.items())}; "
          f"reference {a.ref_ps} ps\n")
    print("| cell | arc | corner | point (slew ns, load pF) | edge | delay ns | d delay | transition ns | d tran | "
          "energy pJ | d energy* |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    cost = []
    for ci, (n, c, k) in enumerate(cases):
        g = out[ci]
        cost.append((n, k, c, g["sims"], g["points"], g["cpu"], g.get("settle_points", 0)))
        loads = liberty.loads(cells.CELLS[n])
        for pi, (i, j) in enumerate(POINTS):
            ref = out[len(cases) + ci * len(POINTS) + pi]["res"]
            eng = g["grid"][f"{i},{j}"]
            emax = max(abs(ref[e]["energy"]) for e in ("rise", "fall"))
            for e in ("rise", "fall"):
                d = {q: (eng[e][q] - ref[e][q]) / abs(ref[e][q]) * 100 for q in ("delay", "transition")}
                d["energy"] = (eng[e]["energy"] - ref[e]["energy"]) / emax * 100
                for q, x in d.items():
                    worst[q] = max(worst.get(q, (0, "")), (abs(x), f"{n} {k} {c} ({i},{j}) {e}"))
                    if q != "energy" and abs(x) > 1.0:
                        over.append(f"{n} {k} {c} ({i},{j}) {e} {q} {x:+.2f} %")
                print(f"| {n} | {'A' if k == 'comb' else k} | {c} | {liberty.SLEWS_NS[i]}, {loads[j]} | {e} | "
                      f"{eng[e]['delay'] * 1e9:.5f} | {d['delay']:+.2f} % | {eng[e]['transition'] * 1e9:.5f} | "
                      f"{d['transition']:+.2f} % | {eng[e]['energy']:.5f} | {d['energy']:+.2f} % |")
    print("\n\\* of the larger of the point's two reference energies\n")
    for q, (x, where) in worst.items():
        print(f"worst |d {q}|: {x:.2f} % ({where})")
    print(f"\ndelay or transition beyond 1 %: {len(over)}" + "".join(f"\n  {o}" for o in over))
    print("\n| cell | arc | corner | sims | time points (of which settling) | CPU s |\n|---|---|---|---|---|---|")
    for n, k, c, s, p, t, ps in cost:
        print(f"| {n} | {k} | {c} | {s} | {p} ({ps}) | {t:.1f} |")
    print(f"\ntotal engine grid CPU {sum(x[5] for x in cost):.1f} s, time points {sum(x[4] for x in cost)}")
    if a.json:
        with open(a.json, "w") as f:
            json.dump({"cases": cases, "knobs": knobs, "results": [out[t] for t in range(len(tasks))]}, f)
    return 0


_DEFAULTS = {k: getattr(nldm_comb, k) for k in (*KNOBS.values(), "step_global", "comb_covers", "tmax_hi")
             if hasattr(nldm_comb, k)}          # (an older engine lacks some)


def _run(task):
    """One task in a pool worker (which keeps its module state for the next task: restored here)."""
    kind, arg = task
    try:
        return grid_task(arg) if kind == "grid" else ref_task(arg)
    finally:
        for k, v in _DEFAULTS.items():
            setattr(nldm_comb, k, v)


if __name__ == "__main__":
    sys.exit(main())
