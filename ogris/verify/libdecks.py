"""Plain SPICE decks with ``.meas`` statements, run by batch ngspice: the simulation half of the
independent Liberty check (``ogris.verify.libcheck``).

Nothing here comes from the characterization engine (``ogris.sim``): the conditions are read from
the Liberty file (``Conditions.from_library``: the model section from the operating condition's
kit name, VDD, temperature, VDD1), the circuit is the cell's extracted netlist as kpex wrote it
(fingers not merged), the models are the kit's ``cornerMOSlv.lib``.

A deck holds one or more independent copies of the cell (``Deck.dut``), each on supply sources of
its own, so that one ngspice run measures several experiments and each copy's supply current is
its own. ``run`` writes the deck into the worker's run folder (one per worker process, with the
kit's ``.spiceinit`` and ``set num_threads=1``), runs ``ngspice -b`` and reads the ``.meas``
results from its output; a measurement that ngspice could not make is absent from the result.
Results of runs that finished are cached under a hash of the deck text, the netlists it includes
and ``ogris.provenance.stamp`` (this module's code, ngspice, the kit's models, the libm pin;
build/libcheck/cache):
a deck depends only on the cell, the corner and the experiment, never on a table value, so that a
damaged copy of a library re-uses every simulation of the committed one.
"""
import functools
import hashlib
import json
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import atomic, provenance
from .tools import run_stopped

ROOT = Path(__file__).resolve().parents[2]
CACHE = Path(os.environ.get("OGRIS_LIBCHECK_CACHE") or Path(os.environ.get("OGRIS_BUILD", ROOT / "build")) / "libcheck")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE_KIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = NGSPICE_KIT / "models" / "cornerMOSlv.lib"
# the kit's corner names start with the process corner; its model section in cornerMOSlv.lib
SECTIONS = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
VERSION = 1            # part of every cache key: bump when the meaning of a deck changes
DECK_STOP_S = 1800     # the stop of one deck run: only against a hang


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    corner: str          # the library's operating condition name, e.g. typ_1p20V_25C
    section: str         # model section of cornerMOSlv.lib
    vdd: float
    temp: float
    vdd1: float = 0.0

    @classmethod
    def from_library(cls, lib):
        """From a parsed library (``libparse.parse``): operating condition, nom_voltage,
        nom_temperature, voltage_map (VDD1)."""
        oc = lib.all("operating_conditions")
        name = lib.get("default_operating_conditions") or (oc[0].args[0] if oc else "")
        prefix = name.split("_")[0]
        if prefix not in SECTIONS:
            raise DeckError(f"operating condition '{name}': its corner must start with one of "
                            f"{', '.join(SECTIONS)} (the kit's corner names)")
        vmap = {a[0]: float(a[1]) for a in lib.complex.get("voltage_map", [])}
        return cls(name, SECTIONS[prefix], lib.num("nom_voltage"), lib.num("nom_temperature"), vmap.get("VDD1", 0.0))


