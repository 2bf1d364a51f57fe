"""Critical charge of a cell node by current injection and bisection (document sections 2 and 5).

Method (stated once, used by every command):

- Pulse. Equation 1, I(t) = Ipeak (e^-t/tf - e^-t/tr), tr = 1 ps, tf = 50 ps by default, is the
  ngspice source ``EXP(0 Ipeak td tr td tf)`` (exact). Equation 2, the dual double exponential
  (``--pulse dde``), is the same source with distinct onsets ``EXP(0 Ipeak td1 tr td2 tf)``:
  0 before td1, Ipeak (1 - e^-(t-td1)/tr) until td2, Ipeak (e^-(t-td2)/tf - e^-(t-td1)/tr) after.
  Ipeak is the coefficient of the equations (the waveform's own maximum is a little lower).
- Charge. Qcrit is equation 3 taken over the whole pulse: Q = Ipeak (tf - tr + td2 - td1), in fC.
  Every simulation also integrates the current through a 0 V probe in series with the source; the
  relative difference between that delivered charge (up to the end of the window) and the analytic
  one is reported (``q_err``, the largest over the simulations that ran the whole window). The
  window ends 12 tf after td2 (missing tail < 1e-5 of Q); the maximum time step is tr/2, which
  keeps the delivered charge within 0.02 % (0.2 % is required; tests/test_07_qcrit.py).
- Polarity (Fig. 3). A node holding high (operating point above VDD/2) is struck by an NMOS-drain
  strike: current drawn out of the node. A node holding low is struck by a PMOS-drain strike:
  current pushed in. A node on which no device of the needed type has a drain or source cannot be
  struck that way: status NA.
- Flip (the same for every cell). The cell output Y drives a receiver, one ogris_cmos_inv_x1
  (schematic netlist, same corner); a flip is the output's voltage (Y; X of the buffers) at the
  receiver input crossing VDD/2 away from its stored value at any time in the window (the transient
  stops there). Where Q_max (default 500 fC) does not flip it, the result is "no flip below
  Q_max", never a number.
- Bisection. On Ipeak: Q_max is tried first, then Q_max/4, /16, ... until a charge that does not
  flip brackets the answer, then geometric bisection until (hi - lo)/hi <= 0.5 %. Qcrit is the
  midpoint of the final bracket (so within 0.25 % of either end). One ngspice (libngspice through
  ctypes) per node, loaded once: the steps only ``alter`` the source and rerun ``tran``.
- States. "A=0" (input low) and "A=1" (input high): the input is an ideal DC source.
- Latches (a cell with ``Cell.sequential`` = (enable, active level, data, output)): the stored states
  "Q=0" and "Q=1", each written (enable active, data at the value: an operating point) and then held
  (enable inactive, data at the OPPOSITE value), a .nodeset of the written levels selecting the state;
  a flip is the stored state lost: the output on the wrong side of VDD/2 at the end of the window,
  extended by SETTLE_LATCH, with the storage pair N1/NQ (``storage_pair``) in swapped order there too.
  Every node with a drain or source is struck, the internal clock nodes included.
- Netlist. Extracted (``ogris.verify.pex``) by default, or the schematic netlist written from the
  registry (``--schematic``). User node names: out (the output pin), x (nx), y (ny), b, bb,
  other internal nets by their registry names.

Derived figures:
- SERR (eq. 4-6): SERR = SER_cell / SER_ref = exp((Qcrit_ref - Qcrit_cell) / Qs), the reference
  being the plain CMOS inverter of the same drive at the same corner, worst nodes on both sides.
  Eq. 6 as printed is this with Qs = 1 fC (the exponent is a difference of charges in fC); Qs is
  1 fC by default so the figures read like the document's, and ``--qs`` sets another: the project
  has no measured charge-collection efficiency for SG13G2.
- LET threshold (eq. 7): LET_th = Qcrit / (rho e / X * T), rho = 2.32 g/cm3, X = 3.6 eV per pair,
  collection depth T = 1 um by default (``--depth``). rho e / X = 10.32 fC/um per MeV cm2/mg.

    python -m ogris.sim.qcrit nstvb_inv_x2 --node out --corner tt
    python -m ogris.sim.qcrit --report reports/qcrit-inv.md
"""
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..command import Parser, add_jobs, one_line_errors, workers
from ..goals import number
from ..provenance import run_line
from . import spice
from .netlist import cell_nets, extracted_path, netlist_for, netlist_from_text  # noqa: F401
from .ngspice import engine, jobs_default, pool_map  # noqa: F401
from .pulse import (DDE_PLATEAU, DEPTH_UM, QS_FC, T_STRIKE, TAIL_TF, TF, TR, Pulse,  # noqa: F401
                    fc_per_um_per_let, let_threshold, serr)
