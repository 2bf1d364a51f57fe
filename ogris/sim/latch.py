"""Benches of latches (cells with ``Cell.sequential`` = (enable, active level, data, output)):
function against the Verilog model, timing as Table 2 of the document and the kit's Liberty,
dynamic power, leakage per stored state.

Conditions (SETTINGS, part of every cache key), shared with ``ogris.sim.bench``: supply, corner
and VDD1 as there; input ramps of 20-80 % slew ``slew``; output load ``fanout`` extracted kit
inverters sg13g2_inv_1 (their supply not counted). Every time is taken at 50 % of VDD.

- function: the inputs walk the steps of FUNC_STEPS (``step`` each, one input changing per step):
  write 1 and 0 while transparent, follow D while transparent, hold across the enable falling
  with D toggling twice. At the end of each step the output must read as the Verilog model says
  (simulated with Icarus Verilog: the committed model lib/verilog/<cell>.v, the kit's model for
  kit cells), 1 above vhi*VDD, 0 below vlo*VDD.
- D->Q: enable active, D rises and falls: D 50 % to Q 50 %, rise (Q rising) and fall.
- GATE->Q: D set to the opposite of the stored value while the enable is inactive, then the
  enable rises: enable 50 % to Q 50 %, Q rising and Q falling.
- setup / hold to the enable falling, by bisection on the data edge (to ``res``): failure
  criterion: the output is not at the value to capture (on its side of VDD/2) ``capture`` after
  the enable's 50 % point. Setup: the stored value is the opposite, D moves to the new value
  ``t`` before the enable falls; setup = the smallest passing ``t``. Hold: D holds the value to
  capture, then moves away ``t`` after the enable falls; hold = the smallest passing ``t``
  (negative when D may leave before the edge). Both data edges; the figure is the larger.
- minimum enable pulse width: the opposite value stored, D at the new value, one enable pulse of
  width ``w`` (50 % to 50 %); the smallest ``w`` that writes the new value (same criterion).
- dynamic power: the enable a square wave at ``freq`` (50 % duty), D changing once per period
  while the enable is low, so Q toggles once per period (activity: one Q transition and one
  enable period per cycle); supply energy over two periods after two periods of start-up,
  divided by their time, minus the mean leakage power.
- leakage: supply power of the cell alone (no load) in hold (enable inactive) for each stored
  value and each D level, at the DC operating point: a DC sweep of one parameter writes the value
  (enable active), closes the enable, then moves D (the sweep's continuation keeps the state; a
  transient's end was not settled: floating stack nodes of sg13g2_dlhq_1 still leaked 2-10x
  after 8 ns).
Results are cached as JSON in build/bench/<cell>/ (``bench.cache_key``: the inputs, the corner's
values, VDD1, Icarus Verilog's version for the function, klayout's for the area, and
``ogris.provenance.stamp`` of this module).
"""
import json
import os
import shutil
import tempfile
from pathlib import Path

from . import bench, spice
from .nldm_latch import stricter
from .. import atomic, goals, provenance
from .. import build as B
from ..verify import pex
from ..verify.tools import run_stopped

SETTINGS = {"slew": 60e-12, "fanout": 4, "tstep": 1e-12, "step": 1e-9, "vlo": 0.2, "vhi": 0.8,
            "freq": 100e6, "capture": 1.5e-9, "res": 1e-12, "version": 2}
# (data, enable) per step, one change at a time: transparent 0/1, hold across enable falling with
# D toggling, write 0 by the enable, hold 0 with D toggling, write 1, follow D while transparent
FUNC_STEPS = ((0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 0),
              (1, 1), (0, 1), (1, 1), (1, 0), (0, 0))
VERILOG_STOP_S = 300     # the stop of iverilog and of vvp on the functional walk: only against a hang
KIT_VERILOG = Path(spice.PDK_ROOT) / spice.PDK / "libs.ref/sg13g2_stdcell/verilog"


def roles(cell):
    """(enable, active level, data, output) of a latch; ValueError for other cells."""
    seq = getattr(cell, "sequential", ())
    if not seq:
        raise ValueError(f"{cell.name} is not a latch (no Cell.sequential)")
    return seq