def ports(netlist, name):
    """Port names of .subckt `name` in a netlist file (continuation lines joined)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise DeckError(f"{netlist}: no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


SUPPLY = {"VDD": "vdd", "VSS": "0", "VDD1": "vdd1"}
_DEV = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)((?:\s+\w+=\S+)*)\s*$", re.I)
_SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def merged(path):
    """A copy of a netlist (build/libcheck/netlists/) in which identical MOS fingers in parallel
    are one instance with m = their number: same model, gate, bulk, parameters and the same two
    drain/source nets (either way round: as/ad and ps/pd swap with them). The kit's MOS
    subcircuit passes m to the model as its multiplier, so the circuit is the same; the simulator
    evaluates one device where the layout has m. Devices that already carry m are left alone."""
    p = Path(path).resolve()
    st = p.stat()
    return _merged(str(p), st.st_size, st.st_mtime_ns)


@functools.lru_cache(maxsize=None)
def _merged(path, size, mtime):
    src = Path(path)
    text = src.read_text().replace("\n+", " ")
    groups, lines = {}, []
    for ln in text.splitlines():
        m = _DEV.match(ln.strip())
        params = dict(kv.split("=", 1) for kv in m.group(7).split()) if m else {}
        if not m or "m" in {k.lower() for k in params}:
            lines.append(ln)
            continue
        name, d, g, s_, b, model = m.groups()[:6]
        if s_ < d:
            d, s_ = s_, d
            params = {_SWAP.get(k.lower(), k.lower()): v for k, v in params.items()}
        key = (model.lower(), d, g, s_, b, tuple(sorted((k.lower(), v) for k, v in params.items())))
        if key not in groups:
            groups[key] = [name, 0]
            lines.append(key)
        groups[key][1] += 1
    out = []
    for ln in lines:
        if isinstance(ln, tuple):
            model, d, g, s_, b, params = ln
            name, k = groups[ln]
            out.append(f"{name} {d} {g} {s_} {b} {model} " + " ".join(f"{a}={v}" for a, v in params) + f" m={k}")
        else:
            out.append(ln)
    return stored(CACHE / "netlists", src.stem, "\n".join(out) + "\n")


def stored(folder, stem, text):
    """Path of `text` kept as folder/<stem>.<hash of text>.spice (written once, through a temporary
    name, so that parallel workers never read half a file)."""
    h = hashlib.sha256(text.encode()).hexdigest()[:16]
    dst = Path(folder) / f"{stem}.{h}.spice"
    if not dst.exists():
        dst.parent.mkdir(parents=True, exist_ok=True)
        tmp = dst.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, dst)
    return dst


class Deck:
    """One transient (or DC) deck: DUT copies, sources, loads, measurements."""

    def __init__(self, cond, title):
        self.cond, self.title = cond, title
        self.includes, self.lines, self.meas, self.analysis = [], [], [], None
        self.supplies = {}            # tag -> {pin: source name}

    def include(self, path):
        path = str(merged(path))
        if path not in self.includes:
            self.includes.append(path)

    def dut(self, tag, cell, netlist, nets, vdd1=False):
        """A copy of `cell` named x<tag>: signal pins to nets[pin] (default <pin>_<tag>), VDD (and
        VDD1) on sources v<tag>_vdd (v<tag>_vdd1) of their own, VSS on ground."""
        self.include(netlist)
        ps = ports(netlist, cell)
        node = {}
        src = {}
        for p in ps:
            if p.upper() in ("VDD", "VDD1"):
                node[p] = f"{p.lower()}_{tag}"
                src[p.upper()] = f"v{tag}_{p.lower()}"
                v = self.cond.vdd if p.upper() == "VDD" else self.cond.vdd1
                if p.upper() == "VDD1" and not v:
                    raise DeckError(f"{cell} has a VDD1 pin but the library has no voltage_map VDD1")
                self.lines.append(f"v{tag}_{p.lower()} {node[p]} 0 {v:.6g}")
            elif p.upper() == "VSS":
                node[p] = "0"
            else:
                node[p] = nets.get(p, f"{p.lower()}_{tag}")
        self.lines.append(f"x{tag} {' '.join(node[p] for p in ps)} {cell}")
        self.supplies[tag] = src
        return node

    def pwl(self, name, node, pts):
        self.lines.append(f"v{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")

    def dc_source(self, name, node, v):
        self.lines.append(f"v{name} {node} 0 {v:.6g}")

    def cap(self, name, node, c_pf):
        self.lines.append(f"c{name} {node} 0 {c_pf * 1e-12:.6e}")

    def add(self, line):
        self.lines.append(line)

    def m(self, line):
        """A measurement: the text after `.meas tran` / `.meas dc` (its name first)."""
        self.meas.append(line)

    def power_meas(self, tag, name, t0, t1):
        """Energy (J) drawn from copy `tag`'s supplies over [t0, t1]: one integral per supply
        (ngspice's current into a source is negative when it delivers); combined by `energy`."""
        for pin, src in self.supplies[tag].items():
            self.m(f"{name}_{pin.lower()} integ i({src}) from={t0:.6e} to={t1:.6e}")

    def energy(self, res, tag, name):
        """-(VDD*Q_VDD + VDD1*Q_VDD1) from the power_meas integrals; None when one is missing."""
        e = 0.0
        for pin in self.supplies[tag]:
            q = res.get(f"{name}_{pin.lower()}")
            if q is None:
                return None
            e -= q * (self.cond.vdd if pin == "VDD" else self.cond.vdd1)
        return e

    def tran(self, tstop, tmax, method="trap"):
        self.analysis = (f".option method={method}", f".tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}")
        self.kind = "tran"

    def sweep(self, source, start, stop, step):
        """A DC sweep of the voltage source v<source> (measurements: ``.meas dc``)."""
        self.analysis = (f".dc v{source} {start:.6g} {stop:.6g} {step:.6g}",)
        self.kind = "dc"

    def dc(self):
        """A DC operating point, read through a one-point DC sweep of a dummy source."""
        self.lines.append("vdcdummy ndcdummy 0 0")
        self.lines.append("rdcdummy ndcdummy 0 1")
        self.analysis = (".dc vdcdummy 0 1 1",)        # two rows: meas find .. at=0 needs an interval
        self.kind = "dc"

    def text(self):
        if not self.analysis:
            raise DeckError(f"{self.title}: no analysis")
        c = self.cond
        head = [f"* libcheck: {self.title}", f'.lib "{MODELS}" {c.section}', f".temp {c.temp:g}",
                ".option gmin=1e-15 numdgt=10"]
        head += [f'.include "{p}"' for p in self.includes]
        meas = [f".meas {self.kind} {m}" for m in self.meas]
        return "\n".join(head + self.lines + list(self.analysis) + meas + [".end", ""])


_MEAS = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I | re.M)


