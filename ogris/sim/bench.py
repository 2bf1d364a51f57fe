"""Post-layout benches on extracted netlists: delay, output slew, dynamic power, leakage, function.

Conditions (SETTINGS, part of every cache key):
- supply/corner from ``ogris.sim.spice.CORNERS``; NST-VB cells get VDD1 = ``vdd1_for(corner)[0]``
  and their supply figures count both VDD and VDD1 (power = VDD*I(VDD) + VDD1*I(VDD1)).
- input: linear ramps, 20-80 % slew ``slew`` (0-100 % in slew/0.6).
- load: ``fanout`` copies of the extracted kit inverter sg13g2_inv_<drive> (their inputs on the
  output, their outputs open, their supply a separate source that is not counted).
- delay: input 50 % to output 50 %, rise (output rising) and fall; slew: output 20-80 %.
  Measured in the second period of a square input at ``freq``, so the start-up is excluded.
- dynamic power: energy drawn from the cell's supplies over that period (one input rise and one
  fall: activity 1 at ``freq``) divided by the period, minus the mean leakage power.
- leakage: supply power (and VDD current) of the cell alone (no receivers) at the DC operating
  point of every input state.
- function: the inputs walk through every state (Gray order and back to the first), ``hold``
  each; at the end of each hold every output must read 1 above ``vhi``*VDD and 0 below
  ``vlo``*VDD, as the cell's Verilog model says (``ogris.views.verilog.truth_table``).
Results are cached as JSON in build/bench/<cell>/ under a hash of the netlists, SETTINGS, the
corner's values, VDD1 and ``ogris.provenance.stamp`` (``cache_key``).
"""
import fcntl
import hashlib
import json
import math
import os
import re
from pathlib import Path

from . import spice
from .. import atomic, provenance, spicefile
from .. import build as B
from ..cells import CELLS, Cell
from ..verify import pex
from ..views import verilog

# ngspice is built with OpenMP; its busy-waiting threads made two decks in parallel on 2 cores
# 25x slower (216 s instead of 8 s for the functional walks). Passive waiting, for the decks OGRIS starts.
os.environ.setdefault("OMP_WAIT_POLICY", "PASSIVE")

SETTINGS = {"slew": 60e-12, "freq": 100e6, "fanout": 4, "tstep": 1e-12, "hold": 2e-9,
            "vlo": 0.2, "vhi": 0.8, "version": 3}
