"""`ogris datasheet CELL`: a short Markdown page per cell in build/datasheets/, with two pictures.

Everything on the page is measured when the page is written (nothing is copied in): DC hysteresis
(ogris.sim.dc), VDD1 and oxide stress (ogris.sim.vdd1, NST-VB only), Qcrit per node and stored
state at tt and ss, SERR against the plain CMOS cell of the same function and drive, LET threshold,
and the Monte Carlo flip probability at tt (ogris.sim.qcrit, ogris.sim.mc; methods in their docs).

    python -m ogris.views.datasheet stinv_x1 [--schematic] [--samples 200] [--seed 1]
"""
import datetime
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

from .. import atomic
from ..command import add_jobs, module_main, one_line_errors
from ..sim import mc as MC
from ..sim import qcrit as Q
from ..sim import spice
from ..sim.netlist import USER

CORNERS = spice.STUDY
INPUT_DC_NOTE = 1e-6      # A: an input drawing more DC current than this gets its paragraph


def outdir():
    from ..build import BUILD
    return BUILD / "datasheets"


def area_um2(cell):
    """(width, height, area) in um of the cell's prBoundary, building the GDS if needed; None without layout."""
    if not cell.has_layout:
        return None
    import klayout.db as kdb
    from ..build import gds_path
    from .. import tech
    gds = gds_path(cell.name)
    if not gds.exists():
        from ..layout import build_gds
        build_gds(cell.name, gds.parent)
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name)
    li = ly.find_layer(*tech.layer("prBoundary.boundary"))
    if top is None or li is None:
        raise RuntimeError(f"{gds} has no prBoundary in cell {cell.name}")
    b = top.dbbox_per_layer(li)
    return b.width(), b.height(), b.width() * b.height()


