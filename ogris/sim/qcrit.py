"""Critical charge of a cell node by current injection and bisection (document sections 2 and 5).

Method (stated once, used by every command):

- Pulse. Equation 1, I(t) = Ipeak (e^-t/tf - e^-t/tr), tr = 1 ps, tf = 50 ps by default, is the
  ngspice source ``EXP(0 Ipeak td tr td tf)`` (exact). Equation 2, the dual double exponential
  (``--pulse dde``), is the same source with distinct onsets ``EXP(0 Ipeak td1 tr td2 tf)``:
  0 before td1, Ipeak (1 - e^-(t-td1)/tr) until td2, Ipeak (e^-(t-td2)/tf - e^-(t-td1)/tr) after.
  Ipeak is the coefficient of the equations (the waveform's own maximum is a little lower).
- Charge. Qcrit is equation 3 taken over the whole pulse: Q = Ipeak (tf - tr + td2 - td1), in fC.
  Every simulation also integrates the current through a 0 V probe in series with the source; the
  relative difference between that delivered charge (up to the end of the window) and the analytic
  one is reported (``q_err``, the largest over the simulations that ran the whole window). The
  window ends 12 tf after td2 (missing tail < 1e-5 of Q); the maximum time step is tr/2, which
  keeps the delivered charge within 0.02 % (0.2 % is required; tests/test_07_qcrit.py).
- Polarity (Fig. 3). A node holding high (operating point above VDD/2) is struck by an NMOS-drain
  strike: current drawn out of the node. A node holding low is struck by a PMOS-drain strike:
  current pushed in. A node on which no device of the needed type has a drain or source cannot be
  struck that way: status NA.
- Flip (the same for every cell). The cell output Y drives a receiver, one ogris_cmos_inv_x1
  (schematic netlist, same corner); a flip is the output's voltage (Y; X of the buffers) at the
  receiver input crossing VDD/2 away from its stored value at any time in the window (the transient
  stops there). Where Q_max (default 500 fC) does not flip it, the result is "no flip below
  Q_max", never a number.
- Bisection. On Ipeak: Q_max is tried first, then Q_max/4, /16, ... until a charge that does not
  flip brackets the answer, then geometric bisection until (hi - lo)/hi <= 0.5 %. Qcrit is the
  midpoint of the final bracket (so within 0.25 % of either end). One ngspice (libngspice through
  ctypes) per node, loaded once: the steps only ``alter`` the source and rerun ``tran``.
- States. "A=0" (input low) and "A=1" (input high): the input is an ideal DC source.
- Latches (a cell with ``Cell.sequential`` = (enable, active level, data, output)): the stored states
  "Q=0" and "Q=1", each written (enable active, data at the value: an operating point) and then held
  (enable inactive, data at the OPPOSITE value), a .nodeset of the written levels selecting the state;
  a flip is the stored state lost: the output on the wrong side of VDD/2 at the end of the window,
  extended by SETTLE_LATCH, with the storage pair N1/NQ (``storage_pair``) in swapped order there too.
  Every node with a drain or source is struck, the internal clock nodes included.
- Netlist. Extracted (``ogris.verify.pex``) by default, or the schematic netlist written from the
  registry (``--schematic``). User node names: out (the output pin), x (nx), y (ny), b, bb,
  other internal nets by their registry names.

Derived figures:
- SERR (eq. 4-6): SERR = SER_cell / SER_ref = exp((Qcrit_ref - Qcrit_cell) / Qs), the reference
  being the plain CMOS inverter of the same drive at the same corner, worst nodes on both sides.
  Eq. 6 as printed is this with Qs = 1 fC (the exponent is a difference of charges in fC); we use
  Qs = 1 fC by default so the figures read like the document's, and offer ``--qs``: we have no
  measured charge-collection efficiency for SG13G2.
- LET threshold (eq. 7): LET_th = Qcrit / (rho e / X * T), rho = 2.32 g/cm3, X = 3.6 eV per pair,
  collection depth T = 1 um by default (``--depth``). rho e / X = 10.32 fC/um per MeV cm2/mg.

    python -m ogris.sim.qcrit nstvb_inv_x2 --node out --corner tt
    python -m ogris.sim.qcrit --report reports/qcrit-inv.md
"""
import argparse
import ctypes
import ctypes.util
import datetime
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import spice

