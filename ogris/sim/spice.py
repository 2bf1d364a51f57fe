"""Run ngspice decks with the SG13G2 kit models at a named corner, and write netlists from Cell records.

A deck reports results by printing lines ``@@ <name> <value>`` from its ``.control`` block
(``echo "@@ name $&var"``); only those lines are trusted, never ngspice's exit code.
"""
import os
import re
import shutil
import tempfile
from pathlib import Path

from ..verify.tools import run_stopped

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sim"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
NGSPICE_DIR = Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice"

# THE corner table: short key, the kit's name (its Liberty's; sf/fs follow the pattern, the kit has
# none), section of cornerMOSlv.lib, VDD in V, temperature in C. Everything else derives from it.
TABLE = (
    ("tt", "typ_1p20V_25C", "mos_tt", 1.20, 25.0),
    ("ss", "slow_1p08V_125C", "mos_ss", 1.08, 125.0),
    ("ff", "fast_1p32V_m40C", "mos_ff", 1.32, -40.0),
    ("sf", "sf_1p20V_25C", "mos_sf", 1.20, 25.0),
    ("fs", "fs_1p20V_25C", "mos_fs", 1.20, 25.0),
)
CORNERS = {k: (lib, vdd, t) for k, _, lib, vdd, t in TABLE}      # key -> (lib section, VDD, temp)
NAMES = {k: name for k, name, *_ in TABLE}                       # key -> kit name
STUDY = ("tt", "ss")             # the charge study's corners (reports, datasheets)
LIBRARY = ("tt", "ss", "ff")     # the kit's three 1.2 V-family Liberty corners
# voltage ratings of the LV devices (SG13G2_os_process_spec Rev 1.2; cornerMOSlv.lib header)
VGS_MAX = 1.65   # V, at 125 C
VDS_MAX = 1.5    # V

STOP_S = 600     # the stop of one batch deck: only against a hang
_RESULT = re.compile(r"^@@[ \t]+(\S+)[ \t]+(\S+)", re.M)   # one line each: "@@ name" alone is no result


def canonical(name):
    """The short key (tt, ss, ff, sf, fs) of a corner given by it or by its kit name
    (typ_1p20V_25C, ...); ValueError listing both forms otherwise."""
    if name in CORNERS:
        return name
    for k, v in NAMES.items():
        if name.lower() == v.lower():
            return k
    raise ValueError(f"unknown corner '{name}'; valid corners: "
                     + ", ".join(f"{v} ({k})" for k, v in NAMES.items()))


def corner(name):
    """(lib section, vdd, temp) of a corner; ValueError listing the valid corners otherwise."""
    return CORNERS[canonical(name)]


def _um(nm):
    return f"{nm / 1000:g}u"


def device_lines(cell, nets=None, prefix="X"):
    """One X-instance per Dev: w = per-finger w x ng (total), ng fingers. ``nets`` renames nets."""
    m = nets or {}
    out = []
    for d in cell.devices:
        n = [m.get(t, t) for t in (d.d, d.g, d.s, d.b)]
        out.append(f"{prefix}{d.name} {' '.join(n)} {d.model} w={_um(d.w * d.ng)} l={_um(d.l)} ng={d.ng}")
    return out


def subckt(cell):
    """A .subckt of the cell, pins in the cell's order (a stand-in until the xschem netlist exists)."""
    pins = " ".join(p for p, _ in cell.pins)
    return "\n".join([f".subckt {cell.name} {pins}", *device_lines(cell), ".ends"]) + "\n"


def run(body, corner_name, control, keep=False, want=(), timeout=STOP_S):
    """Simulate ``body`` (netlist lines) at a corner and run ``control`` (.control lines).

    Batch ngspice (one thread) in a subprocess, beside the libngspice session of
    ``ogris.sim.ngspice``, for a reason: these one-off decks (VDD1, DC transfer, the deck benches)
    run in the calling process, which must never load libngspice itself (the simulation pool forks
    it, and libngspice's global state must not be copied into every worker).

    ``{vdd}`` in body/control is replaced by the corner's VDD. Returns {name: float} from the
    ``@@`` lines; RuntimeError with the log tail when ngspice printed none, one line naming the
    result when one is not a number or one of ``want`` is missing (the run folder is kept), and
    RuntimeError naming ngspice when it is stopped after ``timeout`` seconds.
    """
    lib, vdd, temp = corner(corner_name)
    BUILD.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"{corner_name}_", dir=BUILD))
    # the kit's .spiceinit, and one thread: ngspice's OpenMP team is 2 threads whatever
    # OMP_NUM_THREADS says unless num_threads is set (measured: tests/test_18_hygiene.py)
    kit_init = NGSPICE_DIR / ".spiceinit"
    if not kit_init.is_file():
        raise RuntimeError(f"the kit's ngspice .spiceinit {kit_init} is missing (PDK_ROOT={PDK_ROOT})")
    (d / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    deck = (f"* ogris deck, corner {corner_name}\n"
            f".lib {NGSPICE_DIR}/models/cornerMOSlv.lib {lib}\n"
            f".temp {temp}\n.option gmin=1e-15\n"
            f"{body}\n.control\n{control}\n.endc\n.end\n").replace("{vdd}", f"{vdd:g}")
    (d / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1",
               OMP_WAIT_POLICY="PASSIVE")  # OpenMP ngspice: one thread, no busy-wait
    p = run_stopped(["ngspice", "-b", "deck.sp"], f"deck {d / 'deck.sp'}", timeout, cwd=d, env=env,
                    capture_output=True, text=True)
    log = p.stdout + p.stderr
    (d / "ngspice.log").write_text(log)
    res = {}
    for k, v in _RESULT.findall(p.stdout):
        try:
            res[k] = float(v)
        except ValueError:
            raise RuntimeError(f"ngspice result '{k}' is not a number ('{v}'; log {d / 'ngspice.log'})") from None
    if not res:
        raise RuntimeError(f"ngspice printed no results in {d}:\n" + "\n".join(log.splitlines()[-30:]))
    missing = [k for k in want if k not in res]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)} (log {d / 'ngspice.log'})")
    if not keep:
        shutil.rmtree(d, ignore_errors=True)
    return res
