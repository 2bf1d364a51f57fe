"""The report check's experiments (``ogris.verify.reportcheck``): plain SPICE decks of its own, written
with ``libdecks.Deck`` and run by batch ngspice (``libdecks.run``, cached by deck text). Nothing here
comes from ``ogris.sim``: the conditions are the reports' (``reportparse``), the circuits the cells'
extracted netlists, the xschem CDL (receiver, DC sweeps, net names) and the kit's models.

- ``edges``: the cell driving `fanout` extracted loads (their supplies not counted), its input a
  square wave at `freq` (linear ramps, 20-80 % slew), measured in the second period: delays input
  50 % to output 50 %, slews output 20-80 %, the supply energy (VDD and VDD1) of that period.
- ``qcrit``: copies of the cell in one deck, each struck on the same node with its own charge
  (eq. 1/eq. 2 double exponential, charge = Ipeak (tf - tr + td2 - td1)); polarity from the node's
  level in the state (high: current drawn out, low: pushed in). Combinational: the input a DC
  source, a flip is the output crossing VDD/2 at any time. Latch: the state written (enable on,
  data = value: an operating point), held (enable off, data opposite) through a .nodeset of every
  net, a flip is Q on the wrong side of VDD/2 with the storage pair swapped at the window's end.
- latches, each copy with `fanout` extracted loads on Q: ``latch_delays`` (D->Q transparent; GATE->Q
  opening on a changed D, Q rising then falling in one sequence, as the reports' bench: a GATE->Q
  delay depends on how long ago the cell last switched, 0.75 % for st_lat_x1 at ss),
  ``latch_scan`` (copies at the given setup / hold times or enable pulse widths, the outcome read
  `capture` after the last input event), ``latch_power`` (enable at `freq`, D changing once per
  period while the enable is off, the energy of periods 3 and 4);
- ``dc_sweep``: VT+ / VT- / VOL / VOH of the schematic by DC sweeps up and down (no load).
Leakage is ``libexp.leakage_comb`` / ``libexp.leakage_latch``.
"""
from . import libdecks as D
from . import libexp as E
from . import netmap as M

EDGE_TMAX = 2e-12        # s, maximum step of the edge and delay decks (1 ps: the same delays to 0.03 %)
SCAN_TMAX = 2e-12        # s, latch outcome decks
POWER_TMAX = 5e-12       # s, latch power deck (energy integrals only)
TD1 = 20e-12             # s, onset of the strike pulse
STRIKE_TMAX_TR = 1.0     # maximum step of a strike deck / tr (tr / 2 gave the same flips 0.25 % apart)
REFINE, REFINE_BELOW = 3, 0.003   # a second deck of 3 charges inside the scan's bracket, if wider than 0.3 %


def _ramp(v0, v1, t50, tr):
    return [(t50 - tr / 2, v0), (t50 + tr / 2, v1)]


def _wave(level0, events, vdd, tr):
    """PWL points of a logic signal from level0 (0/1): events [(t50, level)], ramps centred on t50."""
    pts, lv = [(0.0, level0 * vdd)], level0
    for t, x in sorted(events):
        if x != lv:
            pts += _ramp(lv * vdd, x * vdd, t, tr)
            lv = x
    return pts + [(max(1e-6, pts[-1][0] + 1e-9), lv * vdd)]


def _loads(d, tag, node, load, load_net, fanout):
    for k in range(fanout):
        d.dut(f"{tag}l{k}", load, load_net, {"A": node, "Y": f"{tag}l{k}y"})


