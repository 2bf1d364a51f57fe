"""Charge injection, bisection, Monte Carlo and datasheet (statement of work, Method and Proof).

Proofs: the harness finds C x swing on a bare capacitor (2 %) for several C and both polarities;
a latch of two cross-coupled project inverters needs more charge by about C x dV for a capacitor
added on the struck node; Monte Carlo with zero spread returns the nominal answer and is
repeatable with a seed. Plus the pulse equations, LET/SERR arithmetic, polarity/NA rules, net
mapping of an extracted-style netlist, and the one-line errors of the commands.
"""
import argparse
import math
import re

import numpy as np
import pytest

from conftest import require
from ogris.cells import CELLS
from ogris.sim import mc as MC
from ogris.sim import qcrit as Q
from ogris.sim import spice

ngspice = pytest.mark.usefixtures("_ngspice")


@pytest.fixture
def _ngspice():
    require("ngspice")
JOBS = 2


# ---------------------------------------------------------------- pure arithmetic
@pytest.mark.parametrize("pulse", [Q.Pulse(), Q.Pulse.make("dde", td1=20e-12, td2=45e-12),
                                   Q.Pulse.make("de", tr=2e-12, tf=80e-12)])
def test_pulse_charge_matches_numeric_integral(pulse):
    t = np.linspace(0, pulse.td2 + 40 * pulse.tf, 400001)
    i = pulse.current(t, 1e-3)
    q_num = np.trapezoid(i, t)
    assert q_num == pytest.approx(pulse.charge(1e-3), rel=1e-4)
    assert pulse.charge_until(t[-1], 1e-3) == pytest.approx(q_num, rel=1e-4)
    assert pulse.ipk(pulse.charge(2e-4)) == pytest.approx(2e-4)


def test_dde_shape_is_equation_2():
    p = Q.Pulse.make("dde", td1=20e-12, td2=40e-12)
    ipk = 1e-3
    assert p.current(10e-12, ipk) == 0
    t = 30e-12     # between td1 and td2: Ipeak (1 - e^-(t-td1)/tr)
    assert p.current(t, ipk) == pytest.approx(ipk * (1 - math.exp(-(t - 20e-12) / 1e-12)))
    t = 90e-12     # after td2: Ipeak (e^-(t-td2)/tf - e^-(t-td1)/tr)
    assert p.current(t, ipk) == pytest.approx(ipk * (math.exp(-(t - 40e-12) / 50e-12) - math.exp(-70)))
    assert p.q_per_amp == pytest.approx(50e-12 - 1e-12 + 20e-12)


def test_bad_pulses_refused():
    for kw in ({"tr": 60e-12}, {"tr": 0}):
        with pytest.raises(ValueError, match="tr < tf"):
            Q.Pulse.make("de", **kw)
    with pytest.raises(ValueError, match="t_d1 <= t_d2"):
        Q.Pulse.make("dde", td1=50e-12, td2=40e-12)
    with pytest.raises(ValueError, match="allowed: de, dde"):
        Q.Pulse("sq")


def test_let_constant_and_serr():
    k = Q.fc_per_um_per_let()
    assert 10.30 < k < 10.40, k          # the ~10.35 fC/um per MeV cm2/mg of the literature
    assert Q.let_threshold(2 * k, depth_um=2.0) == pytest.approx(1.0)
    assert Q.let_threshold(k, depth_um=0.5) == pytest.approx(2.0)
    assert Q.serr(5.0, 3.0) == pytest.approx(math.exp(-2.0))
    assert Q.serr(5.0, 3.0, qs_fc=2.0) == pytest.approx(math.exp(-1.0))
    with pytest.raises(ValueError):
        Q.let_threshold(1.0, 0)
    assert MC.wilson(0, 20)[0] == 0 and MC.wilson(20, 20)[1] == 1
    lo, hi = MC.wilson(50, 100)
    assert lo == pytest.approx(0.4038, abs=1e-3) and hi == pytest.approx(0.5962, abs=1e-3)


def test_truncated_draws():
    z = MC.draws(2000, 5, seed=7)
    assert np.abs(z).max() <= MC.SIGMAS
    assert 0.9 < z.std() < 1.0            # a normal truncated at 3 sigma has sd 0.986
    assert np.array_equal(z, MC.draws(2000, 5, seed=7))


# ---------------------------------------------------------------- proofs on the harness
def _cap(c, up=False):
    lines = ["* bare capacitor", f"cn n 0 {c:g}", "rn n 0 1e12" if up else "rn n vdd 1e12", "vvdd vdd 0 1.2"]
    return Q.Strike(lines, "n", frozenset("np"), "n", 1.2, (("held", []),), label=f"C={c:g}{' up' if up else ''}")


