"""The cell pipeline: netlist -> layout -> lvs, and the library QA layout (every cell alone between
end caps, and with --all the QA rows): drc (one kit run for all of it, in parts, running beside the
cells' LVS: it needs their layouts only) and rings (the guard-ring check of every placement, and
each cell's own GDS by the per-cell rule).

A stage that fails stops its cell; nothing downstream is written from a cell that failed.
"""
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import atomic
from . import cells as registry
from .command import workers
from . import tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("OGRIS_BUILD", ROOT / "build"))
TAP = "ogris_tap"
# cells every QA run places beside the cells built (tap and fill cells, as a placer inserts them)
QA_CELLS = (TAP, "ogris_fill_1", "ogris_fill_2", "ogris_fill_4")
RING_LINES = 50         # ring problems kept per placement in build_<tag>.json (all are counted)


@dataclass
class CellReport:
    name: str
    steps: list = field(default_factory=list)   # (stage, ok, figure)
    ok: bool = True

    def add(self, stage, ok, figure):
        self.steps.append((stage, ok, figure))
        self.ok = self.ok and ok


def gds_path(name):
    return BUILD / "gds" / f"{name}.gds"


def netlist_path(name):
    return BUILD / "netlist" / f"{name}.cdl"


def front(name):
    """netlist and layout of one cell (runs in a worker process)."""
    from .layout import build_gds
    from .schematic import netlist
    cell = registry.CELLS[name]
    rep = CellReport(name)
    try:
        netlist(cell, BUILD / "netlist")
        rep.add("netlist", True, f"xschem {len(cell.devices)} devices")
    except Exception as e:   # one line per failed stage
        rep.add("netlist", False, str(e).splitlines()[0])
        return rep
    try:
        gds = build_gds(name, BUILD / "gds")
        rep.add("layout", True, f"{gds.name}")
    except Exception as e:
        rep.add("layout", False, str(e).splitlines()[0])
    return rep


def lvs_step(name):
    """(stage, ok, figure) of one cell's LVS against its netlist (runs in a worker process); a cell
    without devices has its rails' connectivity checked instead."""
    from .verify.lvs import run_lvs
    cell = registry.CELLS[name]
    try:
        if not cell.devices:   # nothing for LVS to compare: check the rails' connectivity instead
            from .verify.rails import check
            problems = check(gds_path(name))
            return ("lvs", not problems, "no devices; rails connected, VDD/VSS apart" if not problems
                    else "; ".join(problems))
        res = run_lvs(gds_path(name), netlist_path(name), name, BUILD / "lvs" / name, [p for p, _ in cell.pins])
        return ("lvs", res.match, res.summary())
    except Exception as e:
        return ("lvs", False, str(e).splitlines()[0])


def qa_stage(names, abutment):
    """The library QA layout (verify.drc.qa_layout) of the cells built and the QA cells:
    (layout, top name, placements)."""
    from .verify.drc import qa_layout
    paths = [gds_path(n) for n in sorted(set(names) | set(QA_CELLS))]
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        raise RuntimeError(f"the QA layout needs layouts that were not built: {', '.join(missing)}")
    return qa_layout(paths, abutment=abutment)


def drc_stage(qa, tag, jobs=1):
    """The kit DRC of the QA layout, in parts run by `jobs` workers (verify.drc.check_many)."""
    from .verify.drc import check_many
    ly, top, placements = qa
    return check_many(ly, top, placements, BUILD / "drc" / tag, jobs)


def rings_stage(qa):
    """The ring check of the QA layout (verify.rings, framed: closed rings and contacts in every
    placement) and of the own GDS of every cell placed in it (the per-cell rule: its contacts reach
    every point of its ties). Returns (own, by_place, members): own {cell: [(kind, line)], or the
    one-line error of a check that could not run}, by_place {placement: [(kind, line)]},
    members {placement: cells placed in it}."""
    from .verify import rings
    from .verify.drc import members
    ly, top, placements = qa
    _, by_place = rings.check_many(ly, top, placements)
    held = members(ly, top, placements)
    own = {}
    for n in sorted(set().union(*held.values())):
        try:
            r = rings.check_gds(gds_path(n), framed=False)
            own[n] = [(kind, line) for (kind, _), line in zip(r.markers, r.problems)]
        except Exception as e:      # a check that cannot run is a failure, never a pass
            own[n] = f"ring check of {gds_path(n).name} failed: {str(e).splitlines()[0]}"
    return own, by_place, held


