"""Reproducible numbers across machines: glibc's libm paths are pinned to the baseline (ogris.LIBM_PIN)
in the Makefile, in every subprocess and in the simulation pool's workers, and the pin matters: on a
CPU with FMA/AVX2 the unpinned exp/log/pow give other bits."""
import os
import re
import subprocess
import sys

import pytest

import ogris
from ogris.build import ROOT
from ogris.sim import ngspice

BITS = ("import math, hashlib, random\nrandom.seed(1)\nh = hashlib.sha256()\n"
        "for _ in range(300000):\n"
        "    x, y = random.uniform(-50, 50), random.uniform(1e-3, 100)\n"
        "    h.update((math.exp(x).hex() + math.log(y).hex() + math.pow(y, x / 10).hex()).encode())\n"
        "print(h.hexdigest())\n")


def _bits(env_tunables):
    env = {k: v for k, v in os.environ.items() if k != "GLIBC_TUNABLES"}
    if env_tunables:
        env["GLIBC_TUNABLES"] = env_tunables
    return subprocess.run([sys.executable, "-c", BITS], env=env, capture_output=True, text=True, check=True,
                          timeout=300).stdout.strip()


def _worker(_):
    return os.environ.get("GLIBC_TUNABLES", ""), subprocess.run(
        [sys.executable, "-c", BITS], capture_output=True, text=True, check=True, timeout=300).stdout.strip(), _inproc()


def _inproc():
    ns = {}
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        exec(BITS, ns)
    return buf.getvalue().strip()


def test_makefile_exports_the_pin():
    m = re.search(r"^export GLIBC_TUNABLES := (\S+)$", (ROOT / "Makefile").read_text(), re.M)
    assert m and m.group(1) == ogris.LIBM_PIN


def test_pool_workers_and_subprocesses_run_the_baseline_libm():
    pinned = _bits(ogris.LIBM_PIN)
    assert ogris.LIBM_PIN in os.environ["GLIBC_TUNABLES"].split(":")
    (env, sub, inproc), = ngspice.pool_map(_worker, [None], 1)
    assert ogris.LIBM_PIN in env.split(":")
    assert sub == pinned, "a subprocess of a pool worker ran another libm path"
    assert inproc == pinned, "a pool worker itself ran another libm path"


def test_the_pin_matters_on_an_fma_cpu():
    """The planted fault: the same computation without the pin. On a CPU with FMA and AVX2 it gives
    other bits (what made CI's Liberty differ). On one without, both are the baseline: the fault
    cannot show there, and the test fails saying so rather than pass without having tried it."""
    flags = set(re.search(r"^flags\s*:(.*)$", open("/proc/cpuinfo").read(), re.M).group(1).split())
    unpinned, pinned = _bits(""), _bits(ogris.LIBM_PIN)
    if not {"fma", "avx2"} <= flags:
        assert unpinned == pinned, "no FMA/AVX2, yet the unpinned libm gave other bits"
        pytest.fail("this CPU has no " + " and no ".join(sorted({"fma", "avx2"} - flags)) + ": the planted "
                    "fault (libm without the pin) cannot show here, so nothing shows that the pin matters; "
                    "run this test on a CPU with FMA and AVX2", pytrace=False)
    assert unpinned != pinned


# two inverters in series (n_a between them) and a capacitor network, as kpex writes them
CHAIN = ["Xd1 n_7 A VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06",
         "Xd2 VDD A n_7 VDD sg13_lv_pmos w=6e-07 l=1.3e-07 as=3e-13 ad=4e-13 ps=3e-06 pd=4e-06",
         "Xd3 Y n_7 VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06",
         "Xd4 VDD n_7 Y VDD sg13_lv_pmos w=6e-07 l=1.3e-07 as=3e-13 ad=4e-13 ps=3e-06 pd=4e-06",
         "Xd5 n_3 n_7 VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06",
         "Cext_1 n_7 VSS 0.1f", "Cext_2 A n_7 0.05f", "Cext_3 n_3 VSS 0.2f", "Cext_4 Y n_7 0.07f"]


def _renumbered(lines, order, names, swap):
    """The same circuit as kpex might number it on another run: devices reordered, internal nets
    renamed, drain and source of the listed devices swapped (with as/ad, ps/pd)."""
    out = []
    for k in order:
        t = lines[k].split()
        t = [names.get(x, x) for x in t]
        if t[0] in swap:
            t[1], t[3] = t[3], t[1]
            kv = dict(p.split("=") for p in t[6:])
            kv["as"], kv["ad"], kv["ps"], kv["pd"] = kv["ad"], kv["as"], kv["pd"], kv["ps"]
            t = t[:6] + [f"{a}={b}" for a, b in kv.items()]
        out.append(" ".join(t))
    return out


def test_extracted_netlist_order_is_canonical():
    from ogris.verify import pex
    ports = ["VDD", "Y", "A", "VSS"]
    ref = pex.canonical(ports, CHAIN)
    other = _renumbered(CHAIN, [8, 3, 0, 6, 2, 5, 1, 7, 4], {"n_7": "n_2", "n_3": "n_9"}, {"Xd1", "Xd4"})
    assert pex.canonical(list(reversed(ports)), other) == ref
    assert len(ref[1]) == len(CHAIN) and ref[0] == sorted(ports)
    # planted: another circuit (the second inverter's NMOS gate on A) must not come out the same
    wrong = [l.replace("Xd3 Y n_7", "Xd3 Y A") for l in CHAIN]
    assert pex.canonical(ports, wrong) != ref
    # planted: a capacitor value changed
    assert pex.canonical(ports, [l.replace("0.2f", "0.3f") for l in CHAIN]) != ref


GDS_HASHES = ("import hashlib, sys\nfrom ogris.cells import with_layout\nfrom ogris.layout import build_gds\n"
              "for n in with_layout():\n"
              "    print(n, hashlib.sha256(build_gds(n, sys.argv[1]).read_bytes()).hexdigest())\n")


def test_every_layout_is_the_same_bytes_in_another_process(tmp_path):
    """The same sources give the same GDS, byte for byte (build records hash it), whatever order
    Python's string hashing gives to sets: every cell's layout written by two processes with
    different PYTHONHASHSEED values. (A latch once drew its Metal2 nets in set order.)"""
    procs = [subprocess.Popen([sys.executable, "-c", GDS_HASHES, str(tmp_path / seed)], cwd=ROOT, text=True,
                              env=dict(os.environ, PYTHONHASHSEED=seed), stdout=subprocess.PIPE, stderr=subprocess.PIPE)
             for seed in ("1", "2")]
    out = []
    for p in procs:
        stdout, stderr = p.communicate(timeout=1800)     # a stop against a hang: fails the test
        assert p.returncode == 0, stderr[-500:]
        out.append(stdout.split("\n"))
    assert len(out[0]) > 40 and out[0] == out[1], [a for a, b in zip(*out) if a != b][:5]
