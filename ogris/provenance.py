"""What a cached result was made with: every cache key holds ``stamp(...)``, so that a result is
found again only when everything that made it is the same.

- code: the source of every ogris module the result's module reaches by its imports, module-level
  and function-level alike (the static import graph below; ``tools/import_graph.py`` and the tests
  use the same graph), and the package's ``__init__`` (the libm pin);
- ngspice: the text of ``ngspice --version`` and sha256 of the libngspice the simulation pool loads;
- kit: sha256 of the files the simulations read from the kit: its ngspice ``.spiceinit``,
  ``cornerMOSlv.lib`` and every file it includes (followed recursively), ``osdi/*.osdi``, and the
  standard cells' CDL and Verilog (the devices and models of the kit's cells);
- libm: ``GLIBC_TUNABLES`` as the simulator processes get it (``ogris.LIBM_PIN``);
- kpex (extractions): the klayout-pex and klayout versions installed in ``.venv-pex``, sha256 of
  kpex's own SG13G2 tech files (its LVS deck and rule decks, its tech.pb.json: the kit has no kpex
  files of its own), and the version of the klayout module this process draws with.

Each part is computed once per process. This module imports nothing from ogris.sim, ogris.views or
ogris.compare, so that the independent checks (ogris.verify.lib*) use it too.
"""
import ast
import functools
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

PKG = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NGSPICE_KIT = KIT / "libs.tech" / "ngspice"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
KPEX_PDK = "ihp-sg13g2"


# ---------------------------------------------------------------- the import graph
def modules(root=PKG):
    """{dotted name: file} of every module of the package at root."""
    out = {}
    for f in sorted(root.rglob("*.py")):
        parts = f.relative_to(root.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = f
    return out


def _statements(body):
    """Every statement, nested ones included (imports are statements: no need to visit expressions)."""
    for node in body:
        yield node
        for k in ("body", "orelse", "finalbody", "handlers", "cases"):
            yield from _statements(getattr(node, k, None) or [])


def imports(m, f, mods):
    """The modules of mods that module m (file f) imports, at module level or in a function."""
    out = set()
    pkg = m if f.name == "__init__.py" else m.rsplit(".", 1)[0]
    top = pkg.split(".")[0]
    try:
        tree = ast.parse(f.read_text(), filename=str(f))
    except SyntaxError as e:
        raise ValueError(f"{f}: does not parse ({e.msg}, line {e.lineno}); its cache keys cannot be made") from None
    for node in _statements(tree.body):
        targets = []
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = pkg.split(".")
            if node.level:
                base = base[:len(base) - node.level + 1]
                mod = ".".join(base + ([node.module] if node.module else []))
            else:
                mod = node.module
            targets = [mod] + [f"{mod}.{a.name}" for a in node.names]
        for t in targets:
            while t and t not in mods:
                t = t.rsplit(".", 1)[0] if "." in t else ""
            while t and t != top:              # importing a.b.c runs a.b's __init__ first
                if t != m and not m.startswith(t + "."):
                    out.add(t)
                t = t.rsplit(".", 1)[0]
    return out


def edges(mods):
    return {m: imports(m, f, mods) for m, f in mods.items()}


def cycles(g):
    """Strongly connected components with more than one module (Tarjan)."""
    idx, low, stack, on, out, n = {}, {}, [], set(), [], [0]

    def visit(v):
        idx[v] = low[v] = n[0]
        n[0] += 1
        stack.append(v)
        on.add(v)
        for w in sorted(g[v]):
            if w not in idx:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], idx[w])
        if low[v] == idx[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))

    sys.setrecursionlimit(10000)
    for v in sorted(g):
        if v not in idx:
            visit(v)
    return out


@functools.lru_cache(maxsize=None)
def _mods():
    return modules()


@functools.lru_cache(maxsize=None)
def _imports(m):
    mods = _mods()
    return frozenset(imports(m, mods[m], mods))


def closure(*starts):
    """The modules the given ones reach by their imports (themselves and the package included)."""
    mods = _mods()
    for s in starts:
        if s not in mods:
            raise ValueError(f"{s}: not a module of {PKG.name} (known: {', '.join(sorted(mods))})")
    seen, todo = {PKG.name}, list(starts)
    while todo:
        m = todo.pop()
        if m not in seen:
            seen.add(m)
            todo += _imports(m)
    return sorted(seen)