def rings_job(names, abutment):
    """rings_stage of the QA layout of `names`, laid out again in this (worker) process."""
    return rings_stage(qa_stage(names, abutment))


def ring_steps(names, own, by_place, held):
    """{cell: (ok, figure)} of the rings stage: the cell's own GDS (own) and every QA placement
    that holds it (by_place, held), one figure. A cell whose own check could not run, or that no
    placement holds, fails (it was never checked)."""
    from .verify.rings import figure
    out = {}
    for n in names:
        places = sorted(p for p, cs in held.items() if n in cs)
        if n not in own or isinstance(own[n], str):
            out[n] = (False, own.get(n, "own GDS not checked"))
            continue
        if not places:
            out[n] = (False, "not placed in the QA layout")
            continue
        found = [("own GDS", k, line) for k, line in own[n]] + \
                [(p, k, line) for p in places for k, line in by_place.get(p, [])]
        fig = f"{figure(k for _, k, _ in found)} (own GDS and {len(places)} QA placement{'s' * (len(places) != 1)})"
        if found:
            bad = sorted({w for w, _, _ in found})
            fig += f"; in {', '.join(bad)}: {found[0][2]}"
        out[n] = (not found, fig)
    return out


def _tag(names):
    """A short, stable folder name for a set of cells."""
    import hashlib
    joined = "_".join(sorted(names))
    return joined if len(joined) <= 80 else "set_" + hashlib.sha1(joined.encode()).hexdigest()[:12]


def record_path(name):
    return BUILD / "results" / "cells" / f"{name}.json"


def _sha(path):
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _write_record(rep):
    """A cell's build on record: its stages and the hashes of the layout and netlist they judged."""
    rec = {"ok": rep.ok, "steps": rep.steps, "gds_sha256": _sha(gds_path(rep.name))}
    if netlist_path(rep.name).exists():
        rec["cdl_sha256"] = _sha(netlist_path(rep.name))
    atomic.write_text(record_path(rep.name), json.dumps(rec, indent=1))


def require_clean(names):
    """Refuse views for cells without a clean build on record for their current sources
    (librecell's rule): the layout and netlist regenerated now must hash to what was judged
    LVS match, DRC 0 and rings closed and contacted. Returns nothing; ValueError naming every
    refused cell otherwise."""
    from .layout import build_gds
    bad = []
    for n in names:
        p = record_path(n)
        if not p.exists():
            bad.append(f"{n} (never built)")
            continue
        rec = json.loads(p.read_text())
        stages = {s[0] for s in rec["steps"]}
        if not rec["ok"] or not {"lvs", "drc", "rings"} <= stages:
            bad.append(f"{n} (build failed or incomplete)")
        elif _sha(build_gds(n, BUILD / "gds")) != rec["gds_sha256"]:
            bad.append(f"{n} (layout changed since its build)")
        elif registry.CELLS[n].devices:
            from .schematic import netlist
            if _sha(netlist(registry.CELLS[n], BUILD / "netlist")) != rec.get("cdl_sha256"):
                bad.append(f"{n} (schematic changed since its build)")
    if bad:
        raise ValueError("no clean build on record for " + ", ".join(bad) + "; run `ogris build` first")


def drc_steps(built, by_cell):
    """{cell: (ok, figure)} of the drc stage of each built cell from the markers of its placement
    (by_cell); a built cell without a placement was never checked: a failure, never a pass."""
    return {n: (not by_cell[n], _fmt(by_cell[n])) if n in by_cell else (False, "not placed in the DRC run")
            for n in built}


def _fmt(counts):
    return "0 errors" if not counts else f"{sum(counts.values())} errors: " + ", ".join(
        f"{k} {v}" for k, v in sorted(counts.items()))


