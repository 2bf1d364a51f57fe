"""Monte Carlo flip probability at the nominal critical current (document section 5.7).

Method: the nominal Qcrit of every node and state of the cell is found first (ogris.sim.qcrit,
same netlist, corner and pulse); the worst (smallest) one fixes the node, the stored state and the
pulse: Ipeak = the smallest Ipeak that flipped the nominal cell in the bisection (the top of the
final 0.5 % bracket). Each sample then gives every device of the cell its own threshold shift,
``alter @n.xdut.<inst>.n<model>[delvto]`` (delvto raises |Vth| of both NMOS and PMOS by its value),
drawn from a normal distribution with sigma = spread/3 x |Vth| truncated at +/- spread x |Vth|
(spread = 10 %: the document's "normal distribution with +/-10 % maximum deviation", read as the
bound being 3 sigma). |Vth| is each device's operating-point vth in that stored state at the corner.
The receiver is not varied. A flip is the same criterion as qcrit (the output crosses VDD/2). The
probability is given with its 95 % Wilson score interval. The draws come from numpy's
default_rng(seed) in the caller (seed SEED = 1 unless given, printed) and do not depend on the
number of worker processes.

    python -m ogris.sim.mc stinv_x1 --samples 200 --corner tt --seed 1
"""
import math
import sys
import time
from dataclasses import dataclass

import numpy as np

from ..command import module_main, one_line_errors
from . import qcrit as Q
from . import spice
from .strike import _Run

SEED = 1            # default seed of the draws (the datasheet's too): the same run gives the same samples
SPREAD = 0.10       # bound of the Vth shift, fraction of |Vth|
SIGMAS = 3.0        # the bound in sigmas
Z95 = 1.959963984540054


def wilson(k, n, z=Z95):
    """95 % Wilson score interval of a binomial proportion k/n."""
    if n <= 0:
        raise ValueError("no samples")
    p = k / n
    d = 1 + z * z / n
    c = (p + z * z / (2 * n)) / d
    h = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / d
    return max(0.0, c - h), min(1.0, c + h)


def draws(samples, ndev, seed, sigmas=SIGMAS):
    """(samples x ndev) standard normal draws truncated at +/- sigmas (by redrawing)."""
    rng = np.random.default_rng(seed)
    z = rng.standard_normal((samples, ndev))
    bad = np.abs(z) > sigmas
    while bad.any():
        z[bad] = rng.standard_normal(int(bad.sum()))
        bad = np.abs(z) > sigmas
    return z


@dataclass
class _Chunk:
    strike: object      # qcrit.Strike of the worst node
    state: str          # label of the stored state
    paths: tuple        # alter paths of the cell's devices
    shifts: np.ndarray  # (n x ndev) delvto in V
    q_fc: float
    direction: str
    watch_high: bool


def _chunk(c):
    """Flip (bool) per sample of a chunk, in one worker with one loaded circuit."""
    e = Q.engine()
    s = c.strike
    Q.enter_state(e, s, next(st for st in s.states if st[0] == c.state))
    run = _Run(e, s)
    run.high = c.watch_high
    if s.pair:                  # the storage pair's order in the nominal stored state
        e.cmd("op")
        a, b = (float(e.vec(f"v({n})")[0]) for n in s.pair)
        run.pair_sign = a > b
        e.cmd("destroy all", check=False)
    out = []
    for row in c.shifts:
        for p, dv in zip(c.paths, row):
            e.cmd(f"alter {p}[delvto]={dv:.6e}")
        flip, _, _, _ = run.sim(c.q_fc, c.direction)
        out.append(bool(flip))
    return out


@dataclass
class MCResult:
    cell: str
    corner: str
    node: str
    state: str
    q_fc: float
    ipk: float
    samples: int
    flips: int
    p: float
    ci: tuple
    seed: int
    spread: float
    devices: list        # (alter path, |Vth|, sigma) of each varied device
    nominal: object      # qcrit.Result of the worst node
    seconds: float
    source: str


