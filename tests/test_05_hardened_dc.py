"""DC proof of the hardened inverters (statement of work, Proof: tying VDD1 to VDD must fail the NST-VB
output-high check) on the netlist written from the Cell records.

Every hardened inverter shows hysteresis above dc.HYST_MIN and VOL below dc.VOL_MAX at tt and ss;
the NST-VB output high reaches VDD within dc.VOH_MARGIN with the measured VDD1 applied; a copy of
the netlist with VDD1 tied to VDD (tests/faults/netlists.py) fails that check, and so does a VDD1 that leaves VOH 0.3-2 mV
past the margin, while one that leaves it 0.3-2 mV inside passes; VDD1 is a fixed point that a
re-measurement confirms; an unknown corner is refused. Each decision (dc.dc_problems, dc.voh_ok,
vdd1.converged, vdd1.static_ok, vdd1.over_limit) has synthetic cases just inside and just past.
"""
import pytest

from conftest import require
from faults import netlists

from ogris.cells import CELLS
from ogris.layout import row
from ogris.sim import dc, spice, vdd1



@pytest.fixture(autouse=True)
def _ngspice():
    require("ngspice")

HARDENED = sorted(n for n, c in CELLS.items() if c.topology in ("st", "nstvb") and c.function == "inv")


@pytest.fixture(scope="module")
def vdd1_tt():
    return vdd1.vdd1_for("tt")[0]


def test_registry():
    assert len(HARDENED) == 8
    for n in HARDENED:
        c = CELLS[n]
        pins = ["A", "Y", "VDD", "VSS"] + (["VDD1"] if c.topology == "nstvb" else [])
        assert [p for p, _ in c.pins] == pins and c.logic == "Y = ~A"
        nets = {t for d in c.devices for t in (d.d, d.g, d.s, d.b)}
        assert {"nx", "ny"} <= nets
        for d in c.devices:
            hi = row.WN_MAX if d.model.endswith("nmos") else row.WP_MAX   # the row template's widest fingers
            assert 300 <= d.w <= hi and d.l == 130 and d.name[:2] in ("MN", "MP")


@pytest.fixture(scope="module")
def vdd1_ss():
    return vdd1.vdd1_for("ss")[0]


# inverters only: a hardened buffer's hardened stage is its output stage, behind a CMOS stage 1
# (ogris/cells_hardened.py, buffer notes); swept at A, the hysteresis it has at n1 is divided by
# stage 1's gain (the ST buffers show 4-10 mV at A in reports/vdd1.md)
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", HARDENED)
def test_hysteresis_and_vol(name, corner, vdd1_tt, vdd1_ss):
    c = CELLS[name]
    r = dc.dc(c, corner, {"tt": vdd1_tt, "ss": vdd1_ss}[corner] if c.has_vdd1 else None)
    print(f"{name} {corner}: VT+={r['vtp']:.3f} VT-={r['vtm']:.3f} hyst={r['hyst'] * 1e3:.0f} mV")
    assert not dc.dc_problems(r), dc.dc_problems(r)


def test_dc_limits_just_inside_and_just_past():
    """Hysteresis above HYST_MIN and VOL below VOL_MAX (both strict, both the stated 50 mV), written
    as literal volts 1 % of the limit either side: hysteresis 50.5 mV passes, 50.0 and 49.5 mV fail;
    VOL 49.5 mV passes, 50.0 and 50.5 mV fail."""
    ok = {"hyst": 0.0505, "vol": 0.0495}
    assert dc.dc_problems(ok) == []
    for r, word in (({**ok, "hyst": 0.0495}, "hysteresis"), ({**ok, "hyst": 0.05}, "hysteresis"),
                    ({**ok, "vol": 0.0505}, "VOL"), ({**ok, "vol": 0.05}, "VOL")):
        bad = dc.dc_problems(r)
        assert len(bad) == 1 and word in bad[0], (r, bad)


def test_largest_input_current_in_both_orders():
    """The datasheet's input-current note is decided on dc.largest_input_current: the largest of both
    sweeps of every corner, whichever sweep and corner hold it."""
    recs = [{"iin_up": 2e-6, "iin_down": 5e-8}, {"iin_up": 1e-8, "iin_down": 7e-6}]
    for rs in (recs, recs[::-1], [{"iin_up": r["iin_down"], "iin_down": r["iin_up"]} for r in recs]):
        assert dc.largest_input_current(rs) == 7e-6, rs


