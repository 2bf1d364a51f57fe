"""One libngspice session per process (ctypes) and the process pool the benches run in."""
import ctypes
import ctypes.util
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import ogris
from . import spice
from ..command import cores as jobs_default, workers  # noqa: F401 (jobs_default: the qcrit API)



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
    """Map over tasks in a process pool, never in this process: each worker loads its own libngspice
    once and keeps it for every task it gets, and a crash of ngspice cannot take the caller down.
    Workers are forked (the caller never loads libngspice, so forking copies no simulator state)
    when this process started with glibc's baseline libm (``ogris.LIBM_PIN``), else spawned: a fresh
    interpreter started with the pin in its environment, so the numbers do not depend on the CPU."""
    jobs = workers(jobs)          # None: every core; ValueError below 1
    if not tasks:
        return []
    ctx = multiprocessing.get_context("fork" if ogris.STARTED_PINNED else "spawn")
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks)), mp_context=ctx) as ex:
        return list(ex.map(fn, tasks))
