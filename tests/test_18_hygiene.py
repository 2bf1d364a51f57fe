"""Hygiene of runs, commands, caches and words.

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
- The installed tools meet the versions the statement of work gives (ogris.verify.tools.versions):
  compared by the parts it states; a tool missing, crashing, stopped or printing no version fails.


- No tracked text file (tests/faults, tests/cases and tests/fixtures apart) cites an issue by its
  number or refers to an issue or a brief with "the": a limit names the statement of work's
  section or a project goal with its reason.


- No tracked text file cites a document by a file, a folder or a reference-list number, or names a
  person as the doer: documents are cited by authors, title and section.
"""
import importlib.util
import inspect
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

from conftest import hanging_tools, require

from ogris import cli, command, provenance
from ogris.cells import CELLS
from ogris.sim import bench, latch, mc as MC, ngspice, spice
from ogris.verify import libdecks as D
from ogris.verify import libexp, pex, tools


from ogris.verify import libexp, pex
from ogris.verify.tools import run_stopped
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
    monkeypatch.setattr(subprocess, "run", spy)     # libdecks runs ngspice by tools.run_stopped
    d = D.Deck(D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0), "threads")
    for line in ("vs a 0 1.2", "r1 a b 1k", "xm1 b b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
                 f".control\nrun\nshell sh {probe}\n.endc"):
        d.add(line)
    d.sweep("s", 0, 1.2, 0.6)
    d.m("vb find v(b) at=1.2")
    res = D.run(d, cache=False)
    assert 0.5 < res["vb"] < 1.2 and len(runs) == 1
    assert _threads(runs[0].stdout) == 1


def _kit_ngspice(tmp_path, spiceinit, name="ngspice"):
    """The kit's ngspice folder as the batch runners see it (models and osdi linked) with this
    .spiceinit text (None: none)."""
    d = tmp_path / name
    d.mkdir()
    for sub in ("models", "osdi"):
        (d / sub).symlink_to(spice.NGSPICE_DIR / sub)
    if spiceinit is not None:
        (d / ".spiceinit").write_text(spiceinit)
    return d


def _thread_deck():
    d = D.Deck(D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0), "threads")
    for line in ("vs a 0 1.2", "r1 a b 1k", "xm1 b b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1"):
        d.add(line)
    d.sweep("s", 0, 1.2, 0.6)
    d.m("vb find v(b) at=1.2")
    return d


def test_batch_ngspice_without_the_kit_spiceinit_fails_naming_it(tmp_path, monkeypatch):
    """Removed input: the kit's .spiceinit, which the one-thread line is added to, missing: both
    batch runners (spice.run, libdecks.workdir) stop with one line naming it before ngspice starts
    (a FileNotFoundError traceback through the commands' one-line errors before)."""
    kit = _kit_ngspice(tmp_path, None)
    monkeypatch.setattr(spice, "NGSPICE_DIR", kit)
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    want = f"the kit's ngspice .spiceinit {kit / '.spiceinit'} is missing"
    with pytest.raises(RuntimeError, match=re.escape(want)):
        spice.run(BODY, "tt", "op\necho @@ vb $&v(b)")
    monkeypatch.setattr(D, "NGSPICE_KIT", kit)
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    with pytest.raises(D.DeckError, match=re.escape(want)):
        D.run(_thread_deck(), cache=False)


def test_batch_ngspice_with_a_garbled_kit_spiceinit_fails(tmp_path, monkeypatch):
    """Garbled input: the kit's .spiceinit cut before its osdi lines (the models' devices never
    load): each batch runner fails (no results, no measurement), never a pass with no figures."""
    require("ngspice")
    text = (spice.NGSPICE_DIR / ".spiceinit").read_text()
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    monkeypatch.setattr(spice, "NGSPICE_DIR", _kit_ngspice(tmp_path, text, "whole"))
    assert 0 < spice.run(BODY, "tt", "op\necho @@ vb $&v(b)")["vb"] < 1.2       # the copy whole: it runs
    kit = _kit_ngspice(tmp_path, text[:text.index("osdi")])
    monkeypatch.setattr(spice, "NGSPICE_DIR", kit)
    with pytest.raises(RuntimeError, match="ngspice printed no results"):
        spice.run(BODY, "tt", "op\necho @@ vb $&v(b)")
    monkeypatch.setattr(D, "NGSPICE_KIT", kit)
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    with pytest.raises(D.DeckError, match="threads: ngspice gave no measurement"):
        D.run(_thread_deck(), cache=False)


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


