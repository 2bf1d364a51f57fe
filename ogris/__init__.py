"""OGRIS: upset-tolerant standard cells for IHP SG13G2.

Reproducible numbers. glibc chooses its exp/log/pow (and sin, atan...) by the CPU: the FMA/AVX2
variants round a few results in the last bit differently from the baseline SSE2 ones, and the kit's
PSP models call them at every time step, so the same deck on another machine gave other last
digits (CI's fast-corner Liberty differed from the committed one in 10 lines of 4-digit values;
tests/test_14_repro.py, test_the_pin_matters_on_an_fma_cpu, shows the same libm calls giving other
bits). Every process OGRIS starts therefore runs glibc's baseline paths, present on every x86-64
machine: ``LIBM_PIN`` goes into the environment here (ngspice, klayout-pex and KLayout subprocesses
inherit it), and the simulation pool (``ogris.sim.ngspice.pool_map``) starts fresh workers with it
unless this process already started with it (the Makefile exports it, so ``make`` and ``make test``
run pinned throughout).
"""
import os

LIBM_PIN = "glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4"
_tunables = os.environ.get("GLIBC_TUNABLES", "")
STARTED_PINNED = LIBM_PIN in _tunables.split(":")     # this process's libm already took the baseline paths
if not STARTED_PINNED:
    os.environ["GLIBC_TUNABLES"] = ":".join(t for t in (_tunables, LIBM_PIN) if t)