# ---------------------------------------------------------------- constants of the method
TR, TF = 1e-12, 50e-12          # s, eq. 1 time constants (document, after [32])
T_STRIKE = 20e-12               # s, onset of the DE pulse (td); default td1 of the DDE pulse
DDE_PLATEAU = 20e-12            # s, default td2 - td1 of the DDE pulse
TAIL_TF = 12                    # the window ends TAIL_TF * tf after td2
TMAX_TR = 0.5                   # maximum time step = TMAX_TR * tr
Q_MAX = 500.0                   # fC, largest charge tried
TOL = 0.005                     # relative width of the final bracket
Q_FLOOR = 1e-3                  # fC: a flip below this is refused as a broken bench
RECEIVER = "ogris_cmos_inv_x1"  # the stated receiver on Y
SETTLE_LATCH = 1e-9             # s, latches: the stored state is read this long after the window of the pulse
Q_E = 1.602176634e-19           # C
SI_DENSITY = 2.32               # g/cm3
E_PAIR = 3.6                    # eV per electron-hole pair in Si
DEPTH_UM = 1.0                  # um, default collection depth for eq. 7
QS_FC = 1.0                     # fC, default Qs of eq. 4 (eq. 6 as printed)
STATES = (("A=0", 0), ("A=1", 1))   # stored states: input low, input high
USER = {"nx": "x", "ny": "y"}   # registry net -> user node name (others as they are; the output is "out")
SUPPLIES = {"VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}   # supply pin -> bench net
IN_NET, OUT_NET = "in", "out"                         # bench nets of the input and output pins
SUBSTRATE = {"vsubs", "sub", "substrate", "vsub", "gnd!", "sub!"}      # extracted substrate ports -> 0


def jobs_default():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


# ---------------------------------------------------------------- pulse (eq. 1, eq. 2, eq. 3)
@dataclass(frozen=True)
class Pulse:
    kind: str = "de"            # de (eq. 1) | dde (eq. 2)
    tr: float = TR
    tf: float = TF
    td1: float = T_STRIKE
    td2: float = T_STRIKE

    def __post_init__(self):
        if self.kind not in ("de", "dde"):
            raise ValueError(f"unknown pulse '{self.kind}'; allowed: de, dde")
        if not (self.tr > 0 and self.tf > self.tr):
            raise ValueError(f"pulse time constants need 0 < tr < tf (got tr={self.tr:g} s, tf={self.tf:g} s)")
        if self.td1 < 0 or self.td2 < self.td1 or (self.kind == "de" and self.td2 != self.td1):
            raise ValueError(f"pulse onsets need 0 <= t_d1 <= t_d2 (equal for de); got {self.td1:g}, {self.td2:g} s")

    @staticmethod
    def make(kind="de", tr=TR, tf=TF, td1=None, td2=None):
        td1 = T_STRIKE if td1 is None else td1
        if td2 is None:
            td2 = td1 + (DDE_PLATEAU if kind == "dde" else 0.0)
        return Pulse(kind, tr, tf, td1, td2)

    @property
    def q_per_amp(self):
        """Charge of the whole pulse per ampere of Ipeak (C/A): tf - tr + td2 - td1 (eq. 3)."""
        return self.tf - self.tr + self.td2 - self.td1

    def charge(self, ipk):
        return ipk * self.q_per_amp

    def ipk(self, q):
        return q / self.q_per_amp

    @property
    def tstop(self):
        return self.td2 + TAIL_TF * self.tf

    @property
    def tmax(self):
        return TMAX_TR * self.tr

    def current(self, t, ipk=1.0):
        """I(t) of eq. 1 / eq. 2, numpy."""
        t = np.asarray(t, float)
        rise = np.where(t > self.td1, 1 - np.exp(-np.clip(t - self.td1, 0, None) / self.tr), 0.0)
        fall = np.where(t > self.td2, 1 - np.exp(-np.clip(t - self.td2, 0, None) / self.tf), 0.0)
        return ipk * (rise - fall)

    def charge_until(self, t, ipk=1.0):
        """Analytic integral of I from 0 to t."""
        a = max(0.0, t - self.td1)
        b = max(0.0, t - self.td2)
        return ipk * ((a - self.tr * (1 - math.exp(-a / self.tr))) - (b - self.tf * (1 - math.exp(-b / self.tf))))

    def exp_args(self, ipk):
        return f"0 {ipk:.9e} {self.td1:.6e} {self.tr:.6e} {self.td2:.6e} {self.tf:.6e}"

    def describe(self):
        s = f"eq. 1 double exponential, tr = {self.tr * 1e12:g} ps, tf = {self.tf * 1e12:g} ps"
        if self.kind == "dde":
            s = (f"eq. 2 dual double exponential, tr = {self.tr * 1e12:g} ps, tf = {self.tf * 1e12:g} ps, "
                 f"t_d1 = {self.td1 * 1e12:g} ps, t_d2 = {self.td2 * 1e12:g} ps")
        return s


# ---------------------------------------------------------------- LET (eq. 7) and SERR (eq. 4-6)
def fc_per_um_per_let(density=SI_DENSITY, e_pair=E_PAIR):
    """Charge per um of track per unit LET (fC/um per MeV cm2/mg) = rho e / X."""
    mev_per_um = 1.0 * density * 1e3 * 1e-4        # MeV cm2/mg * g/cm3 * mg/g * cm/um
    return mev_per_um * 1e6 / e_pair * Q_E * 1e15


def let_threshold(q_fc, depth_um=DEPTH_UM, density=SI_DENSITY, e_pair=E_PAIR):
    """LET_th (MeV cm2/mg) of eq. 7 for a critical charge in fC and a collection depth in um."""
    if depth_um <= 0:
        raise ValueError(f"collection depth must be > 0 um (got {depth_um})")
    return q_fc / (fc_per_um_per_let(density, e_pair) * depth_um)


def serr(q_cell_fc, q_ref_fc, qs_fc=QS_FC):
    """SER_cell / SER_ref from eq. 4 with only Qcrit differing: exp((Qref - Qcell) / Qs)."""
    if qs_fc <= 0:
        raise ValueError(f"Qs must be > 0 fC (got {qs_fc})")
    return math.exp((q_ref_fc - q_cell_fc) / qs_fc)


# ---------------------------------------------------------------- libngspice through ctypes
class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")   # as the kit's .spiceinit


class Ngspice:
    """One libngspice per process (the library holds global state). Commands run in the foreground."""

    def __init__(self):
        # one thread per simulator: the pool already uses every core (ngspice is built with OpenMP)
        os.environ["OMP_NUM_THREADS"] = "1"
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as e:
            raise RuntimeError(f"libngspice not found ({name}): {e}") from None
        self.out = []
        self.dead = False
        self._cb = (_SendChar(self._char), _SendStat(lambda s, i, p: 0), _Exit(self._exit), _BG(lambda r, i, p: 0))
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        os.environ.setdefault("PDK_ROOT", spice.PDK_ROOT)
        os.environ["PDK"] = spice.PDK
        if self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None) != 0:
            raise RuntimeError("ngSpice_Init failed")
        self.cmd("set num_threads=1")     # ngspice's own OpenMP team for device loading (default 2)
        osdi = Path(spice.PDK_ROOT) / spice.PDK / "libs.tech" / "ngspice" / "osdi"
        for f in OSDI:
            self.cmd(f"osdi '{osdi / f}'")

    def _char(self, s, i, p):
        self.out.append(s.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, i, p):
        self.dead = True
        return 0

    def cmd(self, c, check=True):
        """Run one command; RuntimeError with ngspice's error lines when it printed any."""
        if self.dead:
            raise RuntimeError("ngspice exited; this process cannot simulate any more")
        n = len(self.out)
        self.lib.ngSpice_Command(c.encode())
        errs = [l[7:] for l in self.out[n:] if l.startswith("stderr Error") or "fatal" in l.lower()]
        if check and errs:
            raise RuntimeError(f"ngspice '{c[:60]}': " + "; ".join(errs[:3]))
        return self.out[n:]

    def load(self, lines):
        """Load a circuit (a list of lines; the first is the title)."""
        if getattr(self, "_loaded", False):
            self.cmd("remcirc", check=False)
        n = len(self.out)
        arr = (ctypes.c_char_p * (len(lines) + 2))(*[l.encode() for l in lines], b".end", None)
        rc = self.lib.ngSpice_Circ(arr)
        errs = [l[7:] for l in self.out[n:] if l.startswith("stderr Error")]
        if rc != 0 or errs or self.dead:
            raise RuntimeError("ngspice could not load the circuit: " + ("; ".join(errs[:3]) or f"rc {rc}"))
        self._loaded = True

    def vec(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.vrealdata:
            raise RuntimeError(f"ngspice has no vector '{name}'")
        v = p.contents
        return np.ctypeslib.as_array(v.vrealdata, shape=(v.vlength,)).copy()


_ENGINE = None


def engine():
    global _ENGINE
    if _ENGINE is None:
        _ENGINE = Ngspice()
    return _ENGINE


def pool_map(fn, tasks, jobs=None):
    """Map over tasks in a fork-started process pool, never in this process: each worker loads its own
    libngspice once and keeps it for every task it gets, and a crash of ngspice cannot take the caller
    down. (The caller never loads libngspice, so forking copies no simulator state.)"""
    jobs = jobs or jobs_default()
    if not tasks:
        return []
    ctx = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks))), mp_context=ctx) as ex:
        return list(ex.map(fn, tasks))