def test_sweep_current_is_the_largest_in_both_sweep_directions():
    """dc.largest_current, the ngspice line behind iin_up and iin_down: on a 1 kOhm resistor the
    current grows along the upward sweep and shrinks along the downward one; both give VDD / 1 kOhm."""
    vdd = spice.CORNERS["tt"][1]
    for sweep in ("0 {vdd} 0.1", "{vdd} 0 -0.1"):
        r = spice.run("va a 0 0\nr1 a 0 1k\n", "tt", f"dc va {sweep}\n{dc.largest_current('i')}\necho \"@@ i $&i\"")
        assert r["i"] == pytest.approx(vdd / 1e3, rel=1e-6), (sweep, r)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voh_margin_just_inside_and_just_past(corner):
    """VDD - VOH <= VOH_MARGIN (the stated 30 mV) at each corner's VDD, as literal volts: 29.7 mV low
    passes, 30.3 mV low fails; a VOH 30 mV above VDD passes (dc.voh_ok says why it cannot happen in DC)."""
    vdd = spice.CORNERS[corner][1]
    assert dc.voh_ok(vdd, vdd - 0.0297) and not dc.voh_ok(vdd, vdd - 0.0303)
    assert dc.voh_ok(vdd, vdd) and dc.voh_ok(vdd, vdd + 0.03)


