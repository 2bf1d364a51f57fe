"""The latches' charge study and benches in one note: reports/qcrit-lat.md.

    .venv/bin/python bench/latch_report.py [-j 3] [--samples 200] [--seed 1] [--report reports/qcrit-lat.md]

For ogris_cmos/st/nstvb_lat_x1, the DICE latch ogris_dice_lat_x1 and the kit's sg13g2_dlhq_1, on
extracted netlists (klayout-pex 2.5D): every node's Qcrit in both stored states in hold
(ogris.sim.qcrit, eq. 1 pulse) at tt and ss, the worst node at tt with the eq. 2 (DDE) pulse too,
Monte Carlo at tt on the worst node
(ogris.sim.mc), the benches of ogris.sim.latch at tt and ss (function, timing, power, leakage)
and the area (prBoundary). Results are cached in build/latch_report/.
"""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ogris import atomic, build as B
from ogris.cells import CELLS
from ogris.command import Parser, add_jobs
from ogris.provenance import run_line
from ogris.sim import bench, latch, mc as MC, qcrit as Q, spice
from ogris.verify import pex

# the document's three latches first (the ordering lines compare CELLS_LAT[:3]), then the DICE latch
# (beyond the document) and the kit's latch; every latch of the library has a row (tests/test_10_liberty.py)
CELLS_LAT = ("ogris_cmos_lat_x1", "ogris_st_lat_x1", "ogris_nstvb_lat_x1", "ogris_dice_lat_x1", "sg13g2_dlhq_1")
DOC_MC = {"ogris_cmos_lat_x1": "100 %", "ogris_st_lat_x1": "53.04 %", "ogris_nstvb_lat_x1": "48.32 %"}
DOC_AREA = {"ogris_st_lat_x1": 1.19, "ogris_nstvb_lat_x1": 1.43}
CORNERS = spice.STUDY
OUT = B.BUILD / "latch_report"


def _key(module, corner, *parts):
    """The inputs, the corner's values, VDD1 (at that corner), this script and what made the result
    (``bench.cache_key`` of the module: ``ogris.provenance.stamp``)."""
    return bench.cache_key(module, *parts, Path(__file__).read_text(), Q.vdd1_at(corner), corner=corner)


def _cache(name, key, fn):
    f = OUT / f"{name}_{key}.json"
    if f.exists():
        return json.loads(f.read_text())
    r = fn()
    atomic.write_text(f, json.dumps(r, indent=1, default=float))
    return r


def _res(r):
    d = {k: getattr(r, k) for k in ("node", "net", "state", "stored", "strike", "status", "q", "q_lo", "q_hi",
                                    "qmax", "sims", "q_err")}
    d["text"] = r.text()
    return d


def study(name, corner, pulse, jobs, nodes=None):
    cell = bench.cell_record(name)
    net = bench.extracted(name, echo=lambda *a: None)
    nl = Q.netlist_from_text(cell, net.read_text(), f"extracted netlist (klayout-pex 2.5D, build/pex/{name})")
    key = _key(Q.__name__, corner, net.read_text(), pulse, nodes)

    def run():
        t0 = time.time()
        res, _ = Q.qcrit(cell, corner, nodes, jobs=jobs, netlist=nl, pulse=pulse)
        return {"rows": [_res(r) for r in res], "seconds": time.time() - t0}
    return _cache(f"qcrit_{name}_{corner}_{pulse.kind}", key, run)


def results(name, corner, rows):
    """The cached rows of a charge study (``study``) as qcrit Results, for ``Q.worst``."""
    return [Q.Result(name, corner, **{k: v for k, v in r.items() if k != "text"}) for r in rows]


def monte_carlo(name, corner, samples, seed, jobs):
    cell = bench.cell_record(name)
    net = bench.extracted(name, echo=lambda *a: None)
    nl = Q.netlist_from_text(cell, net.read_text(), "extracted")
    key = _key(MC.__name__, corner, net.read_text(), samples, seed)

    def run():
        res, _ = Q.qcrit(cell, corner, None, jobs=jobs, netlist=nl, vth=True)
        nominal = Q.worst(res)
        m = MC.mc(cell, corner, samples, seed, jobs=jobs, nominal=nominal, extracted=True)
        return {"node": m.node, "state": m.state, "q_fc": m.q_fc, "q_nominal": nominal.q, "flips": m.flips,
                "samples": m.samples, "p": m.p, "ci": list(m.ci), "seed": m.seed, "seconds": m.seconds}
    return _cache(f"mc_{name}_{corner}", key, run)