# ---------------------------------------------------------------- netlists
@dataclass
class Netlist:
    name: str                   # subckt name
    lines: list                 # logical lines of the whole file (continuations joined)
    header: int                 # index of the .subckt line of `name`
    ports: list                 # port names in .subckt order
    params: list                # header parameters (tokens with '=')
    devices: list               # (instance, model, d, g, s, b)
    nets: dict = field(default_factory=dict)   # user node -> net of this subckt
    source: str = ""

    def exposing(self, extra):
        """The file text with the extra nets added as ports of the subckt (after the others)."""
        ls = list(self.lines)
        ls[self.header] = " ".join([".subckt", self.name, *self.ports, *extra, *self.params])
        return ls

    @property
    def kinds(self):
        """net -> set of 'n'/'p': device types with a drain or source on the net."""
        k = {}
        for _, model, d, g, s, b in self.devices:
            t = "n" if "nmos" in model.lower() else "p"
            for x in (d, s):
                k.setdefault(x, set()).add(t)
        return k


def _logical(text):
    out = []
    for raw in text.splitlines():
        l = raw.rstrip()
        if not l.strip() or l.lstrip().startswith("*"):
            continue
        if l.lstrip().startswith("+") and out:
            out[-1] += " " + l.lstrip()[1:].strip()
        else:
            out.append(l.strip())
    return out


def parse_subckt(text, name):
    """Netlist of subckt `name` in a SPICE text (M- or X-instances of sg13_lv_nmos/pmos)."""
    lines = _logical(text)
    hdr = None
    for i, l in enumerate(lines):
        t = l.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == name.lower():
            hdr = i
            break
    if hdr is None:
        raise RuntimeError(f"no .subckt {name} in the netlist")
    t = lines[hdr].split()
    ports = [x for x in t[2:] if "=" not in x]
    params = [x for x in t[2:] if "=" in x]
    devs, depth = [], 0
    for l in lines[hdr + 1:]:
        t = l.split()
        key = t[0].lower()
        if key == ".subckt":
            depth += 1
            continue
        if key == ".ends":
            if depth == 0:
                break
            depth -= 1
            continue
        if depth or key[0] not in "mx":
            continue
        for j, tok in enumerate(t[1:], 1):
            if re.fullmatch(r"sg13_lv_[np]mos", tok.lower()):
                if j != 5:
                    raise RuntimeError(f"cannot read device line '{l[:80]}' (expected 4 terminals)")
                devs.append((t[0], tok.lower(), *t[1:5]))
                break
    if not devs:
        raise RuntimeError(f"subckt {name} has no sg13_lv_nmos/pmos devices")
    return Netlist(name, lines, hdr, ports, params, devs)


def cell_nets(cell):
    """user node -> registry net: the output and every internal net with a device drain or source on it."""
    pins = {p for p, _ in cell.pins}
    ins = [p for p, d in cell.pins if d == "in"]
    outs = [p for p, d in cell.pins if d == "out"]
    if len(outs) != 1 or not ins or (len(ins) > 1 and not getattr(cell, "sequential", ())):
        raise ValueError(f"{cell.name} has {len(ins)} inputs and {len(outs)} outputs; qcrit takes one output and "
                         "one input (or a latch's data and enable)")
    diff = {t for d in cell.devices for t in (d.d, d.s)}
    internal = sorted(n for n in diff if n not in pins)
    return {"out": outs[0], **{USER.get(n, n): n for n in internal}}


def input_nets(cell):
    """input pin -> (bench net, its DC source): 'in'/'va' for a single input, in_<pin>/vin_<pin> otherwise."""
    ins = [p for p, d in cell.pins if d == "in"]
    if len(ins) == 1:
        return {ins[0]: (IN_NET, "va")}
    return {p: (f"in_{p.lower()}", f"vin_{p.lower()}") for p in ins}


def pin_nets(cell):
    """pin -> bench net: the inputs as input_nets, the output 'out', supplies as SUPPLIES."""
    m = {}
    ins = input_nets(cell)
    for p, d in cell.pins:
        m[p] = ins[p][0] if d == "in" else OUT_NET if d == "out" else SUPPLIES.get(p.upper())
        if m[p] is None:
            raise ValueError(f"{cell.name}: pin {p} is neither the input, the output nor a supply")
    return m


def _signature(devs, net, lab):
    sig = set()
    for _, model, d, g, s, _b in devs:
        if net in (d, s):
            other = s if d == net else d
            sig.add((model, "sd", "self" if other == net else lab(other), lab(g)))
        if g == net:
            sig.add((model, "g", tuple(sorted((lab(d), lab(s))))))
    return frozenset(sig)


def map_nets(cell, ext):
    """registry net -> extracted net, by name where the layout kept it, else by connectivity:
    nets whose set of (device type, terminal, neighbour nets) match uniquely, resolved repeatedly."""
    pins = {p for p, _ in cell.pins}
    reg = [(d.name, d.model, d.d, d.g, d.s, d.b) for d in cell.devices]
    ext_ports = {p.lower(): p for p in ext.ports}
    res = {p: ext_ports[p.lower()] for p in pins if p.lower() in ext_ports}
    missing = sorted(pins - set(res))
    if missing:
        raise RuntimeError(f"extracted {ext.name} lacks pins {', '.join(missing)} (ports: {' '.join(ext.ports)})")
    reg_int = sorted({t for dv in reg for t in dv[2:5]} - pins)
    ext_nets = {t for dv in ext.devices for t in dv[2:5]} - set(ext.ports)
    by_name = {n.lower(): n for n in ext_nets}
    for n in reg_int:
        if n.lower() in by_name:
            res[n] = by_name[n.lower()]
    while True:
        inv = {v: k for k, v in res.items()}
        lr = lambda n: n if n in pins else ("=" + n if n in res else "?")
        le = lambda n: inv[n] if inv.get(n) in pins else ("=" + inv[n] if n in inv else "?")
        todo = [n for n in reg_int if n not in res]
        free = [n for n in ext_nets if n not in inv]
        progress = False
        for n in todo:
            s = _signature(reg, n, lr)
            cand = [e for e in free if _signature(ext.devices, e, le) == s]
            if len(cand) == 1:
                res[n] = cand[0]
                progress = True
                break
        if not progress:
            break
    lost = [n for n in reg_int if n not in res]
    if lost:
        raise RuntimeError(f"cannot map nets {', '.join(lost)} of {cell.name} onto the extracted netlist by "
                           "connectivity")
    return res


