"""NLDM characterization: one libngspice session per cell and corner, many transients per deck.

A cell is described by data (``Spec``): its netlist, its pins by role, and either a combinational
function (truth table from its Verilog expression) or latch roles (data, enable, output). Nothing
here knows a cell by name: a new latch with pins D, GATE (active high), Q needs no code.

Modules: this one holds the conditions (below) and every constant that sets them, the Spec, the
deck (``merged``, ``Bench``) and the waveform helpers; ``nldm_comb`` one measured edge
(``measured_edge`` and its breakpoint ``comb``), the table grid and the combinational
characterization; ``nldm_latch`` the constraint search (``threshold``), the latch benches
(``Latch``) and ``latch_characterize``; ``nldm_kit`` Specs of the kit's own cells (calibration).

Conditions (stated once; every table uses them):
- Input: piecewise-linear ramps; the slew index is the 20-80 % time (full swing = slew / 0.6).
- Delay: input 50 % to output 50 %; transition: output 20-80 % (the kit's thresholds, derate 1).
- Load: a lumped capacitor on the output (no wire, no receiver), the index values themselves.
- Window: each measured edge is a transient of its own from the DC state (latch G->Q: after a
  lead-in of fast edges, G falls and D changes GAP apart). Delay and transition are read when
  the run pauses with the output past 90 % of its swing (never extrapolated); the run then
  continues until the edge has settled (see internal energy).
- Time step (the PSP models add nothing to ngspice's truncation-error control, so the step is set
  here): a comb of PWL breakpoints (``comb``) over the output edge (from COMB_LEAD = 4 transitions
  before its 50 % crossing, where the inner node driving it switches: from 1.5 a 20 ps step there
  had put fast latch transitions at ff 11 % long), STEPS_PER_EDGE (4) intervals per 20-80 %
  transition, placed from the neighbouring table points and checked against the edge it measures
  (the point is re-run otherwise), so the output's 20-80 % is resolved at every load and slew (a
  20 ps step on a 15 ps edge had made transitions up to 60 % long); a coarser comb (LEAD_COMB x
  step_global) from the measured ramp's start to the edge for the cell's inner nodes; elsewhere a
  maximum step of the larger of step_global (the input ramp / GLOBAL_DIV within [TMAX_LO, hi]; hi
  after a lead-in) and the edge comb's spacing, at most hi. hi is TMAX_HI (20 ps); for a cell with
  a VDD1 supply (the NST-VB booster, whose flip is first-order in the step: 20 ps had put rise
  delays 2 % and transitions 3.6 % off) it is the input ramp / VDD1_DIV within [TMAX_VDD1,
  TMAX_HI] (8 ps up to 0.08 ns slews, 10.7 ps at 0.16 ns, 20 ps from 0.32 ns). A point's first try
  without an estimate uses step_global throughout. The breakpoints are spread over COMB_SOURCES
  sources of at most COMB_CHUNK corners each: ngspice cuts a command at 1024 characters without a
  warning, and a single source's comb of more than ~59 corners (the NST-VB cells at slow, whose
  rise starts 1.5 ns after the ramp) had been cut, and what ngspice read then depended on the
  session's earlier commands (tables differing by up to 0.8 % from one run to the next). Against
  0.25 ps steps of the same engine (bench/liberty_step_accuracy.py: ogris_nstvb_clkbuf_x8,
  ogris_st_buf_x4, ogris_cmos_inv_x1, ogris_nstvb_inv_x1, ogris_st_lat_x1 D->Q and GATE->Q, typ
  and slow, the table's corners and middle; NST-VB cells and latches also at slews 0.03-0.32 ns
  and fast): delay and transition within 1 % (worst 0.9 %). Setup, hold, pulse width: 5 ps (their
  edges are PWL breakpoints; with 20 ps the DICE latch's setup at fast, D slew 1.28 ns, came out
  2.5 ps long and the NST-VB latch's GATE pulse at fast, 0.08 ns, 4 % short against the
  independent check (ogris.verify.libcheck); 5 ps gives what 2 ps does within 0.1 ps and 0.1 %).
- Netlist: parallel identical MOS fingers merged into one instance with m (``merged``; exact).
- Internal energy (pJ, per output transition): supply energy (VDD and VDD1) over a window from the
  start of the input ramp until the edge has settled, minus the static power times the window,
  minus on an output rise the charge the load took from VDD times VDD (C_L * VDD * (V_end -
  V_start)): that is switching power, which the tool adds from the load (Liberty's convention).
  Static power: the mean supply power over the window's last fifth (a single time point's current
  rings under trapezoidal integration). Settled: the output within SETTLE_RAIL (1 %) of VDD of its
  rail at the window's end, and the supply energies of the window's last two fifths differing by
  at most SETTLE_TAIL (0.1 %) of the edge's energy (its supply energy less the static energy). The
  window first ends at (the time the output came within 1 % of its rail, at least the ramp's end)
  / 0.6 from the ramp's start, so that its last two fifths follow both (a current flowing evenly
  through them, the ramp's short circuit or a latch's inner node still switching, would pass for
  static), and grows by SETTLE_GROW until settled, at most to SETTLE_CAP times that length: a
  supply current still drifting there (an inner node of a stack creeping by leakage, some ST edges
  whose internal energy is near zero) counts as static (against a 5x longer window: within 0.8 %
  of the table's largest energy). The run pauses at the output's 90 % (delay, transition) and is
  resumed for this (``settled_energy``). The NST-VB and ST cells draw supply current well past the
  output's 90 %: integrating only that far had left their internal energy up to 17 % low
  (ogris_nstvb_inv_x1 typ fall, 0.01 ns, 1 fF: 0.0148 against 0.0329 pJ settled).
- Input capacitance (pF): charge the input source delivers over its ramp / VDD, rising and
  falling separately (with the Miller charge that flows during the ramp), at the middle slew and
  the smallest load.
- Latch setup/hold: pass/fail on the stored value, one search per D edge and slew pair: the time
  y of D's 50 % after GATE's falling 50 % at which Q stops taking D (Q read 1 ns after the
  inputs stop). hold = the earliest y at
  which Q keeps its old value, setup = -(the latest y at which it takes D): on this criterion
  both are one boundary, so setup = -hold within the 1 ps resolution (bisection, started from
  the neighbouring points). min_pulse_width: the shortest GATE high pulse (50 % to 50 %; a
  triangle when shorter than its ramps) that writes both values: the larger of the shortest
  pulse writing 1 (from D=Q=0: G falls, D rises, GAP apart, then the pulse) and the shortest
  writing 0 (from D=Q=1, D falls); Q read 1 ns after the pulse. Writing 0 takes the longer
  pulse in the DICE latch (6-8 % at 10 ps GATE slew) and in the NST-VB latch, whose booster
  holds its node until it flips (10 ps GATE slew: 0.21 ns typ, 0.82 ns slow, against 0.10 and
  0.15 ns to write 1).
- Leakage (nW): supply power (VDD and VDD1) in every state, inputs static: the DC operating
  point (combinational), or the end of a 10 us hold after writing the state (latches; gear).
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice
from ..spicefile import SWAP_DS

SUPPLY_NETS = {"VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}
SUBSTRATE = {"vsubs", "sub", "substrate", "vsub", "gnd!", "sub!"}
BISECT_PS = 1.0        # constraint resolution (ps)
SEARCH_STEP = 5e-12    # constraint search: the first step from the guess (doubling)
LEAK_T = 10e-6         # latch states are held this long (internal stacks settle in ~1 us); leakage = power at the end
T_LEAD_C = 20e-12      # constraint benches: the earliest ramp starts here
TMAX_C = 5e-12         # constraint benches: the edges are PWL breakpoints, the step follows Q
TMAX_LO, TMAX_HI = 2e-12, 20e-12   # bounds of the transient's maximum step (s)
TMAX_VDD1 = 8e-12      # ... of a cell with a VDD1 supply (the NST-VB booster): the ramp / VDD1_DIV within
VDD1_DIV = 25          #     [TMAX_VDD1, TMAX_HI] (see the conditions)
STEPS_PER_EDGE = 4     # breakpoint intervals over the measured output's 20-80 % transition (see comb)
COMB_LEAD = 4          # the output's comb starts this many 20-80 % transitions before its 50 % crossing
STEP_SLACK = 1.25      # ... at least STEPS_PER_EDGE / STEP_SLACK of them, else the point is re-run
T_LEAD = 5e-12         # a measured ramp from the DC state starts here
GLOBAL_DIV = 10        # step_global: the input ramp / this
LEAD_COMB = 10         # after a lead-in: breakpoints this many step_global apart (see measured_edge)
SETTLE_RAIL = 0.01     # internal energy: the window ends with the output within this part of VDD of its rail
SETTLE_TAIL = 0.001    # ... and the supply energies of its last two fifths within this part of the edge's energy
SETTLE_GROW = 1.25     # ... else the window (from the ramp's start) grows by this factor
SETTLE_CAP = 2         # ... to at most this times its first length (then the energy of that window counts)
RUN_SPAN = 16          # a measured run ends this many (0.5 ns + 4 x 10 kohm x C_L + the ramp) after the ramp
COMB_SOURCES = 8       # breakpoint sources in a deck, ...
COMB_CHUNK = 40        # ... each with at most this many corners (one alter command stays under 1024 characters)
GAP = 0.2e-9           # latch G->Q: time between the fast preparing edges (G falls, D changes) and the next


@dataclass
class Spec:
    name: str                       # .subckt name
    netlist: str                    # file holding the .subckt
    inputs: tuple
    outputs: tuple
    logic: str = ""                 # Verilog assignments for a combinational cell, e.g. "Y = ~A"
    latch: dict = field(default_factory=dict)   # {"data": "D", "enable": "GATE", "output": "Q"}
    vdd1: bool = False


# ----------------------------------------------------------------------------- deck
def ports(path, name):
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {path}")
    return [t for t in m.group(1).replace("\n+", " ").split() if "=" not in t]


MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$", re.I)


def merged(path):
    """The netlist file's lines with parallel identical MOS fingers merged into one instance with
    m = their count: same model, gate, bulk, the same pair of drain/source nets and the same
    parameters (a finger with drain and source swapped counts with as/ad and ps/pd swapped). The
    kit's MOS subcircuit passes m to the PSP model as mult (k identical devices in parallel), so
    the circuit is the same; an extracted cell's fingers share their nets (capacitances only, no
    resistors), and the simulator evaluates one device where the layout has k."""
    lines = Path(path).read_text().replace("\n+", " ").splitlines()
    groups, order, out = {}, [], []
    for ln in lines:
        m = MOS.match(ln.strip())
        params = dict(kv.split("=", 1) for kv in m.group(7).split()) if m and "=" in m.group(7) else None
        if not m or params is None or "m" in params or len(params) != len(m.group(7).split()):
            out.append(ln)
            continue
        name, d, g, s_, b, model = m.groups()[:6]
        if d > s_:
            d, s_ = s_, d
            params = {SWAP_DS.get(k, k): v for k, v in params.items()}
        key = (model.lower(), d, g, s_, b, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
            out.append(key)
        groups[key][1] += 1
    text = []
    for ln in out:
        if isinstance(ln, tuple):
            model, d, g, s_, b, params = ln
            name, k = groups[ln]
            text.append(f"{name} {d} {g} {s_} {b} {model} " + " ".join(f"{a}={v}" for a, v in params) + f" m={k}")
        else:
            text.append(ln)
    return text


def net(pin):
    if pin.upper() in SUPPLY_NETS:
        return SUPPLY_NETS[pin.upper()]
    if pin.lower() in SUBSTRATE:
        return "0"
    return pin.lower() + "_n"


class Bench:
    """One loaded circuit: the cell, supplies, a PWL source per input, a capacitor per output."""

    def __init__(self, eng, spec, corner, vdd1=None):
        self.e, self.spec = eng, spec
        lib, self.vdd, temp = spice.corner(corner)
        self.vdd1 = vdd1 or 0.0
        ps = ports(spec.netlist, spec.name)
        pins = set(spec.inputs) | set(spec.outputs)
        unknown = [p for p in ps if p not in pins and p.upper() not in SUPPLY_NETS and p.lower() not in SUBSTRATE]
        if unknown:
            raise RuntimeError(f"{spec.name}: ports {unknown} are neither pins nor supplies")
        lines = [f"* nldm {spec.name} {corner}", f".lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}",
                 f".temp {temp:g}", ".option gmin=1e-15", *merged(spec.netlist),
                 f"xdut {' '.join(net(p) for p in ps)} {spec.name}", f"vvdd vdd 0 {self.vdd:g}"]
        if spec.vdd1:
            lines.append(f"vvdd1 vdd1 0 {self.vdd1:.4f}")
        for p in spec.inputs:
            lines.append(f"vin_{p.lower()} {net(p)} 0 pwl(0 0 1 0)")
        for p in spec.outputs:
            lines.append(f"cl_{p.lower()} {net(p)} 0 1e-15")
        # breakpoints only (sources on resistors, no tie to the cell): their PWL corners force time
        # points across the output edge being measured (see comb); COMB_CHUNK corners per source,
        # so that no command reaches ngspice's 1024-character line (it truncated a longer one
        # silently, and what it then read depended on the session's earlier commands)
        for k in range(COMB_SOURCES):
            lines += [f"vcomb{k} ncomb{k} 0 pwl(0 0 1 0)", f"rcomb{k} ncomb{k} 0 1e6"]
        eng.load(lines)
        self.sims = 0
        self._comb = ["1 0"] * COMB_SOURCES

    def set_input(self, pin, pts):
        """pts: [(t, v)] (t increasing)."""
        flat = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
        self.e.cmd(f"alter @vin_{pin.lower()}[pwl] = [ {flat} ]")

    def set_load(self, pin, c_pf):
        self.e.cmd(f"alter cl_{pin.lower()} {c_pf * 1e-12:.6e}")

    def tran(self, tstop, tmax, vecs, comb=None, stop=None):
        """comb: [(t_start, t_stop, spacing)] of breakpoints that force time points there (None: none).
        stop: a condition at which ngspice pauses the run (e.g. 'v(y_n) > 1.08'); the paused run is
        kept (``resume`` continues it, ``release`` ends it), a run without one is destroyed."""
        ts = []
        for ta, tb, h in comb or ():
            n = max(1, int(math.ceil((tb - ta) / h)))
            ts += [ta + k * (tb - ta) / n for k in range(n + 1)]
        ts = sorted(ts)
        ts = [t for k, t in enumerate(ts) if k == 0 or t - ts[k - 1] > 1e-13]
        if len(ts) > COMB_SOURCES * COMB_CHUNK:
            raise RuntimeError(f"{self.spec.name}: a comb of {len(ts)} breakpoints, more than "
                               f"{COMB_SOURCES} x {COMB_CHUNK} (COMB_SOURCES x COMB_CHUNK)")
        for k in range(COMB_SOURCES):
            part = ts[k * COMB_CHUNK:(k + 1) * COMB_CHUNK]
            pts = " ".join(f"{t:.6e} {1e-3 * (j % 2):g}" for j, t in enumerate(part)) if part else "1 0"
            if self._comb[k] != pts:            # (an idle source stays as it is)
                self.e.cmd(f"alter @vcomb{k}[pwl] = [ 0 0 {pts} ]")
                self._comb[k] = pts
        if stop:
            self.e.cmd(f"stop when {stop}")
        self.e.cmd(f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}")
        self.sims += 1
        w = self._read(vecs)
        if not stop:
            self.e.cmd("destroy all", check=False)
        return w

    def resume(self, stops, vecs):
        """Continue a paused run until one of the conditions `stops` holds (the earlier ones deleted);
        the whole run's vectors."""
        self.e.cmd("delete all", check=False)
        for c in stops:
            self.e.cmd(f"stop when {c}")
        self.e.cmd("resume")
        return self._read(vecs)

    def release(self):
        """End a paused run: its conditions deleted, its vectors destroyed."""
        self.e.cmd("delete all", check=False)
        self.e.cmd("destroy all", check=False)

    def _read(self, vecs):
        out = {"time": self.e.vec("time")}
        for v in vecs:
            out[v] = self.e.vec(v)
        return out

    def supply_current(self, w):
        i = -w["i(vvdd)"] * self.vdd
        if self.spec.vdd1:
            i = i - w["i(vvdd1)"] * self.vdd1
        return i                    # power (W) drawn from the supplies

    def vecs(self):
        v = ["i(vvdd)"] + (["i(vvdd1)"] if self.spec.vdd1 else [])
        v += [f"v({net(p)})" for p in self.spec.inputs + self.spec.outputs]
        v += [f"i(vin_{p.lower()})" for p in self.spec.inputs]
        return v

    def static(self, states):
        """Supply power (W) at the DC operating point of every input state {pin: 0/1}."""
        out = []
        for st in states:
            for p, v in st.items():
                self.e.cmd(f"alter @vin_{p.lower()}[pwl] = [ 0 {v * self.vdd:g} 1 {v * self.vdd:g} ]")
            self.e.cmd("op")
            i = -self.e.vec("i(vvdd)")[0] * self.vdd
            if self.spec.vdd1:
                i -= self.e.vec("i(vvdd1)")[0] * self.vdd1
            out.append(float(i))
            self.e.cmd("destroy all", check=False)
        return out


