"""The two residuals of the Liberty calibration (reports/liberty-calibration.md) measured: input
capacitance under several definitions (inv_1 A, buf_4 A, dlhq_1 D and GATE), and the setup of
sg13g2_dlhq_1 under our pass/fail criterion and under a D->Q delay push-out criterion, both on the
kit's own SPICE netlist (schematic) at typ, compared with the kit's Liberty. Nothing in the engine
or the libraries changes: our values come from the engine's own benches (``ogris.sim.nldm*``).

    .venv/bin/python bench/calibration_residuals.py [-j 4] [--report reports/calibration-residuals.md]
"""
import math
import re
import statistics
import sys
import time
from pathlib import Path

from liberty_calibration import _groups, kit_lib, kit_tables
from ogris.build import BUILD, ROOT
from ogris.command import Parser, add_jobs
from ogris.provenance import run_line
from ogris.sim import nldm_kit, spice
from ogris.sim.ngspice import engine, pool_map
from ogris.sim.nldm import BISECT_PS, GAP, MOS, T_LEAD, TMAX_C, Bench, Spec, crossing, full_swing, integ, merged, net, ports
from ogris.sim.nldm_comb import comb_arcs, comb_point
from ogris.sim.nldm_latch import Latch, threshold

CORNER = "tt"
PINS = (("sg13g2_inv_1", "A"), ("sg13g2_buf_4", "A"), ("sg13g2_dlhq_1", "D"), ("sg13g2_dlhq_1", "GATE"))
LATCH = "sg13g2_dlhq_1"
KIT_LEF = Path(spice.PDK_ROOT) / spice.PDK / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TMAX_RAMP, RAMP_STEPS = 1e-12, 200   # this script's ramps: maximum step min(1 ps, ramp / 200)
AC_F = 1e6                           # small-signal capacitance: AC at 1 MHz, Im(I) / (2 pi f V)
FINE = 1e-12                         # push-out benches: maximum step (the reference is re-run at FINE / 4)
FAR = 0.5e-9                         # reference D edge: its ramp ends this long before GATE's ramp starts
PUSH = 0.10                          # push-out criterion: D->Q delay at most (1 + PUSH) x the reference


# ----------------------------------------------------------------------------- kit files
def kit_pins(text):
    """{(cell, pin): {cap, rise, fall, rise_range, fall_range, clock}} of every input pin of a kit
    Liberty that states its rise and fall capacitances (pF)."""
    out = {}
    num = lambda key, pb: float(re.search(rf"\b{key} : ([\d.e-]+)", pb).group(1))
    rng = lambda key, pb: tuple(float(x) for x in re.search(rf"{key} \(([^)]*)\)", pb).group(1).split(","))
    for cell, body in _groups(text, "cell"):
        for pin, pb in _groups(body, "pin"):
            if "direction : \"input\"" not in pb or "rise_capacitance :" not in pb:
                continue
            out[(cell, pin)] = {"cap": num("capacitance", pb), "rise": num("rise_capacitance", pb),
                                "fall": num("fall_capacitance", pb), "rise_range": rng("rise_capacitance_range", pb),
                                "fall_range": rng("fall_capacitance_range", pb), "clock": "clock : true" in pb}
    return out


def gate_area(cell, pin):
    """The pin's ANTENNAGATEAREA in the kit's LEF (um2): the gate area it drives."""
    text = KIT_LEF.read_text()
    mac = re.search(rf"^MACRO {cell}\b(.*?)^END {cell}\b", text, re.S | re.M).group(1)
    p = re.search(rf"PIN {pin}\b(.*?)END {pin}\b", mac, re.S).group(1)
    return float(re.search(r"ANTENNAGATEAREA ([\d.]+)", p).group(1))


# ----------------------------------------------------------------------------- input capacitance
def first_stage(spec, pin):
    """The net driven by the pin's own stage: one inverter (a pmos from VDD, an nmos to VSS, both
    gated by the pin) whose drains meet on it."""
    devs = [m.groups()[:6] for m in map(MOS.match, (l.strip() for l in merged(spec.netlist))) if m]
    devs = [d for d in devs if d[2] == pin]
    kinds = sorted(d[5].lower()[-4:] for d in devs)
    outs = {n for d in devs for n in (d[1], d[3]) if n not in ("VDD", "VSS")}
    if kinds != ["nmos", "pmos"] or len(outs) != 1:
        raise RuntimeError(f"{spec.name}: {pin} does not drive one inverter ({devs})")
    return outs.pop()