@pytest.mark.parametrize("value", [None, "x"])
def test_every_jobs_option_refuses_a_missing_or_garbled_value(tmp_path, value):
    """Removed input: -j with no value; garbled: a text where the number belongs: every command
    prints one line naming --jobs, exits 2 and writes nothing."""
    env = dict(os.environ, OGRIS_BUILD=str(tmp_path / "build"), OGRIS_LIBCHECK_CACHE=str(tmp_path / "libcheck"))
    watched = (ROOT / "lib", ROOT / "reports", tmp_path)
    before = _files(*watched)
    tail = ["-j"] if value is None else ["-j", value]
    with ThreadPoolExecutor(2) as ex:
        done = list(ex.map(lambda c: subprocess.run([PY, *[a.format(tmp=tmp_path) for a in c], *tail], capture_output=True,
                                                    text=True, cwd=ROOT, env=env, timeout=300), JOBS_COMMANDS))
    for c, p in zip(JOBS_COMMANDS, done):
        lines = p.stderr.strip().splitlines()
        want = "expected one argument" if value is None else f"(got '{value}')"
        assert p.returncode == 2 and len(lines) == 1 and "--jobs" in lines[0] and want in lines[0], (c, value, p.stderr)
        assert p.stdout == "", (c, value, p.stdout)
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


def test_stamp_without_a_kit_file_or_tool_fails_naming_it(keys_env, tmp_path):
    """Removed input: the kit's .spiceinit, its osdi models, the standard cells' CDL or Verilog
    missing (the stamp was made without them, or a FileNotFoundError, before), a version command
    that is not installed, a klayout-pex venv without site-packages: ValueError naming it."""
    tmp, mp = keys_env
    kit = tmp_path / "kit"
    (kit / "osdi").mkdir(parents=True)
    (kit / "models").symlink_to(provenance.NGSPICE_KIT / "models")
    cells = tmp_path / "stdcell"
    for sub, name in (("cdl", "c.cdl"), ("verilog", "c.v")):
        (cells / sub).mkdir(parents=True)
    mp.setattr(provenance, "NGSPICE_KIT", kit)
    mp.setattr(provenance, "STDCELL", cells)
    steps = ((None, "the ngspice .spiceinit"), (kit / ".spiceinit", "osdi/\\*.osdi"),
             (kit / "osdi" / "m.osdi", "the standard cells' CDL"), (cells / "cdl" / "c.cdl", "the standard cells' Verilog"),
             (cells / "verilog" / "c.v", None))
    for made, word in steps:            # each part added in turn: the next missing one is named
        if made:
            made.write_text("x\n")
        if word is None:
            assert {f.name for f in provenance.model_files()} >= {".spiceinit", "m.osdi", "c.cdl", "c.v"}
        else:
            with pytest.raises(ValueError, match=f"kit: no {word}"):
                provenance.model_files()
    with pytest.raises(ValueError, match="nokit-ngspice: cannot run it"):
        provenance.tool_version("nokit-ngspice", "--version")
    with pytest.raises(ValueError, match="no site-packages"):
        provenance.kpex(str(tmp_path / "venv"))


