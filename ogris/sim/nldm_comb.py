"""NLDM characterization, combinational: one measured edge (``measured_edge``, the breakpoint
``comb`` over the output edge), one table point of an arc (``comb_point``), the table grid
(``_grid``, each point started from its neighbours) and ``comb_characterize``. The conditions
and the constants are ``ogris.sim.nldm``'s."""
import numpy as np

from .nldm import (COMB_LEAD, GLOBAL_DIV, LEAD_COMB, RUN_SPAN, SETTLE_CAP, SETTLE_GROW, SETTLE_RAIL, SETTLE_TAIL,
                   STEP_SLACK, STEPS_PER_EDGE, T_LEAD, TMAX_HI, TMAX_LO, TMAX_VDD1, VDD1_DIV, edge, full_swing, integ,
                   net)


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


def tmax_hi(spec, tr):
    """The largest step of a transient whose measured ramp takes tr: TMAX_HI; for a cell with a VDD1
    supply (the NST-VB voltage booster, whose regenerative flip is first-order in the step) the
    ramp / VDD1_DIV within [TMAX_VDD1, TMAX_HI]: the booster flips as fast as the ramp drives it."""
    return min(TMAX_HI, max(TMAX_VDD1, tr / VDD1_DIV)) if spec.vdd1 else TMAX_HI


def step_global(tr, hi=TMAX_HI):
    """Maximum step of a whole transient: a 10th of the measured input ramp, within [TMAX_LO, hi]."""
    return min(hi, max(TMAX_LO, tr / GLOBAL_DIV))


def comb(t_in, est, pre):
    """Breakpoints [(t_start, t_stop, spacing)]: over the output edge expected from est = {delay,
    transition} (s) of a neighbouring point, from COMB_LEAD transitions before its 50 % crossing
    (the inner node that drives the output switches just before it) to 1.5 after, STEPS_PER_EDGE
    intervals per transition (last); and pre = (t_start, t_ramp_end, spacing):
    from the measured ramp's start up to the edge and at least over the ramp (the cell's inner
    edges)."""
    c, T = t_in + est["delay"], max(est["transition"], 0.1e-12)
    a = max(1e-13, c - COMB_LEAD * T)
    t0, t_ramp, h = pre
    return [(t0, max(a, t_ramp), h), (a, c + 1.5 * T, T / STEPS_PER_EDGE)]


def comb_covers(cb, e):
    """The output edge e (measured) lies inside the comb cb and has at least STEPS_PER_EDGE / STEP_SLACK
    breakpoint intervals over its 20-80 % transition."""
    if cb is None:
        return False
    a, b, h = cb[-1]
    return a <= e["t20"] and e["t80"] <= b and h <= e["transition"] / STEPS_PER_EDGE * STEP_SLACK


