"""The independent Liberty check on every cell of every committed library: reports/libcheck.md
(`make libcheck`; its planted faults are the test harness's, tests/faults/libfaults.py).

    .venv/bin/python bench/libcheck_report.py [-j N] [--fresh] [--report reports/libcheck.md]

--fresh runs with an empty simulation cache (a temporary OGRIS_LIBCHECK_CACHE), for the wall time.
Exit status 1 when a library has a miss.
"""
import os
import statistics
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ogris.command import Parser, add_jobs, cores  # noqa: E402
from ogris.provenance import run_line  # noqa: E402

LIBS = ("ogris_typ_1p20V_25C.lib", "ogris_slow_1p08V_125C.lib", "ogris_fast_1p32V_m40C.lib")


def main(argv=None):
    ap = Parser(description=__doc__.split("\n")[0])
    add_jobs(ap, default=cores())
    ap.add_argument("--fresh", action="store_true", help="an empty simulation cache (for the wall time)")
    ap.add_argument("--report", default=None, help="write the Markdown report here")
    a = ap.parse_args(argv)
    tmp = tempfile.mkdtemp(prefix="libcheck_") if a.fresh else None
    if tmp:
        os.environ["OGRIS_LIBCHECK_CACHE"] = tmp
    from ogris.verify import libcheck    # after the cache folder is chosen
    line = run_line(f"python bench/libcheck_report.py -j {a.jobs}{' --fresh' * a.fresh}"
                    + (f" --report {a.report}" if a.report else ""), [n[len("ogris_"):-len(".lib")] for n in LIBS], a.jobs)
    out, bad = [], 0
    per_entry, times = {}, {}
    for name in LIBS:
        lib = ROOT / "lib" / "liberty" / name
        t0 = time.time()
        points, _, _ = libcheck.check(lib, None, a.jobs, ROOT / "build" / "pex")
        times[name] = time.time() - t0
        bad += sum(not p.ok for p in points)
        for p in points:
            per_entry.setdefault(p.entry, {}).setdefault(name, []).append(p)
        print(f"{name}: {len(points)} checks, {sum(not p.ok for p in points)} misses, {times[name]:.0f} s", flush=True)
        for p in points:
            if not p.ok:
                print("  MISS " + p.line())
    host = f"{len(os.sched_getaffinity(0))} cores available, -j {a.jobs}"
    out += ["# Independent check of the Liberty libraries", "", line, "",
            "Checker: `python -m ogris.verify.libcheck LIB` (ogris/verify/libcheck.py; decks ogris/verify/libexp.py, "
            "runner ogris/verify/libdecks.py, reader libparse.py/libmodel.py): its own SPICE decks with `.meas`, "
            "batch ngspice (one thread, one run folder per worker), reading only the library, the extracted "
            "netlists (klayout-pex 2.5D, identical parallel fingers merged), the Verilog models and the kit's "
            "models. Every cell, every corner. The damaged copies of each library it must reject are the "
            "test harness's: reports/libcheck-faults.md (`tests/faults/libfaults.py`). Tolerances: " +
            ", ".join(f"{e} {t * 100:g} %" if k == "rel" else f"{e} {t * 1e3:g} ps"
                      for e, (k, t) in sorted(libcheck.TOL.items())) + ".", "",
            f"Wall time ({'empty simulation cache' if a.fresh else 'simulation cache as found'}, {host}): " +
            ", ".join(f"{n} {t:.0f} s" for n, t in times.items()) + f", {sum(times.values()):.0f} s in all.", "",
            "## Difference between the library and the checker, per entry type and corner", "",
            "Relative entries: (library - measured) / measured; constraints in ps. Checks without a number "
            "(sense, type, function, flags) count the points that agree.", "",
            "| entry | " + " | ".join(f"{n.split('_')[1]} points | median | worst" for n in LIBS) + " |",
            "|---|" + "---|---|---|" * len(LIBS)]
    for e in sorted(per_entry):
        cols = []
        for n in LIBS:
            ps = per_entry[e].get(n, [])
            ds = [abs(p.diff()) for p in ps if p.diff() is not None]
            kind = libcheck.TOL.get(e, ("", 0))[0]
            f = (lambda x: f"{x * 100:.3f} %") if kind == "rel" else (lambda x: f"{x * 1e3:.2f} ps")
            if ds:
                cols += [str(len(ps)), f(statistics.median(ds)), f(max(ds))]
            else:
                cols += [str(len(ps)), f"{sum(p.ok for p in ps)} agree", "-"]
        out.append(f"| {e} | " + " | ".join(cols) + " |")
    text = "\n".join(out) + "\n"
    if a.report:
        Path(a.report).write_text(text)
        print(f"wrote {a.report}")
    else:
        print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
