"""The report check's reader (``ogris.verify.reportcheck``): the figures of reports/compare-*.md,
qcrit-*.md (and the DC tables of reports/vdd1.md and of datasheets) and the conditions their own text
states. A condition the check needs and a report does not state is bad input (ReportError).

A figure is one number of a report, with the measurement it must agree with (``Fig.key``) and the
part of it that is compared (``Fig.part``). Units are the report's (ps, uW, pW, fC, %, V).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

TOPO = {"CMOS": "cmos", "ST": "st", "NST-VB": "nstvb"}
_NUM = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


class ReportError(ValueError):
    pass


@dataclass
class Fig:
    report: str          # file name
    where: str           # table (and column) it is read from
    cell: str
    corner: str
    kind: str            # figure type (tolerance): delay, slew, p_dyn, leakage, mismatch, qcrit, ...
    what: str            # e.g. "delay rise", "leakage A=0", "Qcrit n1 Q=1"
    value: float
    key: tuple           # the measurement: (experiment, cell, corner, ...)
    part: str = ""       # what of the measurement: e.g. "delay_rise"
    info: dict = field(default_factory=dict)

    def name(self):
        return f"{self.report} {self.cell} {self.corner} {self.what} ({self.where})"


def tables(text):
    """[(headings, header cells, rows)]: every Markdown table with the '#'-headings above it."""
    out, heads, cur = [], {}, None
    for ln in text.splitlines():
        m = re.match(r"^(#+)\s+(.*)", ln)
        if m:
            lvl = len(m.group(1))
            heads = {k: v for k, v in heads.items() if k < lvl}
            heads[lvl] = m.group(2).strip()
            cur = None
            continue
        if ln.startswith("|"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if cur is None:
                cur = (dict(heads), cells, [])
                out.append(cur)
            elif not all(re.fullmatch(r":?-+:?", c) for c in cells):
                cur[2].append(cells)
        else:
            cur = None
    return out


def _need(pattern, text, what, report, flags=0):
    m = re.search(pattern, text, flags)
    if not m:
        raise ReportError(f"{report}: does not state {what}")
    return m


def _corners(text, report):
    """{corner: {section, vdd, temp}} from 'tt = mos_tt, VDD 1.20 V, 25 C; ss = ...' or 'corner tt: ...'."""
    out = {}
    for m in re.finditer(rf"(?:corner )?\b(tt|ss|ff|sf|fs)\b(?: =|:) (mos_\w+), VDD ({_NUM}) V, ({_NUM}) C", text):
        out[m.group(1)] = {"section": m.group(2), "vdd": float(m.group(3)), "temp": float(m.group(4))}
    if not out:
        raise ReportError(f"{report}: states no corner (model section, VDD, temperature)")
    return out


def _vdd1(text):
    m = re.search(r"VDD1 = ((?:" + _NUM + r" V \(\w+\)(?:, )?)+)", text)
    return {c: float(v) for v, c in re.findall(rf"({_NUM}) V \((\w+)\)", m.group(1))} if m else {}


def vdd1_report(path):
    """{corner: {section, vdd, temp, vdd1}} from reports/vdd1.md's table (columns corner, 'model, VDD,
    T', VDD1); {} without the file."""
    p = Path(path)
    if not p.exists():
        return {}
    out = {}
    for _, head, rows in tables(p.read_text()):
        if "VDD1" in head and "corner" in head and "model, VDD, T" in head:
            i, k, j = head.index("corner"), head.index("VDD1"), head.index("model, VDD, T")
            for r in rows:
                m = re.search(_NUM, r[k])
                c = re.match(rf"(mos_\w+), ({_NUM}) V, ({_NUM}) C", r[j])
                if m and c:
                    out[r[i]] = {"section": c.group(1), "vdd": float(c.group(2)), "temp": float(c.group(3)),
                                 "vdd1": float(m.group(0))}
    return out