def measured_edge(b, pin_in, pin_out, in_rising, out_rising, slew_ns, load_pf, t1, lead=(), est=None):
    """One measured input ramp of pin_in starting at t1 (after the PWL points `lead`, (t, V) before
    t1; none: the DC state): {delay, transition (s), energy (pJ), q_in (pF)}. The run pauses when
    the output is past 90 % of its swing (delay and transition are read there); the output edge
    carries a comb of breakpoints placed from est (a neighbouring point's result; see the module's
    conditions), and a point whose measured edge the comb did not cover finely enough is re-run
    with a comb from its own measurement, so the result never rests on the estimate. The accepted
    run then continues until it has settled (``settled_energy``)."""
    v = b.vdd
    tr = full_swing(slew_ns)
    b.set_load(pin_out, load_pf)
    # the run's end: far beyond any edge and its settling (the run pauses long before; 4 x 10 kohm x C)
    tstop = t1 + tr + RUN_SPAN * (0.5e-9 + 4 * load_pf * 1e-12 * 10e3 + tr)
    v0, v1 = (0.0, v) if in_rising else (v, 0.0)
    thr = (0.9 if out_rising else 0.1) * v
    b.set_input(pin_in, list(lead) + [(t1, v0), (t1 + tr, v1)] if lead else [(0, v0), (t1, v0), (t1 + tr, v1)])
    t_in = t1 + tr / 2
    # without a comb (no estimate yet) the step is step_global (hi after a lead-in); with one,
    # breakpoints LEAD_COMB x step_global apart run from the measured ramp to the edge (a
    # breakpoint interval costs a few time points), and the step elsewhere may grow to the edge
    # comb's spacing up to hi (TMAX_HI, or TMAX_VDD1 for a cell with a booster on VDD1: a slow
    # output after a fast ramp needs no 2 ps steps; the booster's flip is first-order in the step)
    hi = tmax_hi(b.spec, tr)
    pre = (t1, t1 + tr, LEAD_COMB * step_global(tr, hi))
    base = hi if lead else step_global(tr, hi)
    cb = comb(t_in, est, pre) if est else None
    vo = f"v({net(pin_out)})"
    for _ in range(6):
        tmax = max(base, min(cb[-1][2], hi)) if cb else base
        w = b.tran(tstop, tmax, b.vecs(), cb, stop=f"{vo} {'>' if out_rising else '<'} {thr:.6g}")
        t, y = w["time"], w[vo]
        if (y[-1] > thr) != out_rising:
            b.release()
            raise RuntimeError(f"{b.spec.name}: {pin_out} does not reach 90 % for {pin_in} at slew {slew_ns} ns, "
                               f"load {load_pf} pF (run to {tstop * 1e9:.3g} ns)")
        e = edge(w, b, pin_in, pin_out, t_in, in_rising, out_rising, t[-1], t1)
        if e is None:
            b.release()
            raise RuntimeError(f"{b.spec.name}: no full {pin_out} edge for {pin_in} at slew {slew_ns} ns, "
                               f"load {load_pf} pF")
        if comb_covers(cb, e):
            break
        b.release()
        cb = comb(t_in, e, pre)
    else:
        raise RuntimeError(f"{b.spec.name}: the comb does not cover the {pin_out} edge for {pin_in} at slew "
                           f"{slew_ns} ns, load {load_pf} pF")
    try:
        w, energy = settled_energy(b, w, vo, t1, tr, out_rising, load_pf)
    finally:
        b.release()
    q_in = integ(w["time"], w[f"i(vin_{pin_in.lower()})"], t1, t1 + tr)
    return {"delay": e["delay"], "transition": e["transition"], "energy": energy * 1e12,
            "q_in": (-q_in if in_rising else q_in) / v * 1e12}


def settled_energy(b, w, vo, t1, tr, out_rising, load_pf):
    """Continue the paused run w until the edge has settled; (the run's vectors, internal energy in J).
    The window runs from t1 (the start of the measured ramp) to t1 + span. The run continues until
    the output is within SETTLE_RAIL of VDD of its rail (t99); span starts at max(t99 - t1, the
    ramp) / 0.6, so that its last two fifths follow both (a current still flowing evenly through
    them, the ramp's short circuit or an inner node still switching, would pass for static), and
    grows by SETTLE_GROW until the output is within SETTLE_RAIL of its rail at the window's end and
    the supply energies (VDD and VDD1) of the window's last two fifths differ by at most SETTLE_TAIL
    of the edge's energy (the window's supply energy less its static energy), or until it is
    SETTLE_CAP times its first value (a supply current that still drifts there, an inner node
    creeping by leakage, counts as static). Energy: the supply energy over the window, minus the
    static power (the mean over the window's last fifth: a single time point's current rings under
    trapezoidal integration) times the window, minus on an output rise the charge the load took from
    VDD times VDD (C_L * VDD * (V_end - V_start))."""
    v = b.vdd
    rail = v if out_rising else 0.0
    t = w["time"]
    if abs(w[vo][-1] - rail) > SETTLE_RAIL * v:
        near = (1 - SETTLE_RAIL if out_rising else SETTLE_RAIL) * v
        w = b.resume([f"{vo} {'>' if out_rising else '<'} {near:.6g}"], b.vecs())
        t = w["time"]
    span = max(t[-1] - t1, tr) / 0.6      # its last two fifths after the ramp and the output's 99 %
    cap = SETTLE_CAP * span
    while True:
        t_end = t1 + span
        if t[-1] < t_end:
            w = b.resume([f"time > {t_end:.9e}"], b.vecs())
            t = w["time"]
        if t[-1] < t_end:
            break
        p, y = b.supply_current(w), w[vo]
        e4 = integ(t, p, t_end - 0.4 * span, t_end - 0.2 * span)
        e5 = integ(t, p, t_end - 0.2 * span, t_end)
        supply = integ(t, p, t1, t_end) - e5 / 0.2           # less the static energy of the window
        y_end = float(np.interp(t_end, t, y))
        settled = abs(y_end - rail) <= SETTLE_RAIL * v
        if settled and (abs(e4 - e5) <= SETTLE_TAIL * abs(supply) or span >= cap):
            # the charge the load took from VDD is switching energy, not internal
            load = load_pf * 1e-12 * v * (y_end - float(np.interp(t1, t, y))) if out_rising else 0.0
            return w, supply - load
        if span >= cap:
            break
        span = min(SETTLE_GROW * span, cap)
    raise RuntimeError(f"{b.spec.name}: {vo} is not within {SETTLE_RAIL:.0%} of its rail {(t[-1] - t1) * 1e9:.3g} ns "
                       f"after the ramp's start (load {load_pf} pF, ramp {tr * 1e9:.3g} ns)")


