"""`ogris compare`: post-layout figures of every cell of a function, ours and the kit's.

    python -m ogris.compare --function inv --corner ss [--csv t.csv] [--plot p.png] [-j N]
    python -m ogris.compare --report reports/compare-inv.md      # tt and ss tables, kit goal, wall time

Every figure comes from the cell's own layout: the GDS (ours regenerated from source into
build/gds, the kit's from its library GDS) is extracted with kpex 2.5D (``ogris.verify.pex``) and
simulated with the kit models (``ogris.sim.bench``; conditions in its docstring and in the
printed header). Extraction and results are cached in build/ under the hash of the GDS, the
corner and the bench settings; each line on stderr says whether a cell was re-run or cached.
"""
import argparse
import csv
import json
import os
import shutil
import sys
import tempfile
import textwrap
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import atomic
from .command import Parser, add_jobs, cores, one_line_errors, workers
from .provenance import run_line
from .goals import number
from . import build as B
from . import cells as registry
from .sim import bench, spice
from .verify import pex
from .verify.tools import run_stopped

LEAK_TOL = 1e-3   # "not higher": ours <= kit x (1 + 0.1 %), the resolution of ngspice's printed currents
DELAY_TOL = 0.05  # the goal: OGRIS CMOS delay avg within 5 % of the kit cell's, either side
REPORT_STOP_S = 4 * 3600   # the stop of the report's clean compare run: only against a hang
KIT_QCRIT_TOL = 0.10   # a kit cell with our devices' widths: its worst-node Qcrit within 10 % of ours
ORDER = {t: i for i, t in enumerate(registry.TOPOLOGIES)}
# the kit cell a function is compared with (the kit has no clock buffer: its buf)
KIT_REF = {"clkbuf": "buf", "lat": "dlhq"}


def kit_name(function, drive):
    return f"sg13g2_{KIT_REF.get(function, function)}_{drive}"
COLS = ["cell", "drive", "delay rise [ps]", "delay fall [ps]", "delay avg [ps]", "slew rise [ps]",
        "slew fall [ps]", "P_dyn [uW]", "leakage per input state [pW]", "area [um2]",
        "worst-node Qcrit [fC]", "node spacing [um]", "QPAR [fC/(uW*ps*um2)]"]


def functions():
    return sorted({c.function for c in registry.CELLS.values()
                   if (c.logic or getattr(c, "sequential", ())) and c.topology != "util"})


def cell_names(function):
    """(ours sorted by topology and drive, kit cells of the same drives)."""
    if function not in functions():
        raise ValueError(f"unknown function '{function}'; functions with cells: {', '.join(functions())}")
    ours = sorted((c for c in registry.CELLS.values() if c.function == function and c.topology != "util"),
                  key=lambda c: (ORDER.get(c.topology, 99), c.drive))
    kit_all = pex.gds_cells(pex.KIT_GDS)
    kit = [kit_name(function, d) for d in sorted({c.drive for c in ours})
           if kit_name(function, d) in kit_all
           and KIT_REF.get(function, function) in (*bench.KIT_LOGIC, *bench.KIT_SEQ)]
    return [c.name for c in ours], kit


def _extract(name):
    lines = []
    bench.extracted(name, echo=lines.append)
    return lines


def _bench(args):
    name, corner = args
    lines = []
    if getattr(bench.cell_record(name), "sequential", ()):       # a latch: its own benches
        from .sim import latch
        r = latch.cached("measure", name, corner, echo=lines.append)
    else:
        r = bench.cached("measure", name, corner, echo=lines.append)
    return name, r, lines


