"""DC proof of the hardened inverters (issue 3) on the netlist written from the Cell records.

Every hardened inverter shows hysteresis of at least HYST_MIN at tt; the NST-VB output high
reaches VDD within dc.VOH_MARGIN with the measured VDD1 applied; the planted fault (VDD1 tied
to VDD) fails that check; an unknown corner is refused.
"""
import pytest

from conftest import require

from ogris.cells import CELLS
from ogris.sim import dc, spice, vdd1



@pytest.fixture(autouse=True)
def _ngspice():
    require("ngspice")

HYST_MIN = 0.05   # V
VOL_MAX = 0.05    # V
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
            hi = 1000 if d.model.endswith("nmos") else 1220   # the row template's WN_MAX / WP_MAX
            assert 300 <= d.w <= hi and d.l == 130 and d.name[:2] in ("MN", "MP")


@pytest.mark.parametrize("name", HARDENED)
def test_hysteresis_tt(name, vdd1_tt):
    c = CELLS[name]
    r = dc.dc(c, "tt", vdd1_tt if c.has_vdd1 else None)
    print(f"{name} tt: VT+={r['vtp']:.3f} VT-={r['vtm']:.3f} hyst={r['hyst'] * 1e3:.0f} mV")
    assert r["hyst"] > HYST_MIN
    assert r["vol"] < VOL_MAX


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_nstvb_voh_and_planted_fault(corner):
    v1, vth, op = vdd1.vdd1_for(corner)
    vdd = spice.CORNERS[corner][1]
    assert v1 == pytest.approx(vdd + vth, abs=1e-3)
    assert max(op[k] for k in ("ivdd_a0", "ivdd_a1", "ivdd1_a0", "ivdd1_a1")) < 1e-9  # no static current
    for name in ("ogris_nstvb_inv_x1", "ogris_nstvb_inv_x8"):
        ok, voh, _ = dc.voh_check(CELLS[name], corner, vdd1=v1)
        assert ok, f"{name} {corner}: VOH {voh:.4f} V with VDD1 {v1} V"
        bad, voh_tied, _ = dc.voh_check(CELLS[name], corner, tie_vdd1=True)
        assert not bad, f"planted fault not caught: VOH {voh_tied:.4f} V with VDD1 tied to VDD"
        assert voh - voh_tied > 0.1


def test_unknown_corner():
    with pytest.raises(ValueError, match=r"typ_1p20V_25C \(tt\), slow_1p08V_125C \(ss\), fast_1p32V_m40C \(ff\)"):
        spice.corner("typical")
    with pytest.raises(ValueError):
        dc.dc(CELLS["ogris_st_inv_x1"], "zz")
