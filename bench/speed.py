"""Stage times on given cores (not a test): `ogris build` with the QA rows and `ogris lib` (three
corners, extraction and charge-study attributes included), each from an empty build folder, on every
cell and on half of them, at each -j given, under `taskset -c CORES`; and the work inside them read
from the run folders they leave (kit DRC per deck and part, kit LVS, kpex, the characterization per
cell family and corner). With every cell, `ogris lib` itself runs and its LEF and Liberty are
compared with lib/ byte for byte; --identity REV also compares every cell's GDS with the one the
sources of REV make.

    .venv/bin/python bench/speed.py --cores 0-7 --jobs 8,1 --cells all,half --identity 7708c2d --report build/speed.md

The half is every second cell of the sorted list (drives and topologies mixed); the QA cells (tap
and fill) are placed with every set, as `ogris build` places them. The lib stage of a set reuses
that set's build (a clean build on record is what it requires) and starts with no extraction and no
characterization on record. Run it with nothing else heavy on the machine (load average recorded).
"""
import argparse
import json
import os
import re
import resource
import shutil
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ogris import atomic                                     # noqa: E402
from ogris.provenance import run_line                        # noqa: E402
from ogris.verify.tools import run_stopped                   # noqa: E402

GIT_STOP_S = 300          # each git command's
STAGE_STOP_S = 4 * 3600    # one stage's stop: only against a hang (ogris lib at -j 1 takes about an hour)
PY = ROOT / ".venv" / "bin" / "python"

BUILD_SCRIPT = ("import sys; from ogris import cells; from ogris.build import build\n"
                "names = sys.argv[2:] or cells.with_layout()\n"
                "ok, _ = build(names, jobs=int(sys.argv[1]), abutment=True, echo=lambda *a: None)\n"
                "sys.exit(0 if ok else 1)\n")
# every cell: `ogris lib` itself (LEF and Liberty into the run folder, compared with lib/ byte for
# byte); half: the same characterization (charge-study attributes included) of those cells
LIB_HALF = ("import sys; from ogris.views import liberty\n"
            "liberty.libraries(liberty.LIB_CORNERS, jobs=int(sys.argv[1]), names=[n for n in liberty.lib_cells() if n in sys.argv[2:]])\n")
GDS_SCRIPT = ("import sys; from pathlib import Path; from ogris import cells; from ogris.layout import build_gds\n"
              "from ogris.verify.pex import gds_hash\n"
              "for n in cells.with_layout(): print(n, gds_hash(build_gds(n, Path(sys.argv[1])), n))\n")


def cell_sets(which):
    from ogris import cells
    every = sorted(cells.with_layout())
    sets = {"all": every, "half": every[::2]}
    bad = [w for w in which if w not in sets]
    if bad:
        raise ValueError(f"--cells: unknown set {bad[0]!r} (all, half)")
    return {w: sets[w] for w in which}


def timed(cmd, cores, env, what):
    """(wall s, CPU s of the command and everything it waited for, exit status)."""
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    p = run_stopped(["taskset", "-c", cores, *cmd], what, STAGE_STOP_S, env=env, capture_output=True, text=True)
    wall = time.time() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    if p.returncode != 0:
        print(f"speed: {what} exited {p.returncode}: {(p.stderr.strip().splitlines() or [''])[-1]}", file=sys.stderr)
    return wall, cpu, p.returncode


# ----------------------------------------------------------------------------- the work inside
_DECK = re.compile(r"KLayout DRC run for (?:tables '(\w+)'|(maximum) ruleSet) completed in ([0-9.]+) seconds")
_LVS = re.compile(r"LVS Total Run time ([0-9.]+) seconds")
_KPEX_T = re.compile(r"^\[(\d\d):(\d\d):(\d\d)\]", re.M)


def _hms(m):
    return int(m[0]) * 3600 + int(m[1]) * 60 + int(m[2])