def qcrit(name, corner, jobs=None, echo=None):
    """(fC or None, note): worst-node Qcrit of a cell from the charge study (ogris.sim.qcrit) on its
    extracted netlist, cached in build/bench/<cell>/ under the netlist, the corner's values, VDD1
    and what made it (``bench.cache_key`` of ogris.sim.qcrit)."""
    try:
        from .sim import qcrit as q
    except ImportError:
        return None, "missing (ogris.sim.qcrit not written yet)"
    cell = bench.cell_record(name)      # kit cells too: their devices come from the kit's CDL
    net = bench.extracted(name, echo=lambda *a: None)
    key = bench.cache_key(q.__name__, "qcrit", net.read_text(), bench.vdd1_for(cell, corner), corner=corner)
    f = B.BUILD / "bench" / name / f"qcrit_{corner}_{key}.json"
    if f.exists():
        (echo or print)(f"{name:24s} qcrit    {corner} cached")
        r = json.loads(f.read_text())
    else:
        (echo or print)(f"{name:24s} qcrit    {corner} re-run (ogris.sim.qcrit, every node and state)")
        kw = {}
        # the netlist extracted above, not a second kpex run
        kw["netlist"] = q.netlist_from_text(cell, net.read_text(), f"extracted netlist (klayout-pex, {net})")
        res, _ = q.qcrit(cell, corner, jobs=jobs, **kw)
        w = q.worst(res)
        r = {"q": w.q, "node": w.node, "state": w.state} if w else {"q": None, "node": "", "state": ""}
        r["note"] = f"{w.node}, {w.state}" if w else "no flip below Q_max"
        atomic.write_text(f, json.dumps(r))
    return r["q"], r["note"]


def collect(function, corner, jobs=None, echo=None):
    """Rows (dicts) of the comparison table at a corner."""
    echo = echo or (lambda s: print(s, file=sys.stderr))
    spice.corner(corner)
    ours, kit = cell_names(function)
    laid = [n for n in ours if registry.CELLS[n].has_layout] + kit
    loads = sorted({bench.load_name(bench.cell_record(n)) for n in laid})
    jobs = workers(jobs)
    todo = list(dict.fromkeys(laid + loads))
    with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as ex:
        for lines in ex.map(_extract, todo):
            for l in lines:
                echo(l)
        res = {}
        for name, r, lines in ex.map(_bench, [(n, corner) for n in laid]):
            res[name] = r
            for l in lines:
                echo(l)
    rows = []
    for n in ours + kit:
        if n not in res:
            rows.append({"cell": n, "drive": registry.CELLS[n].drive, "layout": False})
            continue
        r = res[n]
        gds = pex.KIT_GDS if n in kit else B.gds_path(n)
        hard = (*qcrit(n, corner, jobs, echo), pex.node_spacing(gds, n))
        if "d_q_rise" in r:        # a latch's figures (ogris.sim.latch)
            rows.append(_latch_row(n, n in kit, r, *hard))
            continue
        a = pex.area(gds, n)
        row = {"cell": n, "drive": bench.cell_record(n).drive, "layout": True, "kit": n in kit,
               "delay_rise": r["delay_rise"] * 1e12, "delay_fall": r["delay_fall"] * 1e12,
               "delay": r["delay"] * 1e12, "slew_rise": r["slew_rise"] * 1e12, "slew_fall": r["slew_fall"] * 1e12,
               "p_dyn": r["power_dyn"] * 1e6, "leak": [x["power"] * 1e12 for x in r["leakage"]],
               "leak_states": [" ".join(f"{k}={v}" for k, v in x["state"].items()) for x in r["leakage"]],
               "area": a}
        rows.append(_hardness(row, row["delay"], *hard))
    return rows


def qpar(qc, p_dyn, delay, area):
    """QPAR of Shah, Gupta, Waltl, "High-performance radiation hardened NMOS only Schmitt Trigger
    based latch designs" (eq. 9): Qcrit / (P_dyn x delay x area), in fC/(uW*ps*um2) from fC, uW,
    ps and um2 (the document's is per ns: 1000 x ours); None without a Qcrit."""
    return None if qc is None else qc / (p_dyn * delay * area)


def _hardness(row, delay, qc, qwhy, spacing):
    """The row with its worst-node Qcrit, node spacing ((um, (net, net)) of pex.node_spacing) and
    QPAR over `delay` [ps]."""
    return {**row, "qcrit": qc, "qcrit_note": qwhy, "spacing": spacing[0], "spacing_nets": spacing[1],
            "qpar": qpar(qc, row["p_dyn"], delay, row["area"])}


def _hardness_cells(r):
    """The row's Qcrit, node spacing and QPAR as table cells."""
    sp = "n/a (one sensitive node)" if r["spacing"] is None else f"{r['spacing']:.2f} ({'-'.join(r['spacing_nets'])})"
    return [r["qcrit_note"] if r["qcrit"] is None else f"{r['qcrit']:.2f} ({r['qcrit_note']})", sp,
            "missing (no Qcrit)" if r["qpar"] is None else f"{r['qpar']:.3g}"]