def held_spec(spec, stage):
    """The cell with the net `stage` made a port driven by a source (a copy of its .subckt)."""
    text = Path(spec.netlist).read_text()
    if stage not in ports(spec.netlist, spec.name):
        text = re.sub(rf"^(\.subckt\s+{spec.name}\s.*)$", rf"\1 {stage}", text, count=1, flags=re.M | re.I)
    out = BUILD / "kit" / f"{spec.name}_held_{stage}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return Spec(spec.name, str(out), spec.inputs + (stage,), tuple(p for p in spec.outputs if p != stage))


def prepare(b, spec, pin, rising):
    """Sets the other inputs for a ramp of `pin` and returns (t1, lead) of that ramp: a comb cell's
    side inputs as in its arc, the ramp from the DC state; the latch's data with its enable high
    (transparent, as d_to_q); its enable with the data low, falling from the DC state (as cin_fall),
    rising after a fast fall GAP before it (the lead-in of g_to_q; D = Q = 0, Q does not move)."""
    v = b.vdd
    if not spec.latch:
        _, others, _, _ = next(a for a in comb_arcs(spec) if a[0] == pin)
        for p, x in others.items():
            b.set_input(p, [(0, x * v), (1, x * v)])
        return T_LEAD, ()
    L = Latch(b, spec.latch)
    if pin == L.d:
        b.set_input(L.g, [(0, v), (1, v)])
        return T_LEAD, ()
    b.set_input(L.d, [(0, 0), (1, 0)])
    if not rising:
        return T_LEAD, ()
    return T_LEAD + L.fast + GAP, ((0, v), (T_LEAD, v), (T_LEAD + L.fast, 0))


def ramp(b, spec, pin, rising, slew, load, hold=None):
    """One linear ramp of `pin` (full swing slew / 0.6; the other inputs by prepare() for the cell's
    `spec`; `load` on the bench's outputs), the transient stopped at the ramp's end; the
    charge the input source delivers over the whole ramp / VDD, over 20-80 % / 0.6 VDD and over
    10-90 % / 0.8 VDD (fF). hold: a net whose source holds it at the level opposite the input's
    starting level (the first stage's output before the ramp)."""
    v, tr = b.vdd, full_swing(slew)
    t1, lead = prepare(b, spec, pin, rising)
    for o in b.spec.outputs:
        b.set_load(o, load)
    if hold:
        b.set_input(hold, [(0, v if rising else 0.0), (1, v if rising else 0.0)])
    v0, v1 = (0.0, v) if rising else (v, 0.0)
    b.set_input(pin, list(lead) + [(t1, v0), (t1 + tr, v1)] if lead else [(0, v0), (t1, v0), (t1 + tr, v1)])
    w = b.tran(t1 + tr, min(TMAX_RAMP, tr / RAMP_STEPS), [f"i(vin_{pin.lower()})"])
    sign = -1 if rising else 1                  # a source's current is counted into its + terminal
    q = lambda a, z: sign * integ(w["time"], w[f"i(vin_{pin.lower()})"], t1 + a * tr, t1 + z * tr) / ((z - a) * v)
    return {"full": q(0, 1) * 1e15, "2080": q(0.2, 0.8) * 1e15, "1090": q(0.1, 0.9) * 1e15}


def ac_cap(b, spec, pin, level):
    """Small-signal capacitance of `pin` (fF) at the DC operating point with it at `level` (the other
    inputs as for a rising ramp): AC at AC_F, -Im(I) / (2 pi f x 1 V)."""
    prepare(b, spec, pin, True)
    b.set_input(pin, [(0, level), (1, level)])
    b.e.cmd(f"alter @vin_{pin.lower()}[acmag] = 1")
    b.e.cmd(f"ac lin 1 {AC_F:g} {AC_F:g}")
    b.e.cmd(f"let cin_im = imag(i(vin_{pin.lower()}))")
    c = -float(b.e.vec("cin_im")[0]) / (2 * math.pi * AC_F) * 1e15
    b.e.cmd("destroy all", check=False)
    b.e.cmd(f"alter @vin_{pin.lower()}[acmag] = 0")
    b.sims += 1
    return c