# ---------------------------------------------------------------- netlists and decks
def netlist(name, extracted=True):
    """Extracted netlist (cached kpex run) or, for our cells, the registry's schematic netlist."""
    if extracted:
        return bench.extracted(name, echo=lambda *a: None)
    cell = bench.cell_record(name)
    if name not in bench.CELLS:
        raise ValueError(f"{name}: kit cells have no schematic netlist here; use the extracted one")
    p = B.BUILD / "sim" / "schematic" / f"{name}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(spice.subckt(cell))
    os.replace(tmp, p)
    return p


def _pwl(events, vdd, tr):
    """PWL of a logic signal: events = [(t, level)] with the first at t = 0; each change a linear
    ramp of 0-100 % time tr centred on t (so t is the 50 % point)."""
    pts = [f"0 {vdd * events[0][1]:g}"]
    for (t, v), (_, v0) in zip(events[1:], events):
        if v != v0:
            pts.append(f"{t - tr / 2:.5e} {vdd * v0:g} {t + tr / 2:.5e} {vdd * v:g}")
    return f"pwl({' '.join(pts)})"


def _sim(cell, net, corner, waves, tstop, ctl, s, load_net=None, vdd1=None, fanout=None):
    """One transient: waves = {pin: [(t, level)]}; ctl = .control lines after tran. Returns the @@ dict."""
    vdd = spice.corner(corner)[1]
    tr = s["slew"] / 0.6
    src = [f"vin_{p.lower()} {p.lower()}_n 0 {_pwl(ev, vdd, tr)}" for p, ev in waves.items()]
    fo = s["fanout"] if fanout is None else fanout
    body, node = bench._deck(cell, net, load_net, vdd1, src, fo)
    body = ".option rshunt=1e15\n" + body
    full = [f"tran {s['tstep'] * 5:g} {tstop:.5e} 0 {s['tstep'] * 10:g}", *ctl]
    return bench._run(body, corner, full), node


def _read(node, out, times):
    ctl = []
    for k, t in enumerate(times):
        ctl += [f"meas tran v{k} find v({node(out)}) at={t:.5e}", f'echo "@@ v{k} $&v{k}"']
    return ctl


# ---------------------------------------------------------------- function
def verilog_expect(cell, steps, step, timeout=VERILOG_STOP_S):
    """Output level at the end of each step from the cell's Verilog model under Icarus Verilog;
    RuntimeError naming iverilog or vvp when either is stopped after `timeout` seconds."""
    en, _, data, out = roles(cell)
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("iverilog/vvp not on PATH: the functional bench needs Icarus Verilog")
    if cell.topology == "kit":
        srcs = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
    else:
        from ..views import verilog
        f = verilog.VDIR / f"{cell.name}.v"
        if not f.exists():
            raise RuntimeError(f"{cell.name}: no Verilog model lib/verilog/{cell.name}.v to match against")
        srcs = [f]
    ps = round(step * 1e12)
    tb = ["`timescale 1ns/1ps", "module ogris_tb;", f"  reg {data}, {en}; wire {out};",
          f"  {cell.name} dut(.{data}({data}), .{en}({en}), .{out}({out}));", "  initial begin"]
    for d, g in steps:
        tb += [f"    {data} = 1'b{d}; {en} = 1'b{g};", f"    #{ps - 1}e-3;",
               f'    $display("@@ %b", {out});', "    #1e-3;"]
    tb += ["    $finish;", "  end", "endmodule", ""]
    d = Path(tempfile.mkdtemp(prefix="iverilog_", dir=B.BUILD))
    try:
        (d / "tb.v").write_text("\n".join(tb))
        p = run_stopped(["iverilog", "-o", str(d / "a.out"), str(d / "tb.v"), *map(str, srcs)],
                        f"{cell.name}'s Verilog model", timeout, capture_output=True, text=True)
        if p.returncode:
            raise RuntimeError(f"iverilog failed on {cell.name}'s model: {(p.stderr.strip().splitlines() or ['?'])[-1]}")
        p = run_stopped(["vvp", "-n", str(d / "a.out")], f"{cell.name}'s Verilog model", timeout,
                        capture_output=True, text=True)
        got = [l.split()[1] for l in p.stdout.splitlines() if l.startswith("@@")]
    finally:
        shutil.rmtree(d, ignore_errors=True)
    if len(got) != len(steps) or any(g not in "01" for g in got):
        raise RuntimeError(f"{cell.name}: the Verilog model gave {got} for {len(steps)} steps (x/z or missing)")
    return [int(g) for g in got]