def edges(cell, cond, inp, out, load, load_net, fanout, slew, freq):
    """{delay_rise, delay_fall, slew_rise, slew_fall (s), energy (J), period (s), inverting}: the
    second period."""
    v, T, tr = cond.vdd, 1.0 / freq, slew / 0.6
    d = D.Deck(cond, f"{cell.name} edges {inp}->{out} slew {slew * 1e12:g} ps {fanout} x {load} {freq / 1e6:g} MHz")
    d.dut("c", cell.name, cell.netlist, {inp: "a", out: "y"})
    _loads(d, "c", "y", load, load_net, fanout)
    ev = []
    for k in range(2):
        ev += [(k * T + T / 4 + tr / 2, 1), (k * T + 3 * T / 4 + tr / 2, 0)]
    d.pwl("in_c_" + inp.lower(), "a", _wave(0, ev, v, tr))
    h = v / 2
    for a in ("rise", "fall"):
        for y in ("rise", "fall"):
            d.m(f"d_{a[0]}{y[0]} trig v(a) val={h:.6g} {a}=1 td={T:.6e} targ v(y) val={h:.6g} {y}=1 td={T:.6e}")
    d.m(f"s_r trig v(y) val={0.2 * v:.6g} rise=1 td={T:.6e} targ v(y) val={0.8 * v:.6g} rise=1 td={T:.6e}")
    d.m(f"s_f trig v(y) val={0.8 * v:.6g} fall=1 td={T:.6e} targ v(y) val={0.2 * v:.6g} fall=1 td={T:.6e}")
    d.m(f"y0 find v(y) at={T:.6e}")
    d.power_meas("c", "e", T, 2 * T)
    d.tran(2 * T, EDGE_TMAX, method="trap")
    r = D.run(d)
    inv = r.get("y0", 0) > h
    return {"inverting": inv, "energy": d.energy(r, "c", "e"), "period": T, "slew_rise": r.get("s_r"),
            "slew_fall": r.get("s_f"), "delay_rise": r.get("d_fr" if inv else "d_rr"),
            "delay_fall": r.get("d_rf" if inv else "d_ff")}


# ----------------------------------------------------------------------------- critical charge
def _strike_line(name, node, ipk, tr, tf, dt, high):
    a, b = (node, "0") if high else ("0", node)       # high: current out of the node
    return f"i{name} {a} {b} exp(0 {ipk:.9e} {TD1:.6e} {tr:.6e} {TD1 + dt:.6e} {tf:.6e})"


def _op(cond, title, cell, netlist, sources, probes, nodeset=None):
    """{probe: V} at the DC operating point of one copy (tag 'o'): sources {pin: level 0/1}, probes
    [pin or exposed net]."""
    d = D.Deck(cond, title)
    n = d.dut("o", cell.name, netlist, {})
    for p, x in sources.items():
        d.dc_source(f"in_o_{p.lower()}", n[p], x * cond.vdd)
    if nodeset:
        d.add(".nodeset " + " ".join(f"v({n[p]})={x:.6f}" for p, x in nodeset.items()))
    for k, p in enumerate(probes):
        d.m(f"p{k} find v({n[p]}) at=0")
    d.dc()
    r = D.run(d)
    return {p: r.get(f"p{k}") for k, p in enumerate(probes)}