def _registry_netlist(cell):
    nl = parse_subckt(spice.subckt(cell), cell.name)
    nl.nets = cell_nets(cell)
    nl.source = "schematic netlist (ogris/cells*.py registry, no parasitics)"
    return nl


def extracted_path(cell):
    """Path of the klayout-pex netlist of a cell (build/pex/<cell>/<cell>.pex.spice): the GDS is
    regenerated from source into build/gds and re-extracted only when it changed (ogris.sim.bench)."""
    if cell.topology != "kit" and not cell.has_layout:
        raise ValueError(f"{cell.name} has no layout generator yet, so no extracted netlist; use --schematic")
    try:
        from ..verify import pex  # noqa: F401
    except ImportError:
        raise RuntimeError("ogris.verify.pex is not available; use the schematic netlist (--schematic)") from None
    try:
        from .bench import extracted
    except ImportError:     # the cached route is missing: extract directly
        from .. import build
        from ..layout import build_gds
        gds = build_gds(cell.name, build.BUILD / "gds")
        return Path(pex.extract(gds, cell.name, build.BUILD / "pex" / cell.name))
    return Path(extracted(cell.name, echo=lambda *_: None))


def netlist_from_text(cell, text, source):
    """Netlist of the cell's subckt in a SPICE text (any port order, any internal net names), its user
    nodes mapped onto its nets by name or by connectivity (map_nets)."""
    nl = parse_subckt(text, cell.name)
    m = map_nets(cell, nl)
    nl.nets = {u: m[r] for u, r in cell_nets(cell).items()}
    nl.source = source
    return nl


@lru_cache(maxsize=None)
def _extracted_netlist(name, path, mtime):
    from .bench import cell_record
    return netlist_from_text(cell_record(name), Path(path).read_text(), f"extracted netlist (klayout-pex, {path})")


def netlist_for(cell, corner="tt", extracted=True):
    """The cell's netlist for the benches: extracted (klayout-pex) or the registry's schematic one.
    The models (hence the corner) are chosen by the bench; ``corner`` is checked here."""
    spice.corner(corner)
    if not extracted:
        return _registry_netlist(cell)
    p = extracted_path(cell)
    return _extracted_netlist(cell.name, str(p), p.stat().st_mtime)


@lru_cache(maxsize=None)
def vdd1_at(corner):
    from .vdd1 import vdd1_for
    return vdd1_for(corner)[0]


def _receiver_text():
    from ..cells import CELLS
    return spice.subckt(CELLS[RECEIVER]).replace(f".subckt {RECEIVER} ", ".subckt ogris_rx ")


def cell_bench(cell, nl, corner, vdd1=None, extra=()):
    """(lines, struck net per user node, device alter paths) of the DUT + receiver bench.

    Internal nets are exposed as extra subckt ports so the source sits on exactly that net."""
    lib, vdd, temp = spice.corner(corner)
    users = list(nl.nets)
    internal = [u for u in users if nl.nets[u] not in nl.ports]
    pins = {p.lower(): n for p, n in pin_nets(cell).items()}
    top = {}
    for p in nl.ports:
        top[p] = pins.get(p.lower(), "0" if p.lower() in SUBSTRATE else None)
        if top[p] is None:
            raise RuntimeError(f"port '{p}' of {nl.name} is not a pin of the cell "
                               f"({', '.join(q for q, _ in cell.pins)}) nor a substrate port")
    strike = {u: top[nl.nets[u]] if nl.nets[u] in nl.ports else f"n_{u}" for u in users}
    conns = [top[p] for p in nl.ports] + [f"n_{u}" for u in internal]
    lines = [f"* ogris qcrit bench {cell.name} {corner}",
             f".lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}",
             f".temp {temp:g}", ".option gmin=1e-15",
             *nl.exposing([nl.nets[u] for u in internal]),
             *_receiver_text().strip().splitlines(),
             f"xdut {' '.join(conns)} {nl.name}",
             f"xrx {OUT_NET} rxo vdd 0 ogris_rx",
             f"vvdd vdd 0 {vdd:g}", *(f"{src} {net} 0 0" for net, src in input_nets(cell).values()), *extra]
    if cell.has_vdd1:
        v1 = vdd1 if vdd1 is not None else vdd1_at(corner)
        lines.append(f"vvdd1 vdd1 0 {v1:.4f}")
    devs = [(d[0].lower(), d[1]) for d in nl.devices]
    paths = [f"@n.xdut.{i}.n{m}" if i[0] == "x" else f"@m.xdut.{i}" for i, m in devs]
    return lines, strike, paths


# ---------------------------------------------------------------- the injection harness
@dataclass
class Strike:
    """One node of one bench: strike the node, watch another, for each stored state."""
    lines: list                 # the bench (no injection source)
    node: str                   # bench net struck
    kinds: frozenset            # 'n'/'p' device diffusions on the node
    watch: str                  # bench net watched for the flip
    vdd: float
    states: tuple               # ((label, [commands]) or (label, [commands], [write commands]), ...): each
                                # stored state; with write commands (a latch) the state is first written
                                # (an operating point under them) and held by .nodeset on `hold` nets
    pulse: Pulse = Pulse()
    qmax: float = Q_MAX         # fC
    tol: float = TOL
    mode: str = "cross"         # cross: the watched node crosses VDD/2 at any time; final: at the window's end
    settle: float = 0.0         # s, window extension after the pulse (mode final)
    label: str = ""
    vth_of: tuple = ()          # alter paths whose op-point vth is recorded per state (Monte Carlo)
    trace_q: tuple = ()         # extra: record waveforms at these charges, fC (datasheet picture)
    hold: tuple = ()            # bench nets given a .nodeset from the written state (latches)
    pair: tuple = ()            # storage pair (N1, NQ) bench nets: a flip also needs their order swapped at the end


