"""VDD1 = VDD + Vth,n of the booster-driven NMOS per corner, and the oxide stress it causes.

Vth method: the PSP operating-point ``vth`` (ngspice ``@n.xmn?.nsg13_lv_nmos[vth]``) of MN1 and MN2
(gates on the booster node b) in the NST-VB x1 cell biased in its output-high state (A = 0,
Y = VDD, so VSB ~ VDD, VDS ~ 0), the larger of the two; VDD1 is iterated to a fixed point
(VDD1 changes the bias only slightly). Every drive uses the same per-finger width, so the x1
device stands for all. Stress: the largest |VGS|, |VGD|, |VDS| of every device in a transient
(A pulses 0 <-> VDD, 5 fF load on Y), against VGS <= 1.65 V and VDS <= 1.5 V.

    python -m ogris.sim.vdd1 --report reports/vdd1.md
"""
import argparse
import functools

from . import dc, spice
from .. import cells_hardened as H
from ..provenance import run_line

NETS = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}
DRIVEN = ("MN1", "MN2")   # the NMOS devices whose gates the booster drives
VDD1_TOL = 5e-4           # V, the fixed point's residual |VDD + vth - VDD1|
ITERATIONS = 10           # steps of the fixed-point iteration before it gives up
VDD1_DIGITS = 3           # VDD1 is stated to 1 mV
STATIC_MAX = 1e-9         # A, "no static current" in either input state
STATIC_CURRENTS = ("ivdd_a0", "ivdd_a1", "ivdd1_a0", "ivdd1_a1")


def _bench(cell, vdd1, src_a):
    return ("\n".join(spice.device_lines(cell, NETS)) +
            f"\nvvdd vdd 0 {{vdd}}\nvvdd1 vdd1 0 {vdd1:.4f}\n{src_a}\n")


def vth_op(corner, vdd1, cell=None):
    """Op-point vth of the booster-driven devices and static supply currents, at a given VDD1."""
    cell = cell or H.nstvb_inv(1)
    vdd = spice.corner(corner)[1]
    ctl = ["dc va 0 {vdd} 0.01",       # A = 0 (first point) and A = VDD (last point)
           "let n = length(v(y))-1",
           'let yl = v(y)[0]', 'echo "@@ y_a0 $&yl"',
           'let i0 = abs(i(vvdd)[0])', 'echo "@@ ivdd_a0 $&i0"',
           'let i1 = abs(i(vvdd1)[0])', 'echo "@@ ivdd1_a0 $&i1"',
           'let i2 = abs(i(vvdd)[n])', 'echo "@@ ivdd_a1 $&i2"',
           'let i3 = abs(i(vvdd1)[n])', 'echo "@@ ivdd1_a1 $&i3"',
           "op"]
    for d in DRIVEN:
        ctl += [f"let t = @n.x{d.lower()}.nsg13_lv_nmos[vth]", f'echo "@@ vth_{d} $&t"',
                f"let t = @n.x{d.lower()}.nsg13_lv_nmos[vds]", f'echo "@@ vds_{d} $&t"']
    want = ("y_a0", *STATIC_CURRENTS, *(f"{k}_{d}" for d in DRIVEN for k in ("vth", "vds")))
    return spice.run(_bench(cell, vdd1, "va a 0 0"), corner, "\n".join(ctl), want=want)


def converged(vdd, vth, v1, tol=VDD1_TOL):
    """VDD1 ``v1`` is the fixed point: |VDD + vth(v1) - v1| < tol."""
    return abs(vdd + vth - v1) < tol


def fixed_point(vth_at, vdd, v0, tol=VDD1_TOL, iterations=ITERATIONS):
    """(v1, vth, record) with ``converged(vdd, vth, v1, tol)``, iterating v1 <- VDD + vth(v1) from v0;
    ``vth_at(v1)`` gives (vth, record). RuntimeError when ``iterations`` steps do not get there."""
    v1 = v0
    for _ in range(iterations):
        vth, r = vth_at(v1)
        if converged(vdd, vth, v1, tol):
            return v1, vth, r
        v1 = vdd + vth
    raise RuntimeError(f"VDD1 did not converge to {tol * 1e3:g} mV in {iterations} steps (last {v1:.6f} V)")


