"""CI's wall time on a given set of cores (not a test): a fresh clone of the repository, `.ci/run`
with an empty HOME under `taskset -c CORES`, timed as a whole; writes reports/ci.md with the wall
time and its CPU share, the test count, every test's time (pytest --durations=0) summed per test
file, the slowest tests, and the work inside them read from the clone's run folders (kit DRC per
deck, kit LVS, kpex, the characterization per cell family and corner: bench/speed.py's `inside`),
which the goals `ci_wall_2_cores` and `ci_wall_2_cores_headroom` (goals.toml) read.

    .venv/bin/python bench/ci_time.py --cores 0,1 --report reports/ci.md

Run it on the commit to be measured with nothing else heavy on the machine (the load average
before and after is recorded).
"""
import argparse
import os
import re
import resource
import shutil
import sys
import tempfile
import time
from pathlib import Path

from ogris import atomic
from ogris.provenance import run_line
from ogris.verify.tools import run_stopped

ROOT = Path(__file__).resolve().parents[1]
CI_STOP_S = 6 * 3600     # the CI run's stop: only against a hang (6677 s measured on 2 cores, reports/ci.md)
GIT_STOP_S = 300         # each git command's (a local clone among them)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cores", default="0,1", help="taskset core list (default 0,1)")
    ap.add_argument("--report", default=None, help="write the report here (e.g. reports/ci.md)")
    ap.add_argument("--keep", action="store_true", help="keep the clone")
    ap.add_argument("--stop", type=float, default=CI_STOP_S,
                    help=f"seconds after which the CI run is stopped, a failure (default {CI_STOP_S}: only against a hang)")
    a = ap.parse_args(argv)
    try:
        cores = sorted({int(c) for c in a.cores.split(",")})
    except ValueError:
        print(f"ci_time: error: --cores must be a comma-separated list of core numbers (got '{a.cores}')", file=sys.stderr)
        return 2
    if not set(cores) <= os.sched_getaffinity(0):
        print(f"ci_time: error: --cores {a.cores}: this process may use {sorted(os.sched_getaffinity(0))}", file=sys.stderr)
        return 2
    git = lambda *args, **kw: run_stopped(["git", *args], "ci_time", GIT_STOP_S, capture_output=True, text=True, **kw)
    commit = git("rev-parse", "HEAD", cwd=ROOT).stdout.strip()
    dirty = git("status", "--porcelain", "--untracked-files=no", cwd=ROOT).stdout.strip()
    line = run_line(f"python bench/ci_time.py --cores {a.cores}" + (f" --report {a.report}" if a.report else ""),
                    "corners as each test sets them",
                    f"the tests on {len(cores)} cores (taskset -c {','.join(map(str, cores))})", clone=True)
    work = Path(tempfile.mkdtemp(prefix="ogris_ci_"))
    clone = work / "repo"
    git("clone", "-q", str(ROOT), str(clone), check=True)
    load0 = os.getloadavg()
    t0 = time.time()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        # every test's time printed (the Makefile's DURATIONS), the profile below
        p = run_stopped(["taskset", "-c", ",".join(map(str, cores)), "bash", ".ci/run"], "CI run", a.stop,
                        cwd=clone, capture_output=True, text=True, env=dict(os.environ, DURATIONS="0"))
    except RuntimeError as e:
        print(f"ci_time: {e}", file=sys.stderr)
        shutil.rmtree(work, ignore_errors=True)
        return 1
    wall = time.time() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    load1 = os.getloadavg()
    out = p.stdout + p.stderr
    (work / "ci.log").write_text(out)
    summary = re.findall(r"^(?:=+ )?(\d+ (?:passed|failed|error)[^\n]*?) in ([0-9.]+)s", out, re.M)
    durations = re.findall(r"^([0-9.]+)s (call|setup|teardown)\s+(\S+)", out, re.M)
    print(f"CI on cores {cores}: exit {p.returncode}, {wall:.0f} s wall; "
          f"{summary[-1][0] + ' in ' + summary[-1][1] + ' s' if summary else 'no pytest summary'}; log {work / 'ci.log'}")
    if a.report:
        L = ["# CI wall time", "", line, "",
             f"A fresh clone of {commit[:12]}{' (with uncommitted changes to tracked files)' if dirty else ''}, "
             f"`.ci/run` (venvs from scratch, `make test` with an empty HOME, then the goals list) under "
             f"`taskset -c {','.join(map(str, cores))}` on a {os.cpu_count()}-CPU machine; load average "
             f"{load0[0]:.1f} before, {load1[0]:.1f} after.", "",
             "| cores | wall [s] | CPU [s] | CPU share | exit | tests | test time [s] |", "|---|---|---|---|---|---|---|",
             f"| {len(cores)} | {wall:.0f} | {cpu:.0f} | {cpu / wall:.0%} | {p.returncode} | "
             f"{summary[-1][0] if summary else '-'} | {summary[-1][1] if summary else '-'} |", ""]
        try:
            L += profile(durations, clone / "build")
        except ValueError as e:
            print(f"ci_time: {e} (log {work / 'ci.log'})", file=sys.stderr)
            return 1
        atomic.write_text(a.report, "\n".join(L) + "\n")
        print(f"wrote {a.report}")
    if not a.keep:
        shutil.rmtree(clone, ignore_errors=True)
    return p.returncode


SLOWEST = 25      # tests listed one by one


def profile(durations, build):
    """The report's profile lines: pytest's times (setup, call, teardown) summed per test file, the
    SLOWEST tests, and the work inside read from the clone's build folder."""
    from collections import defaultdict
    if not durations:
        raise ValueError("no pytest durations in the CI log (the Makefile's DURATIONS=0 prints every test's)")
    speed = _bench_speed()
    per_file = defaultdict(lambda: [0, 0.0])
    for sec, _, test in durations:
        f = per_file[test.split("::")[0]]
        f[0] += 1
        f[1] += float(sec)
    L = ["Time per test file (setup, call and teardown of every test, pytest --durations=0):", "",
         "| file | phases timed | seconds |", "|---|---|---|"]
    L += [f"| `{f}` | {n} | {t:.0f} |" for f, (n, t) in sorted(per_file.items(), key=lambda kv: -kv[1][1])]
    L += ["", "Slowest tests:", "", "| seconds | phase | test |", "|---|---|---|"]
    L += [f"| {s} | {ph} | `{t}` |" for s, ph, t in sorted(durations, key=lambda d: -float(d[0]))[:SLOWEST]]
    work = speed.inside(build)
    L += ["", "The work inside the tests (runs, seconds summed over them, read from the clone's build folder; "
          "the characterization of a cell at a corner is counted once, its later uses are cached):", "",
          "| work | runs | seconds |", "|---|---|---|"]
    L += [f"| {k} | {n} | {t:.0f} |" for k, (n, t) in sorted(work.items())]
    return L


def _bench_speed():
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_speed", ROOT / "bench" / "speed.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


if __name__ == "__main__":
    sys.exit(main())