def functional(cell, net, corner, load_net=None, settings=None, vdd1=None, steps=FUNC_STEPS):
    """{'ok', 'rows': [(data, enable, expected, volts, read)], 'error'} of the step walk."""
    s = {**SETTINGS, **(settings or {})}
    en, _, data, out = roles(cell)
    vdd = spice.corner(corner)[1]
    T = s["step"]
    expect = verilog_expect(cell, steps, T)
    waves = {data: [(k * T, d) for k, (d, _) in enumerate(steps)], en: [(k * T, g) for k, (_, g) in enumerate(steps)]}
    times = [(k + 1) * T - 10e-12 for k in range(len(steps))]
    try:
        r, node = _sim(cell, net, corner, waves, len(steps) * T, _read(lambda p: p.lower() + "_n", out, times), s,
                       load_net, vdd1)
    except RuntimeError as e:
        return {"ok": False, "rows": [], "error": str(e).splitlines()[0]}
    rows, ok = [], True
    for k, ((d, g), x) in enumerate(zip(steps, expect)):
        v = r.get(f"v{k}")
        read = bench.read_level(v, vdd, s["vlo"], s["vhi"])
        rows.append((d, g, x, v, read))
        ok = ok and read == x
    return {"ok": ok, "rows": rows, "error": ""}


# ---------------------------------------------------------------- timing
# CI judges each latch walk against the `function` row of the charge-study report: a row MISMATCH
# passes only as a miss the goals list (goals.toml latch_function_walk)
WALK_REPORT = "reports/qcrit-lat.md"
WALK_GOAL = "latch_function_walk"




def report_function(root, name, corner):
    """The `function` cell of the latch's row in the bench table under '### <corner>' of
    reports/qcrit-lat.md: 'match' or 'MISMATCH'; ValueError (one line) naming the report, the
    table, the row or the cell when it is missing or holds anything else."""
    p = Path(root) / WALK_REPORT
    if not p.is_file():
        raise ValueError(f"{WALK_REPORT}: no report (bench/latch_report.py writes it); the walks are judged against it")
    found = [(h, rs) for hs, h, rs in goals.tables(p.read_text()) if corner in hs and h[0] == "cell" and "function" in h]
    if len(found) != 1:
        raise ValueError(f"{WALK_REPORT}: {len(found)} tables with a 'function' column under '### {corner}'; expected one")
    header, rows = found[0]
    rows = [r for r in rows if r[0] == name]
    if len(rows) != 1:
        raise ValueError(f"{WALK_REPORT} ### {corner}: {len(rows)} rows of {name}; expected one")
    k = header.index("function")
    said = rows[0][k] if k < len(rows[0]) else ""
    if said not in ("match", "MISMATCH"):
        raise ValueError(f"{WALK_REPORT} ### {corner} {name}: function cell {said!r}; allowed: match, MISMATCH")
    return said