def build(names, jobs=None, abutment=True, echo=print):
    """Build the named cells; return (ok, reports)."""
    tech.pdk_root()
    jobs = workers(jobs)          # None: the cores this process may use
    t0 = time.time()
    reports = {}
    serial = len(names) == 1 or jobs == 1
    pool = None if serial else ProcessPoolExecutor(max_workers=min(jobs, len(names)))
    run = map if serial else pool.map
    try:
        for rep in run(front, names):       # netlist and layout of every cell
            reports[rep.name] = rep
        for n in QA_CELLS:             # placed beside the cells in the QA rows
            if n not in names:
                from .layout import build_gds
                build_gds(n, BUILD / "gds")
        built = [n for n, r in reports.items() if any(s[0] == "layout" and s[1] for s in r.steps)]
        drc = rings = None
        tag = "all" if abutment else _tag(names)
        qa = qa_error = None
        if built:
            try:
                qa = qa_stage(built, abutment)
            except Exception as e:
                qa_error = str(e).splitlines()[0]
        # the kit DRC of the QA layout needs the layouts only: its parts run (threads waiting on
        # the kit's run_drc.py) while the pool runs each cell's LVS, so no core waits for the other
        # and so does the ring check, in a worker of the pool (it lays the QA layout out again there)
        with ThreadPoolExecutor(max_workers=1) as th:
            drc_run = th.submit(drc_stage, qa, tag, jobs) if qa is not None and not serial else None
            rings_run = pool.submit(rings_job, built, abutment) if qa is not None and not serial else None
            for n, step in zip(built, run(lvs_step, built)):
                reports[n].add(*step)
            for n in names if qa_error else ():
                reports[n].add("drc", False, qa_error)
                reports[n].add("rings", False, qa_error)
            try:
                if qa is not None:
                    drc = drc_run.result() if drc_run is not None else drc_stage(qa, tag, jobs)
            except Exception as e:
                for n in names:
                    reports[n].add("drc", False, str(e).splitlines()[0])
    finally:
        if pool is not None:
            pool.shutdown()
    if qa is not None:
        try:
            rings = rings_run.result() if rings_run is not None else rings_stage(qa)
        except Exception as e:      # a ring check that cannot run fails every cell, never passes
            for n in names:
                reports[n].add("rings", False, f"ring check failed: {str(e).splitlines()[0]}")
    if drc is not None:
        for n, (dok, fig) in drc_steps(built, drc.by_cell).items():
            reports[n].add("drc", dok, fig)
    if rings is not None:
        for n, (rok, fig) in ring_steps(built, *rings).items():
            reports[n].add("rings", rok, fig)
    ok = all(reports[n].ok for n in names)
    for n in names:        # on record only when every stage ran (DRC and rings included)
        if any(s[0] == "layout" and s[1] for s in reports[n].steps):
            _write_record(reports[n])
    for n in names:
        for stage, sok, fig in reports[n].steps:
            echo(f"{n:24s} {stage:8s} {'ok  ' if sok else 'FAIL'} {fig}")
    if drc is not None:
        extra = {k: v for k, v in drc.by_cell.items() if k not in names and k not in QA_CELLS}
        for k, v in extra.items():
            if k == "(elsewhere)" and not v:
                continue
            echo(f"{k:24s} {'drc':8s} {'ok  ' if not v else 'FAIL'} {_fmt(v)}")
            ok = ok and not v
    if rings is not None:
        from .verify.rings import figure
        own, by_place, held = rings
        qa_cells = [n for n in QA_CELLS if n not in names]
        for n, (rok, fig) in ring_steps(qa_cells, own, by_place, held).items():
            echo(f"{n:24s} {'rings':8s} {'ok  ' if rok else 'FAIL'} {fig}")   # the QA cells hold every row
            ok = ok and rok
        for k, v in by_place.items():
            if k in names or k in QA_CELLS or (k == "(elsewhere)" and not v):
                continue
            echo(f"{k:24s} {'rings':8s} {'ok  ' if not v else 'FAIL'} {figure(kind for kind, _ in v)}"
                 + (f"; {v[0][1]}" if v else ""))
            ok = ok and not v
    echo(f"{'total':24s} {len(names)} cells, {'ok' if ok else 'FAILED'}, {time.time() - t0:.0f} s on {jobs} jobs")
    summary = {n: {"ok": reports[n].ok, "steps": reports[n].steps} for n in names}
    if drc is not None:
        summary["_drc"] = drc.by_cell
    if rings is not None:
        summary["_rings"] = {k: {"figure": figure(kind for kind, _ in v), "first": [line for _, line in v[:RING_LINES]]}
                             for k, v in rings[1].items()}
    (BUILD / "results").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / f"build_{tag}.json").write_text(json.dumps(summary, indent=1))
    return ok, reports