from .strike import (CHARGE_TOL, LINEAR_SPREAD, OUT_NET, Q_ERR_MAX, Q_MAX, RECEIVER,  # noqa: F401
                     SETTLE_LATCH, TOL, Strike, bracketed, cell_bench, charge_problems, enter_state, held,
                     largest_error, solve, storage_pair, study_states, swing_bounds_cell, swing_bounds_pair,
                     swing_problems, vdd1_at)

# ---------------------------------------------------------------- cell-level API
@dataclass
class Result:
    cell: str
    corner: str
    node: str           # user name
    net: str            # net in the netlist used
    state: str          # A=0 | A=1
    stored: str         # high | low
    strike: str         # NMOS | PMOS
    status: str         # ok | NA | noflip
    q: float = None     # fC (status ok)
    q_lo: float = None
    q_hi: float = None
    ipk: float = None   # A, Ipeak at q
    ipk_hi: float = None
    qmax: float = None
    sims: int = 0
    q_err: float = None
    seconds: float = 0.0
    v_node: float = None
    v_watch: float = None
    vth: list = None
    traces: list = None

    def text(self):
        if self.status == "ok":
            return f"{self.q:.3f} fC"
        if self.status == "NA":
            return f"NA (no {self.strike} drain)"
        return f"no flip below {self.qmax:g} fC"


def to_result(cell_name, corner, node, net, r):
    """A Result from one state's dict of solve()."""
    return Result(cell_name, corner, node, net, r["state"], r["stored"], r["strike"], r["status"], r.get("q"),
                  r.get("q_lo"), r.get("q_hi"), r.get("ipk"), r.get("ipk_hi"), r.get("qmax"), r.get("sims", 0),
                  r.get("q_err"), r.get("seconds", 0.0), r["v_node"], r["v_watch"], r["vth"], r.get("traces"))


def node_names(cell):
    return list(cell_nets(cell))


def check_nodes(cell, nodes):
    valid = node_names(cell)
    if nodes in (None, "all", ["all"]):
        return valid
    nodes = [nodes] if isinstance(nodes, str) else list(nodes)
    bad = [n for n in nodes if n not in valid]
    if bad:
        raise ValueError(f"unknown node '{bad[0]}' for {cell.name}; nodes: {', '.join(valid)} (or all)")
    return nodes


def strikes(cell, corner, nodes=None, pulse=Pulse(), qmax=Q_MAX, tol=TOL, extracted=True, vdd1=None,
            netlist=None, vth=False, trace_q=()):
    """The Strike tasks of a cell (one per node) and the netlist used."""
    nodes = check_nodes(cell, nodes)
    if qmax <= 0:
        raise ValueError(f"Q_max must be > 0 fC (got {qmax})")
    if not 0 < tol < 0.5:
        raise ValueError(f"tolerance must be in (0, 0.5) (got {tol})")
    nl = netlist or netlist_for(cell, corner, extracted)
    lines, where, paths = cell_bench(cell, nl, corner, vdd1)
    vdd = spice.corner(corner)[1]
    kinds = nl.kinds
    states, kw = study_states(cell, vdd, where)
    tasks = [Strike(lines, where[u], frozenset(kinds.get(nl.nets[u], ())), OUT_NET, vdd, states, pulse, qmax, tol,
                    label=u, vth_of=tuple(paths) if vth else (), trace_q=trace_q, **kw) for u in nodes]
    return tasks, nl, paths


def qcrit(cell, corner="tt", nodes=None, jobs=None, **kw):
    """[Result] for each node and stored state of a cell at a corner (see the module doc)."""
    tasks, nl, _ = strikes(cell, corner, nodes, **kw)
    res = pool_map(solve, tasks, jobs)
    out = []
    for task, rs in zip(tasks, res):
        for r in rs:
            out.append(to_result(cell.name, corner, task.label, nl.nets[task.label], r))
    return out, nl


def worst(results):
    """The ok Result with the smallest Qcrit, or None when nothing flips."""
    ok = [r for r in results if r.status == "ok"]
    return min(ok, key=lambda r: r.q) if ok else None