LAT_COLS = ["cell", "D->Q rise/fall [ps]", "GATE->Q rise/fall [ps]", "setup rise/fall [ps]",
            "hold rise/fall [ps]", "min GATE pulse [ps]", "P_dyn [uW]", "leakage per stored state [pW]",
            "area [um2]", "worst-node Qcrit [fC]", "node spacing [um]", "QPAR [fC/(uW*ps*um2)]"]


def latch_delay(setup, g_q):
    """t_delay [ps] of a latch's QPAR: t_setup + t_CLK-Q (Shah, Gupta, Waltl, eq. 8), ours the
    larger of setup rise/fall plus the larger of GATE->Q rise/fall ((rise, fall) pairs in ps)."""
    return max(setup) + max(g_q)


def _latch_row(n, kit, r, qc, qwhy, spacing):
    ps = lambda k: r[k] * 1e12
    row = {"cell": n, "drive": bench.cell_record(n).drive, "layout": True, "kit": kit, "latch": True,
           "d_q": (ps("d_q_rise"), ps("d_q_fall")), "g_q": (ps("g_q_rise"), ps("g_q_fall")),
           "setup": (ps("setup_rise"), ps("setup_fall")), "hold": (ps("hold_rise"), ps("hold_fall")),
           "pulse": ps("pulse"), "p_dyn": r["power_dyn"] * 1e6, "leak": [x["power"] * 1e12 for x in r["leakage"]],
           "leak_states": [" ".join(f"{k}={v}" for k, v in x["state"].items()) for x in r["leakage"]],
           "area": r["area"], "delay": (r["d_q_rise"] + r["d_q_fall"]) / 2 * 1e12}     # plot: the D->Q mean
    return _hardness(row, latch_delay(row["setup"], row["g_q"]), qc, qwhy, spacing)


def _latch_cells(r):
    if not r["layout"]:
        return [r["cell"]] + ["no layout"] * (len(LAT_COLS) - 1)
    two = lambda t: f"{t[0]:.1f} / {t[1]:.1f}"
    leak = " / ".join(f"{v:.0f}" for v in r["leak"]) + f" ({', '.join(r['leak_states'])})"
    return [r["cell"] + (" (kit)" if r["kit"] else ""), two(r["d_q"]), two(r["g_q"]), two(r["setup"]),
            two(r["hold"]), f"{r['pulse']:.1f}", f"{r['p_dyn']:.3f}", leak, f"{r['area']:.2f}", *_hardness_cells(r)]


def header(corner, rows=()):
    lib, vdd, t = spice.corner(corner)
    s = bench.SETTINGS
    if any(r.get("latch") for r in rows):
        from .sim import latch
        L = latch.SETTINGS
        return (f"corner {corner}: {lib}, VDD {vdd:.2f} V, {t:g} C; post-layout (kpex 2.5D, coupling C); "
                f"input slew {L['slew'] * 1e12:g} ps (20-80 %, linear ramp); load: {L['fanout']} x extracted "
                f"sg13g2_inv_1 inputs (FO{L['fanout']}); times at 50 % of VDD; setup/hold/pulse by bisection "
                f"to {L['res'] * 1e12:g} ps, failure = Q not at the value to capture {L['capture'] * 1e9:g} ns "
                f"after GATE falls; P_dyn: GATE clocked at {L['freq'] / 1e6:g} MHz, D changing once per period "
                f"while GATE is low (Q toggles every period), supply energy minus leakage; leakage = supply power "
                f"in hold (GATE=0) per stored Q and D; NST-VB: VDD and VDD1 counted; Qcrit: worst node, both "
                f"stored states in hold, flip = stored state lost (ogris/sim/qcrit.py); QPAR = Qcrit / (P_dyn x "
                f"t_delay x area), t_delay = max(setup rise, setup fall) + max(GATE->Q rise, GATE->Q fall) [ps] "
                f"(the document's t_setup + t_CLK-Q)")
    return (f"corner {corner}: {lib}, VDD {vdd:.2f} V, {t:g} C; post-layout (kpex 2.5D, coupling C); "
            f"input slew {s['slew'] * 1e12:g} ps (20-80 %, linear ramp); load: {s['fanout']} x extracted "
            f"sg13g2_inv_<drive> inputs (FO{s['fanout']}); P_dyn at {s['freq'] / 1e6:g} MHz, activity 1 "
            f"(one input rise and fall per period), supply energy minus leakage; leakage = supply power "
            f"per input state; NST-VB: VDD and VDD1 counted; QPAR = Qcrit / (P_dyn x delay avg x area)")