def walk_verdict(name, corner, walk, root=B.ROOT, goals_file=goals.GOALS_FILE):
    """(verdict, line) of a latch's walk (L.functional's result) against its row of the report:
    'match' (the report says match and the walk matches), 'listed miss' (the report says MISMATCH,
    the walk still fails, and the goal latch_function_walk is NOT MET with this row among its
    misses) or 'fail': a mismatch where the report says match, a match where it says MISMATCH
    (the report row is stale), a miss the goal does not list, a walk that did not run."""
    said = report_function(root, name, corner)
    row = f"{WALK_REPORT} ### {corner} {name} ({said})"
    rows = walk.get("rows") or []
    if walk.get("error") or len(rows) != len(FUNC_STEPS):
        why = walk.get("error") or f"{len(rows)} of {len(FUNC_STEPS)} steps"
        return "fail", f"{name} at {corner}: the walk did not run ({why}): neither a match nor a listed miss ({row})"
    wrong = [k for k, r in enumerate(rows) if r[4] != r[2]]
    if walk.get("ok") and not wrong:
        if said == "match":
            return "match", f"{name} at {corner}: matches the Verilog model, as {row}"
        return "fail", f"{name} at {corner}: matches the Verilog model: the report row is stale ({row}); re-run bench/latch_report.py"
    if said == "match":
        return "fail", f"{name} at {corner}: the extracted netlist does not match the Verilog model at step(s) {wrong}; {row}"
    goal = [g for g in goals.load(goals_file) if g.name == WALK_GOAL]
    if len(goal) != 1:
        raise ValueError(f"{Path(goals_file).name}: no goal {WALK_GOAL} to list the miss of {name} at {corner}")
    (v,) = goals.evaluate(goal, root)
    if v.met or f"{name} ({corner})" not in v.where.split(", "):
        return "fail", (f"{name} at {corner}: the walk fails at step(s) {wrong} as {row}, but goal {WALK_GOAL} does not "
                        f"list it ({'met' if v.met else 'NOT MET for ' + v.where})")
    return "listed miss", (f"{name} at {corner}: listed miss: the walk fails at step(s) {wrong} as {row}; goal {WALK_GOAL} "
                           f"NOT MET ({v.where})")


def _delays(cell, net, corner, s, load_net, vdd1):
    en, act, data, out = roles(cell)
    vdd = spice.corner(corner)[1]
    h = vdd / 2
    n = lambda p: f"v({p.lower()}_n)"
    on, off = act, 1 - act
    # D->Q, transparent
    waves = {en: [(0, on)], data: [(0, 0), (1e-9, 1), (3e-9, 0)]}
    ctl = [f"meas tran td_r when {n(data)}={h} rise=1", f"meas tran td_f when {n(data)}={h} fall=1",
           f"meas tran tq_r when {n(out)}={h} rise=1", f"meas tran tq_f when {n(out)}={h} fall=1"]
    ctl += [f'echo "@@ {k} $&{k}"' for k in ("td_r", "td_f", "tq_r", "tq_f")]
    r, _ = _sim(cell, net, corner, waves, 5e-9, ctl, s, load_net, vdd1)
    # GATE->Q: write 0, hold, D=1, enable opens (Q rises); hold, D=0, enable opens (Q falls)
    waves = {en: [(0, on), (1e-9, off), (3e-9, on), (4e-9, off), (6e-9, on)],
             data: [(0, 0), (2e-9, 1), (5e-9, 0)]}
    edge = "rise" if act else "fall"
    ctl = [f"meas tran tg_1 when {n(en)}={h} {edge}=1", f"meas tran tg_2 when {n(en)}={h} {edge}=2",
           f"meas tran tgq_r when {n(out)}={h} rise=1", f"meas tran tgq_f when {n(out)}={h} fall=1"]
    ctl += [f'echo "@@ {k} $&{k}"' for k in ("tg_1", "tg_2", "tgq_r", "tgq_f")]
    g, _ = _sim(cell, net, corner, waves, 7.5e-9, ctl, s, load_net, vdd1)
    need = {"td_r", "td_f", "tq_r", "tq_f"} - set(r) | {"tg_1", "tg_2", "tgq_r", "tgq_f"} - set(g)
    if need:
        raise RuntimeError(f"{cell.name} at {corner}: the output never switched in the delay benches ({sorted(need)})")
    return {"d_q_rise": r["tq_r"] - r["td_r"], "d_q_fall": r["tq_f"] - r["td_f"],
            "g_q_rise": g["tgq_r"] - g["tg_1"], "g_q_fall": g["tgq_f"] - g["tg_2"]}