def _split(cell):
    """'40.7 / 54.1 (A=0, A=1)' -> ([40.7, 54.1], ['A=0', 'A=1'])."""
    m = re.match(r"^([^()]*)(?:\((.*)\))?$", cell)
    vals = [float(x) for x in re.findall(_NUM, m.group(1))]
    labels = [x.strip() for x in m.group(2).split(",")] if m.group(2) else []
    return vals, labels


def _qcell(cell):
    """'**17.44 fC** (out, A=0)' or '17.44 (out, A=0)' -> (17.44, 'out', 'A=0'); None for 'no flip'."""
    m = re.search(rf"({_NUM})(?: fC)?\**\s*\((\w+), (\w=\d)\)", cell)
    return (float(m.group(1)), m.group(2), m.group(3)) if m else None


def _col(head, name, report):
    for k, h in enumerate(head):
        if h == name:
            return k
    raise ReportError(f"{report}: table has no column '{name}'")


def _cell_num(row, head, name, report):
    """The number in a row's column; ReportError naming the report, the row and the column when the
    cell holds something else."""
    text = row[_col(head, name, report)]
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{report}: {row[0]}: '{text}' in column '{name}' is not a number") from None


# ----------------------------------------------------------------------------- compare-*.md
def compare(path, vdd1_default):
    """(conditions per corner, figures) of a reports/compare-<function>.md; VDD1 (which these reports
    do not state) from vdd1_default (``vdd1_report``)."""
    p = Path(path)
    text, rep = p.read_text(), p.name
    conds, figs = {}, []
    for m in re.finditer(r"^corner (\w+): (.*)$", text, re.M):
        line, c = m.group(0), m.group(1)
        cond = _corners(line, rep)[c]
        sm = _need(rf"input slew ({_NUM}) ps \(20-80 %, linear ramp\)", line, "the input slew", rep)
        cond["slew_ps"] = float(sm.group(1))
        lm = _need(r"load: (\d+) x extracted (sg13g2_inv_<drive>|sg13g2_inv_\d+) inputs", line, "the load", rep)
        cond["fanout"], cond["load"] = int(lm.group(1)), lm.group(2)
        fm = _need(rf"P_dyn at ({_NUM}) MHz, activity 1 \(one input rise and fall per period\), supply energy minus "
                   r"leakage", line, "the P_dyn conditions", rep)
        cond["freq"] = float(fm.group(1)) * 1e6
        _need(r"leakage = supply power per input state", line, "the leakage conditions", rep)
        _need(r"VDD and VDD1 counted", line, "which supplies count", rep)
        cond["vdd1"] = _vdd1(line).get(c, vdd1_default.get(c, {}).get("vdd1"))
        conds[c] = cond
    if not conds:
        raise ReportError(f"{rep}: no 'corner <name>: ...' condition line")
    for heads, head, rows in tables(text):
        c = heads.get(2)
        if c not in conds:
            continue
        if "delay rise [ps]" in head:
            figs += _compare_main(rep, c, head, rows)
        elif "rise/fall mismatch" in head:
            figs += _compare_ratio(rep, c, head, rows, figs)
        elif "delay avg ours / kit [ps]" in head:
            figs += _compare_goal(rep, c, head, rows)
    return conds, figs


def _compare_main(rep, c, head, rows):
    out = []
    for r in rows:
        cell = r[0]
        if not cell.startswith("ogris_"):
            continue
        E = ("edges", cell, c)
        for col, kind, part in (("delay rise [ps]", "delay", "delay_rise"), ("delay fall [ps]", "delay", "delay_fall"),
                                ("delay avg [ps]", "delay", "delay_avg"), ("slew rise [ps]", "slew", "slew_rise"),
                                ("slew fall [ps]", "slew", "slew_fall")):
            out.append(Fig(rep, "main table", cell, c, kind, part.replace("_", " "), _cell_num(r, head, col, rep),
                           E, part))
        out.append(Fig(rep, "main table", cell, c, "p_dyn", "P_dyn", _cell_num(r, head, "P_dyn [uW]", rep),
                       E, "p_dyn"))
        vals, labels = _split(r[_col(head, "leakage per input state [pW]", rep)])
        if len(vals) != len(labels):
            raise ReportError(f"{rep}: {cell}: leakage {vals} against states {labels}")
        for v, lab in zip(vals, labels):
            out.append(Fig(rep, "main table", cell, c, "leakage", f"leakage {lab}", v, ("leak", cell, c), lab))
        q = _qcell(r[_col(head, "worst-node Qcrit [fC]", rep)])
        if q:
            out.append(Fig(rep, "main table", cell, c, "qcrit", f"Qcrit {q[1]} {q[2]}", q[0],
                           ("qcrit", cell, c, q[1], q[2], "de"), "q"))
    return out