def qcrit(cell, cdl, cond, spec):
    """Strike copies of `cell` on spec['node'] in spec['state'] with charges spec['charges'] (fC).
    spec: node, state ('A=0' / 'Q=1'), charges, tr, tf, dt (td2 - td1), receiver (name, cdl path),
    output; latches also: latch {enable, level, data, output}, pair (schematic nets), tail_tf, settle.
    The bracket the charges leave (largest not flipping, smallest flipping) is split by REFINE more
    copies in a second deck (the difference the summary prints; no verdict depends on it).
    Returns {stored, strike, level, kinds, flips: [(fC, flipped)]} or {status: 'NA', ...}."""
    sp, sd = M.devices(cdl, cell.name)
    m = M.net_map(cdl, cell.netlist, cell.name)
    out = spec["output"]
    snet = M.schematic_net(cell.name, sp, sd, spec["node"], out)
    kinds = {t for _, t, dd, _g, s, _b in sd if snet in (dd, s)}
    ext_ports = M.devices(cell.netlist, cell.name)[0]
    lat = spec.get("latch")
    v, h = cond.vdd, cond.vdd / 2
    pin, val = spec["state"].split("=")
    val = int(val)
    if lat:
        internal = sorted({t for dv in M.devices(cell.netlist, cell.name)[1] for t in dv[2:5]} - set(ext_ports))
    else:
        internal = [] if m[snet] in ext_ports else [m[snet]]
    net = M.exposing(cell.netlist, cell.name, internal)
    strike = m[snet]
    title = f"{cell.name} {spec['node']} {spec['state']}"
    if lat:
        en, lvl, dp, q = lat["enable"], lat["level"], lat["data"], lat["output"]
        wrote = _op(cond, f"{title} written", cell, net, {en: lvl, dp: val}, internal + [q])
        hold_src = {en: 1 - lvl, dp: 1 - val}
        held = _op(cond, f"{title} held", cell, net, hold_src, [strike, q], nodeset=wrote)
        if (held[q] > h) != (wrote[q] > h):
            return {"status": "not held", "written": wrote[q], "held": held[q]}
        level, qv = held[strike], held[q]
        src = hold_src
    else:
        src = {pin: val}
        r = _op(cond, f"{title} state", cell, net, src, [strike, out])
        level, qv = r[strike], r[out]
        wrote = None
    high = level > h
    res = {"level": level, "stored": "high" if high else "low", "strike": "NMOS" if high else "PMOS",
           "kinds": sorted(kinds)}
    if ("n" if high else "p") not in kinds:
        return {**res, "status": "NA"}
    rx_name, rx_cdl = spec["receiver"]
    rx_name, rx = f"{rx_name}_receiver", M.simulable(rx_cdl, rx_name, f"{rx_name}_receiver")
    tr, tf, dt = spec["tr"], spec["tf"], spec["dt"]
    per_amp = tf - tr + dt
    t_end = TD1 + dt + spec.get("tail_tf", 12) * tf + spec.get("settle", 0.0)

    def strikes(charges):
        d = D.Deck(cond, f"{title} strikes {', '.join(f'{x:.4f}' for x in charges)} fC "
                         f"(tr {tr * 1e12:g} ps, tf {tf * 1e12:g} ps, dt {dt * 1e12:g} ps)")
        ns = []
        for k, qc in enumerate(charges):
            tag = f"k{k}"
            n = d.dut(tag, cell.name, net, {})
            for p, x in src.items():
                d.dc_source(f"in_{tag}_{p.lower()}", n[p], x * v)
            d.dut(f"r{k}", rx_name, rx, {"A": n[out], "Y": f"rx{k}"})
            d.add(_strike_line(tag, n[strike], qc * 1e-15 / per_amp, tr, tf, dt, high))
            if lat:
                ns += [f"v({n[p]})={x:.6f}" for p, x in wrote.items()]
                for a, x in zip("qab", (out,) + tuple(m[y] for y in spec["pair"])):
                    d.m(f"{a}_{tag} find v({n[x]}) at={t_end:.6e}")
            else:
                d.m(f"x_{tag} {'min' if qv > h else 'max'} v({n[out]}) from=0 to={t_end:.6e}")
        if ns:
            d.add(".nodeset " + " ".join(ns))
        d.tran(t_end, tr * STRIKE_TMAX_TR, method="trap")
        r = D.run(d)
        flips = []
        for k, qc in enumerate(charges):
            tag = f"k{k}"
            if lat:
                pa0 = wrote[m[spec["pair"][0]]] > wrote[m[spec["pair"][1]]]
                qe, a, b = r.get(f"q_{tag}"), r.get(f"a_{tag}"), r.get(f"b_{tag}")
                f = None if None in (qe, a, b) else ((qe > h) != (qv > h) and (a > b) != pa0)
            else:
                x = r.get(f"x_{tag}")
                f = None if x is None else ((x < h) if qv > h else (x > h))
            flips.append((qc, f))
        return flips

    flips = strikes(spec["charges"]) if spec["charges"] else []
    lo = max((q for q, f in flips if f is False), default=None)
    hi = min((q for q, f in flips if f), default=None)
    if lo is not None and hi is not None and lo < hi and (hi - lo) / hi > REFINE_BELOW:
        flips += strikes([round(lo + (hi - lo) * k / (REFINE + 1), 6) for k in range(1, REFINE + 1)])
    return {**res, "status": "ok", "flips": sorted(flips)}