@ngspice
def test_capacitor_charge_is_c_times_swing():
    """Flip = the node crosses VDD/2 from its rail: Qcrit must be C x VDD/2 within CHARGE_TOL (2 %),
    struck down (NMOS strike, the node held high) and up (PMOS strike, held low)."""
    cases = [(c, False) for c in (1e-15, 4e-15, 16e-15, 64e-15)] + [(4e-15, True)]
    res = Q.pool_map(Q.solve, [_cap(c, up) for c, up in cases], JOBS)
    for (c, up), (r,) in zip(cases, res, strict=True):
        want = c * 0.6 * 1e15
        print(f"C = {c * 1e15:g} fF {'up' if up else 'down'}: Qcrit {r['q']:.4f} fC, C x swing {want:.4f} fC, "
              f"delivered-charge error {r['q_err'] * 100:.3f} %, {r['sims']} sims")
        bad = Q.charge_problems(r, want, "PMOS" if up else "NMOS")
        assert not bad, bad


def _solved(q, strike, tol=0.0025, q_err=0.0):
    """A solved strike as ``solve`` returns it: Qcrit q at the middle of a bracket of relative width tol."""
    hi = 2 * q / (2 - tol)
    return {"status": "ok", "strike": strike, "q": q, "q_lo": hi * (1 - tol), "q_hi": hi, "q_err": q_err}


@pytest.mark.parametrize("strike", ["NMOS", "PMOS"])
def test_charge_proof_limits_just_inside_and_just_past(strike):
    """charge_problems, for each strike direction, at the stated limits as literal fractions: Qcrit
    1.98 % off passes and 2.02 % off fails (CHARGE_TOL 2 %), above and below; a bracket of relative
    width 0.00495 passes and 0.00505 fails (TOL 0.005); a delivered-charge error of ±0.00198 passes
    and ±0.00202 fails (Q_ERR_MAX 0.002). On the limits, where the figures are exact: Qcrit 51 and
    49 fC against 50 fC pass (<= 2 %), a bracket 199-200 fC passes (<= 0.005), a delivered-charge
    error of ±0.002 fails (strict <)."""
    want = 2.4
    for side in (1, -1):
        assert Q.charge_problems(_solved(want * (1 + side * 0.0198), strike), want, strike) == []
        bad = Q.charge_problems(_solved(want * (1 + side * 0.0202), strike), want, strike)
        assert len(bad) == 1 and "Qcrit" in bad[0], bad
        assert Q.charge_problems(_solved(want, strike, q_err=side * 0.00198), want, strike) == []
        bad = Q.charge_problems(_solved(want, strike, q_err=side * 0.00202), want, strike)
        assert len(bad) == 1 and "delivered" in bad[0], bad
    for q in (51.0, 49.0):
        assert Q.charge_problems(_solved(q, strike), 50.0, strike) == [], q
    for q_err in (0.002, -0.002):
        bad = Q.charge_problems(_solved(want, strike, q_err=q_err), want, strike)
        assert len(bad) == 1 and "delivered" in bad[0], bad
    on = {"status": "ok", "strike": strike, "q": 199.5, "q_lo": 199.0, "q_hi": 200.0, "q_err": 0.0}
    assert Q.charge_problems(on, 199.5, strike) == []
    assert Q.charge_problems(_solved(want, strike, tol=0.00495), want, strike) == []
    bad = Q.charge_problems(_solved(want, strike, tol=0.00505), want, strike)
    assert len(bad) == 1 and "bracket" in bad[0], bad
    other = "PMOS" if strike == "NMOS" else "NMOS"
    assert Q.charge_problems(_solved(want, other), want, strike) and Q.charge_problems(
        {**_solved(want, strike), "status": "noflip"}, want, strike)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_charge_error_and_excursion_in_both_orders(order):
    """strike.largest_error (a strike's q_err, the reports' largest delivered-charge error): the
    largest magnitude, whichever simulation holds it, a stopped one (None) left out; strike.excursion
    (what the flip is judged on): the lowest voltage of a node holding high, the highest of one
    holding low, wherever in the window it falls."""
    from ogris.sim import strike
    assert Q.largest_error([1e-4, None, -4e-4, 2e-4][::order]) == 4e-4 and Q.largest_error([None]) is None
    hi, lo = np.array([1.2, 1.19, 0.35, 0.9, 1.2, 1.2]), np.array([0.0, 0.02, 0.85, 0.3, 0.0, 0.0])
    assert strike.excursion(hi[::order], True) == 0.35 and strike.excursion(lo[::order], False) == 0.85


@pytest.mark.parametrize("key", ["q", "q_lo", "q_hi", "q_err"])
def test_charge_proof_with_a_figure_removed_fails_naming_it(key):
    """Removed input: a solved strike without its Qcrit, a bracket end or its delivered-charge error
    (none ran the whole window): one ValueError naming the figure, never a pass."""
    r = _solved(2.4, "NMOS")
    for gone in ({k: v for k, v in r.items() if k != key}, {**r, key: None}):
        with pytest.raises(ValueError, match=f"{key}: missing"):
            Q.charge_problems(gone, 2.4, "NMOS")
    assert Q.charge_problems({"q": 2.4}, 2.4, "NMOS")      # no status: a problem line, no KeyError


@pytest.mark.parametrize("key", ["q", "q_lo", "q_hi", "q_err"])
@pytest.mark.parametrize("bad", [float("nan"), "2.4 fC", float("inf")])
def test_charge_proof_with_a_figure_not_a_number_fails_naming_it(key, bad):
    """Garbled input: a figure of the solved strike that is not a finite number (a NaN Qcrit passed
    the 2 % check before): one ValueError naming it."""
    with pytest.raises(ValueError, match=f"{key}: "):
        Q.charge_problems({**_solved(2.4, "NMOS"), key: bad}, 2.4, "NMOS")