def enter_state(e, s, state, loaded=False):
    """Load the bench (or keep it when ``loaded`` and the state needs no write) and set a stored state.

    A state with write commands (a latch: data at the value, enable active) is written first: an
    operating point under them gives every ``hold`` net its level, and the bench is reloaded with a
    .nodeset of those levels before the state's own commands (enable off, data opposite) are applied,
    so the hold operating point (and the transient's) keeps the written value. RuntimeError when the
    output does not keep the written level in hold."""
    label, cmds = state[0], state[1]
    write = state[2] if len(state) > 2 else ()
    base = s.lines + _inject_lines(s.node)
    if write:
        if not loaded:
            e.load(base)
        for c in write:
            e.cmd(c)
        e.cmd("op")
        lv = {n: float(e.vec(f"v({n})")[0]) for n in s.hold}
        e.cmd("destroy all", check=False)
        e.load(base + [".nodeset " + " ".join(f"v({n})={v:.5f}" for n, v in lv.items())])
        for c in cmds:
            e.cmd(c)
        e.cmd("op")
        vw = float(e.vec(f"v({s.watch})")[0])
        e.cmd("destroy all", check=False)
        if (vw > s.vdd / 2) != (lv[s.watch] > s.vdd / 2):
            raise RuntimeError(f"{s.label} {label}: the written value is not held ({s.watch} {lv[s.watch]:.3f} V "
                               f"written, {vw:.3f} V in hold)")
        return True
    if not loaded:
        e.load(base)
    for c in cmds:
        e.cmd(c)
    return True


def _inject_lines(node):
    return [f"vmq {node} sq 0", "isdn sq 0 EXP(0 0 1e-9 1e-12 1e-9 1e-11)",
            "isup 0 sq EXP(0 0 1e-9 1e-12 1e-9 1e-11)"]


class _Run:
    def __init__(self, eng, s):
        self.e, self.s = eng, s
        self.tstop = s.pulse.tstop + s.settle
        self.sims = 0
        self.pair_sign = None

    def sim(self, q_fc, direction, want=False):
        """(flipped, delivered-charge error, extreme of the watched node[, waveforms])."""
        s, p = self.s, self.s.pulse
        ipk = p.ipk(q_fc * 1e-15)
        for src, a in (("isdn", ipk if direction == "down" else 0.0), ("isup", ipk if direction == "up" else 0.0)):
            self.e.cmd(f"alter @{src}[exp] = [ {p.exp_args(a)} ]")
        h = s.vdd / 2
        early = s.mode == "cross" and not want
        if early:   # a flip is final once seen: stop the transient there
            self.e.cmd(f"stop when v({s.watch}) {'<' if self.high else '>'} {h:.6g}")
        self.e.cmd(f"tran {p.tmax:.4e} {self.tstop:.4e} 0 {p.tmax:.4e}")
        if early:
            self.e.cmd("delete all", check=False)
        self.sims += 1
        t = self.e.vec("time")
        stopped = t[-1] < self.tstop * (1 - 1e-6)
        if stopped and not early:
            raise RuntimeError(f"transient stopped at {t[-1]:.3e} s of {self.tstop:.3e} s")
        v = self.e.vec(f"v({s.watch})")
        i = self.e.vec("i(vmq)")
        # delivered charge vs eq. 3 over the whole window (not for a transient stopped at its flip)
        q = abs(np.trapezoid(i, t))
        qa = p.charge_until(t[-1], ipk)
        err = None if stopped else (q - qa) / qa if qa > 0 else 0.0
        if self.high:
            ext = float(v.min())
            flip = ext < h if s.mode == "cross" else v[-1] < h
        else:
            ext = float(v.max())
            flip = ext > h if s.mode == "cross" else v[-1] > h
        if s.pair and flip:     # the stored state is lost only if the storage pair crossed as well
            a, b = (float(self.e.vec(f"v({n})")[-1]) for n in s.pair)
            flip = (a > b) != self.pair_sign
        if stopped and not flip:
            raise RuntimeError(f"transient stopped at {t[-1]:.3e} s of {self.tstop:.3e} s without a flip")
        w = None
        if want:
            w = {"t": t, "watch": v, "node": self.e.vec(f"v({s.node})"), "i": i}
        self.e.cmd("destroy all", check=False)
        return flip, err, ext, w


def _maxerr(errs):
    return max((abs(x) for x in errs if x is not None), default=None)


def solve(s):
    """Per stored state of a Strike: dict with status ok / NA / noflip, charges in fC, sims, q_err."""
    e = engine()
    t0 = time.time()
    out = []
    loaded = False
    for st in s.states:
        label = st[0]
        r = {"state": label, "label": s.label}
        ts = time.time()
        loaded = enter_state(e, s, st, loaded and len(st) < 3)
        e.cmd("op")
        vn = float(e.vec(f"v({s.node})")[0])
        vw = float(e.vec(f"v({s.watch})")[0])
        vpair = [float(e.vec(f"v({n})")[0]) for n in s.pair]
        vth = []
        for pth in s.vth_of:
            e.cmd(f"let vth_tmp = {pth}[vth]")
            vth.append(abs(float(e.vec("vth_tmp")[0])))
        e.cmd("destroy all", check=False)
        high = vn > s.vdd / 2
        r.update(v_node=vn, v_watch=vw, stored="high" if high else "low",
                 strike="NMOS" if high else "PMOS", vth=vth)
        need = "n" if high else "p"
        if need not in s.kinds:
            r.update(status="NA", why=f"node holds {'high' if high else 'low'}, no {r['strike']} drain on it")
            out.append(r)
            continue
        run = _Run(e, s)
        run.high = vw > s.vdd / 2
        run.pair_sign = vpair[0] > vpair[1] if vpair else None
        direction = "down" if high else "up"
        f0, _, _, _ = run.sim(0.0, direction)
        if f0:
            raise RuntimeError(f"{s.label} {label}: the watched node flips with no injected charge")
        errs = []
        fl, err, _, _ = run.sim(s.qmax, direction)
        errs.append(err)
        if not fl:
            r.update(status="noflip", qmax=s.qmax, sims=run.sims, q_err=_maxerr(errs),
                     seconds=time.time() - ts)
            out.append(r)
            continue
        hi, lo = s.qmax, None
        while lo is None:
            q = hi / 4
            if q < Q_FLOOR:
                raise RuntimeError(f"{s.label} {label}: flips below {Q_FLOOR} fC")
            fl, err, _, _ = run.sim(q, direction)
            errs.append(err)
            if fl:
                hi = q
            else:
                lo = q
        while (hi - lo) / hi > s.tol:
            q = math.sqrt(lo * hi)
            fl, err, _, _ = run.sim(q, direction)
            errs.append(err)
            if fl:
                hi = q
            else:
                lo = q
        qc = (lo + hi) / 2
        r.update(status="ok", q=qc, q_lo=lo, q_hi=hi, ipk_hi=s.pulse.ipk(hi * 1e-15),
                 ipk=s.pulse.ipk(qc * 1e-15), sims=run.sims, q_err=_maxerr(errs),
                 seconds=time.time() - ts, direction=direction)
        if s.trace_q:
            r["traces"] = []
            for q in s.trace_q:
                q = -q * qc if q < 0 else q     # negative: minus a multiple of this Qcrit
                fl, err, ext, w = run.sim(q, direction, want=True)
                r["traces"].append({"q": q, "flip": fl, **w})
        out.append(r)
    for r in out:
        r["load_seconds"] = time.time() - t0
    return out


