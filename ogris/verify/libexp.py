"""The independent check's experiments (``ogris.verify.libcheck``), each one deck or a few of
``ogris.verify.libdecks``. Every deck depends only on the cell, the corner and the experiment's
index values (slew, load) or scan points, so damaged copies of a library re-use the simulations.

Conditions (the library's stated ones, measured by these decks in their own way):
- input ramps are linear; a slew index is the 20-80 % time (the full ramp is slew / 0.6);
  delay = input 50 % to output 50 %; transition = output 20-80 %; load = a capacitor;
- ``edges``: two copies of the cell, the measured input rising in one and falling in the other,
  from the DC state (latch GATE->Q: after a preparing sequence, see ``gate_edges``). The maximum
  time step starts at 1/50 of the input ramp (0.1-10 ps) and is cut to 1/50 of the fastest output
  20-80 % transition measured, if that is shorter; the window doubles until every copy has settled:
  its output within 1 % of a rail and the supply energies of the window's last two fifths
  differing by at most 0.1 % of the larger of the two edges' energies (the inner nodes of a
  stack settle through leakage for microseconds, at tens of pW). The edge's energy is the supply energy (VDD
  and VDD1) from the start of the input ramp to the end of that window, less the static power
  (the mean over the window's last fifth) times the window, less (output rising) the charge the load took from VDD times VDD.
  The input's charge over its ramp / VDD is its capacitance for that edge.
- ``leakage``: supply power in every state: DC operating point (combinational); latches: the
  state written, then held 10 us (gear), the mean power over its last microsecond.
- ``scan``: latch constraints and the GATE pulse width are not searched: copies of the latch are
  set at the library's value plus k steps (k = -K..K) and each copy's outcome read 2 ns after its
  inputs stop; the boundary is where the outcome changes.
"""
import hashlib
import json
import math

from .. import atomic, provenance
from . import libdecks as D

T0 = 50e-12          # the first ramp starts here
FAST = 20e-12        # full swing of a preparing edge (latch sequences)
PREP_GAP = 0.5e-9      # between preparing edges, and before the measured one
READ_AFTER = 1e-9    # a latch outcome is read this long after its inputs stop
STEPS = 50           # time steps per input ramp and per output 20-80 % transition
TMAX_BOUNDS = (0.1e-12, 10e-12)
SCAN_TMAX = 5e-12     # latch outcome decks: their inputs' corners are breakpoints
WINDOW_STEPS = 200   # at least this many time steps per window (the breakpoints add the fine ones)
DOUBLINGS = 8        # window doublings before an edge is declared unsettled
LEAK_HOLD = 10e-6
SCAN_K = 4
METHOD = "gear"     # integration (trapezoidal rings in the supply currents of settled cells)
TAIL = 0.001        # settled: the window's last two fifths differ by at most this part of the edges' energy


class Cell:
    """What a deck needs of a cell: name, netlist, signal pins, VDD1."""

    def __init__(self, name, netlist, inputs, outputs):
        self.name, self.netlist = name, str(netlist)
        self.inputs, self.outputs = tuple(inputs), tuple(outputs)
        self.vdd1 = any(p.upper() == "VDD1" for p in D.ports(netlist, name))


def full(slew_ns):
    return slew_ns * 1e-9 / 0.6


def _clamp(x):
    return min(TMAX_BOUNDS[1], max(TMAX_BOUNDS[0], x))


def _pts(v_from, events):
    """PWL points from level v_from: events [(t_start, ramp, v_to)]."""
    pts, v = [(0.0, v_from)], v_from
    for t, tr, v_to in events:
        pts += [(t, v), (t + tr, v_to)]
        v = v_to
    return pts