def driven_vth(op):
    """The vth that sets VDD1: the larger of the booster-driven devices' (DRIVEN) in an op-point record."""
    return max(op[f"vth_{d}"] for d in DRIVEN)


def vdd1_for(corner, tol=VDD1_TOL, iterations=ITERATIONS):
    """(VDD1, vth, op-point record) with VDD1 = VDD + vth at the fixed point, rounded to VDD1_DIGITS."""
    vdd = spice.corner(corner)[1]

    def vth_at(v1):
        r = vth_op(corner, v1)
        return driven_vth(r), r
    _, vth, r = fixed_point(vth_at, vdd, vdd + 0.5, tol, iterations)
    return round(vdd + vth, VDD1_DIGITS), vth, r


def static_ok(op, limit=STATIC_MAX):
    """No static current: every supply current of the op-point record (``vth_op``) below ``limit``
    (a NaN is not); ValueError naming a current the record lacks."""
    missing = [k for k in STATIC_CURRENTS if k not in op]
    if missing:
        raise ValueError(f"no static current {', '.join(missing)} in the op-point record")
    return all(op[k] < limit for k in STATIC_CURRENTS)


@functools.lru_cache(maxsize=None)
def at(corner):
    """VDD1 (V) of a corner, computed once per process (every bench and study takes it from here)."""
    return vdd1_for(corner)[0]


def stress(corner, vdd1, cell=None, period=4e-9, load=5e-15):
    """{device: (max|VGS|, max|VGD|, max|VDS|)} over a transient, plus Y's swing in it."""
    cell = cell or H.nstvb_inv(1)
    vdd = spice.corner(corner)[1]
    src = (f"va a 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50e-12} {period})\n"
           f"cl y 0 {load}")
    v = lambda n: "0" if NETS.get(n, n) == "0" else f"v({NETS.get(n, n)})"
    ctl = [f"tran 2p {2.5 * period}"]
    for d in cell.devices:
        for k, (p, q) in (("vgs", (d.g, d.s)), ("vgd", (d.g, d.d)), ("vds", (d.d, d.s))):
            ctl += [f"let t = vecmax(abs({v(p)}-{v(q)}))", f'echo "@@ {d.name}.{k} $&t"']
    # Y at the end of the second A-low half period and of the second A-high half period
    ctl += [f"meas tran yh find v(y) at={period * 1.49}", f"meas tran yl find v(y) at={period * 1.99}",
            'echo "@@ yh $&yh"', 'echo "@@ yl $&yl"']
    keys = [f"{d.name}.{k}" for d in cell.devices for k in ("vgs", "vgd", "vds")]
    r = spice.run(_bench(cell, vdd1, src), corner, "\n".join(ctl), want=keys + ["yh", "yl"])
    out = {d.name: tuple(r[f"{d.name}.{k}"] for k in ("vgs", "vgd", "vds")) for d in cell.devices}
    return out, r["yh"], r["yl"]


def over_limit(st, vgs_max=spice.VGS_MAX, vds_max=spice.VDS_MAX):
    """Devices of a stress record (``stress``) over a rating: |VGS| or |VGD| > vgs_max, |VDS| > vds_max
    (a NaN is over); ValueError for an empty record (nothing was judged)."""
    if not st:
        raise ValueError("empty stress record: no device to judge against the oxide ratings")
    return [n for n, (a, b, d) in st.items() if not (a <= vgs_max and b <= vgs_max and d <= vds_max)]


def worst(st):
    """(gate max, device, vds max, device, gate margin, vds margin)."""
    g = max(st, key=lambda n: max(st[n][:2]))
    s = max(st, key=lambda n: st[n][2])
    gv, sv = max(st[g][:2]), st[s][2]
    return gv, g, sv, s, spice.VGS_MAX - gv, spice.VDS_MAX - sv


def _m(x):
    return f"{x * 1000:+.0f} mV" + (" (NEGATIVE)" if x < 0 else "")


