"""The cost of closing the guard rings in every cell (option a) against end caps (option b, built).

Option (b), the library as built: the rings' mid strips run edge to edge through every cell and
the tap cell closes them at each row end; device Activ comes Act.b/2 (105 nm) from a cell edge.
Option (a), not drawn: every cell closes its own rings with P+ and N+ columns at both of its
edges, no end caps. Each column is half of a contacted strip (row.STRIP / 2 = 150 nm) inside the
edge, shared with the neighbour as the rails are; device Activ keeps Act.b from it, and the
implant rules hold (the column's pSD past it by pSD.c1, then pSD.d to N+ Activ; a PMOS's pSD
past it by pSD.c, then pSD.d1 to the N+ column), so device Activ comes at least MARGIN (360 nm)
from each edge. The option (a) width is COMPUTED from the drawn device extents of the built GDS
(span of the Activ that GatPoly crosses, plus 2 x MARGIN, rounded up to whole sites, and at
least the width as built); it is not drawn and not DRC-checked.

Per cell of the registry with a layout: sites as built (b), sites option (a) needs, sites before
the rings (lib/lef/<cell>.lef SIZE at BASE, the commit before the ring rework), and the kit cell
of the same logic function and drive where one exists (sg13g2_inv_N, sg13g2_buf_N, sg13g2_dlhq_1;
the kit has no clock buffer, so a clkbuf is set against sg13g2_buf_N) with its width from the
kit's LEF (its site is 0.48 um wide too, its row 3.78 um high against 5.04). A cell counts as
built only when its build record (build/results/cells/<cell>.json) is ok and holds the SHA-256
of the GDS in build/gds; any other cell is listed as not built, with no figure.

It also sets beside each cell its delay and worst-node Qcrit at tt before and after the rings
(the committed reports at BASE and now: reports/compare-{inv,buf,clkbuf}.md, tt table, "delay avg"
and "worst-node Qcrit"; reports/qcrit-lat.md for the latches, tt benches' D->Q and the worst node),
the end caps' cost in the routed demonstrator (build/block/summary.json), and the library QA's
verdicts from the last full build (build/results/build_all.json: kit DRC markers and ring figures
per placement).

    .venv/bin/python bench/ring_options.py --report reports/rings.md
"""
import argparse
import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from ogris import cells, tech  # noqa: E402
from ogris.build import gds_path, record_path  # noqa: E402
from ogris.layout import row  # noqa: E402
from ogris.provenance import run_line  # noqa: E402
from ogris.verify.tools import run_stopped  # noqa: E402

R = tech.RULES
BASE = "008b897"
GIT_STOP_S = 60     # the stop of each git command: only against a hang
COLUMN = row.STRIP // 2                                          # 150: edge column inside the cell
MARGIN = COLUMN + max(R["Act_b"], R["pSD_c1"] + R["pSD_d"], R["pSD_d1"] + R["pSD_c"])   # 360
assert 2 * (COLUMN + R["pSD_c1"]) >= R["pSD_a"]                  # the shared column's pSD is wide enough
KIT = {"inv": "sg13g2_inv_{d}", "buf": "sg13g2_buf_{d}", "clkbuf": "sg13g2_buf_{d}", "lat": "sg13g2_dlhq_{d}"}


def kit_lef():
    return tech.pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def lef_sizes(text):
    """{macro: (width, height) in um} from LEF text (MACRO ... SIZE w BY h)."""
    out, macro = {}, None
    for line in text.splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and macro:
            out.setdefault(macro, (float(m.group(1)), float(m.group(2))))
    return out


def sites(width_um):
    """Whole sites of a width in um (a LEF width is a whole number of sites)."""
    return round(width_um * 1000 / tech.SITE_W)


def before_sites(name):
    """Sites of a cell at BASE (its committed LEF), None when it had none."""
    p = run_stopped(["git", "-C", str(ROOT), "show", f"{BASE}:lib/lef/{name}.lef"], "ring options", GIT_STOP_S,
                    capture_output=True, text=True)
    if p.returncode != 0:
        return None
    size = lef_sizes(p.stdout).get(name)
    return sites(size[0]) if size is not None else None


