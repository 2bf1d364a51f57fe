"""Parasitic extraction with klayout-pex (kpex, 2.5D engine, coupling capacitance, no resistors).

``extract(gds, cell, outdir)`` runs ``kpex extract --2.5D`` on one cell of a GDS and writes
``<outdir>/<cell>.pex.spice``: the kpex netlist with its continuation lines joined and its
``$`` names made plain (``X$1`` -> ``Xd1``, net ``\\$4`` -> ``n_4``), the subckt keeping the
cell's name and kpex's port order (instantiate it by reading the ``.subckt`` line: ``pins()``).
kpex maps the substrate (VSUBS) onto VSS. Everything it writes stays in ``outdir``.
"""
import fcntl
import hashlib
import os
import re
import shutil
import tempfile
from pathlib import Path

from .. import atomic, provenance, spicefile
from ..spicefile import SWAP_DS
from .tools import run_stopped, run_tool

ROOT = Path(__file__).resolve().parents[2]
PEX_VENV = ROOT / ".venv-pex"
KPEX = PEX_VENV / "bin" / "kpex"
PY312 = os.environ.get("PY312", "/root/.pyenv/versions/3.12.1/bin/python")
# the versions the committed extracted figures and Liberty were made with
KPEX_PKGS = ("klayout-pex==0.6.12", "klayout==0.30.12")
VENV_STOP_S = 1800     # the stop of each step that creates .venv-pex (venv, pip install): only against a hang
KPEX_STOP_S = 900      # the stop of one cell's extraction (kpex): only against a hang
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def ensure_kpex(timeout=VENV_STOP_S):
    """Path of kpex; creates .venv-pex (Python 3.12 + klayout-pex) when missing, under a lock;
    RuntimeError when a step fails or is stopped after `timeout` seconds."""
    if KPEX.exists():
        return KPEX
    with open(ROOT / ".venv-pex.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not KPEX.exists():
            if not Path(PY312).exists():
                raise RuntimeError(f"kpex missing and Python 3.12 not found at {PY312} (set PY312)")
            for cmd in ([PY312, "-m", "venv", str(PEX_VENV)],
                        [str(PEX_VENV / "bin" / "pip"), "install", "-q", *KPEX_PKGS]):
                p = run_stopped(cmd, "creating .venv-pex", timeout, capture_output=True, text=True)
                if p.returncode:
                    raise RuntimeError(f"creating .venv-pex failed: {' '.join(cmd)}: "
                                       + (p.stderr.strip().splitlines() or ["?"])[-1])
    return KPEX


def _clean(tok):
    tok = tok.replace("\\$", "$")
    if tok.startswith("X$"):
        return "Xd" + tok[2:]
    return tok.replace("$", "n_")


def parse(text, cell):
    """(pins, lines) of the subckt ``cell`` in a kpex SPICE netlist, names made plain."""
    sub = spicefile.read(text, cell, "kpex netlist")
    body = [" ".join(_clean(t) if i < 5 else t for i, t in enumerate(l.split())) for l in sub.body]
    return [_clean(t) for t in sub.ports], body


def source_key():
    """A hash of what makes an extraction besides the GDS (``ogris.provenance``): the code of this
    module and of every module it imports, the klayout-pex and klayout installed in .venv-pex
    and kpex's SG13G2 tech files, the klayout module, the libm pin. Extractions on record are
    redone when any of them changes."""
    s = provenance.stamp(__name__, sim=False, kpex_venv=ensure_kpex().parents[1])
    return hashlib.sha256(s.encode()).hexdigest()[:16]


INTERNAL = re.compile(r"n_\d+")


def canonical(ports, body):
    """(ports, lines) in an order that does not depend on kpex's numbering. kpex numbers devices and
    internal nets in the order its extraction threads finish (the same GDS extracted twice on a loaded
    machine came out reordered in 9 of 42 cells), and the simulator's matrix follows the netlist
    order, so a reordered netlist moved table values by 1e-6 (enough to change a 4-digit Liberty
    value). Here the named nets keep their names; the internal nets (n_<k>) are named by colour
    refinement of what they connect (device model, w, l and terminal; capacitor values; the
    neighbours' colours), ties broken by refining again after fixing one of the tied nets; then
    every MOS has drain <= source by name (as/ad and ps/pd swapped with them), and devices and
    capacitors are sorted and numbered. Ports are sorted by name."""
    devs, caps_, other = [], [], []
    for ln in body:
        t = ln.split()
        if t[0][0] in "Xx" and len(t) >= 6:
            devs.append((t[1:5], t[5], [kv.split("=", 1) for kv in t[6:]]))
        elif t[0][0] in "Cc" and len(t) == 4:
            caps_.append((t[1], t[2], t[3]))
        else:
            other.append(ln)
    if other:
        raise RuntimeError(f"kpex netlist: unexpected element '{other[0]}'")
    nets = {n for d, _, _ in devs for n in d} | {n for a, b, _ in caps_ for n in (a, b)}
    inner = sorted(n for n in nets if INTERNAL.fullmatch(n))
    fixed = {n: "P:" + n for n in nets if n not in inner}
    size = lambda d: tuple(v for k, v in d[2] if k in ("w", "l"))
    touch = {n: [] for n in nets}
    for k, d in enumerate(devs):
        for role, n in zip("dgsb", d[0]):
            touch[n].append(("m", k, role))
    for k, (a, b, v) in enumerate(caps_):
        touch[a].append(("c", k, b))
        touch[b].append(("c", k, a))

    def refine(col):
        for _ in range(len(nets) + 1):
            new = {}
            for n in nets:
                sig = []
                for kind, k, x in touch[n]:
                    if kind == "c":
                        sig.append(("c", caps_[k][2], col[x]))
                    else:
                        (dd, g, ss, b), model, _ = devs[k]
                        sig.append(("m", model, size(devs[k]), "ds" if x in "ds" else x,
                                    col[g], col[b], tuple(sorted((col[dd], col[ss])))))
                new[n] = repr((col[n], sorted(sig)))
            # keep the colours short and comparable: rank them
            ranks = {c: i for i, c in enumerate(sorted(set(new.values())))}
            new = {n: fixed.get(n) or f"I{ranks[new[n]]:06d}" for n in nets}
            if len(set(new.values())) == len(set(col.values())):
                return new
            col = new
        return col

    col = refine({n: fixed.get(n, "I") for n in nets})
    for k in range(len(inner)):
        groups = {}
        for n in inner:
            groups.setdefault(col[n], []).append(n)
        tied = sorted(c for c, g in groups.items() if len(g) > 1)
        if not tied:
            break
        pick = groups[tied[0]][0]       # any one of them: tied nets that are truly symmetric give one text
        fixed[pick] = f"T{k:04d}:{tied[0]}"
        col = refine(col | {pick: fixed[pick]})
    order = sorted(inner, key=lambda n: col[n])
    name = {n: f"n_{k + 1}" for k, n in enumerate(order)} | {n: n for n in nets if n not in inner}
    dlines = []
    for (d, g, s_, b), model, params in devs:
        d, g, s_, b = (name[x] for x in (d, g, s_, b))
        if d > s_:
            d, s_ = s_, d
            vals = dict(params)
            params = [(k, vals[SWAP_DS.get(k, k)]) for k, _ in params]
        dlines.append(f"{d} {g} {s_} {b} {model} " + " ".join(f"{k}={v}" for k, v in params))
    clines = sorted((min(name[a], name[b]), max(name[a], name[b]), v) for a, b, v in caps_)
    out = [f"Xd{k + 1} {l}" for k, l in enumerate(sorted(dlines))]
    out += [f"Cext_{k + 1} {a} {b} {v}" for k, (a, b, v) in enumerate(clines)]
    return sorted(ports), out


def pins(netlist, cell=None):
    """The port names of the (first, or named) .subckt of a netlist file, in order."""
    return spicefile.read(Path(netlist), cell).ports


def caps(netlist):
    """{(net, net): fF} of the C elements of a netlist written by extract()."""
    return spicefile.read(Path(netlist)).caps


def gds_cells(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return {c.name for c in ly.each_cell()}


def extract(gds, cell, outdir, devices=True):
    """Extract ``cell`` of ``gds`` into ``outdir``; return the path of ``<cell>.pex.spice``. A cell
    with devices (``devices``) whose netlist has none, or one without (tap, fill) whose netlist has
    some, is an error."""
    gds, outdir = Path(gds), Path(outdir)
    if not gds.is_file():
        raise RuntimeError(f"extract: GDS {gds} not found")
    if cell not in gds_cells(gds):
        raise RuntimeError(f"extract: cell '{cell}' not in {gds.name}")
    kpex = ensure_kpex()
    outdir.mkdir(parents=True, exist_ok=True)
    run = outdir / "kpex"
    shutil.rmtree(run, ignore_errors=True)
    log = outdir / "kpex.log"
    run_tool([str(kpex), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell, "--2.5D",
              "--threads", "1", "--out-dir", str(run)], log, f"kpex on {cell}", timeout=KPEX_STOP_S)
    found = list(run.glob(f"*__{cell}/{cell}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise RuntimeError(f"kpex on {cell}: no extracted netlist in {run} (log {log})")
    p, body = canonical(*parse(found[0].read_text(), cell))
    if any(l[0] in "Xx" for l in body) != devices:
        what = "has no devices" if devices else "has devices, the cell has none"
        raise RuntimeError(f"kpex on {cell}: extracted netlist {what} (log {log})")
    text = (f"* {cell}: kpex 2.5D (coupling C) from {gds}\n.subckt {cell} {' '.join(p)}\n"
            + "\n".join(body) + f"\n.ends {cell}\n")
    out = outdir / f"{cell}.pex.spice"
    fd, tmp = tempfile.mkstemp(dir=outdir, suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    return out


def gds_hash(path, name):
    """sha256 of a GDS with the dates of its BGNLIB/BGNSTR records zeroed (KLayout writes the time)."""
    b = bytearray(Path(path).read_bytes())
    i = 0
    while i + 4 <= len(b):
        n = int.from_bytes(b[i:i + 2], "big")
        if n < 4:
            break
        if b[i + 2] in (0x01, 0x05):       # BGNLIB, BGNSTR: 12 int16 of modification/access time
            b[i + 4:i + n] = bytes(n - 4)
        i += n
    return hashlib.sha256(bytes(b) + name.encode()).hexdigest()


def gds_for(name):
    """(gds path, hash): an OGRIS cell's regenerated from source into build/gds (deterministic), kit from the kit."""
    from ..build import BUILD
    from ..cells import CELLS
    if name in CELLS:
        if not CELLS[name].has_layout:
            raise ValueError(f"cell {name} has no layout")
        from ..layout import build_gds
        g = build_gds(name, BUILD / "gds")
    else:
        g = KIT_GDS
    return g, gds_hash(g, name)


def extracted(name, echo=print):
    """Path of the extracted netlist of a cell, re-extracted only when its GDS or ``source_key``
    changed (one process at a time per cell: a lock file in its build/pex/<cell>/ directory)."""
    from ..build import BUILD
    gds, key = gds_for(name)
    key += " " + source_key()      # a change to the extraction (e.g. its canonical order) re-extracts
    out = BUILD / "pex" / name
    net, stamp = out / f"{name}.pex.spice", out / "gds.sha256"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if net.exists() and stamp.exists() and stamp.read_text() == key:
            echo(f"{name:24s} extract  cached ({gds.name} unchanged)")
            return net
        echo(f"{name:24s} extract  re-run (kpex 2.5D: {'GDS or extraction changed' if stamp.exists() else 'no cached extraction'})")
        stamp.unlink(missing_ok=True)
        from ..cells import CELLS
        net = extract(gds, name, out, devices=name not in CELLS or bool(CELLS[name].devices))
        atomic.write_text(stamp, key)
        return net


# ---- layout figures: area and node spacing ---------------------------------------------------
SUPPLY_NETS = ("VDD", "VSS", "VDD1")
_L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
      "via2": (29, 0), "m3": (30, 0), "m1_lbl": (8, 25), "m2_lbl": (10, 25), "m3_lbl": (30, 25), "bnd": (189, 4)}


def _layout(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise RuntimeError(f"cell '{cell}' not in {gds}")
    return kdb, ly, ly.cell(cell)


def area(gds, cell):
    """Area in um^2 of the prBoundary (189/4) box of a cell."""
    kdb, ly, top = _layout(gds, cell)
    b = top.dbbox_per_layer(ly.layer(*_L["bnd"]))
    if b.empty():
        raise RuntimeError(f"{cell}: no prBoundary (189/4) shape")
    return b.width() * b.height()


def node_spacing(gds, cell):
    """(um, (net, net)): smallest distance between the source/drain diffusions of two different
    sensitive nets, or (None, ()) when the cell has fewer than two.

    Diffusion = Activ minus GatPoly; a sensitive net = a net (connected through Cont, Metal1-3)
    that holds a transistor source/drain (a diffusion touching a gate, Activ AND GatPoly) and is
    not a supply (VDD, VSS, VDD1): the output and the internal nodes. Distance: Euclidean, between
    the diffusion polygons of the two nets, over every pair."""
    kdb, ly, top = _layout(gds, cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {k: l2n.make_polygon_layer(ly.layer(*v), k) for k, v in _L.items() if not k.endswith("_lbl") and k != "bnd"}
    lbl = {k: l2n.make_text_layer(ly.layer(*v), k) for k, v in _L.items() if k.endswith("_lbl")}
    sd = lay["activ"] - lay["gatpoly"]
    gate = lay["activ"] & lay["gatpoly"]
    l2n.register(sd, "sd")
    for k in ("gatpoly", "cont", "m1", "via1", "m2", "via2", "m3"):
        l2n.connect(lay[k])
    l2n.connect(sd)
    for a, b in (("sd", "cont"), ("gatpoly", "cont"), ("cont", "m1"), ("m1", "via1"), ("via1", "m2"),
                 ("m2", "via2"), ("via2", "m3")):
        l2n.connect(sd if a == "sd" else lay[a], lay[b])
    for m in ("m1", "m2", "m3"):
        l2n.connect(lay[m], lbl[m + "_lbl"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell) or next(l2n.netlist().each_circuit_top_down())
    regions = {}
    for net in circ.each_net():
        r = l2n.shapes_of_net(net, sd, True)
        name = net.expanded_name()
        if r.is_empty() or name in SUPPLY_NETS or r.interacting(gate.sized(1)).is_empty():
            continue
        regions[name] = regions.get(name, kdb.Region()) + r
    best, pair = None, ()
    names = sorted(regions)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            eps = regions[a].separation_check(regions[b], 50000, False, kdb.Metrics.Euclidian)
            for ep in eps.each():
                d = ep.distance() * ly.dbu
                if best is None or d < best:
                    best, pair = d, (a, b)
    return best, pair