def _latch(c, corner="tt"):
    lib, vdd, temp = spice.corner(corner)
    inv = spice.subckt(CELLS["ogris_cmos_inv_x1"]).strip().splitlines()
    lines = ["* latch of two project inverters", f".lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}",
             f".temp {temp:g}", *inv, "x1 q qb vdd 0 ogris_cmos_inv_x1", "x2 qb q vdd 0 ogris_cmos_inv_x1",
             f"vvdd vdd 0 {vdd:g}", f"cx q 0 {c:g}", f".nodeset v(q)={vdd:g} v(qb)=0"]
    return Q.Strike(lines, "q", frozenset("np"), "q", vdd, (("q=1", []),), mode="final", settle=1e-9,
                    label=f"latch C={c:g}")


@ngspice
def test_latch_qcrit_grows_by_c_dv():
    cs = (0.0, 3e-15, 6e-15, 12e-15)
    res = Q.pool_map(Q.solve, [_latch(c) for c in cs], JOBS)
    assert len(res) == len(cs) and all(len(r) == 1 and r[0]["status"] == "ok" for r in res)
    q = [r[0]["q"] for r in res]
    slopes = [(q[i + 1] - q[i]) * 1e-15 / (cs[i + 1] - cs[i]) for i in range(len(cs) - 1)]
    print("latch Qcrit (fC):", [f"{x:.3f}" for x in q], "dQ/dC (V):", [f"{s:.3f}" for s in slopes])
    # the added charge per farad is a node swing: more than the half swing to the trip point,
    # less than the full supply; and linear in C
    bad = Q.swing_problems(slopes, Q.swing_bounds_pair(spice.corner("tt")[1]), Q.LINEAR_SPREAD)
    assert not bad, bad


# the bounds at VDD 1.2 V as stated, in V: two inverters (0.5 VDD - 50 mV, VDD), N1 (0.4, 1.1) x VDD;
# 1 % inside and 1 % past each bound, as literal slopes
SWING_CASES = {"pair": ((0.55, 1.2), (0.5555, 1.188), (0.5445, 1.212)),
               "cell": ((0.48, 1.32), (0.4848, 1.3068), (0.4752, 1.3332))}


@pytest.mark.parametrize("bounds, kind", [(Q.swing_bounds_pair, "pair"), (Q.swing_bounds_cell, "cell")])
def test_swing_limits_just_inside_and_just_past(bounds, kind):
    """swing_problems with the code's bounds at 1.2 V, as the charge studies call it: a slope 1 %
    of the bound inside each bound passes (strict), on the bound and 1 % past fails (literal slopes
    of SWING_CASES); slopes that spread by 0.099 of the largest pass and by 0.101 fail (the stated
    LINEAR_SPREAD of 10 %, passed in as the studies pass it), and by exactly 0.1 (0.625 and 0.5625 V,
    strict) fail."""
    (lo_at, hi_at), inside, past = SWING_CASES[kind]
    lo, hi = bounds(1.2)
    assert (lo, hi) == pytest.approx((lo_at, hi_at), abs=1e-12)
    assert Q.swing_problems(list(inside), (lo, hi)) == []
    for x in (past[0], lo, hi, past[1]):
        assert len(Q.swing_problems([x], (lo, hi))) == 1, x
    m = (lo_at + hi_at) / 2
    assert Q.swing_problems([m, m * (1 - 0.099)], (lo * 0.5, hi), Q.LINEAR_SPREAD) == []
    assert len(Q.swing_problems([m, m * (1 - 0.101)], (lo * 0.5, hi), Q.LINEAR_SPREAD)) == 1
    assert len(Q.swing_problems([0.625, 0.5625], (lo * 0.5, hi), Q.LINEAR_SPREAD)) == 1
    assert Q.swing_problems([], (lo, hi)) == ["no slopes"]


def test_swing_check_without_slopes_fails():
    """Removed input: no slopes (none measured, or None) is a problem line, never a pass."""
    for slopes in ([], None, ()):
        assert Q.swing_problems(slopes, Q.swing_bounds_pair(1.2), Q.LINEAR_SPREAD) == ["no slopes"]


@pytest.mark.parametrize("bad", [float("nan"), None, "0.7 V", float("inf")])
def test_swing_check_with_a_slope_not_a_number_fails_naming_it(bad):
    """Garbled input: one slope among good ones that is not a finite number (a Qcrit of no flip
    turned into a slope): one ValueError naming the slope, never a pass."""
    lo, hi = Q.swing_bounds_pair(1.2)
    with pytest.raises(ValueError, match="dQ/dC slope 2 of 3"):
        Q.swing_problems([(lo + hi) / 2, bad, (lo + hi) / 2], (lo, hi), Q.LINEAR_SPREAD)


