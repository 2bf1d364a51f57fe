"""An independent check of the reports' figures: every figure of reports/compare-*.md, qcrit-inv.md,
qcrit-lat.md and the DC rows of reports/vdd1.md (and of datasheets with --datasheets) re-measured for
one cell per function and topology by decks of its own.

    python -m ogris.verify.reportcheck [--cells A B ...] [-j N] [--corner tt|ss] [--reports DIR]
                                       [--datasheets DIR]

It reads the reports (``reportparse``: their figures and the conditions their text states; VDD1 from
reports/vdd1.md where a report does not state it), the cells' extracted netlists
(build/pex/<cell>/<cell>.pex.spice, made by ``ogris.verify.pex.extracted`` when missing, the kit's
loads too), the xschem CDL (build/netlist/<cell>.cdl: net names, the receiver, DC sweeps) and the
kit's models; its decks are ``reportdecks`` (on ``libdecks``), its comparisons ``reportcompare``
(tolerances stated there). It shares no code with ``ogris.sim`` or ``ogris.compare``.

Per cell and corner: delay, slew, P_dyn and rise/fall mismatch of the compare row (and its kit
tables), leakage in every input or stored state, the worst node's Qcrit (and its stored level and
strike), for the latches the bench table (D->Q, GATE->Q, setup, hold, minimum GATE pulse, P_dyn,
leakage) and the eq. 2 Qcrit. Printed: per figure type the number of figures, median and worst
difference, one line per miss naming report, cell, corner, figure. Exit 1 on a miss, 2 on bad input.
"""
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..command import Parser, add_jobs, workers
from . import libdecks as D
from . import libexp as E
from . import netmap as M
from . import reportcompare as C
from . import reportdecks as R
from . import reportparse as P
from . import reportsheets as S

ROOT = Path(__file__).resolve().parents[2]
CELLS = tuple(f"ogris_{t}_{f}_x2" for f in ("inv", "buf", "clkbuf") for t in ("cmos", "st", "nstvb")) + \
    ("ogris_cmos_lat_x1", "ogris_st_lat_x1", "ogris_nstvb_lat_x1", "ogris_dice_lat_x1")
REPORTS = {"compare-inv.md": "compare", "compare-buf.md": "compare", "compare-clkbuf.md": "compare",
           "qcrit-inv.md": "qcrit_inv", "qcrit-lat.md": "qcrit_lat", "vdd1.md": "dc"}


class BadInput(ValueError):
    pass


def read(reports_dir, datasheets=None):
    """(figures, conditions {report: {corner: dict}}) of every report in the folder (and datasheets)."""
    d = Path(reports_dir)
    v1 = P.vdd1_report(d / "vdd1.md")
    figs, conds = [], {}
    for name, kind in REPORTS.items():
        p = d / name
        if not p.is_file():
            raise BadInput(f"{p}: no such report")
        if kind == "dc":
            if not v1:
                raise BadInput(f"{p}: no corner table (corner, 'model, VDD, T', VDD1)")
            cs, fs = v1, S.dc_table(p)
        elif kind == "compare":
            cs, fs = P.compare(p, v1)
        else:
            cs, fs = getattr(P, kind)(p)
        conds[name] = cs
        figs += fs
    for p in sorted(Path(datasheets).glob("*.md")) if datasheets else ():
        conds[p.name], fs = S.datasheet(p, v1)
        figs += fs
    return figs, conds


# ----------------------------------------------------------------------------- cells and conditions
def cdl_path(name):
    from ..build import BUILD
    return BUILD / "netlist" / f"{name}.cdl"


def cell_data(name):
    """(libexp.Cell on the extracted netlist, CDL path, inputs, outputs) from the xschem CDL's PININFO."""
    from . import pex
    cdl = cdl_path(name)
    if not cdl.is_file():
        raise BadInput(f"{name}: no xschem netlist {cdl} (ogris build {name})")
    info = next((ln for ln in cdl.read_text().splitlines() if ln.startswith("*.PININFO")), "")
    dirs = dict(tok.split(":") for tok in info.split()[1:])
    ins = [p for p, x in dirs.items() if x == "I"]
    outs = [p for p, x in dirs.items() if x == "O"]
    if not ins or len(outs) != 1:
        raise BadInput(f"{cdl}: *.PININFO gives inputs {ins}, outputs {outs}")
    net = pex.extracted(name, echo=lambda *a: None)
    return E.Cell(name, net, ins, outs), str(cdl), ins, outs