# ---------------------------------------------------------------- cell-level API
@dataclass
class Result:
    cell: str
    corner: str
    node: str           # user name
    net: str            # net in the netlist used
    state: str          # A=0 | A=1
    stored: str         # high | low
    strike: str         # NMOS | PMOS
    status: str         # ok | NA | noflip
    q: float = None     # fC (status ok)
    q_lo: float = None
    q_hi: float = None
    ipk: float = None   # A, Ipeak at q
    ipk_hi: float = None
    qmax: float = None
    sims: int = 0
    q_err: float = None
    seconds: float = 0.0
    v_node: float = None
    v_watch: float = None
    vth: list = None
    traces: list = None

    def text(self):
        if self.status == "ok":
            return f"{self.q:.3f} fC"
        if self.status == "NA":
            return f"NA (no {self.strike} drain)"
        return f"no flip below {self.qmax:g} fC"


def to_result(cell_name, corner, node, net, r):
    """A Result from one state's dict of solve()."""
    return Result(cell_name, corner, node, net, r["state"], r["stored"], r["strike"], r["status"], r.get("q"),
                  r.get("q_lo"), r.get("q_hi"), r.get("ipk"), r.get("ipk_hi"), r.get("qmax"), r.get("sims", 0),
                  r.get("q_err"), r.get("seconds", 0.0), r["v_node"], r["v_watch"], r["vth"], r.get("traces"))


def node_names(cell):
    return list(cell_nets(cell))


def check_nodes(cell, nodes):
    valid = node_names(cell)
    if nodes in (None, "all", ["all"]):
        return valid
    nodes = [nodes] if isinstance(nodes, str) else list(nodes)
    bad = [n for n in nodes if n not in valid]
    if bad:
        raise ValueError(f"unknown node '{bad[0]}' for {cell.name}; nodes: {', '.join(valid)} (or all)")
    return nodes


def strikes(cell, corner, nodes=None, pulse=Pulse(), qmax=Q_MAX, tol=TOL, extracted=True, vdd1=None,
            netlist=None, extra=(), vth=False, trace_q=()):
    """The Strike tasks of a cell (one per node) and the netlist used."""
    nodes = check_nodes(cell, nodes)
    if qmax <= 0:
        raise ValueError(f"Q_max must be > 0 fC (got {qmax})")
    if not 0 < tol < 0.5:
        raise ValueError(f"tolerance must be in (0, 0.5) (got {tol})")
    nl = netlist or netlist_for(cell, corner, extracted)
    lines, where, paths = cell_bench(cell, nl, corner, vdd1, extra)
    vdd = spice.corner(corner)[1]
    kinds = nl.kinds
    states, kw = study_states(cell, vdd, where)
    tasks = [Strike(lines, where[u], frozenset(kinds.get(nl.nets[u], ())), OUT_NET, vdd, states, pulse, qmax, tol,
                    label=u, vth_of=tuple(paths) if vth else (), trace_q=trace_q, **kw) for u in nodes]
    return tasks, nl, paths


def storage_pair(cell):
    """(N1, NQ) registry nets of a latch: ``params['storage']`` when the cell states it, else NQ = the
    gate of the output's drivers and N1 = the gate of NQ's drivers that a channel joins to the data pin."""
    if cell.params.get("storage"):
        return tuple(cell.params["storage"])
    en, _lvl, data, out = cell.sequential
    sup = {"VDD", "VSS", "VDD1"}
    gates = lambda net: {d.g for d in cell.devices if net in (d.d, d.s)} - sup
    nq = gates(out)
    if len(nq) != 1:
        raise ValueError(f"{cell.name}: cannot tell NQ (output drivers' gates {sorted(nq)}); state params['storage']")
    nq = nq.pop()
    reach, todo = {data}, [data]            # nets joined to the data pin by channels (not through supplies)
    while todo:
        n = todo.pop()
        for d in cell.devices:
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a == n and b not in reach and b not in sup:
                    reach.add(b)
                    todo.append(b)
    n1 = gates(nq) & reach
    if len(n1) != 1:
        raise ValueError(f"{cell.name}: cannot tell N1 (candidates {sorted(n1)}); state params['storage']")
    return n1.pop(), nq


def study_states(cell, vdd, where):
    """(states, Strike keywords) of the charge study, from the cell's data.

    One input (inverters, buffers): the states A=0 and A=1, the input an ideal DC source; a flip is
    the output crossing VDD/2 at any time. A latch (``cell.sequential`` = (enable, active level, data,
    output)): the stored states <out>=0 and <out>=1, each written with the enable active and the data
    at the value, then held with the enable inactive and the data at the OPPOSITE value; a flip is the
    stored state lost: the output on the wrong side of VDD/2 at the end of the window, SETTLE_LATCH
    after the pulse's tail, with the storage pair N1/NQ in swapped order there too."""
    srcs = input_nets(cell)
    seq = getattr(cell, "sequential", ())
    if not seq:
        (inp, (_, src)), = srcs.items()
        return tuple((f"{inp}=" + lab.split("=")[1], [f"alter {src} dc={lvl * vdd:g}"]) for lab, lvl in STATES), {}
    en, act, data, out = seq
    se, sd = srcs[en][1], srcs[data][1]
    states = tuple((f"{out}={v}", [f"alter {se} dc={(1 - act) * vdd:g}", f"alter {sd} dc={(1 - v) * vdd:g}"],
                    [f"alter {sd} dc={v * vdd:g}", f"alter {se} dc={act * vdd:g}"]) for v in (0, 1))
    users = {r: u for u, r in cell_nets(cell).items()}
    pair = tuple(where[users[n]] for n in storage_pair(cell))
    hold = tuple(sorted(set(where.values()) - {"0", "vdd", "vdd1"} - {n for n, _ in srcs.values()}))
    return states, {"mode": "final", "settle": SETTLE_LATCH, "hold": hold, "pair": pair}


def qcrit(cell, corner="tt", nodes=None, jobs=None, **kw):
    """[Result] for each node and stored state of a cell at a corner (see the module doc)."""
    tasks, nl, _ = strikes(cell, corner, nodes, **kw)
    res = pool_map(solve, tasks, jobs)
    out = []
    for task, rs in zip(tasks, res):
        for r in rs:
            out.append(to_result(cell.name, corner, task.label, nl.nets[task.label], r))
    return out, nl