# ---------------------------------------------------------------- cells
@ngspice
def test_inverter_qcrit_states_and_polarity():
    res, nl = Q.qcrit(CELLS["ogris_cmos_inv_x1"], "tt", "all", jobs=JOBS, extracted=False)
    assert [(r.node, r.state, r.stored, r.strike) for r in res] == [
        ("out", "A=0", "high", "NMOS"), ("out", "A=1", "low", "PMOS")]
    for r in res:
        assert r.status == "ok" and 1.0 < r.q < Q.Q_MAX
        assert Q.bracketed(r.q_lo, r.q_hi) and r.q_lo < r.q < r.q_hi
        assert abs(r.q_err) < 0.002     # Q_ERR_MAX as stated
        assert r.q == pytest.approx(Q.Pulse().charge(r.ipk) * 1e15)


@ngspice
def test_nstvb_output_low_cannot_be_struck():
    """Fig. 3: the NST-VB output has only NMOS drains, so its low state has no PMOS strike: NA."""
    res, _ = Q.qcrit(CELLS["ogris_nstvb_inv_x1"], "tt", ["out", "x"], jobs=JOBS, extracted=False)
    d = {(r.node, r.state): r for r in res}
    assert d[("out", "A=1")].status == "NA" and d[("out", "A=1")].stored == "low"
    assert d[("x", "A=1")].status == "NA"
    assert d[("out", "A=0")].status == "ok"
    assert d[("x", "A=0")].status == "ok" and d[("x", "A=0")].q > d[("out", "A=0")].q
    assert "NA" in d[("out", "A=1")].text()


@ngspice
def test_no_flip_is_reported_not_a_number():
    # the NST-VB x1 at its phase-2 sizes (one 300 nm core finger: the latches' I1): b high, pulled
    # down, MN1/MN2 go off and Y floats high. (At the sizing study's size, 4 fingers of 900 nm, the b
    # strike couples Y down through MN2's gate and flips it at 39 fC, tt.)
    from dataclasses import replace
    from ogris import cells_hardened as H
    c = CELLS["ogris_nstvb_inv_x1"]
    c = replace(c, name="nstvb_inv_x1_phase2", devices=H.nstvb_devices(1, H.NSTVB_W, (1, 1)),
                params={**c.params, "fingers": 1, "booster_fingers": 1})
    res, _ = Q.qcrit(c, "tt", ["b"], jobs=JOBS, extracted=False, qmax=100.0)
    r = {x.state: x for x in res}["A=0"]
    assert r.status == "noflip" and r.q is None
    assert r.text() == "no flip below 100 fC"


def _extracted_style(cell, split=True):
    """The registry netlist rewritten as an extraction would give it: other port order, anonymous
    internal nets, every finger a device of its own (split), parasitic capacitors."""
    pins = [p for p, _ in cell.pins]
    order = pins[::-1]
    ren = {}
    lines = [f"* fake extraction of {cell.name}", f".subckt {cell.name} {' '.join(order)}"]
    k = 0
    for d in cell.devices:
        for n in (d.d, d.g, d.s):
            if n not in pins and n not in ren:
                ren[n] = f"n_{len(ren) + 4}"
        for f in range(d.ng if split else 1):
            k += 1
            t = [ren.get(n, n) for n in (d.d, d.g, d.s, d.b)]
            if f % 2:
                t[0], t[2] = t[2], t[0]
            w, ng = (d.w, 1) if split else (d.w * d.ng, d.ng)
            lines.append(f"Xd{k} {' '.join(t)} {d.model} w={w / 1000:g}u l={d.l / 1000:g}u ng={ng}")
    for i, n in enumerate(ren.values()):
        lines.append(f"Cext_{i} {n} VSS 0.1f")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n", ren


def test_net_mapping_by_connectivity():
    for name in ("ogris_st_inv_x2", "ogris_nstvb_inv_x2"):
        cell = CELLS[name]
        text, ren = _extracted_style(cell)
        nl = Q.netlist_from_text(cell, text, "fake")
        assert len(Q.cell_nets(cell)) >= 3
        for user, reg in Q.cell_nets(cell).items():
            assert nl.nets[user] == ren.get(reg, reg), (name, user)
    # a netlist missing a device cannot be mapped: a clear error, not a guess
    cell = CELLS["ogris_st_inv_x1"]
    text, _ = _extracted_style(cell)
    last = sum(d.ng for d in cell.devices)          # the one finger of MP6, the PMOS feedback device
    broken = "\n".join(l for l in text.splitlines() if not l.startswith(f"Xd{last} "))
    with pytest.raises(RuntimeError, match="cannot map nets"):
        Q.netlist_from_text(cell, broken, "fake")


@ngspice
def test_extracted_style_netlist_gives_the_schematic_answer():
    """Same devices, other port order and net names: the same Qcrit (no capacitors; fingers kept
    together, since split fingers have other junction areas)."""
    cell = CELLS["ogris_st_inv_x2"]
    text, _ = _extracted_style(cell, split=False)
    text = "\n".join(l for l in text.splitlines() if not l.startswith("Cext"))
    nl = Q.netlist_from_text(cell, text, "fake")
    a, _ = Q.qcrit(cell, "tt", ["out", "y"], jobs=JOBS, netlist=nl)
    b, _ = Q.qcrit(cell, "tt", ["out", "y"], jobs=JOBS, extracted=False)
    assert a
    for x, y in zip(a, b, strict=True):
        assert (x.node, x.state, x.status) == (y.node, y.state, y.status)
        if x.status == "ok":
            assert x.q == pytest.approx(y.q, rel=0.005)     # the bracket's stated width TOL


