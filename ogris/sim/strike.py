"""The injection bench of the charge study and its solver: the DUT and a receiver at a corner, a
current source on the struck node, the stored states entered, bisection on the charge. The method
is stated once, in ogris/sim/qcrit.py."""
import math
import time
from dataclasses import dataclass

import numpy as np

from ..goals import number
from . import spice
from .netlist import IN_NET, OUT_NET, SUBSTRATE, SUPPLIES, cell_nets, input_nets, pin_nets  # noqa: F401
from .ngspice import engine
from .pulse import Pulse

Q_MAX = 500.0                   # fC, largest charge tried
TOL = 0.005                     # relative width of the final bracket
Q_FLOOR = 1e-3                  # fC: a flip below this is refused as a broken bench
RECEIVER = "ogris_cmos_inv_x1"  # the stated receiver on Y
SETTLE_LATCH = 1e-9             # s, latches: the stored state is read this long after the window of the pulse
STATES = (("A=0", 0), ("A=1", 1))   # stored states: input low, input high
Q_ERR_MAX = 0.002               # the delivered charge within this of the pulse's (the time step is small enough)
CHARGE_TOL = 0.02               # harness proof: a bare capacitor's Qcrit is C x VDD/2 within this


def bracketed(lo, hi, tol=TOL):
    """The bisection is done: the bracket's relative width (hi - lo) / hi is at most tol."""
    return (hi - lo) / hi <= tol


def charge_problems(r, want_fc, strike, tol=CHARGE_TOL):
    """Problems (one line each) of a solved strike (``solve``) whose critical charge is known (the
    harness proofs): status ok with the expected strike polarity, Qcrit within tol of want_fc
    (either side), the final bracket within TOL, the delivered charge within Q_ERR_MAX. ValueError
    naming the figure when one is missing or not a number."""
    if r.get("status") != "ok" or r.get("strike") != strike:
        return [f"status {r.get('status')}, strike {r.get('strike')} (expected ok, {strike})"]
    for k in ("q", "q_lo", "q_hi", "q_err"):
        number(r.get(k), f"solved strike {r.get('label', '')} {r.get('state', '')}: {k}")
    bad = []
    if abs(r["q"] - want_fc) > tol * abs(want_fc):
        bad.append(f"Qcrit {r['q']:.4f} fC, expected {want_fc:.4f} fC within {tol * 100:g} %")
    if not bracketed(r["q_lo"], r["q_hi"]):
        bad.append(f"bracket {r['q_lo']:.4f}-{r['q_hi']:.4f} fC wider than {TOL * 100:g} %")
    if not abs(r["q_err"]) < Q_ERR_MAX:
        bad.append(f"delivered charge {r['q_err'] * 100:.3f} % off the pulse's (limit {Q_ERR_MAX * 100:g} %)")
    return bad


# harness proofs on latches: a capacitor C added on the struck node raises Qcrit by C x a swing (V)
# strictly between these bounds
PAIR_TRIP_MARGIN = 0.05     # V: a cross-coupled pair's swing exceeds the half swing to the trip point less this
CELL_SWING = (0.4, 1.1)     # x VDD: the swing of a latch cell's storage node N1 lies between these


def swing_bounds_pair(vdd):
    """Two cross-coupled inverters: more than the half swing to the trip point (less PAIR_TRIP_MARGIN),
    less than VDD."""
    return 0.5 * vdd - PAIR_TRIP_MARGIN, vdd


def swing_bounds_cell(vdd):
    """The storage node N1 of a latch cell (a transmission gate and the input stage on it): CELL_SWING x VDD."""
    return CELL_SWING[0] * vdd, CELL_SWING[1] * vdd


LINEAR_SPREAD = 0.1     # the slopes dQ/dC of one latch agree to this part of the largest (linear in C)