def source(m):
    """The source text of module m (the point the tests change)."""
    return _mods()[m].read_text()


@functools.lru_cache(maxsize=None)
def code(*starts):
    """sha256 of the names and sources of closure(*starts)."""
    h = hashlib.sha256()
    for m in closure(*starts):
        text = source(m)
        h.update(f"{m}\n{len(text)}\n{text}".encode())
    return h.hexdigest()


# ---------------------------------------------------------------- tools, kit, libm
VERSION_STOP_S = 60     # the stop of tool_version (ngspice --version, ldconfig -p): only against a hang


@functools.lru_cache(maxsize=None)
def tool_version(*cmd, timeout=VERSION_STOP_S):
    """The output of a command that describes a tool (ngspice --version, ldconfig -p), stripped;
    ValueError naming the tool when it cannot be run or is stopped after `timeout` seconds (a
    required tool missing is an error, never an empty version)."""
    try:
        p = subprocess.run(list(cmd), capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.SubprocessError) as e:
        raise ValueError(f"{cmd[0]}: cannot run it for its version ({e})") from None
    text = (p.stdout + p.stderr).strip()
    if not text:
        raise ValueError(f"{' '.join(cmd)}: printed no version")
    return text


def ngspice():
    return tool_version("ngspice", "--version")


@functools.lru_cache(maxsize=None)
def libngspice():
    """sha256 of the libngspice the simulation pool loads (ogris.sim.ngspice: the name
    ctypes.util.find_library gives, found as the dynamic loader finds it: LD_LIBRARY_PATH, then
    ldconfig's cache), found without loading it."""
    import ctypes.util
    import shutil
    name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
    found = [Path(d) / name for d in os.environ.get("LD_LIBRARY_PATH", "").split(":") if d]
    ldconfig = shutil.which("ldconfig") or "/sbin/ldconfig"
    if Path(ldconfig).exists():
        out = tool_version(ldconfig, "-p")
        found += [Path(p) for p in re.findall(rf"^\s*{re.escape(name)} .*=> (\S+)$", out, re.M)]
    for f in found:
        if f.is_file():
            return file_hash(f.resolve())
    raise ValueError(f"libngspice ({name}) not found (LD_LIBRARY_PATH, ldconfig -p)")


def iverilog():
    return tool_version("iverilog", "-V").splitlines()[0]


def file_hash(path):
    """sha256 of a file's bytes (the point the tests change)."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# `.include <file>` and `.lib <file> <section>` (a `.lib <section>` alone opens a section)
_INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc[ \t]|lib[ \t]+(?=\S+[ \t]+\w))[ \t]*['\"]?([^'\"\s]+)", re.I | re.M)


def model_files():
    """The kit's .spiceinit, cornerMOSlv.lib and every file it includes (recursively, by name in
    the models folder), osdi/*.osdi, the standard cells' CDL and Verilog: sorted paths."""
    models = NGSPICE_KIT / "models"
    seen, todo = set(), [models / "cornerMOSlv.lib"]
    while todo:
        f = todo.pop()
        if f in seen:
            continue
        if not f.is_file():
            raise ValueError(f"kit model file {f} not found (PDK_ROOT={KIT.parent})")
        seen.add(f)
        todo += [models / name for name in _INCLUDE.findall(f.read_text(errors="replace"))]
    parts = {"the ngspice .spiceinit": [f for f in [NGSPICE_KIT / ".spiceinit"] if f.is_file()],
             "osdi/*.osdi": list((NGSPICE_KIT / "osdi").glob("*.osdi")),
             "the standard cells' CDL": list((STDCELL / "cdl").glob("*.cdl")),
             "the standard cells' Verilog": list((STDCELL / "verilog").glob("*.v"))}
    for what, found in parts.items():
        if not found:       # a kit file missing is an error, never a key made without it
            raise ValueError(f"kit: no {what} (PDK_ROOT={KIT.parent})")
        seen |= set(found)
    return sorted(seen)


@functools.lru_cache(maxsize=None)
def kit():
    """sha256 over the names and hashes of model_files()."""
    h = hashlib.sha256()
    for f in model_files():
        h.update(f"{f.relative_to(KIT)} {file_hash(f)}\n".encode())
    return h.hexdigest()


def libm():
    return os.environ.get("GLIBC_TUNABLES", "")


@functools.lru_cache(maxsize=None)
def kpex(venv):
    """Installed klayout-pex and klayout versions in the venv and sha256 of kpex's SG13G2 tech files."""
    site = sorted(Path(venv).glob("lib/python3*/site-packages"))
    if not site:
        raise ValueError(f"{venv}: no site-packages (klayout-pex is not installed)")
    site = site[-1]
    vers = []
    for pkg in ("klayout_pex", "klayout"):
        found = sorted(site.glob(f"{pkg}-*.dist-info"))
        if len(found) != 1:
            raise ValueError(f"{site}: {len(found)} installed versions of {pkg} (one expected)")
        vers.append(found[0].name[:-len(".dist-info")])
    files = sorted((site / "klayout_pex" / "pdk" / KPEX_PDK).rglob("*"))
    files = [f for f in files if f.is_file() and "__pycache__" not in f.parts]
    files.append(site / "klayout_pex_protobuf" / f"{KPEX_PDK}_tech.pb.json")
    h = hashlib.sha256()
    for f in files:
        h.update(f"{f.relative_to(site)} {file_hash(f)}\n".encode())
    return f"{' '.join(vers)} tech {h.hexdigest()}"