def ordered(qs):
    """The ordering of the study (CMOS < ST < NST-VB, or reference < ST < NST-VB for latches): each
    worst-node Qcrit strictly above the one before it; None (undecided) when a cell never flips.
    ValueError for fewer than two cells or a figure that is not a number."""
    if len(qs) < 2:
        raise ValueError(f"an ordering needs the worst-node Qcrit of at least two cells (got {len(qs)})")
    if any(q is None for q in qs):
        return None
    qs = [number(q, f"worst-node Qcrit {k + 1} of {len(qs)}") for k, q in enumerate(qs)]
    return all(a < b for a, b in zip(qs, qs[1:]))


def reference_cell(cell):
    """The cell a hardened cell is compared with (``Cell.reference``, set by its family module); a
    reference cell is its own."""
    from ..cells import CELLS
    return CELLS[cell.reference] if cell.reference else cell


# ---------------------------------------------------------------- report
def report(path, corners=spice.STUDY, extracted=True, jobs=None, qmax=Q_MAX):
    """Worst-node Qcrit of every inverter at the corners, and the CMOS < ST < NST-VB check per drive."""
    from ..cells import CELLS, DRIVES, TOPOLOGIES
    t0 = time.time()
    cells = [c for c in CELLS.values() if c.function == "inv" and c.topology in TOPOLOGIES]
    tasks, owner, sources = [], [], set()
    for corner in corners:
        for c in cells:
            ts, nl, _ = strikes(c, corner, None, qmax=qmax, extracted=extracted)
            tasks += ts
            owner += [(c.name, corner, nl)] * len(ts)
            sources.add(re.sub(r"/[^ ]*/(\w+)\.pex\.spice", "2.5D, build/pex/<cell>/<cell>.pex.spice", nl.source))
    res = pool_map(solve, tasks, jobs)
    table = {}
    for task, (name, corner, nl), rs in zip(tasks, owner, res):
        for r in rs:
            table.setdefault((name, corner), []).append(to_result(name, corner, task.label, nl.nets[task.label], r))
    sims = sum(r.sims for rs in table.values() for r in rs)
    qerr = largest_error(r.q_err for rs in table.values() for r in rs) or 0.0
    def w_out(c):   # total width of the devices with a drain or source on the output
        o = cell_nets(c)["out"]
        return sum(d.w * d.ng for d in c.devices if o in (d.d, d.s)) / 1000

    x1 = {t: CELLS[f"ogris_{t}_inv_x1"] for t in TOPOLOGIES}
    cmd = (f"python -m ogris.sim.qcrit --report {path} --corners {','.join(corners)} -j {workers(jobs)}"
           + ("" if extracted else " --schematic"))
    L = ["# Worst-node critical charge of the inverters", "", run_line(cmd, corners, workers(jobs)), "",
         f"Netlist: {', '.join(sorted(sources))}. Pulse: {Pulse().describe()}; Qcrit = the whole pulse's charge "
         f"(eq. 3), found by bisection on Ipeak to {TOL * 100:g} % (midpoint of the final bracket). Strike polarity "
         "per Fig. 3 (a node holding high gets an NMOS-drain strike, a low one a PMOS-drain strike). Flip: the output Y, "
         f"loaded by one {RECEIVER} as receiver, crosses VDD/2. Largest charge tried: {qmax:g} fC. "
         f"Corners: " + "; ".join(f"{c} = {spice.CORNERS[c][0]}, VDD {spice.CORNERS[c][1]:.2f} V, "
                                  f"{spice.CORNERS[c][2]:g} C" for c in corners) +
         (f"; NST-VB at VDD1 = " + ", ".join(f"{vdd1_at(c):.3f} V ({c})" for c in corners) +
          " (reports/vdd1.md method)") + ".", "",
         f"{len(tasks)} node tasks, {sims} transient simulations, largest delivered-charge error "
         f"{qerr * 100:.3f} %, {time.time() - t0:.0f} s on {workers(jobs)} processes.", "",
         "Device width on the output node at x1 (sum of W of the devices with a drain or source on Y, from "
         "ogris/cells*.py): " + ", ".join(f"{t} {w_out(c):.2f} um" for t, c in x1.items()) + "; drive N has N times that.",
         "",
         "| drive | corner | CMOS (node, state) | ST (node, state) | NST-VB (node, state) | CMOS < ST < NST-VB |",
         "|---|---|---|---|---|---|"]

    def cellq(name, corner):
        w = worst(table[(name, corner)])
        return w

    for d in DRIVES:
        for corner in corners:
            ws = [cellq(f"ogris_{t}_inv_x{d}", corner) for t in TOPOLOGIES]
            txt = [f"**{w.q:.3f} fC** ({w.node}, {w.state})" if w else "no flip" for w in ws]
            holds = ordered([w.q if w else None for w in ws])
            verdict = "undecided (a cell never flips)" if holds is None else "holds" if holds else "does NOT hold"
            L.append(f"| x{d} | {corner} | {' | '.join(txt)} | {verdict} |")
    L += ["", "Every node and state (NA: the node cannot be struck with the needed polarity):", "",
          "| cell | corner | node | state | stored | strike | Qcrit |", "|---|---|---|---|---|---|---|"]
    for (name, corner), rs in sorted(table.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        for r in rs:
            L.append(f"| {name} | {corner} | {r.node} | {r.state} | {r.stored} | {r.strike} | {r.text()} |")
    text = "\n".join(L) + "\n"
    if path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
    return text


# ---------------------------------------------------------------- CLI
def _ps(x):
    return float(x) * 1e-12


def add_pulse_args(p):
    p.add_argument("--pulse", choices=("de", "dde"), default="de", help="eq. 1 (de, default) or eq. 2 (dde)")
    p.add_argument("--tr", type=float, default=TR * 1e12, help="rise time constant, ps (default 1)")
    p.add_argument("--tf", type=float, default=TF * 1e12, help="fall time constant, ps (default 50)")
    p.add_argument("--t-d1", type=float, default=None, help=f"dde: onset of the rise, ps (default {T_STRIKE * 1e12:g})")
    p.add_argument("--t-d2", type=float, default=None,
                   help=f"dde: onset of the fall, ps (default t_d1 + {DDE_PLATEAU * 1e12:g})")
    p.add_argument("--schematic", action="store_true",
                   help="use the schematic netlist from the registry instead of the extracted one")
    p.add_argument("--qmax", type=float, default=Q_MAX, help=f"largest charge tried, fC (default {Q_MAX:g})")
    p.add_argument("--vdd1", type=float, default=None, help="NST-VB booster supply, V (default: measured per corner)")
    add_jobs(p)


def pulse_from(args):
    if args.pulse == "de" and (args.t_d1 is not None or args.t_d2 is not None):
        raise ValueError("--t-d1/--t-d2 belong to --pulse dde")
    return Pulse.make(args.pulse, _ps(args.tr), _ps(args.tf),
                      None if args.t_d1 is None else _ps(args.t_d1), None if args.t_d2 is None else _ps(args.t_d2))


def struck_cell(name, corner, cmd):
    """The cell record of a charge-study command's cell argument; one-line errors for bad input."""
    from ..cells import CELLS, resolve
    from .bench import cell_record
    cell = cell_record(name) if name.startswith("sg13g2_") and name not in CELLS else resolve(name)
    spice.corner(corner)
    ins = [p for p, d in cell.pins if d == "in"]
    outs = [p for p, d in cell.pins if d == "out"]
    if not cell.devices or len(outs) != 1 or (len(ins) != 1 and not getattr(cell, "sequential", ())):
        raise ValueError(f"{cell.name} is a {cell.function} cell; {cmd} takes inverters, buffers and latches")
    return cell


def add_parser(subparsers):
    p = subparsers.add_parser("qcrit", help="critical charge (fC) per node and stored state",
                              description="Critical charge of a cell's nodes by double-exponential current "
                                          "injection and bisection on Ipeak (see ogris/sim/qcrit.py).")
    p.add_argument("cell", help="cell name, full or short (nstvb_inv_x2)")
    p.add_argument("--node", default="all", help="node (out, x, y, b, bb as the cell has them) or all (default)")
    p.add_argument("--corner", default="tt", help=f"one of {', '.join(spice.CORNERS)} (default tt)")
    add_pulse_args(p)
    p.add_argument("--qs", type=float, default=QS_FC, help="Qs of eq. 4 for SERR, fC (default 1, eq. 6)")
    p.add_argument("--depth", type=float, default=DEPTH_UM, help="collection depth for LET (eq. 7), um (default 1)")
    p.set_defaults(func=run)
    return p


@one_line_errors("qcrit")
def run(args):
    """The qcrit command; 0 on success, 2 on bad input or a failed simulation (one-line error)."""
    from ..cells import resolve
    args.corner = spice.canonical(args.corner)
    cell = struck_cell(args.cell, args.corner, "qcrit")
    nodes = check_nodes(cell, args.node)
    pulse = pulse_from(args)
    t0 = time.time()
    res, nl = qcrit(cell, args.corner, nodes, jobs=args.jobs, pulse=pulse, qmax=args.qmax,
                    extracted=not args.schematic, vdd1=args.vdd1)
    lib, vdd, temp = spice.corner(args.corner)
    print(f"{cell.name} at {args.corner} ({lib}, VDD {vdd:.2f} V, {temp:g} C)"
          + (f", VDD1 {args.vdd1 or vdd1_at(args.corner):.3f} V" if cell.has_vdd1 else ""))
    print(f"netlist: {nl.source}")
    flip = (f"the stored state lost: the output (receiver {RECEIVER}) on the wrong side of VDD/2 "
            f"{SETTLE_LATCH * 1e9:g} ns after the pulse's window ({TAIL_TF} tf), with the storage pair "
            f"{'/'.join(storage_pair(cell))} crossed; hold: {cell.sequential[0]} inactive, {cell.sequential[2]} "
            "opposite" if getattr(cell, "sequential", ()) else f"the output (receiver {RECEIVER}) crosses VDD/2")
    print(f"pulse: {pulse.describe()}; flip: {flip}; bracket <= {TOL * 100:g} %")
    print(f"{'node':5s} {'net':10s} {'state':5s} {'stored':6s} {'strike':6s} {'Qcrit':>26s} "
          f"{'Ipeak':>10s} {'LET_th':>8s} sims")
    for r in res:
        let = f"{let_threshold(r.q, args.depth):8.4f}" if r.status == "ok" else f"{'-':>8s}"
        ipk = f"{r.ipk * 1e6:8.2f}uA" if r.status == "ok" else f"{'-':>10s}"
        print(f"{r.node:5s} {r.net:10s} {r.state:5s} {r.stored:6s} {r.strike:6s} {r.text():>26s} {ipk} {let} "
              f"{r.sims}")
    w = worst(res)
    qe = largest_error(r.q_err for r in res) or 0.0
    print(f"LET_th in MeV cm2/mg for a {args.depth:g} um collection depth ({fc_per_um_per_let():.3f} fC/um per "
          f"MeV cm2/mg); largest delivered-charge error {qe * 100:.3f} %; {time.time() - t0:.1f} s")
    if w and cell.reference and set(nodes) == set(node_names(cell)):
        ref = reference_cell(cell)
        rr, _ = qcrit(ref, args.corner, None, jobs=args.jobs, pulse=pulse, qmax=args.qmax,
                      extracted=not args.schematic)
        wr = worst(rr)
        if wr:
            print(f"worst node {w.node} {w.state}: {w.q:.3f} fC; {ref.name} worst {wr.q:.3f} fC; "
                  f"SERR = exp(({wr.q:.3f} - {w.q:.3f}) / {args.qs:g} fC) = {serr(w.q, wr.q, args.qs):.3e}")
    elif w:
        print(f"worst node {w.node} {w.state}: {w.q:.3f} fC")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--report" or "--report" in argv:
        ap = Parser(prog="python -m ogris.sim.qcrit --report",
                    description="write the worst-node Qcrit report of every inverter")
        ap.add_argument("--report", required=True, help="Markdown file to write")
        ap.add_argument("--schematic", action="store_true", help="schematic netlists (not for the committed report)")
        ap.add_argument("--corners", default=",".join(spice.STUDY))
        add_jobs(ap)
        a = ap.parse_args(argv)
        try:
            corners = a.corners.split(",")
            reports = (spice.ROOT / "reports").resolve()
            if a.schematic and reports in Path(a.report).resolve().parents:
                raise ValueError("reports/ holds the extracted-netlist report only; write a --schematic report under build/")
            for c in corners:
                spice.corner(c)
            print(report(a.report, corners, extracted=not a.schematic, jobs=a.jobs))
            return 0
        except (ValueError, RuntimeError) as e:
            print(f"ogris qcrit: error: {str(e).splitlines()[0]}", file=sys.stderr)
            return 2
    ap = Parser(prog="python -m ogris.sim.qcrit")
    sub = ap.add_subparsers(dest="cmd", required=True)
    add_parser(sub)
    args = ap.parse_args(["qcrit", *argv])
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