def swing_problems(slopes, bounds, spread=None):
    """Problems of added-charge slopes dQ/dC (V): each strictly inside ``bounds`` (lo, hi); with
    ``spread``, max - min below spread x max. ValueError naming a slope that is not a number."""
    if not slopes:
        return ["no slopes"]
    slopes = [number(x, f"dQ/dC slope {k + 1} of {len(slopes)}") for k, x in enumerate(slopes)]
    lo, hi = bounds
    bad = [f"dQ/dC {x:.4f} V outside ({lo:.4f}, {hi:.4f}) V" for x in slopes if not lo < x < hi]
    if spread is not None and not max(slopes) - min(slopes) < spread * max(slopes):
        bad.append(f"dQ/dC from {min(slopes):.4f} to {max(slopes):.4f} V: not linear to {spread * 100:g} %")
    return bad


def vdd1_at(corner):
    from . import vdd1
    return vdd1.at(corner)


def _receiver_text():
    from ..cells import CELLS
    return spice.subckt(CELLS[RECEIVER]).replace(f".subckt {RECEIVER} ", ".subckt ogris_rx ")


def cell_bench(cell, nl, corner, vdd1=None):
    """(lines, struck net per user node, device alter paths) of the DUT + receiver bench.

    Internal nets are exposed as extra subckt ports so the source sits on exactly that net."""
    lib, vdd, temp = spice.corner(corner)
    users = list(nl.nets)
    internal = [u for u in users if nl.nets[u] not in nl.ports]
    pins = {p.lower(): n for p, n in pin_nets(cell).items()}
    top = {}
    for p in nl.ports:
        top[p] = pins.get(p.lower(), "0" if p.lower() in SUBSTRATE else None)
        if top[p] is None:
            raise RuntimeError(f"port '{p}' of {nl.name} is not a pin of the cell "
                               f"({', '.join(q for q, _ in cell.pins)}) nor a substrate port")
    strike = {u: top[nl.nets[u]] if nl.nets[u] in nl.ports else f"n_{u}" for u in users}
    conns = [top[p] for p in nl.ports] + [f"n_{u}" for u in internal]
    lines = [f"* ogris qcrit bench {cell.name} {corner}",
             f".lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}",
             f".temp {temp:g}", ".option gmin=1e-15",
             *nl.exposing([nl.nets[u] for u in internal]),
             *_receiver_text().strip().splitlines(),
             f"xdut {' '.join(conns)} {nl.name}",
             f"xrx {OUT_NET} rxo vdd 0 ogris_rx",
             f"vvdd vdd 0 {vdd:g}", *(f"{src} {net} 0 0" for net, src in input_nets(cell).values())]
    if cell.has_vdd1:
        v1 = vdd1 if vdd1 is not None else vdd1_at(corner)
        lines.append(f"vvdd1 vdd1 0 {v1:.4f}")
    devs = [(d[0].lower(), d[1]) for d in nl.devices]
    paths = [f"@n.xdut.{i}.n{m}" if i[0] == "x" else f"@m.xdut.{i}" for i, m in devs]
    return lines, strike, paths


# ---------------------------------------------------------------- the injection harness
@dataclass
class Strike:
    """One node of one bench: strike the node, watch another, for each stored state."""
    lines: list                 # the bench (no injection source)
    node: str                   # bench net struck
    kinds: frozenset            # 'n'/'p' device diffusions on the node
    watch: str                  # bench net watched for the flip
    vdd: float
    states: tuple               # ((label, [commands]) or (label, [commands], [write commands]), ...): each
                                # stored state; with write commands (a latch) the state is first written
                                # (an operating point under them) and held by .nodeset on `hold` nets
    pulse: Pulse = Pulse()
    qmax: float = Q_MAX         # fC
    tol: float = TOL
    mode: str = "cross"         # cross: the watched node crosses VDD/2 at any time; final: at the window's end
    settle: float = 0.0         # s, window extension after the pulse (mode final)
    label: str = ""
    vth_of: tuple = ()          # alter paths whose op-point vth is recorded per state (Monte Carlo)
    trace_q: tuple = ()         # extra: record waveforms at these charges, fC (datasheet picture)
    hold: tuple = ()            # bench nets given a .nodeset from the written state (latches)
    pair: tuple = ()            # storage pair (N1, NQ) bench nets: a flip also needs their order swapped at the end
    above: float = None         # fC: a state whose bracket's lower bound passes this stops there, status
                                # "above" (its Qcrit is larger: a worst-node search needs no more of it)