def test_stamp_with_a_garbled_module_or_tool_fails_naming_it(keys_env, tmp_path):
    """Garbled input: a module of the closure that does not parse (a SyntaxError naming no file
    before), a version command that prints nothing, a klayout-pex venv with two klayout versions:
    ValueError naming it."""
    pkg = tmp_path / "pkg"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "bad.py").write_text("def cut(:\n")
    mods = provenance.modules(pkg)
    with pytest.raises(ValueError, match=f"{re.escape(str(pkg / 'bad.py'))}: does not parse"):
        provenance.imports("pkg.bad", mods["pkg.bad"], mods)
    with pytest.raises(ValueError, match="printed no version"):
        provenance.tool_version("true")
    site = tmp_path / "venv" / "lib" / "python3.11" / "site-packages"
    for d in ("klayout_pex-0.1.dist-info", "klayout-0.29.dist-info", "klayout-0.30.dist-info"):
        (site / d).mkdir(parents=True)
    with pytest.raises(ValueError, match="2 installed versions of klayout"):
        provenance.kpex(str(tmp_path / "venv"))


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
        monkeypatch.setattr(subprocess, "run", lambda *a, rc=rc, err=err, **k:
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


# ----------------------------------------------------------------------------- stops of external runs
# Every external run has a stop, far above any run that finishes (only against a hang); a stopped
# run is a failure that names the tool and the stop. Each stop below is made small by its timeout
# parameter and the tool replaced by one that hangs (conftest.hanging_tools).


# each external run's stop as stated (README, external run stop), in seconds: the default of the
# timeout its function is called with in production
STATED_STOPS = {"spice.run": 600, "libdecks.run": 1800, "latch.verilog_expect": 300, "schematic.netlist": 120,
                "tools.run_tool": 3600, "pex.ensure_kpex": 1800, "provenance.tool_version": 60,
                "compare.report": 4 * 3600}


def test_a_run_inside_its_stop_passes_and_a_hanging_one_fails(tmp_path, monkeypatch):
    """A tool that finishes inside its stop gives its result; one that hangs is stopped, naming the
    tool and the stop; each run's stop, its timeout's default, is the stated one (STATED_STOPS;
    version commands: 60 s)."""
    from ogris import compare, schematic
    from ogris.verify import tools
    runs = {"spice.run": spice.run, "libdecks.run": D.run, "latch.verilog_expect": latch.verilog_expect,
            "schematic.netlist": schematic.netlist, "tools.run_tool": tools.run_tool, "pex.ensure_kpex": pex.ensure_kpex,
            "provenance.tool_version": provenance.tool_version, "compare.report": compare.report}
    assert {k: inspect.signature(f).parameters["timeout"].default for k, f in runs.items()} == STATED_STOPS
    assert tools.VERSION_STOP_S == 60
    hanging_tools(tmp_path, monkeypatch, "hangs", "sta", finish=("quick",))
    assert tools.run_stopped(["quick"], "a quick tool", 30).returncode == 0
    with pytest.raises(RuntimeError, match=r"^a hanging tool: hangs stopped after 1 s without finishing$"):
        tools.run_stopped(["hangs", "-x"], "a hanging tool", 1)
    # run_tool (kit DRC and LVS, kpex, openroad, OpenSTA, OpenRCX): its log named too
    with pytest.raises(RuntimeError, match=r"^OpenSTA typ: sta stopped after 1 s .*\(log .*sta\.log\)$"):
        tools.run_tool(["sta", "x.tcl"], tmp_path / "sta.log", "OpenSTA typ", timeout=1)


def test_a_run_without_its_tool_or_with_a_garbled_stop_fails(tmp_path, monkeypatch):
    """The stop's inputs: the tool (removed: not on PATH) and the stop itself (garbled: not a number,
    0, negative, infinite): one line naming the tool, never a run without a stop."""
    from ogris.verify import tools
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match=r"^a missing tool: 'nokit-tool' not found$"):
        tools.run_stopped(["nokit-tool"], "a missing tool", 30)
    with pytest.raises(RuntimeError, match=r"^OpenSTA typ: 'sta' not found$"):
        tools.run_tool(["sta", "x.tcl"], tmp_path / "sta.log", "OpenSTA typ", timeout=1)
    hanging_tools(tmp_path, monkeypatch, finish=("quick",))
    for stop in ("600", 0, -1, float("inf"), float("nan"), None, True):
        with pytest.raises(ValueError, match=r"^a quick tool: the stop of quick must be a number of seconds above 0 "):
            tools.run_stopped(["quick"], "a quick tool", stop)


def test_batch_ngspice_is_stopped(tmp_path, monkeypatch):
    """spice.run (the deck benches) and libdecks.run (the independent Liberty check)."""
    provenance.stamp(D.__name__)       # the cache key's ngspice --version, taken before ngspice hangs
    hanging_tools(tmp_path, monkeypatch, "ngspice")
    monkeypatch.setattr(spice, "BUILD", tmp_path / "sim")
    with pytest.raises(RuntimeError, match=r"ngspice stopped after 1 s"):
        spice.run(BODY, "tt", "op", timeout=1)
    monkeypatch.setattr(D, "CACHE", tmp_path / "libcheck")
    d = D.Deck(D.Conditions("typ_1p20V_25C", "mos_tt", 1.2, 25.0), "a hanging deck")
    d.dc()
    d.m("x find v(ndcdummy) at=0")
    with pytest.raises(RuntimeError, match=r"^a hanging deck: deck .* ngspice stopped after 1 s"):
        D.run(d, cache=False, timeout=1)
    assert not (tmp_path / "libcheck" / "cache").exists()        # nothing kept of a stopped run


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_icarus_verilog_is_stopped(tmp_path, monkeypatch, tool):
    hanging_tools(tmp_path, monkeypatch, tool, finish=({"iverilog", "vvp"} - {tool}))
    monkeypatch.setattr(latch.B, "BUILD", tmp_path)
    cell = CELLS["ogris_cmos_lat_x1"]
    with pytest.raises(RuntimeError, match=rf"ogris_cmos_lat_x1's Verilog model: {tool} stopped after 1 s"):
        latch.verilog_expect(cell, latch.FUNC_STEPS, 1e-9, timeout=1)