# ----------------------------------------------------------------------------- latches
def _latch_copy(d, tag, cell, cond, lat, load, load_net, fanout, d_events, e_events, d0, e0, tr):
    n = d.dut(tag, cell.name, cell.netlist, {})
    lvl = lat["level"]
    en_ev = [(t, x if lvl else 1 - x) for t, x in e_events]
    d.pwl(f"in_{tag}_d", n[lat["data"]], _wave(d0, d_events, cond.vdd, tr))
    d.pwl(f"in_{tag}_e", n[lat["enable"]], _wave(e0 if lvl else 1 - e0, en_ev, cond.vdd, tr))
    _loads(d, tag, n[lat["output"]], load, load_net, fanout)
    return n


def latch_delays(cell, cond, lat, load, load_net, fanout, slew):
    """{dq_rise, dq_fall, gq_rise, gq_fall} (s): D->Q with the enable on (D 0->1 at 1 ns, 1->0 at 3 ns);
    enable->Q in one sequence: 0 written, enable off at 1 ns, D -> 1 at 2 ns, enable on at 3 ns (Q
    rises), off at 4 ns, D -> 0 at 5 ns, on at 6 ns (Q falls). Times are the 50 % points."""
    tr, h = slew / 0.6, cond.vdd / 2
    d = D.Deck(cond, f"{cell.name} delays slew {slew * 1e12:g} ps {fanout} x {load}")
    n = _latch_copy(d, "dq", cell, cond, lat, load, load_net, fanout, [(1e-9, 1), (3e-9, 0)], [], 0, 1, tr)
    dn, qn = n[lat["data"]], n[lat["output"]]
    d.m(f"dqr trig v({dn}) val={h:.6g} rise=1 targ v({qn}) val={h:.6g} rise=1")
    d.m(f"dqf trig v({dn}) val={h:.6g} fall=1 targ v({qn}) val={h:.6g} fall=1")
    n = _latch_copy(d, "g", cell, cond, lat, load, load_net, fanout, [(2e-9, 1), (5e-9, 0)],
                    [(1e-9, 0), (3e-9, 1), (4e-9, 0), (6e-9, 1)], 0, 1, tr)
    en, qn = n[lat["enable"]], n[lat["output"]]
    edge = "rise" if lat["level"] else "fall"
    for tag, td, q in (("gqr", 2.5e-9, "rise"), ("gqf", 5.5e-9, "fall")):
        d.m(f"{tag} trig v({en}) val={h:.6g} {edge}=1 td={td:.6e} targ v({qn}) val={h:.6g} {q}=1 td={td:.6e}")
    d.tran(7.5e-9, EDGE_TMAX, method="trap")
    r = D.run(d)
    return {"dq_rise": r.get("dqr"), "dq_fall": r.get("dqf"), "gq_rise": r.get("gqr"), "gq_fall": r.get("gqf")}


