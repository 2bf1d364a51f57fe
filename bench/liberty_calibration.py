"""Calibration of the Liberty engine against the kit: sg13g2_inv_1, sg13g2_buf_4 and sg13g2_dlhq_1
characterized from the kit's own SPICE netlist (libs.ref/sg13g2_stdcell/spice) by ``ogris.sim.nldm``
at the kit's own index values, compared table point by table point with the kit's Liberty
(sg13g2_stdcell_typ_1p20V_25C.lib).

    .venv/bin/python bench/liberty_calibration.py [--corner tt] [-j 3] [--report reports/liberty-calibration.md]

Differences are (ours - kit) / kit for delay, transition and input capacitance; setup and hold
are also given in ps (they cross zero, where a ratio means nothing).
"""
import re
import statistics
import sys
import time
from pathlib import Path

from ogris.build import BUILD, ROOT
from ogris.command import Parser, add_jobs
from ogris.provenance import run_line
from ogris.sim import nldm_kit, qcrit, spice
from ogris.views import liberty

CELLS = ("sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_dlhq_1")
KIT_LIB = Path(spice.PDK_ROOT) / spice.PDK / "libs.ref/sg13g2_stdcell/lib"


def kit_lib(corner):
    return KIT_LIB / f"sg13g2_stdcell_{spice.NAMES[corner]}.lib"


def _groups(text, head):
    """[(header args, body)] of every `head (...) {` group at any depth in text (brace matched)."""
    out = []
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*\{{", text):
        depth, k = 1, m.end()
        while depth:
            c = text[k]
            depth += c == "{"
            depth -= c == "}"
            k += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():k - 1]))
    return out


def _nums(s):
    return [float(x) for x in re.findall(r"[-+]?[\d.]+(?:e[-+]?\d+)?", s)]


def kit_tables(lib_text, cell):
    """{(related, timing_type, key): (index_1, index_2, rows)} and {pin: (rise_cap, fall_cap)}."""
    (_, body), = [g for g in _groups(lib_text, "cell") if g[0] == cell]
    tabs, caps = {}, {}
    for pin, pb in _groups(body, "pin"):
        m = re.search(r"rise_capacitance : ([\d.e-]+)", pb)
        if m:
            caps[pin] = (float(m.group(1)), float(re.search(r"fall_capacitance : ([\d.e-]+)", pb).group(1)))
        for _, tb in _groups(pb, "timing"):
            rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
            tt = (re.search(r"timing_type : (\w+)", tb) or [None, "combinational"])[1]
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                        "fall_constraint"):
                for _, t in _groups(tb, key):
                    i1 = _nums(re.search(r'index_1 \("([^"]+)"\)', t).group(1))
                    m2 = re.search(r'index_2 \("([^"]+)"\)', t)
                    i2 = _nums(m2.group(1)) if m2 else None
                    vals = re.search(r"values \((.*?)\) *;", t, re.S).group(1)
                    rows = [_nums(r) for r in re.findall(r'"([^"]+)"', vals)]
                    tabs[(pin, rel, tt, key)] = (i1, i2, rows)
    return tabs, caps


def _ours(arg):
    name, corner, extracted = arg
    text = kit_lib(corner).read_text()
    tabs, _ = kit_tables(text, name)
    spec = nldm_kit.kit_spec(name, BUILD / "kit", extracted)
    comb = next(v for k, v in tabs.items() if k[3] == "cell_rise")
    cons = next((v for k, v in tabs.items() if k[3] == "rise_constraint" and v[1]), None)
    t0 = time.time()
    res = liberty.characterize_spec(spec, corner, comb[0], comb[1], cons[0] if cons else (0.0186,))
    res["seconds"] = time.time() - t0
    res["netlist"] = spec.netlist
    return res


def compare(kit, ours, name):
    """{quantity: [(label, kit, ours)]} point by point."""
    tabs, caps = kit
    out = {"delay": [], "transition": [], "setup": [], "hold": [], "input capacitance": []}
    rl = ours.get("roles") or {}
    for (pin, rel, tt, key), (i1, i2, rows) in tabs.items():
        if key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc = ours["arcs"].get(f"{rel}->{pin}")
            if arc is None:
                continue
            q = "delay" if key.startswith("cell") else "transition"
            e = "rise" if "rise" in key else "fall"
            mine = arc[f"{q}_{e}"]
            for a, row in enumerate(rows):
                for c, v in enumerate(row):
                    out[q].append((f"{rel}->{pin} {key} [{i1[a]:g} ns, {i2[c]:g} pF]", v, mine[a][c]))
        elif tt in ("setup_falling", "hold_falling") and rl:
            kind = tt.split("_")[0]
            e = "rise" if key.startswith("rise") else "fall"
            mine = ours[kind][e]
            for a, row in enumerate(rows):
                for c, v in enumerate(row):
                    out[kind].append((f"{kind} {e} [D {i1[a]:g}, GATE {i2[c]:g} ns]", v, mine[a][c]))
    for pin, (r, f) in caps.items():
        mine = ours["cin"].get(pin)
        if mine:
            out["input capacitance"] += [(f"{pin} rise", r, mine[0]), (f"{pin} fall", f, mine[1])]
    return out