def _cells(r):
    if not r["layout"]:
        return [r["cell"], str(r["drive"])] + ["no layout"] * (len(COLS) - 2)
    f = lambda x, p=1: f"{x:.{p}f}"
    leak = " / ".join(f"{v:.1f}" for v in r["leak"]) + f" ({', '.join(r['leak_states'])})"
    name = r["cell"] + (" (kit)" if r["kit"] else "")
    return [name, str(r["drive"]), f(r["delay_rise"]), f(r["delay_fall"]), f(r["delay"]), f(r["slew_rise"]),
            f(r["slew_fall"]), f(r["p_dyn"], 3), leak, f(r["area"], 2), *_hardness_cells(r)]


def _columns(rows):
    """(column names, row formatter): the latch table when the rows are latches' (ogris.sim.latch)."""
    if any(r.get("latch") for r in rows):
        return LAT_COLS, _latch_cells
    return COLS, _cells


def markdown(rows):
    cols, fmt = _columns(rows)
    L = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    return "\n".join(L + ["| " + " | ".join(fmt(r)) + " |" for r in rows])


def write_csv(rows, path):
    def w(tmp):
        with open(tmp, "w", newline="") as f:
            c = csv.writer(f)
            cols, fmt = _columns(rows)
            c.writerow(cols)
            c.writerows(fmt(r) for r in rows)
    atomic.write_with(path, w)


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(12, 5.5))
    laid = [r for r in rows if r["layout"]]
    q = [r for r in laid if r["qcrit"] is not None]
    for r in q:
        a1.scatter(r["qcrit"], r["area"], marker="s" if r["kit"] else "o", color="k" if r["kit"] else "C0")
        a1.annotate(r["cell"], (r["qcrit"], r["area"]), fontsize=7)
    if not q:
        a1.text(0.5, 0.5, "worst-node Qcrit missing\n(ogris.sim.qcrit not available)", ha="center",
                transform=a1.transAxes)
    a1.set_title("kit cells: no Qcrit (the charge study covers registry cells)"
                 if any(r["kit"] and r["qcrit"] is None for r in laid)
                 else "", fontsize=7)
    a1.set_xlabel("worst-node Qcrit [fC]")
    a1.set_ylabel("area [um2]")
    for r in laid:
        a2.scatter(r["p_dyn"], r["delay"], marker="s" if r["kit"] else "o", color="k" if r["kit"] else "C0")
        a2.annotate(r["cell"], (r["p_dyn"], r["delay"]), fontsize=7)
    a2.set_xlabel("P_dyn [uW]")
    a2.set_ylabel("D->Q rise/fall mean [ps]" if any(r.get("latch") for r in laid) else "delay avg [ps]")
    a2.scatter([], [], marker="s", color="k", label="kit cell")
    a2.scatter([], [], marker="o", color="C0", label="OGRIS cell")
    a2.legend(loc="best")
    fig.suptitle(textwrap.fill(title, 170), fontsize=7)
    fig.tight_layout()
    atomic.write_with(path, lambda tmp: fig.savefig(tmp, format="png", dpi=120))
    plt.close(fig)


def add_parser(subparsers):
    p = subparsers.add_parser("compare", help="post-layout comparison of our cells and the kit's")
    _args(p)
    return p


def _args(p):
    p.add_argument("--function", default="inv", help=f"cell function ({', '.join(functions())})")
    p.add_argument("--corner", default="tt", help=f"corner ({', '.join(spice.CORNERS)})")
    p.add_argument("--csv", help="also write the table as CSV to this file")
    p.add_argument("--plot", help="also draw area vs Qcrit and delay vs power into this PNG")
    add_jobs(p)
    p.add_argument("--report", help="write the Markdown report (tt and ss, kit goal, wall time) here")


@one_line_errors("compare")
def run(args):
    if args.report:
        report(args.report, args.function, args.jobs)
        return 0
    if args.plot and not args.plot.endswith(".png"):
        raise ValueError(f"--plot {args.plot}: must be a .png file")
    args.corner = spice.canonical(args.corner)
    rows = collect(args.function, args.corner, args.jobs)
    print(header(args.corner, rows))
    print(markdown(rows))
    if args.csv:
        write_csv(rows, args.csv)
    if args.plot:
        plot(rows, args.plot, header(args.corner, rows))
    return 0


