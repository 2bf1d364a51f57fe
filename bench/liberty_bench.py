"""Benchmark of the Liberty regeneration (not a test): wall seconds to characterize every cell at
the three corners and write the libraries, from an empty characterization cache (the qcrit
cache in build/liberty/qcrit is removed first unless --keep-qcrit), then the comparison with
the committed lib/liberty files.

    .venv/bin/python bench/liberty_bench.py -j 3                 # 3 worker processes
    taskset -c 0,1 .venv/bin/python bench/liberty_bench.py -j 2  # as CI: 2 cores

Extraction (klayout-pex, cached in build/pex) is done before the clock starts, as in CI where
the earlier tests have already extracted the cells.
"""
import argparse
import os
import shutil
import sys
import time

from ogris import cells
from ogris.build import BUILD
from ogris.sim import bench
from ogris.views import liberty


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--keep-qcrit", action="store_true")
    a = ap.parse_args()
    for n in liberty.lib_cells():
        if liberty.characterizable(cells.CELLS[n]):
            bench.extracted(n, echo=lambda *x: None)
    if not a.keep_qcrit:
        shutil.rmtree(BUILD / "liberty" / "qcrit", ignore_errors=True)
    out = BUILD / "liberty" / f"bench_j{a.jobs}"
    cpus = len(os.sched_getaffinity(0))
    print(f"{os.cpu_count()} CPUs, {cpus} usable (affinity), {a.jobs} worker processes, "
          f"load average {os.getloadavg()[0]:.1f}, qcrit cache {'kept' if a.keep_qcrit else 'emptied'}")
    t0 = time.time()
    rc = liberty.main(["--out", str(out), "-j", str(a.jobs), "--check"])
    print(f"regeneration of {len(liberty.lib_cells())} cells x {len(liberty.LIB_CORNERS)} corners: "
          f"{time.time() - t0:.0f} s wall; comparison {'identical' if rc == 0 else 'DIFFERS'}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
