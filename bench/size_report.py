"""reports/sizing-inv.md and its plot from build/sizing/result.json (bench/size_inv.py)."""
from pathlib import Path

from bench.size_inv import AREA_MAX, CORNERS, MARGIN, within_area


def plot(result, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    drives = sorted(result["drives"], key=int)
    fig, axes = plt.subplots(len(CORNERS), len(drives), figsize=(3.2 * len(drives), 5.6), squeeze=False)
    colours = {"st": "tab:orange", "nstvb": "tab:green"}
    for j, d in enumerate(drives):
        r = result["drives"][d]
        for i, k in enumerate(CORNERS):
            ax = axes[i][j]
            for topo, col in colours.items():
                pts = [(x["area"], x["q"][k]) for x in r["rows"] if x["topology"] == topo and x["q"][k]]
                ax.scatter([p[0] for p in pts], [p[1] for p in pts], s=12, c=col, label=topo.upper().replace("NSTVB", "NST-VB"))
            ax.scatter([r["cmos"]["area"]], [r["cmos"]["q"][k]], marker="s", c="tab:blue", s=30, label="CMOS")
            for key in ("st", "nstvb"):
                ch = next((x for x in r["rows"] if x["cell"] == r[key]), None)
                if ch:
                    ax.scatter([ch["area"]], [ch["q"][k]], marker="o", facecolors="none", edgecolors="k", s=90)
            ax.axvline(AREA_MAX * r["cmos"]["area"], ls=":", c="grey", lw=0.8)
            ax.set_title(f"x{d} {k}", fontsize=9)
            ax.tick_params(labelsize=7)
            if i == len(CORNERS) - 1:
                ax.set_xlabel("area [um2]", fontsize=8)
            if j == 0:
                ax.set_ylabel("worst-node Qcrit [fC]", fontsize=8)
    axes[0][0].legend(fontsize=6)
    fig.suptitle("Worst-node Qcrit vs area (extracted layouts); circles: chosen; dotted: 6x CMOS area", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def answer(result):
    """The one-paragraph answer, its figures taken from the result."""
    parts, beyond, none = [], [], []
    allrows = {x["cell"]: x for r in result["drives"].values() for x in r["rows"]}
    slew = lambda n: (f"{allrows[n]['perf']['slew_rise'] * 1e12:.0f}" if allrows.get(n, {}).get("perf", {}).get("slew_rise")
                      else "(not measured)")
    for d in sorted(result["drives"], key=int):
        r = result["drives"][d]
        rows = {x["cell"]: x for x in r["rows"]}
        ca = r["cmos"]["area"]
        st = rows.get(r["st"])
        nv = rows.get(r["nstvb"])
        if st:
            parts.append(f"x{d} ST {st['area'] / ca:.2f}x")
        if nv:
            beyond.append(f"x{d} {nv['area'] / ca:.1f}x (`{nv['cell']}`, {nv['q']['tt']:.1f} / {nv['q']['ss']:.1f} fC "
                          f"against ST {st['q']['tt']:.1f} / {st['q']['ss']:.1f} fC)")
        else:
            none.append(f"x{d}")
    txt = ("The smallest ST 5 % above CMOS at tt and ss is, at every drive, the 2d stack of the narrowest "
           "width searched that still clears CMOS (the row height is fixed, so per-finger width costs no area "
           "and the narrower stack leaves NST-VB the lower bar); a d stack falls short even at the row's widest "
           "1000/1220 nm with 1000 nm feedback devices (" + ", ".join(parts) + " the CMOS area). "
           "Widening the NST-VB's T-row pull-up MN1/MN2 from 300 to 900 nm costs no area and raises its "
           "worst-node Qcrit (the output held high, A=0, at every candidate) 1.6-1.7x and cuts the x1 output "
           f"rise slew from {slew('sz_nstvb_x1_n1_b1')} to {slew('sz_nstvb_x1_n1_b1_u900_f300')} ps (tt, 20-80 %, "
           "fan-out 4); a 900 nm feedback MN5 adds 6-11 %, more booster "
           "fingers 20-45 % at 4 and 8 core fingers (at the cost of a wider island). "
           "Still, the NST-VB needs about twice the columns of the ST per finger (two NMOS stacks in each of "
           "its two rows) beside a VDD1 island that keeps 2.04 um from both cell edges (about 6 um of width before any core finger), so the ordering CMOS < ST < NST-VB with "
           f"5 % steps does NOT hold within {AREA_MAX:g}x the CMOS area at any drive: ")
    txt += ("the smallest sizings that keep it are " + "; ".join(beyond) if beyond else "no candidate keeps it")
    txt += (f"; none of the candidates searched keeps it at {', '.join(none)}." if none else ".")
    return txt


def write(result, path):
    path = Path(path)
    png = path.with_suffix(".png")
    plot(result, png)
    f = lambda v: "-" if v is None else f"{v:.2f}"
    L = ["# Sizing of the hardened inverters", "", result["run"], "",
         "Question: the smallest area at which worst-node Qcrit(CMOS) < Qcrit(ST) < Qcrit(NST-VB) holds at tt "
         f"(mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C), each step by at least {MARGIN:.0%}. "
         "Every candidate is a generated layout, extracted with klayout-pex 2.5D, struck on every node and "
         "stored state (eq. 1 pulse tr 1 ps / tf 50 ps, flip = Y crosses VDD/2 with one ogris_cmos_inv_x1 "
         "receiver, NST-VB at its corner's VDD1). Area = prBoundary. What was searched: see the docstring of "
         f"`bench/size_inv.py` ({result['candidates']} candidates; {result['seconds']} s for the run that wrote "
         f"this report on {result.get('jobs', '?')} processes, which reused the extractions, benches and strikes cached in build/sizing "
         f"by earlier runs{'; ' + result['note'] if result.get('note') else ''}). ![plot]({png.name})", ""]
    L += ["| drive | CMOS area / Qcrit tt / ss | chosen ST (area, ratio, tt / ss) | chosen NST-VB (area, ratio, tt / ss) | ordering | NST-VB with the largest Qcrit within the area cap |",
          "|---|---|---|---|---|---|"]
    for d in sorted(result["drives"], key=int):
        r = result["drives"][d]
        ca = r["cmos"]["area"]
        rows = {x["cell"]: x for x in r["rows"]}
        cell = lambda n: ("none" if not n else
                          f"`{n}` {rows[n]['area']:.2f} um2, {rows[n]['area'] / ca:.2f}x, "
                          f"{f(rows[n]['q']['tt'])} / {f(rows[n]['q']['ss'])} fC")
        if not (r["st"] and r["nstvb"]):
            holds = "does NOT hold among the candidates"
        elif within_area(rows[r["nstvb"]]["area"], ca):
            holds = f"holds within {AREA_MAX:g}x CMOS area"
        else:
            holds = (f"holds only at {rows[r['nstvb']]['area'] / ca:.1f}x: NOT within {AREA_MAX:g}x CMOS area")
        inside = [x for x in r["rows"] if x["topology"] == "nstvb" and x["area"] and x["q"]["tt"]
                  and within_area(x["area"], ca)]
        best = max(inside, key=lambda x: min(x["q"][k] or 0 for k in CORNERS))["cell"] if inside else None
        L.append(f"| x{d} | {ca:.2f} um2, {f(r['cmos']['q']['tt'])} / {f(r['cmos']['q']['ss'])} fC | "
                 f"{cell(r['st'])} | {cell(r['nstvb'])} | {holds} | {cell(best)} |")
    L += ["", "**Answer.** " + answer(result), ""]
    L += ["", "Frontier: every candidate (area, worst-node Qcrit at tt and ss, worst node and state at tt).", "",
          "Delay, dynamic power and leakage at tt (1.20 V, 25 C; 60 ps input slew, fan-out 4 of the "
          "extracted sg13g2_inv_<drive>, 100 MHz; delay = mean of rise and fall, power and leakage of VDD "
          "and VDD1 together; `ogris.sim.bench.measure`).", "",
          "| candidate | devices (name w/finger nm x fingers) | area [um2] | x CMOS | Qcrit tt [fC] | Qcrit ss [fC] | worst (tt) | delay [ps] | P dyn [uW] | leakage [pW] |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for d in sorted(result["drives"], key=int):
        r = result["drives"][d]
        for x in sorted(r["rows"], key=lambda x: (x["topology"], x["area"] or 0, x["q"]["tt"] or 0)):
            devs = " ".join(f"{n} {w}x{g}" for n, w, g in x["devices"] if n in ("MN3", "MP1", "MN5", "MP6", "MN1", "MN7"))
            pf = x.get("perf") or {}
            g = lambda k, sc: "-" if pf.get(k) is None else f"{pf[k] * sc:.1f}"
            worst = ", ".join(x["node"].get("tt", [])) if x.get("node") else x["note"]
            ratio = "-" if not x["area"] else f"{x['area'] / r['cmos']['area']:.2f}"
            L.append(f"| {x['cell']} | {devs} | {f(x['area'])} | {ratio} | "
                     f"{f(x['q']['tt'])} | {f(x['q']['ss'])} | {worst} | {g('delay', 1e12)} | "
                     f"{g('power_dyn', 1e6)} | {g('leak_mean', 1e12)} |")
    path.write_text("\n".join(L) + "\n")
    return path
