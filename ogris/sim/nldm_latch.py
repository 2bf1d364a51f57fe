"""NLDM characterization of a transparent-high latch described by roles (data, enable, output):
the constraint search (``threshold``), the benches (``Latch``: D->Q, GATE->Q, input capacitance,
setup/hold, min_pulse_width, leakage) and ``latch_characterize``. The conditions and the
constants are ``ogris.sim.nldm``'s."""
from .nldm import BISECT_PS, GAP, LEAK_T, SEARCH_STEP, T_LEAD, T_LEAD_C, TMAX_C, full_swing, integ, net
from .nldm_comb import _grid, comb_point, measured_edge, step_global


def threshold(ok, guess, lo_lim, hi_lim, what, both=False):
    """Smallest x (s) in [lo_lim, hi_lim] with ok(x), ok monotone (fails below, passes above), to
    BISECT_PS: from `guess`, steps of SEARCH_STEP doubling until a fail and a pass bracket it, then
    bisection. Returns lo_lim when even lo_lim passes; raises when hi_lim fails. both: (the
    largest failing x, the smallest passing x) instead (a lo_lim that passes raises then)."""
    step = SEARCH_STEP
    g = min(max(guess, lo_lim), hi_lim)
    if ok(g):                          # walk down until it fails
        hi = g
        while True:
            lo = max(lo_lim, hi - step)
            if lo < hi and not ok(lo):
                break
            if lo == lo_lim:
                if both:
                    raise RuntimeError(f"{what}: passes even at {lo * 1e9:.4g} ns")
                return lo
            hi, step = lo, step * 2
    else:                              # walk up until it passes
        lo = g
        while True:
            hi = min(hi_lim, lo + step)
            if ok(hi):
                break
            if hi == hi_lim:
                raise RuntimeError(f"{what}: fails even at {hi * 1e9:.4g} ns")
            lo, step = hi, step * 2
    while hi - lo > BISECT_PS * 1e-12:
        mid = 0.5 * (lo + hi)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return (lo, hi) if both else hi


def stricter(values):
    """A latch's setup, hold or minimum pulse width over both data values (rise, fall): the larger,
    the one that every value meets."""
    return max(values)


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

    def d_to_q(self, slew_ns, load_pf, near=None):
        """Transparent latch (G high): the D -> Q arc, positive unate."""
        b = self.b
        b.set_input(self.g, [(0, b.vdd), (1, b.vdd)])
        return comb_point(b, (self.d, {}, self.q, False), slew_ns, load_pf, near)

    def g_to_q(self, slew_ns, load_pf, near=None):
        """G rising opens the latch on a D that differs from Q: Q rises (D=1) and falls (D=0). Each
        is a transient of its own from the DC state G=1, D=Q: G falls and D changes (fast ramps,
        GAP apart), then G rises at the measured slew (measured_edge)."""
        b, v = self.b, self.b.vdd
        tg1 = T_LEAD                             # G falls (fast)
        td1 = tg1 + self.fast + GAP              # D changes (fast)
        tgr = td1 + self.fast + GAP              # G rises: the measured edge
        est = lambda e: near[e] if near else None
        out = {}
        for new, e in ((1, "rise"), (0, "fall")):
            b.set_input(self.d, self._pwl([(td1, self.fast, new)], 1 - new))
            out[e] = measured_edge(b, self.g, self.q, True, bool(new), slew_ns, load_pf, tgr,
                                   lead=[(0, v), (tg1, v), (tg1 + self.fast, 0)], est=est(e))
        return {"rise": out["rise"], "fall": out["fall"], "cin_r": out["rise"]["q_in"]}

    def cin_fall(self, slew_ns):
        """Falling capacitance of G (pF): the charge G's source takes back over a falling ramp of
        slew_ns with D = Q (the latch closes on its own value), / VDD."""
        b, v = self.b, self.b.vdd
        b.set_input(self.d, [(0, 0), (1, 0)])
        b.set_load(self.q, 0.001)
        tr = full_swing(slew_ns)
        t1 = T_LEAD
        b.set_input(self.g, [(0, v), (t1, v), (t1 + tr, 0)])
        w = b.tran(t1 + tr + 0.2e-9, step_global(tr), b.vecs())
        return integ(w["time"], w[f"i(vin_{self.g.lower()})"], t1, t1 + tr) / v * 1e12

    def _kept(self, d_slew, g_slew, y, new):
        """D changes to `new` y s after G falls (50 % to 50 %; y < 0: before): does Q keep the old value?"""
        b, v = self.b, self.b.vdd
        trd, trg = full_swing(d_slew), full_swing(g_slew)
        old = 1 - new
        shift = T_LEAD_C - min(y - trd / 2, -trg / 2)            # the earliest ramp starts at T_LEAD_C
        g50, d50 = shift, y + shift
        t_end = max(g50 + trg / 2, d50 + trd / 2)
        b.set_input(self.g, self._pwl([(g50 - trg / 2, trg, 0)], 1))
        b.set_input(self.d, self._pwl([(d50 - trd / 2, trd, new)], old))
        b.set_load(self.q, 0.001)
        return abs(self._final_q(t_end) - old) < 0.5

    def _final_q(self, t_end):
        """Q / VDD 1 ns after t_end, from which the inputs are still. (Stopping once Q was within 10 %
        of a rail 0.3 ns after t_end moved a setup of the ST latch at ss by 9 ps: its storage node
        resolves slowly behind a Q that has not moved yet.)"""
        b, q = self.b, f"v({net(self.q)})"
        w = b.tran(t_end + 1.0e-9, TMAX_C, [q])
        return w[q][-1] / b.vdd

    def constraint(self, d_slew, g_slew, new, guess=0.0):
        """(setup, hold) in ns for D changing to `new`, from one search (threshold(), from `guess`,
        ns, the hold) of the time y of D's edge after G's falling edge at which Q stops taking D:
        hold = the earliest y at which Q keeps its old value, setup = -(the latest y at which Q
        takes D), BISECT_PS apart. On a pass/fail criterion the two are one boundary, so
        setup = -hold within BISECT_PS."""
        lo, hi = threshold(lambda y: self._kept(d_slew, g_slew, y, new), guess * 1e-9, -6.0e-9, 6.0e-9,
                           f"{self.b.spec.name}: D edge after {self.g} falls (D slew {d_slew}, G slew {g_slew} ns)",
                           both=True)
        return -lo * 1e9, hi * 1e9

    def _writes(self, g_slew, width, new):
        """Does a G pulse 50 %-to-50 % `width` wide write `new` (0/1) into Q? From the DC state G=1,
        D=Q=1-new: G falls, D changes to `new`, GAP apart, then the pulse; Q read 1 ns after the
        pulse has ended. Pulses shorter than their ramp are triangles of the same slopes."""
        b, v = self.b, self.b.vdd
        trg = full_swing(g_slew)
        t0 = T_LEAD_C                              # G falls (fast) from the DC state G=1, D=Q=1-new
        td = t0 + self.fast + GAP                  # D changes (fast)
        tp = td + self.fast + GAP                  # the pulse starts
        if width >= trg:
            pulse = [(tp, 0), (tp + trg, v), (tp + width, v), (tp + width + trg, 0)]
        else:
            pulse = [(tp, 0), (tp + (trg + width) / 2, v * (0.5 + width / (2 * trg))), (tp + trg + width, 0)]
        b.set_input(self.g, self._pwl([(t0, self.fast, 0)], 1) + pulse)
        b.set_input(self.d, self._pwl([(td, self.fast, new)], 1 - new))
        b.set_load(self.q, 0.001)
        return abs(self._final_q(tp + width + trg) - new) < 0.5

    def min_pulse_width(self, g_slew, guess=None):
        """The shortest G pulse (ns) that writes both values: the larger of the shortest pulse that
        writes 1 (from D=Q=0) and the shortest that writes 0 (from D=Q=1); the first search starts
        from `guess` (ns; default the ramp time), the second from the first's result."""
        g = full_swing(g_slew) if guess is None else guess * 1e-9
        hi_lim = 2.0e-9 + 2 * full_swing(g_slew)
        out = []
        for new in (1, 0):
            x = threshold(lambda w: self._writes(g_slew, w, new), g, 0.0, hi_lim,
                          f"{self.b.spec.name}: {self.g} pulse writing {new} into {self.q} (slew {g_slew} ns)")
            out.append(x)
            g = x
        return stricter(out) * 1e9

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