@functools.lru_cache(maxsize=None)
def klayout():
    from importlib.metadata import version
    return version("klayout")


def stamp(*starts, sim=True, kpex_venv=None):
    """The text a cache key holds: the code of closure(*starts); with sim, the ngspice version, the
    kit's simulation files and the libm pin; with kpex_venv, the extraction tools and their tech
    files, the klayout module and the libm pin."""
    parts = [f"code {code(*starts)}", f"libm {libm()}"]
    if sim:
        parts += [f"ngspice {ngspice()}", f"libngspice {libngspice()}", f"kit {kit()}"]
    if kpex_venv is not None:
        parts += [f"kpex {kpex(str(kpex_venv))}", f"klayout {klayout()}"]
    return "\n".join(parts)


def clear():
    """Forget every memoized part (tests that change an input)."""
    for f in (_mods, _imports, code, tool_version, libngspice, kit, kpex, klayout):
        f.cache_clear()


# ---------------------------------------------------------------- the run line of a report
GIT_STOP_S = 60     # the stop of a git command: only against a hang


def _git(*args):
    """The output of one git command in the repository, stripped; ValueError in one line when git is
    missing, stopped, or fails (a run line without its commit is never written)."""
    cmd = ["git", "-C", str(PKG.parent), *args]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=GIT_STOP_S)
    except (OSError, subprocess.SubprocessError) as e:
        raise ValueError(f"git: cannot read the commit of {PKG.parent} for the report's run line ({e})") from None
    if p.returncode:
        last = (p.stderr.strip().splitlines() or ["no message"])[-1]
        raise ValueError(f"git {' '.join(args)} failed in {PKG.parent} ({last}): the report's run line needs the commit")
    return p.stdout.strip()


def run_line(command, corners, cores, clone=False):
    """The line under a report's title that names the run that made its figures: the command, the
    commit of the tree it ran on ("+ uncommitted changes" when a tracked or new file outside reports/
    differs from it; clone: the run worked on a clone of the commit), the date (UTC), the corners (a
    list of names, none: "no simulation corner"; or a text that says what they are) and the worker
    processes (or a text that says what ran on how many cores) against the cores of the machine, e.g. "Run: `python -m ogris.compare --function inv
    -j 6`, commit 1a2b3c4, 2026-12-17, corners tt and ss, 6 worker processes on an 8-core machine"."""
    import time
    commit = _git("rev-parse", "--short", "HEAD")
    if not clone and _git("status", "--porcelain", "--", ".", ":(exclude)reports"):
        commit += " + uncommitted changes"
    if isinstance(corners, str):
        where = corners
    else:
        c = list(corners)
        where = ("no simulation corner" if not c else f"corner {c[0]}" if len(c) == 1
                 else f"corners {', '.join(c[:-1])} and {c[-1]}")
    n = os.cpu_count() or 1
    return (f"Run: `{command}`, commit {commit}, {time.strftime('%Y-%m-%d', time.gmtime())}, {where}, "
            f"{cores if isinstance(cores, str) else f'{cores} worker process' + 'es' * (cores != 1)} "
            f"on a{'n' * (str(n)[0] == '8' or n in (11, 18))} {n}-core machine")
