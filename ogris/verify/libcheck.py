"""An independent check of a Liberty library: every entry type re-measured by decks of its own.

    python -m ogris.verify.libcheck LIB.lib [--cells A,B,...] [-j N] [--netlists DIR] [--verilog DIR]

It reads only the library, each cell's extracted netlist (build/pex/<cell>/<cell>.pex.spice, made
by ``ogris.verify.pex.extracted`` when missing or stale), the cell's Verilog model (lib/verilog)
and the kit's models; it shares no code with the characterization engine (``ogris.sim``) or the
Liberty writer (``ogris.views``): its reader is ``libparse``, its decks ``libdecks``/``libexp``.

Checked per cell (conditions in ``libexp``):
- cell_rise, cell_fall, rise_transition, fall_transition of every arc at the first/first,
  middle/middle and last/last table points, and at (middle slew, first load), where the pin
  capacitances are measured; rise_power / fall_power at the same points (the output edge the deck
  measured decides which entry a number is compared with: rise and fall are never taken from
  the library's labels);
- timing_sense (the measured output direction for each input edge), timing_type (combinational:
  the output follows the input; rising_edge: the latch holds while closed and its output moves
  when the enable opens), related_pin (an input the output responds to);
- leakage_power of every ``when`` (and cell_leakage_power = their mean), every reachable state
  present; capacitance = (rise + fall) / 2;
- max_capacitance: the last load index of every table of its pin (the largest load simulated);
- function against the Verilog model's truth table (and the output's DC level in every state);
  latches: the latch group's data_in / enable against the model's always block, function IQ,
  clock : true on the enable pin and on no other;
- latches: setup_falling and hold_falling (rise and fall constraint) at the table point of the
  largest magnitude, and min_pulse_width (the width that writes both 0 and 1) at every index:
  boundaries found by copies of the latch on a grid around the library's value (``libexp``).

Tolerances per entry type: TOL (rise/fall_power: of the larger of the two edges' energies at the
point: an edge's internal energy is a difference of supply charges, near zero for an inverter's
falling output, and known only to the accuracy of the point's energy). The printed summary gives per entry type the number of points,
the median and the worst difference; every miss is one line naming cell, pin, arc, entry, point.
Exit status 1 on a miss, 2 on bad input.
"""
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..command import Parser, add_jobs, workers
from . import libexp as E
from . import reportdecks as R
from . import libparse
from . import libdecks as D
from .libmodel import cells_of, evaluate, verilog_model
from .reportcompare import worst_diff

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "netlist"       # the xschem netlists: node names of the charge study
# tolerance per entry type: ("rel", fraction of the measured value) or ("abs", ns)
TOL = {
    "cell_rise": ("rel", 0.02), "cell_fall": ("rel", 0.02),
    "rise_transition": ("rel", 0.03), "fall_transition": ("rel", 0.03),
    "rise_power": ("rel", 0.05), "fall_power": ("rel", 0.05),
    "leakage_power": ("rel", 0.02), "cell_leakage_power": ("rel", 0.02),
    "rise_capacitance": ("rel", 0.03), "fall_capacitance": ("rel", 0.03), "capacitance": ("rel", 0.03),
    "setup_rising": ("abs", 0.003), "setup_falling": ("abs", 0.003),
    "hold_rising": ("abs", 0.003), "hold_falling": ("abs", 0.003),
    "min_pulse_width": ("rel", 0.03),
    "ogris_qcrit_fc": ("rel", 0.01),
}
QCRIT_STEP, QCRIT_K = 0.0025, 4       # strikes at Qcrit x (1 + k x QCRIT_STEP), k = -QCRIT_K..QCRIT_K
LEVEL_TOL = 0.1          # x VDD: a DC output level (or a held latch output) reads as the model's 0 or 1 within this
CAP_INDEX_TOL = 1e-9     # pF: max_capacitance equals the last load index of its pin's tables to this
EDGE_ENTRIES = {1: ("cell_rise", "rise_transition", "rise_power"), -1: ("cell_fall", "fall_transition", "fall_power")}