def stats(points, absolute=False):
    if not points:
        return None
    d = [(o - k) * 1e3 if absolute else (o - k) / k * 100 for _, k, o in points]
    a = [abs(x) for x in d]
    w = max(range(len(a)), key=a.__getitem__)
    return {"n": len(d), "median_abs": statistics.median(a), "median": statistics.median(d), "worst": d[w],
            "worst_at": points[w][0], "kit": points[w][1], "ours": points[w][2]}


NETLISTS = (("schematic", False, "the kit's SPICE netlist (`libs.ref/sg13g2_stdcell/spice`: schematic devices with "
              "ad/as/pd/ps, no wiring capacitance)"),
             ("extracted", True, "the kit's layout (`libs.ref/sg13g2_stdcell/gds`) extracted as the OGRIS cells are "
              "(klayout-pex 2.5D, coupling capacitances, `ogris.verify.pex`)"))


def table(results, text, title):
    lines = [title, "", "| cell | quantity | points | median abs diff | median diff | worst diff | worst at (kit -> ours) |",
             "|---|---|---|---|---|---|---|"]
    summary = {}
    for name, res in zip(CELLS, results):
        for q, pts in compare(kit_tables(text, name), res, name).items():
            absolute = q in ("setup", "hold")
            s = stats(pts, absolute)
            if not s:
                continue
            summary.setdefault(q, []).extend(pts)
            u = "ps" if absolute else "%"
            lines.append(f"| {name} | {q} | {s['n']} | {s['median_abs']:.1f} {u} | {s['median']:+.1f} {u} | "
                         f"{s['worst']:+.1f} {u} | {s['worst_at']} ({s['kit']:.4g} -> {s['ours']:.4g}) |")
    lines += ["", "All three cells together:", "", "| quantity | points | median abs diff | median diff | worst diff |",
              "|---|---|---|---|---|"]
    for q, pts in summary.items():
        absolute = q in ("setup", "hold")
        s = stats(pts, absolute)
        u = "ps" if absolute else "%"
        lines.append(f"| {q} | {s['n']} | {s['median_abs']:.1f} {u} | {s['median']:+.1f} {u} | {s['worst']:+.1f} {u} |")
    return lines


def main(argv=None):
    ap = Parser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", default="tt")
    add_jobs(ap, default=3, help="worker processes (default 3)")
    ap.add_argument("--report", default=None)
    a = ap.parse_args(argv)
    corner = spice.canonical(a.corner)
    text = kit_lib(corner).read_text()
    lib, vdd, temp = spice.corner(corner)
    lines = [f"# Liberty calibration against the kit ({spice.NAMES[corner]})", "",
             run_line(f"python bench/liberty_calibration.py --corner {corner} -j {a.jobs}"
                      + (f" --report {a.report}" if a.report else ""), [corner], a.jobs), "",
             f"Generated by `bench/liberty_calibration.py --corner {corner}`. The kit's cells are characterized "
             "by the engine that writes the OGRIS libraries (`ogris/sim/nldm.py`), at the kit's own index values "
             f"(7x7 slew x load, 4x4 constraint slews), corner {lib}, VDD {vdd:g} V, {temp:g} C, and compared point "
             f"by point with the kit's Liberty (`{kit_lib(corner).name}`). Thresholds are the kit's (delay "
             "50 %-50 %, slew 20-80 %, slew_derate_from_library 1). Difference = (ours - kit) / kit; setup/hold in ps. "
             "Two netlists of the same cells:", ""]
    lines += [f"- **{k}**: {d}" for k, _, d in NETLISTS] + [""]
    for k, ext, _ in NETLISTS:
        t0 = time.time()
        results = qcrit.pool_map(_ours, [(n, corner, ext) for n in CELLS], a.jobs)
        wall = time.time() - t0
        lines += table(results, text, f"## Netlist: {k}\n\n{sum(r['sims'] for r in results)} transient/DC "
                                      f"simulations, {wall:.0f} s wall on {a.jobs} processes.")
        lines.append("")
    out = "\n".join(lines)
    print(out)
    if a.report:
        p = ROOT / a.report
        notes = ""
        if p.exists() and "\n## Why they differ" in p.read_text():
            notes = p.read_text()[p.read_text().index("\n## Why they differ"):]
        p.write_text(out + notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