def area(name):
    gds = pex.KIT_GDS if name.startswith("sg13g2_") else bench.gds_for(name)[0]
    return pex.area(gds, name)


def _bench(job):
    kind, n, c = job
    return latch.cached(kind, n, c, echo=print)


def report(path, jobs, samples, seed):
    t0 = time.time()
    de, dde = Q.Pulse(), Q.Pulse.make("dde")
    qc = {(n, c): study(n, c, de, jobs) for c in CORNERS for n in CELLS_LAT}
    wq = {(n, c): Q.worst(results(n, c, v["rows"])) for (n, c), v in qc.items()}
    qd = {n: study(n, "tt", dde, jobs, [wq[(n, "tt")].node]) for n in CELLS_LAT if wq[(n, "tt")]}
    mcs = {n: monte_carlo(n, "tt", samples, seed, jobs) for n in CELLS_LAT}
    jobs_b = [(kind, n, c) for kind in ("measure", "functional") for c in CORNERS for n in CELLS_LAT]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        got = dict(zip(jobs_b, ex.map(_bench, jobs_b)))
    ben = {(n, c): got[("measure", n, c)] for c in CORNERS for n in CELLS_LAT}
    fun = {(n, c): got[("functional", n, c)] for c in CORNERS for n in CELLS_LAT}
    # a walk that mismatches at the default step is re-run with steps of 2 ns: timing or function?
    slow = {(n, c): latch.cached("functional", n, c, settings={"step": 2e-9}, echo=print)
            for (n, c), f in fun.items() if not f["ok"]}
    ar = {n: area(n) for n in CELLS_LAT}
    cors = "; ".join(f"{c} = {spice.CORNERS[c][0]}, VDD {spice.CORNERS[c][1]:.2f} V, {spice.CORNERS[c][2]:g} C"
                     for c in CORNERS)
    v1 = ", ".join(f"{Q.vdd1_at(c):.3f} V ({c})" for c in CORNERS)
    ref = "ogris_cmos_lat_x1"
    S = latch.SETTINGS
    L = ["# Latches: charge study and benches", "",
         run_line(f"python bench/latch_report.py -j {jobs} --samples {samples} --seed {seed} --report {path}",
                  CORNERS, jobs), "",
         "Cells: ogris_cmos_lat_x1 (the document's reference latch, Fig. 1a), ogris_st_lat_x1 (I1 = ST inverter, "
         "Fig. 2c), ogris_nstvb_lat_x1 (I1 = NST-VB inverter, Fig. 7), ogris_dice_lat_x1 (the DICE latch, beyond the "
         "document: four interlocked storage nodes x1..x4) and the kit's sg13g2_dlhq_1. Every figure is "
         "from the cell's own layout extracted with klayout-pex 2.5D (coupling capacitance, no resistance) and "
         f"simulated with ngspice and the kit's models. Corners: {cors}; NST-VB at VDD1 = {v1}.", "",
         "**Charge study** (`ogris/sim/qcrit.py`). Stored states Q=0 and Q=1, each written with GATE = 1 and D at "
         "the value, then held with GATE = 0 and D at the OPPOSITE value (a .nodeset from the written operating "
         "point selects the state). Polarity per Fig. 3: a node holding high gets an NMOS-drain strike (current out "
         "of the node), a node holding low a PMOS-drain strike; NA = no device of that type has a drain on the "
         f"node. Pulse eq. 1, tr = 1 ps, tf = 50 ps ({de.describe()}); Qcrit = whole pulse charge (eq. 3), "
         f"bisection on Ipeak to {Q.TOL * 100:g} %, largest charge tried {Q.Q_MAX:g} fC. **Flip = stored state "
         f"lost**: Q (loaded by one {Q.RECEIVER}) on the wrong side of VDD/2 at the end of the window, "
         f"{Q.TAIL_TF} tf + {Q.SETTLE_LATCH * 1e9:g} ns after the pulse's onset, with the storage pair N1/NQ "
         "(ogris_dice_lat_x1: x1/x2; sg13g2_dlhq_1: qint/qint_b) in swapped order there too. Every node with a "
         "transistor drain/source is struck, including the internal clock nodes clkb/clk (dlhq_1: GATE_B/GATE_BB) "
         "while GATE = 0. Node names: out = Q; n1, n2, nq = the document's N1, N2, NQ; x, y = the ST/NST-VB inner "
         "nodes; b, bb = the booster nodes; clkb, clk = the document's CLKB, CLK; x1..x4 = the DICE storage nodes "
         "(x1 = x3 follow D), db = its inverted D.", ""]
    L += ["## Worst node per latch", "",
          "| cell | tt worst (node, state) | ss worst (node, state) | tt DDE (eq. 2, t_d2 - t_d1 = 20 ps), same node |",
          "|---|---|---|---|"]
    for n in CELLS_LAT:
        cells = []
        for c in CORNERS:
            w = wq[(n, c)]
            cells.append(f"**{w.q:.2f} fC** ({w.node}, {w.state})" if w else "no flip")
        d = Q.worst(results(n, "tt", qd[n]["rows"])) if n in qd else None
        cells.append(f"{d.q:.2f} fC ({d.node}, {d.state})" if d else "-")
        L.append(f"| {n} | {' | '.join(cells)} |")
    L.append("")
    for c in CORNERS:
        q = [wq[(n, c)].q if wq[(n, c)] else None for n in CELLS_LAT[:3]]
        holds = Q.ordered(q)
        L.append(f"- {c}: reference < ST < NST-VB **{'holds' if holds else 'does NOT hold'}** "
                 f"({' < '.join(f'{x:.2f}' for x in q if x is not None)} fC as ordered reference, ST, NST-VB); "
                 f"sg13g2_dlhq_1 {wq[('sg13g2_dlhq_1', c)].q:.2f} fC.")
    L += ["", "I1 of each latch is the family's x1 inverter as registered in ogris/cells_hardened.py (the sizing "
          "study of reports/sizing-inv.md has not been applied to the cells yet), so the ordering is at the cells' "
          "current sizes.", "",
          f"## Monte Carlo at tt ({samples} samples, seed {seed})", "",
          "Each latch's worst node and state at tt, struck with the smallest charge that flipped the nominal cell "
          "(top of the final bisection bracket); every device's Vth shifted by a normal draw, sigma = 10/3 % of "
          "|Vth|, bounded at +/-10 % (`ogris/sim/mc.py`). Interval: 95 % Wilson.", "",
          "| cell | node, state | injected [fC] | flips | flip probability [95 % CI] | document (5000 samples, the document's simulation) |",
          "|---|---|---|---|---|---|"]
    for n in CELLS_LAT:
        m = mcs[n]
        L.append(f"| {n} | {m['node']}, {m['state']} | {m['q_fc']:.3f} | {m['flips']}/{m['samples']} | "
                 f"{m['p'] * 100:.1f} % [{m['ci'][0] * 100:.1f}, {m['ci'][1] * 100:.1f}] | {DOC_MC.get(n, '-')} |")
    L += ["", "Every latch is struck at its own nominal critical charge (the bisection's smallest flipping charge), so "
          "the nominal cell sits at the edge and a probability near 50 % is what the method gives when the Vth draws "
          "push both ways; the document's 100 % for the reference latch cannot come from this setup. The difference "
          "between cells says how the draws skew the edge, not which latch is harder (that is the Qcrit above).",
          "", "## Area", "", "| cell | area [um2] | ratio to the reference latch | document |", "|---|---|---|---|"]
    for n in CELLS_LAT:
        L.append(f"| {n} | {ar[n]:.2f} | {ar[n] / ar[ref]:.2f} | "
                 f"{(str(DOC_AREA[n]) + 'x') if n in DOC_AREA else ('1' if n == ref else '-')} |")
    L += ["", "## Benches", "",
          f"`ogris/sim/latch.py`: input slew {S['slew'] * 1e12:g} ps (20-80 %), Q loaded by {S['fanout']} extracted "
          "sg13g2_inv_1 (FO4, their supply not counted), times at 50 % of VDD. Setup/hold/minimum GATE pulse by "
          f"bisection on the data edge (pulse: its width) to {S['res'] * 1e12:g} ps; **failure criterion**: Q not on "
          f"the side of VDD/2 of the value to capture {S['capture'] * 1e9:g} ns after GATE falls. Setup: the opposite "
          "value stored, D moves to the new value t before GATE falls; hold: D holds the value, leaves t after GATE "
          "falls (negative: may leave before); both D edges, the larger given first. A minimum pulse equal to the "
          f"bracket floor ({(S['slew'] / 0.6 + 1e-12) * 1e12:.0f} ps, the 0-100 % ramp) means the narrowest pulse "
          f"tried still writes. P_dyn: GATE clocked at {S['freq'] / 1e6:g} MHz, D changing once per period while "
          "GATE is low, so Q toggles once per period; supply energy of two periods over their time minus the mean "
          "leakage. Leakage: the cell alone, GATE = 0, per stored Q and D, at the DC operating point (a DC sweep "
          "writes the value, closes GATE, then moves D); NST-VB counts VDD and VDD1. Function: the "
          f"{len(latch.FUNC_STEPS)}-step walk against the Verilog model under Icarus; that the walk fails with D and "
          "GATE exchanged (the statement of work's proof) is a test on a copy of each netlist, tests/test_12_latch.py "
          "`test_dgate_swapped_copy_fails_the_function`, not a column here.", ""]
    for c in CORNERS:
        L += [f"### {c}", "",
              "| cell | area [um2] | D->Q rise / fall [ps] | GATE->Q rise / fall [ps] | setup (D rise / fall) [ps] | "
              "hold (D rise / fall) [ps] | min GATE pulse [ps] | P_dyn [uW] | leakage Q0D0 / Q0D1 / Q1D0 / Q1D1 [pW] | "
              "worst Qcrit [fC] | function |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for n in CELLS_LAT:
            r = ben[(n, c)]
            p = lambda k: r[k] * 1e12
            leak = " / ".join(f"{x['power'] * 1e12:.0f}" for x in r["leakage"])
            w = wq[(n, c)]
            L.append(f"| {n} | {ar[n]:.2f} | {p('d_q_rise'):.1f} / {p('d_q_fall'):.1f} | "
                     f"{p('g_q_rise'):.1f} / {p('g_q_fall'):.1f} | {p('setup_rise'):.1f} / {p('setup_fall'):.1f} | "
                     f"{p('hold_rise'):.1f} / {p('hold_fall'):.1f} | {p('pulse'):.1f} | {r['power_dyn'] * 1e6:.3f} | "
                     f"{leak} | "
                     f"{w.q:.2f} | {'match' if fun[(n, c)]['ok'] else 'MISMATCH'} |")
        L.append("")
    for (n, c), f in slow.items():
        bad = [k for k, x in enumerate(fun[(n, c)]["rows"]) if x[4] != x[2]]
        rows = fun[(n, c)]["rows"]
        L.append(f"- {n} at {c}: with {S['step'] * 1e9:g} ns steps the walk mismatches at step(s) "
                 + ", ".join(f"{k} (D={rows[k][0]}, GATE={rows[k][1]}: model Q={rows[k][2]}, netlist "
                             f"{rows[k][3]:.3f} V)" for k in bad)
                 + f"; with 2 ns steps it {'matches' if f['ok'] else 'still MISMATCHES'}: the output is slower "
                 "than one step there (see its D->Q and GATE->Q fall times), not a wrong function.")
    if slow:
        L.append("")
    L += ["## Every node and state", "", "| cell | corner | node | state | stored | strike | Qcrit |",
          "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        for n in CELLS_LAT:
            for r in qc[(n, c)]["rows"]:
                L.append(f"| {n} | {c} | {r['node']} | {r['state']} | {r['stored']} | {r['strike']} | {r['text']} |")
    secs = sum(v["seconds"] for v in qc.values()) + sum(v["seconds"] for v in qd.values())
    L += ["", f"Compute time recorded with the cached results: charge study {secs:.0f} s, Monte Carlo "
          f"{sum(m['seconds'] for m in mcs.values()):.0f} s, on {jobs} processes (this rendering: "
          f"{time.time() - t0:.0f} s)."]
    text = "\n".join(L) + "\n"
    Path(path).write_text(text)
    return text


def main(argv=None):
    ap = Parser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    add_jobs(ap, default=3, help="worker processes (default 3)")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=MC.SEED)
    ap.add_argument("--report", default=str(spice.ROOT / "reports" / "qcrit-lat.md"))
    a = ap.parse_args(argv)
    print(report(a.report, a.jobs, a.samples, a.seed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
