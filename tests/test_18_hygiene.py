"""Hygiene of runs, commands and caches (issue 20).

- Batch ngspice runs with one thread: measured while it runs, by a shell script the deck calls that
  reads Threads from /proc/<ngspice>/status (the kit's .spiceinit alone gives ngspice's OpenMP team
  of 2, OMP_NUM_THREADS=1 notwithstanding: the probe's case past the limit).
- `ogris mc` draws with a fixed seed (mc.SEED, the datasheet's), printed.
- -j/--jobs: every command refuses 0 and -1 with one line naming --jobs, exit 2, nothing written;
  1 is accepted; the simulation pool raises instead of clamping.
- `ogris lib` writes LEF and Liberty together after the characterization, or nothing.
- Every cache key holds ogris.provenance's stamp: it changes when a module of its import closure,
  the ngspice version or a kit model file changes (extractions: klayout-pex and its tech files),
  and is the same in another process; failed or partial results are not kept.
- No product module (ogris/, block/, bench/) takes a fault switch: planted faults are functions
  under tests/faults applied by the tests to copies.
"""
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import require

from ogris import cli, command, provenance
from ogris.cells import CELLS
from ogris.sim import bench, latch, mc as MC, ngspice, spice
from ogris.verify import libdecks as D
from ogris.verify import libexp, pex
from ogris.views import datasheet, liberty

ROOT = Path(__file__).resolve().parents[1]
PY = sys.executable

# walks up from the shell ngspice started to ngspice itself and prints its thread count
PROBE = r"""p=$PPID
while [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then
    printf '\n@@ threads %s\n' "$(awk '/^Threads:/ {print $2}' /proc/$p/status)"
    exit 0
  fi
  p=$(awk '/^PPid:/ {print $2}' /proc/$p/status)
done
printf '\n@@ threads 0\n'
"""
BODY = "vs a 0 {vdd}\nr1 a b 1k\nXM1 b b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"


def _probe(tmp_path):
    f = tmp_path / "threads.sh"
    f.write_text(PROBE)
    return f


def _threads(text):
    found = re.findall(r"^@@ threads (\d+)", text, re.M)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def test_batch_ngspice_runs_with_one_thread(tmp_path):
    require("ngspice")
    probe = _probe(tmp_path)
    assert spice.run(BODY, "tt", f"op\nshell sh {probe}")["threads"] == 1
    # past the limit: the same deck with the kit's .spiceinit alone (as spice.run had it) and
    # OMP_NUM_THREADS=1 runs ngspice's OpenMP team, and the probe sees it
    d = tmp_path / "kit_spiceinit"
    d.mkdir()
    shutil.copy(spice.NGSPICE_DIR / ".spiceinit", d / ".spiceinit")
    lib, vdd, temp = spice.corner("tt")
    (d / "deck.sp").write_text(f"* probe\n.lib {spice.NGSPICE_DIR}/models/cornerMOSlv.lib {lib}\n.temp {temp}\n"
                               f"{BODY.replace('{vdd}', str(vdd))}\n.control\nop\nshell sh {probe}\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=300,
                       env=dict(os.environ, PDK_ROOT=spice.PDK_ROOT, PDK=spice.PDK, OMP_NUM_THREADS="1"))
    assert _threads(p.stdout) > 1


