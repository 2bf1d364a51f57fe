"""DC checks of an inverter or buffer cell: VT+ and VT- from a DC sweep up and down, VOL, VOH,
and the largest DC current through the input pin on each sweep (iin_up, iin_down, A).

VT+ = input where Y crosses VDD/2 on the upward sweep, VT- the same on the downward sweep
(ngspice starts each point from the previous solution, so the hysteresis shows). For an
inverter VOH is Y at A = 0 (end of the downward sweep) and VOL is Y at A = VDD (end of the
upward one); for a buffer the other way round.
"""
import argparse
import math

from . import spice

STEP = 0.002       # V, DC sweep step
VOH_MARGIN = 0.03  # V: the NST-VB output-high check passes when VDD - VOH <= this
HYST_MIN = 0.05    # V: a hardened inverter's VT+ - VT- must exceed this
VOL_MAX = 0.05     # V: and its VOL stay below this


RAIL_CURRENT_MAX = 1e-12   # A: a cell with no logic (tap, fill) draws at most this from VDD to VSS


def rail_current(netlist, name, corner):
    """|I(VDD)| in A of a cell with no logic and no pin but its rails, at a corner's VDD (VSS at 0),
    from an operating point on its netlist (the extracted one: its parasitics): the stated DC test
    that stands for the Verilog match of a cell with logic."""
    from ..verify import pex
    pins = pex.pins(netlist, name)
    if sorted(pins) != ["VDD", "VSS"]:
        raise ValueError(f"{netlist}: .subckt {name} has pins {pins}; the rail current takes a cell with VDD and VSS only")
    nodes = {"VDD": "vdd", "VSS": "0"}
    body = f".include {netlist}\nxdut {' '.join(nodes[p] for p in pins)} {name}\nvvdd vdd 0 {{vdd}}\n"
    return spice.run(body, corner, 'op\nlet irail = abs(i(vvdd))\necho "@@ irail $&irail"', want=("irail",))["irail"]


def rail_current_problems(i, limit=RAIL_CURRENT_MAX):
    """The stated DC test of a cell with no logic: at most ``limit`` from VDD to VSS (no DC path
    between the rails); a current that is not a number is one problem."""
    if not isinstance(i, float) or not math.isfinite(i):
        return [f"rail current {i!r} is not a number: the DC test cannot be judged"]
    if not abs(i) <= limit:
        return [f"{abs(i) * 1e12:.3g} pA from VDD to VSS, above {limit * 1e12:g} pA: a DC path between the rails"]
    return []


def voh_ok(vdd, voh, margin=VOH_MARGIN):
    """The output-high check: VOH at most ``margin`` below VDD. A VOH above VDD passes: the output's
    only pull-up is the NMOS pair MN1-MN2 from VDD (no device joins Y to VDD1), so in DC it cannot
    rise above VDD (measured: 1.2000 V at tt with VDD1 from 1.60 to 2.60 V)."""
    return vdd - voh <= margin


def dc_problems(r, hyst_min=HYST_MIN, vol_max=VOL_MAX):
    """Problems (one line each) of a hardened inverter's DC record (``dc``): hysteresis above
    ``hyst_min``, VOL below ``vol_max`` (both strict); a record without them is one problem."""
    missing = [k for k in ("hyst", "vol") if k not in r]
    if missing:
        return [f"no {' and no '.join(missing)} in the DC record: the DC check cannot be judged"]
    bad = []
    if not r["hyst"] > hyst_min:
        bad.append(f"hysteresis {r['hyst'] * 1e3:.1f} mV, not above {hyst_min * 1e3:g} mV")
    if not r["vol"] < vol_max:
        bad.append(f"VOL {r['vol'] * 1e3:.1f} mV, not below {vol_max * 1e3:g} mV")
    return bad


def largest_current(var, source="va"):
    """The ngspice line that sets ``var`` to the largest |current| through ``source`` over the last sweep."""
    return f"let {var} = vecmax(abs(i({source})))"


def largest_input_current(records):
    """The largest DC input current (A) of DC records (``dc``), over both sweeps of each."""
    return max(max(r["iin_up"], r["iin_down"]) for r in records)


def dc(cell, corner, vdd1=None):
    """{'vtp','vtm','hyst','vol','voh','vdd','iin_up','iin_down'} of a cell at a corner.

    NST-VB cells need VDD1: ``vdd1`` in V."""
    vdd = spice.corner(corner)[1]
    ins = [p for p, d in cell.pins if d == "in"]
    outs = [p for p, d in cell.pins if d == "out"]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"{cell.name}: the DC check takes one input and one output")
    nets = {ins[0]: "a", outs[0]: "y", "VDD": "vdd", "VSS": "0"}
    src = ""
    if cell.has_vdd1:
        if vdd1 is None:
            raise ValueError(f"{cell.name} needs vdd1")
        nets["VDD1"] = "vdd1"
        src = f"vvdd1 vdd1 0 {vdd1:.4f}\n"
    pins = " ".join(nets[p] for p, _ in cell.pins)
    body = spice.subckt(cell) + f"xdut {pins} {cell.name}\nvvdd vdd 0 {{vdd}}\nva a 0 0\n" + src
    h = vdd / 2
    inv = "~" in cell.logic.split("=", 1)[-1]
    up, down = ("fall", "rise") if inv else ("rise", "fall")
    hi_end, lo_end = ("vol", "voh") if inv else ("voh", "vol")   # Y at the end of the up / down sweep
    ctl = f"""dc va 0 {vdd} {STEP}
meas dc vtp find v(a) when v(y)={h} {up}=1
let {hi_end} = v(y)[length(v(y))-1]
{largest_current("iu")}
echo "@@ vtp $&vtp"
echo "@@ {hi_end} $&{hi_end}"
echo "@@ iin_up $&iu"
dc va {vdd} 0 -{STEP}
meas dc vtm find v(a) when v(y)={h} {down}=1
let {lo_end} = v(y)[length(v(y))-1]
{largest_current("id")}
echo "@@ vtm $&vtm"
echo "@@ {lo_end} $&{lo_end}"
echo "@@ iin_down $&id"
"""
    r = spice.run(body, corner, ctl)
    for k in ("vtp", "vtm", "vol", "voh"):
        if k not in r:
            raise RuntimeError(f"{cell.name} at {corner}: no '{k}' (the output never crossed VDD/2?)")
    r["hyst"] = r["vtp"] - r["vtm"]
    r["vdd"] = vdd
    return r


def voh_check(cell, corner, vdd1=None, margin=VOH_MARGIN):
    """(ok, voh, vdd): the output-high check, ok when VDD - VOH <= margin."""
    r = dc(cell, corner, vdd1)
    return voh_ok(r["vdd"], r["voh"], margin), r["voh"], r["vdd"]


if __name__ == "__main__":
    from ..cells import resolve
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd1", type=float)
    a = ap.parse_args()
    print(dc(resolve(a.cell), a.corner, a.vdd1))