def enter_state(e, s, state, loaded=False):
    """Load the bench (or keep it when ``loaded`` and the state needs no write) and set a stored state.

    A state with write commands (a latch: data at the value, enable active) is written first: an
    operating point under them gives every ``hold`` net its level, and the bench is reloaded with a
    .nodeset of those levels before the state's own commands (enable off, data opposite) are applied,
    so the hold operating point (and the transient's) keeps the written value. RuntimeError when the
    output does not keep the written level in hold."""
    label, cmds = state[0], state[1]
    write = state[2] if len(state) > 2 else ()
    base = s.lines + _inject_lines(s.node)
    if write:
        if not loaded:
            e.load(base)
        for c in write:
            e.cmd(c)
        e.cmd("op")
        lv = {n: float(e.vec(f"v({n})")[0]) for n in s.hold}
        e.cmd("destroy all", check=False)
        e.load(base + [".nodeset " + " ".join(f"v({n})={v:.5f}" for n, v in lv.items())])
        for c in cmds:
            e.cmd(c)
        e.cmd("op")
        vw = float(e.vec(f"v({s.watch})")[0])
        e.cmd("destroy all", check=False)
        if not held(lv[s.watch], vw, s.vdd):
            raise RuntimeError(f"{s.label} {label}: the written value is not held ({s.watch} {lv[s.watch]:.3f} V "
                               f"written, {vw:.3f} V in hold)")
        return True
    if not loaded:
        e.load(base)
    for c in cmds:
        e.cmd(c)
    return True


def held(v_written, v_hold, vdd):
    """A written level is held: the watched node on the same side of VDD/2 in hold as when written.
    ValueError naming a level that is missing or not a number."""
    v_written, v_hold, vdd = (number(v, f"latch {k}") for v, k in ((v_written, "written level"),
                                                                    (v_hold, "hold level"), (vdd, "VDD")))
    return (v_hold > vdd / 2) == (v_written > vdd / 2)


def _inject_lines(node):
    return [f"vmq {node} sq 0", "isdn sq 0 EXP(0 0 1e-9 1e-12 1e-9 1e-11)",
            "isup 0 sq EXP(0 0 1e-9 1e-12 1e-9 1e-11)"]


class _Run:
    def __init__(self, eng, s):
        self.e, self.s = eng, s
        self.tstop = s.pulse.tstop + s.settle
        self.sims = 0
        self.pair_sign = None

    def sim(self, q_fc, direction, want=False):
        """(flipped, delivered-charge error, extreme of the watched node[, waveforms])."""
        s, p = self.s, self.s.pulse
        ipk = p.ipk(q_fc * 1e-15)
        for src, a in (("isdn", ipk if direction == "down" else 0.0), ("isup", ipk if direction == "up" else 0.0)):
            self.e.cmd(f"alter @{src}[exp] = [ {p.exp_args(a)} ]")
        h = s.vdd / 2
        early = s.mode == "cross" and not want
        if early:   # a flip is final once seen: stop the transient there
            self.e.cmd(f"stop when v({s.watch}) {'<' if self.high else '>'} {h:.6g}")
        self.e.cmd(f"tran {p.tmax:.4e} {self.tstop:.4e} 0 {p.tmax:.4e}")
        if early:
            self.e.cmd("delete all", check=False)
        self.sims += 1
        t = self.e.vec("time")
        stopped = t[-1] < self.tstop * (1 - 1e-6)
        if stopped and not early:
            raise RuntimeError(f"transient stopped at {t[-1]:.3e} s of {self.tstop:.3e} s")
        v = self.e.vec(f"v({s.watch})")
        i = self.e.vec("i(vmq)")
        # delivered charge vs eq. 3 over the whole window (not for a transient stopped at its flip)
        q = abs(np.trapezoid(i, t))
        qa = p.charge_until(t[-1], ipk)
        err = None if stopped else (q - qa) / qa if qa > 0 else 0.0
        ext = excursion(v, self.high)
        if self.high:
            flip = ext < h if s.mode == "cross" else v[-1] < h
        else:
            flip = ext > h if s.mode == "cross" else v[-1] > h
        if s.pair and flip:     # the stored state is lost only if the storage pair crossed as well
            a, b = (float(self.e.vec(f"v({n})")[-1]) for n in s.pair)
            flip = (a > b) != self.pair_sign
        if stopped and not flip:
            raise RuntimeError(f"transient stopped at {t[-1]:.3e} s of {self.tstop:.3e} s without a flip")
        w = None
        if want:
            w = {"t": t, "watch": v, "node": self.e.vec(f"v({s.node})"), "i": i}
        self.e.cmd("destroy all", check=False)
        return flip, err, ext, w