def engine_cin(b, spec, pin, slew, load):
    """(rise, fall) input capacitance (fF) as the engine measures it for the Liberty
    (liberty.characterize_spec: comb_characterize, latch_characterize), at one slew and load."""
    if not spec.latch:
        r = comb_point(b, next(a for a in comb_arcs(spec) if a[0] == pin), slew, load)
        return r["cin_r"] * 1e3, r["cin_f"] * 1e3
    L = Latch(b, spec.latch)
    if pin == L.d:
        r = L.d_to_q(slew, load)
        return r["cin_r"] * 1e3, r["cin_f"] * 1e3
    return L.g_to_q(slew, load)["cin_r"] * 1e3, L.cin_fall(slew) * 1e3


def cap_task(spec, pin, slews, loads):
    mid, c0 = slews[len(slews) // 2], loads[0]
    b = Bench(engine(), spec, CORNER)
    res = {"a": engine_cin(b, spec, pin, mid, c0)}
    b = Bench(engine(), spec, CORNER)
    both = lambda f: tuple(f(e) for e in (True, False))
    grid = both(lambda e: {(s, c): ramp(b, spec, pin, e, s, c) for s in slews for c in loads})
    res["self"] = tuple(g[(mid, c0)]["full"] for g in grid)
    res["fast"] = tuple(g[(slews[0], c0)]["full"] for g in grid)
    res["2080"] = tuple(g[(mid, c0)]["2080"] for g in grid)
    res["1090"] = tuple(g[(mid, c0)]["1090"] for g in grid)
    res["range"] = tuple((min(x["full"] for x in g.values()), max(x["full"] for x in g.values())) for g in grid)
    res["mean"] = tuple(statistics.mean(x["full"] for x in g.values()) for g in grid)
    ac = [ac_cap(b, spec, pin, lv) for lv in (0.0, b.vdd)]
    res["ac"] = (statistics.mean(ac),) * 2
    sims = b.sims
    stage = first_stage(spec, pin)
    hs = held_spec(spec, stage)
    h = Bench(engine(), hs, CORNER)
    res["held"] = both(lambda e: ramp(h, spec, pin, e, mid, c0, hold=stage)["full"])
    res["stage"] = stage
    res["sims"] = sims + h.sims + 2
    return res


# ----------------------------------------------------------------------------- latch setup
class Recording(Bench):
    """The engine's bench; while `fine` (s) is set, every transient runs with at most that step, also
    returns the vectors `extra`, and is kept as `last`."""
    fine, extra, last = None, (), None

    def tran(self, tstop, tmax, vecs, comb=None):
        if self.fine is None:
            return super().tran(tstop, tmax, vecs, comb)
        self.last = super().tran(tstop, min(tmax, self.fine), list(vecs) + [x for x in self.extra if x not in vecs],
                                 comb)
        return self.last


def dq_delay(L, ds, gs, y, new):
    """D->Q delay (s, D 50 % to Q 50 %) in the engine's constraint bench (Latch._kept: GATE falls, D
    changes to `new` y s after GATE's 50 %), or None when Q keeps its old value."""
    if L._kept(ds, gs, y, new):
        return None
    w, v = L.b.last, L.b.vdd
    td = crossing(w["time"], w[f"v({net(L.d)})"], v / 2, 0.0, bool(new))
    tq = crossing(w["time"], w[f"v({net(L.q)})"], v / 2, 0.0, bool(new))
    return tq - td


def setup_task(spec, new, ds, gs, kit_setup):
    b = Recording(engine(), spec, CORNER)
    L = Latch(b, spec.latch)
    su, ho = L.constraint(ds, gs, new)
    b.e.cmd(f"let cl_q_now = @cl_{L.q.lower()}[capacitance]")
    load = float(b.e.vec("cl_q_now")[0])
    b.fine, b.extra = FINE, (f"v({net(L.d)})",)
    y_far = -(full_swing(gs) / 2 + full_swing(ds) / 2 + FAR)
    ref = dq_delay(L, ds, gs, y_far, new)
    b.fine = FINE / 4
    ref_fine = dq_delay(L, ds, gs, y_far, new)
    b.fine = FINE

    def ok(s):
        d = dq_delay(L, ds, gs, -s, new)
        return d is not None and d <= (1 + PUSH) * ref

    push = threshold(ok, su * 1e-9, su * 1e-9, -y_far, f"{LATCH}: push-out setup (D slew {ds}, GATE slew {gs} ns)")
    d_kit = dq_delay(L, ds, gs, -kit_setup * 1e-9, new)
    return {"pf": su, "hold": ho, "load": load, "push": push * 1e9, "ref": ref, "ref_fine": ref_fine,
            "kit_push": None if d_kit is None else d_kit / ref - 1, "sims": b.sims}


def work(task):
    kind, *args = task
    return cap_task(*args) if kind == "cap" else setup_task(*args)


# ----------------------------------------------------------------------------- report
DEFS = (("a", "(a)", "ours: whole ramp / VDD, middle slew, smallest load (the engine's benches)"),
        ("held", "(b)", "whole ramp / VDD, the first stage's output held by a source (no Miller charge)"),
        ("2080", "(c)", "20-80 % of the ramp / (0.6 VDD)"),
        ("1090", "(c')", "10-90 % of the ramp / (0.8 VDD)"),
        ("ac", "(d)", "small signal, mean of input = 0 and input = VDD"),
        ("fast", "(e1)", "whole ramp / VDD at the fastest slew (CharLib's charge integration default)"),
        ("mean", "(e2)", "whole ramp / VDD, mean over the 7x7 slew x load table"))
TAG = {k: t for k, t, _ in DEFS}
COLS = [(c, p, e) for c, p in PINS for e in ("rise", "fall")]
GATE_FALL = (LATCH, "GATE", "fall")


def cap_table(caps, kit):
    """Markdown rows (fF) and {definition: {(cell, pin, edge): (ours - kit) / kit}}."""
    k = lambda c, p, e: kit[(c, p)][e] * 1e3
    o = lambda key, c, p, e: caps[(c, p)][key][e == "fall"]
    lines = ["| definition | " + " | ".join(f"{c[7:]} {p} {e}" for c, p, e in COLS) + " |",
             "|---" * (len(COLS) + 1) + "|",
             "| kit `rise/fall_capacitance` | " + " | ".join(f"{k(*x):.3f}" for x in COLS) + " |"]
    diffs = {key: {x: o(key, *x) / k(*x) - 1 for x in COLS} for key, _, _ in DEFS}
    for key, tag, label in DEFS:
        lines.append(f"| {tag} {label} | " + " | ".join(f"{o(key, *x):.3f} ({diffs[key][x] * 100:+.0f} %)"
                                                          for x in COLS) + " |")
    lines.append("| kit `rise/fall_capacitance_range` | " + " | ".join(
        "{:.3f}..{:.3f}".format(*(v * 1e3 for v in kit[(c, p)][e + "_range"])) for c, p, e in COLS) + " |")
    lines.append("| (e3) whole ramp / VDD, min..max over the 7x7 table | " + " | ".join(
        "{:.3f}..{:.3f}".format(*caps[(c, p)]["range"][e == "fall"]) for c, p, e in COLS) + " |")
    return lines, diffs


def lib_pattern(lib):
    """Kit-wide: the input pins with an edge whose capacitance is the lower bound of its own range (of
    non-zero width), and those whose `capacitance` is not (rise + fall) / 2 within the 6 printed digits."""
    lo = lambda d: [e for e in ("rise", "fall") if d[e] == d[e + "_range"][0] < d[e + "_range"][1]]
    odd = lambda d: abs(d["cap"] - (d["rise"] + d["fall"]) / 2) > 1e-5 * d["cap"]
    clk = [k for k, d in lib.items() if d["clock"]]
    other = [k for k, d in lib.items() if not d["clock"]]
    return {"clk": len(clk), "clk_lo": [(c, p, e) for c, p in sorted(clk) for e in lo(lib[(c, p)])],
            "clk_odd": sum(odd(lib[k]) for k in clk), "other": len(other),
            "other_lo": sum(bool(lo(lib[k])) for k in other), "other_odd": sum(odd(lib[k]) for k in other)}


def cap_text(caps, lib):
    tab, diffs = cap_table(caps, lib)
    med = lambda key, skip=(): statistics.median(abs(v) for x, v in diffs[key].items() if x not in skip) * 100
    best = min(TAG, key=med)
    best7 = min(TAG, key=lambda key: med(key, (GATE_FALL,)))
    w7 = max((x for x in COLS if x != GATE_FALL), key=lambda x: abs(diffs[best7][x]))
    g, d = caps[(LATCH, "GATE")], caps[(LATCH, "D")]
    kg, kd = lib[(LATCH, "GATE")], lib[(LATCH, "D")]
    area = gate_area(LATCH, "GATE") / gate_area(LATCH, "D")
    low = min(TAG, key=lambda key: g[key][1])
    kb = {x: lib[x[:2]][x[2]] * 1e3 / caps[x[:2]]["held"][x[2] == "fall"] for x in COLS}
    kb7 = [v for x, v in kb.items() if x != GATE_FALL]
    miller = statistics.mean(1 - h / a_ for k in caps for a_, h in zip(caps[k]["a"], caps[k]["held"])) * 100
    rel = lambda i: [caps[(c, p)]["range"][e == "fall"][i] / (lib[(c, p)][e + "_range"][i] * 1e3) - 1
                     for c, p, e in COLS if (c, p, e) != GATE_FALL]
    top = max(abs(caps[k]["range"][i][1] / caps[k]["a"][i] - 1) for k in caps for i in (0, 1)) * 100
    self_dev = max(abs(caps[k]["self"][i] / caps[k]["a"][i] - 1) for k in caps for i in (0, 1)) * 100
    pat = lib_pattern(lib)
    name = lambda x: f"{x[0][7:]} {x[1]} {x[2]}"
    return tab + [
        "", f"Check: this script's whole-ramp charge at the condition of (a) is within {self_dev:.2f} % of the "
        "engine's (a) at all eight points.", "",
        f"Kit-wide (`{kit_lib(CORNER).name}`): of {pat['clk']} clock pins (`clock : true`) with rise and fall "
        f"capacitances, {len(pat['clk_lo'])} state an edge's capacitance equal to the lower bound of its own "
        f"range ({', '.join(name(x) for x in pat['clk_lo'])}), and {pat['clk_odd']} state a `capacitance` that "
        f"is not (rise + fall) / 2; of the {pat['other']} other input pins, {pat['other_lo']} and "
        f"{pat['other_odd']} respectively. dlhq_1 GATE: `capacitance` {kg['cap'] * 1e3:.3f} fF, (rise + fall) / 2 = "
        f"{(kg['rise'] + kg['fall']) / 2 * 1e3:.3f} fF; the fall value its `capacitance` implies "
        f"(2 x capacitance - rise) is {(2 * kg['cap'] - kg['rise']) * 1e3:.3f} fF.", "",
        f"**Conclusion.** Closest to the kit over all eight values: {TAG[best]} (median |diff| {med(best):.0f} %); "
        f"without dlhq_1 GATE fall: {TAG[best7]} (median |diff| {med(best7, (GATE_FALL,)):.0f} %, worst "
        f"{diffs[best7][w7] * 100:+.0f} % at {name(w7)}), against {med('a', (GATE_FALL,)):.0f} % for ours (a). "
        f"Ours is high by the Miller charge of the pin's own inverter: holding that inverter's output (b) takes "
        f"{miller:.0f} % off (a) on average, and the windows (c), (c') that leave out the ramp's ends, where "
        f"little charge flows, come out higher still. The kit's values lie between (b), no Miller charge, and "
        f"(a), all of it: {min(kb7):.2f} to {max(kb7):.2f} x (b) at seven of the eight points, where (e1), the "
        f"fastest ramp, lands too. The kit's ranges say the same: over our 7x7 table (e3) the lower ends are "
        f"within {min(rel(0)) * 100:+.0f} to {max(rel(0)) * 100:+.0f} % of the kit's, the upper ends (within "
        f"{top:.1f} % of (a)) {min(rel(1)) * 100:+.0f} to {max(rel(1)) * 100:+.0f} % above them (GATE fall left "
        f"out). "
        f"None explains dlhq_1 GATE fall: the kit's {kg['fall'] * 1e3:.3f} fF is {kb[GATE_FALL]:.2f} x (b), the "
        f"gate charge of GATE's inverter alone with no Miller charge, below every definition measured here "
        f"(the lowest, {TAG[low]}, gives {g[low][1]:.3f} fF) and below the kit's own D fall "
        f"({kd['fall'] * 1e3:.3f} fF), although GATE drives {area:.2f} x D's gate area (LEF ANTENNAGATEAREA). "
        f"GATE drives the gates of one inverter only (to {caps[(LATCH, 'GATE')]['stage']}); the clock "
        f"inverter behind it and the clocked devices see GATE only through {caps[(LATCH, 'GATE')]['stage']}, so "
        f"they add to GATE's charge only as Miller charge, which (b) leaves out and (a) counts. Our GATE/D ratios follow the area "
        f"((b): rise {g['held'][0] / d['held'][0]:.2f}, fall {g['held'][1] / d['held'][1]:.2f}); the kit's are "
        f"rise {kg['rise'] / kd['rise']:.2f}, fall {kg['fall'] / kd['fall']:.2f}. The kit's GATE fall is the "
        f"lower bound of its own range (as one edge of {len(pat['clk_lo'])} of the kit's {pat['clk']} clock "
        f"pins is) and not the fall value the kit's own `capacitance` implies: a minimum over conditions the "
        f"kit does not state, not a charge of GATE's devices over an edge."]


def setup_text(sets, dsl, gsl):
    allp = list(sets.values())
    st = lambda key: [(r[key] - k) * 1e3 for k, r in allp]
    wst = lambda xs: max(xs, key=abs)
    kps = [r["kit_push"] for _, r in allp if r["kit_push"] is not None]
    keeps = [f"{'rise' if n else 'fall'} [D {ds:g}, GATE {gs:g}]" for (n, ds, gs), (_, r) in sets.items()
             if r["kit_push"] is None]
    gap = lambda new: [(sets[(new, dsl[0], gs)][1]["push"] - sets[(new, dsl[0], gs)][1]["pf"]) * 1e3 for gs in gsl]
    loads_q = "/".join(sorted({f"{r['load'] * 1e12:g}" for _, r in allp}))
    lines = [
        "## 2. Setup of sg13g2_dlhq_1 (ns)", "",
        f"D slews x GATE slews: the kit's {len(dsl)} x {len(gsl)} constraint index. Both criteria run in the "
        "engine's constraint bench (`Latch._kept`: GATE falls, D changes y after GATE's 50 %, Q read after the "
        f"inputs have stopped, Q load {loads_q} pF as set there). **pass/fail** (ours, the engine's "
        "`Latch.constraint`): setup = -(the latest y at which Q takes D), "
        f"{BISECT_PS:g} ps bisection, maximum step {TMAX_C * 1e12:g} ps. **push-out {PUSH * 100:.0f} %**: "
        "setup = -(the latest y at which Q takes D with a D->Q delay (D 50 % to Q 50 %) at most "
        f"{1 + PUSH:g} x the reference, the D->Q delay with D's ramp ending {FAR * 1e9:g} ns before GATE's ramp "
        f"starts); maximum step {FINE * 1e12:g} ps, {BISECT_PS:g} ps bisection. **D->Q push-out at the kit's "
        "setup**: our D->Q delay with D at the kit's setup, over the reference.", "",
        f"| D edge | GATE slew | kit setup | pass/fail (diff, ps) | push-out {PUSH * 100:.0f} % (diff, ps) | "
        "reference D->Q (ps) | D->Q push-out at the kit's setup |", "|---|---|---|---|---|---|---|"]
    for e, new in (("rise", 1), ("fall", 0)):
        for gs in gsl:
            k, r = sets[(new, dsl[0], gs)]
            kp = "Q keeps D's old value" if r["kit_push"] is None else f"{r['kit_push'] * 100:+.1f} %"
            lines.append(f"| {e} | {gs:g} | {k:.4f} | {r['pf']:.4f} ({(r['pf'] - k) * 1e3:+.0f}) | "
                         f"{r['push']:.4f} ({(r['push'] - k) * 1e3:+.0f}) | {r['ref'] * 1e12:.1f} | {kp} |")
    r_fast, r_slow = sets[(1, dsl[0], gsl[0])], sets[(1, dsl[0], gsl[-1])]
    f_fast, f_slow = sets[(0, dsl[0], gsl[0])], sets[(0, dsl[0], gsl[-1])]
    ps = lambda x: f"{x * 1e3:.0f} ps"
    kp = lambda r: f"{r['kit_push'] * 100:+.1f} %"
    lines += [
        "", f"Rows: D slew {dsl[0]:g} ns. Over all {len(allp)} points (D slews "
        f"{', '.join(f'{x:g}' for x in dsl)} ns), ours - kit: pass/fail median {statistics.median(st('pf')):+.0f} ps, "
        f"median |diff| {statistics.median(abs(x) for x in st('pf')):.0f} ps, worst {wst(st('pf')):+.0f} ps; "
        f"push-out {PUSH * 100:.0f} % median {statistics.median(st('push')):+.0f} ps, median |diff| "
        f"{statistics.median(abs(x) for x in st('push')):.0f} ps, worst {wst(st('push')):+.0f} ps. At the kit's "
        f"setup our D->Q delay is pushed out by {min(kps) * 100:+.1f} % to {max(kps) * 100:+.1f} % (median "
        f"{statistics.median(kps) * 100:+.1f} %) at {len(kps)} points"
        + (f"; at {', '.join(keeps)} Q keeps D's old value there." if keeps else ".")
        + f" Pass/fail setup + hold is within {max(abs(r['pf'] + r['hold']) for _, r in allp) * 1e3:.1f} ps of "
        f"zero everywhere. The reference delay moves by at most {max(abs(r['ref'] - r['ref_fine']) for _, r in allp) * 1e12:.2f} "
        f"ps at a {FINE / 4 * 1e12:g} ps step.", "",
        f"**Conclusion.** The setup residual comes from the criterion. For a rising D the two criteria part "
        f"as the GATE slew grows (push-out minus pass/fail at D slew {dsl[0]:g} ns: "
        f"{', '.join(f'{x:.0f}' for x in gap(1))} ps over GATE slews {', '.join(f'{x:g}' for x in gsl)} ns): under "
        f"a slow closing GATE the D->Q delay grows gradually long before the latch stops taking D, so a push-out "
        f"setup grows with the GATE slew, as the kit's does between the fastest and the slowest GATE "
        f"({ps(r_fast[0])} to {ps(r_slow[0])}), while the pass/fail one falls ({ps(r_fast[1]['pf'])} to {ps(r_slow[1]['pf'])}). For a falling D the D->Q delay "
        f"stays within {PUSH * 100:.0f} % until {min(gap(0)):.0f} to {max(gap(0)):.0f} ps before the pass/fail "
        f"boundary, so both criteria and the kit agree within {max(abs(x) for x in [(f[1][k2] - f[0]) * 1e3 for f in (f_fast, f_slow) for k2 in ('pf', 'push')]):.0f} "
        f"ps at GATE slews {gsl[0]:g} and {gsl[-1]:g} ns. A {PUSH * 100:.0f} % push-out brings the median "
        f"|diff| over the {len(allp)} points from {statistics.median(abs(x) for x in st('pf')):.0f} to "
        f"{statistics.median(abs(x) for x in st('push')):.0f} ps but overshoots the kit at slow GATE slews "
        f"({ps(r_slow[1]['push'])} against {ps(r_slow[0])}): at the kit's setup our D->Q delay is pushed out "
        f"by {kp(r_fast[1])} (rise, GATE {gsl[0]:g} ns) up to {kp(r_slow[1])} (rise, GATE {gsl[-1]:g} ns), so the "
        "kit's criterion is not a fixed D->Q push-out on this netlist (its threshold, the delay it watches and "
        "its load are not stated with the kit)."]
    return lines


def main(argv=None):
    ap = Parser(description=__doc__.split("\n\n")[0])
    add_jobs(ap, default=4, help="worker processes (default 4)")
    ap.add_argument("--report", default="reports/calibration-residuals.md")
    a = ap.parse_args(argv)
    text = kit_lib(CORNER).read_text()
    lib = kit_pins(text)
    tabs, _ = kit_tables(text, LATCH)
    slews, loads, _ = next(v for k, v in tabs.items() if k[3] == "cell_rise")
    cons = {e: tabs[("D", "GATE", "setup_falling", f"{e}_constraint")] for e in ("rise", "fall")}
    dsl, gsl, _ = cons["rise"]
    specs = {c: nldm_kit.kit_spec(c, BUILD / "kit") for c, _ in PINS}     # written once, before the pool
    tasks = [("setup", specs[LATCH], new, ds, gs, cons[e][2][i][j]) for j, gs in reversed(list(enumerate(gsl)))
             for e, new in (("rise", 1), ("fall", 0)) for i, ds in enumerate(dsl)]
    tasks += [("cap", specs[c], p, slews, loads) for c, p in PINS]
    t0 = time.time()
    res = pool_map(work, tasks, a.jobs)
    wall = time.time() - t0
    caps = {(t[1].name, t[2]): r for t, r in zip(tasks, res) if t[0] == "cap"}
    sets = {(t[2], t[3], t[4]): (t[5], r) for t, r in zip(tasks, res) if t[0] == "setup"}
    lib_c, vdd, temp = spice.corner(CORNER)
    mid = slews[len(slews) // 2]
    lines = [f"# Calibration residuals: input capacitance and latch setup ({spice.NAMES[CORNER]})", "",
             run_line(f"python bench/calibration_residuals.py -j {a.jobs} --report {a.report}", [CORNER], a.jobs), "",
             f"Generated by `bench/calibration_residuals.py -j {a.jobs}`: {sum(r['sims'] for r in res)} "
             f"transient/AC simulations, {wall:.0f} s wall on {a.jobs} processes. The kit's SPICE netlist "
             f"(schematic, `libs.ref/sg13g2_stdcell/spice`; not the extracted layout), corner {lib_c}, VDD "
             f"{vdd:g} V, {temp:g} C, the engine's deck (`nldm.Bench`, fingers merged), linear input ramps "
             f"(slew = 20-80 % time, full swing = slew / 0.6); kit values from `{kit_lib(CORNER).name}`. The "
             "engine and the libraries are unchanged. Difference = (ours - kit) / kit.", "",
             "## 1. Input capacitance (fF)", "",
             f"Each is a charge the input source delivers, divided by the voltage it spans. Middle slew "
             f"{mid:g} ns and smallest load {loads[0]:g} pF unless stated. Other inputs: dlhq_1 D with GATE "
             "high (transparent); GATE with D low, falling from the DC state GATE = 1 (the engine's "
             f"`cin_fall`), rising after a fast GATE fall {GAP * 1e9:g} ns before (the lead-in of `g_to_q`). (a) "
             "is the engine's own bench (GATE rise: `g_to_q`, where Q switches); (b)-(e) are this script's ramps "
             f"(maximum step min({TMAX_RAMP * 1e12:g} ps, ramp / {RAMP_STEPS})), transient stopped at the ramp's "
             "end. (b) holds the net the pin's own inverter drives ("
             + ", ".join(f"{c[7:]} {p}: {caps[(c, p)]['stage']}" for c, p in PINS)
             + f") at its starting level. (d): AC at {AC_F / 1e6:g} MHz at the DC operating point, "
             "-Im(I) / (2 pi f V). (e1) CharLib (an open-source characterizer) integrates the input current "
             "over the whole ramp at the fastest data slew by default; (e2)/(e3) are the whole-ramp charge over "
             "the kit's 7 slews x 7 loads, for the kit's `capacitance_range` (the bounds an STA tool may use for "
             "early and late analysis).", ""]
    lines += cap_text(caps, lib) + [""] + setup_text(sets, dsl, gsl)
    out = "\n".join(lines) + "\n"
    print(out)
    if a.report:
        (ROOT / a.report).write_text(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
