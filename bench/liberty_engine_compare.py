"""Old engine against new: every table value of two Liberty files (e.g. the committed libraries of
an earlier commit and the regenerated ones), per quantity: points, median and worst difference,
and where the worst is. Delay, transition, power, capacitance relative to the old value (tables
are compared point by point over the same index, which the script checks); setup, hold and
min_pulse_width in ps.

    .venv/bin/python bench/liberty_engine_compare.py OLD.lib NEW.lib
    .venv/bin/python bench/liberty_engine_compare.py --git 6911bbf        # lib/liberty/*.lib then vs now
"""
import argparse
import re
import statistics
import sys

from ogris.build import ROOT
from ogris.verify.tools import run_stopped
from ogris.views import liberty, liberty_read

GIT_STOP_S = 60     # the stop of each git command: only against a hang

KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition",
        "rise_power": "internal energy", "fall_power": "internal energy"}
CELL = re.compile(r"^  cell \((\w+)\) \{", re.M)


def values(text):
    """{(cell, pin, related, timing_type, key): (index_1, index_2, [values])} and capacitances."""
    out = {}
    for m in CELL.finditer(text):
        cell = m.group(1)
        blk = liberty_read.block(text, cell)
        for pm in re.finditer(r"^    pin \((\w+)\) \{(.*?)^    \}", blk, re.M | re.S):
            pin, body = pm.groups()
            for k in ("rise_capacitance", "fall_capacitance"):
                c = re.search(rf"{k} : ([\d.e-]+) ;", body)
                if c:
                    out[(cell, pin, "", "", k)] = ((), (), [float(c.group(1))])
            for tm in re.finditer(r"(timing|internal_power) \(\) \{(.*?)^      \}", body, re.M | re.S):
                tb = tm.group(2)
                rel = re.search(r'related_pin : "(\w+)"', tb).group(1)
                tt = (re.search(r"timing_type : (\w+)", tb) or [None, tm.group(1)])[1]
                for t in re.finditer(r"(\w+) \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\) ;(?:\s*index_2 \(\"([^\"]+)\"\) ;)?"
                                     r"\s*values \(([^;]+)\) ;", tb):
                    key, i1, i2, vals = t.groups()
                    out[(cell, pin, rel, tt, key)] = (i1, i2, [float(x) for x in re.findall(r"[-\d.e]+", vals)])
    return out


def quantity(k):
    cell, pin, rel, tt, key = k
    if key in KIND:
        return KIND[key]
    if "capacitance" in key:
        return "input capacitance"
    return tt.replace("_falling", "")            # setup, hold, min_pulse_width


def compare(old, new):
    a, b = values(old), values(new)
    res = {}
    for k in sorted(set(a) & set(b)):
        (i1, i2, va), (j1, j2, vb) = a[k], b[k]
        if (i1, i2) != (j1, j2) or len(va) != len(vb):
            raise SystemExit(f"{k}: indices differ, not comparable")
        q = quantity(k)
        for n, (x, y) in enumerate(zip(va, vb)):
            if q in ("setup", "hold", "min_pulse_width"):
                d = (y - x) * 1e3
            elif q == "internal energy":               # near-zero energies: relative to the table's largest
                d = (y - x) / max(abs(v) for v in va) * 100
            else:
                d = (y - x) / abs(x) * 100 if x else 0.0
            res.setdefault(q, []).append((d, f"{k[0]} {k[2]}->{k[1]} {k[4]} #{n}", x, y))
    missing = sorted(set(a) ^ set(b))
    return res, missing


def report(res, missing):
    lines = ["| quantity | points | median abs diff | worst diff | worst at (old -> new) |", "|---|---|---|---|---|"]
    for q, pts in res.items():
        u = "ps" if q in ("setup", "hold", "min_pulse_width") else "%"
        d = [abs(p[0]) for p in pts]
        w = max(pts, key=lambda p: abs(p[0]))
        lines.append(f"| {q} | {len(pts)} | {statistics.median(d):.2f} {u} | {w[0]:+.1f} {u} | {w[1]} ({w[2]:.4g} -> {w[3]:.4g}) |")
    if missing:
        lines.append(f"\n{len(missing)} tables in one file only, e.g. {missing[:3]}")
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("files", nargs="*")
    ap.add_argument("--git", help="compare lib/liberty/*.lib at this commit with the working tree")
    a = ap.parse_args()
    pairs = []
    if a.git:
        for c in liberty.LIB_CORNERS:
            p = f"lib/liberty/ogris_{liberty.LIB_NAME[c]}.lib"
            old = run_stopped(["git", "show", f"{a.git}:{p}"], "liberty engine compare", GIT_STOP_S, cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
            pairs.append((liberty.LIB_NAME[c], old, (ROOT / p).read_text()))
    elif len(a.files) == 2:
        pairs.append((a.files[1], open(a.files[0]).read(), open(a.files[1]).read()))
    else:
        ap.error("two files, or --git COMMIT")
    for name, old, new in pairs:
        print(f"### {name}\n")
        print(report(*compare(old, new)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