def _captures(cell, net, corner, s, load_net, vdd1, kind, v, t):
    """True when the value v is held ``capture`` after the enable's closing edge (kind: setup, hold)
    or after the end of one enable pulse of width t (kind: pulse)."""
    en, act, data, out = roles(cell)
    on, off = act, 1 - act
    tg = 2e-9                               # the closing edge (setup/hold) or the pulse's opening edge
    if kind == "setup":                     # ~v stored; D -> v at tg - t
        waves = {en: [(0, on), (tg, off)], data: [(0, 1 - v), (tg - t, v)]}
        end = tg
    elif kind == "hold":                    # v stored and held; D -> ~v at tg + t
        waves = {en: [(0, on), (tg, off)], data: [(0, v), (tg + t, 1 - v)]}
        end = tg
    else:                                   # ~v stored, D = v, one enable pulse of width t
        waves = {en: [(0, on), (0.8e-9, off), (tg, on), (tg + t, off)], data: [(0, 1 - v), (1.2e-9, v)]}
        end = tg + t
    if kind == "setup" and tg - t < 0.2e-9 or kind == "hold" and tg + t < 0.2e-9:
        raise ValueError(f"{kind} bracket reaches the start of the bench ({t:g} s)")
    tend = max(end, max(e[0] for e in waves[data])) + s["capture"]
    r, _ = _sim(cell, net, corner, waves, tend, _read(lambda p: p.lower() + "_n", out, [tend - 1e-12]), s,
                load_net, vdd1)
    vdd = spice.corner(corner)[1]
    if "v0" not in r:
        raise RuntimeError(f"{cell.name} at {corner}: {kind} bench read no output")
    return (r["v0"] > vdd / 2) == bool(v)


def _bisect(ok, lo, hi, res):
    """Smallest t in [lo, hi] with ok(t) (ok monotone: False below, True above), to res."""
    if not ok(hi):
        raise RuntimeError(f"never passes up to {hi * 1e12:g} ps")
    if ok(lo):
        return lo
    while hi - lo > res:
        m = (lo + hi) / 2
        if ok(m):
            hi = m
        else:
            lo = m
    return hi


def measure(cell, net, corner, load_net=None, settings=None, vdd1=None):
    """Delays, setup, hold, minimum pulse width, dynamic power and leakage of a latch netlist."""
    s = {**SETTINGS, **(settings or {})}
    en, act, data, out = roles(cell)
    vdd = spice.corner(corner)[1]
    v1 = vdd1 or 0.0
    res = {"corner": corner, "vdd": vdd, "vdd1": vdd1, "settings": s}
    res.update(_delays(cell, net, corner, s, load_net, vdd1))
    ramp = s["slew"] / 0.6          # a pulse narrower than its own ramps is not a pulse: the bracket starts there
    for kind, lo, hi in (("setup", -0.5e-9, 1.5e-9), ("hold", -1.5e-9, 1.0e-9), ("pulse", ramp + 1e-12, 1.0e-9)):
        for v in (1, 0):
            f = lambda t, kind=kind, v=v: _captures(cell, net, corner, s, load_net, vdd1, kind, v, t)
            try:
                res[f"{kind}_{'rise' if v else 'fall'}"] = _bisect(f, lo, hi, s["res"])
            except RuntimeError as e:
                raise RuntimeError(f"{cell.name} at {corner}: {kind} with D {'rising' if v else 'falling'}: {e}") from None
        res[kind] = stricter((res[f"{kind}_rise"], res[f"{kind}_fall"]))
    # leakage per stored value and D level, in hold, the cell alone: a DC sweep of one parameter x
    # (continuation keeps the written state): x 0 -> 0.5 closes the enable, 0.5 -> 1 moves D to its level
    leak = []
    ramp = lambda e: f"max(0, min(1, {e}))"
    for q in (0, 1):
        for d in (0, 1):
            close = ramp("1 - 2 * v(x)") if act else ramp("2 * v(x)")
            move = ramp("2 * v(x) - 1")
            dv = f"({q} + ({d} - {q}) * {move})"
            src = ["vx x 0 0", f"bin_{en.lower()} {en.lower()}_n 0 v={{vdd}} * {close}",
                   f"bin_{data.lower()} {data.lower()}_n 0 v={{vdd}} * {dv}"]
            body, node = bench._deck(cell, net, None, vdd1, src, 0)
            # rshunt as in _sim: without it the ST latch's extracted netlist (guard-ring layout, tt,
            # Q = 0) gave a DC sweep with i(vvdd) of 1e22 A at every point while Q read right
            body = ".option rshunt=1e15\n" + body
            ctl = ["dc vx 0 1 0.01", "meas dc i0 find i(vvdd) at=1", 'echo "@@ i0 $&i0"',
                   f"meas dc vq find v({node(out)}) at=1", 'echo "@@ vq $&vq"']
            if cell.has_vdd1:
                ctl += ["meas dc i1 find i(vvdd1) at=1", 'echo "@@ i1 $&i1"']
            r = bench._run(body, corner, ctl)
            if "vq" not in r or (r["vq"] > vdd / 2) != bool(q):
                raise RuntimeError(f"{cell.name} at {corner}: leakage bench lost the stored {q} (Q {r.get('vq')})")
            i0, i1 = -r["i0"], -r.get("i1", 0.0)
            leak.append({"state": {out: q, data: d, en: 1 - act}, "i_vdd": i0, "i_vdd1": i1, "power": vdd * i0 + v1 * i1})
    res["leakage"] = leak
    res["leak_mean"] = sum(x["power"] for x in leak) / len(leak)
    # dynamic power: enable clocked at freq, D changing once per period while the enable is low
    T = 1 / s["freq"]
    n_per = 4
    ev_en = [(0, act)] + [(k * T + T / 2, 1 - act) for k in range(n_per)]
    ev_en = sorted(ev_en + [(k * T, act) for k in range(1, n_per)])
    ev_d = [(0, 0)] + [(k * T + 3 * T / 4, (k + 1) % 2) for k in range(n_per)]
    ctl = [f"meas tran q_vdd integ i(vvdd) from={2 * T:.4e} to={4 * T:.4e}", 'echo "@@ q_vdd $&q_vdd"']
    if cell.has_vdd1:
        ctl += [f"meas tran q_vdd1 integ i(vvdd1) from={2 * T:.4e} to={4 * T:.4e}", 'echo "@@ q_vdd1 $&q_vdd1"']
    ctl += [f"meas tran nq when v({out.lower()}_n)={vdd / 2} cross=LAST", 'echo "@@ nq $&nq"']
    r, _ = _sim(cell, net, corner, {en: ev_en, data: ev_d}, n_per * T, ctl, s, load_net, vdd1)
    e = -vdd * r["q_vdd"] - v1 * r.get("q_vdd1", 0.0)
    res["energy_2T"] = e
    res["power_dyn"] = e / (2 * T) - res["leak_mean"]
    res["q_last_cross"] = r.get("nq")
    return res