def _line(y, x, k):
    """y[k] guessed from y[k-1] and y[k-2] (at x[k-1], x[k-2]) on a line, or y[k-1], or 0."""
    if k >= 2:
        return y[k - 1] + (y[k - 1] - y[k - 2]) * (x[k] - x[k - 1]) / (x[k - 1] - x[k - 2])
    return y[k - 1] if k else 0.0


def _guess(rows, i, j, xs):
    """A constraint table point (row i: data slew xs[i], column j: enable slew xs[j]) guessed from
    its computed neighbours (ns): the plane through the left, upper and upper-left ones; in the
    first row or column, the line through the two before it."""
    if i and j:
        return rows[i - 1][j] + rows[i][j - 1] - rows[i - 1][j - 1]
    if j:
        return _line(rows[i], xs, j)
    return _line([r[0] for r in rows[:i]] + [None], xs, i)


def latch_characterize(b, roles, slews, loads, cslews):
    L = Latch(b, roles)
    res = {}
    dq = _grid(lambda s, c, h: L.d_to_q(s, c, h), slews, loads)
    gq = _grid(lambda s, c, h: L.g_to_q(s, c, h), slews, loads)
    res["arcs"] = {f"{L.d}->{L.q}": {"grid": dq, "inv": False, "type": "combinational"},
                   f"{L.g}->{L.q}": {"grid": gq, "inv": False, "type": "rising_edge"}}
    m = len(slews) // 2
    res["cin"] = {L.d: (dq[m][0]["cin_r"], dq[m][0]["cin_f"]), L.g: (gq[m][0]["cin_r"], L.cin_fall(slews[m]))}
    res["setup"], res["hold"] = {}, {}
    for e, new in (("rise", 1), ("fall", 0)):
        su, ho = [], []
        for i, ds in enumerate(cslews):
            su.append([])
            ho.append([])
            for j, gs in enumerate(cslews):
                s_, h_ = L.constraint(ds, gs, new, _guess(ho, i, j, cslews))
                su[i].append(s_)
                ho[i].append(h_)
        res["setup"][e], res["hold"][e] = su, ho
    res["mpw"] = []
    for k, gs in enumerate(cslews):
        res["mpw"].append(L.min_pulse_width(gs, _line(res["mpw"], cslews, k) if k else None))
    res["roles"] = dict(roles)
    return res
