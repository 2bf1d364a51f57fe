"""ogris: the command line of the OGRIS cell library."""
import argparse
import sys
from pathlib import Path

from . import atomic
from . import cells as registry
from .command import Parser, add_jobs

NOT_YET = {}


def main(argv=None):
    ap = Parser(prog="ogris", description="OGRIS upset-tolerant cell library for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="{build,qcrit,compare,mc,lib,datasheet,goals}")
    b = sub.add_parser("build", help="netlist, layout, kit DRC and kit LVS of one cell or all")
    b.add_argument("cell", nargs="*", help="cell names, full (ogris_cmos_inv_x1) or short (inv_x1)")
    b.add_argument("--all", action="store_true", help="every cell, plus the abutment array")
    add_jobs(b)
    lb = sub.add_parser("lib", help="write per-cell LEF (lib/lef) and per-corner Liberty (lib/liberty), "
                                    "all together after the characterization, or nothing")
    lb.add_argument("--out", default=None, help="LEF output folder (default: lib/lef in the repository)")
    lb.add_argument("--liberty-out", default=None, help="Liberty output folder (default: lib/liberty)")
    lb.add_argument("--corners", default="tt,ss,ff", help="Liberty corners, comma-separated (tt, ss, ff, sf, fs)")
    lb.add_argument("--lef-only", action="store_true", help="skip the Liberty characterization (minutes)")
    add_jobs(lb, help="characterization processes (default: all cores)")
    from . import compare, goals
    from .sim import mc, qcrit
    from .views import datasheet
    for mod in (qcrit, compare, mc, datasheet, goals):
        mod.add_parser(sub).set_defaults(func=mod.run)
    for name, what in NOT_YET.items():
        p = sub.add_parser(name, help=f"{what} -- not built yet")
        p.add_argument("rest", nargs=argparse.REMAINDER)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            if args.all == bool(args.cell):
                ap.error("give either cell names or --all")
            from .build import build
            if args.all:
                names = registry.with_layout()
                for n in sorted(set(registry.CELLS) - set(names)):
                    print(f"{n:24s} layout   none yet: no generator for topology '{registry.CELLS[n].topology}'")
            else:
                names = [registry.resolve(c).name for c in args.cell]
                for n in names:
                    if not registry.CELLS[n].has_layout:
                        raise ValueError(f"cell {n} has no layout generator yet; cells with layouts: "
                                         + ", ".join(registry.with_layout()))
            ok, _ = build(names, jobs=args.jobs, abutment=args.all)
            return 0 if ok else 1
        if args.cmd == "lib":
            return _lib(args)
        if hasattr(args, "func"):
            return args.func(args)
        print(f"ogris {args.cmd}: not built yet ({NOT_YET[args.cmd]})", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as e:
        print(f"ogris {args.cmd}: error: {(str(e).splitlines() or [type(e).__name__])[0]}", file=sys.stderr)
        return 2


def _lib(args):
    from .sim import spice
    # refuse a bad corner before anything is written; kit names or short forms
    corners = [spice.canonical(c.strip()) for c in args.corners.split(",") if c.strip()]
    from .build import BUILD, ROOT, require_clean
    from .views import lef
    names = registry.with_layout()
    require_clean(names)         # views only for cells whose LVS and DRC passed on these sources
    gds = {n: BUILD / "gds" / f"{n}.gds" for n in names}
    out = Path(args.out or ROOT / "lib" / "lef")
    files = {out / f: t for f, t in lef.texts(names, gds.__getitem__).items()}
    if not args.lef_only:          # LEF and Liberty are written together, after the characterization
        from .views import liberty
        lout = Path(args.liberty_out or ROOT / "lib" / "liberty")
        files.update({lout / f: t for f, t in liberty.libraries(tuple(corners), jobs=args.jobs).items()})
    for p in atomic.write_all(files):
        print(f"wrote {p}")
    if args.lef_only:
        print("--lef-only: LEF written, no Liberty characterized (the Liberty folder is unchanged)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