def _compare_ratio(rep, c, head, rows, main):
    out = []
    for r in rows:
        cell = r[0]
        if not cell.startswith("ogris_"):
            continue
        v = re.search(_NUM, r[_col(head, "rise/fall mismatch", rep)])
        out.append(Fig(rep, "kit ratio table", cell, c, "mismatch", "rise/fall mismatch", float(v.group(0)),
                       ("edges", cell, c), "mismatch"))
        q = [f for f in main if f.cell == cell and f.kind == "qcrit"]
        ours = re.search(_NUM, r[_col(head, "worst-node Qcrit ours / kit [fC]", rep)])
        if q and ours:
            out.append(Fig(rep, "kit ratio table", cell, c, "qcrit", q[0].what, float(ours.group(0)), q[0].key, "q"))
    return out


def _compare_goal(rep, c, head, rows):
    out = []
    for r in rows:
        cell = r[_col(head, "cell", rep)]
        if not cell.startswith("ogris_"):
            continue
        v = re.search(_NUM, r[_col(head, "delay avg ours / kit [ps]", rep)])
        out.append(Fig(rep, "kit goal table", cell, c, "delay", "delay avg", float(v.group(0)),
                       ("edges", cell, c), "delay_avg"))
        vals = [float(x) for x in re.findall(_NUM, r[_col(head, "leakage per state ours / kit [pW]", rep)])]
        for k, v in enumerate(vals[:len(vals) // 2]):
            out.append(Fig(rep, "kit goal table", cell, c, "leakage", f"leakage state {k + 1}", v,
                           ("leak", cell, c), f"#{k}"))
    return out


# ----------------------------------------------------------------------------- qcrit-*.md
def _pulse(text, rep):
    m = _need(rf"tr = ({_NUM}) ps, tf = ({_NUM}) ps", text, "the pulse (tr, tf)", rep)
    _need(r"(Fig\. 3|Polarity per Fig\. 3)", text, "the strike polarity", rep)
    rx = _need(r"loaded by one (\w+)", text, "the receiver", rep).group(1)
    return {"tr": float(m.group(1)) * 1e-12, "tf": float(m.group(2)) * 1e-12, "receiver": rx}


def qcrit_inv(path):
    """(conditions, figures) of reports/qcrit-inv.md: the summary's worst node per cell and its row of
    the every-node table (Qcrit, stored level, strike)."""
    p = Path(path)
    text, rep = p.read_text(), p.name
    conds = _corners(_need(r"^.*Corners:.*$", text, "the corners", rep, re.M).group(0), rep)
    v1 = _vdd1(text)
    pulse = _pulse(text, rep)
    for c in conds:
        conds[c].update(pulse, vdd1=v1.get(c))
    figs, worst = [], {}
    for heads, head, rows in tables(text):
        if head[:2] == ["drive", "corner"]:
            for r in rows:
                for k, h in enumerate(head):
                    t = h.split(" (")[0]
                    q = _qcell(r[k]) if t in TOPO else None
                    if q:
                        cell = f"ogris_{TOPO[t]}_inv_{r[0]}"
                        worst[(cell, r[1])] = q
                        figs.append(Fig(rep, "worst-node table", cell, r[1], "qcrit", f"Qcrit {q[1]} {q[2]}", q[0],
                                        ("qcrit", cell, r[1], q[1], q[2], "de"), "q"))
        elif head[:3] == ["cell", "corner", "node"]:
            figs += _node_rows(rep, head, rows, worst)
    return conds, figs


def _node_rows(rep, head, rows, worst):
    out = []
    for r in rows:
        cell, c, node, st = r[:4]
        w = worst.get((cell, c))
        if not w or (node, st) != w[1:]:
            continue
        q = re.match(rf"({_NUM}) fC", r[_col(head, "Qcrit", rep)])
        key = ("qcrit", cell, c, node, st, "de")
        if q:
            out.append(Fig(rep, "every-node table", cell, c, "qcrit", f"Qcrit {node} {st}", float(q.group(1)),
                           key, "q"))
        out.append(Fig(rep, "every-node table", cell, c, "polarity", f"{node} {st} stored/strike", 0.0, key,
                       "polarity", {"stored": r[_col(head, "stored", rep)], "strike": r[_col(head, "strike", rep)]}))
    return out


def qcrit_lat(path):
    """(conditions, figures) of reports/qcrit-lat.md: worst node per latch (eq. 1 at tt and ss, eq. 2 at
    tt), its every-node rows, and the bench tables."""
    p = Path(path)
    text, rep = p.read_text(), p.name
    conds = _corners(_need(r"^.*Corners:.*$", text, "the corners", rep, re.M).group(0), rep)
    v1 = _vdd1(text)
    pulse = _pulse(text, rep)
    wm = _need(r"Stored states (\w+)=0 and \1=1, each written with (\w+) = ([01]) and (\w+) at the value, then held "
               r"with \2 = ([01]) and \4 at the OPPOSITE value", text, "how the stored states are written and held",
               rep)
    latch = {"output": wm.group(1), "enable": wm.group(2), "level": int(wm.group(3)), "data": wm.group(4)}
    win = _need(rf"end of the window, (\d+) tf \+ ({_NUM}) ns after the pulse's onset", text, "the flip window", rep)
    pm = _need(r"storage pair (\w+)/(\w+) \(([^)]*)\)", text, "the storage pair", rep)
    pairs = {"": (pm.group(1).lower(), pm.group(2).lower())}       # the document's N1/NQ: nets n1, nq
    for cell, a, b in re.findall(r"(\w+): (\w+)/(\w+)", pm.group(3)):
        pairs[cell] = (a, b)
    bench = _need(r"`ogris/sim/latch\.py`:.*$", text, "the bench conditions", rep, re.M).group(0)
    slew = float(_need(rf"input slew ({_NUM}) ps \(20-80 %\)", bench, "the bench's input slew", rep).group(1))
    lm = _need(r"Q loaded by (\d+) extracted (sg13g2_inv_\d+)", bench, "the bench's load", rep)
    res = float(_need(rf"to ({_NUM}) ps; \*\*failure criterion\*\*", bench, "the bisection resolution", rep).group(1))
    cap = float(_need(rf"value to capture ({_NUM}) ns after GATE falls", bench, "the capture time", rep).group(1))
    floor = float(_need(rf"bracket floor \(({_NUM}) ps, the 0-100 % ramp\)", bench, "the pulse floor", rep).group(1))
    freq = float(_need(rf"GATE clocked at ({_NUM}) MHz", bench, "the P_dyn clock", rep).group(1))
    dde = re.search(rf"eq\. 2, t_d2 - t_d1 = ({_NUM}) ps", text)
    for c in conds:
        conds[c].update(pulse, vdd1=v1.get(c), latch=latch, tail_tf=int(win.group(1)),
                        settle=float(win.group(2)) * 1e-9,
                        pairs=pairs, slew_ps=slew, fanout=int(lm.group(1)), load=lm.group(2), res_ps=res,
                        capture=cap * 1e-9, floor_ps=floor, freq=freq * 1e6,
                        dde_dt=float(dde.group(1)) * 1e-12 if dde else None)
    figs, worst = [], {}
    for heads, head, rows in tables(text):
        if head and head[0] == "cell" and len(head) > 2 and head[1].startswith("tt worst"):
            for r in rows:
                for k, h in enumerate(head[1:], 1):
                    q = _qcell(r[k])
                    if not q:
                        continue
                    c, pk = h.split()[0], ("dde" if "DDE" in h else "de")
                    if pk == "de":
                        worst[(r[0], c)] = q
                    figs.append(Fig(rep, "worst-node table", r[0], c, "qcrit" if pk == "de" else "qcrit_dde",
                                    f"Qcrit{' eq. 2' if pk == 'dde' else ''} {q[1]} {q[2]}", q[0],
                                    ("qcrit", r[0], c, q[1], q[2], pk), "q"))
        elif head[:3] == ["cell", "corner", "node"]:
            figs += _node_rows(rep, head, rows, worst)
        elif "D->Q rise / fall [ps]" in head:
            figs += _bench_rows(rep, heads.get(3), head, rows, worst)
    for f in figs:
        if f.kind == "min_pulse":
            f.info["floor"] = floor
    return conds, figs


def _bench_rows(rep, c, head, rows, worst):
    out = []
    pairs = (("D->Q rise / fall [ps]", "delay", ("D->Q rise", "D->Q fall"), "ldelay", ("dq_rise", "dq_fall")),
             ("GATE->Q rise / fall [ps]", "delay", ("GATE->Q rise", "GATE->Q fall"), "ldelay", ("gq_rise", "gq_fall")),
             ("setup (D rise / fall) [ps]", "setup", ("setup D rise", "setup D fall"), "setup", (1, 0)),
             ("hold (D rise / fall) [ps]", "hold", ("hold D rise", "hold D fall"), "hold", (1, 0)))
    for r in rows:
        cell = r[0]
        if not cell.startswith("ogris_"):
            continue
        for col, kind, whats, exp, parts in pairs:
            vals = [float(x) for x in re.findall(_NUM, r[_col(head, col, rep)])]
            if len(vals) != len(whats):
                raise ReportError(f"{rep}: {cell}: '{r[_col(head, col, rep)]}' in column '{col}' is not "
                                  f"{len(whats)} numbers")
            for v, w, part in zip(vals, whats, parts):
                key = ("ldelay", cell, c) if exp == "ldelay" else (exp, cell, c, part)
                out.append(Fig(rep, "bench table", cell, c, kind, w, v, key, part if exp == "ldelay" else "t"))
        out.append(Fig(rep, "bench table", cell, c, "min_pulse", "min GATE pulse",
                       _cell_num(r, head, "min GATE pulse [ps]", rep), ("pulse", cell, c), "w"))
        out.append(Fig(rep, "bench table", cell, c, "p_dyn", "P_dyn", _cell_num(r, head, "P_dyn [uW]", rep),
                       ("lpower", cell, c), "p_dyn"))
        lk = next(h for h in head if h.startswith("leakage "))
        labels = lk.split("[")[0].split(None, 1)[1].split(" / ")
        vals = [float(x) for x in re.findall(_NUM, r[head.index(lk)])]
        if len(vals) != len(labels):
            raise ReportError(f"{rep}: {cell}: leakage {vals} against states {labels}")
        for v, lab in zip(vals, labels):
            out.append(Fig(rep, "bench table", cell, c, "leakage", f"leakage {lab.strip()}", v,
                           ("lleak", cell, c), lab.strip()))
        w = worst.get((cell, c))
        q = re.search(_NUM, r[_col(head, "worst Qcrit [fC]", rep)])
        if w and q:
            out.append(Fig(rep, "bench table", cell, c, "qcrit", f"Qcrit {w[1]} {w[2]}", float(q.group(0)),
                           ("qcrit", cell, c, w[1], w[2], "de"), "q"))
    return out