def delay_ok(ours, kit, tol=DELAY_TOL):
    """The delay goal: |ours / kit - 1| <= tol. ValueError naming a delay that is missing or not a
    positive number."""
    ours, kit = number(ours, "delay avg of our cell"), number(kit, "delay avg of the kit cell")
    if not kit > 0:
        raise ValueError(f"delay avg of the kit cell: {kit}; a positive number is required")
    return abs(ours / kit - 1) <= tol


def leak_ok(ours, kit, tol=LEAK_TOL):
    """The leakage goal: ours <= kit x (1 + tol) in every input state (lists in the same state
    order); ValueError when the lists differ in length, are empty or hold a value that is not a number."""
    if len(ours) != len(kit) or not ours:
        raise ValueError(f"leakage of {len(ours)} states against the kit's {len(kit)} (equal, at least one)")
    ours = [number(a, f"leakage of our cell, state {k + 1}") for k, a in enumerate(ours)]
    kit = [number(b, f"leakage of the kit cell, state {k + 1}") for k, b in enumerate(kit)]
    return all(a <= b * (1 + tol) for a, b in zip(ours, kit, strict=True))


def qcrit_agrees(ours, kit, tol=KIT_QCRIT_TOL):
    """A kit cell with our cell's device widths: |kit - ours| <= tol x ours. ValueError naming a
    worst-node Qcrit that is missing (no flip) or not a number."""
    ours, kit = number(ours, "worst-node Qcrit of our cell"), number(kit, "worst-node Qcrit of the kit cell")
    return abs(kit - ours) <= tol * abs(ours)


def goal_verdicts(rows):
    """[{drive, cell, kit, delay_ok, leak_ok}]: ogris_cmos_<f>_xN against sg13g2_<f>_N, one per
    reference cell with a layout; ValueError naming the kit cell when the rows hold none of that
    drive (the kit has every drive the registry has: a missing one is lost input, never a skip)."""
    by = {r["cell"]: r for r in rows if r["layout"]}
    refs = {c.reference for c in registry.CELLS.values()}     # the cells others are hardened against
    out = []
    for r in rows:
        if not r["layout"] or r["cell"] not in refs:
            continue
        want = kit_name(r["cell"].split("_")[2], r["drive"])
        k = by.get(want)
        if not k:
            raise ValueError(f"no kit cell {want} to compare {r['cell']} with (kit cells in the table: "
                             f"{', '.join(n for n in by if n.startswith('sg13g2_')) or 'none'})")
        if r["leak_states"] != k["leak_states"]:
            raise ValueError(f"{r['cell']} states {r['leak_states']}, {k['cell']} states {k['leak_states']}")
        out.append({"drive": r["drive"], "cell": r["cell"], "kit": k["cell"],
                    "delay_ok": delay_ok(r["delay"], k["delay"]), "leak_ok": leak_ok(r["leak"], k["leak"])})
    return out


def goal(rows):
    """Lines: delay and leakage of ogris_cmos_<f>_xN against sg13g2_<f>_N (goal_verdicts)."""
    by = {r["cell"]: r for r in rows if r["layout"]}
    yes = lambda ok: "yes" if ok else "NO"
    L = [f"| drive | cell | kit cell | delay avg ours / kit [ps] | delay diff | within {DELAY_TOL * 100:g} % "
         "| leakage per state ours / kit [pW] | leakage not higher |",
         "|---|---|---|---|---|---|---|---|"]
    for v in goal_verdicts(rows):
        r, k = by[v["cell"]], by[v["kit"]]
        d = (r["delay"] / k["delay"] - 1) * 100
        L.append(f"| {r['drive']} | {r['cell']} | {k['cell']} | {r['delay']:.1f} / {k['delay']:.1f} | {d:+.1f} % "
                 f"| {yes(v['delay_ok'])} | {' / '.join(f'{x:.1f}' for x in r['leak'])} / "
                 f"{' / '.join(f'{x:.1f}' for x in k['leak'])} | {yes(v['leak_ok'])} |")
    return "\n".join(L)