RC_TOL = 0.01      # the bench proof (tests/test_06): an ideal-switch RC inverter's figures within 1 % of their closed forms
C_OUT_MIN = 0.05   # fF: an extraction puts more parasitic capacitance than this on a cell's output
KIT_LOGIC = {"inv": "Y = ~A", "buf": "X = A"}   # the kit's pin names (sg13g2_stdcell.v)
SUPPLIES = {"VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}


KIT_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def kit_devices(name):
    """The devices of a kit cell from the kit's CDL (per-finger width in nm, fingers), so that the
    charge study names and strikes its nodes as it does for the OGRIS cells."""
    from ..model import Dev
    try:
        sub = spicefile.read(KIT_CDL, name)
    except RuntimeError:
        raise ValueError(f"kit cell {name} not in {KIT_CDL}") from None
    if not sub.devices:
        raise ValueError(f"kit cell {name}: no devices in {KIT_CDL}")
    return tuple(Dev(d.inst, d.model, d.d, d.g, d.s, d.b, d.w_nm // d.ng, d.ng, d.l_nm) for d in sub.devices)


# the kit's latches as data: pins, behaviour (enable, active level, data, output) as Cell.sequential,
# and the storage pair (N1, NQ) of the charge study (sg13g2_stdcell.cdl: qint = D through the
# clocked input stage, qint_b its inverse, Q = ~qint_b)
KIT_SEQ = {"dlhq": {"pins": (("D", "in"), ("GATE", "in"), ("Q", "out"), ("VDD", "inout"), ("VSS", "inout")),
                    "sequential": ("GATE", 1, "D", "Q"), "storage": ("qint", "qint_b")}}


def kit_cell(name):
    """A Cell record for a kit cell sg13g2_<function>_<drive> (inv, buf and the latch dlhq are known),
    with its devices from the kit's CDL."""
    m = re.fullmatch(r"sg13g2_(\w+?)_(\d+)", name)
    if m and m.group(1) in KIT_SEQ:
        k = KIT_SEQ[m.group(1)]
        return Cell(name, "kit", "lat", int(m.group(2)), k["pins"], kit_devices(name),
                    params={"storage": k["storage"]}, sequential=k["sequential"])
    if not m or m.group(1) not in KIT_LOGIC:
        raise ValueError(f"unknown kit cell '{name}'; known kit functions: {', '.join([*KIT_LOGIC, *KIT_SEQ])}")
    logic = KIT_LOGIC[m.group(1)]
    return Cell(name, "kit", m.group(1), int(m.group(2)),
                (("A", "in"), (logic.split()[0], "out"), ("VDD", "inout"), ("VSS", "inout")),
                kit_devices(name), logic=logic)


def cell_record(name):
    return CELLS[name] if name in CELLS else kit_cell(name)


def _sha(*parts):
    h = hashlib.sha256()
    for p in parts:
        h.update(p if isinstance(p, bytes) else str(p).encode())
    return h.hexdigest()


# the extraction of a cell (its GDS regenerated from source, kpex when it changed) is the
# extraction adapter's: ogris.verify.pex (the independent Liberty check uses it without this module)
gds_hash, gds_for, extracted = pex.gds_hash, pex.gds_for, pex.extracted


def load_name(cell):
    return f"sg13g2_inv_{cell.drive}"


def _deck(cell, net, load_net, vdd1, sources, fanout):
    """Netlist body: DUT by its .subckt pin names, loads on every output, supplies."""
    pins = pex.pins(net, cell.name)
    dirs = dict(cell.pins)
    missing = [p for p, _ in cell.pins if p not in pins]
    if missing:
        raise RuntimeError(f"{net}: .subckt {cell.name} lacks pins {missing} (has {pins})")
    node = lambda p: SUPPLIES.get(p, p.lower() + "_n")
    body = [f".include {net}", f"xdut {' '.join(node(p) for p in pins)} {cell.name}",
            "vvdd vdd 0 {vdd}", "vload vload 0 {vdd}", *sources]
    if cell.has_vdd1:
        body.append(f"vvdd1 vdd1 0 {vdd1:.4f}")
    if load_net and fanout:
        if str(load_net) != str(net):
            body.insert(0, f".include {load_net}")
        lname = pex.pins(load_net)
        lcell = Path(load_net).read_text().split(".subckt", 1)[1].split()[0]
        for o in (p for p in pins if dirs.get(p) == "out"):
            for k in range(fanout):
                m = {"A": node(o), "Y": f"ld{k}_{o.lower()}", "VDD": "vload", "VSS": "0"}
                body.append(f"xld{k}_{o.lower()} {' '.join(m[p] for p in lname)} {lcell}")
    return "\n".join(body) + "\n", node


MISSING = 1e30   # preset of every measured vector: ngspice leaves it when a meas fails


def _run(body, corner, ctl):
    """spice.run with every ``meas`` vector preset to MISSING after the analysis (a failed meas then
    prints MISSING instead of nothing); results equal to MISSING are dropped."""
    names = [l.split()[2] for l in ctl if l.startswith("meas ")]
    at = next(i for i, l in enumerate(ctl) if l.startswith("meas ")) if names else len(ctl)
    ctl = ctl[:at] + [f"let {n} = {MISSING:g}" for n in names] + ctl[at:]
    return {k: v for k, v in spice.run(body, corner, "\n".join(ctl)).items() if v < MISSING / 10}


def _supply_energy(cell, t0, t1):
    ctl = [f"meas tran q_vdd integ i(vvdd) from={t0} to={t1}", 'echo "@@ q_vdd $&q_vdd"']
    if cell.has_vdd1:
        ctl += [f"meas tran q_vdd1 integ i(vvdd1) from={t0} to={t1}", 'echo "@@ q_vdd1 $&q_vdd1"']
    return ctl


def _ramp(v0, v1, t, tr):
    return f"{t:.4e} {v0} {t + tr:.4e} {v1}"


def arcs(cell, rows, ins, outs):
    """[(input, other input values, output, inverting)]: one toggling arc per input."""
    out = []
    for i in ins:
        for env, res in rows:
            if env[i]:
                continue
            hi = next(r for e, r in rows if e == {**env, i: 1})
            o = next((o for o in outs if res[o] != hi[o]), None)
            if o:
                out.append((i, {k: v for k, v in env.items() if k != i}, o, res[o] == 1))
                break
    return out


def measure(cell, net, corner, load_net=None, settings=None, vdd1=None):
    """Delay/slew/power/leakage of a cell's netlist at a corner (no cache). Returns a dict."""
    s = {**SETTINGS, **(settings or {})}
    vdd = spice.corner(corner)[1]
    ins, outs, rows = verilog.truth_table(verilog.model_text(cell))
    tr, T = s["slew"] / 0.6, 1.0 / s["freq"]
    res = {"corner": corner, "vdd": vdd, "vdd1": vdd1, "settings": s, "arcs": {}}
    v1 = vdd1 or 0.0
    for i, others, o, inv in arcs(cell, rows, ins, outs):
        src = [f"vin_{p.lower()} {p.lower()}_n 0 {vdd * v}" for p, v in others.items()]
        src.append(f"vin_{i.lower()} {i.lower()}_n 0 pulse(0 {vdd} {T / 4} {tr} {tr} {T / 2 - tr} {T})")
        body, node = _deck(cell, net, load_net, vdd1, src, s["fanout"])
        if s.get("cload"):                       # a lumped load (Liberty tables) instead of, or beside, the fan-out
            body += f"cload {node(o)} 0 {s['cload']:g}\n"
        a, y, h = f"v({node(i)})", f"v({node(o)})", vdd / 2
        ctl = [f"tran {s['tstep']} {2 * T} 0 {s['tstep']}",
               f"meas tran t_in_r when {a}={h} rise=2", f"meas tran t_in_f when {a}={h} fall=2",
               f"meas tran t_out_r when {y}={h} rise=2", f"meas tran t_out_f when {y}={h} fall=2",
               f"meas tran t_r20 when {y}={0.2 * vdd} rise=2", f"meas tran t_r80 when {y}={0.8 * vdd} rise=2",
               f"meas tran t_f80 when {y}={0.8 * vdd} fall=2", f"meas tran t_f20 when {y}={0.2 * vdd} fall=2",
               *_supply_energy(cell, T, 2 * T),
               f"meas tran q_in integ i(vin_{i.lower()}) from={T + T / 4 - tr} to={T + 3 * T / 4 - tr}",
               'echo "@@ q_in $&q_in"']
        ctl += [f'echo "@@ {k} ${k}"'.replace("$", "$&") for k in
                ("t_in_r", "t_in_f", "t_out_r", "t_out_f", "t_r20", "t_r80", "t_f80", "t_f20")]
        r = _run(body, corner, ctl)
        need = ("t_in_r", "t_in_f", "t_out_r", "t_out_f", "t_r20", "t_r80", "t_f80", "t_f20", "q_vdd")
        if any(k not in r for k in need):
            raise RuntimeError(f"{cell.name} at {corner}: output never switched on arc {i}->{o} "
                               f"(missing {[k for k in need if k not in r]})")
        e = -vdd * r["q_vdd"] - v1 * r.get("q_vdd1", 0.0)
        res["arcs"][f"{i}->{o}"] = {
            # second period: an inverting output rises after the input falls, falls after it rises
            "delay_rise": r["t_out_r"] - (r["t_in_f"] if inv else r["t_in_r"]),
            "delay_fall": r["t_out_f"] - (r["t_in_r"] if inv else r["t_in_f"]),
            "slew_rise": r["t_r80"] - r["t_r20"], "slew_fall": r["t_f20"] - r["t_f80"],
            "energy_cycle": e, "c_in": -r.get("q_in", 0.0) / vdd}
    # leakage in every input state
    src = [f"vin_{p.lower()} {p.lower()}_n 0 0" for p in ins]
    body, node = _deck(cell, net, load_net, vdd1, src, 0)   # the cell alone: no receivers' gate leakage
    ctl, keys = [], []
    for n, (env, _) in enumerate(rows):
        ctl += [f"alter vin_{p.lower()} = {vdd * v}" for p, v in env.items()]
        ctl += ["op", f"let l{n} = -i(vvdd)", f'echo "@@ ivdd_{n} $&l{n}"']
        keys.append(f"ivdd_{n}")
        if cell.has_vdd1:
            ctl += [f"let m{n} = -i(vvdd1)", f'echo "@@ ivdd1_{n} $&m{n}"']
            keys.append(f"ivdd1_{n}")
    r = spice.run(body, corner, "\n".join(ctl), want=keys)
    leak = []
    for n, (env, _) in enumerate(rows):
        i0, i1 = r[f"ivdd_{n}"], r.get(f"ivdd1_{n}", 0.0)
        leak.append({"state": env, "i_vdd": i0, "i_vdd1": i1, "power": vdd * i0 + v1 * i1})
    res["leakage"] = leak
    res["leak_mean"] = sum(x["power"] for x in leak) / len(leak)
    if res["arcs"]:
        worst = res["arcs"][worst_arc(res["arcs"])]
        res.update({k: worst[k] for k in ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_cycle")})
        res["delay"] = (worst["delay_rise"] + worst["delay_fall"]) / 2
        res["power_dyn"] = worst["energy_cycle"] * s["freq"] - res["leak_mean"]
    return res


def worst_arc(arcs):
    """The name of the slowest arc (largest delay_rise + delay_fall): the cell's delay, slews and energy."""
    return max(arcs, key=lambda k: arcs[k]["delay_rise"] + arcs[k]["delay_fall"])


def read_level(v, vdd, vlo=SETTINGS["vlo"], vhi=SETTINGS["vhi"]):
    """The logic value an output reads: 1 at or above vhi x VDD, 0 at or below vlo x VDD, "X"
    between; None when it was not measured."""
    return None if v is None else 1 if v >= vhi * vdd else 0 if v <= vlo * vdd else "X"


def rc_expected(r_on, c, r_off, vdd, freq):
    """Closed forms of an inverter of ideal switches (on: r_on, off: r_off ohm) driving c (F), in
    the figures of ``measure``: 50 % delay tau ln 2, 20-80 % slew tau ln 4 (tau = r_on c), dynamic
    power c VDD^2 f, leakage VDD^2 / (r_off + r_on) in each input state."""
    tau = r_on * c
    d, sl = tau * math.log(2), tau * math.log(4)
    return {"delay_rise": d, "delay_fall": d, "slew_rise": sl, "slew_fall": sl, "power_dyn": c * vdd ** 2 * freq,
            "leakage": vdd ** 2 / (r_off + r_on)}


def rc_problems(r, want, tol=RC_TOL):
    """Problems (one line each) of a ``measure`` result against ``rc_expected``: every figure and the
    leakage of every input state within tol of its closed form, either side; a figure or state that
    is missing or no number is one too."""
    def off(x, v):
        return not (isinstance(x, (int, float)) and abs(x - v) <= tol * abs(v))

    def fig(x):
        return f"{x:.5g}" if isinstance(x, (int, float)) else repr(x)
    bad = [f"{k} not measured" if k not in r else f"{k} {fig(r[k])}, closed form {v:.5g}"
           for k, v in want.items() if k != "leakage" and (k not in r or off(r[k], v))]
    if not r.get("leakage"):
        bad.append("no leakage state")
    bad += [f"leakage {x.get('state')} {fig(x.get('power'))} W, closed form {want['leakage']:.5g} W"
            for x in r.get("leakage") or [] if off(x.get("power"), want["leakage"])]
    return bad


def output_cap_problems(net, pin, c_min=C_OUT_MIN):
    """Problems of an extracted netlist's parasitics: the C elements on a pin's net add up to more
    than c_min fF; a pin the netlist's .subckt lacks is one problem."""
    if pin not in pex.pins(net):
        return [f"{net}: no pin {pin} in its .subckt (ports {' '.join(pex.pins(net))})"]
    c = sum(v for k, v in pex.caps(net).items() if pin in k)
    return [] if c > c_min else [f"parasitic C on {pin} = {c:.4g} fF, not above {c_min:g} fF"]


def functional(cell, net, corner, load_net=None, settings=None, vdd1=None):
    """{'ok', 'rows': [(state, {out: (expected, volts, read)})], 'error'}: the truth-table walk."""
    s = {**SETTINGS, **(settings or {})}
    vdd = spice.corner(corner)[1]
    ins, outs, rows = verilog.truth_table(verilog.model_text(cell))
    order = [0]
    for k in range(1, 2 ** len(ins)):
        order.append(k ^ (k >> 1))   # Gray code: one input changes at a time
    if len(ins):
        order.append(0)
    table = {tuple(e[p] for p in ins): (e, r) for e, r in rows}
    states = [table[tuple((g >> (len(ins) - 1 - j)) & 1 for j in range(len(ins)))] for g in order]
    hold, tr = s["hold"], s["slew"] / 0.6
    src = []
    for j, p in enumerate(ins):
        pts = [f"0 {vdd * states[0][0][p]}"]
        for k in range(1, len(states)):
            v0, v1 = vdd * states[k - 1][0][p], vdd * states[k][0][p]
            pts.append(_ramp(v0, v1, k * hold, tr))
        src.append(f"vin_{p.lower()} {p.lower()}_n 0 pwl({' '.join(pts)})")
    body, node = _deck(cell, net, load_net, vdd1, src, s["fanout"])
    body = ".option rshunt=1e15\n" + body          # keeps a cut (floating) output solvable
    ctl = [f"tran {s['tstep'] * 10} {len(states) * hold} 0 {s['tstep'] * 20}"]
    for k in range(len(states)):
        for o in outs:
            ctl += [f"meas tran v_{o}_{k} find v({node(o)}) at={(k + 1) * hold - 1e-11}",
                    f'echo "@@ v_{o}_{k} $&v_{o}_{k}"']
    try:
        r = _run(body, corner, ctl)
    except RuntimeError as e:
        return {"ok": False, "rows": [], "error": str(e).splitlines()[0]}
    out, ok = [], True
    for k, (env, exp) in enumerate(states):
        got = {}
        for o in outs:
            v = r.get(f"v_{o}_{k}")
            read = read_level(v, vdd, s["vlo"], s["vhi"])
            got[o] = (exp[o], v, read)
            ok = ok and read == exp[o]
        out.append((env, got))
    return {"ok": ok, "rows": out, "error": ""}


def vdd1_for(cell, corner):
    if not cell.has_vdd1:
        return None
    from . import vdd1
    return vdd1.at(corner)


def cache_key(module, *parts, corner):
    """Key of a bench result: its inputs (netlists, settings, model...), the corner's values
    (section, VDD, temperature) and what made it (``ogris.provenance.stamp`` of the bench's module:
    its code and every module it imports, ngspice, the kit's models, the libm pin)."""
    return _sha(*parts, corner, spice.corner(corner), provenance.stamp(module))[:16]


def cached(kind, name, corner, settings=None, echo=print):
    """measure() or functional() of a cell's extracted netlist, cached in build/bench/<cell>/ (a
    functional walk whose simulation failed is returned, not kept)."""
    cell = cell_record(name)
    s = {**SETTINGS, **(settings or {})}
    spice.corner(corner)
    net = extracted(name, echo=lambda *a: None)
    load = extracted(load_name(cell), echo=lambda *a: None) if s["fanout"] else None
    v1 = vdd1_for(cell, corner)
    key = cache_key(__name__, kind, Path(net).read_text(), load and Path(load).read_text(),
                    json.dumps(s, sort_keys=True), verilog.model_text(cell), v1, corner=corner)
    f = B.BUILD / "bench" / name / f"{kind}_{corner}_{key}.json"
    if f.exists():
        echo(f"{name:24s} {kind:8s} {corner} cached")
        return json.loads(f.read_text())
    echo(f"{name:24s} {kind:8s} {corner} re-run (no result for these netlists/settings)")
    fn = measure if kind == "measure" else functional
    res = fn(cell, net, corner, load, s, v1)
    if not res.get("error"):
        atomic.write_text(f, json.dumps(res, indent=1))
    return res