def _extracted(name):
    from . import pex
    return pex.extracted(name, echo=lambda *a: None)


def plan(figs, conds):
    """({task key: (reportdecks function, args)}, {figure index: [task keys]})."""
    tasks, uses, points, info = {}, {}, {}, {}
    for i, f in enumerate(figs):
        c = conds[f.report][f.corner]
        if f.cell not in info:
            info[f.cell] = cell_data(f.cell)
        cell, cdl, ins, outs = info[f.cell]
        if cell.vdd1 and not c.get("vdd1"):
            raise BadInput(f"{f.report}: no VDD1 for {f.corner} (nor in reports/vdd1.md)")
        v1 = (c.get("vdd1") or 0.0) if cell.vdd1 else 0.0
        cond = D.Conditions(f.corner, c["section"], c["vdd"], c["temp"], v1)
        lat = c.get("latch")            # qcrit-lat.md's roles: enable, its active level, data, output
        load = c.get("load", "").replace("<drive>", f.cell.rsplit("_x", 1)[-1])
        base = (f.cell, f.corner, json.dumps(cond.__dict__, sort_keys=True))
        leak = lambda: _leak_task(tasks, base, cell, cond, ins, lat)
        e = f.key[0]
        if e == "edges":
            k = ("edges",) + base + (load, c["slew_ps"], c["fanout"], c["freq"])
            tasks[k] = ("edges", (cell, cond, ins[0], outs[0], load, _extracted(load), c["fanout"],
                                  c["slew_ps"] * 1e-12, c["freq"]))
            uses[i] = [k, leak()]
        elif e in ("leak", "lleak"):
            uses[i] = [leak()]
        elif e == "ldelay":
            k = ("ldelay",) + base + (load, c["slew_ps"], c["fanout"])
            tasks[k] = ("latch_delays", (cell, cond, lat, load, _extracted(load), c["fanout"], c["slew_ps"] * 1e-12))
            uses[i] = [k]
        elif e == "lpower":
            k = ("lpower",) + base + (load, c["slew_ps"], c["fanout"], c["freq"])
            tasks[k] = ("latch_power", (cell, cond, lat, load, _extracted(load), c["fanout"], c["slew_ps"] * 1e-12,
                                        c["freq"]))
            uses[i] = [k, leak()]
        elif e in ("setup", "hold", "pulse"):
            uses[i] = []
            for v in ((f.key[3],) if e != "pulse" else (1, 0)):
                k = (e, v) + base + (load, c["slew_ps"], c["fanout"], c["capture"])
                tasks[k] = ("latch_scan", (cell, cond, lat, load, _extracted(load), c["fanout"], c["slew_ps"] * 1e-12,
                                           c["capture"], e, v))
                points.setdefault(k, []).append((f.kind, f.value, c.get("floor_ps") if e == "pulse" else None))
                uses[i].append(k)
        elif e == "qcrit":
            if "tr" not in c:       # a compare report's Qcrit: the charge study's stated method (qcrit-inv.md)
                q = conds.get("qcrit-inv.md", {}).get(f.corner, {})
                c = {**c, **{x: q[x] for x in ("tr", "tf", "receiver") if x in q}}
                if "tr" not in c:
                    raise BadInput(f"{f.report}: no pulse conditions for its Qcrit (qcrit-inv.md states none)")
            node, state, pk = f.key[3:6]
            k = ("qcrit",) + base + (node, state, pk)
            rx = c["receiver"]
            if pk == "dde" and not c.get("dde_dt"):
                raise BadInput(f"{f.report}: an eq. 2 Qcrit without t_d2 - t_d1")
            spec = {"node": node, "state": state, "tr": c["tr"], "tf": c["tf"],
                    "dt": c["dde_dt"] if pk == "dde" else 0.0,
                    "output": outs[0], "receiver": (rx, str(cdl_path(rx)))}
            if lat:
                spec.update(latch=lat, pair=c["pairs"].get(f.cell, c["pairs"][""]), tail_tf=c["tail_tf"],
                            settle=c["settle"])
            tasks[k] = ("qcrit", (cell, cdl, cond, spec))
            points.setdefault(k, []).extend([(f.kind, f.value, None)] if f.kind != "polarity" else [])
            uses[i] = [k]
        elif e == "dc":
            k = ("dc",) + base
            tasks[k] = ("dc_sweep", (f.cell, cdl, cond, ins[0], outs[0]))
            uses[i] = [k]
    for k, figv in points.items():
        fn, args = tasks[k]
        pts = C.scan_points(figv[0][0], [v for _, v, _ in figv]) if figv else []
        floor = figv[0][2] if figv else None
        if floor is not None and min(pts) < floor:     # no pulse narrower than the bench's floor (its ramp)
            pts = sorted({x for x in pts if x >= floor} | {floor})
        if fn == "qcrit":
            args = args[:3] + ({**args[3], "charges": pts},)
        else:
            args = args + ([round(x, 6) * 1e-12 for x in pts],)
        tasks[k] = (fn, args)
    return tasks, uses


