"""Benchmark of the Liberty regeneration (not a test): wall seconds to characterize every cell at
the three corners and write the libraries from an empty characterization cache (build/liberty/char
is emptied first), then the byte-for-byte comparison with the committed lib/liberty files. The
charge-study attributes come from their own cache (build/liberty/qcrit) and are left out with
--no-qcrit, as CI does (test_10 compares the libraries without them).

    .venv/bin/python bench/liberty_bench.py -j 2 --no-qcrit                  # 2 worker processes
    taskset -c 0,1 .venv/bin/python bench/liberty_bench.py -j 2 --no-qcrit   # as CI: 2 cores

Besides the wall time it prints the sum of the per-task characterization times (wall and CPU)
and, from them, the wall time of the same tasks on N workers (the pool's order, each task to the
first free worker), for machines it was not run on; on a machine shared with other jobs the CPU
times give the figure of an unshared one.

Extraction (klayout-pex, cached in build/pex) is done before the clock starts, as in CI where
the earlier tests have already extracted the cells.
"""
import heapq
import json
import os
import shutil
import sys
import time

from ogris import cells
from ogris.command import Parser, add_jobs
from ogris.build import BUILD
from ogris.sim import bench
from ogris.views import liberty, liberty_read


def schedule(seconds, workers):
    """Wall time of tasks taken in order, each by the first free worker."""
    free = [0.0] * workers
    for s in seconds:
        heapq.heapreplace(free, free[0] + s)
    return max(free)


def main():
    ap = Parser(description=__doc__.split("\n\n")[0])
    add_jobs(ap, default=2, help="worker processes (default 2)")
    ap.add_argument("--no-qcrit", action="store_true")
    a = ap.parse_args()
    for n in liberty.lib_cells():
        if liberty.characterizable(cells.CELLS[n]):
            bench.extracted(n, echo=lambda *x: None)
    shutil.rmtree(BUILD / "liberty" / "char", ignore_errors=True)
    out = BUILD / "liberty" / f"bench_j{a.jobs}"
    cpus = len(os.sched_getaffinity(0))
    print(f"{os.cpu_count()} CPUs, {cpus} usable (affinity), {a.jobs} worker processes, "
          f"load average {os.getloadavg()[0]:.1f}")
    t0 = time.time()
    rc = liberty_read.main(["--out", str(out), "-j", str(a.jobs), "--check"] + (["--no-qcrit"] if a.no_qcrit else []))
    wall = time.time() - t0
    res = [json.loads(f.read_text()) for f in sorted((BUILD / "liberty" / "char").glob("*.json"))]
    # the pool's order: latches first, then by falling drive (liberty.write)
    res.sort(key=lambda r: (not liberty.roles(cells.CELLS[r["name"]]), -cells.CELLS[r["name"]].drive))
    secs = [r.get("seconds", 0.0) for r in res]
    cpu = [r.get("cpu_seconds", 0.0) for r in res]
    print(f"regeneration of {len(liberty.lib_cells())} cells x {len(liberty.LIB_CORNERS)} corners: {wall:.0f} s wall "
          f"on {a.jobs} processes; comparison {'identical' if rc == 0 else 'DIFFERS'}")
    print(f"{len(res)} tasks, {sum(r.get('sims', 0) for r in res)} simulations, {sum(secs):.0f} s of characterization "
          f"(longest task {max(secs):.0f} s: {res[secs.index(max(secs))]['name']} {res[secs.index(max(secs))]['corner']})")
    print(f"CPU time of the tasks (their own processes): {sum(cpu):.0f} s (wall in them {sum(secs):.0f} s: the "
          f"rest is time the machine gave to other processes)")
    for w in (2, 8):
        print(f"  the same tasks on {w} workers, scheduled in the pool's order: {schedule(secs, w):.0f} s from the "
              f"measured task times, {schedule(cpu, w):.0f} s from their CPU times (an unshared machine)")
    return rc


if __name__ == "__main__":
    sys.exit(main())