def report(path):
    L = ["# VDD1 and hardened-inverter DC figures", "",
         run_line(f"python -m ogris.sim.vdd1 --report {path}", spice.CORNERS, 1), "",
         "Measured with ngspice on the schematic netlist written from `ogris/cells_hardened.py` "
         "(no parasitics). " + __doc__.split("\n\n")[1].replace("\n", " "), "",
         "| corner | model, VDD, T | vth MN1/MN2 (VDS at op) | VDD1 | Y(A=0) | I(VDD), I(VDD1) A=0 | I(VDD), I(VDD1) A=VDD "
         "| max VGS/VGD (device) | margin to 1.65 V | max VDS (device) | margin to 1.5 V | tran Y high/low |",
         "|" + "---|" * 12]
    vdd1s = {}
    for c, (lib, vdd, t) in spice.CORNERS.items():
        v1, vth, r = vdd1_for(c)
        vdd1s[c] = v1
        st, yh, yl = stress(c, v1)
        gv, g, sv, s, gm, sm = worst(st)
        L.append(f"| {c} | {lib}, {vdd:.2f} V, {t:g} C | {r['vth_MN1']:.3f} / {r['vth_MN2']:.3f} V "
                 f"({r['vds_MN1'] * 1e3:.1f} / {r['vds_MN2'] * 1e3:.1f} mV) | **{v1:.3f} V** | {r['y_a0']:.4f} V "
                 f"| {r['ivdd_a0']:.2e}, {r['ivdd1_a0']:.2e} A | {r['ivdd_a1']:.2e}, {r['ivdd1_a1']:.2e} A "
                 f"| {gv:.3f} V ({g}) | {_m(gm)} | {sv:.3f} V ({s}) | {_m(sm)} | {yh:.3f} / {yl:.3f} V |")
    L += ["", "Devices over a limit (all corners):", ""]
    for c, v1 in vdd1s.items():
        st, _, _ = stress(c, v1)
        bad = [f"{n} (VGS {a:.3f}, VGD {b:.3f}, VDS {d:.3f} V)" for n, (a, b, d) in
               ((n, st[n]) for n in over_limit(st))]
        L.append(f"- {c}: " + ("; ".join(bad) if bad else "none"))
    L += ["", f"DC: VT+ / VT- = input where Y crosses VDD/2 sweeping A up / down (step {dc.STEP * 1e3:g} mV), "
          f"no load; VOH = Y at A = 0. NST-VB with the VDD1 above; the VOH check passes when "
          f"VDD - VOH <= {dc.VOH_MARGIN * 1e3:g} mV. That it fails with VDD1 tied to VDD (the statement of work's "
          "proof) is a test on a copy of the netlist, tests/test_05_hardened_dc.py "
          "`test_nstvb_voh_and_vdd1_tied_copy`, not a column here.", "",
          "| cell | corner | VT+ | VT- | hysteresis | VOL | VOH | VOH check |",
          "|" + "---|" * 8]
    for cell in H.cells():
        for c in spice.STUDY:
            r = dc.dc(cell, c, vdd1s[c] if cell.has_vdd1 else None)
            ok = ("pass" if dc.voh_ok(r["vdd"], r["voh"]) else "FAIL") if cell.has_vdd1 else "n/a"
            L.append(f"| {cell.name} | {c} | {r['vtp']:.3f} V | {r['vtm']:.3f} V | {r['hyst'] * 1e3:.0f} mV "
                     f"| {r['vol']:.4f} V | {r['voh']:.4f} V | {ok} |")
    text = "\n".join(L) + "\n"
    if path:
        with open(path, "w") as f:
            f.write(text)
    return text


if __name__ == "__main__":
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", help="write the Markdown report here")
    ap.add_argument("--corner", help="print VDD1 and the worst stress of one corner")
    a = ap.parse_args()
    if a.corner:
        v1, vth, r = vdd1_for(a.corner)
        st, yh, yl = stress(a.corner, v1)
        print(f"{a.corner}: vth={vth:.4f} VDD1={v1:.3f}", r)
        for n, x in st.items():
            print(n, " ".join(f"{y:.3f}" for y in x))
        print("worst", worst(st), "Y high/low", yh, yl)
    else:
        print(report(a.report))