@dataclass
class Point:
    entry: str
    cell: str
    pin: str
    arc: str
    where: str
    lib: float
    meas: float = None
    ok: bool = True
    note: str = ""
    scale: float = 0.0     # a 'rel' entry's difference is relative to max(|measured|, scale)

    def diff(self):
        """Signed difference library - measured: relative for 'rel' entries, ns for 'abs'."""
        if self.meas is None or self.lib is None:
            return None
        kind = TOL.get(self.entry, ("rel", 0))[0]
        if kind == "abs":
            return self.lib - self.meas
        ref = rel_ref(self.meas, self.scale)
        return (self.lib - self.meas) / ref if ref else float("inf")

    def line(self):
        d = self.diff()
        kind = TOL.get(self.entry, ("", 0))[0]
        ds = "" if d is None else (f" ({d * 100:+.2f} %)" if kind == "rel" else f" ({d * 1e3:+.2f} ps)")
        m = "-" if self.meas is None else f"{self.meas:.5g}"
        lv = "-" if self.lib is None else f"{self.lib:.5g}"
        return (f"{self.cell} pin {self.pin} arc {self.arc} {self.entry} {self.where}: library {lv}, "
                f"measured {m}{ds}{' ' + self.note if self.note else ''}")


def rel_ref(meas, scale=0.0):
    """What a 'rel' entry's difference is relative to: the larger of |measured| and ``scale``."""
    return max(abs(meas), scale)


def within(entry, lib, meas, scale=0.0):
    """True when the library value is within TOL[entry] of the measured one (relative: of
    max(|measured|, scale))."""
    kind, tol = TOL[entry]
    if kind == "abs":
        return abs(lib - meas) <= tol
    return abs(lib - meas) <= tol * rel_ref(meas, scale)


def level_ok(level, want, tol=LEVEL_TOL):
    """A level (x VDD; None when not measured) reads as the logic value want (0 or 1): within tol."""
    return level is not None and abs(level - want) <= tol


def max_cap_ok(mc, lasts, tol=CAP_INDEX_TOL):
    """max_capacitance (pF; None when absent) is the one last load index (pF) of its pin's tables."""
    return mc is not None and len(lasts) == 1 and abs(mc - next(iter(lasts))) <= tol


def compare(entry, cell, pin, arc, where, lib, meas, note="", scale=0.0):
    p = Point(entry, cell, pin, arc, where, lib, meas, note=note, scale=scale)
    p.ok = meas is not None and lib is not None and within(entry, lib, meas, scale)
    if meas is None and not note:
        p.note = "not measured"
    return p


def fact(entry, cell, pin, arc, where, ok, note):
    """A check with no number (sense, type, function, flags): lib/meas None, ok as found."""
    return Point(entry, cell, pin, arc, where, None, None, ok, note)