def largest_error(errs):
    """The largest |delivered-charge error| of the simulations that ran their whole window (None: none did)."""
    return max((abs(x) for x in errs if x is not None), default=None)


def excursion(v, high):
    """The watched node's farthest swing from its stored level: its lowest voltage when it holds
    high, its highest when it holds low."""
    return float(v.min()) if high else float(v.max())


def solve(s):
    """Per stored state of a Strike: dict with status ok / NA / noflip, charges in fC, sims, q_err."""
    e = engine()
    t0 = time.time()
    out = []
    loaded = False
    for st in s.states:
        label = st[0]
        r = {"state": label, "label": s.label}
        ts = time.time()
        loaded = enter_state(e, s, st, loaded and len(st) < 3)
        e.cmd("op")
        vn = float(e.vec(f"v({s.node})")[0])
        vw = float(e.vec(f"v({s.watch})")[0])
        vpair = [float(e.vec(f"v({n})")[0]) for n in s.pair]
        vth = []
        for pth in s.vth_of:
            e.cmd(f"let vth_tmp = {pth}[vth]")
            vth.append(abs(float(e.vec("vth_tmp")[0])))
        e.cmd("destroy all", check=False)
        high = vn > s.vdd / 2
        r.update(v_node=vn, v_watch=vw, stored="high" if high else "low",
                 strike="NMOS" if high else "PMOS", vth=vth)
        need = "n" if high else "p"
        if need not in s.kinds:
            r.update(status="NA", why=f"node holds {'high' if high else 'low'}, no {r['strike']} drain on it")
            out.append(r)
            continue
        run = _Run(e, s)
        run.high = vw > s.vdd / 2
        run.pair_sign = vpair[0] > vpair[1] if vpair else None
        direction = "down" if high else "up"
        f0, _, _, _ = run.sim(0.0, direction)
        if f0:
            raise RuntimeError(f"{s.label} {label}: the watched node flips with no injected charge")
        errs = []
        fl, err, _, _ = run.sim(s.qmax, direction)
        errs.append(err)
        if not fl:
            r.update(status="noflip", qmax=s.qmax, sims=run.sims, q_err=largest_error(errs),
                     seconds=time.time() - ts)
            out.append(r)
            continue
        hi, lo = s.qmax, None

        def step(q):        # one trial charge: it becomes the new upper (flip) or lower bound
            nonlocal hi, lo
            fl, err, _, _ = run.sim(q, direction)
            errs.append(err)
            if fl:
                hi = q
            else:
                lo = q

        while lo is None:   # Q_max/4, /16, ... until a charge that does not flip
            if hi / 4 < Q_FLOOR:
                raise RuntimeError(f"{s.label} {label}: flips below {Q_FLOOR} fC")
            step(hi / 4)
        while not bracketed(lo, hi, s.tol) and not (s.above is not None and lo > s.above):
            step(math.sqrt(lo * hi))       # geometric bisection
        if s.above is not None and lo > s.above:
            r.update(status="above", q_lo=lo, q_hi=hi, sims=run.sims, q_err=largest_error(errs),
                     seconds=time.time() - ts, direction=direction)
            out.append(r)
            continue
        qc = (lo + hi) / 2
        r.update(status="ok", q=qc, q_lo=lo, q_hi=hi, ipk_hi=s.pulse.ipk(hi * 1e-15),
                 ipk=s.pulse.ipk(qc * 1e-15), sims=run.sims, q_err=largest_error(errs),
                 seconds=time.time() - ts, direction=direction)
        if s.trace_q:
            r["traces"] = []
            for q in s.trace_q:
                q = -q * qc if q < 0 else q     # negative: minus a multiple of this Qcrit
                fl, err, ext, w = run.sim(q, direction, want=True)
                r["traces"].append({"q": q, "flip": fl, **w})
        out.append(r)
    for r in out:
        r["load_seconds"] = time.time() - t0
    return out