@ngspice
def test_extracted_netlist_qcrit():
    from ogris.verify import pex
    require(str(pex.KPEX))
    cell = CELLS["ogris_st_inv_x1"]
    res, nl = Q.qcrit(cell, "tt", "all", jobs=JOBS, extracted=True)
    assert nl.source.startswith("extracted")
    assert set(nl.nets) == {"out", "x", "y"} and nl.nets["out"] == "Y"
    sch, _ = Q.qcrit(cell, "tt", "all", jobs=JOBS, extracted=False)
    assert res
    for a, b in zip(res, sch, strict=True):
        assert (a.node, a.state, a.stored, a.strike) == (b.node, b.state, b.stored, b.strike)
        if a.node == "out":
            assert a.status == b.status == "ok"
    w, ws = Q.worst(res), Q.worst(sch)
    print(f"st_inv_x1 worst: extracted {w.q:.3f} fC, schematic {ws.q:.3f} fC")
    assert w.q > ws.q        # the layout's capacitance only adds charge to the struck output


# ---------------------------------------------------------------- Monte Carlo
@pytest.fixture(scope="module")
def st_nominal():
    cell = CELLS["ogris_st_inv_x1"]
    tasks, nl, paths = Q.strikes(cell, "tt", ["out"], extracted=False, vth=True)
    rs = Q.pool_map(Q.solve, tasks, JOBS)[0]
    w = Q.worst([Q.to_result(cell.name, "tt", "out", "Y", r) for r in rs])
    return cell, w, paths


@ngspice
def test_mc_zero_spread_returns_the_nominal_answer(st_nominal):
    cell, w, paths = st_nominal
    assert len(w.vth) == len(paths) == len(cell.devices) and all(0.1 < v < 1.0 for v in w.vth)
    hi = MC.mc(cell, "tt", 6, seed=3, spread=0.0, extracted=False, jobs=JOBS, nominal=w)
    lo = MC.mc(cell, "tt", 6, seed=3, spread=0.0, extracted=False, jobs=JOBS, nominal=w, q_fc=w.q_lo)
    assert hi.q_fc == w.q_hi and hi.p == 1.0      # nominally flips at the top of the bracket
    assert lo.p == 0.0                            # and not at its bottom


@ngspice
def test_mc_repeatable_with_a_seed(st_nominal):
    cell, w, _ = st_nominal
    a = MC.mc(cell, "tt", 24, seed=11, extracted=False, jobs=JOBS, nominal=w)
    b = MC.mc(cell, "tt", 24, seed=11, extracted=False, jobs=1, nominal=w)
    print(f"MC st_inv_x1 tt 24 samples: p = {a.p:.3f} CI {a.ci}")
    assert (a.flips, a.p, a.ci) == (b.flips, b.p, b.ci)
    assert 0 < a.flips < 24       # at the critical current the spread decides: some flip, some do not
    assert a.ci[0] <= a.p <= a.ci[1]


# ---------------------------------------------------------------- commands
def _args(add, argv):
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd")
    add(sub)
    return ap.parse_args(argv)


@pytest.mark.parametrize("mod,argv,msg", [
    (Q, ["qcrit", "nstvb_inv_x2", "--node", "q", "--schematic"], "unknown node 'q' for ogris_nstvb_inv_x2; nodes: out, b, bb, x, y"),
    (Q, ["qcrit", "inv_x1", "--corner", "xx", "--schematic"], "unknown corner 'xx'; valid corners: typ_1p20V_25C (tt), slow_1p08V_125C (ss)"),
    (Q, ["qcrit", "nope_x1", "--schematic"], "unknown cell 'nope_x1'"),
    (Q, ["qcrit", "inv_x1", "--tr", "60", "--schematic"], "0 < tr < tf"),
    (Q, ["qcrit", "inv_x1", "--t-d1", "30", "--schematic"], "belong to --pulse dde"),
    (Q, ["qcrit", "tap", "--schematic"], "qcrit takes inverters, buffers and latches"),
    (MC, ["mc", "stinv_x1", "--samples", "0", "--schematic"], "--samples must be >= 1"),
    (MC, ["mc", "stinv_x1", "--corner", "typ", "--schematic"], "unknown corner 'typ'"),
])
def test_bad_input_is_one_line_error(mod, argv, msg, capsys):
    a = _args(mod.add_parser, argv)
    assert mod.run(a) == 2
    err = capsys.readouterr().err.strip()
    assert msg in err and len(err.splitlines()) == 1


def test_schematic_report_refused_in_reports(tmp_path, capsys):
    assert Q.main(["--report", str(spice.ROOT / "reports" / "x.md"), "--schematic"]) == 2
    assert "extracted-netlist report only" in capsys.readouterr().err
    assert not (spice.ROOT / "reports" / "x.md").exists()