def mc(cell, corner="tt", samples=200, seed=SEED, spread=SPREAD, extracted=True, jobs=None, pulse=Q.Pulse(),
       qmax=Q.Q_MAX, vdd1=None, q_fc=None, nominal=None):
    """Flip probability of the cell's worst node at its nominal critical current.

    ``q_fc`` overrides the injected charge (fC); ``nominal`` passes an already computed worst-node
    qcrit.Result of the same cell/corner/netlist/pulse (it must carry vth, i.e. come from vth=True)."""
    if samples < 1:
        raise ValueError(f"--samples must be >= 1 (got {samples})")
    if not 0 <= spread < 1:
        raise ValueError(f"--spread must be in [0, 1) (got {spread})")
    t0 = time.time()
    tasks, nl, paths = Q.strikes(cell, corner, None, pulse=pulse, qmax=qmax, extracted=extracted, vdd1=vdd1, vth=True)
    if nominal is None:
        res = Q.pool_map(Q.solve, tasks, jobs)
        nominal = Q.worst([Q.to_result(cell.name, corner, t.label, nl.nets[t.label], r)
                           for t, rs in zip(tasks, res) for r in rs])
        if nominal is None:
            raise RuntimeError(f"{cell.name} at {corner}: no node flips below {qmax:g} fC; nothing to sample")
    task = next(t for t in tasks if t.label == nominal.node)
    vth = np.array(nominal.vth)
    if len(vth) != len(paths):
        raise RuntimeError("nominal result carries no device vth (compute it with vth=True)")
    sigma = spread / SIGMAS * vth
    shifts = draws(samples, len(paths), seed) * sigma
    q = nominal.q_hi if q_fc is None else q_fc
    direction = "down" if nominal.stored == "high" else "up"
    vdd = spice.corner(corner)[1]
    watch_high = nominal.v_watch > vdd / 2     # the watched node's stored level in that state
    n = min(Q.workers(jobs), samples)
    edges = np.linspace(0, samples, n + 1).astype(int)
    chunks = [_Chunk(task, nominal.state, tuple(paths), shifts[a:b], q, direction, watch_high)
              for a, b in zip(edges[:-1], edges[1:]) if b > a]
    flips = [f for part in Q.pool_map(_chunk, chunks, jobs) for f in part]
    k = sum(flips)
    return MCResult(cell.name, corner, nominal.node, nominal.state, q, pulse.ipk(q * 1e-15), samples, k,
                    k / samples, wilson(k, samples), seed, spread,
                    [(p, float(v), float(s)) for p, v, s in zip(paths, vth, sigma)], nominal,
                    time.time() - t0, nl.source)


def add_parser(subparsers):
    p = subparsers.add_parser("mc", help="Monte Carlo flip probability at the nominal critical current",
                              description=__doc__.split("\n\n")[1])
    p.add_argument("cell", help="cell name, full or short (stinv_x1)")
    p.add_argument("--samples", type=int, default=200, help="number of samples (default 200)")
    p.add_argument("--corner", default="tt", help=f"one of {', '.join(spice.CORNERS)} (default tt)")
    p.add_argument("--seed", type=int, default=SEED, help=f"seed of the draws (default {SEED}, printed)")
    p.add_argument("--spread", type=float, default=SPREAD,
                   help="bound of the Vth shift as a fraction of |Vth| (3 sigma; default 0.10)")
    Q.add_pulse_args(p)
    p.set_defaults(func=run)
    return p


@one_line_errors("mc")
def run(args):
    args.corner = spice.canonical(args.corner)
    cell = Q.struck_cell(args.cell, args.corner, "mc")
    r = mc(cell, args.corner, args.samples, args.seed, args.spread, not args.schematic, args.jobs,
           Q.pulse_from(args), args.qmax, args.vdd1)
    lib, vdd, temp = spice.corner(args.corner)
    print(f"{r.cell} at {args.corner} ({lib}, VDD {vdd:.2f} V, {temp:g} C); netlist: {r.source}")
    print(f"worst node {r.node} {r.state} (nominal Qcrit {r.nominal.q:.3f} fC); injected {r.q_fc:.3f} fC "
          f"(Ipeak {r.ipk * 1e6:.2f} uA, nominally flips)")
    print(f"Vth shifts: normal, sigma = {r.spread / SIGMAS * 100:.3g} % of |Vth|, bounded at +/-{r.spread * 100:g} %, "
          f"{len(r.devices)} devices, seed {r.seed}")
    print(f"flip probability {r.p * 100:.1f} % ({r.flips}/{r.samples} samples), 95 % CI "
          f"[{r.ci[0] * 100:.1f} %, {r.ci[1] * 100:.1f} %]; {r.seconds:.1f} s")
    return 0


def main(argv=None):
    return module_main(sys.modules[__name__], "mc", argv)


if __name__ == "__main__":
    sys.exit(main())