def worst(results):
    """The ok Result with the smallest Qcrit, or None when nothing flips."""
    ok = [r for r in results if r.status == "ok"]
    return min(ok, key=lambda r: r.q) if ok else None


def reference_cell(cell):
    """The plain CMOS cell of the same function and drive."""
    from ..cells import CELLS
    for c in CELLS.values():
        if c.topology == "cmos" and c.function == cell.function and c.drive == cell.drive:
            return c
    raise ValueError(f"no plain CMOS {cell.function} of drive {cell.drive} to compare {cell.name} with")


# ---------------------------------------------------------------- report
def report(path, corners=("tt", "ss"), extracted=True, jobs=None, qmax=Q_MAX):
    """Worst-node Qcrit of every inverter at the corners, and the CMOS < ST < NST-VB check per drive."""
    from ..cells import CELLS, DRIVES, TOPOLOGIES
    t0 = time.time()
    cells = [c for c in CELLS.values() if c.function == "inv" and c.topology in TOPOLOGIES]
    tasks, owner, sources = [], [], set()
    for corner in corners:
        for c in cells:
            ts, nl, _ = strikes(c, corner, None, qmax=qmax, extracted=extracted)
            tasks += ts
            owner += [(c.name, corner, nl)] * len(ts)
            sources.add(re.sub(r"/[^ ]*/(\w+)\.pex\.spice", "2.5D, build/pex/<cell>/<cell>.pex.spice", nl.source))
    res = pool_map(solve, tasks, jobs)
    table = {}
    for task, (name, corner, nl), rs in zip(tasks, owner, res):
        for r in rs:
            table.setdefault((name, corner), []).append(to_result(name, corner, task.label, nl.nets[task.label], r))
    sims = sum(r.sims for rs in table.values() for r in rs)
    qerr = max((r.q_err for rs in table.values() for r in rs if r.q_err is not None), default=0.0)
    def w_out(c):   # total width of the devices with a drain or source on the output
        o = cell_nets(c)["out"]
        return sum(d.w * d.ng for d in c.devices if o in (d.d, d.s)) / 1000

    x1 = {t: CELLS[f"ogris_{t}_inv_x1"] for t in TOPOLOGIES}
    L = [f"# Worst-node critical charge of the inverters (generated by `python -m ogris.sim.qcrit --report`, "
         f"{datetime.date.today()})", "",
         f"Netlist: {', '.join(sorted(sources))}. Pulse: {Pulse().describe()}; Qcrit = the whole pulse's charge "
         f"(eq. 3), found by bisection on Ipeak to {TOL * 100:g} % (midpoint of the final bracket). Strike polarity "
         "per Fig. 3 (a node holding high gets an NMOS-drain strike, a low one a PMOS-drain strike). Flip: the output Y, "
         f"loaded by one {RECEIVER} as receiver, crosses VDD/2. Largest charge tried: {qmax:g} fC. "
         f"Corners: " + "; ".join(f"{c} = {spice.CORNERS[c][0]}, VDD {spice.CORNERS[c][1]:.2f} V, "
                                  f"{spice.CORNERS[c][2]:g} C" for c in corners) +
         (f"; NST-VB at VDD1 = " + ", ".join(f"{vdd1_at(c):.3f} V ({c})" for c in corners) +
          " (reports/vdd1.md method)") + ".", "",
         f"{len(tasks)} node tasks, {sims} transient simulations, largest delivered-charge error "
         f"{qerr * 100:.3f} %, {time.time() - t0:.0f} s on {jobs or jobs_default()} processes.", "",
         "Device width on the output node at x1 (sum of W of the devices with a drain or source on Y, from "
         "ogris/cells*.py): " + ", ".join(f"{t} {w_out(c):.2f} um" for t, c in x1.items()) + "; drive N has N times that.",
         "",
         "| drive | corner | CMOS (node, state) | ST (node, state) | NST-VB (node, state) | CMOS < ST < NST-VB |",
         "|---|---|---|---|---|---|"]

    def cellq(name, corner):
        w = worst(table[(name, corner)])
        return w

    for d in DRIVES:
        for corner in corners:
            ws = [cellq(f"ogris_{t}_inv_x{d}", corner) for t in TOPOLOGIES]
            txt = [f"**{w.q:.3f} fC** ({w.node}, {w.state})" if w else "no flip" for w in ws]
            if all(ws):
                holds = ws[0].q < ws[1].q < ws[2].q
                verdict = "holds" if holds else "does NOT hold"
            else:
                verdict = "undecided (a cell never flips)"
            L.append(f"| x{d} | {corner} | {' | '.join(txt)} | {verdict} |")
    L += ["", "Every node and state (NA: the node cannot be struck with the needed polarity):", "",
          "| cell | corner | node | state | stored | strike | Qcrit |", "|---|---|---|---|---|---|---|"]
    for (name, corner), rs in sorted(table.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        for r in rs:
            L.append(f"| {name} | {corner} | {r.node} | {r.state} | {r.stored} | {r.strike} | {r.text()} |")
    text = "\n".join(L) + "\n"
    if path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
    return text


# ---------------------------------------------------------------- CLI
def _ps(x):
    return float(x) * 1e-12


def add_pulse_args(p):
    p.add_argument("--pulse", choices=("de", "dde"), default="de", help="eq. 1 (de, default) or eq. 2 (dde)")
    p.add_argument("--tr", type=float, default=TR * 1e12, help="rise time constant, ps (default 1)")
    p.add_argument("--tf", type=float, default=TF * 1e12, help="fall time constant, ps (default 50)")
    p.add_argument("--t-d1", type=float, default=None, help=f"dde: onset of the rise, ps (default {T_STRIKE * 1e12:g})")
    p.add_argument("--t-d2", type=float, default=None,
                   help=f"dde: onset of the fall, ps (default t_d1 + {DDE_PLATEAU * 1e12:g})")
    p.add_argument("--schematic", action="store_true",
                   help="use the schematic netlist from the registry instead of the extracted one")
    p.add_argument("--qmax", type=float, default=Q_MAX, help=f"largest charge tried, fC (default {Q_MAX:g})")
    p.add_argument("--vdd1", type=float, default=None, help="NST-VB booster supply, V (default: measured per corner)")
    p.add_argument("-j", "--jobs", type=int, default=None, help="worker processes (default: all cores)")


def pulse_from(args):
    if args.pulse == "de" and (args.t_d1 is not None or args.t_d2 is not None):
        raise ValueError("--t-d1/--t-d2 belong to --pulse dde")
    return Pulse.make(args.pulse, _ps(args.tr), _ps(args.tf),
                      None if args.t_d1 is None else _ps(args.t_d1), None if args.t_d2 is None else _ps(args.t_d2))


def struck_cell(name, corner, cmd):
    """The cell record of a charge-study command's cell argument; one-line errors for bad input."""
    from ..cells import CELLS, resolve
    from .bench import cell_record
    cell = cell_record(name) if name.startswith("sg13g2_") and name not in CELLS else resolve(name)
    spice.corner(corner)
    ins = [p for p, d in cell.pins if d == "in"]
    outs = [p for p, d in cell.pins if d == "out"]
    if not cell.devices or len(outs) != 1 or (len(ins) != 1 and not getattr(cell, "sequential", ())):
        raise ValueError(f"{cell.name} is a {cell.function} cell; {cmd} takes inverters, buffers and latches")
    return cell


def add_parser(subparsers):
    p = subparsers.add_parser("qcrit", help="critical charge (fC) per node and stored state",
                              description="Critical charge of a cell's nodes by double-exponential current "
                                          "injection and bisection on Ipeak (see ogris/sim/qcrit.py).")
    p.add_argument("cell", help="cell name, full or short (nstvb_inv_x2)")
    p.add_argument("--node", default="all", help="node (out, x, y, b, bb as the cell has them) or all (default)")
    p.add_argument("--corner", default="tt", help=f"one of {', '.join(spice.CORNERS)} (default tt)")
    add_pulse_args(p)
    p.add_argument("--qs", type=float, default=QS_FC, help="Qs of eq. 4 for SERR, fC (default 1, eq. 6)")
    p.add_argument("--depth", type=float, default=DEPTH_UM, help="collection depth for LET (eq. 7), um (default 1)")
    p.set_defaults(func=run)
    return p


def run(args):
    """The qcrit command; 0 on success, 2 on bad input or a failed simulation (one-line error)."""
    from ..cells import resolve
    try:
        args.corner = spice.canonical(args.corner)
        cell = struck_cell(args.cell, args.corner, "qcrit")
        nodes = check_nodes(cell, args.node)
        pulse = pulse_from(args)
        if args.jobs is not None and args.jobs < 1:
            raise ValueError(f"--jobs must be >= 1 (got {args.jobs})")
        t0 = time.time()
        res, nl = qcrit(cell, args.corner, nodes, jobs=args.jobs, pulse=pulse, qmax=args.qmax,
                        extracted=not args.schematic, vdd1=args.vdd1)
        lib, vdd, temp = spice.corner(args.corner)
        print(f"{cell.name} at {args.corner} ({lib}, VDD {vdd:.2f} V, {temp:g} C)"
              + (f", VDD1 {args.vdd1 or vdd1_at(args.corner):.3f} V" if cell.has_vdd1 else ""))
        print(f"netlist: {nl.source}")
        flip = (f"the stored state lost: the output (receiver {RECEIVER}) on the wrong side of VDD/2 "
                f"{SETTLE_LATCH * 1e9:g} ns after the pulse's window ({TAIL_TF} tf), with the storage pair "
                f"{'/'.join(storage_pair(cell))} crossed; hold: {cell.sequential[0]} inactive, {cell.sequential[2]} "
                "opposite" if getattr(cell, "sequential", ()) else f"the output (receiver {RECEIVER}) crosses VDD/2")
        print(f"pulse: {pulse.describe()}; flip: {flip}; bracket <= {TOL * 100:g} %")
        print(f"{'node':5s} {'net':10s} {'state':5s} {'stored':6s} {'strike':6s} {'Qcrit':>26s} "
              f"{'Ipeak':>10s} {'LET_th':>8s} sims")
        for r in res:
            let = f"{let_threshold(r.q, args.depth):8.4f}" if r.status == "ok" else f"{'-':>8s}"
            ipk = f"{r.ipk * 1e6:8.2f}uA" if r.status == "ok" else f"{'-':>10s}"
            print(f"{r.node:5s} {r.net:10s} {r.state:5s} {r.stored:6s} {r.strike:6s} {r.text():>26s} {ipk} {let} "
                  f"{r.sims}")
        w = worst(res)
        qe = max((r.q_err for r in res if r.q_err is not None), default=0.0)
        print(f"LET_th in MeV cm2/mg for a {args.depth:g} um collection depth ({fc_per_um_per_let():.3f} fC/um per "
              f"MeV cm2/mg); largest delivered-charge error {qe * 100:.3f} %; {time.time() - t0:.1f} s")
        if w and cell.topology in ("st", "nstvb") and set(nodes) == set(node_names(cell)):
            ref = reference_cell(cell)
            rr, _ = qcrit(ref, args.corner, None, jobs=args.jobs, pulse=pulse, qmax=args.qmax,
                          extracted=not args.schematic)
            wr = worst(rr)
            if wr:
                print(f"worst node {w.node} {w.state}: {w.q:.3f} fC; {ref.name} worst {wr.q:.3f} fC; "
                      f"SERR = exp(({wr.q:.3f} - {w.q:.3f}) / {args.qs:g} fC) = {serr(w.q, wr.q, args.qs):.3e}")
        elif w:
            print(f"worst node {w.node} {w.state}: {w.q:.3f} fC")
        return 0
    except (ValueError, RuntimeError) as e:
        print(f"ogris qcrit: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--report" or "--report" in argv:
        ap = argparse.ArgumentParser(prog="python -m ogris.sim.qcrit --report",
                                     description="write the worst-node Qcrit report of every inverter")
        ap.add_argument("--report", required=True, help="Markdown file to write")
        ap.add_argument("--schematic", action="store_true", help="schematic netlists (not for the committed report)")
        ap.add_argument("--corners", default="tt,ss")
        ap.add_argument("-j", "--jobs", type=int, default=None)
        a = ap.parse_args(argv)
        try:
            corners = a.corners.split(",")
            reports = (spice.ROOT / "reports").resolve()
            if a.schematic and reports in Path(a.report).resolve().parents:
                raise ValueError("reports/ holds the extracted-netlist report only; write a --schematic report under build/")
            for c in corners:
                spice.corner(c)
            print(report(a.report, corners, extracted=not a.schematic, jobs=a.jobs))
            return 0
        except (ValueError, RuntimeError) as e:
            print(f"ogris qcrit: error: {str(e).splitlines()[0]}", file=sys.stderr)
            return 2
    ap = argparse.ArgumentParser(prog="python -m ogris.sim.qcrit")
    sub = ap.add_subparsers(dest="cmd", required=True)
    add_parser(sub)
    args = ap.parse_args(["qcrit", *argv])
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