# ----------------------------------------------------------------------------- experiments
def _points(arc):
    """Table points checked for an arc: (i, j) first/first, middle/middle, last/last, and
    (middle, first), where the input capacitance is measured."""
    i1, i2, _ = arc.tables[next(iter(arc.tables))]
    m1 = len(i1) // 2
    return [(0, 0), (m1, len(i2) // 2), (len(i1) - 1, len(i2) - 1), (m1, 0)]


def largest_entry(rows):
    """(i, j) of a constraint table's entry of largest magnitude: the point whose boundary is checked."""
    return max(((i, j) for i in range(len(rows)) for j in range(len(rows[i]))), key=lambda ij: abs(rows[ij[0]][ij[1]]))


def _job(task):
    t0 = time.time()
    try:
        if task[0] == "missing":
            raise ValueError(task[1])
        fn = R.qcrit if task[0] == "qcrit" else getattr(E, task[0])
        return task, fn(*task[1:]), None, time.time() - t0
    except Exception as e:           # noqa: BLE001  a failed experiment is a miss with its one line
        return task, None, f"{type(e).__name__}: {str(e).splitlines()[0]}", time.time() - t0


def plan(lc, cond):
    """The experiments of one cell: [(task, meta)]; a task is (function of libexp, *its args),
    meta says what its result is compared with."""
    c = lc.deck_cell
    out = []
    if lc.latch:
        out.append((("leakage_latch", c, cond, lc.latch, tuple(lc.leak_states())), {"what": "leak"}))
    else:
        out.append((("leakage_comb", c, cond, tuple(lc.leak_states())), {"what": "leak"}))
    q = qcrit_task(lc, cond)
    if q:
        out.append(q)
    for k, arc in enumerate(lc.arcs):
        i1, i2, _ = arc.tables[next(iter(arc.tables))]
        for si, li in _points(arc):
            if lc.arc_kind(arc) == "edges":
                t = ("edges", c, cond, arc.related, arc.pin, lc.side(arc), i1[si], i2[li])
            else:
                t = ("gate_edges", c, cond, lc.latch, i1[si], i2[li])
            out.append((t, {"what": "edge", "arc": k, "point": (si, li)}))
    if lc.latch:
        en = lc.latch["enable"]
        arc = next((a for a in lc.arcs if a.related == en), None)
        if arc:
            i1, i2, _ = arc.tables[next(iter(arc.tables))]
            si, li = _points(arc)[-1]
            out.append((("enable_close_cin", c, cond, lc.latch, i1[si], i2[li]), {"what": "close_cin"}))
        for (kind, edge), (i1, i2, rows) in sorted(lc.constraints.items()):
            si, sj = largest_entry(rows)
            y = -rows[si][sj] if kind.startswith("setup") else rows[si][sj]
            t = ("constraint_boundary", c, cond, lc.latch, i1[si], i2[sj], 1 if edge == "rise" else 0, y * 1e-9)
            out.append((t, {"what": "constraint", "kind": kind, "edge": edge, "point": (si, sj),
                            "lib": rows[si][sj]}))
        if lc.mpw:
            idx, vals = lc.mpw
            for k, s in enumerate(idx):
                out.append((("pulse_boundary", c, cond, lc.latch, s, vals[k] * 1e-9),
                            {"what": "pulse", "index": k, "lib": vals[k]}))
    return out


def qcrit_task(lc, cond):
    """The strikes that check a combinational cell's ogris_qcrit_fc / ogris_qcrit_node ("node
    STATE") under the library's stated pulse (ogris_qcrit_tr_ps, ogris_qcrit_tf_ps) and receiver
    (ogris_qcrit_receiver): copies struck at Qcrit x (1 + k x QCRIT_STEP). A latch's stored-state
    criterion is not stated in the library: its attribute equals reports/qcrit-lat.md (test_10),
    whose figures the report check re-measures. None when the cell carries no attribute."""
    g = lc.group
    if g.get("ogris_qcrit_fc") is None or lc.latch:
        return None
    lib = lc.library
    node, state = (g.get("ogris_qcrit_node") or " ").split(" ", 1)
    q = float(g.get("ogris_qcrit_fc"))
    need = ("ogris_qcrit_tr_ps", "ogris_qcrit_tf_ps", "ogris_qcrit_receiver")
    if any(lib.get(k) is None for k in need):
        return (("missing", f"the library states no {', '.join(k for k in need if lib.get(k) is None)}"),
                {"what": "qcrit", "lib": q, "node": node, "state": state})
    rx = lib.get("ogris_qcrit_receiver")
    spec = {"node": node, "state": state, "tr": lib.num("ogris_qcrit_tr_ps") * 1e-12,
            "tf": lib.num("ogris_qcrit_tf_ps") * 1e-12, "dt": 0.0, "output": lc.outputs[0],
            "receiver": (rx, str(NETLISTS / f"{rx}.cdl")),
            "charges": [round(q * (1 + k * QCRIT_STEP), 6) for k in range(-QCRIT_K, QCRIT_K + 1)]}
    return (("qcrit", lc.deck_cell, str(NETLISTS / f"{lc.name}.cdl"), cond, spec),
            {"what": "qcrit", "lib": q, "node": node, "state": state})


# ----------------------------------------------------------------------------- comparisons
def static_checks(lc, cond):
    """Checks that need no simulation: function / latch group / clock flag against the Verilog
    model, max_capacitance against the load index, an arc from every input the output depends on."""
    out, m = [], lc.model
    for p in lc.outputs:
        fn = lc.pin(p).get("function")
        if lc.latch:
            L = lc.latch
            lg = lc.group.one("latch")
            want_en = L["enable"] if L["level"] else f"!{L['enable']}"
            got = (lg.get("data_in"), lg.get("enable")) if lg else None
            out.append(fact("latch", lc.name, p, "", "", got == (L["data"], want_en) and lg.args[:1] == ["IQ"],
                            f"library latch {lg.args if lg else None} data_in/enable {got}, Verilog model: "
                            f"data {L['data']}, enable {want_en}"))
            out.append(fact("function", lc.name, p, "", "", p == L["output"] and fn == "IQ",
                            f"library function {fn}, Verilog model: {L['output']} = the latch state (IQ)"))
            for q in lc.inputs:
                clk = lc.pin(q).get("clock") == "true"
                out.append(fact("clock", lc.name, q, "", "", clk == (q == L["enable"]),
                                f"clock : {'true' if clk else 'absent'} on {q}; the latch enable is {L['enable']}"))
            deps = [L["data"], L["enable"]]
        else:
            want = m["assign"].get(p)
            bad = []
            for st in lc.leak_states():
                try:
                    a, b = evaluate(fn or "", st), evaluate(want, st)
                except ValueError as e:
                    bad.append(str(e))
                    break
                if a != b:
                    bad.append(f"{st}: library {a}, model {b}")
            out.append(fact("function", lc.name, p, "", "", not bad and fn is not None,
                            f"library '{fn}', Verilog '{want}'" + (f": {bad[0]}" if bad else "")))
            deps = [i for i in m["inputs"] if any(
                evaluate(want, {**st, i: 0}) != evaluate(want, {**st, i: 1}) for st in lc.leak_states())]
        for i in deps:
            if not any(a.related == i and a.pin == p for a in lc.arcs):
                out.append(fact("related_pin", lc.name, p, f"{i}->{p}", "", False, f"no timing arc from {i}"))
        arcs = [a for a in lc.arcs if a.pin == p]
        for a in arcs:
            if a.related not in deps:
                out.append(fact("related_pin", lc.name, p, f"{a.related}->{p}", "", False,
                                f"{p} does not depend on {a.related} in the Verilog model"))
        if arcs:
            mc = lc.pin(p).num("max_capacitance")
            lasts = {t[1][-1] for a in arcs for t in a.tables.values()}
            out.append(fact("max_capacitance", lc.name, p, "", "", max_cap_ok(mc, lasts),
                            f"max_capacitance {mc}, last load index of its tables "
                            f"{sorted({t[1][-1] for a in arcs for t in a.tables.values()})}"))
    return out


def _state_text(st):
    return " ".join(f"{k}={v}" for k, v in st.items())


def leakage_points(lc, cond, leak):
    out = []
    seen = set()
    for when, val in lc.leakage:
        match = []
        for k, (st, *_) in enumerate(leak):
            try:
                if evaluate(when, st):
                    match.append(k)
            except ValueError as e:
                out.append(fact("leakage_power", lc.name, "", "", f"when {when}", False, str(e)))
                match = None
                break
        if match is None:
            continue
        if len(match) != 1:
            out.append(fact("leakage_power", lc.name, "", "", f"when {when}", False,
                            f"matches {len(match)} states (one expected)"))
            continue
        seen.add(match[0])
        out.append(compare("leakage_power", lc.name, "", "", f"when {when}", val, leak[match[0]][1] * 1e9))
    for k, (st, *_) in enumerate(leak):
        if k not in seen:
            out.append(fact("leakage_power", lc.name, "", "", _state_text(st), False, "no leakage_power for this state"))
    mean = sum(p for _, p, *_ in leak) / len(leak)
    clp = lc.group.num("cell_leakage_power")
    out.append(compare("cell_leakage_power", lc.name, "", "", "mean of the states", clp, mean * 1e9))
    for st, p, levels in leak:             # the output's level in every state: the function, measured
        if lc.latch:
            q = lc.latch["output"]
            want = {q: st[q]}
            got = {q: levels}
        else:
            want = {o: evaluate(lc.model["assign"][o], st) for o in lc.outputs}
            got = {o: (levels[o] / cond.vdd if levels[o] is not None else None) for o in lc.outputs}
        for o, w in want.items():
            g = got[o]
            out.append(fact("function", lc.name, o, "", _state_text(st), level_ok(g, w),
                            f"DC level {g if g is None else round(g, 3)} x VDD, model {w}"))
    return out


def edge_points(lc, arc, res, point):
    """Points of one simulated table point of an arc (both input edges)."""
    out, senses = [], set()
    i1, i2, _ = arc.tables[next(iter(arc.tables))]
    si, li = point
    s, c = i1[si], i2[li]
    where = f"[{si},{li}] (slew {s:g} ns, load {c:g} pF)"
    name = f"{arc.related}->{arc.pin}"
    gate = lc.arc_kind(arc) == "gate_edges"
    for tag, r in sorted(res.items()):
        in_rising = (tag == "r") if not gate else bool(lc.latch["level"])
        od = r.get("out_dir", 0)
        if not od or "delay" not in r:
            out.append(fact("timing", lc.name, arc.pin, name, where, False,
                            f"no settled output edge for {arc.related} {'rising' if in_rising else 'falling'}"
                            f" (output {r.get('v_before')} -> {r.get('v_after')} V)"))
            continue
        senses.add((in_rising, od))
        dk, tk, pk = EDGE_ENTRIES[od]
        out.append(compare(dk, lc.name, arc.pin, name, where, arc.value(dk, s, c), r["delay"] * 1e9))
        out.append(compare(tk, lc.name, arc.pin, name, where, arc.value(tk, s, c), r["transition"] * 1e9))
        pw = lc.power.get((arc.related, arc.pin), {})
        if pk in pw:
            pi1, pi2, rows = pw[pk]
            try:
                lib = rows[pi1.index(s)][pi2.index(c)]
            except ValueError:
                lib = None
            # one edge's internal energy is a difference of supply charges: where it is near zero (an
            # inverter's falling output takes its charge from the load), it is known only as well as
            # the larger edge's energy at that point: the tolerance is that energy's part
            scale = E.energy_scale(res)
            out.append(compare(pk, lc.name, arc.pin, name, where, lib, r.get("energy_pj"), scale=scale))
        else:
            out.append(fact(pk, lc.name, arc.pin, name, where, False, "no internal_power table"))
        if gate:
            held = r.get("held")
            old = 0 if od == 1 else 1
            if not level_ok(held, old):
                out.append(fact("timing_type", lc.name, arc.pin, name, where, False,
                                f"{arc.pin} did not hold {old} while {arc.related} was closed ({held} x VDD)"))
    return out, senses


def sense_points(lc, arc, senses):
    name = f"{arc.related}->{arc.pin}"
    if lc.arc_kind(arc) == "edges":
        meas = ("positive_unate" if senses == {(True, 1), (False, -1)} else
                "negative_unate" if senses == {(True, -1), (False, 1)} else "non_unate")
        return [fact("timing_sense", lc.name, arc.pin, name, "", arc.sense == meas,
                     f"library {arc.sense}, measured {meas}"),
                fact("timing_type", lc.name, arc.pin, name, "", arc.ttype == "combinational",
                     f"library {arc.ttype}, measured: {arc.pin} follows {arc.related} (combinational)")]
    both = {od for _, od in senses} == {1, -1}
    want = "rising_edge" if lc.latch["level"] else "falling_edge"
    return [fact("timing_type", lc.name, arc.pin, name, "", arc.ttype == want and both,
                 f"library {arc.ttype}, measured: {arc.pin} holds while {arc.related} is closed and moves "
                 f"{'both ways' if both else 'one way only'} when it opens ({want})"),
            fact("timing_sense", lc.name, arc.pin, name, "", arc.sense in ("non_unate", None) and both,
                 f"library {arc.sense}: opening the latch moves {arc.pin} either way (non_unate)")]


def cap_points(lc, arc, res, close_cin):
    """rise/fall_capacitance and capacitance of the arc's related pin from the (middle slew, first
    load) point (a latch enable's falling capacitance: closing with D = Q = 0)."""
    pin = arc.related
    g = lc.pin(pin)
    if lc.arc_kind(arc) == "gate_edges":
        r, f = res.get("r" if lc.latch["level"] else "f", {}).get("cin_pf"), close_cin
    else:
        r, f = res.get("r", {}).get("cin_pf"), res.get("f", {}).get("cin_pf")
    out = [compare("rise_capacitance", lc.name, pin, "", "", g.num("rise_capacitance"), r),
           compare("fall_capacitance", lc.name, pin, "", "", g.num("fall_capacitance"), f)]
    mean = None if None in (r, f) else (r + f) / 2
    out.append(compare("capacitance", lc.name, pin, "", "", g.num("capacitance"), mean))
    return out


def _beyond(r, unit="ps", scale=1e12):
    return f"the boundary lies {r['beyond']} the scan (ends at {r['at'] * scale:.2f} {unit})"


def constraint_points(lc, meta, r):
    kind, edge = meta["kind"], meta["edge"]
    pin = lc.latch["data"]
    arc = f"{lc.latch['enable']}->{pin} {edge}_constraint"
    where = "[{},{}]".format(*meta["point"])
    if "error" in r:
        return [fact(kind, lc.name, pin, arc, where, False, r["error"])]
    if "beyond" in r:
        return [Point(kind, lc.name, pin, arc, where, meta["lib"], None, False, "y: " + _beyond(r))]
    y = (r["lo"] + r["hi"]) / 2 * 1e9
    return [compare(kind, lc.name, pin, arc, where, meta["lib"], -y if kind.startswith("setup") else y)]


def pulse_points(lc, meta, r):
    pin = lc.latch["enable"]
    where = f"[{meta['index']}]"
    if "error" in r:
        return [fact("min_pulse_width", lc.name, pin, "", where, False, r["error"])]
    parts = []
    for v in (1, 0):
        b = r.get(f"write{v}", {})
        parts.append(f"writing {v} from {b['hi'] * 1e9:.5g} ns" if "hi" in b else
                     f"writing {v}: {_beyond(b, 'ns', 1e9)}" if "beyond" in b else f"writing {v}: {b.get('error')}")
    note = "; ".join(parts)
    if "beyond" in r:
        return [Point("min_pulse_width", lc.name, pin, "", where, meta["lib"], None, False,
                      f"both values: {_beyond(r, 'ns', 1e9)} ({note})")]
    return [compare("min_pulse_width", lc.name, pin, "", where, meta["lib"], (r["lo"] + r["hi"]) / 2 * 1e9, note)]


def qcrit_points(lc, meta, r):
    where = f"{meta['node']} {meta['state']}"
    if r.get("status") != "ok":
        return [Point("ogris_qcrit_fc", lc.name, lc.outputs[0], "", where, meta["lib"], None, False,
                      f"the node cannot be struck as stated ({r.get('status')}, stored {r.get('stored')})")]
    flips = r["flips"]
    if any(f is None for _, f in flips):
        return [fact("ogris_qcrit_fc", lc.name, lc.outputs[0], "", where, False, "a strike has no outcome")]
    first = next((k for k, (_, f) in enumerate(flips) if f), None)
    if first is None or first == 0 or not all(f for _, f in flips[first:]):
        return [Point("ogris_qcrit_fc", lc.name, lc.outputs[0], "", where, meta["lib"], None, False,
                      "outcomes " + "".join("1" if f else "0" for _, f in flips) + f" at {flips[0][0]:.4g}.."
                      f"{flips[-1][0]:.4g} fC: the critical charge is beyond the strikes")]
    q = (flips[first - 1][0] + flips[first][0]) / 2
    return [compare("ogris_qcrit_fc", lc.name, lc.outputs[0], "", where, meta["lib"], q,
                    f"({r['strike']} strike, node {r['stored']})")]


def evaluate_cell(lc, cond, done):
    """Points of one cell from its experiments: done = [(meta, result, error)]."""
    out = static_checks(lc, cond)
    close = next((r for m, r, e in done if m["what"] == "close_cin"), None)
    senses = {}
    for meta, res, err in done:
        if err or res is None:
            out.append(fact(meta["what"], lc.name, "", "", str(meta.get("point", "")), False,
                            f"experiment failed: {err}"))
            continue
        w = meta["what"]
        if w == "leak":
            out += leakage_points(lc, cond, res)
        elif w == "edge":
            arc = lc.arcs[meta["arc"]]
            pts, sn = edge_points(lc, arc, res, meta["point"])
            out += pts
            senses.setdefault(meta["arc"], set()).update(sn)
            if meta["point"] == _points(arc)[-1]:
                out += cap_points(lc, arc, res, close)
        elif w == "constraint":
            out += constraint_points(lc, meta, res)
        elif w == "pulse":
            out += pulse_points(lc, meta, res)
        elif w == "qcrit":
            out += qcrit_points(lc, meta, res)
    for k, arc in enumerate(lc.arcs):
        out += sense_points(lc, arc, senses.get(k, set()))
    return out


# ----------------------------------------------------------------------------- running
def netlist_for(name, netlists):
    p = Path(netlists) / name / f"{name}.pex.spice"
    if netlists is None or not p.exists():
        from . import pex
        p = pex.extracted(name, echo=lambda *a: None)
    return p


def _full_name(name, models):
    """A cell of the library by its name or the group's short form (stinv_x4, nstvb_inv_x2, ...)."""
    if name in models:
        return name
    from .. import cells as registry
    try:
        return registry.resolve(name).name
    except ValueError:
        return name


def check(lib_path, cells=None, jobs=1, netlists=None, verilog_dir=None, echo=print):
    """(points, cell models, conditions) of a library file."""
    text = Path(lib_path).read_text()
    lib = libparse.parse(text)
    cond = D.Conditions.from_library(lib)
    models = cells_of(lib)
    for m in models.values():
        m.library = lib
    names = [n for n in models if not models[n].physical]
    if cells:
        cells = [_full_name(c, models) for c in cells]
        unknown = [c for c in cells if c not in models]
        if unknown:
            raise ValueError(f"cells not in {Path(lib_path).name}: {', '.join(unknown)}")
        names = [n for n in names if n in cells]
    vdir = Path(verilog_dir or ROOT / "lib" / "verilog")
    planned = []
    for n in names:
        lc = models[n]
        lc.attach(netlist_for(n, netlists), verilog_model(vdir / f"{n}.v", n))
        planned += [(n, t, m) for t, m in plan(lc, cond)]
    # the longest experiments first (latch scans and leakage holds), so that the pool ends evenly
    order = sorted(range(len(planned)), key=lambda k: planned[k][1][0] not in ("pulse_boundary", "constraint_boundary",
                                                                               "leakage_latch", "gate_edges"))
    done = {n: [] for n in names}
    with ProcessPoolExecutor(workers(jobs)) as ex:
        for k, (task, res, err, sec) in zip(order, ex.map(_job, [planned[k][1] for k in order])):
            n, _, meta = planned[k]
            done[n].append((meta, res, err))
            if os.environ.get("OGRIS_LIBCHECK_TIMES"):
                print(f"  {sec:7.1f} s  {n} {task[0]} {task[-3:] if task[0] != 'leakage_comb' else ''}", file=sys.stderr)
    points = []
    for n in names:
        points += evaluate_cell(models[n], cond, done[n])
    return points, models, cond


def summary(points):
    """Lines: per entry type the number of points, median and worst |difference|."""
    by = {}
    for p in points:
        by.setdefault(p.entry, []).append(p)
    lines = [f"{'entry':22s} {'points':>6s} {'median':>10s} {'worst':>10s}  worst at"]
    for e in sorted(by):
        ps = by[e]
        ds = [abs(p.diff()) for p in ps if p.diff() is not None]
        if ds:
            kind = TOL[e][0]
            f = (lambda x: f"{x * 100:.3f} %") if kind == "rel" else (lambda x: f"{x * 1e3:.2f} ps")
            d, w = worst_diff(ps)
            lines.append(f"{e:22s} {len(ps):6d} {f(statistics.median(ds)):>10s} "
                         f"{f(d):>10s}  {w.cell} {w.arc} {w.where}")
        else:
            bad = sum(not p.ok for p in ps)
            lines.append(f"{e:22s} {len(ps):6d} {'-':>10s} {'-':>10s}  {len(ps) - bad} agree, {bad} do not")
    return lines


def main(argv=None):
    ap = Parser(prog="python -m ogris.verify.libcheck", description=__doc__.split("\n")[0])
    ap.add_argument("lib")
    ap.add_argument("--cells", default="", help="comma-separated cell names (default: every cell)")
    add_jobs(ap, default=1, help="worker processes (default 1)")
    ap.add_argument("--netlists", default=None, help="folder of <cell>/<cell>.pex.spice (default build/pex)")
    ap.add_argument("--verilog", default=None, help="folder of <cell>.v models (default lib/verilog)")
    a = ap.parse_args(argv)
    if not Path(a.lib).is_file():
        print(f"{a.lib}: no such Liberty file", file=sys.stderr)
        return 2
    t0 = time.time()
    try:
        points, models, cond = check(a.lib, [c for c in a.cells.split(",") if c] or None, a.jobs,
                                     a.netlists or ROOT / "build" / "pex", a.verilog)
    except (ValueError, libparse.LibertySyntaxError, D.DeckError) as e:
        print(f"{a.lib}: {e}".splitlines()[0], file=sys.stderr)
        return 2
    print(f"{Path(a.lib).name}: {cond.corner} ({cond.section}, {cond.vdd:g} V, {cond.temp:g} C"
          f"{f', VDD1 {cond.vdd1:g} V' if cond.vdd1 else ''}), "
          f"{len({p.cell for p in points})} cells, {len(points)} checks, {time.time() - t0:.0f} s on {a.jobs} workers")
    for l in summary(points):
        print(l)
    bad = [p for p in points if not p.ok]
    for p in bad:
        print("MISS " + p.line())
    print(f"{len(bad)} misses" if bad else "every entry agrees")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