def _edge_meas(d, tag, pin_in, pin_out, nodes, t1, tr, tend):
    vin, vout = f"v({nodes[pin_in]})", f"v({nodes[pin_out]})"
    v = d.cond.vdd
    d.m(f"i50_{tag} when {vin}={v / 2:.6g} cross=1 td={t1:.6e}")
    for frac in (20, 50, 80):
        for dr in ("rise", "fall"):
            d.m(f"o{frac}{dr[0]}_{tag} when {vout}={v * frac / 100:.6g} {dr}=1 td={t1:.6e}")
    d.m(f"vb_{tag} find {vout} at={t1:.6e}")
    d.m(f"ve_{tag} find {vout} at={tend:.6e}")
    d.m(f"qin_{tag} integ i(vin_{tag}_{pin_in.lower()}) from={t1:.6e} to={t1 + tr:.6e}")
    d.power_meas(tag, f"e_{tag}", t1, tend)
    w = tend - t1
    d.power_meas(tag, f"e4_{tag}", tend - 0.4 * w, tend - 0.2 * w)
    d.power_meas(tag, f"e5_{tag}", tend - 0.2 * w, tend)


def energy_scale(edges):
    """The largest |internal energy| (pJ) of one point's edges {edge: {'energy_pj'}}: what a
    near-zero edge energy is known to (its settling tail here, its tolerance in libcheck)."""
    return max((abs(o.get("energy_pj") or 0.0) for o in edges.values()), default=0.0)


def _edge_result(d, res, tag, load_pf, t1, tend, in_rising):
    v = d.cond.vdd
    g = lambda k: res.get(f"{k}_{tag}")
    vb, ve = g("vb"), g("ve")
    out = {"v_before": vb, "v_after": ve}
    if vb is None or ve is None:
        return out
    rising = ve > vb
    out["out_dir"] = 0 if abs(ve - vb) < 0.5 * v else (1 if rising else -1)
    out["settled"] = min(abs(ve), abs(ve - v)) <= 0.01 * v
    d50, t20, t80 = g(f"o50{'r' if rising else 'f'}"), g(f"o20{'r' if rising else 'f'}"), g(f"o80{'r' if rising else 'f'}")
    i50 = g("i50")
    if out["out_dir"] and None not in (d50, t20, t80, i50):
        out["delay"] = d50 - i50
        out["transition"] = abs(t80 - t20)
        out["t_in50"], out["t_a"], out["t_b"] = i50, min(t20, t80), max(t20, t80)
    e, e4, e5 = (d.energy(res, tag, f"{k}_{tag}") for k in ("e", "e4", "e5"))
    if None not in (e, e4, e5):
        w = tend - t1
        p_static = e5 / (0.2 * w)          # the window's last fifth: static power (a trapezoidal
        dyn = e - p_static * w             # step rings in a supply current; its mean does not)
        out["tail"] = abs(e4 - e5)
        if rising and out.get("out_dir") == 1:
            dyn -= load_pf * 1e-12 * v * (ve - vb)
        out["energy_pj"] = dyn * 1e12
    q = g("qin")
    if q is not None:
        out["cin_pf"] = (-q if in_rising else q) / v * 1e12
    return out