def ratios(rows, function):
    """Lines: every OGRIS cell against the kit cell of its drive: area and delay ratios, the
    rise/fall delay mismatch (rise - fall) / mean, worst-node Qcrit of both."""
    by = {r["cell"]: r for r in rows if r["layout"]}
    L = ["| cell | kit cell | area ratio | delay ratio | rise/fall mismatch | worst-node Qcrit ours / kit [fC] |",
         "|---|---|---|---|---|---|"]
    q = lambda r: "-" if r["qcrit"] is None else f"{r['qcrit']:.2f}"
    for r in rows:
        k = by.get(kit_name(function, r["drive"]))
        if not r["layout"] or r.get("kit") or not k:
            continue
        mis = (r["delay_rise"] - r["delay_fall"]) / r["delay"] * 100
        L.append(f"| {r['cell']} | {k['cell']} | {r['area'] / k['area']:.2f} | {r['delay'] / k['delay']:.2f} | "
                 f"{mis:+.1f} % | {q(r)} / {q(k)} |")
    return "\n".join(L)


def report(path, function="inv", jobs=None, timeout=REPORT_STOP_S):
    """The Markdown report: wall time of a compare from an empty build directory, tt and ss tables.
    RuntimeError when the clean compare run fails or is stopped after `timeout` seconds."""
    jobs = workers(jobs)
    clean = Path(tempfile.mkdtemp(prefix="compare-clean-", dir=B.BUILD))
    env = dict(os.environ, OGRIS_BUILD=str(clean))
    t0 = time.time()
    p = run_stopped([sys.executable, "-m", "ogris.compare", "--function", function, "--corner", "tt",
                     "-j", str(jobs)], "clean compare run", timeout, env=env, capture_output=True, text=True)
    wall = time.time() - t0
    if p.returncode:
        raise RuntimeError(f"clean compare run failed: {(p.stderr.strip().splitlines() or ['?'])[-1]}")
    reruns = sum("re-run" in l for l in p.stderr.splitlines())
    shutil.rmtree(clean, ignore_errors=True)
    L = [f"# Post-layout comparison, function `{function}`", "",
         run_line(f"python -m ogris.compare --function {function} --report {path} -j {jobs}", spice.STUDY, jobs), "",
         "Every figure: the cell's GDS extracted with klayout-pex 2.5D (coupling capacitance, no "
         "resistance), simulated with ngspice and the kit's models (`ogris/sim/bench.py`). Node "
         "spacing = the smallest Euclidean distance between the source/drain diffusions (Activ minus "
         "GatPoly) of two different sensitive nets, a sensitive net being one that holds a transistor "
         "source/drain and is not VDD, VSS or VDD1 (the output and the internal nodes); unlabelled "
         "internal nets carry their extraction names ($N). Two diffusions on one Activ strip are "
         "separated by a gate, so a stacked pair gives the gate length.", "",
         f"Wall time of `python -m ogris.compare --function {function} --corner tt -j {jobs}` from an empty "
         f"build directory (OGRIS_BUILD pointing to a new one; GDS generation, {reruns} "
         f"re-run lines: extraction, bench, Qcrit; one corner): **{wall:.0f} s**, {jobs} worker processes on a machine of {cores()} cores.", ""]
    for corner in spice.STUDY:
        t1 = time.time()
        rows = collect(function, corner, jobs, echo=lambda s: None)
        png = Path(path).with_name(f"{Path(path).stem}-{corner}.png")
        plot(rows, png, header(corner, rows))
        L += [f"## {corner}", "", header(corner, rows), "", markdown(rows), "", f"![{corner}]({png.name})", ""]
        if not any(r.get("latch") for r in rows):     # ratios and the kit goal: the inverters' and buffers'
            L += [f"Every OGRIS cell against the kit's {kit_name(function, 'N')} of its drive at {corner}:", "",
                  ratios(rows, function), "",
                  f"OGRIS CMOS against the kit cell of the same drive at {corner} (goal: delay within "
                  f"{DELAY_TOL * 100:g} %, leakage not higher in any input state, to {LEAK_TOL * 100:g} %):", "",
                  goal(rows), ""]
        L += [f"(this corner's table took {time.time() - t1:.0f} s in build/, re-running what was not cached)", ""]
    text = "\n".join(L)
    atomic.write_text(path, text)
    print(text)


def main(argv=None):
    ap = Parser(prog="ogris compare", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    _args(ap)
    return run(ap.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