def test_libcheck_decks_run_with_one_thread(tmp_path, monkeypatch):
    """ogris.verify.libdecks.run (the independent check's runner: it may not import ogris.sim, so
    the measurement lives here) runs ngspice with one thread."""
    require("ngspice")
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    probe = _probe(tmp_path)
    runs, real = [], subprocess.run

    def spy(cmd, *a, **k):
        p = real(cmd, *a, **k)
        if cmd[:2] == ["ngspice", "-b"]:
            runs.append(p)
        return p
    monkeypatch.setattr(D.subprocess, "run", spy)
    d = D.Deck(D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0), "threads")
    for line in ("vs a 0 1.2", "r1 a b 1k", "xm1 b b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                 f".control\nrun\nshell sh {probe}\n.endc"):
        d.add(line)
    d.sweep("s", 0, 1.2, 0.6)
    d.m("vb find v(b) at=1.2")
    res = D.run(d, cache=False)
    assert 0.5 < res["vb"] < 1.2 and len(runs) == 1
    assert _threads(runs[0].stdout) == 1


def test_mc_seed_is_fixed_and_printed():
    ap = command.Parser(prog="t")
    sub = ap.add_subparsers(dest="cmd")
    MC.add_parser(sub)
    datasheet.add_parser(sub)
    assert MC.SEED == 1
    assert ap.parse_args(["mc", "inv_x1"]).seed == ap.parse_args(["datasheet", "inv_x1"]).seed == MC.SEED
    import inspect
    assert inspect.signature(MC.mc).parameters["seed"].default == MC.SEED
    assert inspect.signature(datasheet.datasheet).parameters["seed"].default == MC.SEED
    outs = [subprocess.run([PY, "-m", "ogris.cli", "mc", "inv_x1", "--schematic", "--samples", "4", "-j", "2"],
                           capture_output=True, text=True, timeout=600) for _ in range(2)]
    for p in outs:
        assert p.returncode == 0 and re.search(r"\bseed 1\b", p.stdout), (p.stdout, p.stderr)
    flips = [re.search(r"flip probability .*samples\)", p.stdout).group(0) for p in outs]
    assert flips[0] == flips[1]


# ---------------------------------------------------------------- -j / --jobs
LIB_TYP = str(ROOT / "lib" / "liberty" / "ogris_typ_1p20V_25C.lib")
JOBS_COMMANDS = (
    ["-m", "ogris.cli", "build", "inv_x1"],
    ["-m", "ogris.cli", "lib", "--out", "{tmp}/lef", "--liberty-out", "{tmp}/liberty"],
    ["-m", "ogris.cli", "compare", "--report", "{tmp}/compare.md"],
    ["-m", "ogris.cli", "qcrit", "inv_x1"],
    ["-m", "ogris.cli", "mc", "inv_x1"],
    ["-m", "ogris.cli", "datasheet", "inv_x1"],
    ["-m", "ogris.compare", "--csv", "{tmp}/compare.csv"],
    ["-m", "ogris.sim.qcrit", "--report", "{tmp}/qcrit.md"],
    ["-m", "ogris.sim.qcrit", "inv_x1"],
    ["-m", "ogris.sim.mc", "inv_x1"],
    ["-m", "ogris.views.datasheet", "inv_x1"],
    ["-m", "ogris.views.liberty_read", "--out", "{tmp}/liberty"],
    ["-m", "ogris.verify.libcheck", LIB_TYP],
    ["-m", "ogris.verify.reportcheck"],
    ["bench/calibration_residuals.py"],
    ["bench/latch_report.py", "--report", "{tmp}/qcrit-lat.md"],
    ["bench/libcheck_report.py", "--report", "{tmp}/libcheck.md"],
    ["bench/liberty_bench.py"],
    ["bench/liberty_calibration.py"],
    ["bench/liberty_step_accuracy.py", "--json", "{tmp}/steps.json"],
    ["bench/qcrit_bench.py"],
    ["bench/size_inv.py", "--report", "{tmp}/sizing.md"],
)


def _files(*roots):
    """{path: (size, mtime_ns)} of every file under the roots."""
    return {str(f): (f.stat().st_size, f.stat().st_mtime_ns) for r in roots for f in Path(r).rglob("*") if f.is_file()}


def test_every_jobs_option_refuses_fewer_than_one(tmp_path):
    env = dict(os.environ, OGRIS_BUILD=str(tmp_path / "build"), OGRIS_LIBCHECK_CACHE=str(tmp_path / "libcheck"))
    watched = (ROOT / "lib", ROOT / "reports", tmp_path)
    before = _files(*watched)

    def run(args):
        return subprocess.run([PY, *[a.format(tmp=tmp_path) for a in args]], capture_output=True, text=True,
                              cwd=ROOT, env=env, timeout=300)
    cases = [(c, j) for c in JOBS_COMMANDS for j in ("0", "-1", "1")]
    with ThreadPoolExecutor(2) as ex:
        done = list(ex.map(lambda cj: run(cj[0] + (["-j", cj[1]] if cj[1] != "1" else ["-j", "1", "--help"])), cases))
    assert len(done) == 3 * len(JOBS_COMMANDS) >= 60
    for (c, j), p in zip(cases, done):
        if j == "1":        # just inside: accepted (the help that follows it is printed)
            assert p.returncode == 0 and "--jobs" in p.stdout, (c, p.stderr)
            continue
        lines = p.stderr.strip().splitlines()
        assert p.returncode == 2 and len(lines) == 1 and "--jobs" in lines[0] and f"(got {j})" in lines[0], (c, j, p.stderr)
        assert p.stdout == "", (c, j, p.stdout)
    assert _files(*watched) == before


def test_pool_and_workers_refuse_fewer_than_one():
    for j in (0, -1):
        with pytest.raises(ValueError, match=r"--jobs must be 1 or more \(got -?\d\)"):
            ngspice.pool_map(abs, [1, -2], j)
        with pytest.raises(ValueError):
            command.workers(j)
    assert ngspice.pool_map(abs, [1, -2], 1) == [1, 2]
    assert command.workers(1) == 1 and command.workers(None) == command.cores() >= 1


# ---------------------------------------------------------------- ogris lib
def test_lib_writes_lef_and_liberty_together_or_not_at_all(built_library, tmp_path, monkeypatch, capsys):
    lef_dir, lib_dir = tmp_path / "lef", tmp_path / "liberty"
    shutil.copytree(ROOT / "lib" / "lef", lef_dir)
    shutil.copytree(ROOT / "lib" / "liberty", lib_dir)
    before = _files(lef_dir, lib_dir)
    assert len(before) > 40

    def fail(*a, **k):
        raise RuntimeError("characterization failed (planted)\nits second line")
    monkeypatch.setattr(liberty, "libraries", fail)
    rc = cli.main(["lib", "--out", str(lef_dir), "--liberty-out", str(lib_dir), "-j", "1"])
    err = capsys.readouterr().err
    assert rc == 2 and err.strip().splitlines() == ["ogris lib: error: characterization failed (planted)"]
    assert _files(lef_dir, lib_dir) == before       # bytes, mtimes, and no temporary file left
    # --lef-only writes the LEF alone, says so, and writes the committed files byte for byte
    rc = cli.main(["lib", "--lef-only", "--out", str(tmp_path / "fresh"), "--liberty-out", str(tmp_path / "nolib")])
    out = capsys.readouterr().out
    assert rc == 0 and "--lef-only" in out and not (tmp_path / "nolib").exists()
    fresh = {f.name: f.read_bytes() for f in (tmp_path / "fresh").iterdir()}
    assert fresh == {f.name: f.read_bytes() for f in (ROOT / "lib" / "lef").iterdir()}


# ---------------------------------------------------------------- cache keys (ogris.provenance)
def _script(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "bench"))
    spec.loader.exec_module(mod)
    return mod


