"""DC proof of the hardened inverters (issue 3) on the netlist written from the Cell records.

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
    """Hysteresis above HYST_MIN and VOL below VOL_MAX (both strict): 1 % of the limit either side."""
    ok = {"hyst": dc.HYST_MIN * 1.01, "vol": dc.VOL_MAX * 0.99}
    assert dc.dc_problems(ok) == []
    for r, word in (({**ok, "hyst": dc.HYST_MIN * 0.99}, "hysteresis"), ({**ok, "hyst": dc.HYST_MIN}, "hysteresis"),
                    ({**ok, "vol": dc.VOL_MAX * 1.01}, "VOL"), ({**ok, "vol": dc.VOL_MAX}, "VOL")):
        bad = dc.dc_problems(r)
        assert len(bad) == 1 and word in bad[0], (r, bad)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voh_margin_just_inside_and_just_past(corner):
    """VDD - VOH <= VOH_MARGIN at each corner's VDD: 29.7 mV low passes, 30.3 mV low fails; a VOH
    above VDD passes (dc.voh_ok says why it cannot happen in DC)."""
    vdd = spice.CORNERS[corner][1]
    m = dc.VOH_MARGIN
    assert dc.voh_ok(vdd, vdd - 0.99 * m) and not dc.voh_ok(vdd, vdd - 1.01 * m)
    assert dc.voh_ok(vdd, vdd) and dc.voh_ok(vdd, vdd + m)


# VDD1 (V) that leaves the NST-VB x1 output high just inside / just past the margin (found by
# bisection on VDD1 over DC runs; the test asserts that VOH lies 0.3-2 mV from the limit)
VOH_EDGE = {"tt": (1.3407, 1.3375), "ss": (1.2125, 1.2093)}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_voh_check_flips_at_the_margin(corner):
    """The real check, 0.3-2 mV either side of VDD - VOH_MARGIN: passes inside, fails past."""
    cell = CELLS["ogris_nstvb_inv_x1"]
    (ok_in, voh_in, vdd), (ok_out, voh_out, _) = (dc.voh_check(cell, corner, vdd1=v) for v in VOH_EDGE[corner])
    print(f"{corner}: VDD1 {VOH_EDGE[corner]} V -> VDD - VOH {(vdd - voh_in) * 1e3:.2f} / {(vdd - voh_out) * 1e3:.2f} mV")
    m = dc.VOH_MARGIN
    assert m - 0.002 <= vdd - voh_in <= 0.99 * m and 1.01 * m <= vdd - voh_out <= m + 0.002, (voh_in, voh_out)
    assert ok_in and not ok_out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_nstvb_voh_and_vdd1_tied_copy(corner):
    """The statement of work's proof: VOH within the margin at the measured VDD1, and the unchanged
    check on a copy of the netlist with VDD1 tied to VDD fails (VOH more than 0.1 V lower)."""
    v1, vth, op = vdd1.vdd1_for(corner)
    vdd = spice.CORNERS[corner][1]
    assert vdd1.static_ok(op), {k: op[k] for k in vdd1.STATIC_CURRENTS}
    # the fixed point, re-measured at the VDD1 returned (stated to 1 mV, so half of that added)
    again = max(vdd1.vth_op(corner, v1)[f"vth_{d}"] for d in vdd1.DRIVEN)
    assert vdd1.converged(vdd, again, v1, vdd1.VDD1_TOL + 0.5 * 10 ** -vdd1.VDD1_DIGITS), (v1, again)
    for name in ("ogris_nstvb_inv_x1", "ogris_nstvb_inv_x8"):
        ok, voh, _ = dc.voh_check(CELLS[name], corner, vdd1=v1)
        assert ok, f"{name} {corner}: VOH {voh:.4f} V with VDD1 {v1} V"
        bad, voh_tied, _ = dc.voh_check(netlists.vdd1_tied(CELLS[name]), corner, vdd1=v1)
        print(f"{name} {corner}: VOH {voh:.4f} V, with VDD1 tied to VDD {voh_tied:.4f} V")
        assert not bad, f"deliberate test bug not caught: VOH {voh_tied:.4f} V with VDD1 tied to VDD"
        assert voh - voh_tied > 0.1


def test_vdd1_fixed_point_just_inside_and_just_past():
    """The convergence test (strict <), the iteration on a contracting map, and one that oscillates
    (never within the tolerance: it raises), and a tolerance the real iteration cannot reach."""
    t = vdd1.VDD1_TOL
    assert vdd1.converged(1.2, 0.568, 1.768 + 0.99 * t) and vdd1.converged(1.2, 0.568, 1.768 - 0.99 * t)
    assert not vdd1.converged(1.2, 0.568, 1.768 + 1.01 * t) and not vdd1.converged(1.2, 0.568, 1.768 - 1.01 * t)
    # vth = 0.568 + 0.02 (v - 1.7): the fixed point v = 1.2 + vth is (1.768 - 0.034) / 0.98
    v1, vth, _ = vdd1.fixed_point(lambda v: (0.568 + 0.02 * (v - 1.7), None), 1.2, 1.7)
    assert vdd1.converged(1.2, vth, v1) and v1 == pytest.approx((1.768 - 0.034) / 0.98, abs=t)
    with pytest.raises(RuntimeError, match="did not converge"):
        vdd1.fixed_point(lambda v: (0.568 - (v - 1.768) + 0.01, None), 1.2, 1.7)
    with pytest.raises(RuntimeError, match="did not converge"):
        vdd1.vdd1_for("tt", tol=0.0, iterations=3)


def test_static_current_just_inside_and_just_past():
    ok = dict.fromkeys(vdd1.STATIC_CURRENTS, 0.99 * vdd1.STATIC_MAX)
    assert vdd1.static_ok(ok)
    for k in vdd1.STATIC_CURRENTS:
        assert not vdd1.static_ok({**ok, k: 1.01 * vdd1.STATIC_MAX}), k


def test_oxide_stress_limits_just_inside_and_just_past():
    """|VGS|, |VGD| <= spice.VGS_MAX (1.65 V) and |VDS| <= spice.VDS_MAX (1.5 V), each quantity on its own."""
    assert (spice.VGS_MAX, spice.VDS_MAX) == (1.65, 1.5)
    inside = {"M": (1.6499, 1.6499, 1.4999)}
    assert vdd1.over_limit(inside) == [] and vdd1.over_limit({"M": (1.65, 1.65, 1.5)}) == []
    for k, v in ((0, 1.6501), (1, 1.6501), (2, 1.5001)):
        x = list(inside["M"])
        x[k] = v
        assert vdd1.over_limit({"M": tuple(x), "N": inside["M"]}) == ["M"], (k, v)


def test_unknown_corner():
    with pytest.raises(ValueError, match=r"typ_1p20V_25C \(tt\), slow_1p08V_125C \(ss\), fast_1p32V_m40C \(ff\)"):
        spice.corner("typical")
    with pytest.raises(ValueError):
        dc.dc(CELLS["ogris_st_inv_x1"], "zz")