def built(name):
    """The built GDS of a cell, or the reason it does not count as built."""
    rec, gds = record_path(name), gds_path(name)
    if not rec.exists() or not gds.exists():
        return None, "not built"
    r = json.loads(rec.read_text())
    if not r.get("ok"):
        return None, "build failed"
    if hashlib.sha256(gds.read_bytes()).hexdigest() != r.get("gds_sha256"):
        return None, "GDS differs from its build record"
    return gds, ""


def measure(gds):
    """(sites as built, device Activ span in nm or 0) of a GDS."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    w = top.bbox_per_layer(ly.layer(*tech.layer("prBoundary.boundary"))).width()

    def reg(name):
        return kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer(name)))).merged()
    dev = reg("Activ.drawing").overlapping(reg("GatPoly.drawing"))
    return w // tech.SITE_W, dev.bbox().width() if not dev.is_empty() else 0


def option_a(today, span):
    """Sites option (a) needs: the device span plus MARGIN at each edge, whole sites, >= today."""
    if not span:
        return today
    return max(today, math.ceil((span + 2 * MARGIN) / tech.SITE_W))


def family(cell):
    return "latch" if cell.function == "lat" else cell.topology


def rows_of(names):
    kit = lef_sizes(kit_lef().read_text())
    out = []
    for n in names:
        c = cells.CELLS[n]
        k = KIT.get(c.function, "").format(d=c.drive) or None
        r = {"cell": n, "family": family(c), "before": before_sites(n), "kit": k if k in kit else None,
             "kit_sites": sites(kit[k][0]) if k in kit else None, "kit_h": kit[k][1] if k in kit else None}
        gds, why = built(n)
        if gds is None:
            r.update(status=why, today=None, a=None, span=None)
        else:
            today, span = measure(gds)
            r.update(status="built", today=today, a=option_a(today, span), span=span)
        out.append(r)
    return out


def _f(v):
    return "-" if v is None else str(v)


def _ratio(a, b):
    return f"{a / b:.2f}" if b else "-"


def table(rows, line):
    L = ["# Guard rings: closed in every cell (option a) or by end caps (option b, built)", "", line, "",
         f"Widths in sites of {tech.SITE_W} nm. `b` = as built ({row.H} nm rows, end caps close the rings); "
         f"`a` = every cell closing its own rings: device Activ span + 2 x {MARGIN} nm, whole sites, at least `b` "
         "(COMPUTED from the drawn device extents, not drawn, not DRC-checked); `before` = lib/lef at "
         f"{BASE} (before the rings); `kit` = the kit cell of the same logic function and drive "
         "(its rows are lower: `b/kit area` = width ratio x row heights). Generated by `bench/ring_options.py`.", "",
         "| cell | status | device span nm | before | b (built) | a | a/b | kit cell | kit |",
         "|---|---|---:|---:|---:|---:|---:|---|---:|"]
    for r in rows:
        L.append(f"| {r['cell']} | {r['status']} | {_f(r['span'])} | {_f(r['before'])} | {_f(r['today'])} | "
                 f"{_f(r['a'])} | {_ratio(r['a'], r['today']) if r['today'] else '-'} | {r['kit'] or '-'} | "
                 f"{_f(r['kit_sites'])} |")
    L += ["", "## Per family (built cells only)", "",
          "| family | built / cells | before | b (built) | a | a/b | b/before | kit cells | b (those) | kit "
          "| b/kit width | b/kit area |",
          "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for fam in sorted({r["family"] for r in rows}):
        rs = [r for r in rows if r["family"] == fam]
        b = [r for r in rs if r["today"] is not None]
        tb, ta = sum(r["today"] for r in b), sum(r["a"] for r in b)
        wb = [r for r in b if r["before"] is not None]
        tbefore, tb_wb = sum(r["before"] for r in wb), sum(r["today"] for r in wb)
        wk = [r for r in b if r["kit_sites"] is not None]
        tk, tb_wk = sum(r["kit_sites"] for r in wk), sum(r["today"] for r in wk)
        ka = sum(r["kit_sites"] * r["kit_h"] * 1000 for r in wk)
        L.append(f"| {fam} | {len(b)} / {len(rs)} | {tbefore if wb else '-'} | {tb if b else '-'} | "
                 f"{ta if b else '-'} | {_ratio(ta, tb)} | {_ratio(tb_wb, tbefore)} | {len(wk)} | "
                 f"{tb_wk if wk else '-'} | {tk if wk else '-'} | {_ratio(tb_wk, tk)} | "
                 f"{_ratio(tb_wk * tech.ROW_H, ka)} |")
    missing = [r["cell"] for r in rows if r["today"] is None]
    L += ["", f"Not counted (no clean build on record for the GDS in build/gds): {', '.join(missing) or 'none'}.",
          "`b/before` sums only cells with a LEF at the base commit; `b/kit` only cells with a kit counterpart."]
    return "\n".join(L) + "\n"


REPORTS = {"inv": "compare-inv.md", "buf": "compare-buf.md", "clkbuf": "compare-clkbuf.md"}


def _report_text(name, base):
    """A committed report's text at BASE (base) or in the working tree, None when missing."""
    if base:
        p = run_stopped(["git", "-C", str(ROOT), "show", f"{BASE}:reports/{name}"], "ring options", GIT_STOP_S,
                        capture_output=True, text=True)
        return p.stdout if p.returncode == 0 else None
    f = ROOT / "reports" / name
    return f.read_text() if f.is_file() else None