NET = ".subckt c A Y VDD VSS\nXd1 Y A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07\n.ends\n"
INV = "ogris_cmos_inv_x1"
# cache -> (a module of its import closure, a module outside it or None, True for a simulation)
CACHES = {
    "bench.cached": ("ogris.sim.spice", "ogris.views.datasheet", True),
    "latch.cached": ("ogris.sim.latch", "ogris.sim.qcrit", True),
    "compare.qcrit": ("ogris.sim.strike", "ogris.views.datasheet", True),
    "liberty.char": ("ogris.sim.nldm_comb", "ogris.views.datasheet", True),
    "liberty.qcrit": ("ogris.sim.strike", "ogris.views.datasheet", True),
    "libdecks.run": ("ogris.verify.libdecks", "ogris.sim.spice", True),
    "libexp.boundary": ("ogris.verify.libexp", "ogris.sim.spice", True),
    "pex.extracted": ("ogris.spicefile", "ogris.sim.spice", False),
    "latch_report": ("ogris.sim.strike", "ogris.views.datasheet", True),
    "size_inv.perf": ("ogris.sim.spice", "ogris.views.datasheet", True),
    "size_inv.worst": ("ogris.sim.strike", "ogris.views.datasheet", True),
    "liberty_step_accuracy": ("ogris.sim.nldm_latch", "ogris.views.datasheet", True),
}