# ----------------------------------------------------------------------------- waveform helpers
def crossing(t, v, level, t0, rising):
    """First time after t0 at which v crosses level in the given direction (linear interpolation)."""
    k = np.searchsorted(t, t0)
    a = v[k:] - level
    idx = np.nonzero((a[:-1] < 0) & (a[1:] >= 0) if rising else (a[:-1] > 0) & (a[1:] <= 0))[0]
    if not len(idx):
        return None
    j = k + idx[0]
    return float(t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j]))


def integ(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    tt = np.concatenate(([t0], tt, [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], yy, [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def full_swing(slew_ns):
    return slew_ns * 1e-9 / 0.6


def edge(w, b, pin_in, pin_out, t_in, in_rising, out_rising, t_end, t_from=None):
    """Delay, transition, and the window of one input edge at t_in (50 % of the input ramp); the
    output's crossings are searched from t_from (default: the start of that input ramp)."""
    t, y = w["time"], w[f"v({net(pin_out)})"]
    v = b.vdd
    t0 = t_in - 50e-12 if t_from is None else t_from
    t50 = crossing(t, y, 0.5 * v, t0, out_rising)
    lo, hi = (0.2 * v, 0.8 * v)
    ta = crossing(t, y, lo if out_rising else hi, t0, out_rising)
    tb = crossing(t, y, hi if out_rising else lo, t0, out_rising)
    if None in (t50, ta, tb) or t50 > t_end:
        return None
    return {"delay": t50 - t_in, "transition": tb - ta, "t20": min(ta, tb), "t80": max(ta, tb)}