def test_xschem_is_stopped(tmp_path, monkeypatch):
    from ogris.schematic import netlist
    hanging_tools(tmp_path, monkeypatch, "xschem")
    with pytest.raises(RuntimeError, match=r"^ogris_cmos_inv_x1: xschem stopped after 1 s"):
        netlist(CELLS["ogris_cmos_inv_x1"], tmp_path / "out", timeout=1)
    assert list((tmp_path / "out").iterdir()) == []               # nothing half-written


def test_creating_the_extraction_venv_is_stopped(tmp_path, monkeypatch):
    d = hanging_tools(tmp_path, monkeypatch, "python3.12")
    monkeypatch.setattr(pex, "ROOT", tmp_path)
    monkeypatch.setattr(pex, "PEX_VENV", tmp_path / ".venv-pex")
    monkeypatch.setattr(pex, "KPEX", tmp_path / ".venv-pex" / "bin" / "kpex")
    monkeypatch.setattr(pex, "PY312", str(d / "python3.12"))
    with pytest.raises(RuntimeError, match=r"^creating \.venv-pex: python3\.12 stopped after 1 s"):
        pex.ensure_kpex(timeout=1)


def test_a_tool_version_is_stopped(tmp_path, monkeypatch):
    """provenance.tool_version: ngspice --version, iverilog -V, ldconfig -p (libngspice's path)."""
    d = hanging_tools(tmp_path, monkeypatch, "ldconfig")
    with pytest.raises(ValueError, match=r"ldconfig: cannot run it .*timed out after 1 seconds"):
        provenance.tool_version(str(d / "ldconfig"), "-p", timeout=1)


def test_the_clean_compare_run_of_the_report_is_stopped(tmp_path, monkeypatch):
    from ogris import compare
    d = hanging_tools(tmp_path, monkeypatch, "python")
    monkeypatch.setattr(compare.sys, "executable", str(d / "python"))
    monkeypatch.setattr(compare.B, "BUILD", tmp_path)
    with pytest.raises(RuntimeError, match=r"^clean compare run: python stopped after 1 s"):
        compare.report(tmp_path / "compare-inv.md", jobs=1, timeout=1)
    assert not (tmp_path / "compare-inv.md").exists()


