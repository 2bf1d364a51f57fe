"""The library QA as a placer sees it, on the built cells' GDS: the QA layout of
`ogris/verify/drc.py` qa_layout (every cell alone between end caps, the abutment rows, the fill
sandwiches, the seeded random rows, the directed row), the kit DRC over it (run_drc.py, main and
maximal decks, in parts run by -j workers: drc.check_many) and the ring check of every placement
and of every cell's own GDS (ogris/verify/rings.py), as `ogris build --all` runs them, without
rebuilding the cells. Prints the table of reports/row-qa.md with the run line above it.

The GDS are read from --gds (default: build/gds); each must be the layout the current sources
generate (regenerated into a temporary folder and compared byte for byte), else it is refused.
The kit DRC runs go to $OGRIS_BUILD/drc/row_qa.

    .venv/bin/python bench/row_qa.py --gds build/gds -j 2
"""
import argparse
import hashlib
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ogris import cells  # noqa: E402
from ogris.build import BUILD  # noqa: E402
from ogris.command import Parser, add_jobs, workers  # noqa: E402
from ogris.provenance import run_line  # noqa: E402


def current(gds_dir, names):
    """[paths] of the named cells' GDS in gds_dir; ValueError naming every cell whose GDS is missing
    or differs from the layout its current sources generate."""
    from ogris.layout import build_gds
    sha = lambda p: hashlib.sha256(Path(p).read_bytes()).hexdigest()
    bad = []
    with tempfile.TemporaryDirectory() as tmp:
        for n in names:
            p = Path(gds_dir) / f"{n}.gds"
            if not p.exists():
                bad.append(f"{n} (no {p})")
            elif sha(build_gds(n, Path(tmp))) != sha(p):
                bad.append(f"{n} (differs from the layout of the current sources)")
    if bad:
        raise ValueError(f"{len(bad)} GDS in {gds_dir} are not the current library: " + ", ".join(bad))
    return [Path(gds_dir) / f"{n}.gds" for n in names]


def fmt(counts):
    return " ".join(f"{k} {v}" for k, v in sorted(counts.items())) or "0"


def main(argv=None):
    ap = Parser(prog="row_qa.py", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(BUILD / "gds"), help="folder of the built cells' GDS (default: build/gds)")
    add_jobs(ap, default=2, help="kit DRC workers (default 2)")
    a = ap.parse_args(argv)
    from ogris.verify import drc, rings
    try:
        jobs = workers(a.jobs)
        names = cells.with_layout()
        line = run_line(f"python bench/row_qa.py --gds {a.gds} -j {jobs}", [], jobs)
        t0 = time.time()
        ly, top, placements = drc.qa_layout(current(a.gds, names))
        res = drc.check_many(ly, top, placements, BUILD / "drc" / "row_qa", jobs)
        _, by_place = rings.check_many(ly, top, placements)
        own = {n: rings.check_gds(Path(a.gds) / f"{n}.gds", framed=False) for n in names}
    except (ValueError, RuntimeError) as e:
        print(f"row_qa.py: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    wall = time.time() - t0
    groups = {f"every cell alone ({len(names)})": names, "abutment": ["abutment"], "fill_sandwich": ["fill_sandwich"],
              f"random_s{drc.QA_SEED}_r0..r{drc.QA_RANDOM_ROWS - 1}":
                  [p for p in placements if p.startswith(f"random_s{drc.QA_SEED}_")],
              **{f"directed `{name}`": [name] for name, _ in drc.DIRECTED}, "(elsewhere)": ["(elsewhere)"]}
    print(line)
    print(f"\n{len(names)} cells, {len(placements)} placements, {wall:.0f} s wall\n")
    print("| placement | kit DRC markers | ring check |\n|---|---|---|")
    for label, members in groups.items():
        counts = {}
        for m in members:
            for k, v in res.by_cell.get(m, {}).items():
                counts[k] = counts.get(k, 0) + v
        kinds = [k for m in members for k, _ in by_place.get(m, [])]
        print(f"| {label} | {fmt(counts)} | {rings.figure(kinds)} |")
    print(f"| own GDS of every cell ({len(names)}) | - | "
          f"{rings.figure(k for r in own.values() for k, _ in r.markers)} |")
    bad = res.errors or any(by_place.values()) or any(r.markers for r in own.values())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