def vdd1_for(cell, corner):
    return bench.vdd1_for(cell, corner)


def cached(kind, name, corner, settings=None, extracted=True, echo=print):
    """measure() or functional() of a latch's netlist, cached in build/bench/<cell>/."""
    cell = bench.cell_record(name)
    roles(cell)
    s = {**SETTINGS, **(settings or {})}
    spice.corner(corner)
    net = netlist(name, extracted)
    load = bench.extracted(bench.load_name(cell), echo=lambda *a: None) if s["fanout"] else None
    model = ""
    if kind == "functional":          # the expected levels come from the model under Icarus Verilog
        model = provenance.iverilog()
        if cell.topology != "kit":    # (the kit's model is in the stamp's kit files)
            from ..views import verilog
            f = verilog.VDIR / f"{cell.name}.v"
            model += "\n" + (f.read_text() if f.exists() else "")
    v1 = vdd1_for(cell, corner)
    key = bench.cache_key(__name__, "latch", kind, Path(net).read_text(), load and Path(load).read_text(),
                          json.dumps(s, sort_keys=True), model, v1, provenance.klayout(), corner=corner)
    f = B.BUILD / "bench" / name / f"latch_{kind}_{corner}_{key}.json"
    if f.exists():
        echo(f"{name:24s} {kind:10s} {corner} cached")
        return json.loads(f.read_text())
    echo(f"{name:24s} {kind:10s} {corner} re-run")
    if kind == "measure":
        res = measure(cell, net, corner, load, s, v1)
        if extracted:
            gds = pex.KIT_GDS if cell.topology == "kit" else B.gds_path(name)
            res["area"] = pex.area(gds, name)
    else:
        res = functional(cell, net, corner, load, s, v1)
    res["netlist"] = str(net)
    if not res.get("error"):          # a walk whose simulation failed is returned, not kept
        atomic.write_text(f, json.dumps(res, indent=1))
    return res