def _num(cell):
    m = re.match(r"\s*\**([-+]?\d+(?:\.\d+)?)", cell)
    return float(m.group(1)) if m else None


def tt_figures(base):
    """{cell: (delay [ps], worst-node Qcrit [fC])} at tt from the reports (BASE's or today's)."""
    from ogris.verify.reportparse import tables
    out = {}
    for rep in REPORTS.values():
        text = _report_text(rep, base)
        for heads, head, rows in tables(text or ""):
            if heads.get(2) != "tt" or "delay avg [ps]" not in head:
                continue
            d, q = head.index("delay avg [ps]"), head.index("worst-node Qcrit [fC]")
            for r in rows:
                out[r[0]] = (_num(r[d]), _num(r[q]))
    text = _report_text("qcrit-lat.md", base) or ""
    worst = {}
    for heads, head, rows in tables(text):
        if heads.get(2) == "Worst node per latch" and "tt worst (node, state)" in head:
            k = head.index("tt worst (node, state)")
            worst = {r[0]: _num(r[k]) for r in rows}
        if heads.get(3) == "tt" and "D->Q rise / fall [ps]" in head:
            k = head.index("D->Q rise / fall [ps]")
            for r in rows:
                rise, fall = (_num(v) for v in r[k].split("/"))
                out[r[0]] = ((rise + fall) / 2 if rise is not None and fall is not None else None, worst.get(r[0]))
    return out


def _pct(a, b):
    return f"{100 * (b / a - 1):+.1f} %" if a and b is not None else "-"


