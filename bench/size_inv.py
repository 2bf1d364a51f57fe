"""Sizing study of the hardened inverters: the smallest area that keeps the ordering
worst-node Qcrit(CMOS) < Qcrit(ST) < Qcrit(NST-VB) at tt and ss, per drive.

    .venv/bin/python bench/size_inv.py [-j N] [--drives 1,2,4,8] [--report reports/sizing-inv.md]

Every candidate is a real generated layout (the family's own generator), extracted with
klayout-pex (2.5D) and struck in the charge study's bench (ogris.sim.qcrit: every node and
stored state, eq. 1 pulse 1/50 ps, flip = output crosses VDD/2 with one ogris_cmos_inv_x1
receiver), plus delay, dynamic power and leakage at tt (perf()). Area is the prBoundary.
Searched (per drive d; the first study's 87-candidate grid, in git history, showed the ST needs
the 2d stack of 740/1120 nm and that NST-VB with 300 nm devices stays below it within 6x):
- ST: stacked fingers s = d at the row's widest 1000/1220 nm and s = 2d at 740/1120 nm, feedback
  fingers max(1, d/2); feedback per-finger width (MN5 = MP6) 300 nm, and 1000 nm (s = d) / 600 nm (s = 2d).
- NST-VB, 1-D sweeps per device group from the drawn base (n = d core fingers, nb = max(1, d/2)
  booster fingers, every core device 300 nm): pull-up MN1/MN2 per-finger width wu in {300, 500,
  900}; feedback MN5 width w5 in {300, 900}; booster fingers nb = d; core fingers n = 2d. Then the
  refinement: wu = 900 at n = 2d (and 4d for x1..x4), and wu = w5 = 900 at n = 2d; then
  wu = 900 at n = 3d and 4d (x1..x4) with the base booster fingers nb. x8, for the study's
  time: the pull-up and feedback sweeps and wu = 900 at n = 8 and 16 only (no nb = 8 or n = 16
  at 300 nm). A sizing already drawn for a lower drive is that same cell (same layout and Qcrit:
  the bench's load is one ogris_cmos_inv_x1 at every drive; its delay and power keep the lower
  drive's fan-out load). ST refinement: the 2d stack at 620/940 nm.
  Third refinement (second session, between the last failing and the first passing point): x1
  n = 2 with nb = 2 (wu = 900, w5 = 300/900) and n = 3 with w5 = 900; x2 n = 4 nb = 4 and n = 6
  nb = 3; x4 n = 8 nb = 8 and n = 12 nb = 6 (w5 = 900 and 300); x8 n = 16 nb = 8 (w5 = 900),
  n = 24 nb = 12 and n = 32 nb = 16 (wu = 900).
  Not searched: pull-down MN3/MN4, MN6, MN8 and the booster PMOS per-finger widths. They sit in the
  B row and the VDD1 island, whose heights the floorplan fixes at 300 nm (the island lies right
  above the B row); only the T-row devices (MN1/MN2, MN5) can widen, up to 900 nm
  (ogris/layout/nstvb_plan.py TW_MAX). The worst node of every NST-VB candidate is the output high
  (A=0), which the T row holds.
Choice: ST = the smallest area whose Qcrit exceeds CMOS's by at least MARGIN at both corners;
ST ties on area go to the smaller Qcrit. NST-VB = the smallest area whose Qcrit exceeds the chosen ST's by at least MARGIN at both
corners (ties on area: the larger Qcrit); the report says whether it lies within AREA_MAX times the CMOS
area, and shows the frontier.
Everything generated goes to build/sizing/ (cached by GDS hash and what made it: ogris.provenance).
"""
import hashlib
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ogris import atomic, build as B
from ogris import cells_hardened as H
from ogris.cells import CELLS, DRIVES, Cell
from ogris.command import Parser, add_jobs, cores
from ogris.provenance import run_line
from ogris.goals import number
from ogris.layout import generators
from ogris.sim import qcrit as Q
from ogris.verify import pex

MARGIN = 0.05        # at least 5 % between neighbours
AREA_MAX = 6.0       # times the CMOS area of the same drive
CORNERS = ("tt", "ss")
OUT = B.BUILD / "sizing"


def st_cell(d, s, wn, wp, fb, wf=300):
    w = {"MN3": wn, "MN4": wn, "MP1": wp, "MP2": wp, "MN5": wf, "MP6": wf}
    devs = H.st_devices(d, {**H.ST_W, **w}, (s, fb))
    name = f"sz_st_x{d}_s{s}_n{wn}_p{wp}_f{fb}" + (f"_w{wf}" if wf != 300 else "")
    return Cell(name, "st", "inv", d, H.ST_PINS, devs, "st", {"fingers": d}, "Y = ~A")