def _comb(regions):
    """Time points (s) that force ngspice to step at least this finely: regions [(a, b, spacing)]."""
    pts = []
    for a, b, h in regions:
        n = max(1, int(-(-(b - a) // h)))
        pts += [a + k * (b - a) / n for k in range(n + 1)]
    pts.sort()
    return [t for k, t in enumerate(pts) if k == 0 or t - pts[k - 1] > 0.05e-12]


def _regions(out, t1, tr):
    """Where the step must be fine, from a run's measurements: the input ramp (STEPS per ramp)
    and, per copy, from its input's 50 % crossing (or the output's 20 % one, if earlier) to one
    transition past its output's 80 % (STEPS per output 20-80 % transition)."""
    regs = [(t1, t1 + tr, _clamp(tr / STEPS))]
    for o in out.values():
        T = o["transition"]
        a = min(o["t_in50"], o["t_a"]) - T
        regs.append((max(0.0, a), o["t_b"] + T, max(TMAX_BOUNDS[0], T / STEPS)))
    return regs


def _covered(regs, out):
    """Every copy's measured output edge lies in a region at least STEPS / 1.25 steps per transition."""
    for o in out.values():
        fine = max(TMAX_BOUNDS[0], 1.25 * o["transition"] / STEPS)
        if not any(a <= o["t_a"] and o["t_b"] <= b and h <= fine for a, b, h in regs[1:]):
            return False
    return True


def _run_edges(cell, cond, copies, pin_in, pin_out, slew_ns, load_pf, t1, title):
    """copies: {tag: ({pin: pwl points}, in_rising)}; the measured ramp of pin_in starts at t1
    in every copy. The first run steps at most a tenth of the input ramp (1-20 ps) or 1/WINDOW_STEPS
    of the window, whichever is longer; later runs
    carry breakpoints (`_regions`) from the run before, until the measured edges lie in them; the
    window doubles until every copy has settled. {tag: result}."""
    tr = full(slew_ns)
    tmax = min(20e-12, max(1e-12, tr / 10))
    tend = t1 + tr + 0.5e-9 + 2 * tr
    regs, runs = None, 0
    while True:
        runs += 1
        d = D.Deck(cond, f"{cell.name} {title} slew {slew_ns:g} ns load {load_pf:g} pF")
        nodes = {}
        for tag, (srcs, _) in copies.items():
            nodes[tag] = d.dut(tag, cell.name, cell.netlist, {})
            for pin, pts in srcs.items():
                d.pwl(f"in_{tag}_{pin.lower()}", nodes[tag][pin], pts)
            for o in cell.outputs:
                d.cap(f"l_{tag}_{o.lower()}", nodes[tag][o], load_pf)
            _edge_meas(d, tag, pin_in, pin_out, nodes[tag], t1, tr, tend)
        if regs:
            d.pwl("comb", "ncomb", [(t, 1e-3 * (k % 2)) for k, t in enumerate([0.0] + _comb(regs))])
            d.add("rcomb ncomb 0 1e6")
        d.tran(tend, max(tmax, (tend - t1) / WINDOW_STEPS), method=METHOD)
        res = D.run(d)
        out = {tag: _edge_result(d, res, tag, load_pf, t1, tend, rising) for tag, (_, rising) in copies.items()}
        if runs > DOUBLINGS + 4:
            return out
        scale = energy_scale(out) * 1e-12
        if not all(o.get("settled") and o.get("tail", 1) <= TAIL * scale and "delay" in o for o in out.values()):
            if tend - t1 > (2 ** DOUBLINGS) * (0.5e-9 + 2 * tr):
                return out
            tend = t1 + 2 * (tend - t1)
            continue
        if regs is None or not _covered(regs, out):
            regs = _regions(out, t1, tr)
            continue
        for o in out.values():
            o["window"], o["runs"] = tend - t1, runs
        return out


def edges(cell, cond, pin_in, pin_out, side, slew_ns, load_pf):
    """Input pin_in rising (copy 'r') and falling (copy 'f') from the DC state, the other inputs
    held at side {pin: 0/1}: {'r': result, 'f': result} (see _edge_result)."""
    v, tr = cond.vdd, full(slew_ns)
    copies = {}
    for tag, rising in (("r", True), ("f", False)):
        src = {p: [(0.0, x * v), (1.0, x * v)] for p, x in side.items()}
        a, b = (0.0, v) if rising else (v, 0.0)
        src[pin_in] = [(0.0, a), (T0, a), (T0 + tr, b)]
        copies[tag] = (src, rising)
    return _run_edges(cell, cond, copies, pin_in, pin_out, slew_ns, load_pf, T0, f"{pin_in}->{pin_out}")


def gate_edges(cell, cond, latch, slew_ns, load_pf):
    """A transparent-while-enable latch opened on a new D: from the DC state enable on, D = Q =
    old, the enable closes (fast), D changes (fast), then the enable opens at the measured slew:
    copy 'r' (D 0 -> 1, Q rises) and 'f'. Each result also holds 'held': Q / VDD just before the
    enable opens (the old value: the latch held while closed)."""
    v = cond.vdd
    en, dp, q, lvl = latch["enable"], latch["data"], latch["output"], latch["level"]
    on, off = (v, 0.0) if lvl else (0.0, v)
    t_close, t_d = T0, T0 + FAST + PREP_GAP
    t1 = t_d + FAST + PREP_GAP
    tr = full(slew_ns)
    copies = {}
    for tag, new in (("r", 1), ("f", 0)):
        copies[tag] = ({en: _pts(on, [(t_close, FAST, off), (t1, tr, on)]),
                        dp: _pts((1 - new) * v, [(t_d, FAST, new * v)])}, bool(lvl))
    out = _run_edges(cell, cond, copies, en, q, slew_ns, load_pf, t1, f"{en}->{q}")
    for tag, o in out.items():
        o["held"] = None if o.get("v_before") is None else o["v_before"] / v
    return out


def enable_close_cin(cell, cond, latch, slew_ns, load_pf):
    """Capacitance (pF) of the enable closing at slew_ns with D = Q = 0: its source's charge over
    the ramp / VDD."""
    v = cond.vdd
    en, dp, lvl = latch["enable"], latch["data"], latch["level"]
    on, off = (v, 0.0) if lvl else (0.0, v)
    tr = full(slew_ns)
    d = D.Deck(cond, f"{cell.name} {en} closing cap slew {slew_ns:g}")
    n = d.dut("c", cell.name, cell.netlist, {})
    d.pwl(f"in_c_{en.lower()}", n[en], _pts(on, [(T0, tr, off)]))
    d.pwl(f"in_c_{dp.lower()}", n[dp], [(0.0, 0.0), (1.0, 0.0)])
    for o in cell.outputs:
        d.cap(f"l_c_{o.lower()}", n[o], load_pf)
    d.m(f"qin integ i(vin_c_{en.lower()}) from={T0:.6e} to={T0 + tr:.6e}")
    d.tran(T0 + tr + 0.5e-9, _clamp(tr / STEPS))
    q = D.run(d).get("qin")
    return None if q is None else (q if lvl else -q) / v * 1e12


def leakage_comb(cell, cond, states):
    """[(state, supply power W, {output: V})] at the DC operating point of every input state."""
    d = D.Deck(cond, f"{cell.name} leakage")
    nodes = {}
    for k, st in enumerate(states):
        nodes[k] = d.dut(f"s{k}", cell.name, cell.netlist, {})
        for p, x in st.items():
            d.dc_source(f"in_s{k}_{p.lower()}", nodes[k][p], x * cond.vdd)
        for pin, src in d.supplies[f"s{k}"].items():
            d.m(f"i_s{k}_{pin.lower()} find i({src}) at=0")
        for o in cell.outputs:
            d.m(f"v_s{k}_{o.lower()} find v({nodes[k][o]}) at=0")
    d.dc()
    res = D.run(d)
    out = []
    for k, st in enumerate(states):
        p = 0.0
        for pin in d.supplies[f"s{k}"]:
            p -= res[f"i_s{k}_{pin.lower()}"] * (cond.vdd if pin == "VDD" else cond.vdd1)
        out.append((st, p, {o: res.get(f"v_s{k}_{o.lower()}") for o in cell.outputs}))
    return out


def leakage_latch(cell, cond, latch, states):
    """[(state, W, Q/VDD)] of a latch: every state {D, enable, Q} written (enable on, D = Q),
    closed if the enable is off in it, D set, held LEAK_HOLD; mean supply power over the last us."""
    v = cond.vdd
    en, dp, q, lvl = latch["enable"], latch["data"], latch["output"], latch["level"]
    on, off = (v, 0.0) if lvl else (0.0, v)
    d = D.Deck(cond, f"{cell.name} latch leakage")
    t_a, t_b = LEAK_HOLD - 1e-6, LEAK_HOLD
    for k, st in enumerate(states):
        tag = f"s{k}"
        n = d.dut(tag, cell.name, cell.netlist, {})
        closed = st[en] != lvl
        d.pwl(f"in_{tag}_{en.lower()}", n[en], _pts(on, [(1e-9, FAST, off)] if closed else []))
        d.pwl(f"in_{tag}_{dp.lower()}", n[dp], _pts(st[q] * v, [(2e-9, FAST, st[dp] * v)]))
        for o in cell.outputs:
            d.cap(f"l_{tag}_{o.lower()}", n[o], 1e-3)
        d.power_meas(tag, f"e_{tag}", t_a, t_b)
        d.m(f"q_{tag} find v({n[q]}) at={t_b:.6e}")
    d.tran(LEAK_HOLD + 50e-9, 5e-9, method="gear")
    res = D.run(d)
    return [(st, d.energy(res, f"s{k}", f"e_s{k}") / (t_b - t_a), res[f"q_s{k}"] / v) for k, st in enumerate(states)]


def _latch_outcome_deck(cell, cond, q, title, copies, t_stop_inputs, tmax=SCAN_TMAX):
    """copies: {tag: {pin: pwl}}; output q / VDD of each copy READ_AFTER after its inputs stop."""
    d = D.Deck(cond, f"{cell.name} {title}")
    for tag, srcs in copies.items():
        n = d.dut(tag, cell.name, cell.netlist, {})
        for pin, pts in srcs.items():
            d.pwl(f"in_{tag}_{pin.lower()}", n[pin], pts)
        for o in cell.outputs:
            d.cap(f"l_{tag}_{o.lower()}", n[o], 1e-3)
        d.m(f"q_{tag} find v({n[q]}) at={t_stop_inputs + READ_AFTER:.6e}")
    d.tran(t_stop_inputs + READ_AFTER + 10 * tmax, tmax)
    res = D.run(d)
    return {tag: (None if res.get(f"q_{tag}") is None else res[f"q_{tag}"] / cond.vdd) for tag in copies}


def constraint_scan(cell, cond, latch, d_slew, e_slew, new, ys):
    """D changes to `new` y s after the enable's closing 50 % point (y < 0: before), one copy per
    y in ys: [(y, Q kept its old value?)]."""
    v = cond.vdd
    en, dp = latch["enable"], latch["data"]
    on, off = (v, 0.0) if latch["level"] else (0.0, v)
    trd, tre = full(d_slew), full(e_slew)
    te = T0 + max(tre / 2, trd / 2 - min(ys))           # the enable's 50 % crossing
    copies = {}
    for i, y in enumerate(ys):
        td = te + y
        copies[f"y{i}"] = {en: _pts(on, [(te - tre / 2, tre, off)]),
                           dp: _pts((1 - new) * v, [(td - trd / 2, trd, new * v)])}
    stop = max(te + tre / 2, te + max(ys) + trd / 2)
    res = _latch_outcome_deck(cell, cond, latch["output"], f"{dp} {'rise' if new else 'fall'} after {en} closes "
                              f"(D slew {d_slew:g}, {en} slew {e_slew:g}, y {ys[0] * 1e12:.3f}..{ys[-1] * 1e12:.3f} ps)",
                              copies, stop)
    return [(y, None if res[f"y{i}"] is None else abs(res[f"y{i}"] - (1 - new)) < 0.5) for i, y in enumerate(ys)]


def pulse_scan(cell, cond, latch, e_slew, ws):
    """Enable pulses of the widths ws (50 % to 50 %; a triangle of the same slopes when shorter
    than its ramp), from the enable off, D = Q = old, D changed to new before; one copy per width
    and new value: [(w, writes 1?, writes 0?)]."""
    v = cond.vdd
    en, dp = latch["enable"], latch["data"]
    on, off = (v, 0.0) if latch["level"] else (0.0, v)
    tre = full(e_slew)
    t_close, t_d = T0, T0 + FAST + PREP_GAP
    tp = t_d + FAST + PREP_GAP
    copies = {}
    for i, w in enumerate(ws):
        if w >= tre:
            pulse = [(tp, off), (tp + tre, on), (tp + w, on), (tp + w + tre, off)]
        else:
            peak = off + (on - off) * (0.5 + w / (2 * tre))
            pulse = [(tp, off), (tp + (tre + w) / 2, peak), (tp + tre + w, off)]
        for new in (1, 0):
            copies[f"w{i}n{new}"] = {en: _pts(on, [(t_close, FAST, off)]) + pulse,
                                     dp: _pts((1 - new) * v, [(t_d, FAST, new * v)])}
    stop = tp + max(ws) + tre
    res = _latch_outcome_deck(cell, cond, latch["output"], f"{en} pulse (slew {e_slew:g}, w {ws[0] * 1e12:.3f}.."
                              f"{ws[-1] * 1e12:.3f} ps)", copies, stop)
    out = []
    for i, w in enumerate(ws):
        r1, r0 = res[f"w{i}n1"], res[f"w{i}n0"]
        out.append((w, None if r1 is None else r1 > 0.5, None if r0 is None else r0 < 0.5))
    return out


# Boundaries are searched on fixed grids (setup/hold: multiples of CONSTRAINT_GRID; pulse widths:
# PULSE_UNIT x (1 + PULSE_GRID)^k), in a window of SCAN_K grid steps each side of the library's
# value; a boundary found is cached under the cell, the corner and the experiment (not the
# window), so a later check of any library value against it needs no simulation, and the bracket
# is the same whichever window found it.
CONSTRAINT_GRID = 1e-12
PULSE_UNIT, PULSE_GRID = 1e-12, 0.01


def _bkey(cell, cond, latch, *args):
    """The cell's merged netlist, the conditions, the experiment, and what ran it
    (``ogris.provenance``: the code of this module and every one it imports, ngspice, the kit's
    models, the libm pin)."""
    h = hashlib.sha256(repr((D.VERSION, READ_AFTER, SCAN_TMAX, FAST, PREP_GAP, T0, cond, sorted(latch.items()),
                             args, provenance.stamp(__name__))).encode())
    h.update(D.merged(cell.netlist).read_bytes())
    return h.hexdigest()[:24]


def _cached(key, fn):
    f = D.CACHE / "boundaries" / f"{key}.json"
    if f.exists():
        return json.loads(f.read_text())
    out = fn()
    if out.get("hi") is not None and out.get("lo") is not None:      # only a bracket found
        atomic.write_text(f, json.dumps(out, sort_keys=True))
    return out


def constraint_boundary(cell, cond, latch, d_slew, e_slew, new, y_lib):
    """The time y (s) of D's 50 % after the enable's closing 50 % from which Q keeps its old value:
    {'lo': last y capturing D, 'hi': first y keeping the old value} on the grid, or
    {'beyond': 'below'|'above', 'at': the window's end} when the window around y_lib misses it."""
    def scan():
        k0 = round(y_lib / CONSTRAINT_GRID)
        ys = [(k0 + i) * CONSTRAINT_GRID for i in range(-SCAN_K, SCAN_K + 1)]
        return _bracket(constraint_scan(cell, cond, latch, d_slew, e_slew, new, ys), lambda p: p[1])
    return _cached(_bkey(cell, cond, latch, "constraint", d_slew, e_slew, new, CONSTRAINT_GRID), scan)


def pulse_boundary(cell, cond, latch, e_slew, w_lib):
    """The shortest enable pulse (s) that writes both 1 and 0: {'lo', 'hi'} on the grid (and the
    brackets of writing 1 and writing 0 alone, where the window holds them), or {'beyond', 'at'}."""
    def scan():
        k0 = round(math.log(w_lib / PULSE_UNIT) / math.log1p(PULSE_GRID))
        ws = [PULSE_UNIT * (1 + PULSE_GRID) ** (k0 + i) for i in range(-SCAN_K, SCAN_K + 1)]
        res = pulse_scan(cell, cond, latch, e_slew, ws)
        out = _bracket(res, lambda p: p[1] and p[2])
        for v, k in ((1, 1), (0, 2)):
            out[f"write{v}"] = _bracket(res, lambda p, k=k: p[k])
        return out
    return _cached(_bkey(cell, cond, latch, "pulse", e_slew, PULSE_UNIT, PULSE_GRID), scan)


def _bracket(points, passes):
    try:
        lo, hi = boundary(points, passes)
    except ValueError as e:
        return {"error": str(e)}
    if lo is None:
        return {"beyond": "below", "at": points[0][0]}
    if hi is None:
        return {"beyond": "above", "at": points[-1][0]}
    return {"lo": lo, "hi": hi}


def boundary(points, passes):
    """(largest failing x, smallest passing x) of a scan [(x, ...)] sorted by x, where every x
    from the boundary up passes and every x below fails; None for a side the scan did not
    reach; 'not monotone' raises ValueError."""
    flags = [passes(p) for p in points]
    if any(f is None for f in flags):
        raise ValueError("a scan point has no outcome")
    first = next((i for i, f in enumerate(flags) if f), None)
    if first is None:
        return points[-1][0], None
    if not all(flags[first:]):
        raise ValueError("outcome not monotone: " + "".join("1" if f else "0" for f in flags))
    return (points[first - 1][0] if first else None), points[first][0]