def _leak_task(tasks, base, cell, cond, ins, lat):
    if lat:
        off = 1 - lat["level"]
        states = tuple({lat["output"]: q, lat["data"]: d, lat["enable"]: off} for q in (0, 1) for d in (0, 1))
    else:
        states = tuple({p: (k >> j) & 1 for j, p in enumerate(ins)} for k in range(2 ** len(ins)))
    k = ("leak",) + base + (bool(lat),)
    tasks[k] = ("leakage", (cell, cond, states, lat))
    return k


def _job(item):
    key, (fn, args) = item
    t0 = time.time()
    try:
        return key, getattr(R, fn)(*args), None, time.time() - t0
    except Exception as e:      # noqa: BLE001  a failed experiment is a miss with its one line
        return key, None, f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}", time.time() - t0


def run(tasks, jobs, echo=None):
    """{task key: (result, error)}; the slow ones (latch scans and strikes) first."""
    slow = ("qcrit", "setup", "hold", "pulse", "lpower")
    order = sorted(tasks.items(), key=lambda kv: (kv[0][0] not in slow, str(kv[0])))
    out = {}
    with ProcessPoolExecutor(workers(jobs)) as ex:
        for key, res, err, sec in ex.map(_job, order):
            out[key] = (res, err)
            if echo:
                echo(f"  {sec:6.1f} s  {key[0]} {key[1]} {key[2]}")
    return out


def check(reports_dir, cells=None, corners=None, jobs=1, datasheets=None, echo=None):
    """(points, figures, {task key: (result, error)}) of the reports in a folder for the cells and
    corners (default: CELLS, every corner)."""
    from .reportmeasure import evaluate, missing_rows
    figs, conds = read(reports_dir, datasheets)
    cells = list(cells or CELLS)
    for c in cells:
        cell_data(c)                # an unknown cell (no xschem netlist) is bad input
    figs = [f for f in figs if f.cell in cells and (not corners or f.corner in corners)]
    tasks, uses = plan(figs, conds)
    results = run(tasks, jobs, echo)
    points = evaluate(figs, uses, results, tasks)
    points += missing_rows(figs, cells, corners or sorted({f.corner for f in figs}))
    return points, figs, results


def main(argv=None):
    ap = Parser(prog="python -m ogris.verify.reportcheck", description=__doc__.split("\n")[0])
    ap.add_argument("--cells", nargs="*", default=None, help=f"cells (default: {' '.join(CELLS)})")
    add_jobs(ap, default=1, help="worker processes (default 1)")
    ap.add_argument("--corner", choices=("tt", "ss"), default=None, help="one corner (default: every corner)")
    ap.add_argument("--reports", default=str(ROOT / "reports"), help="folder of the reports (default reports/)")
    ap.add_argument("--datasheets", default=None,
                    help="also the datasheets in this folder (DC table, worst-node Qcrit)")
    a = ap.parse_args(argv)
    cells = [c for x in (a.cells or []) for c in x.split(",") if c] or None
    t0 = time.time()
    try:
        echo = (lambda s: print(s, file=sys.stderr)) if os.environ.get("OGRIS_REPORTCHECK_TIMES") else None
        points, figs, _ = check(a.reports, cells, [a.corner] if a.corner else None, a.jobs, a.datasheets, echo)
    except (BadInput, P.ReportError, M.NetlistError, D.DeckError) as e:
        print(f"reportcheck: {e}".splitlines()[0], file=sys.stderr)
        return 2
    print(f"reports in {a.reports}: {len({p.fig.cell for p in points})} cells, "
          f"{len(points)} figures, {time.time() - t0:.0f} s on {a.jobs} workers")
    for ln in C.summary(points):
        print(ln)
    bad = [p for p in points if not p.ok]
    for p in bad:
        print("MISS " + p.line())
    print(f"{len(bad)} misses" if bad else "every figure agrees")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