def cache_keys(tmp):
    """{cache: its key} for fixed inputs, computed by the function each cache uses (also run in a
    second process by test_cache_keys_are_the_same_in_another_process)."""
    tmp = Path(tmp)
    tmp.mkdir(parents=True, exist_ok=True)
    net = tmp / "c.spice"
    net.write_text(NET)
    lr, si, lsa = _script("latch_report"), _script("size_inv"), _script("liberty_step_accuracy")
    cell = types.SimpleNamespace(netlist=str(net))
    cond = D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
    inv = CELLS[INV]
    return {
        "bench.cached": bench.cache_key("ogris.sim.bench", "measure", NET, NET, "{}", "model", None, corner="tt"),
        "latch.cached": bench.cache_key("ogris.sim.latch", "latch", "measure", NET, NET, "{}", "", None,
                                        provenance.klayout(), corner="tt"),
        "compare.qcrit": bench.cache_key("ogris.sim.qcrit", "qcrit", NET, None, corner="tt"),
        "liberty.char": liberty.char_key(NET, "tt", (1.0, 2.0), None),
        "liberty.qcrit": liberty.qcrit_key(NET, "tt", None),
        "libdecks.run": D._key("* deck\n.end\n", [net]),
        "libexp.boundary": libexp._bkey(cell, cond, {"enable": "GATE"}, "constraint", 0.1, 0.1, 1, 1e-12),
        "pex.extracted": pex.source_key(),
        "latch_report": lr._key("ogris.sim.qcrit", "tt", NET, "pulse", None),
        "size_inv.perf": si._perf_file(inv, net, net, None).name,
        "size_inv.worst": si._cache(inv, {INV: net}).name,
        "liberty_step_accuracy": lsa.made_with(INV, "tt", net),
    }


@pytest.fixture
def keys_env(tmp_path, monkeypatch):
    """Fresh provenance memos, the libcheck cache in tmp_path; the memos are forgotten afterwards."""
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    provenance.clear()
    yield tmp_path, monkeypatch
    provenance.clear()


def test_cache_keys_change_with_what_made_them(keys_env):
    tmp, mp = keys_env
    base = cache_keys(tmp / "k")
    assert set(base) == set(CACHES) and len(set(base.values())) == len(base)
    real_source, real_hash = provenance.source, provenance.file_hash
    closures = {"bench.cached": "ogris.sim.bench", "latch.cached": "ogris.sim.latch", "compare.qcrit": "ogris.sim.qcrit",
                "liberty.char": "ogris.views.liberty", "liberty.qcrit": "ogris.views.liberty",
                "libdecks.run": "ogris.verify.libdecks", "libexp.boundary": "ogris.verify.libexp",
                "pex.extracted": "ogris.verify.pex", "latch_report": "ogris.sim.qcrit",
                "size_inv.perf": "ogris.sim.bench", "size_inv.worst": "ogris.sim.qcrit",
                "liberty_step_accuracy": "ogris.views.liberty"}

    def changed(**patch):
        provenance.clear()
        with pytest.MonkeyPatch.context() as m:
            for k, v in patch.items():
                m.setattr(provenance, k, v)
            new = cache_keys(tmp / "k")
        provenance.clear()
        return {c for c in base if new[c] != base[c]}

    for c, (inside, outside, sim) in CACHES.items():
        closure = provenance.closure(closures[c])
        assert inside in closure and (outside is None or outside not in closure), c
        edit = lambda mod: (lambda m: real_source(m) + ("\n# edited\n" if m == mod else ""))
        assert c in changed(source=edit(inside)), f"{c}: an edit of {inside} leaves its key"
        if outside:
            assert c not in changed(source=edit(outside)), f"{c}: an edit of {outside} changes its key"
    sims = {c for c, (_, _, sim) in CACHES.items() if sim}
    assert changed(ngspice=lambda: "ngspice-99 (planted)") == sims
    assert changed(libngspice=lambda: "0" * 64) == sims
    for kit_file in ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib", "psp103.osdi", ".spiceinit"):
        assert changed(file_hash=lambda f: real_hash(f) + ("x" if Path(f).name == kit_file else "")) == sims, kit_file
    assert changed(libm=lambda: "glibc.cpu.hwcaps=-AVX") == set(CACHES)
    # extractions: the installed klayout-pex / klayout and kpex's own tech files
    assert changed(kpex=lambda venv: "klayout_pex-9.9 klayout-0.1 tech 0") == {"pex.extracted"}
    assert changed(file_hash=lambda f: real_hash(f) + ("x" if Path(f).name == "sg13g2.lvs" else "")) == {"pex.extracted"}
    # the corner's values and VDD1 (not only the corner's name)
    def tt_keys():
        return (bench.cache_key("ogris.sim.bench", "x", corner="tt"), liberty.char_key(NET, "tt", (1.0,), None),
                liberty.qcrit_key(NET, "tt", None))
    plain = tt_keys()
    with pytest.MonkeyPatch.context() as m:
        m.setitem(spice.CORNERS, "tt", ("mos_tt", 1.25, 25.0))
        moved = tt_keys()
    assert all(a != b for a, b in zip(plain, moved)) and tt_keys() == plain
    assert liberty.char_key(NET, "tt", (1.0,), 2.13) != liberty.char_key(NET, "tt", (1.0,), 2.14)
    assert liberty.qcrit_key(NET, "tt", 2.13) != liberty.qcrit_key(NET, "tt", 2.14)
    assert bench.cache_key("ogris.sim.bench", 2.13, corner="tt") != bench.cache_key("ogris.sim.bench", 2.14, corner="tt")


