"""The report check's reader for DC tables and datasheets (``ogris.verify.reportcheck``): the DC rows
of reports/vdd1.md and, per datasheet page (build/datasheets/<cell>.md, ``ogris datasheet``), its DC
table and the worst node of its critical-charge table.

Of a datasheet's figures, these are measurements the reports also hold: the critical charge per
node and stored state (the method of qcrit-inv.md, on the same extracted netlist: the check strikes
the worst node), the DC table (the method of reports/vdd1.md's DC table, on the schematic: the check
sweeps it) and the area (the compare reports' column; geometry, not re-measured). Derived from
those: Ipeak (Qcrit / (tf - tr)), LET_th, SERR. Not re-measured: VDD1 and the oxide stress
(reports/vdd1.md; VDD1 is a condition of the check), the Monte Carlo flip probability.
"""
import re
from pathlib import Path

from .reportparse import _NUM, Fig, ReportError, _pulse, tables


def dc_table(path):
    """[Fig] of a DC table (reports/vdd1.md, a datasheet's '## DC'): VT+, VT- (dc_threshold), VOL, VOH
    (dc_level); the cell from a 'cell' column or the page's title."""
    p = Path(path)
    text, rep = p.read_text(), p.name
    out = []
    title = re.match(r"^# (\w+)", text)
    for heads, head, rows in tables(text):
        if "VT+" not in head or "VT-" not in head:
            continue
        for r in rows:
            cell = r[head.index("cell")] if "cell" in head else (title.group(1) if title else "")
            c = r[head.index("corner")]
            for col, kind, part in (("VT+", "dc_threshold", "vtp"), ("VT-", "dc_threshold", "vtm"),
                                    ("VOL", "dc_level", "vol"), ("VOH", "dc_level", "voh")):
                v = re.search(_NUM, r[head.index(col)]) if col in head else None
                if v:
                    out.append(Fig(rep, "DC table", cell, c, kind, col, float(v.group(0)), ("dc", cell, c), part))
    return out


def worst_row(rows):
    """The worst node of a page's critical-charge table at one corner: the row (Qcrit fC, node, state,
    stored, strike) of the least Qcrit (this check reads the page; it does not share ogris.sim's selector)."""
    return min(rows)


def datasheet(path, corners):
    """(conditions {corner: dict}, figures) of a datasheet page: its DC table, the worst node of its
    critical-charge table per corner (Qcrit and stored / strike). `corners`: the corner table of
    reports/vdd1.md (a page states VDD but not the model section and temperature)."""
    p = Path(path)
    text, rep = p.read_text(), p.name
    title = re.match(r"^# (\w+)", text)
    if not title:
        raise ReportError(f"{rep}: no '# <cell>' title")
    cell = title.group(1)
    v1 = {}
    figs = dc_table(p)
    pulse = _pulse(text, rep) if "## Critical charge" in text else {}
    rows = {}
    for heads, head, rs in tables(text):
        if head[:2] == ["corner", "VDD1"]:
            v1 = {r[0]: float(re.search(_NUM, r[1]).group(0)) for r in rs}
        elif head[:3] == ["corner", "node", "net"]:
            for r in rs:
                q = re.match(rf"({_NUM}) fC", r[head.index("Qcrit")])
                if q:
                    rows.setdefault(r[0], []).append((float(q.group(1)), r[1], r[3], r[4], r[5]))
    for c, rs in rows.items():
        q, node, st, stored, strike = worst_row(rs)
        key = ("qcrit", cell, c, node, st, "de")
        figs.append(Fig(rep, "critical-charge table", cell, c, "qcrit", f"Qcrit {node} {st}", q, key, "q"))
        figs.append(Fig(rep, "critical-charge table", cell, c, "polarity", f"{node} {st} stored/strike", 0.0, key,
                        "polarity", {"stored": stored, "strike": strike}))
    conds = {c: {**x, **pulse, "vdd1": v1.get(c, x.get("vdd1"))} for c, x in corners.items()}
    return conds, figs