@ngspice
def test_kit_corner_names_are_accepted(capsys):
    """Corners carry the kit's names; tt/ss/ff/sf/fs are short forms of the same corners."""
    assert spice.canonical("slow_1p08V_125C") == "ss" and spice.canonical("ff") == "ff"
    out = {}
    for c in ("ss", "slow_1p08V_125C"):
        a = _args(Q.add_parser, ["qcrit", "inv_x1", "--node", "out", "--corner", c, "--schematic", "-j", "2"])
        assert Q.run(a) == 0
        out[c] = [l for l in capsys.readouterr().out.splitlines() if l.startswith("out ")]
    assert out["ss"] == out["slow_1p08V_125C"] and len(out["ss"]) == 2


@ngspice
def test_qcrit_command_prints_each_state(capsys):
    a = _args(Q.add_parser, ["qcrit", "inv_x1", "--node", "out", "--corner", "ss", "--schematic", "-j", "2"])
    assert Q.run(a) == 0
    out = capsys.readouterr().out
    rows = [l for l in out.splitlines() if l.startswith("out ")]
    assert len(rows) == 2 and all(" fC" in r for r in rows)
    assert "mos_ss, VDD 1.08 V, 125 C" in out


@ngspice
def test_mc_command_on_the_st_latch(capsys):
    """The statement of work's command `ogris mc stlat_x1`, on the extracted ST latch at tt (2 samples
    here, 200 in the report's Monte Carlo table): the worst node and state of the nominal study, the
    bounded Vth draws with the seed, and the flip probability with its interval."""
    a = _args(MC.add_parser, ["mc", "stlat_x1", "--samples", "2", "-j", str(JOBS)])
    assert MC.run(a) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ogris_st_lat_x1 at tt (mos_tt, VDD 1.20 V, 25 C); netlist: extracted netlist (klayout-pex" in out
    assert re.search(r"^worst node \w+ Q=[01] \(nominal Qcrit [\d.]+ fC\)", out, re.M), out
    assert "bounded at +/-10 %" in out and "seed 1" in out
    assert re.search(r"^flip probability [\d.]+ % \([0-2]/2 samples\), 95 % CI \[", out, re.M), out


@ngspice
def test_datasheet(tmp_path):
    from ogris.views import datasheet as D
    page = D.datasheet(CELLS["ogris_cmos_inv_x1"], extracted=False, samples=8, jobs=JOBS, out=tmp_path)
    text = page.read_text()
    for s in ("## Devices", "| MN0 | sg13_lv_nmos |", "## Critical charge", "| tt | out |", "| ss | out |",
              "SERR", "LET_th", "Flip probability", "hysteresis"):
        assert s in text, s
    assert (tmp_path / "ogris_cmos_inv_x1_qcrit.png").stat().st_size > 1000
    assert (tmp_path / "ogris_cmos_inv_x1_transient.png").stat().st_size > 1000
    assert sorted(p.name for p in tmp_path.iterdir()) == [
        "ogris_cmos_inv_x1.md", "ogris_cmos_inv_x1_qcrit.png", "ogris_cmos_inv_x1_transient.png"]


@ngspice
def test_kit_cells_in_the_same_charge_study():
    """The kit's cells are struck in the same bench, their nodes named from the kit's CDL: the
    kit inverter sg13g2_inv_1 has our CMOS x1 inverter's device widths, so their worst-node Qcrit
    agree (within 10 %); the kit buffer's internal node is struck too."""
    from ogris import compare
    from ogris.sim import bench
    kit, why = compare.qcrit("sg13g2_inv_1", "tt", JOBS, echo=lambda s: None)
    ours, _ = compare.qcrit("ogris_cmos_inv_x1", "tt", JOBS, echo=lambda s: None)
    assert kit is not None and ours is not None, why
    print(f"worst-node Qcrit tt: sg13g2_inv_1 {kit:.3f} fC, ogris_cmos_inv_x1 {ours:.3f} fC")
    assert compare.qcrit_agrees(ours, kit)
    assert set(Q.cell_nets(bench.kit_cell("sg13g2_buf_2"))) == {"out", "net1"}


def test_kit_qcrit_agreement_just_inside_and_just_past():
    """qcrit_agrees at the stated KIT_QCRIT_TOL of 10 % of ours, as literal fractions: the kit's
    Qcrit 9.9 % above or below ours passes, 10.1 % above or below fails; on the limit (<=), 11 and
    9 fC against our 10 fC, it passes."""
    from ogris import compare
    for side in (1, -1):
        assert compare.qcrit_agrees(17.44, 17.44 * (1 + side * 0.099))
        assert not compare.qcrit_agrees(17.44, 17.44 * (1 + side * 0.101))
    assert compare.qcrit_agrees(10.0, 11.0) and compare.qcrit_agrees(10.0, 9.0)


def test_kit_qcrit_agreement_without_a_qcrit_fails_naming_it():
    """Removed input: either worst-node Qcrit missing (None: the charge study found no flip, or
    no result): one ValueError naming it, never a verdict."""
    from ogris import compare
    for args, word in (((None, 17.44), "of our cell"), ((17.44, None), "of the kit cell")):
        with pytest.raises(ValueError, match=f"worst-node Qcrit {word}: missing"):
            compare.qcrit_agrees(*args)


@pytest.mark.parametrize("bad", [float("nan"), "17.44 fC", float("inf"), True])
def test_kit_qcrit_agreement_with_a_qcrit_not_a_number_fails_naming_it(bad):
    from ogris import compare
    for args, word in (((bad, 17.44), "of our cell"), ((17.44, bad), "of the kit cell")):
        with pytest.raises(ValueError, match=f"worst-node Qcrit {word}: "):
            compare.qcrit_agrees(*args)


def test_ordering_without_its_figures_fails():
    """Removed input: fewer than two worst-node figures (an empty or one-cell ordering was True
    before): ValueError naming the count."""
    for qs in ([], [10.0]):
        with pytest.raises(ValueError, match=f"at least two cells \\(got {len(qs)}\\)"):
            Q.ordered(qs)


@pytest.mark.parametrize("bad", [float("nan"), "10.5", float("inf")])
def test_ordering_with_a_figure_not_a_number_fails_naming_it(bad):
    for k in range(3):
        qs = [10.0, 11.0, 12.0]
        qs[k] = bad
        with pytest.raises(ValueError, match=f"worst-node Qcrit {k + 1} of 3"):
            Q.ordered(qs)


def test_ordering_at_the_limit_and_just_past():
    """qcrit.ordered (CMOS < ST < NST-VB, strict): equal neighbours fail, 0.01 % above passes; None
    when a cell never flips."""
    assert Q.ordered([10.0, 10.001, 11.0]) and Q.ordered([10.0, 11.0, 11.0011])
    for qs in ([10.0, 10.0, 11.0], [10.0, 11.0, 11.0], [10.0, 9.999, 11.0], [10.0, 11.0, 10.999]):
        assert Q.ordered(qs) is False, qs
    assert Q.ordered([10.0, None, 11.0]) is None


def test_strike_arguments_at_their_bounds(monkeypatch):
    """qcrit.strikes refuses a bracket tolerance outside (0, 0.5) and a largest charge <= 0 before it
    builds anything: 0.5 and 0 refused, 0.499 and 0.001 accepted (the run then reaches the netlist,
    stood in for here); Q_max 0 and -1 fC refused, 0.001 fC accepted."""
    class Reached(Exception):
        pass

    def reached(*a, **k):
        raise Reached()
    monkeypatch.setattr(Q, "netlist_for", reached)
    cell = CELLS["ogris_cmos_inv_x1"]
    for tol in (0.5, 0.0, -0.1, 0.6):
        with pytest.raises(ValueError, match=r"tolerance must be in \(0, 0.5\)"):
            Q.strikes(cell, "tt", ["out"], tol=tol)
    for qmax in (0.0, -1.0):
        with pytest.raises(ValueError, match="Q_max must be > 0 fC"):
            Q.strikes(cell, "tt", ["out"], qmax=qmax)
    for kw in ({"tol": 0.499}, {"tol": 0.001}, {"qmax": 0.001}):
        with pytest.raises(Reached):
            Q.strikes(cell, "tt", ["out"], **kw)


def test_an_ordering_of_exactly_two_figures_is_judged():
    """Two cells (a reference and one hardened cell) are the smallest ordering: judged, never refused:
    10 < 10.001 holds, equal or reversed figures do not; one that never flips is undecided."""
    assert Q.ordered([10.0, 10.001]) is True
    assert Q.ordered([10.0, 10.0]) is False and Q.ordered([10.001, 10.0]) is False
    assert Q.ordered([10.0, None]) is None


def _res(node, q, state="A=0", status="ok"):
    return Q.Result("c", "tt", node, node.upper(), state, "high", "NMOS", status, q, qmax=Q.Q_MAX)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_is_the_least_qcrit_in_both_orders(order):
    """qcrit.worst, the one worst-node selector (Liberty's ogris_qcrit_fc, compare, the orderings,
    Monte Carlo's node, the latch report, the sizing study): the smallest Qcrit among the nodes that
    flip, whichever order the nodes come in; nodes that do not flip or cannot be struck never win;
    nothing flips: None. The latch report's cached rows go through the same selector."""
    rs = [_res("out", 21.5), _res("x", 9.75, "A=1"), _res("y", None, status="noflip"), _res("b", 33.0),
          _res("bb", None, status="NA")][::order]
    assert Q.worst(rs) is rs[[r.node for r in rs].index("x")]
    assert Q.worst([r for r in rs if r.status != "ok"]) is None
    from bench import latch_report
    keys = ("node", "net", "state", "stored", "strike", "status", "q", "qmax")
    rows = [{k: getattr(r, k) for k in keys} | {"text": r.text()} for r in rs]
    w = Q.worst(latch_report.results("c", "tt", rows))
    assert (w.node, w.state, w.q) == ("x", "A=1", 9.75)


def _size_inv():
    from bench import size_inv
    return size_inv


def test_sizing_step_and_area_at_the_limit_and_just_past():
    """bench/size_inv.step_ok (each step >= (1 + MARGIN) x the one below at tt and ss, the stated
    MARGIN 5 %) and within_area (<= AREA_MAX x CMOS, the stated 6), as literal factors: a step of
    1.05x and 1.0505x passes, 1.0495x at either corner fails; an area of 6.0x and 5.94x passes,
    6.06x fails."""
    S = _size_inv()
    ref = {"tt": 17.44, "ss": 11.58}
    assert S.CORNERS == ("tt", "ss")
    at = {k: 1.05 * v for k, v in ref.items()}
    assert S.step_ok(at, ref) and S.step_ok({k: 1.0505 * v for k, v in ref.items()}, ref)
    for k in ref:
        assert not S.step_ok({**at, k: 1.0495 * ref[k]}, ref), k
        assert not S.step_ok({**at, k: None}, ref), k
    assert S.within_area(6.0 * 7.26, 7.26) and S.within_area(5.94 * 7.26, 7.26)
    assert not S.within_area(6.06 * 7.26, 7.26)


@pytest.mark.parametrize("order", [1, -1])
def test_sizing_choice_in_both_orders(order):
    """bench/size_inv.choose, whichever order the candidates come in: the ST with the least area that
    steps above CMOS (equal areas: the smaller Qcrit), then the NST-VB with the least area that steps
    above that ST (equal areas: the larger Qcrit); a candidate too close to the step below never wins."""
    S = _size_inv()
    row = lambda name, top, area, tt, ss: {"cell": name, "topology": top, "area": area, "q": {"tt": tt, "ss": ss}}
    rows = [row("st_a", "st", 5.0, 12.0, 10.0), row("st_b", "st", 4.0, 13.0, 11.0), row("st_c", "st", 4.0, 12.5, 10.5),
            row("st_d", "st", 3.0, 10.1, 8.1), row("nst_e", "nstvb", 6.0, 15.0, 13.0),
            row("nst_f", "nstvb", 6.0, 16.0, 14.0), row("nst_g", "nstvb", 7.0, 20.0, 18.0),
            row("nst_h", "nstvb", 5.0, 13.0, 11.0)][::order]
    st, nst = S.choose(rows, {"tt": 10.0, "ss": 8.0}, 1.0)
    assert (st["cell"], nst["cell"]) == ("st_c", "nst_f")


def test_sizing_step_and_area_without_a_figure_fail_naming_it():
    """Removed input: a corner missing from a candidate's or the step below's figures, the step
    below without a Qcrit, an area missing: ValueError naming it (a candidate's None is its no
    flip: it fails the step, as before)."""
    S = _size_inv()
    ref = {"tt": 17.44, "ss": 11.58}
    at = {k: 2 * v for k, v in ref.items()}
    for k in S.CORNERS:
        with pytest.raises(ValueError, match=f"Qcrit at {k}: missing"):
            S.step_ok({c: v for c, v in at.items() if c != k}, ref)
        with pytest.raises(ValueError, match=f"Qcrit at {k}: missing"):
            S.step_ok(at, {c: v for c, v in ref.items() if c != k})
        with pytest.raises(ValueError, match=f"step below at {k}: missing"):
            S.step_ok(at, {**ref, k: None})
    for args, word in (((None, 7.26), "area"), ((40.0, None), "CMOS area")):
        with pytest.raises(ValueError, match=f"{word}: missing"):
            S.within_area(*args)


@pytest.mark.parametrize("bad", [float("nan"), "17.4", float("inf")])
def test_sizing_step_and_area_with_a_figure_not_a_number_fail_naming_it(bad):
    S = _size_inv()
    ref = {"tt": 17.44, "ss": 11.58}
    at = {k: 2 * v for k, v in ref.items()}
    for k in S.CORNERS:
        with pytest.raises(ValueError, match=f"worst-node Qcrit at {k}"):
            S.step_ok({**at, k: bad}, ref)
        with pytest.raises(ValueError, match=f"step below at {k}"):
            S.step_ok(at, {**ref, k: bad})
    for args, word in (((bad, 7.26), "area"), ((40.0, bad), "CMOS area"), ((40.0, 0.0), "CMOS area")):
        with pytest.raises(ValueError, match=word):
            S.within_area(*args)


def test_committed_orderings_are_the_decision_functions():
    """The ordering verdicts of reports/qcrit-inv.md and reports/qcrit-lat.md are what qcrit.ordered
    says of the figures printed beside them (no two printed figures equal, so the rounding decides nothing)."""
    root = spice.ROOT / "reports"
    rows = re.findall(r"^\| x\d+ \| (?:tt|ss) \| \*\*([\d.]+) fC\*\* [^|]*\| \*\*([\d.]+) fC\*\* [^|]*\| "
                      r"\*\*([\d.]+) fC\*\* [^|]*\| (holds|does NOT hold) \|$", (root / "qcrit-inv.md").read_text(), re.M)
    lines = re.findall(r"^- (?:tt|ss): reference < ST < NST-VB \*\*(holds|does NOT hold)\*\* \(([\d.]+) < ([\d.]+) < ([\d.]+) fC",
                       (root / "qcrit-lat.md").read_text(), re.M)
    assert len(rows) == 8 and len(lines) == 2
    for q, word in [(r[:3], r[3]) for r in rows] + [(l[1:], l[0]) for l in lines]:
        q = [float(x) for x in q]
        assert len(set(q)) == 3 and ("holds" if Q.ordered(q) else "does NOT hold") == word, (q, word)