def test_cache_keys_are_the_same_in_another_process(keys_env):
    tmp, mp = keys_env
    here = cache_keys(tmp / "k")
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); import test_18_hygiene as t; "
            "print(json.dumps(t.cache_keys(sys.argv[2])))")
    p = subprocess.run([PY, "-c", code, str(ROOT / "tests"), str(tmp / "k")], capture_output=True, text=True,
                       cwd=ROOT, env=dict(os.environ, OGRIS_LIBCHECK_CACHE=str(tmp / "libcheck")), timeout=300)
    assert p.returncode == 0, p.stderr
    assert json.loads(p.stdout.strip().splitlines()[-1]) == here


def test_stamp_is_memoized_and_follows_the_kit_includes(keys_env):
    tmp, mp = keys_env
    s = provenance.stamp("ogris.views.liberty")
    names = {f.name for f in provenance.model_files()}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", ".spiceinit", "psp103.osdi",
            "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"} <= names

    def refuse(*a, **k):
        raise AssertionError("not memoized")
    mp.setattr(provenance.subprocess, "run", refuse)
    mp.setattr(provenance, "file_hash", refuse)
    mp.setattr(provenance, "source", refuse)
    assert provenance.stamp("ogris.views.liberty") == s      # no tool run, no file read the second time
    mp.undo()
    mp.setattr(D, "CACHE", tmp / "libcheck")
    # a model file the kit's library includes but does not have: one line naming it
    kit = tmp / "kit"
    (kit / "models").mkdir(parents=True)
    (kit / "models" / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.include nothere.lib\n.ENDL mos_tt\n")
    mp.setattr(provenance, "NGSPICE_KIT", kit)
    provenance.clear()
    with pytest.raises(ValueError, match="nothere.lib"):
        provenance.kit()


# ---------------------------------------------------------------- failed results are not kept
def test_failed_or_partial_results_are_not_cached(tmp_path, monkeypatch):
    from ogris import build as B
    monkeypatch.setattr(B, "BUILD", tmp_path / "build")
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    net = tmp_path / "c.spice"
    net.write_text(NET)
    monkeypatch.setattr(bench, "extracted", lambda name, echo=None: net)
    # bench: a functional walk whose simulation failed is returned, not kept; a result is kept
    for ok in (False, True):
        res = {"ok": ok, "rows": [], "error": "" if ok else "ngspice printed no results"}
        monkeypatch.setattr(bench, "functional", lambda *a, r=res, **k: dict(r))
        assert bench.cached("functional", INV, "tt", echo=lambda *a: None) == res
        assert len(list((tmp_path / "build" / "bench" / INV).glob("functional_tt_*.json"))) == ok
    # the latch bench alike
    lat = "ogris_cmos_lat_x1"
    monkeypatch.setattr(latch, "netlist", lambda name, extracted=True: net)
    for ok in (False, True):
        res = {"ok": ok, "rows": [], "error": "" if ok else "ngspice printed no results"}
        monkeypatch.setattr(latch, "functional", lambda *a, r=res, **k: dict(r))
        assert latch.cached("functional", lat, "tt", echo=lambda *a: None)["ok"] == ok
        assert len(list((tmp_path / "build" / "bench" / lat).glob("latch_functional_tt_*.json"))) == ok
    # libcheck decks: a run that did not finish (ngspice aborted) is returned, not kept
    d = D.Deck(D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0), "partial")
    d.dc()
    d.m("x find v(ndcdummy) at=0")
    for rc, err in ((1, "run simulation(s) aborted"), (0, "")):
        monkeypatch.setattr(D.subprocess, "run", lambda *a, rc=rc, err=err, **k:
                            subprocess.CompletedProcess(a, rc, "x = 1.5e+00\n", err))
        assert D.run(d) == {"x": 1.5}
        assert len(list((tmp_path / "libcheck" / "cache").rglob("*.json"))) == (rc == 0)
    # libcheck boundaries: only a bracket found is kept
    for out in ({"beyond": "below", "at": 0.0}, {"lo": 1e-12, "hi": 2e-12}):
        assert libexp._cached("k" + str(len(out)), lambda o=out: o) == out
    assert [f.name for f in (tmp_path / "libcheck" / "boundaries").iterdir()] == ["k2.json"]
    # size_inv: a failed measurement is recorded in the report, not kept
    si = _script("size_inv")
    monkeypatch.setattr(si, "OUT", tmp_path / "sizing")

    def broken(*a, **k):
        raise RuntimeError("output never switched")
    monkeypatch.setattr(bench, "measure", broken)
    assert si.perf(CELLS[INV], net) == (INV, {"error": "output never switched"})
    assert not (tmp_path / "sizing").exists()


