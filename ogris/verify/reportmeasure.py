"""The report check's measured figures (``ogris.verify.reportcheck``): each report figure from the
results of the decks it uses (``reportdecks``), compared by ``reportcompare``.

- delays, slews: s -> ps; delay avg = (rise + fall) / 2; rise/fall mismatch = (rise - fall) / avg;
- P_dyn = the period's supply energy / its time - the mean leakage over the states (uW);
- leakage per state (pW); Qcrit: the scan's flips against the figure; setup / hold: the scan's
  captures; minimum enable pulse: a width writes when both values are captured;
- polarity: the node's level in the state (high: NMOS strike) against the report's stored / strike.
"""
from . import reportcompare as C
from .reportparse import Fig


def _leak_mean(res):
    return sum(p for _, p in res) / len(res)


def _state(res, label):
    """The power of the state named label: 'A=0', 'Q0D1' (latch), '#k' (the k-th)."""
    if label.startswith("#"):
        return res[int(label[1:])][1]
    if "=" in label:
        want = dict(x.split("=") for x in label.replace(",", " ").split())
    else:                                   # Q0D1
        want = {label[k]: label[k + 1] for k in range(0, len(label), 2)}
    for st, p in res:
        if all(str(st.get(k)) == v for k, v in want.items()):
            return p
    return None


def measured(f, rs):
    """(value in the figure's unit or None, scan points or None, floor) of a figure from its results."""
    r = rs[0]
    e, part = f.key[0], f.part
    if e == "edges":
        if part == "p_dyn":
            return (None if r["energy"] is None else (r["energy"] / r["period"] - _leak_mean(rs[1])) * 1e6), None, None
        rise, fall = r.get("delay_rise"), r.get("delay_fall")
        if part == "delay_avg":
            return (None if None in (rise, fall) else (rise + fall) / 2 * 1e12), None, None
        if part == "mismatch":
            return (None if None in (rise, fall) else (rise - fall) / ((rise + fall) / 2) * 100), None, None
        return (None if r.get(part) is None else r[part] * 1e12), None, None
    if e in ("leak", "lleak"):
        p = _state(r, part)
        return (None if p is None else p * 1e12), None, None
    if e == "ldelay":
        return (None if r.get(part) is None else r[part] * 1e12), None, None
    if e == "lpower":
        return (None if r["energy"] is None else (r["energy"] / r["time"] - _leak_mean(rs[1])) * 1e6), None, None
    if e in ("setup", "hold"):
        return None, [(t * 1e12, c) for t, c in r], None
    if e == "pulse":
        both = {}
        for res in rs:
            for w, c in res:
                both.setdefault(round(w * 1e12, 6), []).append(c)
        pts = [(w, None if None in cs else all(cs)) for w, cs in both.items() if len(cs) == len(rs)]
        return None, pts, None
    if e == "dc":
        return (None if r.get(part) is None else r[part]), None, None
    raise ValueError(f"no measurement for {e}")


def evaluate(figs, uses, results, tasks):
    """[reportcompare.Point] of every figure."""
    out = []
    for i, f in enumerate(figs):
        got = [results[k] for k in uses[i]]
        err = next((e for _, e in got if e), None)
        if err:
            out.append(C.fact_point(f, False, f"experiment failed: {err}"))
            continue
        rs = [r for r, _ in got]
        if f.key[0] == "qcrit":
            out.append(_qcrit(f, rs[0]))
            continue
        try:
            val, pts, _ = measured(f, rs)
        except (KeyError, TypeError, ZeroDivisionError) as e:
            out.append(C.fact_point(f, False, f"no measurement ({type(e).__name__}: {e})"))
            continue
        if pts is None:
            out.append(C.value_point(f, val))
        else:
            out.append(C.bracket_point(f, pts, f.info.get("floor")))
    return out


def _qcrit(f, r):
    if r.get("status") == "not held":
        return C.fact_point(f, False, f"the state is not held (Q {r['written']:.3f} V written, {r['held']:.3f} V held)")
    if f.kind == "polarity":
        want = (f.info.get("stored"), f.info.get("strike"))
        got = (r.get("stored"), r.get("strike"))
        return C.fact_point(f, want == got, f"report {want[0]} / {want[1]}, measured {got[0]} "
                                            f"({r.get('level', 0):.3f} V) / {got[1]}")
    if r.get("status") == "NA":
        return C.fact_point(f, False, f"node holds {r['stored']}: no {r['strike']} drain on it (NA)")
    return C.bracket_point(f, r["flips"])


def missing_rows(figs, cells, corners):
    """A miss per cell, corner and report that should hold a row for it and does not: the compare
    report of its function, qcrit-inv.md (inverters), qcrit-lat.md (latches: worst node and bench)."""
    have = {(f.report, f.cell, f.corner, f.where) for f in figs}
    out = []
    for cell in cells:
        fn = cell.split("_")[2] if cell.count("_") == 3 else ""
        want = [("qcrit-lat.md", "worst-node table"), ("qcrit-lat.md", "bench table")] if fn == "lat" else \
            [(f"compare-{fn}.md", "main table")] + ([("qcrit-inv.md", "worst-node table")] if fn == "inv" else [])
        for c in corners:
            for rep, where in want:
                if (rep, cell, c, where) not in have:
                    g = Fig(rep, where, cell, c, "row", "row", 0.0, ())
                    out.append(C.fact_point(g, False, f"no row for {cell} at {c} in the {where}"))
    return out