def effect(rows):
    """Markdown: delay and worst-node Qcrit at tt before and after, per cell."""
    old, new = tt_figures(True), tt_figures(False)
    L = ["## Effect at tt: delay and worst-node Qcrit before and after the rings", "",
         f"Before: the committed reports at {BASE}; after: the reports of this tree (tt = mos_tt, 1.20 V, 25 C; "
         "extracted with klayout-pex 2.5D; each report states its bench). Delay = the compare report's "
         "`delay avg` (inverters, buffers, clock buffers: FO4 of the kit inverter of the drive, 60 ps slew) "
         "or the mean of D->Q rise and fall (latches: FO4, 60 ps); Qcrit = the worst node's (eq. 1, 1/50 ps).", "",
         "| cell | delay before [ps] | after [ps] | change | worst Qcrit before [fC] | after [fC] | change |",
         "|---|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        n = r["cell"]
        if n not in old and n not in new:
            continue
        (d0, q0), (d1, q1) = old.get(n, (None, None)), new.get(n, (None, None))
        L.append(f"| {n} | {_f(d0)} | {_f(d1)} | {_pct(d0, d1)} | {_f(q0)} | {_f(q1)} | {_pct(q0, q1)} |")
    return "\n".join(L) + "\n"


def block_cost():
    """Markdown: the end caps in the routed demonstrator, from its last summary."""
    f = ROOT / "build" / "block" / "summary.json"
    if not f.is_file():
        return "## End caps in the demonstrator\n\nNot measured: no build/block/summary.json (run `make block`).\n"
    s = json.loads(f.read_text())
    kit = lef_sizes((ROOT / "lib" / "lef" / "ogris_tap.lef").read_text())["ogris_tap"]
    n = s["cells"].get("ogris_tap", 0)
    a = n * kit[0] * kit[1]
    return ("## End caps in the demonstrator\n\n"
            f"`make block` (build/block/summary.json): {s['ogris_rows']} OGRIS rows, {n} end caps "
            f"(ogris_tap, {kit[0]:g} x {kit[1]:g} um), {a:.1f} um2 = {100 * a / s['area_um2']:.1f} % of the "
            f"block's cell area ({s['area_um2']} um2); rings {s['rings']['figure']} "
            f"({s['rings']['nmos']} NMOS, {s['rings']['pmos']} PMOS judged).\n")


def qa_verdicts():
    """Markdown: the library QA's verdicts (kit DRC markers, ring figures) per placement."""
    from ogris.verify import drc
    f = ROOT / "build" / "results" / "build_all.json"
    if not f.is_file():
        return "## Library QA\n\nNot measured: no build/results/build_all.json (run `ogris build --all`).\n"
    s = json.loads(f.read_text())
    cellsn = [k for k in s if not k.startswith("_")]
    dm, rg = s.get("_drc", {}), s.get("_rings", {})
    groups = [k for k in rg if k not in cellsn and k != "(elsewhere)"]
    L = ["## Library QA (the last full build)", "",
         f"`ogris build --all`: {len(cellsn)} cells, each alone between two end caps, and the groups "
         f"{', '.join(groups)} (random rows: seed {drc.QA_SEED}, {drc.QA_RANDOM_ROWS} rows, each with its "
         "reverse flipped above it), every row between end caps; the kit DRC (both decks, --no_density) and "
         "the ring check (verify.rings, framed) on every placement, the per-cell ring rule on each cell's own GDS.",
         "", "| placement | kit DRC markers | rings |", "|---|---:|---|"]
    for k in groups + ["(elsewhere)"]:
        if k in dm or k in rg:
            r = rg.get(k)
            L.append(f"| {k} | {sum(dm.get(k, {}).values())} | {r['figure'] if isinstance(r, dict) else '-'} |")
    ok = sum(1 for k in cellsn if s[k]["ok"])
    bad = [k for k in cellsn if not s[k]["ok"]]
    L += ["", f"Cells with every stage clean (netlist, layout, LVS, DRC, rings): {ok} of {len(cellsn)}"
          + (f"; not clean: {', '.join(bad)}" if bad else "") + "."]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", required=True, help="Markdown file to write")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell with a layout)")
    a = ap.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    names = [cells.resolve(n).name for n in a.cells] if a.cells else cells.with_layout()
    rows = rows_of(names)
    line = run_line(f"python bench/ring_options.py --report {a.report}" + "".join(f" {n}" for n in a.cells),
                    "corner tt (delay and Qcrit read from the committed reports)", 1)
    text = table(rows, line) + "\n" + effect(rows) + "\n" + block_cost() + "\n" + qa_verdicts()
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