# a fault switch in the product: a parameter or option that plants a fault, or the test harness's
# faults imported (each pattern with the switch it stands for)
FAULT_SWITCHES = (
    (re.compile(r"\bswap\s*="), "a swap= parameter (D/GATE exchanged by the bench)"),
    (re.compile(r"\btie_vdd1\b|--tie-vdd1\b"), "tie_vdd1 (VDD1 tied to VDD by the DC bench)"),
    (re.compile(r"[\"']--fault\b"), "a --fault option"),
    (re.compile(r"^\s*def (plant|fault)\w*\("), "a fault planter"),
    (re.compile(r"\bextra\s*=\s*\(\)"), "extra=() bench lines (a deck changed through the product)"),
    (re.compile(r"^\s*(from|import)\s+(tests\.)?faults\b|\blibfaults\.(?!py\b)\w|\bimport\s+libfaults\b"
                r"|\bfrom\s+\S*libfaults\s+import\b"), "the test harness's faults imported"),
)
PRODUCT = ("ogris", "block", "bench")
SUFFIXES = {".py", ".tcl", ".mk", ".sh"}


def fault_switches(root):
    """'file:line: what' for every line of the product trees under root that takes a fault switch."""
    hits = []
    for tree in PRODUCT:
        if not (root / tree).is_dir():
            raise FileNotFoundError(f"no product tree {root / tree}")
        for f in sorted((root / tree).rglob("*")):
            if f.suffix not in SUFFIXES or "__pycache__" in f.parts or not f.is_file():
                continue
            for k, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
                hits += [f"{f.relative_to(root)}:{k}: {what}: {line.strip()}" for rx, what in FAULT_SWITCHES
                         if rx.search(line)]
    return hits


def test_no_fault_switch_in_the_product(tmp_path):
    """The product trees hold no fault switch. Each pattern finds its switch planted in a copy of a
    product module (named by file and line) and passes the legitimate words beside it."""
    hits = fault_switches(ROOT)
    assert not hits, "fault switches in the product:\n" + "\n".join(hits)
    planted = {"def functional(cell, net, swap=False):": 1, "def dc(cell, corner, tie_vdd1=False):": 1,
               '    ap.add_argument("--tie-vdd1", action="store_true")': 1,
               '    ap.add_argument("--fault", choices=("vdd1-short",))': 1, "def plant(gds, kind, site):": 1,
               "def fault_site(res):": 1, "def strikes(cell, corner, extra=()):": 1, "from faults import netlists": 1,
               "from ogris.verify import libfaults": 1, "    bad = libfaults.plant(text, name)": 1,
               # legitimate words: none of these is a switch
               'p.add_argument("--corner", default="tt")': 0, "def _place(ncols, pins, extra=0):": 0,
               "# the storage pair in swapped order": 0, "swapped = copy.deepcopy(SPEC)": 0,
               '"test harness\'s: reports/libcheck-faults.md (`tests/faults/libfaults.py`)."': 0,
               "def default_faultless(x):": 0}
    for line, n in planted.items():
        shutil.rmtree(tmp_path / "ogris", ignore_errors=True)
        f = tmp_path / "ogris" / "sim" / "latch.py"
        f.parent.mkdir(parents=True)
        for tree in PRODUCT[1:]:
            (tmp_path / tree).mkdir(exist_ok=True)
        f.write_text((ROOT / "ogris" / "sim" / "latch.py").read_text() + line + "\n")
        got = fault_switches(tmp_path)
        assert len(got) == n, (line, got)
        assert all(g.startswith(f"ogris/sim/latch.py:{len(f.read_text().splitlines())}: ") for g in got), got
    (tmp_path / "bench").rmdir()
    with pytest.raises(FileNotFoundError, match="bench"):
        fault_switches(tmp_path)