def _fig_transient(res, path, cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for tr in res.traces:
        lab = f"{tr['q']:.2f} fC ({'flip' if tr['flip'] else 'no flip'})"
        ls = "-" if tr["flip"] else "--"
        a1.plot(tr["t"] * 1e12, tr["watch"], ls, label=f"V(out) {lab}")
        if res.node != "out":
            a1.plot(tr["t"] * 1e12, tr["node"], ls, alpha=0.6, label=f"V({res.node}) {lab}")
        a2.plot(tr["t"] * 1e12, tr["i"] * 1e6, ls, label=lab)
    vdd = spice.corner(res.corner)[1]
    a1.axhline(vdd / 2, color="gray", lw=0.8)
    a1.set_ylabel("V")
    a1.legend(fontsize=7)
    a1.set_title(f"{cell.name} {res.corner}: {res.strike} strike on {res.node}, {res.state}")
    a2.set_ylabel("injected current, uA")
    a2.set_xlabel("time, ps")
    a2.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def _fig_qcrit(table, path, cell):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    keys = sorted({(r.node, r.state) for rs in table.values() for r in rs})
    fig, ax = plt.subplots(figsize=(7, 3.5))
    w = 0.8 / max(1, len(table))
    for k, (corner, rs) in enumerate(table.items()):
        d = {(r.node, r.state): r for r in rs}
        ys = [d[x].q if x in d and d[x].status == "ok" else 0 for x in keys]
        ax.bar(np.arange(len(keys)) + k * w, ys, w, label=corner)
        for i, x in enumerate(keys):
            if x in d and d[x].status != "ok":
                ax.text(i + k * w, 0, "NA" if d[x].status == "NA" else "no flip", rotation=90, fontsize=7,
                        ha="center", va="bottom")
    ax.set_xticks(np.arange(len(keys)) + w * (len(table) - 1) / 2)
    ax.set_xticklabels([f"{n}\n{s}" for n, s in keys], fontsize=8)
    ax.set_ylabel("Qcrit, fC")
    ax.set_title(f"{cell.name}: Qcrit per node and stored state")
    ax.legend()
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def datasheet(cell, extracted=True, samples=200, seed=MC.SEED, qs=Q.QS_FC, depth=Q.DEPTH_UM, jobs=None, out=None):
    """Write build/datasheets/<cell>.md and its pictures; return the page's path."""
    from ..sim import dc, vdd1
    if samples < 1:
        raise ValueError(f"--samples must be >= 1 (got {samples})")
    ins = [p for p, d in cell.pins if d == "in"]
    if not cell.combinational or not cell.devices or len(ins) != 1:
        raise ValueError(f"{cell.name} is a {cell.function} cell; datasheets cover single-input cells "
                         "(inverters and buffers)")
    if extracted:                # a datasheet of a layout only for a layout that passed LVS and DRC
        from ..build import require_clean
        require_clean([cell.name])
    t0 = time.time()
    out = Path(out or outdir())
    ref = Q.reference_cell(cell)
    v1 = {c: Q.vdd1_at(c) for c in CORNERS} if cell.has_vdd1 else {}
    # every Qcrit task of the cell and its reference at both corners in one pool
    tasks, owner = [], []
    for corner in CORNERS:
        for c in ([cell] if ref is cell else [cell, ref]):
            ts, nl, paths = Q.strikes(c, corner, None, extracted=extracted, vth=(c is cell and corner == "tt"))
            tasks += ts
            owner += [(c.name, corner, nl, paths)] * len(ts)
    res = Q.pool_map(Q.solve, tasks, jobs)
    table = {}
    src = None
    for t, (name, corner, nl, paths), rs in zip(tasks, owner, res):
        for r in rs:
            table.setdefault((name, corner), []).append(Q.to_result(name, corner, t.label, nl.nets[t.label], r))
        if name == cell.name:
            src = nl.source
    mine = {c: table[(cell.name, c)] for c in CORNERS}
    worst = {c: Q.worst(mine[c]) for c in CORNERS}
    worst_ref = {c: Q.worst(table[(ref.name, c)]) for c in CORNERS}
    # Monte Carlo at tt on the worst node
    mcr = None
    if worst["tt"]:
        mcr = MC.mc(cell, "tt", samples, seed, extracted=extracted, jobs=jobs, nominal=worst["tt"])
    # DC, VDD1, stress
    dcs = {c: dc.dc(cell, c, v1.get(c)) for c in CORNERS}
    stress = {}
    if cell.has_vdd1:
        for c in CORNERS:
            st_, yh, yl = vdd1.stress(c, v1[c], cell)
            stress[c] = vdd1.worst(st_)
    ar = area_um2(cell)

    # one transient picture: the worst node at tt, 5 % below and above its Qcrit
    stem = cell.name
    pics = {}
    out.mkdir(parents=True, exist_ok=True)
    tmpdir = Path(tempfile.mkdtemp(dir=out, prefix=f".{stem}_"))   # pictures land here first
    try:
        if worst["tt"]:
            w = worst["tt"]
            ts, nl, _ = Q.strikes(cell, "tt", [w.node], extracted=extracted, trace_q=(-0.95, -1.05))
            ts[0].states = tuple(s for s in ts[0].states if s[0] == w.state)
            r = Q.pool_map(Q.solve, ts, jobs)[0][0]
            tr = Q.to_result(cell.name, "tt", w.node, nl.nets[w.node], r)
            pics["transient"] = f"{stem}_transient.png"
            _fig_transient(tr, tmpdir / pics["transient"], cell)
        pics["qcrit"] = f"{stem}_qcrit.png"
        _fig_qcrit(mine, tmpdir / pics["qcrit"], cell)
        U = lambda n: USER.get(n, n)
        L = [f"# {cell.name}", "",
             f"Generated by `ogris datasheet` on {datetime.date.today()} from {src}. All figures measured with "
             f"ngspice 45 and the SG13G2 models at the stated corner; see ogris/sim/qcrit.py for the method.", "",
             "## Function and topology", "",
             f"- Function: {cell.function}, `{cell.logic}`; drive x{cell.drive}.",
             f"- Topology: {cell.topology}"
             + {"cmos": " (plain CMOS)", "st": " (six-transistor Schmitt trigger, document Fig. 5a)",
                "nstvb": " (NMOS-only Schmitt trigger with voltage booster, document Fig. 5b)"}.get(cell.topology, ""),
             "- Pins: " + ", ".join(f"{p} ({d})" for p, d in cell.pins),
             "- Area: " + (f"{ar[0]:.2f} x {ar[1]:.2f} um = {ar[2]:.2f} um2 (prBoundary)" if ar else
                           "no layout generator yet"), "",
             "## Devices", "", "| device | model | D | G | S | B | W/finger | fingers | W total | L |",
             "|---|---|---|---|---|---|---|---|---|---|"]
        for d in cell.devices:
            L.append(f"| {d.name} | {d.model} | {U(d.d)} | {U(d.g)} | {U(d.s)} | {U(d.b)} | {d.w / 1000:g} um | {d.ng} "
                     f"| {d.w * d.ng / 1000:g} um | {d.l / 1000:g} um |")
        L += ["", "## DC", "", "| corner | VDD | VT+ | VT- | hysteresis | VOL | VOH | input DC current, sweep up / down |",
              "|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            r = dcs[c]
            L.append(f"| {c} | {r['vdd']:.2f} V | {r['vtp']:.3f} V | {r['vtm']:.3f} V | {r['hyst'] * 1e3:.0f} mV "
                     f"| {r['vol']:.4f} V | {r['voh']:.4f} V | {r['iin_up'] * 1e6:.3g} / {r['iin_down'] * 1e6:.3g} uA |")
        if dc.largest_input_current(dcs.values()) > INPUT_DC_NOTE:
            L += ["", "The input is not purely capacitive: while it falls through the booster's threshold the "
                  "booster's pass transistor connects its VDD1-held node to the input pin, and a DC current flows "
                  "out of the pin into whatever drives it (the largest value above, schematic netlist, DC sweep "
                  "from VDD down). The Liberty cannot hold it (an NLDM input pin has a capacitance only): it "
                  "lists the pin's capacitance as the charge of a 0.16 ns ramp (the library's middle slew), and a "
                  "slower falling input draws more charge than that (the driver sees a heavier load), so drive "
                  "this input with a sharp edge."]
        if cell.has_vdd1:
            L += ["", "## VDD1 and oxide stress", "",
                  "VDD1 = VDD + Vth,n of the booster-driven NMOS (ogris/sim/vdd1.py). Stress: largest |VGS|/|VGD| and "
                  f"|VDS| in a switching transient against {spice.VGS_MAX} V and {spice.VDS_MAX} V.", "",
                  "| corner | VDD1 | max gate voltage (device) | margin | max VDS (device) | margin |", "|---|---|---|---|---|---|"]
            for c in CORNERS:
                gv, g, sv, s, gm, sm = stress[c]
                L.append(f"| {c} | {v1[c]:.3f} V | {gv:.3f} V ({g}) | {gm * 1e3:+.0f} mV{' (NEGATIVE)' if gm < 0 else ''} "
                         f"| {sv:.3f} V ({s}) | {sm * 1e3:+.0f} mV{' (NEGATIVE)' if sm < 0 else ''} |")
        L += ["", "## Critical charge", "",
              f"Pulse: {Q.Pulse().describe()}. Flip: the output, loaded by one {Q.RECEIVER}, crosses VDD/2. Bisection on Ipeak "
              f"to {Q.TOL * 100:g} %; largest charge tried {Q.Q_MAX:g} fC. NA: the node has no drain of the type a strike "
              "of the needed polarity (Fig. 3) hits.", "",
              "| corner | node | net | state | stored | strike | Qcrit | Ipeak | LET_th |", "|---|---|---|---|---|---|---|---|---|"]
        for c in CORNERS:
            for r in mine[c]:
                ok = r.status == "ok"
                L.append(f"| {c} | {r.node} | {r.net} | {r.state} | {r.stored} | {r.strike} | {r.text()} | "
                         + (f"{r.ipk * 1e6:.1f} uA | {Q.let_threshold(r.q, depth):.3f} |" if ok else "- | - |"))
        L += ["", f"![Qcrit per node]({pics['qcrit']})", ""]
        L += ["## SERR and LET", "",
              f"SERR = exp((Qcrit,ref - Qcrit,cell) / Qs), Qs = {qs:g} fC (eq. 6 as printed); worst nodes; reference "
              f"{ref.name}. LET_th = Qcrit / ({Q.fc_per_um_per_let():.3f} fC/um x {depth:g} um collection depth), "
              "MeV cm2/mg (eq. 7).", "",
              "| corner | worst node | Qcrit | reference worst | SERR | LET_th |", "|---|---|---|---|---|---|"]
        for c in CORNERS:
            w, wr = worst[c], worst_ref[c]
            if w and wr:
                L.append(f"| {c} | {w.node} {w.state} | {w.q:.3f} fC | {wr.q:.3f} fC ({wr.node} {wr.state}) | "
                         f"{Q.serr(w.q, wr.q, qs):.3e} | {Q.let_threshold(w.q, depth):.3f} |")
            else:
                L.append(f"| {c} | {'no flip below %g fC' % Q.Q_MAX if not w else w.node} | - | - | - | - |")
        L += ["", "## Monte Carlo (tt)", ""]
        if mcr:
            L += [f"{mcr.samples} samples, seed {mcr.seed}: every device's Vth shifted by a normal draw, sigma = "
                  f"{mcr.spread / MC.SIGMAS * 100:.3g} % of |Vth|, bounded at +/-{mcr.spread * 100:g} %; pulse fixed at "
                  f"{mcr.q_fc:.3f} fC (Ipeak {mcr.ipk * 1e6:.2f} uA, the nominal critical current) on {mcr.node}, "
                  f"{mcr.state}.", "",
                  f"Flip probability **{mcr.p * 100:.1f} %** ({mcr.flips}/{mcr.samples}), 95 % CI "
                  f"[{mcr.ci[0] * 100:.1f} %, {mcr.ci[1] * 100:.1f} %]."]
        else:
            L.append(f"Not run: no node flips below {Q.Q_MAX:g} fC.")
        if "transient" in pics:
            L += ["", "## Injected transient", "", f"![transient]({pics['transient']})"]
        L += ["", f"_{time.time() - t0:.0f} s to generate._", ""]
        page = out / f"{stem}.md"
        for name in pics.values():
            os.replace(tmpdir / name, out / name)
        atomic.write_text(page, "\n".join(L))
    finally:
        shutil.rmtree(tmpdir, ignore_errors=True)
    return page


def add_parser(subparsers):
    p = subparsers.add_parser("datasheet", help="write a cell's Markdown datasheet into build/datasheets/",
                              description=__doc__.split("\n\n")[0])
    p.add_argument("cell", help="cell name, full or short")
    p.add_argument("--schematic", action="store_true", help="schematic netlist instead of the extracted one")
    p.add_argument("--samples", type=int, default=200, help="Monte Carlo samples (default 200)")
    p.add_argument("--seed", type=int, default=MC.SEED, help=f"Monte Carlo seed (default {MC.SEED})")
    p.add_argument("--qs", type=float, default=Q.QS_FC, help="Qs of eq. 4, fC (default 1)")
    p.add_argument("--depth", type=float, default=Q.DEPTH_UM, help="collection depth for LET, um (default 1)")
    add_jobs(p)
    p.set_defaults(func=run)
    return p


@one_line_errors("datasheet")
def run(args):
    from ..cells import resolve
    if args.qs <= 0 or args.depth <= 0:
        raise ValueError("--qs and --depth must be > 0")
    page = datasheet(resolve(args.cell), not args.schematic, args.samples, args.seed, args.qs, args.depth,
                     args.jobs)
    print(page)
    return 0


def main(argv=None):
    return module_main(sys.modules[__name__], "datasheet", argv)


if __name__ == "__main__":
    sys.exit(main())