# VDD1 (V) that leaves the NST-VB x1 output high just inside / just past the margin (found by
# bisection on VDD1 over DC runs; the test asserts that VOH lies 0.3-2 mV from the limit)
VOH_EDGE = {"tt": (1.3407, 1.3375), "ss": (1.2125, 1.2093)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voh_check_flips_at_the_margin(corner):
    """The real check, 0.3-2 mV either side of VDD - VOH_MARGIN (the stated 30 mV): VDD - VOH from 28
    to 29.7 mV passes, from 30.3 to 32 mV fails."""
    cell = CELLS["ogris_nstvb_inv_x1"]
    (ok_in, voh_in, vdd), (ok_out, voh_out, _) = (dc.voh_check(cell, corner, vdd1=v) for v in VOH_EDGE[corner])
    print(f"{corner}: VDD1 {VOH_EDGE[corner]} V -> VDD - VOH {(vdd - voh_in) * 1e3:.2f} / {(vdd - voh_out) * 1e3:.2f} mV")
    assert 0.028 <= vdd - voh_in <= 0.0297 and 0.0303 <= vdd - voh_out <= 0.032, (voh_in, voh_out)
    assert ok_in and not ok_out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_nstvb_voh_and_vdd1_tied_copy(corner):
    """The statement of work's proof: VOH within the margin at the measured VDD1, and the unchanged
    check on a copy of the netlist with VDD1 tied to VDD fails (VOH more than 0.1 V lower)."""
    v1, vth, op = vdd1.vdd1_for(corner)
    vdd = spice.CORNERS[corner][1]
    assert vdd1.static_ok(op), {k: op[k] for k in vdd1.STATIC_CURRENTS}
    # the fixed point, re-measured at the VDD1 returned: the stated 0.5 mV, and VDD1 is stated to
    # 1 mV (vdd1.VDD1_DIGITS 3), so half of that added
    assert vdd1.VDD1_DIGITS == 3
    again = vdd1.driven_vth(vdd1.vth_op(corner, v1))
    assert vdd1.converged(vdd, again, v1, 5e-4 + 0.5e-3), (v1, again)
    for name in ("ogris_nstvb_inv_x1", "ogris_nstvb_inv_x8"):
        ok, voh, _ = dc.voh_check(CELLS[name], corner, vdd1=v1)
        assert ok, f"{name} {corner}: VOH {voh:.4f} V with VDD1 {v1} V"
        bad, voh_tied, _ = dc.voh_check(netlists.vdd1_tied(CELLS[name]), corner, vdd1=v1)
        print(f"{name} {corner}: VOH {voh:.4f} V, with VDD1 tied to VDD {voh_tied:.4f} V")
        assert not bad, f"deliberate test bug not caught: VOH {voh_tied:.4f} V with VDD1 tied to VDD"
        assert voh - voh_tied > 0.1


def test_vdd1_fixed_point_just_inside_and_just_past():
    """The convergence test (strict <) at the stated VDD1_TOL of 0.5 mV, as literal volts: a residual
    of 0.495 mV either way passes, 0.505 mV either way fails; the iteration on a contracting map, and
    one that oscillates (never within the tolerance: it raises), and a tolerance the real iteration
    cannot reach."""
    t = 5e-4
    assert vdd1.converged(1.2, 0.568, 1.768495) and vdd1.converged(1.2, 0.568, 1.767505)
    assert not vdd1.converged(1.2, 0.568, 1.768505) and not vdd1.converged(1.2, 0.568, 1.767495)
    # vth = 0.568 + 0.02 (v - 1.7): the fixed point v = 1.2 + vth is (1.768 - 0.034) / 0.98
    v1, vth, _ = vdd1.fixed_point(lambda v: (0.568 + 0.02 * (v - 1.7), None), 1.2, 1.7)
    assert vdd1.converged(1.2, vth, v1) and v1 == pytest.approx((1.768 - 0.034) / 0.98, abs=t)
    with pytest.raises(RuntimeError, match="did not converge"):
        vdd1.fixed_point(lambda v: (0.568 - (v - 1.768) + 0.01, None), 1.2, 1.7)
    with pytest.raises(RuntimeError, match="did not converge"):
        vdd1.vdd1_for("tt", tol=0.0, iterations=3)


def test_vdd1_takes_the_larger_driven_vth_in_both_orders():
    """VDD1 = VDD + the larger vth of the booster-driven devices (the one that needs the most
    gate overdrive), whichever device holds it."""
    assert vdd1.DRIVEN == ("MN1", "MN2")
    for vths in ((0.552, 0.581), (0.581, 0.552)):
        op = {"vth_MN1": vths[0], "vth_MN2": vths[1], "vds_MN1": 0.9, "vds_MN2": 0.9}
        assert vdd1.driven_vth(op) == 0.581, op


def test_static_current_just_inside_and_just_past():
    """No static current: below STATIC_MAX (the stated 1 nA) in I(VDD) and I(VDD1) at A = 0 and 1, as
    literal amperes: 0.99 nA in every current passes, 1.01 nA in any one of them fails."""
    currents = ("ivdd_a0", "ivdd_a1", "ivdd1_a0", "ivdd1_a1")
    assert set(vdd1.STATIC_CURRENTS) == set(currents)
    ok = dict.fromkeys(currents, 0.99e-9)
    assert vdd1.static_ok(ok)
    for k in currents:
        assert not vdd1.static_ok({**ok, k: 1.01e-9}), k   # the largest current, at every place


def test_oxide_stress_limits_just_inside_and_just_past():
    """|VGS|, |VGD| <= spice.VGS_MAX (1.65 V) and |VDS| <= spice.VDS_MAX (1.5 V), each quantity on its own."""
    assert (spice.VGS_MAX, spice.VDS_MAX) == (1.65, 1.5)
    inside = {"M": (1.6499, 1.6499, 1.4999)}
    assert vdd1.over_limit(inside) == [] and vdd1.over_limit({"M": (1.65, 1.65, 1.5)}) == []
    for k, v in ((0, 1.6501), (1, 1.6501), (2, 1.5001)):
        x = list(inside["M"])
        x[k] = v
        assert vdd1.over_limit({"M": tuple(x), "N": inside["M"]}) == ["M"], (k, v)


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_worst_device_in_both_orders(order):
    """vdd1.worst (the oxide goals' figures, the datasheet's stress): the device with the largest of
    |VGS| and |VGD| and the one with the largest |VDS|, with their margins to the ratings, whichever
    order the devices come in; MP1's smaller gate voltage is larger than MN1's, so taking the
    smaller of VGS/VGD names the wrong device."""
    st = dict(list({"MN1": (1.2, 1.7, 0.3), "MP1": (1.5, 1.4, 1.45), "MN2": (0.1, 0.2, 1.49)}.items())[::order])
    gv, g, sv, s, gm, sm = vdd1.worst(st)
    assert (g, gv, s, sv) == ("MN1", 1.7, "MN2", 1.49)
    assert (gm, sm) == pytest.approx((1.65 - 1.7, 1.5 - 1.49))   # the ratings 1.65 V and 1.5 V


def test_unknown_corner():
    with pytest.raises(ValueError, match=r"typ_1p20V_25C \(tt\), slow_1p08V_125C \(ss\), fast_1p32V_m40C \(ff\)"):
        spice.corner("typical")
    with pytest.raises(ValueError):
        dc.dc(CELLS["ogris_st_inv_x1"], "zz")


# ---- removed and garbled measurements: ngspice's result lines (a stand-in ngspice prints them) ----

NSTVB1 = CELLS["ogris_nstvb_inv_x1"]
DC_LINES = {"vtp": 0.70, "vtm": 0.50, "vol": 0.001, "voh": 1.19, "iin_up": 1e-9, "iin_down": 1e-9}


def _dc(tmp_path, monkeypatch, results):
    from conftest import fake_ngspice
    fake_ngspice(tmp_path / "bin", monkeypatch, results)
    return dc.dc(NSTVB1, "tt", vdd1=1.34)


def _without(d, key):
    return {k: v for k, v in d.items() if k != key}


def test_voh_check_without_its_measurement_fails(tmp_path, monkeypatch):
    """No VOH line from ngspice, a VOH line without its value, or no result at all: one line naming
    it, never a VOH check that passes."""
    assert dc.voh_ok(1.2, _dc(tmp_path, monkeypatch, DC_LINES)["voh"])
    for results in (_without(DC_LINES, "voh"), {**DC_LINES, "voh": ""}):
        with pytest.raises(RuntimeError, match=r"no 'voh'"):
            _dc(tmp_path, monkeypatch, results)
    with pytest.raises(RuntimeError, match="ngspice printed no results"):
        _dc(tmp_path, monkeypatch, "")


def test_a_garbled_voh_measurement_fails(tmp_path, monkeypatch):
    """A VOH value that is not a number raises one line naming it; NaN fails the check."""
    with pytest.raises(RuntimeError, match=r"ngspice result 'voh' is not a number \('1.19.2'"):
        _dc(tmp_path, monkeypatch, {**DC_LINES, "voh": "1.19.2"})
    r = _dc(tmp_path, monkeypatch, {**DC_LINES, "voh": "nan"})
    assert not dc.voh_ok(r["vdd"], r["voh"])


def test_dc_check_without_its_measurement_fails(tmp_path, monkeypatch):
    """No VT- line (so no hysteresis) or no VOL line: one line naming it; a DC record without its
    hysteresis or VOL is one problem, never none."""
    assert dc.dc_problems(_dc(tmp_path, monkeypatch, DC_LINES)) == []
    for k in ("vtm", "vol"):
        with pytest.raises(RuntimeError, match=rf"no '{k}'"):
            _dc(tmp_path, monkeypatch, _without(DC_LINES, k))
    assert dc.dc_problems({"hyst": 0.2}) == ["no vol in the DC record: the DC check cannot be judged"]
    assert dc.dc_problems({}) == ["no hyst and no vol in the DC record: the DC check cannot be judged"]


def test_a_garbled_dc_measurement_fails(tmp_path, monkeypatch):
    """A VOL that is not a number raises one line naming it; a NaN VT- or VOL is a problem."""
    with pytest.raises(RuntimeError, match=r"ngspice result 'vol' is not a number \('1mV'"):
        _dc(tmp_path, monkeypatch, {**DC_LINES, "vol": "1mV"})
    for k, what in (("vtm", "hysteresis"), ("vol", "VOL")):
        bad = dc.dc_problems(_dc(tmp_path, monkeypatch, {**DC_LINES, k: "nan"}))
        assert len(bad) == 1 and bad[0].startswith(what), bad


OP_LINES = {"y_a0": 1.2, **dict.fromkeys(vdd1.STATIC_CURRENTS, 1e-12),
            "vth_MN1": 0.55, "vds_MN1": 1e-3, "vth_MN2": 0.56, "vds_MN2": 1e-3}


def _op(tmp_path, monkeypatch, results):
    from conftest import fake_ngspice
    fake_ngspice(tmp_path / "bin", monkeypatch, results)
    return vdd1.vth_op("tt", 1.76)


def test_vdd1_without_its_vth_fails(tmp_path, monkeypatch):
    """The op point without a driven device's vth: one line naming it (the VDD1 fixed point is
    never taken from the other device alone)."""
    assert _op(tmp_path, monkeypatch, OP_LINES)["vth_MN2"] == 0.56
    with pytest.raises(RuntimeError, match="ngspice printed no vth_MN2"):
        _op(tmp_path, monkeypatch, _without(OP_LINES, "vth_MN2"))
    with pytest.raises(RuntimeError, match="ngspice printed no vth_MN2"):
        vdd1.vdd1_for("tt")


def test_a_garbled_vth_fails(tmp_path, monkeypatch):
    """A vth that is not a number: one line naming it; a NaN vth never converges (raises)."""
    with pytest.raises(RuntimeError, match=r"ngspice result 'vth_MN1' is not a number \('0.55V0'"):
        _op(tmp_path, monkeypatch, {**OP_LINES, "vth_MN1": "0.55V0"})
    _op(tmp_path, monkeypatch, {**OP_LINES, "vth_MN1": "nan", "vth_MN2": "nan"})
    with pytest.raises(RuntimeError, match="did not converge"):
        vdd1.vdd1_for("tt")


def test_static_current_without_its_measurement_fails(tmp_path, monkeypatch):
    """A supply current missing from ngspice's lines, or from the record: one line naming it."""
    assert vdd1.static_ok(_op(tmp_path, monkeypatch, OP_LINES))
    for k in vdd1.STATIC_CURRENTS:
        with pytest.raises(RuntimeError, match=f"ngspice printed no {k}"):
            _op(tmp_path, monkeypatch, _without(OP_LINES, k))
        with pytest.raises(ValueError, match=f"no static current {k} in the op-point record"):
            vdd1.static_ok(_without(OP_LINES, k))


def test_a_garbled_static_current_fails(tmp_path, monkeypatch):
    """A current that is not a number: one line naming it; a NaN in any of the four currents fails
    the check (max() over a NaN would not)."""
    with pytest.raises(RuntimeError, match=r"ngspice result 'ivdd1_a1' is not a number \('1e-12A'"):
        _op(tmp_path, monkeypatch, {**OP_LINES, "ivdd1_a1": "1e-12A"})
    for k in vdd1.STATIC_CURRENTS:
        assert not vdd1.static_ok(_op(tmp_path, monkeypatch, {**OP_LINES, k: "nan"})), k


def _stress_lines():
    cell = vdd1.H.nstvb_inv(1)
    return {**{f"{d.name}.{k}": 1.0 for d in cell.devices for k in ("vgs", "vgd", "vds")}, "yh": 1.2, "yl": 0.0}


def _stress(tmp_path, monkeypatch, results):
    from conftest import fake_ngspice
    fake_ngspice(tmp_path / "bin", monkeypatch, results)
    return vdd1.stress("tt", 1.76)[0]


def test_oxide_stress_without_its_measurement_fails(tmp_path, monkeypatch):
    """A device's |VGD| missing from ngspice's lines: one line naming it; an empty stress record is
    refused (never 'no device over a limit')."""
    lines = _stress_lines()
    assert vdd1.over_limit(_stress(tmp_path, monkeypatch, lines)) == []
    with pytest.raises(RuntimeError, match="ngspice printed no MN1.vgd"):
        _stress(tmp_path, monkeypatch, _without(lines, "MN1.vgd"))
    with pytest.raises(ValueError, match="empty stress record"):
        vdd1.over_limit({})


def test_a_garbled_oxide_stress_fails(tmp_path, monkeypatch):
    """A stress value that is not a number: one line naming it; a NaN |VGS|, |VGD| or |VDS| is over
    its rating."""
    lines = _stress_lines()
    with pytest.raises(RuntimeError, match=r"ngspice result 'MN2.vds' is not a number \('x'"):
        _stress(tmp_path, monkeypatch, {**lines, "MN2.vds": "x"})
    for k in ("vgs", "vgd", "vds"):
        assert vdd1.over_limit(_stress(tmp_path, monkeypatch, {**lines, f"MN1.{k}": "nan"})) == ["MN1"], k


def test_static_current_exactly_on_the_limit_fails():
    """'No static current' is strict: each supply current exactly at the stated 1 nA fails, alone
    among currents of 0.5 nA; all four at 0.5 nA pass."""
    ok = dict.fromkeys(vdd1.STATIC_CURRENTS, 0.5e-9)
    assert vdd1.static_ok(ok)
    for k in vdd1.STATIC_CURRENTS:
        assert not vdd1.static_ok({**ok, k: 1e-9}), k