def inside(build):
    """{stage: (runs, seconds)} read from a build folder: kit DRC per deck (each part's drc.out),
    kit LVS (each cell's log), kpex (first to last time stamp of each kpex.log, whole seconds),
    the characterization per cell family and corner (the seconds each result holds)."""
    out = {}

    def add(k, s):
        n, t = out.get(k, (0, 0.0))
        out[k] = (n + 1, t + s)
    for f in build.glob("drc/**/drc.out"):
        for tab, mx, s in _DECK.findall(f.read_text(errors="replace")):
            add(f"kit DRC, {'maximal' if mx else tab} deck", float(s))
    for f in build.glob("lvs/*/*.log"):
        for s in _LVS.findall(f.read_text(errors="replace"))[:1]:
            add("kit LVS (klayout part)", float(s))
    for f in build.glob("pex/*/kpex.log"):
        ts = [_hms(m) for m in _KPEX_T.findall(f.read_text(errors="replace"))]
        if ts:
            add("kpex 2.5D extraction", (ts[-1] - ts[0]) % 86400)
    for f in build.glob("liberty/char/*.json"):
        d = json.loads(f.read_text())
        fam = d["name"].split("_")[1] + ("_lat" if "_lat_" in d["name"] else "")
        add(f"characterization {fam} {d['corner']}", float(d.get("seconds") or 0.0))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cores", default="0-7", help="taskset core list (default 0-7)")
    ap.add_argument("--jobs", default="8", help="comma-separated -j values (default 8)")
    ap.add_argument("--cells", default="all,half", help="cell sets: all, half (default all,half)")
    ap.add_argument("--stages", default="build,lib", help="build, lib (default both)")
    ap.add_argument("--report", default=None, help="write the tables here (markdown)")
    ap.add_argument("--keep", action="store_true", help="keep the build folders")
    ap.add_argument("--identity", default=None, metavar="REV",
                    help="also compare every cell's GDS made by the sources of git revision REV with this tree's")
    a = ap.parse_args(argv)
    if a.identity is not None:
        r = run_stopped(["git", "rev-parse", "--verify", "--quiet", f"{a.identity}^{{commit}}"], "git", GIT_STOP_S,
                        cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0 or not a.identity:
            print(f"speed: error: --identity: no commit '{a.identity}' in this repository", file=sys.stderr)
            return 2
    try:
        jobs = [int(j) for j in a.jobs.split(",")]
        if min(jobs) < 1:
            raise ValueError
    except ValueError:
        print(f"speed: error: --jobs must be whole numbers of 1 or more (got '{a.jobs}')", file=sys.stderr)
        return 2
    stages = [s for s in a.stages.split(",") if s]
    if not stages or set(stages) - {"build", "lib"}:
        print(f"speed: error: --stages must name build and/or lib (got '{a.stages}')", file=sys.stderr)
        return 2
    try:
        sets = cell_sets([c for c in a.cells.split(",") if c])
    except ValueError as e:
        print(f"speed: error: {e}", file=sys.stderr)
        return 2
    line = run_line(f"python bench/speed.py --cores {a.cores} --jobs {a.jobs} --cells {a.cells} --stages {a.stages}",
                    "corners typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (lib; build: none)",
                    f"{' or '.join(map(str, jobs))} worker processes (-j) under taskset -c {a.cores}")
    load0 = os.getloadavg()
    rows, work, same = [], {}, {}
    ident = identity(a.identity) if a.identity else None
    for label, names in sets.items():
        for j in jobs:
            b = Path(tempfile.mkdtemp(prefix=f"ogris_speed_{label}_j{j}_"))
            env = dict(os.environ, OGRIS_BUILD=str(b))
            arg = [] if label == "all" else names
            res = {}
            if "build" in stages or "lib" in stages:
                res["build"] = timed([str(PY), "-c", BUILD_SCRIPT, str(j), *arg], a.cores, env, f"build {label} -j {j}")
            if "lib" in stages and res["build"][2] == 0:
                if label == "all":
                    res["lib"] = timed([str(ROOT / ".venv" / "bin" / "ogris"), "lib", "-j", str(j), "--out", str(b / "v" / "lef"),
                                        "--liberty-out", str(b / "v" / "liberty")], a.cores, env, f"lib {label} -j {j}")
                    same[j] = same_bytes(b / "v")
                else:
                    res["lib"] = timed([str(PY), "-c", LIB_HALF, str(j), *arg], a.cores, env, f"lib {label} -j {j}")
            for st, (wall, cpu, rc) in res.items():
                if st in stages:
                    rows.append((st, label, len(names), j, wall, cpu, rc))
                    print(f"{st:5s} {label:4s} ({len(names)} cells) -j {j}: {wall:.0f} s wall, {cpu:.0f} s CPU, exit {rc}", flush=True)
            work[(label, j)] = inside(b)
            if not a.keep:
                shutil.rmtree(b, ignore_errors=True)
    load1 = os.getloadavg()
    L = ["# Stage times", "", line, "",
         f"{os.cpu_count()}-CPU machine; load average {load0[0]:.1f} before, {load1[0]:.1f} after. Each stage from "
         f"an empty build folder (lib: after its set's build, extraction and charge-study attributes included).", "",
         "| stage | cells | count | -j | wall [s] | CPU [s] | CPU share | exit |", "|---|---|---|---|---|---|---|---|"]
    for st, label, n, j, wall, cpu, rc in rows:
        L.append(f"| {st} | {label} | {n} | {j} | {wall:.0f} | {cpu:.0f} | {cpu / wall / 100 * 100:.0%} | {rc} |")
    L += ["", "Speed-up over -j 1 (same stage, same cells):", "", "| stage | cells | -j | speed-up |", "|---|---|---|---|"]
    base = {(st, label): wall for st, label, n, j, wall, cpu, rc in rows if j == 1}
    for st, label, n, j, wall, cpu, rc in rows:
        if j != 1 and (st, label) in base:
            L.append(f"| {st} | {label} | {j} | {base[(st, label)] / wall:.2f} |")
    L += ["", "Growth with the number of cells (CPU s per cell added, from half to all, same -j):", "",
          "| stage | -j | half [s CPU] | all [s CPU] | per added cell [s CPU] |", "|---|---|---|---|---|"]
    by = {(st, label, j): (n, cpu) for st, label, n, j, wall, cpu, rc in rows}
    for st, label, n, j, wall, cpu, rc in rows:
        if label == "all" and (st, "half", j) in by:
            nh, ch = by[(st, "half", j)]
            L.append(f"| {st} | {j} | {ch:.0f} | {cpu:.0f} | {(cpu - ch) / max(1, n - nh):.1f} |")
    L += ["", "The work inside (runs, seconds summed over them, read from the run folders):", ""]
    for (label, j), w in work.items():
        L += [f"{label} cells, -j {j}:", "", "| work | runs | seconds |", "|---|---|---|"]
        L += [f"| {k} | {n} | {s:.0f} |" for k, (n, s) in sorted(w.items())] + [""]
    if same:
        L += ["Byte identity of `ogris lib` (every cell) with the committed views:", "",
              "| -j | files | identical | differing |", "|---|---|---|---|"]
        L += [f"| {j} | {len(d)} | {sum(v for v in d.values())} | {', '.join(k for k, v in d.items() if not v) or '-'} |"
              for j, d in same.items()] + [""]
    if ident is not None:
        differ = [n for n, v in ident.items() if v != "identical"]
        L += [f"Byte identity of every cell's GDS (dates zeroed) made by the sources of {a.identity} and by this tree: "
              f"{len(ident) - len(differ)} of {len(ident)} identical" + (f"; differing: {', '.join(f'{n} ({ident[n]})' for n in differ)}" if differ else "") + ".", ""]
    text = "\n".join(L) + "\n"
    print(text)
    if a.report:
        atomic.write_text(Path(a.report), text)
    ok = all(rc == 0 for *_, rc in rows) and all(all(d.values()) for d in same.values()) and \
        (ident is None or all(v == "identical" for v in ident.values()))
    return 0 if ok else 1


def same_bytes(folder):
    """{view file: equal to lib/'s} of an `ogris lib` run's LEF and Liberty folders; a file lib/ has
    and the run did not write counts as differing."""
    out = {}
    for sub in ("lef", "liberty"):
        for f in sorted((ROOT / "lib" / sub).iterdir()):
            g = folder / sub / f.name
            out[f"{sub}/{f.name}"] = g.is_file() and g.read_bytes() == f.read_bytes()
    return out


def identity(rev):
    """{cell: "identical" | "differs" | "only at <rev>" | "only here"} of every cell's GDS hash
    (ogris.verify.pex.gds_hash) made by the sources at rev (a detached worktree) and by this tree."""
    tmp = Path(tempfile.mkdtemp(prefix="ogris_identity_"))
    wt = tmp / "wt"
    git = lambda *args: run_stopped(["git", *args], "git", GIT_STOP_S, cwd=ROOT, capture_output=True, text=True, check=True)
    git("worktree", "add", "--detach", "-q", str(wt), rev)
    try:
        hashes = []
        for tree in (wt, ROOT):
            p = run_stopped([str(PY), "-c", GDS_SCRIPT, str(tmp / f"gds_{len(hashes)}")], "GDS hashes", STAGE_STOP_S,
                            cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True, check=True)
            hashes.append(dict(l.split() for l in p.stdout.splitlines() if l.strip()))
    finally:
        git("worktree", "remove", "--force", str(wt))
        shutil.rmtree(tmp, ignore_errors=True)
    old, new = hashes
    return {n: "identical" if old.get(n) == new.get(n) else "differs" if n in old and n in new
            else f"only at {rev}" if n in old else "only here" for n in sorted(set(old) | set(new))}


if __name__ == "__main__":
    raise SystemExit(main())