def latch_scan(cell, cond, lat, load, load_net, fanout, slew, capture, kind, v, ts):
    """[(t, captured?)]: kind setup (~v stored, D -> v t before the enable closes), hold (v stored, D
    leaves t after it closes) or pulse (~v stored, D = v, one enable pulse of width t)."""
    tr, h = slew / 0.6, cond.vdd / 2
    d = D.Deck(cond, f"{cell.name} {kind} D {'rise' if v else 'fall'} at {', '.join(f'{t * 1e12:.3f}' for t in ts)} ps "
                     f"(slew {slew * 1e12:g} ps, {fanout} x {load}, read {capture * 1e9:g} ns after)")
    if kind == "setup":
        tg = 0.5e-9 + tr + max(0.0, max(ts))
    elif kind == "hold":
        tg = 0.5e-9 + tr + max(0.0, -min(ts))
    else:
        tg = 2e-9
    reads = []
    for k, t in enumerate(ts):
        if kind == "setup":
            dev, eev, d0, last = [(tg - t, v)], [(tg, 0)], 1 - v, max(tg, tg - t)
        elif kind == "hold":
            dev, eev, d0, last = [(tg + t, 1 - v)], [(tg, 0)], v, max(tg, tg + t)
        else:
            dev, eev, d0, last = [(1.2e-9, v)], [(0.8e-9, 0), (tg, 1), (tg + t, 0)], 1 - v, tg + t
        n = _latch_copy(d, f"s{k}", cell, cond, lat, load, load_net, fanout, dev, eev, d0, 1, tr)
        d.m(f"q{k} find v({n[lat['output']]}) at={last + capture:.6e}")
        reads.append(last + capture)
    d.tran(max(reads) + 20e-12, SCAN_TMAX, method="trap")
    r = D.run(d)
    return [(t, None if r.get(f"q{k}") is None else (r[f"q{k}"] > h) == bool(v)) for k, t in enumerate(ts)]


def latch_power(cell, cond, lat, load, load_net, fanout, slew, freq, periods=4):
    """Supply energy (J) of the last two of `periods` periods: the enable on in each period's first
    half, D changing at three quarters of every period (while the enable is off)."""
    T, tr = 1.0 / freq, slew / 0.6
    d = D.Deck(cond, f"{cell.name} power {freq / 1e6:g} MHz slew {slew * 1e12:g} ps {fanout} x {load}")
    eev = [(k * T + T / 2, 0) for k in range(periods)] + [(k * T, 1) for k in range(1, periods)]
    dev = [(k * T + 3 * T / 4, (k + 1) % 2) for k in range(periods)]
    _latch_copy(d, "p", cell, cond, lat, load, load_net, fanout, dev, eev, 0, 1, tr)
    d.power_meas("p", "e", (periods - 2) * T, periods * T)
    d.tran(periods * T, POWER_TMAX, method="trap")
    r = D.run(d)
    return {"energy": d.energy(r, "p", "e"), "time": 2 * T}


# ----------------------------------------------------------------------------- DC
def dc_sweep(name, cdl, cond, inp, out, step=2e-3):
    """{vtp, vtm, vol, voh} (V) of the schematic netlist, the output unloaded: VT+ / VT- = the input
    where the output crosses VDD/2 on a DC sweep up / down (each point starts from the one before);
    VOL / VOH = the output at the sweeps' ends."""
    net = M.simulable(cdl, name)
    res = {}
    for key, a, b, st in (("up", 0.0, cond.vdd, step), ("down", cond.vdd, 0.0, -step)):
        d = D.Deck(cond, f"{name} DC sweep {inp} {a:g} -> {b:g} V step {abs(st) * 1e3:g} mV")
        d.dut("s", name, net, {inp: "a", out: "y"})
        d.dc_source("a", "a", 0.0)
        d.m(f"x find v(a) when v(y)={cond.vdd / 2:.6g} cross=1")
        d.m(f"e find v(y) at={b:.6g}")
        d.sweep("a", a, b, st)
        res[key] = D.run(d)
    up, down = res["up"], res["down"]
    inv = (up.get("e") or 0) < (down.get("e") or 0)
    return {"vtp": up.get("x"), "vtm": down.get("x"), "vol": up.get("e") if inv else down.get("e"),
            "voh": down.get("e") if inv else up.get("e")}


def leakage(cell, cond, states, lat=None):
    """[(state, W)] in every state (a latch: libexp's written-and-held transient)."""
    if lat:
        return [(st, p) for st, p, _ in E.leakage_latch(cell, cond, lat, states)]
    return [(st, p) for st, p, _ in E.leakage_comb(cell, cond, states)]
