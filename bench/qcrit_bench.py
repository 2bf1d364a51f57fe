"""Benchmark of the charge study (not a test): simulations and seconds per Qcrit, seconds for
`--node all` of every inverter, seconds for 200 Monte Carlo samples.

    .venv/bin/python bench/qcrit_bench.py [--schematic] [--corner tt] [-j N] [--samples 200]

Netlists are extracted (klayout-pex) unless --schematic; extraction is cached and done before the
clock starts. Wall-clock seconds on this machine with -j worker processes.
"""
import os
import sys
import time

from ogris.cells import CELLS, DRIVES, TOPOLOGIES
from ogris.command import Parser, add_jobs, workers
from ogris.sim import mc as MC
from ogris.sim import qcrit as Q


def main():
    ap = Parser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--corner", default="tt")
    add_jobs(ap)
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--mc-cell", default="ogris_st_inv_x1")
    a = ap.parse_args()
    jobs = workers(a.jobs)
    ex = not a.schematic
    cells = [CELLS[f"ogris_{t}_inv_x{d}"] for t in TOPOLOGIES for d in DRIVES]
    nls = {c.name: Q.netlist_for(c, a.corner, ex) for c in cells}       # extraction outside the clock
    if any(c.has_vdd1 for c in cells):
        Q.vdd1_at(a.corner)
    print(f"{os.cpu_count()} CPUs, {jobs} worker processes, corner {a.corner}, "
          f"{'extracted' if ex else 'schematic'} netlists, load average {os.getloadavg()[0]:.1f}")
    print(f"{'cell':22s} {'--node all s':>12s} {'node-states':>11s} {'bisections':>10s} {'sims':>5s} "
          f"{'sims/Qcrit':>10s} {'s/sim (1 core)':>14s}")
    tot_sims = tot_q = 0
    per_sim = []
    for c in cells:
        t0 = time.time()
        res, _ = Q.qcrit(c, a.corner, "all", jobs=jobs, netlist=nls[c.name])
        dt = time.time() - t0
        sims = sum(r.sims for r in res)
        nq = sum(r.status == "ok" for r in res)
        busy = sum(r.seconds for r in res)
        tot_sims += sims
        tot_q += nq
        if sims:
            per_sim.append(busy / sims)
        print(f"{c.name:22s} {dt:12.2f} {len(res):11d} {nq:10d} {sims:5d} "
              f"{(sum(r.sims for r in res if r.status == 'ok') / nq if nq else 0):10.1f} "
              f"{(busy / sims if sims else 0):14.3f}")
    print(f"total: {tot_sims} simulations, {tot_q} Qcrit bisections; mean seconds per simulation inside a worker "
          f"{sum(per_sim) / len(per_sim):.3f}")
    cell = CELLS[a.mc_cell]
    t0 = time.time()
    res, _ = Q.qcrit(cell, a.corner, "all", jobs=jobs, netlist=nls.get(cell.name) or Q.netlist_for(cell, a.corner, ex),
                     vth=True)
    w = Q.worst(res)
    t1 = time.time()
    r = MC.mc(cell, a.corner, a.samples, seed=MC.SEED, extracted=ex, jobs=jobs, nominal=w)
    t2 = time.time()
    print(f"Monte Carlo {cell.name}: nominal --node all {t1 - t0:.2f} s, then {a.samples} samples {t2 - t1:.2f} s "
          f"({(t2 - t1) / a.samples * 1000:.1f} ms/sample wall); p = {r.p * 100:.1f} % "
          f"[{r.ci[0] * 100:.1f}, {r.ci[1] * 100:.1f}] at {r.q_fc:.3f} fC on {r.node} {r.state}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