def storage_pair(cell):
    """(N1, NQ) registry nets of a latch: ``params['storage']`` when the cell states it, else NQ = the
    gate of the output's drivers and N1 = the gate of NQ's drivers that a channel joins to the data pin."""
    if cell.params.get("storage"):
        return tuple(cell.params["storage"])
    en, _lvl, data, out = cell.sequential
    sup = {"VDD", "VSS", "VDD1"}
    gates = lambda net: {d.g for d in cell.devices if net in (d.d, d.s)} - sup
    nq = gates(out)
    if len(nq) != 1:
        raise ValueError(f"{cell.name}: cannot tell NQ (output drivers' gates {sorted(nq)}); state params['storage']")
    nq = nq.pop()
    reach, todo = {data}, [data]            # nets joined to the data pin by channels (not through supplies)
    while todo:
        n = todo.pop()
        for d in cell.devices:
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a == n and b not in reach and b not in sup:
                    reach.add(b)
                    todo.append(b)
    n1 = gates(nq) & reach
    if len(n1) != 1:
        raise ValueError(f"{cell.name}: cannot tell N1 (candidates {sorted(n1)}); state params['storage']")
    return n1.pop(), nq


def study_states(cell, vdd, where):
    """(states, Strike keywords) of the charge study, from the cell's data.

    One input (inverters, buffers): the states A=0 and A=1, the input an ideal DC source; a flip is
    the output crossing VDD/2 at any time. A latch (``cell.sequential`` = (enable, active level, data,
    output)): the stored states <out>=0 and <out>=1, each written with the enable active and the data
    at the value, then held with the enable inactive and the data at the OPPOSITE value; a flip is the
    stored state lost: the output on the wrong side of VDD/2 at the end of the window, SETTLE_LATCH
    after the pulse's tail, with the storage pair N1/NQ in swapped order there too."""
    srcs = input_nets(cell)
    seq = getattr(cell, "sequential", ())
    if not seq:
        (inp, (_, src)), = srcs.items()
        return tuple((f"{inp}=" + lab.split("=")[1], [f"alter {src} dc={lvl * vdd:g}"]) for lab, lvl in STATES), {}
    en, act, data, out = seq
    se, sd = srcs[en][1], srcs[data][1]
    states = tuple((f"{out}={v}", [f"alter {se} dc={(1 - act) * vdd:g}", f"alter {sd} dc={(1 - v) * vdd:g}"],
                    [f"alter {sd} dc={v * vdd:g}", f"alter {se} dc={act * vdd:g}"]) for v in (0, 1))
    users = {r: u for u, r in cell_nets(cell).items()}
    pair = tuple(where[users[n]] for n in storage_pair(cell))
    hold = tuple(sorted(set(where.values()) - {"0", "vdd", "vdd1"} - {n for n, _ in srcs.values()}))
    return states, {"mode": "final", "settle": SETTLE_LATCH, "hold": hold, "pair": pair}