def _bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_the_ci_run_and_the_bench_git_commands_are_stopped(tmp_path, monkeypatch, capsys):
    """bench/ci_time.py: the CI run (--stop) fails with one line and exit 1, no report written;
    bench/ring_options.py and bench/liberty_engine_compare.py: each git command."""
    ci = _bench("ci_time")
    hanging_tools(tmp_path, monkeypatch, "taskset")
    report = tmp_path / "ci.md"
    core = str(min(os.sched_getaffinity(0)))          # a core this process may use (CI may run under taskset)
    assert ci.main(["--cores", core, "--stop", "1", "--report", str(report)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and re.search(r"^ci_time: CI run: taskset stopped after 1 s", err[0]), err
    assert not report.exists()
    hanging_tools(tmp_path, monkeypatch, "git")
    rings = _bench("ring_options")
    monkeypatch.setattr(rings, "GIT_STOP_S", 1)
    with pytest.raises(RuntimeError, match=r"^ring options: git stopped after 1 s"):
        rings.before_sites("ogris_cmos_inv_x1")
    engine = _bench("liberty_engine_compare")
    monkeypatch.setattr(engine, "GIT_STOP_S", 1)
    monkeypatch.setattr(sys, "argv", ["liberty_engine_compare.py", "--git", "HEAD"])
    with pytest.raises(RuntimeError, match=r"^liberty engine compare: git stopped after 1 s"):
        engine.main()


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


# ---------------------------------------------------------------- tracked files (one reader for the checks below)
GIT_STOP_S = 60     # the stop of git ls-files: only against a hang


def tracked_files(root, trees=()):
    """The files git tracks in the work tree root (under ``trees`` when given, each of which must hold
    one). A root git cannot list (or no git) and nothing tracked raise, naming them."""
    p = run_stopped(["git", "-C", str(root), "ls-files", "-z", "--", *trees], "tracked text files", GIT_STOP_S,
                    capture_output=True)
    if p.returncode:
        raise RuntimeError(f"tracked text files: git ls-files in {root} failed: "
                           f"{(p.stderr.decode(errors='replace').strip().splitlines() or ['no message'])[0]}")
    files = [f for f in p.stdout.decode().split("\0") if f]
    for tree in trees or (".",):
        if not any(tree == "." or f == tree or f.startswith(tree + "/") for f in files):
            raise FileNotFoundError(f"tracked text files: nothing tracked under {root / tree}")
    return files


def text_lines(root, files):
    """(file, line number, line) of every line of the files that hold text (no NUL byte; bytes that are
    not UTF-8 replaced); a tracked file missing from the work tree raises, naming it."""
    for f in sorted(files):
        if not (root / f).is_file():
            raise FileNotFoundError(f"{f}: tracked by git but missing from {root}")
        data = (root / f).read_bytes()
        if b"\0" not in data:
            yield from ((f, k, line) for k, line in enumerate(data.decode(errors="replace").splitlines(), 1))


# ---------------------------------------------------------------- what the repository holds
# the statement of work: no committed GDS, extraction files, waveforms or routed results
GENERATED = (".gds", ".gds2", ".gdsii", ".oas", ".lvsdb", ".l2n", ".pex.spice", ".spef", ".def", ".odb",
             ".raw", ".vcd", ".fst", ".tr0")
TEST_FILES = ("tests/cases/", "tests/fixtures/", "tests/faults/")


def tracked_problems(paths):
    """One line per tracked path the statement of work keeps out: a generated layout, extraction,
    waveform or routed file; a test file outside tests/cases (inputs the project writes), tests/fixtures
    (files from elsewhere) and tests/faults (the planted faults), the test modules and conftest aside."""
    out = [f"{p}: a generated file (layout, extraction, waveform or routed result) is tracked"
           for p in paths if p.lower().endswith(GENERATED)]
    out += [f"{p}: a test file outside {', '.join(TEST_FILES)}" for p in paths
            if p.startswith("tests/") and not p.startswith(TEST_FILES)
            and not re.fullmatch(r"tests/(test_\w+|conftest)\.py", p)]
    return out


def test_no_generated_file_is_tracked():
    paths = tracked_files(ROOT)
    assert len(paths) > 100 and "README.md" in paths
    assert [q for q in tracked_problems(paths) if "generated" in q] == []


def test_test_files_live_in_cases_fixtures_or_faults():
    paths = tracked_files(ROOT)
    assert any(p.startswith("tests/cases/") for p in paths) and any(p.startswith("tests/fixtures/") for p in paths)
    assert tracked_problems([p for p in paths if p.startswith("tests/")]) == []


@pytest.mark.parametrize("planted, word", [
    ("build/gds/ogris_cmos_inv_x1.gds", "generated"), ("lib/ogris_cmos_inv_x1.GDS", "generated"),
    ("tests/cases/ogris_cmos_inv_x1.lvsdb", "generated"), ("reports/x.pex.spice", "generated"),
    ("block/6_final.def", "generated"), ("block/6_final.spef", "generated"), ("bench/tran.raw", "generated"),
    ("tests/inv.spice", "outside"), ("tests/data/inv.spice", "outside"), ("tests/test_x.txt", "outside")])
def test_a_planted_tracked_file_is_named(planted, word):
    """Each kind alone among the repository's own paths is one problem naming it; the neighbours that
    are allowed (a test module, a case, a fixture, a fault) pass."""
    ok = ["tests/test_03_build.py", "tests/conftest.py", "tests/cases/reader_mix.spice",
          "tests/fixtures/block_spec/ogris_hybrid_6_final.sdc", "tests/faults/netlists.py", "lib/lef/x.lef"]
    assert tracked_problems(ok) == []
    (problem,) = tracked_problems(ok + [planted])
    assert problem.startswith(planted) and word in problem


def test_tracked_files_without_git_fail(monkeypatch):
    """The list comes from git: a git that is not there fails the check, never an empty pass."""
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError, match="git"):
        tracked_files(ROOT)


# ---------------------------------------------------------------- tool versions (statement of work)
def test_installed_tool_versions_meet_the_statement_of_work():
    found = tools.versions()
    assert [v.tool for v in found] == [row[0] for row in tools.SOW_TOOLS] and len(found) == 12
    assert all(v.ok for v in found), "\n".join(v.line for v in found if not v.ok)
    asked = {v.tool: v.asked for v in found}
    assert (asked["xschem"], asked["ngspice"], asked["Python (.venv)"]) == ("3.4", "45", "3.11")


def fake_versions(folder, monkeypatch, text, code=0):
    """Deliberate test stand-ins for every version command of tools.SOW_TOOLS, first on PATH: each
    prints `text` and exits `code`. Returns the keyword arguments that point tools.versions at them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "version.txt").write_text(text)
    for name in {row[2][0].strip("{}") for row in tools.SOW_TOOLS}:
        (folder / name).write_text(f"#!/bin/sh\ncat {folder / 'version.txt'}\nexit {code}\n")
        (folder / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return {"python": folder / "python", "kpex": folder / "kpex"}


# (tool, its version command's output, the version read, passes): just inside and just past each side
# of the version the statement of work gives, compared by the parts it states
VERSION_LIMITS = (
    ("xschem", "XSCHEM V3.4.0\nCopyright (C) 1998-2024", "3.4.0", True), ("xschem", "XSCHEM V3.4.99", "3.4.99", True),
    ("xschem", "XSCHEM V3.3.9", "3.3.9", False), ("xschem", "XSCHEM V3.5.0", "3.5.0", False),
    ("xschem", "XSCHEM V3", "3", False),        # fewer parts than the statement of work gives
    ("ngspice", "******\n** ngspice-45 : Circuit level simulation program", "45", True),
    ("ngspice", "** ngspice-45.2 : Circuit level simulation program", "45.2", True),
    ("ngspice", "** ngspice-44.2 : Circuit level simulation program", "44.2", False),
    ("ngspice", "** ngspice-46 : Circuit level simulation program", "46", False),
    ("Python (.venv)", "Python 3.11.0", "3.11.0", True), ("Python (.venv)", "Python 3.11.99", "3.11.99", True),
    ("Python (.venv)", "Python 3.10.16", "3.10.16", False), ("Python (.venv)", "Python 3.12.0", "3.12.0", False),
)


@pytest.mark.parametrize("tool,text,found,passes", VERSION_LIMITS)
def test_tool_version_just_inside_and_just_past(tmp_path, monkeypatch, tool, text, found, passes):
    [v] = tools.versions(**fake_versions(tmp_path / "bin", monkeypatch, text), only=(tool,))
    assert (v.ok, v.found) == (passes, found), v
    assert v.problem == ("" if passes else f"{tool}: version {found}, the statement of work asks {v.asked}")


def test_a_removed_tool_version_command_fails_naming_it(tmp_path, monkeypatch):
    """Removed input: every tool off PATH (the venvs' Pythons and kpex missing), then a stand-in
    that exits 127 as a shell does for a missing command: each tool fails with one line naming it."""
    monkeypatch.setenv("PATH", str(tmp_path))
    gone = tools.versions(python=tmp_path / "python", kpex=tmp_path / "kpex")
    assert len(gone) == 12 and not any(v.ok or v.found for v in gone)
    for v in gone:
        assert re.fullmatch(rf"{re.escape(v.tool)}: '\S+' not found", v.problem), v.problem
    monkeypatch.setenv("PATH", os.defpath)          # the stand-ins' cat
    missing = tools.versions(**fake_versions(tmp_path / "bin", monkeypatch, "sh: 1: tool: not found", 127))
    assert len(missing) == 12
    for v in missing:
        assert not v.ok and re.fullmatch(rf"{re.escape(v.tool)}: \w+ -\S+ exit code 127 \(sh: 1: tool: not found\)",
                                         v.problem), v.problem
    with pytest.raises(ValueError, match=r"^no tool nokit-tool in the statement of work's list \(allowed: Python"):
        tools.versions(only=("nokit-tool",))


@pytest.mark.parametrize("text", ["", "garbled\nversion: unknown", "XSCHEM V\n** ngspice- : Python kpex KLayout v"])
def test_a_garbled_tool_version_fails_naming_it(tmp_path, monkeypatch, text):
    """Garbled input: a version command printing nothing, or a text without a version where the
    version belongs: each tool fails with one line naming it, never a pass."""
    got = tools.versions(**fake_versions(tmp_path / "bin", monkeypatch, text))
    assert len(got) == 12
    for v in got:
        want = "printed nothing" if not text else f"printed no version \\('{re.escape(text.splitlines()[0])}'\\)"
        assert not v.ok and v.found == "", v
        assert re.fullmatch(rf"{re.escape(v.tool)}: \w+ -\S+ {want}", v.problem), v.problem


def test_a_crashing_or_hanging_version_command_fails_naming_it(tmp_path, monkeypatch):
    """A version command killed by a signal (its version printed first) or stopped: a failure naming it."""
    crash = tmp_path / "crash" / "ngspice"
    crash.parent.mkdir()
    crash.write_text("#!/bin/sh\necho '** ngspice-45 : Circuit level simulation program'\nkill -SEGV $$\n")
    crash.chmod(0o755)
    monkeypatch.setenv("PATH", f"{crash.parent}{os.pathsep}{os.environ['PATH']}")
    [v] = tools.versions(only=("ngspice",))
    assert not v.ok and v.problem == "ngspice: ngspice --version crashed: signal 11", v
    hanging_tools(tmp_path, monkeypatch, "xschem")
    monkeypatch.setattr(tools, "VERSION_STOP_S", 1)
    [v] = tools.versions(only=("xschem",))
    assert not v.ok and v.problem == "xschem: xschem stopped after 1 s without finishing", v


# ----------------------------------------------------------------------------- words
# an issue by its number (also with a hyphen or #), an issue or a brief with "the", the developers' one
TRACKER_WORDS = re.compile(r"\bissues?[ -]#?\d+|\bthe (?:issue|brief)\b|\bdevelopers'? brief\b", re.I)
WORDS_EXEMPT = ("tests/faults/", "tests/cases/", "tests/fixtures/")


def tracker_words(root):
    """'file:line: text' for every line of a text file git tracks under root (tests/faults, tests/cases and
    tests/fixtures apart) that matches TRACKER_WORDS (tracked_files, text_lines: what they refuse)."""
    files = [f for f in tracked_files(root) if not f.startswith(WORDS_EXEMPT)]
    return [f"{f}:{k}: {line.strip()}" for f, k, line in text_lines(root, files) if TRACKER_WORDS.search(line)]


def test_no_tracked_file_cites_an_issue_or_a_brief():
    """The repository's tracked files hold none of TRACKER_WORDS (each hit named by file and line)."""
    hits = tracker_words(ROOT)
    assert not hits, f"{len(hits)} lines cite an issue or a brief:\n" + "\n".join(hits)


def test_tracker_words_are_found_where_planted(tmp_path):
    """On a temporary repository: each form planted in a tracked file is found by file and line, also
    among bytes that are not UTF-8; the same line under tests/faults, tests/cases or tests/fixtures,
    in an untracked file or in a binary file is not; the legitimate words beside it are not caught;
    a tracked file removed from the tree and a folder git cannot list fail, naming them."""
    iss, brf = "iss" + "ue", "bri" + "ef"      # split, so that this file does not hold the words it plants
    planted = {f"see {iss} 12": 1, f"before {iss}-10's sizes": 1, f"{iss.title()} #3": 1, f"{iss}s 8 and 9": 1,
               f"as the {iss} asks": 1, f"The {brf.upper()} says": 1, f"the developers' {brf}": 1,
               # legitimate words
               f"ngspice {iss}s a warning": 0, f"an {iss} of the kit": 0, "tissue 12": 0,
               f"the {brf}est run": 0, f"{iss}d 3 times": 0, f"the {iss}d command": 0}
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True, timeout=60)
    (tmp_path / "img.png").write_bytes(b"\x89PNG\0" + f"see {iss} 12".encode())
    for d in ("ogris", *WORDS_EXEMPT):
        (tmp_path / d).mkdir(parents=True, exist_ok=True)
    for line, n in planted.items():
        for d in WORDS_EXEMPT:
            (tmp_path / d / "x.py").write_text(line + "\n")
        (tmp_path / "ogris" / "m.py").write_bytes(b"x = 1\n\xff\xfe garbled\n" + line.encode() + b"\n")
        (tmp_path / "untracked.md").write_text(line + "\n")
        subprocess.run(["git", "add", "ogris", "img.png", *WORDS_EXEMPT], cwd=tmp_path, check=True, timeout=60)
        got = tracker_words(tmp_path)
        assert got == [f"ogris/m.py:3: {line}"] * n, (line, got)
    (tmp_path / "ogris" / "m.py").unlink()
    with pytest.raises(FileNotFoundError, match="ogris/m.py"):
        tracker_words(tmp_path)
    shutil.rmtree(tmp_path / ".git")
    with pytest.raises(RuntimeError, match="git ls-files"):
        tracker_words(tmp_path)


# ---------------------------------------------------------------- documents cited by title
# A document is cited by its authors, title and section. Each pattern names one by a file, a folder
# or its number in another document's reference list, or names a person as the doer (with what it
# stands for); tracked text of TEXT_TREES, but this test (it holds the patterns) and tests/faults.
CITATIONS = (
    (re.compile(r"\(seed \d{3}\b"), "a document by its seed number"),
    (re.compile(r"shared/seeds"), "a document by its folder"),
    (re.compile(r"\bref\. \[\d+\](?!\[)", re.I), "a document by its number in a reference list"),
    (re.compile(r"\bafter \[\d+\](?!\[)", re.I), "a document by its number in a reference list"),
    (re.compile(r"written\s+by\s+hand", re.I), "a person as the doer"),
)
TEXT_TREES = ("README.md", "reports", "ogris", "cells", "bench", "block", "tests")
NOT_CITING = ("tests/test_18_hygiene.py", "tests/faults/")
def citation_hits(root):
    """'file:line: what: text' for every line of a tracked text file of TEXT_TREES under the git work
    tree root (NOT_CITING aside) that cites a document by file or number or names a person as the doer
    (tracked_files, text_lines: what they refuse)."""
    files = [f for f in tracked_files(root, TEXT_TREES) if not f.startswith(NOT_CITING)]
    return [f"{f}:{k}: {what}: {line.strip()}" for f, k, line in text_lines(root, files)
            for rx, what in CITATIONS if rx.search(line)]


def test_no_document_cited_by_file_or_number():
    """No tracked text cites a document by a file, a folder or a reference-list number, or names a
    person as the doer (the hits name file and line)."""
    hits = citation_hits(ROOT)
    assert not hits, "documents cited by file or number, or a person as the doer:\n" + "\n".join(hits)


def test_a_planted_citation_is_caught(tmp_path):
    """Each pattern finds its line planted in a tracked file of a temporary work tree (named by file
    and line) and passes the legitimate words beside it; this test and tests/faults are not read; a
    tree without tracked files and a folder git cannot list fail naming them."""
    doer = "written by " + "hand"      # split, so that this file does not hold the words it plants
    repo = tmp_path / "repo"
    for tree in TEXT_TREES:
        f = repo / tree if tree.endswith(".md") else repo / tree / "x.md"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("# clean\n")
    for f in NOT_CITING:
        g = repo / f if f.endswith(".py") else repo / f / "netlists.py"
        g.parent.mkdir(parents=True, exist_ok=True)
        g.write_text(f"# (seed 000), shared/seeds, ref. [16], after [32], {doer}\n")
    assert run_stopped(["git", "init", "-q", str(repo)], "git init", GIT_STOP_S).returncode == 0
    add = lambda: run_stopped(["git", "-C", str(repo), "add", "-A"], "git add", GIT_STOP_S).returncode
    assert add() == 0 and citation_hits(repo) == []
    planted = {"The latch of Fig. 7 of Shah, Gupta, Waltl 2021 (seed 000), as a library latch": 1,
               "Document: the document, 2021 (shared/seeds).": 1, "from the document's ref. [16]": 1,
               "TR, TF = 1e-12, 50e-12  # eq. 1 time constants (document, after [32])": 1,
               f"// OGRIS block demonstrator, {doer}.": 1, "Ref. [3] and AFTER [4]": 2,
               # legitimate words: none of these cites a document by file or number
               "8 seeded random rows (seed 2026), each holding every cell": 0,
               "| cell | delay before [ps] | after [ps] | change |": 0, "after [3][3] of the table": 0,
               "written in this project": 0, "see ref. Fig. 2(c) and the seeds of the random rows": 0}
    for line, n in planted.items():
        f = repo / "cells" / "x.md"
        f.write_text("# clean\n" + line + "\n")
        got = citation_hits(repo)
        assert len(got) == n and all(g.startswith("cells/x.md:2: ") for g in got), (line, got)
    (repo / "bench" / "x.md").unlink()
    assert add() == 0
    with pytest.raises(FileNotFoundError, match=f"^tracked text files: nothing tracked under {re.escape(str(repo))}/bench$"):
        citation_hits(repo)
    (tmp_path / "nogit").mkdir()
    with pytest.raises(RuntimeError, match=f"^tracked text files: git ls-files in {re.escape(str(tmp_path))}/nogit failed: "):
        citation_hits(tmp_path / "nogit")