def single_edge(b, pin_in, pin_out, in_rising, out_rising, slew_ns, load_pf, est=None):
    """One input ramp from the DC state (measured_edge, ramp starting at T_LEAD)."""
    return measured_edge(b, pin_in, pin_out, in_rising, out_rising, slew_ns, load_pf, T_LEAD, est=est)


def comb_point(b, arc, slew_ns, load_pf, near=None):
    """One table point of one arc: {'rise'|'fall': {delay, transition (s), energy (pJ)}, 'cin_r',
    'cin_f' (pF)}: two single-edge transients (input rising, input falling) from DC. `near`: a
    neighbouring point's result, whose transitions set the first try's step."""
    i, others, o, inv = arc
    for p, x in others.items():
        b.set_input(p, [(0, x * b.vdd), (1, x * b.vdd)])
    est = lambda e: near[e] if near else None
    up = single_edge(b, i, o, True, not inv, slew_ns, load_pf, est("fall" if inv else "rise"))
    dn = single_edge(b, i, o, False, inv, slew_ns, load_pf, est("rise" if inv else "fall"))
    rise, fall = (dn, up) if inv else (up, dn)
    return {"rise": rise, "fall": fall, "cin_r": up["q_in"], "cin_f": dn["q_in"]}


def _extrapolate(p0, p1, x0, x1, x):
    """A point's {edge: {delay, transition}} guessed from the two before it (at x0, x1; p0 may be None):
    linear in the index value, never below half of p1's."""
    out = {}
    for k, e1 in p1.items():
        if not (isinstance(e1, dict) and "delay" in e1):
            continue
        e0 = p0[k] if p0 else e1
        f = (x - x1) / (x1 - x0) if p0 and x1 != x0 else 0.0
        out[k] = {q: max(0.5 * e1[q], e1[q] + (e1[q] - e0[q]) * f) for q in ("delay", "transition")}
    return out


def _grid(fn, slews, loads):
    """fn(slew, load, near) over the table; near guesses the point from the two before it in its row
    (a row's first points: from the rows before), to place the first try's time points."""
    res = []
    for i, s in enumerate(slews):
        row = []
        for j, c in enumerate(loads):
            if j:
                near = _extrapolate(row[j - 2] if j > 1 else None, row[j - 1], loads[j - 2] if j > 1 else 0,
                                    loads[j - 1], c)
            elif i:
                near = _extrapolate(res[i - 2][0] if i > 1 else None, res[i - 1][0], slews[i - 2] if i > 1 else 0,
                                    slews[i - 1], s)
            else:
                near = None
            row.append(fn(s, c, near))
        res.append(row)
    return res


def tables(grid, key, edge_):
    return [[r[edge_][key] * (1e9 if key in ("delay", "transition") else 1) for r in row] for row in grid]


def comb_characterize(b, spec, slews, loads):
    """{arc key 'A->Y': {'grid': [[point]], 'inv': bool}} and {pin: (cin_rise, cin_fall)} pF."""
    out, cin = {}, {}
    for arc in comb_arcs(spec):
        i, _, o, inv = arc
        grid = _grid(lambda s, c, h: comb_point(b, arc, s, c, h), slews, loads)
        out[f"{i}->{o}"] = {"grid": grid, "inv": inv}
        mid = grid[len(slews) // 2][0]
        cin.setdefault(i, (mid["cin_r"], mid["cin_f"]))
    return out, cin


def states_of(spec):
    ins, outs, rows = truth(spec)
    return [env for env, _ in rows], rows
