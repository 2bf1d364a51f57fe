"""NLDM characterization: one libngspice session per cell and corner, many transients per deck.

A cell is described by data (``Spec``): its netlist, its pins by role, and either a combinational
function (truth table from its Verilog expression) or latch roles (data, enable, output). Nothing
here knows a cell by name: a new latch with pins D, GATE (active high), Q needs no code.

Conditions (stated once; every table uses them):
- Input: piecewise-linear ramps; the slew index is the 20-80 % time (full swing = slew / 0.6).
- Delay: input 50 % to output 50 %; transition: output 20-80 % (the kit's thresholds, derate 1).
- Load: a lumped capacitor on the output (no wire, no receiver), the index values themselves.
- Window: each edge is a transient of its own from the DC state, long enough for the output to
  pass 90 % of its swing (doubled until it does; never extrapolated). Latch sequences wait for
  90 % before the next edge.
- Time step: ``tran`` maximum step = clamp(max(full-swing input time / 20, 10 kohm x C_L / 100),
  2 ps, 20 ps); latch G->Q sequences clamp(max(ramp / 20, half window / 200), 2 ps, 20 ps);
  setup/hold/pulse-width benches 20 ps (their edges are PWL breakpoints, which ngspice hits exactly).
- Internal energy (pJ, per output transition): supply energy (VDD and VDD1) from the start of
  the input ramp until the output is past 90 % (and the input ramp has ended), minus the leakage
  energy of that window, minus on an output rise the charge the load took from VDD (C_L * VDD *
  V_out): that is switching power, which the tool adds from the load (Liberty's convention).
- Input capacitance (pF): charge the input source delivers over its ramp / VDD, rising and
  falling separately (with the Miller charge that flows during the ramp), at the middle slew and
  the smallest load.
- Latch setup/hold: pass/fail on the stored value. Setup = the smallest time from D 50 % to
  GATE falling 50 % for which Q holds the new D after GATE is low; hold = the smallest time
  from GATE falling 50 % to D 50 % for which Q keeps the old D. Bisection to 1 ps.
  min_pulse_width: the shortest GATE high pulse (50 % to 50 %) that writes D into Q.
- Leakage (nW): supply power (VDD and VDD1) in every state, inputs static: the DC operating
  point (combinational), or the end of a 10 us hold after writing the state (latches; gear).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

SUPPLY_NETS = {"VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}
SUBSTRATE = {"vsubs", "sub", "substrate", "vsub", "gnd!", "sub!"}
SETTLE = 0.10         # latch sequences: an output past 90 % of its swing is settled (NST-VB pull-ups creep)
BISECT_PS = 1.0        # constraint resolution (ps)
LEAK_T = 10e-6         # latch states are held this long (internal stacks settle in ~1 us); leakage = power at the end
TMAX_C = 20e-12        # constraint benches: the edges are PWL breakpoints, the step only follows Q
TMAX_LO, TMAX_HI = 2e-12, 20e-12   # bounds of the transient's maximum step (s)


@dataclass
class Spec:
    name: str                       # .subckt name
    netlist: str                    # file holding the .subckt
    inputs: tuple
    outputs: tuple
    logic: str = ""                 # Verilog assignments for a combinational cell, e.g. "Y = ~A"
    latch: dict = field(default_factory=dict)   # {"data": "D", "enable": "GATE", "output": "Q"}
    vdd1: bool = False


# ----------------------------------------------------------------------------- deck
def ports(path, name):
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {path}")
    return [t for t in m.group(1).replace("\n+", " ").split() if "=" not in t]


def net(pin):
    if pin.upper() in SUPPLY_NETS:
        return SUPPLY_NETS[pin.upper()]
    if pin.lower() in SUBSTRATE:
        return "0"
    return pin.lower() + "_n"


class Bench:
    """One loaded circuit: the cell, supplies, a PWL source per input, a capacitor per output."""

    def __init__(self, eng, spec, corner, vdd1=None):
        self.e, self.spec = eng, spec
        lib, self.vdd, temp = spice.corner(corner)
        self.vdd1 = vdd1 or 0.0
        ps = ports(spec.netlist, spec.name)
        pins = set(spec.inputs) | set(spec.outputs)
        unknown = [p for p in ps if p not in pins and p.upper() not in SUPPLY_NETS and p.lower() not in SUBSTRATE]
        if unknown:
            raise RuntimeError(f"{spec.name}: ports {unknown} are neither pins nor supplies")
        lines = [f"* nldm {spec.name} {corner}", f".lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}",
                 f".temp {temp:g}", ".option gmin=1e-15", f".include {spec.netlist}",
                 f"xdut {' '.join(net(p) for p in ps)} {spec.name}", f"vvdd vdd 0 {self.vdd:g}"]
        if spec.vdd1:
            lines.append(f"vvdd1 vdd1 0 {self.vdd1:.4f}")
        for p in spec.inputs:
            lines.append(f"vin_{p.lower()} {net(p)} 0 pwl(0 0 1 0)")
        for p in spec.outputs:
            lines.append(f"cl_{p.lower()} {net(p)} 0 1e-15")
        eng.load(lines)
        self.sims = 0

    def set_input(self, pin, pts):
        """pts: [(t, v)] (t increasing)."""
        flat = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
        self.e.cmd(f"alter @vin_{pin.lower()}[pwl] = [ {flat} ]")

    def set_load(self, pin, c_pf):
        self.e.cmd(f"alter cl_{pin.lower()} {c_pf * 1e-12:.6e}")

    def tran(self, tstop, tmax, vecs):
        self.e.cmd(f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}")
        self.sims += 1
        out = {"time": self.e.vec("time")}
        for v in vecs:
            out[v] = self.e.vec(v)
        self.e.cmd("destroy all", check=False)
        return out

    def supply_current(self, w):
        i = -w["i(vvdd)"] * self.vdd
        if self.spec.vdd1:
            i = i - w["i(vvdd1)"] * self.vdd1
        return i                    # power (W) drawn from the supplies

    def vecs(self):
        v = ["i(vvdd)"] + (["i(vvdd1)"] if self.spec.vdd1 else [])
        v += [f"v({net(p)})" for p in self.spec.inputs + self.spec.outputs]
        v += [f"i(vin_{p.lower()})" for p in self.spec.inputs]
        return v

    def static(self, states):
        """Supply power (W) at the DC operating point of every input state {pin: 0/1}."""
        out = []
        for st in states:
            for p, v in st.items():
                self.e.cmd(f"alter @vin_{p.lower()}[pwl] = [ 0 {v * self.vdd:g} 1 {v * self.vdd:g} ]")
            self.e.cmd("op")
            i = -self.e.vec("i(vvdd)")[0] * self.vdd
            if self.spec.vdd1:
                i -= self.e.vec("i(vvdd1)")[0] * self.vdd1
            out.append(float(i))
            self.e.cmd("destroy all", check=False)
        return out


# ----------------------------------------------------------------------------- waveform helpers
def crossing(t, v, level, t0, rising):
    """First time after t0 at which v crosses level in the given direction (linear interpolation)."""
    k = np.searchsorted(t, t0)
    a = v[k:] - level
    idx = np.nonzero((a[:-1] < 0) & (a[1:] >= 0) if rising else (a[:-1] > 0) & (a[1:] <= 0))[0]
    if not len(idx):
        return None
    j = k + idx[0]
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))


def integ(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    tt = np.concatenate(([t0], tt, [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], yy, [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def full_swing(slew_ns):
    return slew_ns * 1e-9 / 0.6


def tmax_for(tr, half=0.0):
    """Maximum step: a 20th of the input ramp or a 200th of the half window (which grows with the
    output's settling time), within [TMAX_LO, TMAX_HI]."""
    return min(TMAX_HI, max(TMAX_LO, tr / 20, half / 200))


def edge(w, b, pin_in, pin_out, t_in, in_rising, out_rising, t_end, t_from=None):
    """Delay, transition, and the window of one input edge at t_in (50 % of the input ramp); the
    output's crossings are searched from t_from (default: the start of that input ramp)."""
    t, y = w["time"], w[f"v({net(pin_out)})"]
    v = b.vdd
    t0 = t_in - 50e-12 if t_from is None else t_from
    t50 = crossing(t, y, 0.5 * v, t0, out_rising)
    lo, hi = (0.2 * v, 0.8 * v)
    ta = crossing(t, y, lo if out_rising else hi, t0, out_rising)
    tb = crossing(t, y, hi if out_rising else lo, t0, out_rising)
    if None in (t50, ta, tb) or t50 > t_end:
        return None
    final = np.interp(t_end, t, y)
    settled = abs(final - (v if out_rising else 0.0)) <= SETTLE * v
    return {"delay": t50 - t_in, "transition": tb - ta, "settled": settled}


# ----------------------------------------------------------------------------- combinational
def truth(spec):
    from ..views import verilog
    text = "".join(f"input {i};\n" for i in spec.inputs) + "".join(f"output {o};\n" for o in spec.outputs)
    text += "".join(f"assign {a.strip()};\n" for a in spec.logic.split(";") if a.strip())
    return verilog.truth_table(text)


def comb_arcs(spec):
    """[(input, {other inputs: value}, output, inverting)], one per input and output it controls."""
    ins, outs, rows = truth(spec)
    out = []
    for o in outs:
        for i in ins:
            for env, res in rows:
                if env[i]:
                    continue
                hi = next(r for e, r in rows if e == {**env, i: 1})
                if res[o] != hi[o]:
                    out.append((i, {k: x for k, x in env.items() if k != i}, o, res[o] == 1))
                    break
    return out


def _pulse(b, pin, t1, tr, half):
    """PWL of a 0 -> 1 -> 0 pulse: rise starts at t1, fall starts at t1 + half."""
    v = b.vdd
    return [(0, 0), (t1, 0), (t1 + tr, v), (t1 + half, v), (t1 + half + tr, 0)]


def single_edge(b, pin_in, pin_out, in_rising, out_rising, slew_ns, load_pf, leak=0.0, pre=None):
    """One input ramp from the DC state: {delay, transition (s), energy (J), q_in (C), v_end}.
    The window runs until the output is past 90 % of its swing (doubled until it is): an NST-VB
    pull-up creeps over its last percent, which no table needs."""
    v = b.vdd
    tr = full_swing(slew_ns)
    b.set_load(pin_out, load_pf)
    t1 = 50e-12
    extra = 0.5e-9 + 4 * load_pf * 1e-12 * 10e3          # 4 x 10 kohm x C, doubled until done
    v0, v1 = (0.0, v) if in_rising else (v, 0.0)
    thr = (0.9 if out_rising else 0.1) * v
    b.set_input(pin_in, (pre or []) + [(0, v0), (t1, v0), (t1 + tr, v1)])
    for _ in range(10):
        tstop = t1 + tr + extra
        # stop at 90 % of the output swing (a transient from DC has nothing after it to wait for)
        b.e.cmd(f"stop when v({net(pin_out)}) {'>' if out_rising else '<'} {thr:.6g}")
        w = b.tran(tstop, min(TMAX_HI, max(TMAX_LO, tr / 20, load_pf * 1e-12 * 10e3 / 100)), b.vecs())
        b.e.cmd("delete all", check=False)
        t, y = w["time"], w[f"v({net(pin_out)})"]
        far = crossing(t, y, thr, 0.0, out_rising) if (y[-1] > thr) == out_rising else None
        if far is not None and t[-1] < t1 + tr:      # stopped before the input ramp ended: run it out
            w = b.tran(t1 + tr + 0.05e-9, min(TMAX_HI, max(TMAX_LO, tr / 20)), b.vecs())
            t, y = w["time"], w[f"v({net(pin_out)})"]
        if far is not None:
            break
        extra *= 2
    else:
        raise RuntimeError(f"{b.spec.name}: {pin_out} does not switch for {pin_in} at slew {slew_ns} ns, "
                           f"load {load_pf} pF (window {extra * 1e9:.3g} ns)")
    e = edge(w, b, pin_in, pin_out, t1 + tr / 2, in_rising, out_rising, tstop, 0.0)
    if e is None:
        raise RuntimeError(f"{b.spec.name}: no full {pin_out} edge for {pin_in} at slew {slew_ns} ns, load {load_pf} pF")
    tend = min(t[-1], max(far, t1 + tr))
    energy = integ(t, b.supply_current(w), 0.0, tend) - leak * tend
    v_end = float(np.interp(tend, t, y))
    if out_rising:            # the charge the load took from VDD is switching energy, not internal
        energy -= load_pf * 1e-12 * v * v_end
    q_in = integ(t, w[f"i(vin_{pin_in.lower()})"], 0.0, t1 + tr)
    return {"delay": e["delay"], "transition": e["transition"], "energy": energy * 1e12,
            "q_in": (-q_in if in_rising else q_in) / v * 1e12}


def comb_point(b, arc, slew_ns, load_pf, half=None, leak=0.0):
    """One table point of one arc: {'rise'|'fall': {delay, transition (s), energy (pJ)}, 'cin_r',
    'cin_f' (pF)}: two single-edge transients (input rising, input falling) from DC."""
    i, others, o, inv = arc
    for p, x in others.items():
        b.set_input(p, [(0, x * b.vdd), (1, x * b.vdd)])
    up = single_edge(b, i, o, True, not inv, slew_ns, load_pf, leak)
    dn = single_edge(b, i, o, False, inv, slew_ns, load_pf, leak)
    rise, fall = (dn, up) if inv else (up, dn)
    return {"rise": rise, "fall": fall, "cin_r": up["q_in"], "cin_f": dn["q_in"]}


def _grid(fn, slews, loads):
    res, half = [], None
    for s in slews:
        row = []
        for c in loads:
            r = fn(s, c, half)
            half = None
            row.append(r)
        res.append(row)
    return res


def tables(grid, key, edge_):
    return [[r[edge_][key] * (1e9 if key in ("delay", "transition") else 1) for r in row] for row in grid]


def comb_characterize(b, spec, slews, loads, leak_mean=0.0):
    """{arc key 'A->Y': {'grid': [[point]], 'inv': bool}} and {pin: (cin_rise, cin_fall)} pF."""
    out, cin = {}, {}
    for arc in comb_arcs(spec):
        i, _, o, inv = arc
        grid = _grid(lambda s, c, h: comb_point(b, arc, s, c, h, leak_mean), slews, loads)
        out[f"{i}->{o}"] = {"grid": grid, "inv": inv}
        mid = grid[len(slews) // 2][0]
        cin.setdefault(i, (mid["cin_r"], mid["cin_f"]))
    return out, cin


def states_of(spec):
    ins, outs, rows = truth(spec)
    return [env for env, _ in rows], rows


# ----------------------------------------------------------------------------- latch
class Latch:
    """Benches of a transparent-high latch by role: data D, enable G (active high), output Q."""

    def __init__(self, b, roles):
        self.b = b
        self.d, self.g, self.q = roles["data"], roles["enable"], roles["output"]
        self.fast = full_swing(0.0186)

    def _pwl(self, events, v0):
        """events: [(t_start_of_ramp, full-swing time, new level 0/1)] -> PWL points."""
        v = self.b.vdd
        pts, lvl = [(0, v0 * v)], v0
        for t, tr, new in events:
            pts += [(t, lvl * v), (t + tr, new * v)]
            lvl = new
        return pts

    def _q(self, w):
        return w["time"], w[f"v({net(self.q)})"]

    def d_to_q(self, slew_ns, load_pf, half=None, leak=0.0):
        """Transparent latch (G high): the D -> Q arc, positive unate."""
        b = self.b
        b.set_input(self.g, [(0, b.vdd), (1, b.vdd)])
        return comb_point(b, (self.d, {}, self.q, False), slew_ns, load_pf, half, leak)

    def g_to_q(self, slew_ns, load_pf, half=None, leak=0.0):
        """G rising opens the latch on a D that differs from Q: Q rises (D=1) and falls (D=0)."""
        b, v = self.b, self.b.vdd
        tr = full_swing(slew_ns)
        b.set_load(self.q, load_pf)
        half = half or (tr + 0.4e-9 + load_pf * 1e-12 * 10e3)
        for _ in range(8):
            # phase 0: G high, D=0 (Q=0); G falls; D rises; G rises (Q rises); G falls; D falls; G rises (Q falls)
            t0 = 0.2e-9
            tg1 = t0 + 0.3e-9                        # G falls (fast)
            td1 = tg1 + 0.2e-9                       # D rises (fast)
            tgr1 = td1 + 0.2e-9                      # G rises: the measured edge
            tg2 = tgr1 + half                        # G falls
            td2 = tg2 + 0.2e-9 + tr                  # D falls
            tgr2 = td2 + 0.2e-9                      # G rises again: measured
            tstop = tgr2 + half
            b.set_input(self.g, self._pwl([(tg1, self.fast, 0), (tgr1, tr, 1), (tg2, tr, 0), (tgr2, tr, 1)], 1))
            b.set_input(self.d, self._pwl([(td1, self.fast, 1), (td2, self.fast, 0)], 0))
            w = b.tran(tstop, tmax_for(tr, half), b.vecs())
            e1 = edge(w, b, self.g, self.q, tgr1 + tr / 2, True, True, tg2)
            e2 = edge(w, b, self.g, self.q, tgr2 + tr / 2, True, False, tstop)
            if e1 and e2 and e1["settled"] and e2["settled"]:
                break
            half *= 2
        else:
            raise RuntimeError(f"{b.spec.name}: {self.q} does not follow {self.g} at slew {slew_ns} ns, load {load_pf} pF")
        t, p = w["time"], b.supply_current(w)
        c = load_pf * 1e-12
        e_r = integ(t, p, tgr1, tg2) - leak * (tg2 - tgr1) - c * v * v
        e_f = integ(t, p, tgr2, tstop) - leak * (tstop - tgr2)
        ig = w[f"i(vin_{self.g.lower()})"]
        q_r = -integ(t, ig, tgr1, tg2)
        q_f = integ(t, ig, tg2, td2)
        return {"rise": {**e1, "energy": e_r * 1e12}, "fall": {**e2, "energy": e_f * 1e12},
                "cin_r": q_r / v * 1e12, "cin_f": q_f / v * 1e12}

    def _capture(self, d_slew, g_slew, offset, new, kind):
        """Does Q end at the expected value? offset = t(G fall 50 %) - t(D 50 %) (setup) or
        t(D 50 %) - t(G fall 50 %) (hold). new: the D value after its edge."""
        b, v = self.b, self.b.vdd
        trd, trg = full_swing(d_slew), full_swing(g_slew)
        old = 1 - new
        g50 = 0.0
        d50 = g50 - offset if kind == "setup" else g50 + offset
        shift = 0.3e-9 - min(d50 - trd / 2, g50 - trg / 2)       # the earliest ramp starts at 0.3 ns
        g50, d50 = g50 + shift, d50 + shift
        tgf = g50 - trg / 2
        tstop = max(g50 + trg / 2, d50 + trd / 2) + 1.0e-9
        b.set_input(self.g, self._pwl([(tgf, trg, 0)], 1))
        b.set_input(self.d, self._pwl([(d50 - trd / 2, trd, new)], old))
        b.set_load(self.q, 0.001)
        w = b.tran(tstop, TMAX_C, [f"v({net(self.q)})"])
        qf = w[f"v({net(self.q)})"][-1] / v
        want = new if kind == "setup" else old
        return abs(qf - want) < 0.5

    def constraint(self, d_slew, g_slew, new, kind, guess=0.0):
        """Smallest passing offset (ns): a walk from `guess` (ns) in doubling steps until pass and
        fail bracket it, then bisection to BISECT_PS."""
        ok = lambda x: self._capture(d_slew, g_slew, x, new, kind)
        step, lim = 0.02e-9, 6.0e-9
        g = guess * 1e-9
        if ok(g):                        # walk down until it fails
            hi, lo = g, g - step
            while ok(lo):
                hi, step = lo, step * 2
                lo = hi - step
                if lo < -lim:
                    return -lim * 1e9
        else:                            # walk up until it passes
            lo, hi = g, g + step
            while not ok(hi):
                lo, step = hi, step * 2
                hi = lo + step
                if hi > lim:
                    raise RuntimeError(f"{self.b.spec.name}: {kind} fails even at {hi * 1e9:.3g} ns "
                                       f"(D slew {d_slew}, G slew {g_slew} ns)")
        while hi - lo > BISECT_PS * 1e-12:
            mid = 0.5 * (lo + hi)
            if self._capture(d_slew, g_slew, mid, new, kind):
                hi = mid
            else:
                lo = mid
        return hi * 1e9

    def _writes(self, g_slew, width):
        b, v = self.b, self.b.vdd
        trg = full_swing(g_slew)
        # G high then low with D=0: Q=0; D rises; G pulse of 50 %-to-50 % width `width`
        t0 = 0.5e-9 + trg
        tp = t0 + 0.5e-9 + trg
        tstop = tp + width + 2 * trg + 1.5e-9
        b.set_input(self.g, self._pwl([(t0, trg, 0), (tp, trg, 1), (tp + width, trg, 0)], 1))
        b.set_input(self.d, self._pwl([(t0 + trg + 0.2e-9, self.fast, 1)], 0))
        b.set_load(self.q, 0.001)
        w = b.tran(tstop, TMAX_C, [f"v({net(self.q)})"])
        return w[f"v({net(self.q)})"][-1] > 0.5 * v

    def min_pulse_width(self, g_slew):
        lo, hi = 0.0, 1.0e-9 + 2 * full_swing(g_slew)
        if not self._writes(g_slew, hi):
            raise RuntimeError(f"{self.b.spec.name}: a {hi * 1e9:.3g} ns {self.g} pulse does not write {self.q}")
        while hi - lo > BISECT_PS * 1e-12:
            mid = 0.5 * (lo + hi)
            if self._writes(g_slew, mid):
                hi = mid
            else:
                lo = mid
        return hi * 1e9

    def leakage(self):
        """[(state {D, GATE, Q}, W)]: every reachable state, held, supply power at its end."""
        b, v = self.b, self.b.vdd
        out = []
        for g in (0, 1):
            for q in (0, 1):
                for d in (0, 1):
                    if g == 1 and d != q:
                        continue
                    # write q with G high, close (if g=0), then set d
                    ev_g = [] if g else [(1.0e-9, self.fast, 0)]
                    b.set_input(self.g, self._pwl(ev_g, 1))
                    b.set_input(self.d, self._pwl([(1.5e-9, self.fast, d)], q))
                    b.e.cmd("option method=gear")       # trapezoidal rings in the supply current of a static circuit
                    w = b.tran(LEAK_T, LEAK_T / 500, b.vecs())
                    b.e.cmd("option method=trap")
                    qv = w[f"v({net(self.q)})"][-1] / v
                    if abs(qv - q) > 0.1:
                        raise RuntimeError(f"{b.spec.name}: cannot hold state D={d} GATE={g} Q={q}")
                    p = b.supply_current(w)
                    out.append(({self.d: d, self.g: g, self.q: q}, float(p[-1])))
        return out


def latch_characterize(b, roles, slews, loads, cslews, leak_mean=0.0):
    L = Latch(b, roles)
    res = {}
    dq = _grid(lambda s, c, h: L.d_to_q(s, c, h, leak_mean), slews, loads)
    gq = _grid(lambda s, c, h: L.g_to_q(s, c, h, leak_mean), slews, loads)
    res["arcs"] = {f"{L.d}->{L.q}": {"grid": dq, "inv": False, "type": "combinational"},
                   f"{L.g}->{L.q}": {"grid": gq, "inv": False, "type": "rising_edge"}}
    m = len(slews) // 2
    res["cin"] = {L.d: (dq[m][0]["cin_r"], dq[m][0]["cin_f"]), L.g: (gq[m][0]["cin_r"], gq[m][0]["cin_f"])}
    for kind in ("setup", "hold"):
        res[kind] = {}
        for e, new in (("rise", 1), ("fall", 0)):
            rows, guess = [], 0.0
            for ds in cslews:
                row = []
                for gs in cslews:
                    guess = L.constraint(ds, gs, new, kind, guess)
                    row.append(guess)
                rows.append(row)
                guess = row[0]
            res[kind][e] = rows
    res["mpw"] = [L.min_pulse_width(gs) for gs in cslews]
    res["roles"] = dict(roles)
    return res


# ----------------------------------------------------------------------------- kit cells (calibration)
KIT_SPICE = Path(spice.PDK_ROOT) / spice.PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_FUNCTIONS = {"inv": ("Y = ~A", None), "buf": ("X = A", None),
                 "dlhq": ("", {"data": "D", "enable": "GATE", "output": "Q"})}


def kit_spec(name, outdir):
    """Spec of a kit cell from the kit's own SPICE netlist (its .subckt copied into outdir)."""
    m = re.fullmatch(r"sg13g2_(inv|buf|dlhq)_\d+", name)
    if not m:
        raise ValueError(f"unknown kit cell '{name}'; known: sg13g2_inv_N, sg13g2_buf_N, sg13g2_dlhq_N")
    text = KIT_SPICE.read_text()
    sub = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not sub:
        raise ValueError(f"kit cell {name} not in {KIT_SPICE}")
    out = Path(outdir) / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sub.group(0) + "\n")
    logic, roles = KIT_FUNCTIONS[m.group(1)]
    ps = ports(out, name)
    ins = tuple(p for p in ps if p in ("A", "D", "GATE"))
    outs = tuple(p for p in ps if p in ("X", "Y", "Q"))
    return Spec(name, str(out), ins, outs, logic, roles or {})