def _key(text, includes):
    """The deck, the netlists it includes, and what ran it (``ogris.provenance``: this module's
    code, ngspice, the kit's model files, the libm pin)."""
    h = hashlib.sha256(f"{VERSION}\n{provenance.stamp(__name__)}\n{text}".encode())
    for p in includes:
        h.update(Path(p).read_bytes())
    return h.hexdigest()[:24]


def workdir():
    """This process's run folder (one per worker), with the kit's .spiceinit and one ngspice thread
    (rewritten whenever it differs: a reused pid's folder may hold an older kit's)."""
    d = CACHE / "run" / f"w{os.getpid()}"
    init = d / ".spiceinit"
    if not (NGSPICE_KIT / ".spiceinit").is_file():
        raise DeckError(f"the kit's ngspice .spiceinit {NGSPICE_KIT / '.spiceinit'} is missing (PDK_ROOT={PDK_ROOT})")
    text = (NGSPICE_KIT / ".spiceinit").read_text() + "\nset num_threads=1\n"
    if not init.exists() or init.read_text() != text:
        atomic.write_text(init, text)
    return d


def run(deck, cache=True, timeout=DECK_STOP_S):
    """{measurement name: float} of a deck (lower-case names). DeckError when ngspice produced
    no output at all (it crashed or could not read the deck), with the tail of its log;
    RuntimeError naming ngspice when it is stopped after `timeout` seconds."""
    text = deck.text()
    key = _key(text, deck.includes)
    f = CACHE / "cache" / key[:2] / f"{key}.json"
    if cache and f.exists():
        return json.loads(f.read_text())
    d = workdir()
    (d / "deck.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    p = run_stopped(["ngspice", "-b", "deck.sp"], f"{deck.title}: deck {d / 'deck.sp'}", timeout,
                    cwd=d, env=env, capture_output=True, text=True)
    out = p.stdout
    if "Measurements for" not in out and not _MEAS.search(out):
        tail = "\n".join((out + p.stderr).splitlines()[-15:])
        shutil.copy(d / "deck.sp", d / "failed.sp")
        raise DeckError(f"{deck.title}: ngspice gave no measurement (exit {p.returncode}); deck in "
                        f"{d / 'failed.sp'}\n{tail}")
    names = {m.split()[0].lower() for m in deck.meas}
    res = {k.lower(): float(v) for k, v in _MEAS.findall(out) if k.lower() in names}
    # kept only from a run that finished: a measurement absent there is one that cannot be made
    # (an edge the copy does not have), never one an aborted analysis left out. The exit code only
    # ever withholds a result from the cache; what was measured is read from the output above.
    failed = p.returncode != 0 or "aborted" in p.stderr
    if cache and not failed:
        atomic.write_text(f, json.dumps(res, sort_keys=True))
    return res