def nstvb_cell(d, n, nb, wu=300, w5=300):
    """NST-VB with n core fingers, nb booster fingers, MN1/MN2 (pull-up) per-finger width wu and
    MN5 (feedback) width w5 (the T-row devices; every other width as drawn, see ogris/layout/nstvb.py)."""
    w = {"MN1": wu, "MN2": wu, "MN5": w5}
    devs = H.nstvb_devices(d, {**H.NSTVB_W, **w}, (n, nb))
    name = f"sz_nstvb_x{d}_n{n}_b{nb}" + (f"_u{wu}_f{w5}" if (wu, w5) != (300, 300) else "")
    return Cell(name, "nstvb", "inv", d, H.NSTVB_PINS, devs, "nstvb",
                {"fingers": n, "booster_fingers": nb, "vdd1_y": H.VDD1_Y}, "Y = ~A")


_SEEN = {}   # (n, nb, wu, w5) -> the cell drawn for a lower drive: the same layout is not struck twice


def nstvb_candidates(d):
    """1-D sweeps per device group from the drawn base (n = d core fingers, nb = max(1, d/2)
    booster fingers, 300 nm), then a refining grid of the groups that raise Qcrit at the least area.
    A sizing already drawn for a lower drive is the same layout: that cell is reused."""
    nb0 = max(1, d // 2)
    out = {(d, nb0, 300, 300)}
    out |= {(d, nb0, wu, 300) for wu in (500, 900)}           # pull-up MN1/MN2 width
    out |= {(d, nb0, 300, 900)}                               # feedback MN5 width
    if d <= 4:
        out |= {(d, d, 300, 300)}                             # booster fingers
        out |= {(2 * d, d, 300, 300)}                         # core fingers
    # refine: the widest pull-up at 2x (and 4x for x1..x4) core fingers, and with a wide MN5
    for n in ((2 * d, 4 * d) if d <= 4 else (2 * d,)):
        out.add((n, max(1, n // 2), 900, 300))
    if d <= 4:
        out.add((2 * d, d, 900, 900))
    # second refinement (after the first pass): 3d and 4d core fingers at wu = 900 with the base booster
    for n in ((3 * d, 4 * d) if d <= 4 else ()):
        out.add((n, nb0, 900, 300))
    # third refinement (the third search): between the last failing and the first passing point --
    # booster fingers and a wide MN5 at fewer core fingers (x1 n = 2, x2 n = 4/6, x4 n = 8/12) --
    # and, at x8 (where nothing above reached the ST), 3d and 4d core fingers at wu = 900
    for k in {1: [(2, 2, 900, 900), (2, 2, 900, 300), (3, 1, 900, 900)],
              2: [(4, 4, 900, 900), (6, 3, 900, 300), (6, 3, 900, 900)],
              4: [(8, 8, 900, 900), (12, 6, 900, 300), (12, 6, 900, 900)],
              8: [(16, 8, 900, 900), (24, 12, 900, 300), (32, 16, 900, 300)]}[d]:
        out.add(k)
    cells = []
    for k in sorted(out):
        cells.append(_SEEN.setdefault(k, nstvb_cell(d, *k)))
    return cells


def candidates(d):
    fb = max(1, d // 2)
    out = [st_cell(d, d, 1000, 1220, fb), st_cell(d, 2 * d, 740, 1120, fb)]
    # feedback width (MN5 and MP6 per finger): on the 1d stack at the row's widest, and on the 2d stack
    out += [st_cell(d, d, 1000, 1220, fb, 1000), st_cell(d, 2 * d, 740, 1120, fb, 600)]
    # refinement: a narrower 2d stack (same area, lower Qcrit: a lower bar for NST-VB)
    out += [st_cell(d, 2 * d, 620, 940, fb)]
    return out + nstvb_candidates(d)


def _perf_file(cell, net, load, v1):
    """The perf file of a candidate: its netlist, the load's, the bench settings, VDD1, this script
    and ``bench.cache_key`` of ogris.sim.bench (the corner's values, ``ogris.provenance``)."""
    from ogris.sim import bench as BN
    key = BN.cache_key(BN.__name__, "perf", Path(net).read_text(), Path(load).read_text(), json.dumps(BN.SETTINGS),
                       v1, Path(__file__).read_text(), corner="tt")
    return OUT / cell.name / f"perf_{key}.json"


def perf(cell, net):
    """Delay, dynamic power and leakage at tt (ogris.sim.bench.measure: 60 ps input slew, fan-out 4
    of the extracted sg13g2_inv_<drive>, 100 MHz), cached beside the netlist."""
    from ogris.sim import bench as BN
    load = BN.extracted(BN.load_name(cell), echo=lambda *a: None)
    v1 = BN.vdd1_for(cell, "tt")
    f = _perf_file(cell, net, load, v1)
    if f.exists():
        return cell.name, json.loads(f.read_text())
    try:
        r = BN.measure(cell, net, "tt", load, None, v1)
    except Exception as e:        # recorded in the report, never kept: the next run measures again
        return cell.name, {"error": str(e).splitlines()[0]}
    out = {k: r.get(k) for k in ("delay", "delay_rise", "delay_fall", "slew_rise", "power_dyn", "leak_mean")}
    atomic.write_text(f, json.dumps(out))
    return cell.name, out


def extract(cell):
    """(name, netlist path or None, area um2 or None, note)."""
    d = OUT / cell.name
    d.mkdir(parents=True, exist_ok=True)
    try:
        cv = generators()[cell.generator](cell)
    except Exception as e:        # a size the generator cannot draw: recorded, not hidden
        return cell.name, None, None, f"not drawn: {str(e).splitlines()[0]}"
    gds = d / f"{cell.name}.gds"
    cv.write(str(gds))
    key = hashlib.sha256(gds.read_bytes()).hexdigest() + " " + pex.source_key()
    net, stamp = d / f"{cell.name}.pex.spice", d / "gds.sha256"
    if not (net.exists() and stamp.exists() and stamp.read_text() == key):
        stamp.unlink(missing_ok=True)
        try:
            net = pex.extract(gds, cell.name, d)
        except Exception as e:
            return cell.name, None, None, f"extraction failed: {str(e).splitlines()[0]}"
        atomic.write_text(stamp, key)
    return cell.name, str(net), pex.area(gds, cell.name), "ok"


def _cache(c, nets):
    """The worst-node file of a candidate: its netlist, VDD1 and the charge study's provenance at
    every corner of the study, and this script."""
    from ogris.sim import bench as BN
    key = BN._sha(Path(nets[c.name]).read_text(), Path(__file__).read_text(),
                  *(BN.cache_key(Q.__name__, BN.vdd1_for(c, k), corner=k) for k in CORNERS))[:16]
    return OUT / c.name / f"worst_{key}.json"


def worst_by_cell(cells, nets, jobs):
    """{(cell, corner): (worst Qcrit fC or None, node, state)} from one pool over every strike
    (cached per candidate under its netlist and the charge-study sources)."""
    out = {}
    todo = []
    for c in cells:
        f = _cache(c, nets)
        if f.exists():
            for k, v in json.loads(f.read_text()).items():
                out[(c.name, k)] = tuple(v)
        else:
            todo.append(c)
    tasks, owners = [], []
    for c in todo:
        nl = Q.netlist_from_text(c, Path(nets[c.name]).read_text(), f"extracted ({nets[c.name]})")
        for corner in CORNERS:
            ts, _, _ = Q.strikes(c, corner, None, netlist=nl)
            tasks += ts
            owners += [(c.name, corner, nl)] * len(ts)
    res = Q.pool_map(Q.solve, tasks, jobs)
    table = {}
    for (name, corner, nl), task, rs in zip(owners, tasks, res, strict=True):
        table.setdefault((name, corner), []).extend(Q.to_result(name, corner, task.label, nl.nets[task.label], r)
                                                    for r in rs)
    for k, rs in table.items():
        w = Q.worst(rs)
        out[k] = (w.q, w.node, w.state) if w else (None, "", "")
    for c in todo:
        atomic.write_text(_cache(c, nets), json.dumps({k: out[(c.name, k)] for k in CORNERS}))
    return out


def cmos_ref(d, jobs):
    from ogris import compare
    c = CELLS[f"ogris_cmos_inv_x{d}"]
    q = {k: compare.qcrit(c.name, k, jobs, echo=lambda s: None)[0] for k in CORNERS}
    return q, pex.area(B.gds_path(c.name), c.name)


def step_ok(q, q_ref, margin=MARGIN):
    """One step of the ordering: worst-node Qcrit {corner: fC or None (no flip)} at least (1 + margin)
    x the step below's at every corner of CORNERS. ValueError naming a corner missing from either,
    or a figure that is not a number (the step below must have one)."""
    for k in CORNERS:
        if k not in q or k not in q_ref:
            raise ValueError(f"worst-node Qcrit at {k}: missing (corners {', '.join(CORNERS)} required)")
    ref = {k: number(q_ref[k], f"worst-node Qcrit of the step below at {k}") for k in CORNERS}
    return all(q[k] is not None and number(q[k], f"worst-node Qcrit at {k}") >= (1 + margin) * ref[k]
               for k in CORNERS)


def within_area(area, ref_area, cap=AREA_MAX):
    """The area goal: at most cap x the CMOS area of the same drive. ValueError naming an area that
    is missing or not a positive number."""
    for a, what in ((area, "area"), (ref_area, "CMOS area")):
        if not number(a, what) > 0:
            raise ValueError(f"{what}: {a}; a positive number is required")
    return area <= cap * ref_area


def choose(rows, ref_q, ref_area):
    """(chosen ST row, chosen NST-VB row) by the rule in the module doc (None when none fits)."""
    ok = lambda r, q: step_ok(r["q"], q)
    # equal areas (the row height is fixed, so widths cost no area): the smaller Qcrit, which
    # leaves NST-VB the lower bar
    st = sorted((r for r in rows if r["topology"] == "st" and r["area"] and ok(r, ref_q)),
                key=lambda r: (r["area"], r["q"]["tt"]))
    if not st:
        return None, None
    # no area cap in the choice: the report says whether the chosen NST-VB lies within AREA_MAX
    nst = sorted((r for r in rows if r["topology"] == "nstvb" and r["area"] and ok(r, st[0]["q"])),
                 key=lambda r: (r["area"], -r["q"]["tt"]))
    return st[0], (nst[0] if nst else None)


def main(argv=None):
    ap = Parser(description=__doc__.split("\n\n")[0])
    add_jobs(ap, default=cores(), help="worker processes (default: all cores)")
    ap.add_argument("--drives", default=",".join(map(str, DRIVES)))
    ap.add_argument("--report", default=None, help="Markdown report to write (and a PNG beside it)")
    ap.add_argument("--note", default="", help="a sentence for the report (e.g. the wall time of the runs that filled the cache)")
    a = ap.parse_args(argv)
    drives = [int(x) for x in a.drives.split(",")]
    bad = [x for x in drives if x not in DRIVES]
    if bad:
        print(f"size_inv: unknown drive {bad[0]}; drives: {', '.join(map(str, DRIVES))}", file=sys.stderr)
        return 2
    run = run_line(f"python bench/size_inv.py -j {a.jobs} --drives {a.drives}" + (f" --report {a.report}" if a.report else "")
                   + (" --note '...'" if a.note else ""), CORNERS, a.jobs)
    t0 = time.time()
    allc = {d: candidates(d) for d in sorted(drives)}
    flat = list({c.name: c for d in drives for c in allc[d]}.values())
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        ext = {n: (net, area, note) for n, net, area, note in ex.map(extract, flat)}
    drawn = [c for c in flat if ext[c.name][0]]
    from ogris.sim import bench as BN
    for d in drives:      # the load netlists once, before the pool
        BN.extracted(BN.load_name(allc[d][0]), echo=lambda *a: None)
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        prf = dict(ex.map(perf, drawn, [ext[c.name][0] for c in drawn]))
    print(f"perf: {len(prf)} candidates measured, {time.time() - t0:.0f} s", flush=True)
    worst = {}
    for d in drives:       # drive by drive, so that a stopped run keeps what it finished (cache)
        part = [c for c in drawn if c.drive == d]
        worst.update(worst_by_cell(part, {c.name: ext[c.name][0] for c in part}, a.jobs))
        print(f"x{d}: {len(part)} candidates struck, {time.time() - t0:.0f} s", flush=True)
    result = {"drives": {}, "seconds": None, "candidates": len(flat), "jobs": a.jobs, "note": a.note, "run": run}
    for d in drives:
        ref_q, ref_a = cmos_ref(d, a.jobs)
        rows = []
        for c in allc[d]:
            net, area, note = ext[c.name]
            q = {k: worst.get((c.name, k), (None,))[0] for k in CORNERS} if net else {k: None for k in CORNERS}
            node = {k: worst.get((c.name, k), (None, "", ""))[1:] for k in CORNERS} if net else {}
            rows.append({"cell": c.name, "topology": c.topology, "area": area, "q": q, "node": node, "note": note,
                         "perf": prf.get(c.name, {}),
                         "devices": [(dv.name, dv.w, dv.ng) for dv in c.devices]})
        st, nst = choose(rows, ref_q, ref_a)
        result["drives"][d] = {"cmos": {"q": ref_q, "area": ref_a}, "rows": rows,
                               "st": st and st["cell"], "nstvb": nst and nst["cell"]}
        print(f"x{d}: CMOS {ref_a:.2f} um2 {ref_q}; ST {st and st['cell']} {st and st['area']:.2f} "
              f"{st and st['q']}; NST-VB {nst and nst['cell']}" if st else f"x{d}: no ST candidate beats CMOS")
    result["seconds"] = round(time.time() - t0, 1)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "result.json").write_text(json.dumps(result, indent=1))
    print(f"{len(flat)} candidates, {len(drawn)} drawn, {result['seconds']} s on {a.jobs} jobs")
    if a.report:
        from bench.size_report import write
        write(result, Path(a.report))
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    sys.exit(main())
